# ---------------------------------------------------------------------------
# model.py    Behavioural model of the Winlux receiver
# ---------------------------------------------------------------------------
# The chain from photocurrent to the limiter's decision node:
#
#   Z(s) = Ztia(s) Hloop(s) Hdeg(s) Hlpf(s) Hs2d(s) Hlim(s)
#
#   Ztia  = RT / (1 + s/(w0 Q) + s^2/w0^2)      TIA pole pair
#   Hloop = s / (s + wloop)                     DC loop as a high-pass corner
#   Hdeg  = A (1 + s/wz) / ((1 + s/wp)(1 + s/wl))   degenerated stage
#   Hlpf  = s RC / (1 + s RC)                   low-pass reference coupling
#   Hs2d, Hlim                                  two poles each
#
# Each factor is fitted to the block's own response in the whole receiver at
# the corner, so it sees its real source and load. Noise densities of the
# blocks come from .noise at three outputs, offsets from the kit's mismatch
# coefficients and the drawn pair areas, and shot noise is added for the
# ambient and the signal. The bit error rate follows from the periodic
# response to PRBS7, bit by bit, at the best decision instant.
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from winlux import arraycap, measure, modelruns, post
from winlux.measure import MeasureError

Q_ELECTRON  = 1.602176634e-19
DARK        = 1e-9
BER_TARGET  = 1e-12
FIT_LOW     = 3e6
FIT_HIGH    = 3e9
CORNER_HIGH = 1e6
F_REF       = measure.F_REF
TOP_CODE    = 7
USE_CODE    = 4
FULL_RATE   = 200e6
RATES       = (25e6, 50e6, 100e6, 150e6, 200e6)
SPAN_BITS   = 8
MIN_SAMPLES = 32
SIGMAS      = 3
SHOWN_PP    = 3e-6
AMPLITUDE   = (1e-9, 1e-3)

# Threshold-voltage mismatch of one device, mV um, from the kit's models
AVT_MV_UM = {"nfet_01v8":     3.4,
             "nfet_01v8_lvt": 5.5,
             "pfet_01v8":     5.9}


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


# Sanathanan-Koerner iterations of Levy's linear fit:
# H (1 + a1 s + ...) = b0 + b1 s + ..., weighted by the last denominator.
def fit(freq, response, zeros, poles, low=FIT_LOW, high=FIT_HIGH, iterations=6):
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1:
        raise MeasureError("a fit needs one response value per frequency")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 2 * (zeros + poles + 1):
        raise MeasureError(f"too few points between {low:g} and {high:g} Hz to fit")
    if not np.all(np.isfinite(response[band])) or np.any(response[band] == 0):
        raise MeasureError("the response to fit is zero or not finite")

    transfer = Transfer(np.zeros(zeros + 1), np.zeros(poles + 1))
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


# A first-order high-pass r = s / (s + wc) gives wc = s (1/r - 1) at every
# point. The median over the points where r is neither flat nor tiny is kept.
def highpass_corner(freq, ratio, high=CORNER_HIGH):
    freq, ratio = np.asarray(freq, dtype=float), np.asarray(ratio, dtype=complex)
    s = 2j * math.pi * freq
    usable = (freq <= high) & (np.abs(ratio) > 0.1) & (np.abs(ratio) < 0.9)
    if usable.sum() < 3:
        raise MeasureError(f"no high-pass corner below {high:g} Hz in the response")
    corners = (s[usable] * (1 / ratio[usable] - 1)).real / (2 * math.pi)
    corner = float(np.median(corners))
    if not corner > 0:
        raise MeasureError("the high-pass corner is not positive")
    return corner


