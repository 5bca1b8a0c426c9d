# ---------------------------------------------------------------------------
# post.py    Bench figures from ngspice ASCII output
# ---------------------------------------------------------------------------
import glob
import math
import os
import re
import sys

import numpy as np

from winlux import measure, stimulus
from winlux.measure import MeasureError

BAND_LOW    = 100e3
BAND_HIGH   = 375e6
RIPPLE_LOW  = 1e6
RIPPLE_HIGH = 300e6
P1DB_FREQ   = 10e6
P1DB_WINDOW = 200e-9
AMBIENT_TOLERANCE = 0.5


# ---------------------------------------------------------------------------
# Run folder and files
# ---------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def supply(name):
    try:
        value = float(environment(name))
    except ValueError:
        raise MeasureError(f"{name} is not a number") from None
    if not value > 0:
        raise MeasureError(f"{name} is not positive")
    return value


def run_file(name):
    return os.path.join(environment("SIGNOFF_DIR"), name)


def split_lines(path):
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{name} is missing")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise MeasureError(f"{name} is empty")
    return name, lines


def read_table(path, columns):
    name, lines = split_lines(path)

    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasureError(f"{name} has {len(header)} columns, {columns} expected")
    if any(re.fullmatch(r"[-+.0-9eE]+", word) for word in header):
        raise MeasureError(f"{name} lacks its header line of vector names")
    if len(rows) < 2:
        raise MeasureError(f"{name} holds {len(rows)} rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise MeasureError(f"{name} line {number} has {len(row)} values, {columns} expected")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return data


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def chain(arguments):
    if len(arguments) > 1:
        raise MeasureError("chain takes at most one argument, the bit period in ns")
    try:
        bit = float(arguments[0]) * 1e-9 if arguments else stimulus.BIT_NS * 1e-9
    except ValueError:
        raise MeasureError("the bit period must be a number of ns") from None
    time, sent, rx, eye = read_table(run_file("chain.txt"), 4).T
    bits = stimulus.chain_bits()
    start = stimulus.START_NS * 1e-9
    if not measure.pattern_matches(time, sent, bits, start, bit, 0.5):
        raise MeasureError("v(bits) in chain.txt is not the chain pattern")

    vddd = supply("SIGNOFF_VDDD")
    errors, latency = measure.chain_errors(time, rx, bits, start, bit, vddd)
    window = measure.sampling_window(time, rx, bits, start, bit, vddd)
    eye_opening = measure.eye_opening(time, eye, bits, start, bit)
    return [("errors", errors), ("latency_ns", latency * 1e9), ("window_ui", window),
            ("eye_mv", eye_opening * 1e3)]


def cid(arguments):
    if len(arguments) != 1:
        raise MeasureError("cid takes one argument, the bit period in ns")
    try:
        bit = float(arguments[0]) * 1e-9
    except ValueError:
        raise MeasureError("the bit period must be a number of ns") from None
    time, sent, rx, eye = read_table(run_file("chain.txt"), 4).T
    bits = stimulus.cid_bits()
    counted = len(stimulus.cid_counted())
    start = stimulus.START_NS * 1e-9
    if not measure.pattern_matches(time, sent, bits, start, bit, 0.5):
        raise MeasureError("v(bits) in chain.txt is not the long-run pattern")

    vddd = supply("SIGNOFF_VDDD")
    span = (time, rx, bits, start, bit)
    errors, latency = measure.chain_errors(*span, vddd, stimulus.PREAMBLE, counted)
    window = measure.sampling_window(*span, vddd, stimulus.PREAMBLE, counted)
    eye_opening = measure.eye_opening(time, eye, bits, start, bit, stimulus.PREAMBLE, counted)
    return [("errors", errors), ("latency_ns", latency * 1e9), ("window_ui", window),
            ("eye_mv", eye_opening * 1e3)]


# Repeated PRBS7 from time zero under a moving ambient, in uA in the last
# column. The first PREAMBLE bits let the chain settle and are not counted.
def ambient_record(name):
    time, sent, rx, ambient = read_table(run_file(name), 4).T
    bit = stimulus.BIT_NS * 1e-9
    total = int(time[-1] / bit) - measure.LATENCY_BITS - 1
    counted = total - stimulus.PREAMBLE
    if counted < stimulus.COUNTED:
        raise MeasureError(f"{name} is too short for one PRBS7 period")
    bits = stimulus.repeated_bits(total)
    if not measure.pattern_matches(time, sent, bits, 0.0, bit, 0.5):
        raise MeasureError(f"v(bits) in {name} is not the repeated PRBS7")
    vddd = supply("SIGNOFF_VDDD")
    errors, latency = measure.chain_errors(time, rx, bits, 0.0, bit, vddd, stimulus.PREAMBLE, counted)
    instants, flags = measure.error_flags(time, rx, bits, 0.0, bit, vddd, latency, stimulus.PREAMBLE, counted)
    edges = measure.level_edges(time, ambient, AMBIENT_TOLERANCE)
    return time, ambient, errors, latency, instants, flags, edges


# Values of the two edges of a record as (rising, falling), in either order.
def by_direction(name, time, ambient, edges, values):
    moves = [np.interp(end, time, ambient) - np.interp(begin, time, ambient) for begin, end in edges]
    paired = {move > 0: value for move, value in zip(moves, values)}
    if len(edges) != 2 or len(paired) != 2:
        raise MeasureError(f"{name} needs one rising and one falling edge of the ambient")
    return paired[True], paired[False]


# The ramp record gives the row's errors, and the step record the recovery,
# printed without a limit.
def ambient_ramp(arguments):
    time, ambient, errors, latency, instants, flags, edges = ambient_record("ramp.txt")
    if len(edges) != 2:
        raise MeasureError(f"ramp.txt holds {len(edges)} ambient ramps, two expected")
    slopes = [abs(np.interp(end, time, ambient) - np.interp(begin, time, ambient)) / (end - begin)
              for begin, end in edges]
    per_ramp = [int(np.count_nonzero(flags[(instants >= begin) & (instants < end)])) for begin, end in edges]
    rise, fall = by_direction("ramp.txt", time, ambient, edges, per_ramp)
    figures = [("errors", errors), ("errors_rise", rise), ("errors_fall", fall),
               ("ambient_low_ua", float(ambient.min())), ("ambient_high_ua", float(ambient.max())),
               ("slope_ua_per_us", max(slopes) * 1e-6), ("latency_ns", latency * 1e9)]

    time, ambient, errors, latency, instants, flags, edges = ambient_record("step.txt")
    if len(edges) != 2:
        raise MeasureError(f"step.txt holds {len(edges)} ambient steps, two expected")
    recoveries = measure.recoveries(instants, flags, edges, time[-1])
    rise, fall = by_direction("step.txt", time, ambient, edges, recoveries)
    return figures + [("step_errors", errors), ("recovery_rise_us", rise * 1e6),
                      ("recovery_fall_us", fall * 1e6), ("recovery_us", max(rise, fall) * 1e6)]


def code_response(path):
    freq, zt = read_table(path, 2).T
    return measure.bandwidth(freq, zt), measure.reference_zt(freq, zt)


def core_ac(arguments):
    bandwidths, zt_refs, figures = [], [], []
    for code in range(8):
        bandwidth, zt_ref = code_response(run_file(f"ac_code{code}.txt"))
        bandwidths.append(bandwidth)
        zt_refs.append(zt_ref)
    figures += [(f"bw_code{code}_mhz", bw / 1e6) for code, bw in enumerate(bandwidths)]
    figures += [(f"zt_code{code}_dbohm", measure.zt_dbohm(zt)) for code, zt in enumerate(zt_refs)]

    codes = measure.code_figures(bandwidths, zt_refs)
    figures += [("bw_top_mhz",      codes["bw_top"] / 1e6),
                ("bw_rise_min_mhz", codes["bw_rise_min"] / 1e6),
                ("bw_ratio",        codes["bw_ratio"]),
                ("zt_min_dbohm",    codes["zt_min_dbohm"])]
    return figures


def core_noise(arguments):
    freq, density = read_table(run_file("noise.txt"), 2).T
    zt_freq, zt = read_table(run_file("zt.txt"), 2).T
    out_rms = measure.integrated_noise(freq, density, BAND_LOW, BAND_HIGH)
    zt_ref = measure.reference_zt(zt_freq, zt)
    in_rms = measure.input_noise(out_rms, zt_ref)
    return [("out_rms_uv", out_rms * 1e6), ("zt10_dbohm", measure.zt_dbohm(zt_ref)), ("in_rms_na", in_rms * 1e9)]


def psrr(arguments):
    zt_freq, zt = read_table(run_file("zt.txt"), 2).T
    zt_ref = measure.reference_zt(zt_freq, zt)
    figures = []
    for supply_name in ("vdda", "vddd"):
        freq, out = read_table(run_file(f"ripple_{supply_name}.txt"), 2).T
        amps_per_volt = measure.ripple_input_current(freq, out, zt_ref, RIPPLE_LOW, RIPPLE_HIGH)
        figures.append((f"{supply_name}_ua_per_mv", amps_per_volt * 1e3))
    figures.append(("psrr_ua_per_mv", max(value for _, value in figures)))
    return figures


def p1db(arguments):
    paths = sorted(glob.glob(run_file("p1db_[0-9][0-9][0-9].txt")))
    if len(paths) < 2:
        raise MeasureError(f"{len(paths)} p1db_NNN.txt files, at least two needed")

    inputs_pp, gains = [], []
    for path in paths:
        input_pp = int(re.search(r"p1db_([0-9]{3})\.txt$", path).group(1)) * 1e-6
        time, output = read_table(path, 2).T
        amplitude = measure.fundamental(time, output, P1DB_FREQ, time[-1] - P1DB_WINDOW, time[-1])
        inputs_pp.append(input_pp)
        gains.append(measure.compression_gain(input_pp, amplitude))

    compression, bound = measure.p1db(inputs_pp, gains)
    return [("p1db_uapp", compression * 1e6), ("p1db_bound", int(bound)), ("gain_dbohm", measure.zt_dbohm(gains[0]))]


def loop_margin(path):
    columns = read_table(path, 9).T
    freq = columns[0]
    v1, i1, v2, i2 = (columns[k] + 1j * columns[k + 1] for k in (1, 3, 5, 7))
    return measure.phase_margin(freq, measure.tian_loop_gain(v1, i1, v2, i2))


# With path names as arguments, each path has its own tian_LOOP_PATH.txt, and
# the plain figures are those of the path with the smaller margin.
def stability(arguments):
    for path in arguments:
        if not re.fullmatch(r"[a-z0-9]+", path):
            raise MeasureError(f"path name {path!r} does not make a figure name")
    if len(set(arguments)) != len(arguments):
        raise MeasureError("a path is named twice")

    figures = []
    for loop, unit, scale in (("tia", "mhz", 1e6), ("dcloop", "khz", 1e3)):
        margins = []
        for path in arguments or [None]:
            suffix = f"_{path}" if path else ""
            margin, crossover = loop_margin(run_file(f"tian_{loop}{suffix}.txt"))
            if path:
                figures += [(f"{loop}_pm{suffix}_deg", margin), (f"{loop}_fc{suffix}_{unit}", crossover / scale)]
            margins.append((margin, crossover))
        margin, crossover = min(margins)
        figures += [(f"{loop}_pm_deg", margin), (f"{loop}_fc_{unit}", crossover / scale)]
    return figures


def settle_records(prefix, arguments):
    try:
        tolerances = [float(word) for word in arguments]
    except ValueError:
        raise MeasureError(f"{prefix} tolerances must be numbers in volts") from None
    if not tolerances:
        raise MeasureError(f"{prefix} needs one tolerance in volts per monitored column")
    paths = sorted(glob.glob(run_file(f"{prefix}_*.txt")))
    if not paths:
        raise MeasureError(f"no {prefix}_*.txt file")

    figures, records = [], []
    for path in paths:
        tag = os.path.basename(path)[len(prefix) + 1:-len(".txt")]
        if not re.fullmatch(r"[a-z0-9_]+", tag):
            raise MeasureError(f"{os.path.basename(path)} does not make a figure name")
        time, supply_wave, *signals = read_table(path, 2 + len(tolerances)).T
        settle = measure.settle_time(time, supply_wave, signals, tolerances)
        figures.append((f"settle_{tag}_us", settle * 1e6))
        records.append(signals)
    measure.same_final_state(records, tolerances)
    figures.append(("settle_us", max(value for _, value in figures)))
    return figures


def startup(arguments):
    return settle_records("startup", arguments)


# Wake-up is timed from the enable pin as start-up is from the supply, and
# pd is held against vdda in every record.
def powerdown(arguments):
    figures = settle_records("wake", arguments)
    paths = sorted(glob.glob(run_file("rails_*.txt")))
    if len(paths) < 2:
        raise MeasureError("powerdown needs the entry and wake records of pd, rails_*.txt")
    heights = [measure.rail_excursion(*read_table(path, 3).T) for path in paths]
    figures.append(("above_mv", max(above for above, _ in heights) * 1e3))
    figures.append(("below_mv", max(below for _, below in heights) * 1e3))
    return figures


def testmode(arguments):
    time, tclk, done, sdo = read_table(run_file("testmode.txt"), 4).T
    counts, best = measure.testmode_frame(time, tclk, done, sdo, supply("SIGNOFF_VDDD"))
    return [("errors", counts[4]), ("best_code", best)] + [(f"count_code{code}", count)
                                                           for code, count in enumerate(counts)]


# The 75-bit frame of a run with the 25 Mb/s count: eight counts, the best
# code, then the slow count. Bit k is read on the k-th falling tclk edge
# after done rises.
SLOW_FRAME_BITS = 75


def slow_frame(time, tclk, done, sdo, vddd):
    time, tclk, done, sdo = measure.checked_scale(time, tclk, done, sdo)
    threshold = vddd / 2
    done_rise = measure.crossings(time, done, threshold, rising=True)
    if len(done_rise) == 0:
        raise MeasureError("done never rises")
    falling = measure.crossings(time, tclk, threshold, rising=False)
    falling = falling[falling > done_rise[0]]
    if len(falling) < SLOW_FRAME_BITS:
        raise MeasureError(f"{len(falling)} falling tclk edges after done, "
                           f"fewer than {SLOW_FRAME_BITS}")

    frame = np.interp(falling[:SLOW_FRAME_BITS], time, sdo) > threshold
    counts = [measure.msb_first(frame[8 * code:8 * code + 8]) for code in range(8)]
    return counts, measure.msb_first(frame[64:67]), measure.msb_first(frame[67:75])


def testmode_slow(arguments):
    time, tclk, done, sdo = read_table(run_file("testmode.txt"), 4).T
    counts, best, slow = slow_frame(time, tclk, done, sdo, supply("SIGNOFF_VDDD"))
    return [("errors", slow), ("best_code", best)] + [(f"count_code{code}", count)
                                                      for code, count in enumerate(counts)]


def tia_poles(arguments):
    freq, real, imaginary = read_table(run_file("tia.txt"), 3).T
    f0, q = measure.pole_pair(freq, real + 1j * imaginary)
    return [("tia_f0_mhz", f0 / 1e6), ("tia_q", q)]


def s2d_gain(arguments):
    vin, vout = read_table(run_file("s2d.txt"), 2).T
    gain, span = measure.linear_range(vin, vout)
    return [("s2d_gain", gain), ("s2d_linear_vpp", span)]


def named_values(path, columns):
    name, rows = split_lines(path)
    for number, row in enumerate(rows, start=1):
        if len(row) != columns:
            raise MeasureError(f"{name} line {number} has {len(row)} words, {columns} expected")
        if not re.fullmatch(r"[a-z][a-z0-9_.]*", row[-2]):
            raise MeasureError(f"{name} line {number} does not name a device or node")
    try:
        values = [float(row[-1]) for row in rows]
    except ValueError:
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} holds NaN or infinity")
    return rows, values


