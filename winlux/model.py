# ---------------------------------------------------------------------------
# model.py    Behavioural model of the Winlux receiver
# ---------------------------------------------------------------------------
# The chain from photocurrent to the limiter's decision node:
#
#   Z(s) = Ztia(s) Hloop(s) Hdeg(s) Hcc(s) Hlpf(s) Hs2d(s) Hlim(s)
#
#   Ztia  = RT / (1 + s/(w0 Q) + s^2/w0^2)      TIA pole pair
#   Hloop                                       DC loop, two zeros and two poles
#   Hdeg  = A (1 + s/wz) / ((1 + s/wp)(1 + s/wl))   degenerated stage
#   Hcc                                         its coupling high-pass
#   Hlpf                                        low-pass reference coupling
#   Hs2d, Hlim                                  two poles each
#
# Each factor is fitted to the block's own response in the whole receiver at
# the corner, so it sees its real source and load, and over the whole band
# of the block run, 1 kHz to 3 GHz. Noise densities of the blocks come from
# .noise at three outputs, offsets from the kit's mismatch coefficients and
# the drawn devices, and shot noise is added for the ambient and the signal.
# The bit error rate follows from the periodic response to PRBS7, bit by
# bit, at the best decision instant. Transistor runs of the core_noise and
# chain benches' kind, made here, check the noise and the s2d eye.
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace

import numpy as np

from winlux import arraycap, measure, modelruns, post, stimulus
from winlux.measure import MeasureError

Q_ELECTRON  = 1.602176634e-19
DARK        = 1e-9
BER_TARGET  = 1e-12
BAND_START  = modelruns.AC_START
FIT_LOW     = 3e6
FIT_HIGH    = 3e9
LOW_TOP     = 30e6
LOW_SCALE   = 2 * math.pi * 100e3
FIT_PASSES  = 3
F_REF       = measure.F_REF
TOP_CODE    = 7
USE_CODE    = 4
FULL_RATE   = modelruns.FULL_RATE
RATES       = tuple(sorted(modelruns.RATE_PINS))
SPAN_BITS   = 8
MIN_SAMPLES = 32
SIGMAS      = 3
SHOWN_PP    = 3e-6
AMPLITUDE   = (1e-9, 1e-3)
EDGE        = stimulus.EDGE_NS * 1e-9

# Threshold-voltage mismatch of one device, mV um, and the relative
# mismatch of a poly resistor, % um, from the kit's models
AVT_MV_UM = {"nfet_01v8":     3.356,
             "nfet_01v8_lvt": 5.456,
             "pfet_01v8":     5.856,
             "pfet_01v8_lvt": 10.89}
ARES_PCT_UM = {"res_high_po": 2.06}


# ---------------------------------------------------------------------------
# Rational transfer functions
# ---------------------------------------------------------------------------
@dataclass
class Transfer:
    numerator:   np.ndarray      # ascending powers of s / scale
    denominator: np.ndarray      # ascending, denominator[0] = 1
    scale:       float = 2 * math.pi * 1e9

    def __call__(self, freq):
        x = 2j * math.pi * np.asarray(freq, dtype=float) / self.scale
        return (np.polynomial.polynomial.polyval(x, self.numerator)
                / np.polynomial.polynomial.polyval(x, self.denominator))

    def poles_hz(self):
        roots = np.polynomial.polynomial.polyroots(self.denominator) * self.scale
        return roots / (2 * math.pi)


def highpass(corner_hz):
    scale = 2 * math.pi * corner_hz
    return Transfer(np.array([0.0, 1.0]), np.array([1.0, 1.0]), scale)


def unity():
    return Transfer(np.array([1.0]), np.array([1.0]))


# A high-pass factor is a corner in Hz (first order), a fitted Transfer, or
# None for none.
def factor(value):
    if value is None:
        return unity()
    if isinstance(value, Transfer):
        return value
    return highpass(value)