# ---------------------------------------------------------------------------
# Chain from the block runs
# ---------------------------------------------------------------------------
@dataclass
class Chain:
    tia:      Transfer
    loop_hz:  float
    degen:    Transfer
    lpf_hz:   float
    s2d:      Transfer
    limiter:  Transfer
    stage1:   float            # limiter's first-stage gain at F_REF
    noise:    dict             # input-referred block densities, A^2/Hz
    noise_hz: np.ndarray
    hysteresis: float = 0.0    # limiter's, at its input, V

    def to_s2d(self, freq):
        return (self.tia(freq) * highpass(self.loop_hz)(freq) * self.degen(freq)
                * highpass(self.lpf_hz)(freq) * self.s2d(freq))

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
    tia = fit(ac_freq, nodes["tia"], 0, 2)
    loop = highpass_corner(ac_freq, nodes["tia"] / tia(ac_freq))
    degen = fit(ac_freq, nodes["dg"] / nodes["tia"], 1, 2)
    lpf = highpass_corner(ac_freq, (nodes["dg"] - nodes["avg"]) / nodes["dg"])
    s2d = fit(ac_freq, nodes["out"] / (nodes["dg"] - nodes["avg"]), 0, 2)
    limiter = fit(ac_freq, nodes["lim"] / nodes["out"], 0, 2)
    stage1 = float(log_magnitude(ac_freq, nodes["l1"] / nodes["out"], F_REF))
    return Chain(tia, loop, degen, lpf, s2d, limiter, stage1,
                 block_densities(ac_freq, nodes, noise_freq, noise), np.asarray(noise_freq))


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
    return math.sqrt(2 * Q_ELECTRON * current * gain_power)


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


# Area of each gate of a pair, summed over fingers. Returns the device type
# and the smaller side.
def pair_area(body, gates):
    areas = {gate: 0.0 for gate in gates}
    kinds = set()
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[2] not in gates:
            continue
        model = next((word for word in words[5:] if "fet" in word.lower() and "=" not in word), None)
        if model is None:
            continue
        width, length = device_parameter(words, "w"), device_parameter(words, "l")
        if width is None or length is None:
            raise MeasureError(f"device {words[0]} has no w or l")
        areas[words[2]] += width * length * device_parameter(words, "m")
        kinds.add(model.split("__")[-1])
    if len(kinds) != 1 or min(areas.values()) <= 0:
        raise MeasureError(f"no single pair of one device type on gates {' '.join(gates)}")
    kind = kinds.pop()
    if kind not in AVT_MV_UM:
        raise MeasureError(f"no mismatch coefficient for {kind}")
    return kind, min(areas.values())


# One device's sigma is AVT / sqrt(WL); a pair's difference holds two.
def pair_sigma(kind, area_um2):
    return math.sqrt(2) * AVT_MV_UM[kind] * 1e-3 / math.sqrt(area_um2)


def pair_sigmas(text):
    core = subckt_body(text, "winlux_core")
    s2d = None
    if core is not None:
        try:
            s2d = pair_area(core, ("dgout", "dgavg"))
        except MeasureError:
            s2d = None
    if s2d is None:
        body = subckt_body(text, "winlux_s2d")
        if body is None:
            raise MeasureError("the netlist holds neither the drawn core's s2d pair nor winlux_s2d")
        s2d = pair_area(body, ("inp", "inm"))
    limiter = subckt_body(text, "winlux_limiter")
    if limiter is None:
        raise MeasureError("the netlist holds no winlux_limiter")
    return {"s2d":    pair_sigma(*s2d),
            "stage1": pair_sigma(*pair_area(limiter, ("inp", "inm"))),
            "stage2": pair_sigma(*pair_area(limiter, ("s1p", "s1m")))}


# Offset of the receiving case at the decision node, the standing one and
# SIGMAS of the random one, with the random sigma at the limiter's input
def case_offset(built, standing, sigmas):
    ambient = modelruns.AMBIENTS[-1]
    random_input, random_decision = decision_offset(built[ambient, USE_CODE], sigmas)
    return abs(standing[ambient]) + SIGMAS * random_decision, random_input


