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


def deck(header, netlist, top, vdd, vddd):
    lines = [
        "model: block runs of the Winlux behavioural model",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        f"vdda   vdda  0     {vdd}",
        f"vddd   vddd  0     {vddd}",
        f"vpd    vpd   0     {vdd}",
        "cpd    vpd   pd    300f",
        "idark  vpd   pd    1n",
        "iamb   vpd   pd    0     ac 1",
        "",
        "vk0    k0    0     0",
        "vk1    k1    0     0",
        "vk2    k2    0     0",
        "ven    en    0     0",
        "vtx    tx    0     0",
        "rk0    k0    code0 1k",
        "rk1    k1    code1 1k",
        "rk2    k2    code2 1k",
        "ren    en    ten   1k",
        "rtx    tx    txb   1k",
        "ron    vddd  on    1k",
        "xdut   vdda  vddd  0     pd    on    code0 code1 code2 0     0     ten txb rx  winlux_analog",
        "crx    rx    0     20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Each noise run leaves its spectrum in plot noise(2k - 1)
    runs = 0
    for ambient in AMBIENTS:
        lines.append(f"alter iamb dc = {ambient:g}")
        lines += [f"alter vk{bit} dc = {vddd if USE_CODE >> bit & 1 else 0}" for bit in range(3)]
        lines += ["dc idark 1n 1.1n 0.1n",
                  f"let offset = {NODES['lim']}",
                  "let common = (v(xdut.s2dp) + v(xdut.s2dn)) / 2",
                  f"wrdata dc_{tag(ambient, USE_CODE)}.txt offset common"]
        for code in CODES:
            name = tag(ambient, code)
            lines += [f"alter vk{bit} dc = {vddd if code >> bit & 1 else 0}" for bit in range(3)]
            lines.append(f"ac dec {PER_DECADE} {AC_START:g} {AC_STOP:g}")
            vectors = []
            for key, expression in NODES.items():
                lines.append(f"let {key} = {expression}")
                vectors.append(key)
            lines.append(f"wrdata ac_{name}.txt {' '.join(vectors)}")
            for key, output in NOISE_OUTPUTS.items():
                runs += 1
                lines += [f"noise {output} iamb dec {PER_DECADE} {AC_START:g} {AC_STOP:g}",
                          f"setplot noise{2 * runs - 1}",
                          f"wrdata noise_{key}_{name}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The limiter alone, on its own bias cell and at the s2d's output common
# mode, swept up and then down in differential input. A DC sweep starts each
# point from the last, so the two sweeps switch at the two thresholds.
def hysteresis_deck(header, netlist, vdd, vddd, common):
    step = HYSTERESIS_SPAN / 400
    return "\n".join([
        "hysteresis: limiter thresholds for the Winlux behavioural model",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdda   vdda  0     {vdd}",
        f"vddd   vddd  0     {vddd}",
        f"vcm    cm    0     {common:.6g}",
        "vdiff  dp    cm    0",
        "ediff  dm    cm    dp    cm   -1",
        "xbias  vdda  0     nc1   nc2   nc3   nc4   ib    nc5   nc6   vdda  0     winlux_bias",
        "xlim   vdda  vddd  0     dp    dm    out   ib    vdda        winlux_limiter",
        "clim   out   0     20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdiff {-HYSTERESIS_SPAN:g} {HYSTERESIS_SPAN:g} {step:g}",
        "wrdata hysteresis_up.txt v(out)",
        f"dc vdiff {HYSTERESIS_SPAN:g} {-HYSTERESIS_SPAN:g} {-step:g}",
        "wrdata hysteresis_down.txt v(out)",
        ".endc",
        ".end",
        ""])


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


def simulate(workdir, root="."):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
    vdd, vddd = supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDD")

    top = os.path.abspath(os.path.join(root, "circuits", "winlux_analog.spice"))
    run_deck(workdir, "model", deck(header, netlist, top, vdd, vddd))
    common = read_common(workdir, AMBIENTS[-1])
    run_deck(workdir, "hysteresis", hysteresis_deck(header, netlist, vdd, vddd, common))


def read_ac(workdir, ambient, code):
    columns = read_table(os.path.join(workdir, f"ac_{tag(ambient, code)}.txt"),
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
def read_thresholds(workdir, vddd):
    thresholds = []
    for name in ("up", "down"):
        vin, out = read_table(os.path.join(workdir, f"hysteresis_{name}.txt"), 2).T
        found = np.concatenate([crossings(vin, out, vddd / 2, True), crossings(vin, out, vddd / 2, False)])
        if len(found) != 1:
            raise MeasureError(f"the limiter switches {len(found)} times in its {name} sweep")
        thresholds.append(float(found[0]))
    return tuple(thresholds)


def read_noise(workdir, ambient, code):
    densities = {}
    freq = None
    for key in NOISE_OUTPUTS:
        f, density = read_table(os.path.join(workdir, f"noise_{key}_{tag(ambient, code)}.txt"), 2).T
        if freq is None:
            freq = f
        elif len(f) != len(freq) or not np.allclose(f, freq, rtol=1e-9):
            raise MeasureError(f"noise runs at {tag(ambient, code)} differ in frequency")
        densities[key] = density
    return freq, densities