# Sanathanan-Koerner iterations of Levy's linear fit:
# H (1 + a1 s + ...) = b0 + b1 s + ..., weighted by the last denominator.
def fit(freq, response, zeros, poles, low=FIT_LOW, high=FIT_HIGH, iterations=6,
        scale=2 * math.pi * 1e9):
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1:
        raise MeasureError("a fit needs one response value per frequency")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 2 * (zeros + poles + 1):
        raise MeasureError(f"too few points between {low:g} and {high:g} Hz to fit")
    if not np.all(np.isfinite(response[band])) or np.any(response[band] == 0):
        raise MeasureError("the response to fit is zero or not finite")

    transfer = Transfer(np.zeros(zeros + 1), np.zeros(poles + 1), scale)
    x = 2j * math.pi * freq[band] / transfer.scale
    h = response[band]
    weight = np.ones(len(h))
    for _ in range(iterations):
        columns = [x**k for k in range(zeros + 1)] + [-h * x**k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = h * weight
        stacked = np.concatenate([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polynomial.polynomial.polyval(x, denominator))
    transfer.numerator, transfer.denominator = numerator, denominator
    if np.any(transfer.poles_hz().real >= 0):
        raise MeasureError("a fitted pole lies in the right half-plane")
    return transfer


# A block with a high-pass: a high-band fit from FIT_LOW to FIT_HIGH times
# a low-band factor of the given order from the first point to LOW_TOP. Each
# is refitted on the response divided by the other, so their product holds
# over the whole band.
def whole_band(freq, response, zeros, poles, order):
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    low = unity()
    for _ in range(FIT_PASSES):
        high = fit(freq, response / low(freq), zeros, poles)
        low = fit(freq, response / high(freq), order, order, freq.min(), LOW_TOP, scale=LOW_SCALE)
    return high, low


# Frequency below which a high-pass factor falls 3 dB under its value at
# LOW_TOP
def corner_hz(value):
    freq = np.logspace(0, math.log10(LOW_TOP), 3000)
    level = np.abs(factor(value)(freq)) / abs(factor(value)(LOW_TOP))
    below = np.flatnonzero(level < 1 / math.sqrt(2))
    if len(below) == 0:
        raise MeasureError("the factor has no high-pass corner above 1 Hz")
    k = below[-1]
    if k == len(freq) - 1:
        raise MeasureError("the factor stays low up to its top")
    return float(np.exp(np.interp(math.log(1 / math.sqrt(2)), np.log(level[k:k + 2]),
                                  np.log(freq[k:k + 2]))))


# ---------------------------------------------------------------------------
# Chain from the block runs
# ---------------------------------------------------------------------------
@dataclass
class Chain:
    tia:      Transfer
    loop_hz:  object           # DC loop's high-pass factor
    degen:    Transfer
    lpf_hz:   object           # low-pass reference's high-pass factor
    s2d:      Transfer
    limiter:  Transfer
    stage1:   float            # limiter's first-stage gain at F_REF
    noise:    dict             # input-referred block densities, A^2/Hz
    noise_hz: np.ndarray
    hysteresis: float = 0.0    # limiter's, at its input, V
    coupling_hz: object = None  # degenerated stage's coupling high-pass
    stage2:   float = 1.0      # limiter's second-stage gain at F_REF

    def to_s2d(self, freq):
        return (self.tia(freq) * factor(self.loop_hz)(freq) * self.degen(freq)
                * factor(self.coupling_hz)(freq) * factor(self.lpf_hz)(freq) * self.s2d(freq))

    def to_decision(self, freq):
        return self.to_s2d(freq) * self.limiter(freq)


def log_magnitude(freq, value, at):
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.abs(value))))


# Each output's density holds every block before it, so a block's own part
# is what is left after the upstream part, carried by the measured gain, is
# taken away. Sources in different blocks are uncorrelated.
def block_densities(ac_freq, nodes, noise_freq, noise):
    ztia = log_magnitude(ac_freq, nodes["tia"], noise_freq)
    zout = log_magnitude(ac_freq, nodes["out"], noise_freq)
    zlim = log_magnitude(ac_freq, nodes["lim"], noise_freq)
    tia_part = noise["tia"]**2
    out_part = noise["out"]**2
    lim_part = noise["lim"]**2
    return {"tia":     tia_part / ztia**2,
            "s2d":     np.maximum(out_part - (zout / ztia)**2 * tia_part, 0) / zout**2,
            "limiter": np.maximum(lim_part - (zlim / zout)**2 * out_part, 0) / zlim**2}


def build_chain(ac_freq, nodes, noise_freq, noise):
    whole = (ac_freq.min(), FIT_HIGH)
    tia, loop = whole_band(ac_freq, nodes["tia"], 0, 2, 2)
    degen, coupling = whole_band(ac_freq, nodes["dg"] / nodes["tia"], 1, 2, 1)
    lpf = fit(ac_freq, (nodes["dg"] - nodes["avg"]) / nodes["dg"], 1, 1, *whole, scale=LOW_SCALE)
    s2d = fit(ac_freq, nodes["out"] / (nodes["dg"] - nodes["avg"]), 0, 2, *whole)
    limiter = fit(ac_freq, nodes["lim"] / nodes["out"], 0, 2, *whole)
    stage1 = float(log_magnitude(ac_freq, nodes["l1"] / nodes["out"], F_REF))
    stage2 = float(log_magnitude(ac_freq, nodes["lim"] / nodes["l1"], F_REF))
    return Chain(tia, loop, degen, lpf, s2d, limiter, stage1,
                 block_densities(ac_freq, nodes, noise_freq, noise), np.asarray(noise_freq),
                 coupling_hz=coupling, stage2=stage2)