# Sigma at the decision node: the s2d pair through the s2d, the limiter's
# pairs referred to its input, all carried by the limiter's gain.
def decision_offset(chain, sigmas):
    s2d_gain = abs(chain.s2d(F_REF))
    at_input = math.sqrt((sigmas["s2d"] * s2d_gain)**2 + sigmas["stage1"]**2
                         + (sigmas["stage2"] / chain.stage1)**2)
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
        return np.sqrt(self.circuit**2 + 2 * Q_ELECTRON * current * self.shot)

    # Offset is a voltage at the decision node, added to the signal. The
    # decision instant is the one whose worst bit has the largest Q.
    def decide(self, amplitude, offset=0.0):
        sigma = self.sigma(amplitude)
        margins = amplitude * self.margins + polarity(self.chain) * offset * self.sign + self.threshold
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
        margins = (amplitude * self.margins[phase] + polarity(self.chain) * offset * self.sign
                   + self.threshold)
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


def link_table(built, figure):
    return {(ambient, code, rate): figure(Link(built[ambient, code], rate, ambient))
            for ambient in modelruns.AMBIENTS for code in modelruns.CODES for rate in RATES}


def figures(built, measured, standing, sigmas):
    lines, errors = [], []
    for ambient in modelruns.AMBIENTS:
        freq, out = measured[ambient, TOP_CODE]
        transistors = measure.bandwidth(freq, np.abs(out))
        model = bandwidth(built[ambient, TOP_CODE].to_s2d)
        errors.append(abs(model - transistors) / transistors * 100)
        tag = f"{round(ambient * 1e6)}ua"
        lines += [(f"bw_top_{tag}_mhz", model / 1e6), (f"bw_meas_{tag}_mhz", transistors / 1e6)]

    table = link_table(built, lambda link: link.sensitivity())
    dark, lit = modelruns.AMBIENTS[0], modelruns.AMBIENTS[-1]
    best = min(modelruns.CODES, key=lambda code: table[lit, code, FULL_RATE])

    # The specification's receiving case, code 4 on 50 uA, with offsets
    use = built[lit, USE_CODE]
    offset, random_input = case_offset(built, standing, sigmas)
    with_offset = Link(use, FULL_RATE, lit).sensitivity(offset)
    noise = circuit_noise(use) / abs(use.to_decision(F_REF))

    lines += [("sensitivity_uapp",        table[lit, best, FULL_RATE] * 1e6),
              ("sensitivity_0ua_uapp",    min(table[dark, code, FULL_RATE] for code in modelruns.CODES) * 1e6),
              ("sensitivity_code",        best),
              ("offset_sigma_mv",         random_input * 1e3),
              ("hysteresis_mv",           use.hysteresis * 1e3),
              ("standing_offset_mv",      round(standing[lit] / abs(use.limiter(F_REF)) * 1e3, 4) + 0.0),
              ("sensitivity_offset_uapp", with_offset * 1e6),
              ("noise_na",                noise * 1e9),
              ("bw_error_pct",            max(errors))]
    return lines, table


def write_table(path, table, heading):
    with open(path, "w") as stream:
        stream.write(f"ambient_ua code rate_mbps {heading}\n")
        for (ambient, code, rate), value in sorted(table.items()):
            stream.write(f"{ambient * 1e6:g} {code} {rate / 1e6:g} {value:.6g}\n")


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or "."
    modelruns.simulate(workdir)
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        sigmas = pair_sigmas(stream.read())
    built, measured, standing = chains(workdir, post.supply("SIGNOFF_VDDD"))
    lines, table = figures(built, measured, standing, sigmas)
    write_table(os.path.join(workdir, "sensitivity.txt"),
                {key: value * 1e6 for key, value in table.items()}, "sensitivity_uapp")
    write_table(os.path.join(workdir, "ber.txt"),
                link_table(built, lambda link: link.ber(SHOWN_PP)), f"ber_at_{SHOWN_PP * 1e6:g}uapp")
    for name, value in lines:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ArithmeticError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.model: {error}")
