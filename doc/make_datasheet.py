#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_datasheet.py    Datasheet tables from a whole sign-off run
# ---------------------------------------------------------------------------
# Run from the project's root after `signoff run` of both configurations:
#   python3 doc/make_datasheet.py "RUN NAME" doc
# It writes doc/datasheet_rows.rst, datasheet_codes.rst and
# datasheet_model.rst, which the datasheet includes and which must be
# regenerated rather than edited.
import csv
import math
import os
import re
import sys
import tomllib

CONFIGS  = [("signoff/winlux.toml",         "build/signoff/winlux"),
            ("signoff/winlux_core.toml",    "build/signoff/winlux_core"),
            ("signoff/winlux_crossed.toml", "build/signoff/winlux_crossed")]
PENDING  = "signoff/pending"
MODEL    = "spec/model/tt/sensitivity.txt"
CORNERS  = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_COLUMNS = [("Corner", None),
                 ("Model, code 7 (MHz)", "bw_top_0ua_mhz"),
                 ("Transistors, code 7 (MHz)", "bw_meas_0ua_mhz"),
                 ("Error (%)", "bw_error_pct"),
                 ("Sensitivity, 50 / 0 uA (uA pp)", ("sensitivity_uapp", "sensitivity_0ua_uapp")),
                 ("Noise, code 4 (nA)", "noise_na"),
                 ("Offset sigma (mV)", "offset_sigma_mv"),
                 ("With offsets (uA pp)", "sensitivity_offset_uapp")]
LIT      = 50.0
DARK     = 0.0

# What a row's limits-file text leaves out of the conditions it was run at
SCOPE    = {"startup": "1 us and 10 ms ramps, the bench's two; with rate_sel 11 a 100 us ramp "
                       "fails it at ss_cold on 50 uA of ambient"}


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def load(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include")
    if included is None:
        return config
    base = load(included)
    for key in ("spec", "bench", "cell"):
        config[key] = base.get(key, []) + config.get(key, [])
    for key in ("library",):
        config.setdefault(key, base.get(key, {}))
    return config


# Which netlist of the core a bench simulates
def source(config, bench_name):
    if bench_name == "model":
        return "model (block runs, extracted core)"
    if bench_name.startswith("logic_flow"):
        return "OpenROAD flow"
    if bench_name.startswith("logic"):
        return "logic, Icarus"
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    if "layout" in config.get("library", {}):
        drawn |= set(config["library"].get("cells", []))
    bench = next((bench for bench in config["bench"] if bench["name"] == bench_name), None)
    if bench is None:
        raise DatasheetError(f"no bench {bench_name}")
    if "deck" in bench:
        with open(bench["deck"]) as stream:
            text = stream.read()
        cells = {cell for cell in drawn if re.search(rf"\b{cell}\b", text)}
    else:
        cells = set(bench.get("cell", []) if isinstance(bench.get("cell"), list) else [bench.get("cell")])
    return "extracted core" if cells & drawn else "schematic"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def read_values(root):
    path = os.path.join(root, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks its row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], []).append((value, line["where"]))
    return values


def worst(spec, found):
    if "max" in spec and "min" in spec:
        low, high = min(found), max(found)
        return f"{number(low[0])} to {number(high[0])}", f"{low[1]}; {high[1]}"
    value, where = max(found) if "max" in spec else min(found)
    return number(value), where


