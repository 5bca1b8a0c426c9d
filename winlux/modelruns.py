# ---------------------------------------------------------------------------
# modelruns.py    Block runs behind the behavioural model
# ---------------------------------------------------------------------------
# One ngspice run at the corner that signoff sets: the whole receiver is
# built from $SIGNOFF_NETLIST (the extracted core wherever it is drawn) and
# the schematic top level, and each block's response is read at its own
# ports, so every block sees its real neighbours as source and load.
import os
import re
import shutil
import subprocess

import numpy as np

from winlux import stimulus
from winlux.measure import MeasureError, crossings
from winlux.post import environment, read_table, supply

AMBIENTS   = (0.0, 50e-6)
CODES      = range(8)
USE_CODE   = 4
AC_START   = 1e3
AC_STOP    = 5e9
PER_DECADE = 40
TIME_LIMIT = 1800
HYSTERESIS_SPAN = 20e-3
OFFSET_SPAN     = 30e-3
OFFSET_STEPS    = 300
OFFSET_SAMPLES  = 30

# rate_sel0 and rate_sel1 of each rate, and the slow lines that it raises
RATE_PINS  = {200e6: (0, 0), 100e6: (1, 0), 50e6: (0, 1), 25e6: (1, 1)}
SLOW_LINES = {200e6: (0, 0, 0), 100e6: (0, 0, 1), 50e6: (0, 1, 1), 25e6: (1, 1, 1)}
FULL_RATE  = 200e6

# Transistor references, as the core_noise and chain benches make them
NOISE_CODE  = 7
CHAIN_CODES = (0, 4)
CHAIN_PP    = 20e-6
CHAIN_STOP  = 855e-9
CHAIN_STEP  = 100e-12

CELLS = ["winlux_core", "winlux_limiter", "winlux_bias", "winlux_testref",
         "winlux_fesupply", "winlux_dcloop", "winlux_testsrc",
         "winlux_rate", "winlux_power"]

# Probed nets, as the whole receiver names them
NODES = {"tia": "v(xdut.tiaout)",
         "dg":  "v(xdut.xcore.dgout)",
         "avg": "v(xdut.xcore.dgavg)",
         "out": "v(xdut.s2dp) - v(xdut.s2dn)",
         "l1":  "v(xdut.xlim.s1p) - v(xdut.xlim.s1m)",
         "lim": "v(xdut.xlim.s2p) - v(xdut.xlim.s2m)"}

# Noise outputs: TIA, s2d and the limiter's second stage
NOISE_OUTPUTS = {"tia": "v(xdut.tiaout)",
                 "out": "v(xdut.s2dp, xdut.s2dn)",
                 "lim": "v(xdut.xlim.s2p, xdut.xlim.s2m)"}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def tag(ambient, code):
    return f"a{round(ambient * 1e6):02d}_c{code}"


def fixture(title, header, netlist, top, vdd, vddd, code=USE_CODE, extra=()):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        *extra,
        "",
        f"vdda   vdda  0     {vdd}",
        f"vddd   vddd  0     {vddd}",
        f"vpd    vpd   0     {vdd}",
        "cpd    vpd   pd    300f",
        "idark  vpd   pd    1n",
        "iamb   vpd   pd    0     ac 1",
        "",
        *[f"vk{bit}    k{bit}    0     {vddd if code >> bit & 1 else 0}" for bit in range(3)],
        "ven    en    0     0",
        "vtx    tx    0     0",
        "vrs0   rs0   0     0",
        "vrs1   rs1   0     0",
        "rk0    k0    code0 1k",
        "rk1    k1    code1 1k",
        "rk2    k2    code2 1k",
        "ren    en    ten   1k",
        "rtx    tx    txb   1k",
        "rrs0   rs0   rsel0 1k",
        "rrs1   rs1   rsel1 1k",
        "ron    vddd  on    1k",
        "xdut   vdda  vddd  0     pd    on    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_analog",
        "crx    rx    0     20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return lines


def set_code(code, vddd):
    return [f"alter vk{bit} dc = {vddd if code >> bit & 1 else 0}" for bit in range(3)]


def set_rate(rate, vddd):
    return [f"alter vrs{pin} dc = {vddd * level:g}" for pin, level in enumerate(RATE_PINS[rate])]


