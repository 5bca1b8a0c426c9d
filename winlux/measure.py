# ---------------------------------------------------------------------------
# measure.py    Figures computed from bench waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np

from winlux.stimulus import COUNTED, PREAMBLE

F_REF        = 10e6
LATENCY_BITS = 4
LATENCY_STEP = 100
FRAME_BITS   = 67


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def checked(*arrays, minimum=2):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("waveforms differ in length or shape")
        if not np.all(np.isfinite(array)):
            raise MeasureError("waveform holds NaN or infinity")
    if length < minimum:
        raise MeasureError(f"waveform has {length} points, fewer than {minimum}")
    return arrays


def checked_scale(scale, *arrays, strict=False):
    scale, *arrays = checked(scale, *arrays)
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError("scale does not increase")
    return [scale] + arrays


def log_interp(x, xs, ys):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the data, {xs[0]:g} to {xs[-1]:g}")
    return math.exp(np.interp(math.log(x), np.log(xs), np.log(ys)))


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ---------------------------------------------------------------------------
# Chain errors, latency and eye
# ---------------------------------------------------------------------------
# Latency grid from -1 to 4 bits
# The grid starts a whole bit early, so that a chain faster than half a bit
# still has its whole passing window on the grid and the window can be
# measured on both sides.
def latency_grid(bit):
    return np.arange(-LATENCY_STEP, LATENCY_BITS * LATENCY_STEP + 1) * bit / LATENCY_STEP


def sample_counted(time, signal, start, bit, preamble, counted):
    index = preamble + np.arange(counted)
    instants = start + (index + 0.5) * bit + latency_grid(bit)[:, None]
    if instants.max() > time[-1] or instants.min() < time[0]:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s misses sample instants "
                           f"{instants.min():.4g} to {instants.max():.4g} s")
    return np.interp(instants, time, signal)


def counted_bits(bits, preamble, counted):
    sent = np.asarray(bits[preamble:preamble + counted])
    if len(sent) != counted or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError(f"sent pattern lacks {counted} counted bits after {preamble}")
    return sent


def widest_run(selected):
    chosen = np.flatnonzero(selected)
    if len(chosen) == 0:
        raise MeasureError("no grid point selected")
    runs = np.split(chosen, np.flatnonzero(np.diff(chosen) > 1) + 1)
    return max(runs, key=len)


def widest_run_centre(grid, selected):
    widest = widest_run(selected)
    return float((grid[widest[0]] + grid[widest[-1]]) / 2)


def pattern_matches(time, signal, bits, start, bit, threshold):
    time, signal = checked_scale(time, signal)
    centres = start + (np.arange(len(bits)) + 0.5) * bit
    inside = centres <= time[-1]
    levels = np.interp(centres[inside], time, signal) > threshold
    return bool(np.all(levels == np.asarray(bits)[inside]))


def latency_mismatches(time, rx, bits, start, bit, vddd, preamble=PREAMBLE, counted=COUNTED):
    time, rx = checked_scale(time, rx)
    sent = counted_bits(bits, preamble, counted)
    received = sample_counted(time, rx, start, bit, preamble, counted) > vddd / 2
    return latency_grid(bit), np.count_nonzero(received != sent, axis=1)


def chain_errors(time, rx, bits, start, bit, vddd, preamble=PREAMBLE, counted=COUNTED):
    grid, mismatches = latency_mismatches(time, rx, bits, start, bit, vddd, preamble, counted)
    errors = mismatches.min()
    latency = widest_run_centre(grid, mismatches == errors)
    return int(errors), latency


# Error-free sampling window
# The width runs between the outermost error-free grid points of the widest
# run, in unit intervals. A run that reaches an end of the grid is not
# enclosed, so its width is unknown.
def sampling_window(time, rx, bits, start, bit, vddd, preamble=PREAMBLE, counted=COUNTED):
    grid, mismatches = latency_mismatches(time, rx, bits, start, bit, vddd, preamble, counted)
    if not np.any(mismatches == 0):
        return 0.0
    widest = widest_run(mismatches == 0)
    if widest[0] == 0 or widest[-1] == len(grid) - 1:
        raise MeasureError("the error-free window reaches an end of the latency grid")
    return float((grid[widest[-1]] - grid[widest[0]]) / bit)