def number(value):
    if not math.isfinite(value):
        raise DatasheetError("a value is not finite")
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def pending_rows():
    rows = {}
    with open(PENDING) as stream:
        for line in stream:
            found = re.match(r"^(\S+:spec:(\S+))\s+(.*)$", line.strip())
            if found:
                rows[found.group(2)] = found.group(3)
    return rows


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def row_table(run):
    pending = pending_rows()
    lines = [f".. Generated by doc/make_datasheet.py from {run}, do not edit.", "",
             f".. list-table:: From the {run}", "   :header-rows: 1", "   :widths: 34 14 14 22 16", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Source"]
    for config_path, root in CONFIGS:
        config = load(config_path)
        values = read_values(root)
        for spec in config["spec"]:
            name = spec["name"]
            label = f"{name}: {spec.get('about', '')}"
            if name in SCOPE:
                label += f" ({SCOPE[name]})"
            if spec.get("stretch"):
                label += " (stretch, gates nothing)"
            if name in values:
                value, where = worst(spec, values[name])
                unit = f" {spec['unit']}" if spec.get("unit") else ""
                value += unit
            elif name in pending:
                value, where = "not met", pending[name]
            else:
                raise DatasheetError(f"row {name} has no value in {root} and no pending entry")
            bench = spec["figure"].split(".")[0]
            kind = "layout" if bench.endswith("area_um2") else source(config, bench)
            if bench == "logic_flow":
                where = "slow and fast Liberty"
            elif bench.startswith("logic"):
                where = "RTL, model at tt" if bench == "logic_bench" else "RTL"
            label = label.replace("|", "\\|")
            lines += [f"   * - {label}", f"     - {limit_text(spec)}", f"     - {value}",
                      f"     - {where}", f"     - {kind}"]
    return "\n".join(lines) + "\n"


def code_table(run):
    path = os.path.join(CONFIGS[0][1], MODEL)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    table = {}
    with open(path) as stream:
        header = stream.readline().split()
        if header != ["ambient_ua", "code", "rate_mbps", "sensitivity_uapp"]:
            raise DatasheetError(f"{path} has an unknown header")
        for line in stream:
            words = line.split()
            if len(words) != 4:
                raise DatasheetError(f"{path}: line '{line.strip()}' is garbled")
            ambient, code, rate, value = (float(word) for word in words)
            table[ambient, int(code), rate] = value
    rates = sorted({rate for _, _, rate in table})
    lines = [f".. Generated by doc/make_datasheet.py from {run}, do not edit.", "",
             f".. list-table:: Model at tt, from the {run}", "   :header-rows: 1", ""]
    lines += ["   * - Code (fF)"] + [f"     - {rate:g} Mb/s" for rate in rates]
    for code in range(8):
        lines.append(f"   * - {code} ({100 + 50 * code})")
        for rate in rates:
            cells = []
            for ambient in (DARK, LIT):
                if (ambient, code, rate) not in table:
                    raise DatasheetError(f"{path} lacks code {code} at {rate:g} Mb/s, {ambient:g} uA")
                cells.append(f"{table[ambient, code, rate]:.2f}")
            lines.append(f"     - {' / '.join(cells)}")
    return "\n".join(lines) + "\n"


def printed_figures(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    figures = {}
    with open(path) as stream:
        for line in stream:
            found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    return figures


def model_table(run):
    lines = [f".. Generated by doc/make_datasheet.py from {run}, do not edit.", "",
             f".. list-table:: From the {run}", "   :header-rows: 1", ""]
    lines += [f"   {'*' if k == 0 else ' '} - {title}" for k, (title, _) in enumerate(MODEL_COLUMNS)]
    for corner in CORNERS:
        path = os.path.join(CONFIGS[0][1], "spec", "model", corner, "command.log")
        figures = printed_figures(path)
        lines.append(f"   * - {corner}")
        for _, key in MODEL_COLUMNS[1:]:
            keys = key if isinstance(key, tuple) else (key,)
            missing = [name for name in keys if name not in figures]
            if missing:
                raise DatasheetError(f"{path} does not print {', '.join(missing)}")
            lines.append(f"     - {' / '.join(number(figures[name]) for name in keys)}")
    return "\n".join(lines) + "\n"


# Every table is built before any is written
def main(argv):
    if len(argv) != 2:
        raise DatasheetError('usage: python3 doc/make_datasheet.py "RUN NAME" OUTDIR')
    run, outdir = argv
    tables = {"datasheet_rows.rst": row_table(run), "datasheet_codes.rst": code_table(run),
              "datasheet_model.rst": model_table(run)}
    for name, text in tables.items():
        with open(os.path.join(outdir, name), "w") as stream:
            stream.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"make_datasheet: {error}")
