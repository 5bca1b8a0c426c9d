#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py    Datasheet plots from sign-off run folders
# ---------------------------------------------------------------------------
# Run from the project's root over one or more run roots, the folders that
# hold spec/BENCH/RUN (build/signoff/winlux after a whole run):
#   python3 doc/plots/make_plots.py build/signoff/winlux doc/plots
# It writes bandwidth.png, transimpedance.png, eye_200.png, eye_25.png,
# eye_pair.png and ber.png, which are committed and must be regenerated
# rather than edited.
import glob
import math
import os
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                           # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from winlux import measure, post, stimulus                 # noqa: E402

CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS    = ["black", "tab:blue", "tab:purple", "tab:orange", "tab:red"]
CODES      = range(8)
AMBIENT    = 0.0
LOW_BIT_NS = 40.0
LIT        = 50.0
PAIR_IAMBN = 50e-6
BER_FLOOR  = 1e-30
EYE_POINTS = 400
FIGURE     = (6.0, 4.0)
DPI        = 100
SCALES     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
GENERATOR  = "doc/plots/make_plots.py"


class PlotError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def shown(path):
    path = os.path.abspath(path)
    relative = os.path.relpath(path, os.getcwd())
    return path if relative.startswith("..") else relative


def spice_number(word):
    found = re.fullmatch(r"([-+]?[.0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", word.lower())
    if not found:
        raise PlotError(f"{word} is not a number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


# The corner is read from the run folder's name, the first line of run.sp
# naming only the process. Every .param keeps its first assignment, because
# signoff puts its own values ahead of the deck's.
def read_run(root, folder):
    base = os.path.basename(folder)
    corner = [name for name in CORNERS if base == name or base.startswith(name + "_")]
    if len(corner) != 1:
        raise PlotError(f"run folder {shown(folder)} does not start with a corner name")
    deck = os.path.join(folder, "run.sp")
    with open(deck) as stream:
        lines = stream.read().splitlines()

    params = {}
    for line in lines:
        found = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if found and found.group(1).lower() not in params:
            params[found.group(1).lower()] = found.group(2)
    code = sum(1 << int(bit) for bit, level in re.findall(r"^vk([0-2])\s+\S+\s+0\s+(\S+)", "\n".join(lines), re.M)
               if level != "0")

    return {"root": root, "folder": folder, "corner": corner[0], "params": params, "code": code,
            "mismatch": params.get("mc_mm_switch", "0") != "0", "netlist": netlist(folder)}


# cells.spice opens each cell with a line naming it, and an extracted one
# adds ", extracted by" and its tool. A project's extraction repeats the
# plain name under that line, so extracted wins. A cell given by its own
# netlist is only an .include, which says nothing of how it was made.
def netlist(folder):
    cells = os.path.join(folder, "cells.spice")
    if not os.path.isfile(cells):
        raise PlotError(f"{shown(cells)} is missing")
    with open(cells) as stream:
        text = stream.read()
    included = re.search(r"^\.include\s+(\S+)", text, re.M | re.I)
    if included:
        raise PlotError(f"{shown(cells)} includes {included.group(1)} and does not say how it was netlisted")

    kinds = {}
    for name, extracted in re.findall(r"^\* (\w+)(, extracted\b.*)?\s*$", text, re.M):
        if extracted or kinds.get(name.lower()) == "extracted layout":
            kinds[name.lower()] = "extracted layout"
        else:
            kinds[name.lower()] = "schematic"

    core = kinds.pop("winlux_core", None)
    if core is None and re.search(r"\bwinlux_core\b", text, re.I):
        raise PlotError(f"{shown(cells)} does not say how winlux_core was netlisted")
    if core is None and not kinds:
        raise PlotError(f"{shown(cells)} names no cell")
    others = sorted(name for name, kind in kinds.items() if kind != "schematic")
    if others:
        raise PlotError(f"{shown(cells)} holds {', '.join(others)} extracted, and only winlux_core's layout is named")
    return f"winlux_core {core}, other cells schematic" if core else "every cell schematic"


def bench_runs(roots, bench):
    runs = []
    for root in roots:
        for deck in sorted(glob.glob(os.path.join(root, "spec", bench, "*", "run.sp"))):
            runs.append(read_run(root, os.path.dirname(deck)))
    if not runs:
        raise PlotError(f"no {bench} run folder under {', '.join(shown(root) for root in roots)}")
    return runs


def only_run(runs, bench, corner, **params):
    chosen = [run for run in runs if run["corner"] == corner and not run["mismatch"]
              and all(name in run["params"] and math.isclose(spice_number(run["params"][name]), value, rel_tol=1e-9)
                      for name, value in params.items())]
    where = " ".join([corner] + [f"{name}={value:g}" for name, value in params.items()])
    if not chosen:
        raise PlotError(f"no {bench} run at {where}")
    if len(chosen) > 1:
        raise PlotError(f"{len(chosen)} {bench} runs at {where}: "
                        f"{', '.join(shown(run['folder']) for run in chosen)}")
    return chosen[0]


def source(runs):
    kinds = {run["netlist"] for run in runs}
    if len(kinds) != 1:
        raise PlotError(f"the runs mix netlists ({'; '.join(sorted(kinds))})")
    kind = kinds.pop()
    roots = sorted({shown(run["root"]) for run in runs})
    caption = f"{kind}, run {', '.join(roots)}"
    folders = ", ".join(shown(run["folder"]) for run in runs)
    return caption, f"{folders} ({kind})"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def save(figure, path, title, caption, folders):
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    metadata = {"Title":       title,
                "Source":      folders,
                "Description": f"{title}; {caption}",
                "Software":    f"{GENERATOR} with matplotlib {matplotlib.__version__}",
                "Comment":     f"Generated by {GENERATOR}, do not edit"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def run_file(run, name):
    path = os.path.join(run["folder"], name)
    if not os.path.isfile(path):
        raise PlotError(f"{shown(path)} is missing")
    return path


def param(run, name):
    if name not in run["params"]:
        raise PlotError(f"{shown(run['folder'])}/run.sp sets no {name}")
    return spice_number(run["params"][name])


def code_figures(roots):
    runs = bench_runs(roots, "core_ac")
    chosen, bandwidths, transimpedances = [], {}, {}
    for corner in CORNERS:
        run = only_run(runs, "core_ac", corner, iamb=AMBIENT)
        responses = np.array([post.code_response(run_file(run, f"ac_code{code}.txt")) for code in CODES])
        bandwidths[corner] = responses[:, 0] / 1e6
        transimpedances[corner] = [measure.zt_dbohm(zt) for zt in responses[:, 1]]
        chosen.append(run)
    caption, folders = source(chosen)
    caption = f"Dark (iamb = 0), {caption}"
    return [("bandwidth.png", "3-dB bandwidth against code", "Bandwidth (MHz)", bandwidths, caption, folders),
            ("transimpedance.png", "Differential transimpedance at 10 MHz", "Transimpedance (dBohm)",
             transimpedances, caption, folders)]


def draw_codes(path, title, unit, values, caption, folders):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner, colour in zip(CORNERS, COLOURS):
        axes.plot(list(CODES), values[corner], marker="o", markersize=3, color=colour, label=corner)
    axes.set_xlabel("Code")
    axes.set_ylabel(unit)
    axes.set_xticks(list(CODES))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.set_title(title, fontsize=10)
    save(figure, path, title, caption, folders)


def chain_light(run):
    return f"{param(run, 'ipp') * 1e6:g} uA pp on {param(run, 'iamb') * 1e6:g} uA ambient"


def pair_light(run):
    lit, masked = (f"{param(run, name) * 1e6:g}" for name in ("iambp", "iambn"))
    ambient = f"{lit} uA on pdp and on pdn" if lit == masked else f"{lit} uA on pdp and {masked} uA on pdn"
    return f"{param(run, 'ipp') * 1e6:g} uA pp on pdp, {ambient}"


# Each pair of counted bits becomes one trace, placed so that the middle of
# the eye falls at 0.5 and 1.5 UI. The opening printed is the largest.
def eye_figure(roots, bench, bit_ns, light, subject="s2d output eye", **params):
    run = only_run(bench_runs(roots, bench), bench, "tt", **params)
    table = run_file(run, "chain.txt")
    time, sent, rx, eye = post.read_table(table, 4).T
    bits = stimulus.chain_bits()
    bit = bit_ns * 1e-9
    start = stimulus.START_NS * 1e-9
    if not measure.pattern_matches(time, sent, bits, start, bit, 0.5):
        raise PlotError(f"v(bits) in {shown(table)} is not the chain pattern at {bit_ns:g} ns a bit")

    delay = measure.eye_centre(time, eye, bits, start, bit)
    opening = measure.eye_opening(time, eye, bits, start, bit)
    origin = start + delay + stimulus.PREAMBLE * bit
    phase = np.linspace(0, 2 * bit, EYE_POINTS + 1)
    pairs = stimulus.COUNTED // 2
    if origin + 2 * pairs * bit > time[-1]:
        raise PlotError(f"{shown(table)} ends before the last counted bit")
    traces = [np.interp(origin + 2 * pair * bit + phase, time, eye) for pair in range(pairs)]

    title = f"{subject}, PRBS7 at {1e3 / bit_ns:g} Mb/s, code {run['code']}"
    caption, folders = source([run])
    return phase / bit, traces, opening, title, f"tt, {light(run)}, {caption}", folders


def draw_eye(path, phase, traces, opening, title, caption, folders):
    figure, axes = plt.subplots(figsize=FIGURE)
    for trace in traces:
        axes.plot(phase, trace * 1e3, color="tab:blue", linewidth=0.5, alpha=0.35)
    for centre in (0.5, 1.5):
        axes.axvline(centre, color="gray", linewidth=0.5, linestyle="--")
    axes.text(0.5, 0.5, f"{opening * 1e3:.0f} mV", transform=axes.get_xaxis_transform(), fontsize=8,
              ha="center", va="center", backgroundcolor="white")
    axes.set_xlim(0, 2)
    axes.set_xlabel("Time (UI)")
    axes.set_ylabel("s2dp - s2dn (mV)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(title, fontsize=10)
    save(figure, path, title, caption, folders)


# The model bench is a command with no deck, so its folder is found by the
# corner alone and its netlist is read from cells.spice as for the others.
def ber_figure(roots):
    folders = sorted(folder for root in roots for folder in glob.glob(os.path.join(root, "spec", "model", "tt")))
    if len(folders) != 1:
        raise PlotError(f"{len(folders)} model runs at tt under {', '.join(shown(root) for root in roots)}")
    folder = folders[0]
    path = os.path.join(folder, "ber.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{shown(path)} is missing")
    table = post.read_table(path, 4)
    heading = open(path).readline().split()[-1]
    found = re.fullmatch(r"ber_at_([.0-9]+)uapp", heading)
    if not found:
        raise PlotError(f"{shown(path)} does not name its amplitude")

    lit = table[table[:, 0] == LIT]
    rates = np.unique(lit[:, 2])
    curves = {}
    for code in CODES:
        rows = lit[lit[:, 1] == code]
        if len(rows) != len(rates) or not np.array_equal(rows[:, 2], rates):
            raise PlotError(f"{shown(path)} lacks a rate of code {code} at {LIT:g} uA")
        curves[code] = np.maximum(rows[:, 3], BER_FLOOR)

    run = {"root": os.path.dirname(os.path.dirname(os.path.dirname(folder))), "folder": folder,
           "netlist": netlist(folder)}
    caption, sources = source([run])
    title = f"Model BER against rate and code, {found.group(1)} uA pp on {LIT:g} uA"
    return rates, curves, title, f"tt, behavioural model from block runs, {caption}", sources


def draw_ber(path, rates, curves, title, caption, folders):
    figure, axes = plt.subplots(figsize=FIGURE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))
    for (code, values), colour in zip(curves.items(), colours):
        axes.semilogy(rates, values, marker="o", markersize=3, color=colour, label=f"code {code}")
    axes.axhline(1e-12, color="gray", linewidth=0.5, linestyle="--")
    axes.set_xlabel("Data rate (Mb/s)")
    axes.set_ylabel("Bit error rate")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.set_title(title, fontsize=10)
    save(figure, path, title, caption, folders)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
# Every run is read before the first PNG is written, so that a missing run
# leaves the committed plots as they were.
def main(argv):
    if len(argv) < 2:
        raise PlotError("usage: python3 doc/plots/make_plots.py RUNROOT [RUNROOT ...] OUTDIR")
    *roots, outdir = argv
    for root in roots:
        if not os.path.isdir(os.path.join(root, "spec")):
            raise PlotError(f"{root} holds no spec folder of runs")
    if not os.path.isdir(outdir):
        raise PlotError(f"{outdir} is not a folder")

    codes = code_figures(roots)
    eyes = [("eye_200.png",  eye_figure(roots, "chain", stimulus.BIT_NS, chain_light)),
            ("eye_25.png",   eye_figure(roots, "chain_low", LOW_BIT_NS, chain_light)),
            ("eye_pair.png", eye_figure(roots, "pair_chain", stimulus.BIT_NS, pair_light,
                                        "Pair s2d output eye", iambn=PAIR_IAMBN))]
    ber = ber_figure(roots)

    for name, *figure in codes:
        draw_codes(os.path.join(outdir, name), *figure)
    for name, figure in eyes:
        draw_eye(os.path.join(outdir, name), *figure)
    draw_ber(os.path.join(outdir, "ber.png"), *ber)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, ArithmeticError, OSError) as error:
        sys.exit(f"make_plots: {error}")
