# ---------------------------------------------------------------------------
# leakage.py    Test-logic leakage from a netlist and Liberty
# ---------------------------------------------------------------------------
import collections
import re

from winlux.measure import MeasureError

# Liberty of the kit's cells nearest each analog corner; the 100 C files
# stand for 85 C, so the hot figures read high.
LIBERTY = {"tt":      "sky130_fd_sc_hd__tt_025C_1v80.lib",
           "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "ss_hot":  "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "ff_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
           "ff_hot":  "sky130_fd_sc_hd__ff_100C_1v95.lib"}

POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


def cell_counts(netlist, prefix="sky130_fd_sc_hd__"):
    counts = collections.Counter(re.findall(r"^\s*(%s\w+)\s+\\?\S+\s*\(" % prefix, netlist, re.M))
    if not counts:
        raise MeasureError("the netlist holds no cell of the library")
    return counts


def liberty_leakage(text):
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise MeasureError("the Liberty file gives no known leakage_power_unit")
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text)
    if not voltage or not float(voltage.group(1)) > 0:
        raise MeasureError("the Liberty file gives no nom_voltage")

    leakage = {}
    names = list(re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, re.M))
    for k, match in enumerate(names):
        end = names[k + 1].start() if k + 1 < len(names) else len(text)
        value = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", text[match.end():end])
        if value:
            leakage[match.group(1)] = float(value.group(1)) * POWER_UNITS[unit.group(1)]
    if not leakage:
        raise MeasureError("the Liberty file gives no cell_leakage_power")
    return leakage, float(voltage.group(1))


def leakage_current(counts, leakage, voltage):
    missing = sorted(name for name in counts if name not in leakage)
    if missing:
        raise MeasureError(f"the Liberty file has no leakage for {', '.join(missing[:3])}")
    return sum(number * leakage[name] for name, number in counts.items()) / voltage