def eye_openings(time, eye, bits, start, bit, preamble=PREAMBLE, counted=COUNTED):
    time, eye = checked_scale(time, eye)
    sent = counted_bits(bits, preamble, counted)
    if sent.all() or not sent.any():
        raise MeasureError("counted bits hold only one value")
    samples = sample_counted(time, eye, start, bit, preamble, counted)
    return latency_grid(bit), samples[:, sent == 1].min(axis=1) - samples[:, sent == 0].max(axis=1)


def eye_opening(time, eye, bits, start, bit, preamble=PREAMBLE, counted=COUNTED):
    grid, opening = eye_openings(time, eye, bits, start, bit, preamble, counted)
    return float(opening.max())


# Delay from each bit's centre to the middle of the eye
# The middle is taken across the widest run within 10 % of the largest
# opening rather than at the largest, because a limited eye is flat on top
# and its largest opening can lie next to an edge.
def eye_centre(time, eye, bits, start, bit, preamble=PREAMBLE, counted=COUNTED, share=0.9):
    grid, opening = eye_openings(time, eye, bits, start, bit, preamble, counted)
    if opening.max() <= 0:
        raise MeasureError("the eye is closed at every sampling delay")
    return widest_run_centre(grid, opening >= share * opening.max())


# ---------------------------------------------------------------------------
# Errors through ambient ramps and steps
# ---------------------------------------------------------------------------
# Each bit's error at one latency, with the instant at which it is sampled.
def error_flags(time, rx, bits, start, bit, vddd, latency, preamble, counted):
    time, rx = checked_scale(time, rx)
    sent = counted_bits(bits, preamble, counted)
    instants = start + (preamble + np.arange(counted) + 0.5) * bit + latency
    if instants.max() > time[-1] or instants.min() < time[0]:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s misses sample instants")
    received = np.interp(instants, time, rx) > vddd / 2
    return instants, received != sent


# Edges of a level that moves between two plateaus, its lowest and highest
# values, as (start, end) pairs: each runs from the last sample on one
# plateau to the first on the other. Samples within tolerance of a plateau
# are on it, so a rounded or finely stepped record still reads as flat.
def level_edges(time, level, tolerance):
    time, level = checked_scale(time, level)
    if not tolerance > 0:
        raise MeasureError("the level tolerance must be positive")
    low, high = level.min(), level.max()
    if high - low <= 2 * tolerance:
        return []
    state = np.where(np.abs(level - low) <= tolerance, 0, np.where(np.abs(level - high) <= tolerance, 1, -1))
    plateau = np.flatnonzero(state >= 0)
    if len(plateau) == 0:
        raise MeasureError("the level never rests on a plateau")
    changes = np.flatnonzero(np.diff(state[plateau]) != 0)
    return [(float(time[plateau[k]]), float(time[plateau[k + 1]])) for k in changes]


# Time from the end of an edge to the last error before the next edge
# begins; zero when no error follows the edge's end. An error in the last
# hold's final tenth means the receiver had not recovered within the record.
def recoveries(instants, errors, edges, record_end):
    instants, errors = checked(np.asarray(instants, dtype=float), np.asarray(errors, dtype=float))
    if not edges:
        raise MeasureError("the ambient has no edge")
    times = []
    for k, (begin, end) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else record_end
        inside = (instants >= begin) & (instants < stop) & (errors > 0)
        if np.any(inside & (instants >= stop - 0.1 * (stop - end))):
            raise MeasureError(f"errors persist to {stop:.4g} s after the edge ending at {end:.4g} s")
        last = instants[inside].max() if np.any(inside) else end
        times.append(max(0.0, float(last - end)))
    return times