def figure_stem(path):
    return path.removeprefix("x").replace(".x", "_").replace(".", "_")


# headroom.txt holds position, device and margin in mV; vfe.txt holds node
# and drop in mV. A block's figure is the least margin among its devices.
def headroom(arguments):
    rows, margins = named_values(run_file("headroom.txt"), 3)
    if [row[0] for row in rows] != [str(number) for number in range(1, len(rows) + 1)]:
        raise MeasureError("headroom.txt does not number its devices 1, 2, 3 and on")
    devices = [row[1] for row in rows]
    if len(set(devices)) != len(devices):
        raise MeasureError("headroom.txt lists a device twice")

    blocks = {}
    for device, margin in zip(devices, margins):
        parts = device.split(".")
        if len(parts) < 3:
            raise MeasureError(f"{device} is not a device inside a block")
        block = figure_stem(".".join(parts[:-2]))
        blocks[block] = min(blocks.get(block, margin), margin)
    worst = int(np.argmin(margins))
    figures = [("margin_mv", margins[worst]), ("worst_index", worst + 1)]
    figures += [(f"{block}_mv", margin) for block, margin in blocks.items()]

    nodes, drops = named_values(run_file("vfe.txt"), 2)
    figures += [(f"{figure_stem(node[0])}_drop_mv", drop) for node, drop in zip(nodes, drops)]
    return figures


BENCHES = {"chain": chain, "cid": cid, "ambient_ramp": ambient_ramp,
           "core_ac": core_ac, "core_noise": core_noise, "p1db": p1db,
           "psrr": psrr, "stability": stability, "startup": startup, "testmode": testmode,
           "testmode_slow": testmode_slow,
           "tia_poles": tia_poles, "s2d_gain": s2d_gain, "headroom": headroom,
           "powerdown": powerdown}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def formatted(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError("a figure is not finite")
    return f"{value:.6g}"


def main(argv):
    if len(argv) < 1 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m winlux.post {{{'|'.join(BENCHES)}}} [arguments]")
    if argv[0] not in ("startup", "powerdown", "chain", "cid", "stability") and len(argv) > 1:
        raise MeasureError(f"{argv[0]} takes no arguments")
    figures = BENCHES[argv[0]](argv[1:])
    lines = [f"{name} = {formatted(value)}" for name, value in figures]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, ArithmeticError, OSError) as error:
        sys.exit(f"winlux.post: {error}")