def ac_and_noise(name, runs):
    lines = [f"ac dec {PER_DECADE} {AC_START:g} {AC_STOP:g}"]
    for key, expression in NODES.items():
        lines.append(f"let {key} = {expression}")
    lines.append(f"wrdata ac_{name}.txt {' '.join(NODES)}")
    # Each noise run leaves its spectrum in plot noise(2k - 1)
    for key, output in NOISE_OUTPUTS.items():
        runs += 1
        lines += [f"noise {output} iamb dec {PER_DECADE} {AC_START:g} {AC_STOP:g}",
                  f"setplot noise{2 * runs - 1}",
                  f"wrdata noise_{key}_{name}.txt onoise_spectrum"]
    return lines, runs


def deck(header, netlist, top, vdd, vddd):
    lines = fixture("model: block runs of the Winlux behavioural model", header, netlist, top, vdd, vddd)
    runs = 0
    for ambient in AMBIENTS:
        lines.append(f"alter iamb dc = {ambient:g}")
        lines += set_code(USE_CODE, vddd)
        lines += ["dc idark 1n 1.1n 0.1n",
                  f"let offset = {NODES['lim']}",
                  "let common = (v(xdut.s2dp) + v(xdut.s2dn)) / 2",
                  f"wrdata dc_{tag(ambient, USE_CODE)}.txt offset common"]
        for code in CODES:
            lines += set_code(code, vddd)
            more, runs = ac_and_noise(tag(ambient, code), runs)
            lines += more
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Rate settings and operating point
# ---------------------------------------------------------------------------
# Stage levels and device values that the offsets need, read at the
# receiving case. Code 4 is run at each slower rate setting with its slow
# lines written beside, so a setting that did not take is caught.
LEVELS = {"vdda":  "v(vdda)",
          "s2d":   "(v(xdut.s2dp) + v(xdut.s2dn)) / 2",
          "s1":    "(v(xdut.xlim.s1p) + v(xdut.xlim.s1m)) / 2",
          "s2":    "(v(xdut.xlim.s2p) + v(xdut.xlim.s2m)) / 2"}


def rate_tag(ambient, rate):
    return f"{tag(ambient, USE_CODE)}_r{round(rate / 1e6)}"