# ---------------------------------------------------------------------------
# Bandwidth and code figures
# ---------------------------------------------------------------------------
def reference_zt(freq, zt, f_ref=F_REF):
    freq, zt = checked_scale(freq, zt, strict=True)
    if np.any(freq <= 0) or np.any(zt <= 0):
        raise MeasureError("frequency and |Zt| must be positive")
    return log_interp(f_ref, freq, zt)


def zt_dbohm(zt):
    return 20 * math.log10(zt)


def bandwidth(freq, zt, f_ref=F_REF):
    freq, zt = checked_scale(freq, zt, strict=True)
    reference = reference_zt(freq, zt, f_ref)
    target = reference / math.sqrt(2)

    above = freq > f_ref
    f = np.concatenate([[f_ref], freq[above]])
    z = np.concatenate([[reference], zt[above]])
    below = np.flatnonzero(z < target)
    if len(below) == 0:
        raise MeasureError(f"|Zt| stays above {target:.4g} ohm up to {freq[-1]:.4g} Hz")

    k = below[0]
    slope = (math.log(f[k]) - math.log(f[k - 1])) / (math.log(z[k]) - math.log(z[k - 1]))
    return math.exp(math.log(f[k - 1]) + (math.log(target) - math.log(z[k - 1])) * slope)


def code_figures(bandwidths, zt_refs):
    bw = np.asarray(bandwidths, dtype=float)
    zt = np.asarray(zt_refs, dtype=float)
    if bw.shape != (8,) or zt.shape != (8,):
        raise MeasureError("code figures need eight bandwidths and eight transimpedances")
    checked(bw, zt)
    if np.any(zt <= 0) or bw[0] <= 0:
        raise MeasureError("bandwidth and transimpedance must be positive")
    return {"bw_top":       float(bw[7]),
            "bw_rise_min":  float(np.diff(bw).min()),
            "bw_ratio":     float(bw[7] / bw[0]),
            "zt_min_dbohm": min(zt_dbohm(value) for value in zt)}


# ---------------------------------------------------------------------------
# Second-order pole pair
# ---------------------------------------------------------------------------
# A second-order low-pass lags its flat-band phase (0 or 180 degrees, read
# at f_ref) by exactly 90 degrees at f0, where its gain is Q times the
# flat-band gain.
def pole_pair(freq, response, f_ref=F_REF):
    freq, response = checked_scale(freq, response, strict=True)
    if freq[0] <= 0 or not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"reference {f_ref:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("response is zero somewhere")

    log_f = np.log(freq)
    phase = np.unwrap(np.angle(response))
    flat = math.pi * round(np.interp(math.log(f_ref), log_f, phase) / math.pi)
    lag = np.degrees(flat - phase)
    beyond = np.flatnonzero((freq > f_ref) & (lag >= 90))
    if len(beyond) == 0:
        raise MeasureError(f"phase lag stays under 90 degrees up to {freq[-1]:g} Hz")

    k = beyond[0]
    fraction = (90 - lag[k - 1]) / (lag[k] - lag[k - 1])
    f0 = math.exp(log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))
    q = log_interp(f0, freq, magnitude) / log_interp(f_ref, freq, magnitude)
    return f0, q