# Largest error of the chain's response to the s2d against the one measured,
# over the whole band, relative to the measured response at F_REF
def band_error(chain, ac_freq, out):
    band = (ac_freq >= BAND_START) & (ac_freq <= FIT_HIGH)
    reference = log_magnitude(ac_freq, out, F_REF)
    return float(np.max(np.abs(chain.to_s2d(ac_freq[band]) - out[band])) / reference)


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------
def bandwidth(transfer_at, high=FIT_HIGH):
    freq = np.logspace(math.log10(F_REF / 10), math.log10(high), 2000)
    return measure.bandwidth(freq, np.abs(transfer_at(freq)))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def noise_power(freq, density, gain):
    freq, density, gain = (np.asarray(v, dtype=float) for v in (freq, density, gain))
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("a noise integral needs rising frequencies")
    return float(np.trapezoid(density * gain**2, freq))


def circuit_noise(chain):
    gain = np.abs(chain.to_decision(chain.noise_hz))
    return math.sqrt(sum(noise_power(chain.noise_hz, density, gain)
                         for density in chain.noise.values()))


def shot_gain(chain):
    gain = np.abs(chain.to_decision(chain.noise_hz))
    return noise_power(chain.noise_hz, np.ones_like(gain), gain)


def shot_noise(current, gain_power):
    return np.sqrt(2 * Q_ELECTRON * np.asarray(current, dtype=float) * gain_power)


# Input-referred noise as the core_noise bench takes it: the s2d output's
# noise from BAND_LOW to BAND_HIGH over the gain at F_REF
def s2d_noise(chain, low=post.BAND_LOW, high=post.BAND_HIGH):
    gain = np.abs(chain.to_s2d(chain.noise_hz))
    power = sum(density for name, density in chain.noise.items() if name != "limiter")
    density = np.sqrt(power) * gain
    return measure.integrated_noise(chain.noise_hz, density, low, high) / abs(chain.to_s2d(F_REF))


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------
def subckt_body(text, name):
    lines = arraycap.logical_lines(text)
    if not any(re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE) for line in lines):
        return None
    start, end = arraycap.subckt_span(lines, name)
    return lines[start + 1:end]