def levels_deck(header, netlist, top, vdd, vddd, probes):
    lines = fixture("levels: operating point of the Winlux behavioural model", header, netlist, top, vdd, vddd)
    names = list(LEVELS) + list(probes)
    lines += [f"alter iamb dc = {AMBIENTS[-1]:g}",
              "save all " + " ".join(probes.values()),
              "dc idark 1n 1.1n 0.1n"]
    lines += [f"let {name} = {expression}" for name, expression in {**LEVELS, **probes}.items()]
    lines += [f"wrdata levels.txt {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines)


def rate_deck(header, netlist, top, vdd, vddd):
    lines = fixture("rates: rate settings of the Winlux behavioural model", header, netlist, top, vdd, vddd)
    runs = 0
    for ambient in AMBIENTS:
        lines.append(f"alter iamb dc = {ambient:g}")
        for rate in RATE_PINS:
            if rate == FULL_RATE:
                continue
            lines += set_rate(rate, vddd)
            lines += ["dc idark 1n 1.1n 0.1n",
                      f"wrdata slow_{rate_tag(ambient, rate)}.txt v(xdut.slow1) v(xdut.slow2) v(xdut.slow3)"]
            more, runs = ac_and_noise(rate_tag(ambient, rate), runs)
            lines += more
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Transistor references
# ---------------------------------------------------------------------------
# Input-referred noise as the core_noise bench takes it: s2d output noise
# over the 10 MHz transimpedance, code 7, at each ambient
def noise_reference_deck(header, netlist, top, vdd, vddd):
    lines = fixture("noise_reference: core noise at code 7 for the Winlux behavioural model",
                    header, netlist, top, vdd, vddd, code=NOISE_CODE)
    for number, ambient in enumerate(AMBIENTS):
        name = f"a{round(ambient * 1e6):02d}"
        lines += [f"alter iamb dc = {ambient:g}",
                  "ac dec 50 1meg 1g",
                  "let zt = mag(v(xdut.s2dp) - v(xdut.s2dn))",
                  f"wrdata reference_zt_{name}.txt zt",
                  "noise v(xdut.s2dp, xdut.s2dn) iamb dec 50 100k 400meg",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata reference_noise_{name}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The chain bench's PRBS7 record at 200 Mb/s, 20 uA pp on 50 uA, one
# transient a code
def chain_reference_deck(header, netlist, top, vdd, vddd, codes=CHAIN_CODES):
    lines = fixture("chain_reference: PRBS7 records for the Winlux behavioural model",
                    header, netlist, top, vdd, vddd, code=codes[0],
                    extra=[".include chain_bits.inc",
                           f"gdata  vpd   pd    bits  0     {CHAIN_PP:g}"])
    lines += [f"alter iamb dc = {AMBIENTS[-1]:g}",
              "save v(bits) v(rx) v(xdut.s2dp) v(xdut.s2dn)"]
    for code in codes:
        lines += set_code(code, vddd)
        lines += [f"tran {CHAIN_STEP:g} {CHAIN_STOP:g}",
                  "let eye = v(xdut.s2dp) - v(xdut.s2dn)",
                  f"wrdata chain_c{code}.txt v(bits) v(rx) eye"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The limiter alone, on its own bias cell and at the s2d's output common
# mode, swept up and then down in differential input. Each input moves by
# half the swept voltage, so the sweep reads in differential volts. A DC
# sweep starts each point from the last, so the two sweeps switch at the
# two thresholds.
def hysteresis_deck(header, netlist, vdd, vddd, common, span=HYSTERESIS_SPAN, steps=400, name="hysteresis"):
    step = span / steps
    return "\n".join([
        f"{name}: limiter thresholds for the Winlux behavioural model",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdda   vdda  0     {vdd}",
        f"vddd   vddd  0     {vddd}",
        f"vcm    cm    0     {common:.6g}",
        "vdiff  vd    0     0",
        "edp    dp    cm    vd    0     0.5",
        "edm    dm    cm    vd    0    -0.5",
        "xbias  vdda  0     nc1   nc2   nc3   nc4   ib    nc5   nc6   vdda  0     winlux_bias",
        "xlim   vdda  vddd  0     dp    dm    out   ib    vdda        winlux_limiter",
        "clim   out   0     20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdiff {-span:g} {span:g} {step:g}",
        f"wrdata {name}_up.txt v(out)",
        f"dc vdiff {span:g} {-span:g} {-step:g}",
        f"wrdata {name}_down.txt v(out)",
        ".endc",
        ".end",
        ""])


# The corner's header with the kit's mismatch switched on and its own seed.
# A header that does not hold both settings fails rather than giving a
# sample without mismatch.
def sample_header(text, seed):
    switched, found = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text,
                              flags=re.IGNORECASE | re.MULTILINE)
    seeded, planted = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched,
                              flags=re.IGNORECASE | re.MULTILINE)
    if found != 1 or planted != 1:
        raise MeasureError("the corner header lacks its mismatch switch or its seed")
    return seeded


# ---------------------------------------------------------------------------
# Run and read
# ---------------------------------------------------------------------------
def run_deck(workdir, name, text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on PATH")
    with open(os.path.join(workdir, f"{name}.sp"), "w") as stream:
        stream.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")

    ran = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                         text=True, timeout=TIME_LIMIT)
    with open(os.path.join(workdir, f"{name}.log"), "w") as stream:
        stream.write(ran.stdout + ran.stderr)
    failed = re.search(r"^\s*(error|fatal)\b.*$", ran.stdout + ran.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if ran.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {ran.returncode}"
        raise MeasureError(f"ngspice run {name} failed: {reason} ({name}.log)")
    return ran.stdout + ran.stderr


def corner_files(root):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
    top = os.path.abspath(os.path.join(root, "circuits", "winlux_analog.spice"))
    return header, netlist, top, supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDD")


def simulate(workdir, root="."):
    header, netlist, top, vdd, vddd = corner_files(root)
    run_deck(workdir, "model", deck(header, netlist, top, vdd, vddd))
    common = read_common(workdir, AMBIENTS[-1])
    run_deck(workdir, "hysteresis", hysteresis_deck(header, netlist, vdd, vddd, common))


def simulate_levels(workdir, probes, root="."):
    header, netlist, top, vdd, vddd = corner_files(root)
    run_deck(workdir, "levels", levels_deck(header, netlist, top, vdd, vddd, probes))


def simulate_rates(workdir, root="."):
    header, netlist, top, vdd, vddd = corner_files(root)
    run_deck(workdir, "rates", rate_deck(header, netlist, top, vdd, vddd))


def simulate_references(workdir, root="."):
    header, netlist, top, vdd, vddd = corner_files(root)
    run_deck(workdir, "noise_reference", noise_reference_deck(header, netlist, top, vdd, vddd))
    stimulus.write_pwl(os.path.join(workdir, "chain_bits.inc"), stimulus.chain_bits())
    run_deck(workdir, "chain_reference", chain_reference_deck(header, netlist, top, vdd, vddd))


# Mismatch samples of the limiter's thresholds, seeds 1 to count
def simulate_offsets(workdir, count=OFFSET_SAMPLES, root="."):
    header, netlist, _, vdd, vddd = corner_files(root)
    with open(header) as stream:
        text = stream.read()
    common = read_common(workdir, AMBIENTS[-1])
    for seed in range(1, count + 1):
        path = os.path.join(workdir, f"header_{seed}.spice")
        with open(path, "w") as stream:
            stream.write(sample_header(text, seed))
        run_deck(workdir, f"offset{seed}",
                 hysteresis_deck(path, netlist, vdd, vddd, common, OFFSET_SPAN, OFFSET_STEPS, f"offset{seed}"))


def run_name(ambient, code, rate):
    if rate not in RATE_PINS:
        raise MeasureError(f"no rate setting for {rate / 1e6:g} Mb/s")
    if rate == FULL_RATE:
        return tag(ambient, code)
    if code != USE_CODE:
        raise MeasureError(f"the rate settings are run at code {USE_CODE} alone")
    return rate_tag(ambient, rate)


def read_ac(workdir, ambient, code, rate=FULL_RATE):
    columns = read_table(os.path.join(workdir, f"ac_{run_name(ambient, code, rate)}.txt"),
                         1 + 2 * len(NODES)).T
    freq = columns[0]
    return freq, {key: columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k, key in enumerate(NODES)}


# Standing voltage at the decision node, the systematic offset carried there
def read_offset(workdir, ambient):
    _, offset, _ = read_table(os.path.join(workdir, f"dc_{tag(ambient, USE_CODE)}.txt"), 3).T
    return float(offset[0])


def read_common(workdir, ambient):
    _, _, common = read_table(os.path.join(workdir, f"dc_{tag(ambient, USE_CODE)}.txt"), 3).T
    return float(common[0])


# Inputs where the output crosses half its supply in the rising and in the
# falling sweep of the input
def read_thresholds(workdir, vddd, name="hysteresis"):
    thresholds = []
    for sweep in ("up", "down"):
        vin, out = read_table(os.path.join(workdir, f"{name}_{sweep}.txt"), 2).T
        found = np.concatenate([crossings(vin, out, vddd / 2, True), crossings(vin, out, vddd / 2, False)])
        if len(found) != 1:
            raise MeasureError(f"the limiter switches {len(found)} times in its {name} {sweep} sweep")
        thresholds.append(float(found[0]))
    return tuple(thresholds)


# Offset of each mismatch sample, the middle of its two thresholds
def read_offsets(workdir, vddd, count=OFFSET_SAMPLES):
    return np.array([sum(read_thresholds(workdir, vddd, f"offset{seed}")) / 2
                     for seed in range(1, count + 1)])


def read_noise(workdir, ambient, code, rate=FULL_RATE):
    densities = {}
    freq = None
    name = run_name(ambient, code, rate)
    for key in NOISE_OUTPUTS:
        f, density = read_table(os.path.join(workdir, f"noise_{key}_{name}.txt"), 2).T
        if freq is None:
            freq = f
        elif len(f) != len(freq) or not np.allclose(f, freq, rtol=1e-9):
            raise MeasureError(f"noise runs at {name} differ in frequency")
        densities[key] = density
    return freq, densities


def read_levels(workdir, names):
    columns = read_table(os.path.join(workdir, "levels.txt"), 1 + len(names)).T
    return {name: float(columns[1 + k][0]) for k, name in enumerate(names)}


def check_rate(workdir, ambient, rate, vdd):
    lines = read_table(os.path.join(workdir, f"slow_{rate_tag(ambient, rate)}.txt"), 4).T[1:, 0]
    if tuple(int(level > vdd / 2) for level in lines) != SLOW_LINES[rate]:
        raise MeasureError(f"the slow lines at {rate / 1e6:g} Mb/s read {lines}, "
                           f"not {SLOW_LINES[rate]}")


def read_noise_reference(workdir, ambient):
    name = f"a{round(ambient * 1e6):02d}"
    zt_freq, zt = read_table(os.path.join(workdir, f"reference_zt_{name}.txt"), 2).T
    freq, density = read_table(os.path.join(workdir, f"reference_noise_{name}.txt"), 2).T
    return zt_freq, zt, freq, density


def read_chain(workdir, code):
    return read_table(os.path.join(workdir, f"chain_c{code}.txt"), 4).T