# ---------------------------------------------------------------------------
# Linear range of a DC transfer
# ---------------------------------------------------------------------------
# The range ends on each side where the large-signal gain (out - out at 0)
# over the input falls 1 dB below the slope at 0. The narrower side sets it.
def linear_range(vin, vout, compression_db=1.0):
    vin, vout = checked_scale(vin, vout, strict=True)
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError("the sweep must cross zero input")
    offset = np.interp(0, vin, vout)
    slope = np.gradient(vout, vin)
    gain = np.interp(0, vin, slope)
    if gain == 0:
        raise MeasureError("no gain at zero input")

    limit = 10 ** (-compression_db / 20)
    nonzero = vin != 0
    ratio = np.ones_like(vin)
    ratio[nonzero] = (vout[nonzero] - offset) / (gain * vin[nonzero])
    edges = []
    for side in (vin > 0, vin < 0):
        index = np.flatnonzero(side)
        index = index if side[-1] else index[::-1]
        outside = index[ratio[index] < limit]
        if len(outside) == 0:
            raise MeasureError("the transfer does not compress within the sweep")
        k = outside[0]
        j = k - 1 if side[-1] else k + 1
        fraction = (limit - ratio[j]) / (ratio[k] - ratio[j])
        edges.append(abs(vin[j] + fraction * (vin[k] - vin[j])))
    return float(gain), 2 * min(edges)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def integrated_noise(freq, density, f1, f2):
    freq, density = checked_scale(freq, density, strict=True)
    if not freq[0] <= f1 < f2 <= freq[-1]:
        raise MeasureError(f"band {f1:g} to {f2:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")

    inside = (freq > f1) & (freq < f2)
    f = np.concatenate([[f1], freq[inside], [f2]])
    psd = np.interp(f, freq, density**2)
    return math.sqrt(np.trapezoid(psd, f))


