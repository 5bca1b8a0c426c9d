# ---------------------------------------------------------------------------
# crossed.py    Test current with passives and supply crossed
# ---------------------------------------------------------------------------
# The locked corners tie the resistors and capacitors, and the supply, to
# the transistors. The test reference divides a VGS by a resistor, so its
# worst case is slow devices on low resistors. This bench runs benches/bias.sp
# and benches/pair_bias.sp at the corner's devices and temperature with both
# passive corners and both ends of the supply, from a copy of the corner's
# header with its own supply parameters taken out.
import os
import re
import subprocess
import sys

from winlux.measure import MeasureError
from winlux.modelruns import run_deck
from winlux.post import environment, supply

DECKS    = {"bias": "benches/bias.sp", "pair_bias": "benches/pair_bias.sp"}
PREFIXES = {"bias": "", "pair_bias": "pair_"}
PASSIVES = ("high", "low")
SUPPLIES = (1.62, 1.98)

PATTERNS = [(r"parameters_res_(high|low|nom)\.spice", "parameters_res_{0}.spice"),
            (r"parameters_cap_(high|low|nom)\.spice", "parameters_cap_{0}.spice"),
            (r"rescap/res_(high|low|typical)__cap_(high|low|typical)(__lin)?\.spice",
             "rescap/res_{0}__cap_{0}{1}.spice")]


# ---------------------------------------------------------------------------
# Header and deck
# ---------------------------------------------------------------------------
def crossed_header(text, passive):
    text = re.sub(r"^\.param\s+vddd?\s*=.*$\n?", "", text, flags=re.MULTILINE | re.IGNORECASE)
    for pattern, replacement in PATTERNS:
        found = re.findall(pattern, text)
        if not found:
            raise MeasureError(f"the header names no file matching {pattern}")
        if "rescap" in pattern:
            text = re.sub(pattern, lambda match: replacement.format(passive, match.group(3) or ""), text)
        else:
            text = re.sub(pattern, replacement.format(passive), text)
    return text


def deck_body(text, path):
    lines = text.splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise MeasureError(f"{path} has no title line")
    return "\n".join(lines[1:])


def deck(header, netlist, body, vdd, bench="bias"):
    return "\n".join([f"bias_crossed: {bench} at {vdd:g} V", f".include {header}", f".include {netlist}",
                      f".param vdd = {vdd:g}", f".param vddd = {vdd:g}", body, ""])


def read_current(output):
    found = re.findall(r"^itest_ua\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} values of itest_ua")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"itest_ua = {found[0]} is not a number") from None


def figures(prefix, currents):
    if not currents:
        raise MeasureError(f"no {prefix}itest values to report")
    lines = [f"{prefix}itest_{passive}_{str(vdd).replace('.', 'v')}_ua = {current:.6g}"
             for (passive, vdd), current in currents.items()]
    lines.append(f"{prefix}itest_max_ua = {max(currents.values()):.6g}")
    lines.append(f"{prefix}itest_min_ua = {min(currents.values()):.6g}")
    return lines


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def main():
    workdir = environment("SIGNOFF_DIR")
    with open(environment("SIGNOFF_HEADER")) as stream:
        header = stream.read()
    netlist = environment("SIGNOFF_NETLIST")
    if not os.path.isfile(netlist):
        raise MeasureError(f"{netlist} is missing")
    supply("SIGNOFF_VDD")
    bodies = {}
    for bench, path in DECKS.items():
        with open(path) as stream:
            bodies[bench] = deck_body(stream.read(), path)

    currents = {bench: {} for bench in DECKS}
    for passive in PASSIVES:
        header_path = os.path.join(workdir, f"header_{passive}.spice")
        with open(header_path, "w") as stream:
            stream.write(crossed_header(header, passive))
        for vdd in SUPPLIES:
            for bench, body in bodies.items():
                output = run_deck(workdir, f"{bench}_{passive}_{vdd:g}",
                                  deck(header_path, netlist, body, vdd, bench))
                currents[bench][passive, vdd] = read_current(output)

    for bench in DECKS:
        print("\n".join(figures(PREFIXES[bench], currents[bench])))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.crossed: {error}")