def device_parameter(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            try:
                return float(word.split("=", 1)[1])
            except ValueError:
                raise MeasureError(f"{key} of a device is not a number: {word}") from None
    return 1.0 if key == "m" else None


@dataclass
class Device:
    name:   str
    nodes:  list
    model:  str
    width:  float
    length: float
    count:  float

    @property
    def kind(self):
        return self.model.split("__")[-1]

    @property
    def area(self):
        return self.width * self.length * self.count


# The kit's devices of a body. An extracted poly resistor names its width
# in its model (res_high_po_0p35).
def devices(body):
    found = []
    for line in body:
        words = line.split()
        if len(words) < 4 or words[0][0].lower() not in "xm":
            continue
        at = next((k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
        if at is None or at < 2:
            continue
        model = words[at].lower()
        width, length = device_parameter(words, "w"), device_parameter(words, "l")
        drawn = re.fullmatch(r"(sky130_fd_pr__res_\w+?)_(\d+)p(\d+)", model)
        if drawn:
            model, width = drawn.group(1), float(f"{drawn.group(2)}.{drawn.group(3)}")
        if "cap" in model:
            continue
        if width is None or length is None:
            raise MeasureError(f"device {words[0]} has no w or l")
        found.append(Device(words[0], words[1:at], model, width, length, device_parameter(words, "m")))
    return found


def fets(found):
    return [device for device in found if "fet" in device.kind]


# Area of each gate of a pair, summed over fingers. Returns the device type
# and the smaller side.
def pair_area(body, gates):
    areas = {gate: 0.0 for gate in gates}
    kinds = set()
    for device in fets(devices(body)):
        if len(device.nodes) == 4 and device.nodes[1] in gates:
            areas[device.nodes[1]] += device.area
            kinds.add(device.kind)
    if len(kinds) != 1 or min(areas.values()) <= 0:
        raise MeasureError(f"no single pair of one device type on gates {' '.join(gates)}")
    kind = kinds.pop()
    if kind not in AVT_MV_UM:
        raise MeasureError(f"no mismatch coefficient for {kind}")
    return kind, min(areas.values())


# One device's sigma is AVT / sqrt(WL); a pair's difference holds two.
def pair_sigma(kind, area_um2):
    return math.sqrt(2) * AVT_MV_UM[kind] * 1e-3 / math.sqrt(area_um2)


def resistor_sigma(kind, area_um2):
    if kind not in ARES_PCT_UM:
        raise MeasureError(f"no mismatch coefficient for {kind}")
    return math.sqrt(2) * ARES_PCT_UM[kind] * 1e-2 / math.sqrt(area_um2)


# Body and input gates of the s2d: the drawn core's pair, or the schematic's
def s2d_stage(text):
    core = subckt_body(text, "winlux_core")
    if core is not None:
        try:
            pair_area(core, ("dgout", "dgavg"))
            return core, ("dgout", "dgavg"), "xcore."
        except MeasureError:
            pass
    body = subckt_body(text, "winlux_s2d")
    if body is None:
        raise MeasureError("the netlist holds neither the drawn core's s2d pair nor winlux_s2d")
    return body, ("inp", "inm"), "xcore.xs2d."


def limiter_body(text):
    body = subckt_body(text, "winlux_limiter")
    if body is None:
        raise MeasureError("the netlist holds no winlux_limiter")
    return body


LIMITER_STAGES = {"stage1": ("inp", "inm"), "stage2": ("s1p", "s1m"), "stage3": ("s2p", "s2m")}


def pair_sigmas(text):
    body, gates, _ = s2d_stage(text)
    limiter = limiter_body(text)
    sigmas = {"s2d": pair_sigma(*pair_area(body, gates))}
    sigmas.update({stage: pair_sigma(*pair_area(limiter, gates)) for stage, gates in LIMITER_STAGES.items()})
    return sigmas


def connects(device, net, rail):
    ends = device.nodes[:2] if "res_" in device.kind else [device.nodes[0], device.nodes[2]]
    return sorted(ends) == sorted([net, rail])


# A stage's pair fingers on each side, the output each drives (the net with
# a load to vdda), the tail each sits on, and the loads and tail sources
@dataclass
class Stage:
    fingers: list
    outputs: list
    tails:   list
    loads:   list
    sources: list


def stage(body, gates):
    found = devices(body)
    sides = [[device for device in fets(found) if len(device.nodes) == 4 and device.nodes[1] == gate]
             for gate in gates]
    if not all(sides):
        raise MeasureError(f"no pair on gates {' '.join(gates)}")
    others = [device for device in found if device not in sides[0] + sides[1]]

    result = Stage([], [], [], [], [])
    for side in sides:
        terminals = {side[0].nodes[0], side[0].nodes[2]}
        outputs = [net for net in terminals if any(connects(device, net, "vdda") for device in others)]
        if len(outputs) != 1 or any({device.nodes[0], device.nodes[2]} != terminals for device in side):
            raise MeasureError(f"the pair on gates {' '.join(gates)} has no single load and tail")
        tail = (terminals - set(outputs)).pop()
        result.fingers.append(side)
        result.outputs.append(outputs[0])
        result.tails.append(tail)
        result.loads.append([device for device in others if connects(device, outputs[0], "vdda")])
        result.sources.append([device for device in fets(others) if connects(device, tail, "vss")])
    return result


# Operating-point probes of one pair finger and one tail finger of the s2d
def s2d_probes(text):
    body, gates, path = s2d_stage(text)
    found = stage(body, gates)

    def probe(device, value):
        return f"@m.xdut.{path}{device.name}.m{device.model}[{value}]".lower()
    pair, tail = found.fingers[0][0], found.sources[0][0] if found.sources[0] else None
    probes = {"pair_gm": probe(pair, "gm"), "pair_id": probe(pair, "id")}
    if tail is not None:
        probes["tail_gm"] = probe(tail, "gm")
    return probes


# Load and tail terms of each stage with resistive loads, at the stage's own
# input. A load's mismatch moves the output by its share of the drop, which
# the stage's gain refers to its input. A split tail's mismatch current
# flows through the pair's degeneration, 1/Gm less 1/gm of one side.
def load_sigmas(text, levels, chain):
    sigmas = {}
    body, gates, _ = s2d_stage(text)
    stages = {"s2d": (stage(body, gates), levels["vdda"] - levels["s2d"], abs(chain.s2d(F_REF)))}
    limiter = limiter_body(text)
    stages["stage1"] = (stage(limiter, LIMITER_STAGES["stage1"]), levels["vdda"] - levels["s1"], chain.stage1)
    stages["stage2"] = (stage(limiter, LIMITER_STAGES["stage2"]), levels["vdda"] - levels["s2"], chain.stage2)
    for name, (found, drop, gain) in stages.items():
        resistors = [load for load in found.loads[0] if "res_" in load.kind]
        if len(resistors) != 1 or len(found.loads[0]) != 1:
            raise MeasureError(f"the {name} stage has no single resistive load a side")
        if drop <= 0 or gain <= 0:
            raise MeasureError(f"the {name} stage has no drop or no gain")
        sigmas[f"{name}_load"] = resistor_sigma(resistors[0].kind, resistors[0].area) * drop / gain

        if found.tails[0] != found.tails[1]:
            tail_kind = {device.kind for device in found.sources[0]}.pop()
            tail_area = min(sum(device.area for device in side) for side in found.sources)
            fingers = len(found.fingers[0])
            gm_pair = levels["pair_gm"] * fingers
            current = abs(levels["pair_id"]) * fingers
            gm_tail = levels["tail_gm"] * len(found.sources[0])
            degeneration = drop / (gain * current) - 1 / gm_pair
            if degeneration <= 0:
                raise MeasureError(f"the {name} stage's degeneration is not positive")
            sigmas[f"{name}_tail"] = pair_sigma(tail_kind, tail_area) * gm_tail * degeneration
    return sigmas


# Offset of the receiving case at the decision node, the standing one and
# SIGMAS of the random one, with the random sigma at the limiter's input
def case_offset(built, standing, sigmas):
    ambient = modelruns.AMBIENTS[-1]
    random_input, random_decision = decision_offset(built[ambient, USE_CODE], sigmas)
    return abs(standing[ambient]) + SIGMAS * random_decision, random_input


# Each term is a sigma at its own stage's input, named after the stage:
# the s2d's terms go through the s2d, the second and third stages' are
# referred back through the limiter's gain before them.
def referred(chain, name):
    stage_name = name.split("_")[0]
    gains = {"s2d":    abs(chain.s2d(F_REF)),
             "stage1": 1.0,
             "stage2": 1 / chain.stage1,
             "stage3": 1 / (chain.stage1 * chain.stage2)}
    if stage_name not in gains:
        raise MeasureError(f"no stage for the offset term {name}")
    return gains[stage_name]


def limiter_sigma(chain, sigmas):
    return math.sqrt(sum((sigma * referred(chain, name))**2
                         for name, sigma in sigmas.items() if not name.startswith("s2d")))


def decision_offset(chain, sigmas):
    at_input = math.sqrt(sum((sigma * referred(chain, name))**2 for name, sigma in sigmas.items()))
    return at_input, at_input * abs(chain.limiter(F_REF))


# ---------------------------------------------------------------------------
# PRBS7 and the periodic response
# ---------------------------------------------------------------------------
def prbs7(state=0x7f):
    bits = []
    for _ in range(127):
        new = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | new) & 0x7f
        bits.append(new)
    return np.array(bits)


def samples_per_bit(rate, high=FIT_HIGH):
    return max(MIN_SAMPLES, math.ceil(2 * high / rate))


# Response at the decision node to a unit current step per bit, in steady
# state over the repeating pattern. The mean falls away in the couplings.
def periodic_response(transfer_at, bits, rate):
    per_bit = samples_per_bit(rate)
    current = np.repeat(np.asarray(bits, dtype=float), per_bit)
    freq = np.fft.rfftfreq(len(current), 1 / (rate * per_bit))
    response = transfer_at(freq)
    response[0] = 0
    return np.fft.irfft(np.fft.rfft(current - current.mean()) * response, len(current)), per_bit


# Median delay from an edge of the light to the crossing of the decision
# node towards the new bit, over every edge of the pattern
def crossing_delay(wave, sign, per_bit, rate):
    wave, sign = np.asarray(wave, dtype=float), np.asarray(sign, dtype=float)
    if len(wave) != len(sign) * per_bit:
        raise MeasureError("the waveform does not hold one pattern period")
    delays = []
    for k in np.flatnonzero(sign != np.roll(sign, 1)):
        window = sign[k] * wave[(k * per_bit + np.arange(SPAN_BITS * per_bit)) % len(wave)]
        crossed = np.flatnonzero(window > 0)
        if len(crossed) == 0:
            raise MeasureError(f"the decision node never follows the edge of bit {k}")
        delays.append(crossed[0] / (per_bit * rate))
    if not delays:
        raise MeasureError("the pattern has no edge")
    return float(np.median(delays))


def polarity(chain):
    return 1.0 if chain.to_decision(F_REF).real > 0 else -1.0


# ---------------------------------------------------------------------------
# Bit error rate
# ---------------------------------------------------------------------------
def q_ber(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def bit_ber(margin, sigma):
    margin, sigma = np.asarray(margin, dtype=float), np.asarray(sigma, dtype=float)
    if np.any(sigma <= 0):
        raise MeasureError("noise must be positive")
    return np.array([q_ber(q) for q in np.ravel(margin / sigma)]).reshape(np.shape(margin / sigma))


@dataclass
class Link:
    chain:   Chain
    rate:    float
    ambient: float

    def __post_init__(self):
        self.bits = prbs7()
        wave, self.per_bit = periodic_response(self.chain.to_decision, self.bits, self.rate)
        self.wave = wave
        self.sign = polarity(self.chain) * (2 * self.bits - 1)
        phases = np.arange(SPAN_BITS * self.per_bit)
        starts = np.arange(127) * self.per_bit
        # Unit margins: one row a decision instant, one column a bit
        self.margins = self.sign[None, :] * wave[(starts[None, :] + phases[:, None]) % len(wave)]
        # The last decision moves the threshold by half the hysteresis, against
        # a bit that changes and in favour of one that repeats
        changes = self.bits != np.roll(self.bits, 1)
        half = self.chain.hysteresis / 2 * abs(self.chain.limiter(F_REF))
        self.threshold = np.where(changes, -half, half)
        self.circuit = circuit_noise(self.chain)
        self.shot = shot_gain(self.chain)

    def sigma(self, amplitude):
        current = self.ambient + DARK + amplitude * self.bits
        return np.sqrt(self.circuit**2 + shot_noise(current, self.shot)**2)

    # Offset is a voltage at the decision node, added to the signal. The
    # decision instant is the one whose worst bit has the largest Q.
    def decide(self, amplitude, offset=0.0):
        sigma = self.sigma(amplitude)
        margins = amplitude * self.margins + offset * self.sign + self.threshold
        phase = int(np.argmax((margins / sigma).min(axis=1)))
        return phase, margins[phase], sigma

    def ber(self, amplitude, offset=0.0):
        _, margins, sigma = self.decide(amplitude, offset)
        return float(bit_ber(margins, sigma).mean())

    def worse_ber(self, amplitude, offset):
        return max(self.ber(amplitude, offset), self.ber(amplitude, -offset))

    def sensitivity(self, offset=0.0, target=BER_TARGET):
        low, high = AMPLITUDE
        if self.worse_ber(high, offset) > target:
            return math.inf
        for _ in range(50):
            middle = math.sqrt(low * high)
            if self.worse_ber(middle, offset) > target:
                low = middle
            else:
                high = middle
        return high

    def latency(self):
        return crossing_delay(self.wave, self.sign, self.per_bit, self.rate)

    # Bits that the noiseless eye closes, decided half a bit after the
    # crossing, as a sampler in the middle of the eye would
    def channel(self, amplitude, offset=0.0):
        delay = self.latency()
        phase = round((delay + 0.5 / self.rate) * self.per_bit * self.rate)
        margins = amplitude * self.margins[phase] + offset * self.sign + self.threshold
        return delay, margins < 0


# ---------------------------------------------------------------------------
# Figures at one corner
# ---------------------------------------------------------------------------
def chains(workdir, vddd):
    rising, falling = modelruns.read_thresholds(workdir, vddd)
    built, measured, standing = {}, {}, {}
    for ambient in modelruns.AMBIENTS:
        standing[ambient] = modelruns.read_offset(workdir, ambient)
        for code in modelruns.CODES:
            ac_freq, nodes = modelruns.read_ac(workdir, ambient, code)
            noise_freq, noise = modelruns.read_noise(workdir, ambient, code)
            built[ambient, code] = build_chain(ac_freq, nodes, noise_freq, noise)
            built[ambient, code].hysteresis = abs(rising - falling)
            measured[ambient, code] = (ac_freq, nodes["out"])
    return built, measured, standing


# A code at a slower rate setting: the setting's TIA, loop and high-pass
# factors from its run at code 4, the code's own stage and s2d, and each
# block density scaled by what the setting does to it at code 4
def at_rate(chain, base, slow):
    if len(slow.noise_hz) != len(base.noise_hz) or not np.allclose(slow.noise_hz, base.noise_hz):
        raise MeasureError("the rate setting's noise runs differ in frequency")
    noise = {}
    for name, density in chain.noise.items():
        scale = np.divide(slow.noise[name], base.noise[name], out=np.ones_like(density),
                          where=base.noise[name] > 0)
        noise[name] = density * scale
    return replace(chain, tia=slow.tia, loop_hz=slow.loop_hz, coupling_hz=slow.coupling_hz,
                   lpf_hz=slow.lpf_hz, noise=noise)


def rate_chains(workdir, built, vdd):
    rated = {}
    for ambient in modelruns.AMBIENTS:
        for rate in RATES:
            slow = None
            if rate != FULL_RATE:
                modelruns.check_rate(workdir, ambient, rate, vdd)
                ac_freq, nodes = modelruns.read_ac(workdir, ambient, USE_CODE, rate)
                noise_freq, noise = modelruns.read_noise(workdir, ambient, USE_CODE, rate)
                slow = build_chain(ac_freq, nodes, noise_freq, noise)
            for code in modelruns.CODES:
                chain = built[ambient, code]
                rated[ambient, code, rate] = chain if slow is None else at_rate(chain, built[ambient, USE_CODE], slow)
    return rated


def link_table(rated, figure):
    return {(ambient, code, rate): figure(Link(chain, rate, ambient))
            for (ambient, code, rate), chain in rated.items()}


# s2d eye of the periodic PRBS7 record as the chain bench takes it: at the
# best sampling delay, the lowest one less the highest zero. The bench's
# light has linear edges of EDGE, a sinc in frequency.
def s2d_eye(chain, amplitude, rate=FULL_RATE, edge=EDGE):
    bits = prbs7()
    wave, per_bit = periodic_response(lambda freq: chain.to_s2d(freq) * np.sinc(freq * edge), bits, rate)
    starts = np.arange(len(bits)) * per_bit
    delays = np.arange(SPAN_BITS * per_bit)
    samples = amplitude * wave[(starts[None, :] + delays[:, None]) % len(wave)]
    openings = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    return float(openings.max())


# ---------------------------------------------------------------------------
# Transistor references
# ---------------------------------------------------------------------------
def reference_noise(zt_freq, zt, freq, density):
    out_rms = measure.integrated_noise(freq, density, post.BAND_LOW, post.BAND_HIGH)
    return measure.input_noise(out_rms, measure.reference_zt(zt_freq, zt))


def reference_chain(time, sent, rx, eye, vddd):
    bits = stimulus.chain_bits()
    start, bit = stimulus.START_NS * 1e-9, stimulus.BIT_NS * 1e-9
    if not measure.pattern_matches(time, sent, bits, start, bit, 0.5):
        raise MeasureError("v(bits) of the chain record is not the chain pattern")
    errors, _ = measure.chain_errors(time, rx, bits, start, bit, vddd)
    return measure.eye_opening(time, eye, bits, start, bit), errors


def references(workdir, vddd):
    noise = {ambient: reference_noise(*modelruns.read_noise_reference(workdir, ambient))
             for ambient in modelruns.AMBIENTS}
    eye = {code: reference_chain(*modelruns.read_chain(workdir, code), vddd)
           for code in modelruns.CHAIN_CODES}
    return {"noise": noise, "eye": eye, "offsets": modelruns.read_offsets(workdir, vddd)}


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError("a transistor figure to compare with is not positive")
    return abs(model - transistors) / transistors * 100


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def label(ambient):
    return f"{round(ambient * 1e6)}ua"


def bandwidths(built, measured):
    lines, errors = [], []
    for ambient in modelruns.AMBIENTS:
        freq, out = measured[ambient, TOP_CODE]
        transistors = measure.bandwidth(freq, np.abs(out))
        model = bandwidth(built[ambient, TOP_CODE].to_s2d)
        errors.append(error_pct(model, transistors))
        lines += [(f"bw_top_{label(ambient)}_mhz", model / 1e6),
                  (f"bw_meas_{label(ambient)}_mhz", transistors / 1e6)]
    return lines + [("bw_error_pct", max(errors))]


def agreement(built, reference):
    lines, noise_errors, eye_errors = [], [], []
    for ambient in modelruns.AMBIENTS:
        model = s2d_noise(built[ambient, modelruns.NOISE_CODE])
        transistors = reference["noise"][ambient]
        noise_errors.append(error_pct(model, transistors))
        lines += [(f"noise_top_{label(ambient)}_na", model * 1e9),
                  (f"noise_meas_{label(ambient)}_na", transistors * 1e9)]

    lit = modelruns.AMBIENTS[-1]
    for code in modelruns.CHAIN_CODES:
        model = s2d_eye(built[lit, code], modelruns.CHAIN_PP)
        transistors, errors = reference["eye"][code]
        eye_errors.append(error_pct(model, transistors))
        lines += [(f"eye_code{code}_mv", model * 1e3), (f"eye_meas_code{code}_mv", transistors * 1e3),
                  (f"errors_meas_code{code}", errors)]
    return lines + [("noise_error_pct", max(noise_errors)), ("eye_error_pct", max(eye_errors))]


def sensitivities(table):
    dark, lit = modelruns.AMBIENTS[0], modelruns.AMBIENTS[-1]
    best = min(modelruns.CODES, key=lambda code: table[lit, code, FULL_RATE])
    lines = [("sensitivity_uapp",     table[lit, best, FULL_RATE] * 1e6),
             ("sensitivity_0ua_uapp", min(table[dark, code, FULL_RATE] for code in modelruns.CODES) * 1e6),
             ("sensitivity_code",     best)]
    for rate in RATES:
        code = min(modelruns.CODES, key=lambda code: table[lit, code, rate])
        lines += [(f"sensitivity_{rate / 1e6:g}mbps_uapp", table[lit, code, rate] * 1e6),
                  (f"sensitivity_{rate / 1e6:g}mbps_code", code)]
    return lines


def offsets(built, standing, sigmas):
    lit = modelruns.AMBIENTS[-1]
    use = built[lit, USE_CODE]
    offset, random_input = case_offset(built, standing, sigmas)
    return [("offset_sigma_mv",         random_input * 1e3),
            ("limiter_sigma_mv",        limiter_sigma(use, sigmas) * 1e3),
            ("hysteresis_mv",           use.hysteresis * 1e3),
            ("standing_offset_mv",      round(standing[lit] / abs(use.limiter(F_REF)) * 1e3, 4) + 0.0),
            ("sensitivity_offset_uapp", Link(use, FULL_RATE, lit).sensitivity(offset) * 1e6),
            ("noise_na",                circuit_noise(use) / abs(use.to_decision(F_REF)) * 1e9)]


# The limiter's offset sigma from the kit's coefficients against its
# mismatch samples, each the middle of its two thresholds
def limiter_check(built, sigmas, samples):
    if len(samples) < 2:
        raise MeasureError("the limiter's offset needs at least two mismatch samples")
    model = limiter_sigma(built[modelruns.AMBIENTS[-1], USE_CODE], sigmas)
    measured = float(np.std(samples, ddof=1))
    return [("limiter_sigma_mv",     model * 1e3),
            ("limiter_sigma_run_mv", measured * 1e3),
            ("offset_error_pct",     error_pct(model, measured))]


def figures(built, measured, standing, sigmas, rated):
    table = link_table(rated, lambda link: link.sensitivity())
    lines = bandwidths(built, measured) + sensitivities(table) + offsets(built, standing, sigmas)
    use = built[modelruns.AMBIENTS[-1], USE_CODE]
    lines += [(f"{name}_khz", corner_hz(value) / 1e3)
              for name, value in (("loop", use.loop_hz), ("coupling", use.coupling_hz), ("lpf", use.lpf_hz))]
    lines.append(("fit_error_pct", band_error(use, *measured[modelruns.AMBIENTS[-1], USE_CODE]) * 100))
    return lines, table


def check_figures(built, sigmas, reference):
    return agreement(built, reference) + limiter_check(built, sigmas, reference["offsets"])


def write_table(path, table, heading):
    with open(path, "w") as stream:
        stream.write(f"ambient_ua code rate_mbps {heading}\n")
        for (ambient, code, rate), value in sorted(table.items()):
            stream.write(f"{ambient * 1e6:g} {code} {rate / 1e6:g} {value:.6g}\n")


def offset_terms(workdir, text, built):
    probes = s2d_probes(text)
    modelruns.simulate_levels(workdir, probes)
    levels = modelruns.read_levels(workdir, list(modelruns.LEVELS) + list(probes))
    return {**pair_sigmas(text), **load_sigmas(text, levels, built[modelruns.AMBIENTS[-1], USE_CODE])}


# The model bench gives the model's figures and its bandwidth against the
# block run. Its check mode runs the transistor references beside the block
# runs and gives the errors of the noise, the eye and the limiter's offset.
def main(arguments):
    if arguments not in ([], ["check"]):
        raise MeasureError("winlux.model takes no argument or check")
    workdir = os.environ.get("SIGNOFF_DIR") or "."
    vdd, vddd = post.supply("SIGNOFF_VDD"), post.supply("SIGNOFF_VDDD")
    with open(post.environment("SIGNOFF_NETLIST")) as stream:
        text = stream.read()

    modelruns.simulate(workdir)
    built, measured, standing = chains(workdir, vddd)
    sigmas = offset_terms(workdir, text, built)
    if arguments:
        modelruns.simulate_references(workdir)
        modelruns.simulate_offsets(workdir)
        lines = check_figures(built, sigmas, references(workdir, vddd))
    else:
        modelruns.simulate_rates(workdir)
        rated = rate_chains(workdir, built, vdd)
        lines, table = figures(built, measured, standing, sigmas, rated)
        write_table(os.path.join(workdir, "sensitivity.txt"),
                    {key: value * 1e6 for key, value in table.items()}, "sensitivity_uapp")
        write_table(os.path.join(workdir, "ber.txt"),
                    link_table(rated, lambda link: link.ber(SHOWN_PP)), f"ber_at_{SHOWN_PP * 1e6:g}uapp")
    for name, value in lines:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, ArithmeticError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.model: {error}")