def input_noise(out_rms, zt_ref):
    return out_rms / zt_ref


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------
# Output per volt of ripple, over the transimpedance at f_ref, gives the
# input current that the ripple is worth. The worst point of the band counts.
def ripple_input_current(freq, out, zt_ref, f1, f2):
    freq, out = checked_scale(freq, out, strict=True)
    if not freq[0] <= f1 < f2 <= freq[-1]:
        raise MeasureError(f"band {f1:g} to {f2:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    if not zt_ref > 0 or np.any(out < 0):
        raise MeasureError("transimpedance must be positive and ripple magnitudes not negative")
    inside = (freq > f1) & (freq < f2)
    edges = [np.interp(f, freq, out) for f in (f1, f2)]
    worst = max(out[inside].max(initial=0.0), *edges)
    return float(worst / zt_ref)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
def fundamental(time, signal, frequency, window_start, window_stop):
    time, signal = checked_scale(time, signal)
    periods = (window_stop - window_start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(f"window holds {periods:.6g} periods, not a whole number")
    if window_start < time[0] or window_stop > time[-1]:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s misses the window")

    inside = (time > window_start) & (time < window_stop)
    t = np.concatenate([[window_start], time[inside], [window_stop]])
    x = np.interp(t, time, signal)
    span = window_stop - window_start
    return abs(2 / span * np.trapezoid(x * np.exp(-2j * math.pi * frequency * t), t))


def compression_gain(input_pp, output_amplitude):
    return output_amplitude / (input_pp / 2)


def p1db(inputs_pp, gains):
    inputs_pp, gains = checked(inputs_pp, gains)
    if np.any(np.diff(inputs_pp) <= 0) or inputs_pp[0] <= 0 or np.any(gains <= 0):
        raise MeasureError("sweep amplitudes must be positive and rising, gains positive")

    drop = 20 * np.log10(gains / gains[0])
    past = np.flatnonzero(drop <= -1)
    if len(past) == 0:
        return float(inputs_pp[-1]), True

    k = past[0]
    fraction = (-1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(inputs_pp[k - 1] + fraction * (inputs_pp[k] - inputs_pp[k - 1])), False


# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------
# Loop gain as a return ratio
# T is positive at low frequency for negative feedback, and the loop is unstable where T = -1.
# Run 1 drives the series probe source (ac 1), run 2 the shunt current source (ac 1). Both v are
# taken at the probe source's + node, which the current source also injects into, and both i are
# ngspice's i(vprobe), the current into that + node. Any other placement gives a wrong T.
def tian_loop_gain(v1, i1, v2, i2):
    v1, i1, v2, i2 = checked(v1, i1, v2, i2, minimum=1)
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return d / (1 - d)


def phase_margin(freq, loop):
    freq, loop = checked_scale(freq, loop, strict=True)
    magnitude = np.abs(loop)
    down = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(down) == 0:
        raise MeasureError(f"|T| never falls through 1 between {freq[0]:g} and {freq[-1]:g} Hz")

    k = down[0]
    log_f = np.log(freq[k:k + 2])
    log_m = np.log(magnitude[k:k + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_crossover = phase[k] + fraction * (phase[k + 1] - phase[k])

    # A phase lead at crossover means a positive-feedback loop or a misplaced probe, not a margin above 180 degrees.
    margin = 180 + at_crossover
    if margin > 180:
        raise MeasureError(f"phase {at_crossover:.1f} deg at crossover, check the loop sign and the probe")
    return float(margin), crossover


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def settle_time(time, supply, signals, tolerances):
    time, supply = checked_scale(time, supply)
    if len(signals) == 0 or len(signals) != len(tolerances):
        raise MeasureError("each monitored signal needs one tolerance")
    if supply[-1] <= 0:
        raise MeasureError("supply ends at or below zero")
    target = 0.99 * supply[-1]
    k = np.flatnonzero(supply >= target)[0]
    ramp_end = time[0]
    if k > 0:
        fraction = (target - supply[k - 1]) / (supply[k] - supply[k - 1])
        ramp_end = time[k - 1] + fraction * (time[k] - time[k - 1])

    worst = 0.0
    for signal, tolerance in zip(signals, tolerances):
        (signal,) = checked(signal)
        if len(signal) != len(time) or not tolerance > 0:
            raise MeasureError("signal length or tolerance is wrong")
        deviation = np.abs(signal - signal[-1])
        outside = np.flatnonzero(deviation > tolerance)
        if len(outside) == 0:
            continue
        j = outside[-1]
        fraction = (deviation[j] - tolerance) / (deviation[j] - deviation[j + 1])
        settled = time[j] + fraction * (time[j + 1] - time[j])
        worst = max(worst, settled - ramp_end)
    return worst


# Heights of a node above its rail and below ground, each zero when the node
# stays inside
def rail_excursion(time, rail, node):
    time, rail, node = checked_scale(time, rail, node)
    if not np.all(rail > 0):
        raise MeasureError("rail falls to or below zero")
    above = max(0.0, float(np.max(node - rail)))
    below = max(0.0, float(-np.min(node)))
    return above, below


# A record that ends while a reference is still dead reads as settled, so the
# records of every ramp must end in one state.
def same_final_state(records, tolerances):
    if len(records) < 2:
        raise MeasureError("the final state needs two or more records to compare")
    finals = np.array([[signal[-1] for signal in signals] for signals in records], dtype=float)
    if finals.shape[1] != len(tolerances) or not np.all(np.isfinite(finals)):
        raise MeasureError("each record needs one final value per tolerance")
    spread = finals.max(axis=0) - finals.min(axis=0)
    apart = np.flatnonzero(spread > np.asarray(tolerances))
    if len(apart):
        k = apart[0]
        raise MeasureError(f"records end in different states: monitored signal {k + 1} "
                           f"ends between {finals[:, k].min():.4g} and {finals[:, k].max():.4g}")


# ---------------------------------------------------------------------------
# Test-mode frame
# ---------------------------------------------------------------------------
def msb_first(bits):
    value = 0
    for bit in bits:
        value = 2 * value + int(bit)
    return value


def testmode_frame(time, tclk, done, sdo, vddd):
    time, tclk, done, sdo = checked_scale(time, tclk, done, sdo)
    threshold = vddd / 2
    done_rise = crossings(time, done, threshold, rising=True)
    if len(done_rise) == 0:
        raise MeasureError("done never rises")
    falling = crossings(time, tclk, threshold, rising=False)
    falling = falling[falling > done_rise[0]]
    if len(falling) < FRAME_BITS:
        raise MeasureError(f"{len(falling)} falling tclk edges after done, fewer than {FRAME_BITS}")

    frame = np.interp(falling[:FRAME_BITS], time, sdo) > threshold
    counts = [msb_first(frame[8 * code:8 * code + 8]) for code in range(8)]
    best = msb_first(frame[64:67])
    return counts, best
