# ---------------------------------------------------------------------------
# arraycap.py    Degeneration-node capacitance at each code
# ---------------------------------------------------------------------------
# A command bench of signoff/winlux_core.toml. It takes the core's netlist
# (the extracted one wherever the core is drawn), brings the degenerated
# stage's source node out as an extra port, and reads the capacitance on
# that node from a small-signal current at each code.
import math
import os
import re
import subprocess
import sys

from winlux.measure import MeasureError
from winlux.post import environment, supply

CELL       = "winlux_core"
STAGE      = "winlux_degen"
INSTANCE   = "xdegen"
NODE       = "src"
PROBE_PORT = "probe_src"
FREQUENCY  = 10e6
CODES      = 8


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return start, end


def nodes_of(line):
    words = line.split()
    if not words or words[0][0].lower() not in "xcrmdvie":
        return []
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1] if words[0][0].lower() == "x" else nodes[:2]


# The extracted core is flat, and its inner nets carry the schematic's path
# (xdegen/src becomes xdegen_src). The schematic keeps its hierarchy, so
# there the stage itself gets the extra port.
def expose_source(text):
    lines = logical_lines(text)
    start, end = subckt_span(lines, CELL)
    flat_name = f"{INSTANCE}_{NODE}"
    body = lines[start + 1:end]
    if any(flat_name in nodes_of(line) for line in body):
        lines[start] += f" {flat_name}"
        return "\n".join(lines) + "\n"

    stage_start, stage_end = subckt_span(lines, STAGE)
    if not any(NODE in nodes_of(line) for line in lines[stage_start + 1:stage_end]):
        raise MeasureError(f"neither {flat_name} in {CELL} nor {NODE} in {STAGE} was found")
    instance = [k for k in range(start + 1, end)
                if lines[k].split() and lines[k].split()[0].lower() == INSTANCE]
    if len(instance) != 1:
        raise MeasureError(f"{CELL} holds {len(instance)} instances named {INSTANCE}")
    k = instance[0]
    words = lines[k].split()
    lines[k] = " ".join(words[:-1] + [flat_name, words[-1]])
    lines[stage_start] += f" {NODE}"
    lines[start] += f" {flat_name}"
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(header, netlist, vdd, frequency=FREQUENCY):
    lines = [f"{CELL}: degeneration-node capacitance per code",
             f".include {header}",
             f".include {netlist}",
             f".csparam level = {vdd}",
             f"vdda   vdda  0     {vdd}",
             "ibtia  vdda  ib_tia    10u",
             "ibdg   vdda  ib_degen  10u",
             "ibs2d  vdda  ib_s2d    10u",
             "cpd    vdda  pd    300f",
             "idark  vdda  pd    1n",
             "vk0    code0 0     0",
             "vk1    code1 0     0",
             "vk2    code2 0     0",
             f"iprobe 0     {PROBE_PORT} dc 0 ac 1",
             f"xcore  vdda  vdda  0     pd    tiaout tiaout outp outn code0 code1 code2",
             f"+      ib_tia ib_degen ib_s2d 0 0 0 {PROBE_PORT} {CELL}",
             "coutp  outp  0     20f",
             "coutn  outn  0     20f",
             ".control"]
    for code in range(CODES):
        lines += [f"alter vk0 dc = {code & 1} * level",
                  f"alter vk1 dc = {(code >> 1) & 1} * level",
                  f"alter vk2 dc = {(code >> 2) & 1} * level",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let cap = imag(1 / v({PROBE_PORT})) / (2 * pi * {frequency:g})",
                  f"echo cap_code{code} = $&cap"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(output):
    found = {}
    for match in re.finditer(r"^cap_code(\d) = (\S+)$", output, re.MULTILINE):
        code = int(match.group(1))
        if code in found:
            raise MeasureError(f"cap_code{code} printed twice")
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"cap_code{code} is not a number") from None
    if sorted(found) != list(range(CODES)):
        raise MeasureError(f"{len(found)} of {CODES} code capacitances were printed")
    values = [found[code] for code in range(CODES)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("a code capacitance is not a positive number")
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Code 7 switches seven units in beside code 0, so the mean unit is their
# difference over seven.
def code_figures(capacitances):
    if len(capacitances) != CODES:
        raise MeasureError(f"{CODES} code capacitances needed, {len(capacitances)} given")
    steps = [high - low for low, high in zip(capacitances, capacitances[1:])]
    figures = [(f"cap_code{code}_ff", value * 1e15) for code, value in enumerate(capacitances)]
    figures += [("unit_ff", (capacitances[-1] - capacitances[0]) / 7 * 1e15),
                ("step_min_ff", min(steps) * 1e15)]
    return figures


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply("SIGNOFF_VDD")
    with open(netlist) as stream:
        exposed = expose_source(stream.read())

    # One thread for each ngspice run
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")

    exposed_path = os.path.join(folder, "arraycap_cells.spice")
    deck_path = os.path.join(folder, "arraycap.sp")
    with open(exposed_path, "w") as stream:
        stream.write(exposed)
    with open(deck_path, "w") as stream:
        stream.write(deck(header, exposed_path, vdd))

    ran = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True,
                         timeout=600, cwd=folder)
    with open(os.path.join(folder, "arraycap.log"), "w") as stream:
        stream.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"^Error", ran.stdout + ran.stderr, re.MULTILINE):
        raise MeasureError("ngspice failed, see arraycap.log")
    for name, value in code_figures(read_capacitances(ran.stdout)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.arraycap: {error}")
