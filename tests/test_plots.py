# ---------------------------------------------------------------------------
# test_plots.py    Datasheet plot generator on small written runs
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import stimulus                                # noqa: E402

GENERATOR = ROOT / "doc" / "plots" / "make_plots.py"
CORNERS   = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PLOTS     = ["bandwidth.png", "transimpedance.png", "eye_200.png", "eye_25.png", "ber.png"]
PAIR      = "* winlux_pairbias\n.subckt winlux_pairbias\n.ends\n* winlux_pairtia"


# ---------------------------------------------------------------------------
# Written runs
# ---------------------------------------------------------------------------
def write_table(path, names, *columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(root, bench, name, header="", deck="", netlist="* winlux_core, extracted by Magic", mismatch=0,
               top="winlux_core"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH={mismatch}\n{header}"
                                   f".include cells.spice\n{deck}.end\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}\n.subckt {top}\n")
    return folder


def write_core_ac(root, netlist="* winlux_core, extracted by Magic"):
    freq = np.logspace(6, np.log10(3e9), 200)
    for number, corner in enumerate(CORNERS):
        for ambient in ("0.0", "5e-05"):
            folder = run_folder(root, "core_ac", f"{corner}_iamb_{ambient}", f".param iamb={ambient}\n",
                                ".param iamb = 0\n", netlist)
            for code in range(8):
                pole = (200 + 40 * code + 10 * number) * 1e6
                write_table(folder / f"ac_code{code}.txt", ["frequency", "zt"], freq,
                            6000 / np.sqrt(1 + (freq / pole) ** 2))


# The eye swings between +swing and -swing, with edges of a fifth of a bit
# and a quarter bit ahead of v(bits).
def write_eye(folder, bit_ns, swing):
    bits = stimulus.chain_bits()
    bit = bit_ns * 1e-9
    start = stimulus.START_NS * 1e-9
    time = np.linspace(0, start + (len(bits) + 1) * bit, 20 * len(bits))
    knots, sent, eye = [0.0], [0.5], [0.0]
    for k, value in enumerate(bits):
        boundary = start + k * bit
        knots += [boundary - bit / 10, boundary + bit / 10]
        sent += [sent[-1], float(value)]
        eye += [eye[-1], swing if value else -swing]
    sent = np.interp(time, knots, sent)
    eye = np.interp(time + bit / 4, knots, eye)
    write_table(folder / "chain.txt", ["time", "v(bits)", "v(rx)", "eye"], time, sent, sent * 1.8, eye)


def write_chain(root, bench, bit_ns, name="tt", mismatch=0):
    folder = run_folder(root, bench, name, deck=".param iamb = 50u\n.param ipp  = 20u\nvk2 k2 0 {vddd}\n",
                        mismatch=mismatch)
    write_eye(folder, bit_ns, 0.08)


def write_pair_chain(root, iambn="5e-05", swing=0.07, name=None, mismatch=0, netlist=PAIR):
    folder = run_folder(root, "pair_chain", name or f"tt_iambn_{iambn}", f".param iambn={iambn}\n",
                        ".param iambp = 50u\n.param iambn = 50u\n.param ipp   = 20u\nvk2 k2 0 {vddd}\n",
                        netlist, mismatch, top="winlux_pairtia")
    write_eye(folder, stimulus.BIT_NS, swing)


def write_pairs(root):
    write_pair_chain(root, "0.0", 0.03)
    write_pair_chain(root, "5e-05", 0.07)


def write_model(root, rates=(25, 50, 100, 150, 200)):
    folder = root / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench model\n* winlux_core, extracted by Magic\n")
    lines = ["ambient_ua code rate_mbps ber_at_3uapp"]
    for ambient in (0, 50):
        for code in range(8):
            lines += [f"{ambient} {code} {rate} {10.0 ** -(code + rate / 100)}" for rate in rates]
    (folder / "ber.txt").write_text("\n".join(lines) + "\n")


def write_run(root):
    write_core_ac(root)
    write_chain(root, "chain", stimulus.BIT_NS)
    write_chain(root, "chain_low", 40.0)
    write_pairs(root)
    write_model(root)


def load_generator():
    spec = importlib.util.spec_from_file_location("make_plots", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_plots(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def assert_fails(result, message):
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("make_plots: ")
    assert message in result.stderr


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def test_plots_are_small_and_name_their_runs(tmp_path):
    from PIL import Image

    write_run(tmp_path / "run")
    (tmp_path / "out").mkdir()
    result = make_plots(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PLOTS + ["eye_pair.png"]:
        path = tmp_path / "out" / name
        kind = "every cell schematic" if name == "eye_pair.png" else "winlux_core extracted layout"
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.size == (600, 400)
            assert kind in image.text["Source"]
            assert kind in image.text["Description"]
            assert "make_plots.py" in image.text["Comment"]
    with Image.open(tmp_path / "out" / "bandwidth.png") as image:
        assert image.text["Source"].count("_iamb_0.0") == 5
        assert "ff_hot_iamb_0.0" in image.text["Source"]
    with Image.open(tmp_path / "out" / "eye_25.png") as image:
        assert "spec/chain_low/tt" in image.text["Source"]
        assert "25 Mb/s" in image.text["Title"]
        assert "code 4" in image.text["Title"]
        assert "20 uA pp on 50 uA ambient" in image.text["Description"]


def test_mismatch_samples_are_left_out(tmp_path):
    from PIL import Image

    write_run(tmp_path)
    write_chain(tmp_path, "chain", stimulus.BIT_NS, name="tt_sample_1", mismatch=1)
    result = make_plots(tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    with Image.open(tmp_path / "eye_200.png") as image:
        assert image.text["Source"].startswith(f"{tmp_path}/spec/chain/tt (")


def test_schematic_run_says_so(tmp_path):
    from PIL import Image

    write_core_ac(tmp_path / "run", netlist="* winlux_core")
    write_chain(tmp_path / "run", "chain", stimulus.BIT_NS)
    write_chain(tmp_path / "run", "chain_low", 40.0)
    write_pairs(tmp_path / "run")
    write_model(tmp_path / "run")
    result = make_plots(tmp_path / "run", tmp_path)
    assert result.returncode == 0, result.stderr
    with Image.open(tmp_path / "bandwidth.png") as image:
        assert "winlux_core schematic" in image.text["Source"]
        assert "extracted" not in image.text["Source"]


# ---------------------------------------------------------------------------
# Photodiode pair
# ---------------------------------------------------------------------------
def test_pair_eye_is_the_run_at_50_ua_on_pdn(tmp_path):
    write_pairs(tmp_path)
    write_pair_chain(tmp_path, "5e-05", 0.01, name="tt_iambn_5e-05_sample_1", mismatch=1)
    plots = load_generator()
    phase, traces, opening, title, caption, folders = plots.eye_figure(
        [tmp_path], "pair_chain", stimulus.BIT_NS, plots.pair_light, "Pair s2d output eye", iambn=50e-6)

    assert opening == pytest.approx(0.14, rel=1e-3)
    counted = stimulus.chain_bits()[stimulus.PREAMBLE:]
    for pair, trace in enumerate(traces):
        for centre in (0.5, 1.5):
            sent = counted[2 * pair + int(centre)]
            assert np.interp(centre, phase, trace) == pytest.approx(0.07 if sent else -0.07, rel=1e-3)
    assert title == "Pair s2d output eye, PRBS7 at 200 Mb/s, code 4"
    assert caption.startswith("tt, 20 uA pp on pdp, 50 uA on pdp and on pdn, every cell schematic, run ")
    assert folders == f"{tmp_path}/spec/pair_chain/tt_iambn_5e-05 (every cell schematic)"


def test_pair_eye_names_unequal_ambient(tmp_path):
    write_pairs(tmp_path)
    plots = load_generator()
    *_, opening, title, caption, folders = plots.eye_figure(
        [tmp_path], "pair_chain", stimulus.BIT_NS, plots.pair_light, iambn=0.0)
    assert opening == pytest.approx(0.06, rel=1e-3)
    assert "20 uA pp on pdp, 50 uA on pdp and 0 uA on pdn, every cell schematic" in caption


def test_pair_plot_says_schematic(tmp_path):
    from PIL import Image

    write_run(tmp_path / "run")
    (tmp_path / "out").mkdir()
    result = make_plots(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    with Image.open(tmp_path / "out" / "eye_pair.png") as image:
        assert image.text["Title"] == "Pair s2d output eye, PRBS7 at 200 Mb/s, code 4"
        assert image.text["Source"] == f"{tmp_path}/run/spec/pair_chain/tt_iambn_5e-05 (every cell schematic)"
        assert "50 uA on pdp and on pdn, every cell schematic" in image.text["Description"]
        assert "winlux_core" not in image.text["Description"]


def test_missing_pair_run_fails(tmp_path):
    write_core_ac(tmp_path)
    write_chain(tmp_path, "chain", stimulus.BIT_NS)
    write_chain(tmp_path, "chain_low", 40.0)
    write_model(tmp_path)
    assert_fails(make_plots(tmp_path, tmp_path), "no pair_chain run folder")
    assert not (tmp_path / "eye_200.png").exists()


def test_missing_pair_ambient_fails(tmp_path):
    write_core_ac(tmp_path)
    write_chain(tmp_path, "chain", stimulus.BIT_NS)
    write_chain(tmp_path, "chain_low", 40.0)
    write_pair_chain(tmp_path, "0.0")
    write_model(tmp_path)
    assert_fails(make_plots(tmp_path, tmp_path), "no pair_chain run at tt iambn=5e-05")


def test_two_pair_runs_at_one_ambient_fail(tmp_path):
    write_run(tmp_path / "first")
    write_pair_chain(tmp_path / "second", "5e-05")
    assert_fails(make_plots(tmp_path / "first", tmp_path / "second", tmp_path),
                 "2 pair_chain runs at tt iambn=5e-05")


@pytest.mark.parametrize("netlist, message", [
    ("", "names no cell"),
    ("* winlux_pairtia, extracted by Magic", "holds winlux_pairtia extracted"),
    ('.include "/elsewhere/winlux_pairtia.spice"', "does not say how it was netlisted"),
    ("* winlux_core, drawn somewhere", "does not say how winlux_core was netlisted")])
def test_undecided_pair_netlist_fails(tmp_path, netlist, message):
    write_pair_chain(tmp_path, netlist=netlist)
    plots = load_generator()
    with pytest.raises(plots.PlotError, match=message):
        plots.eye_figure([tmp_path], "pair_chain", stimulus.BIT_NS, plots.pair_light, iambn=50e-6)


def test_extraction_by_the_project_is_extracted(tmp_path):
    write_pair_chain(tmp_path, netlist="* winlux_core, extracted by the project\n* winlux_core\n* winlux_pairtia")
    plots = load_generator()
    assert plots.netlist(tmp_path / "spec" / "pair_chain" / "tt_iambn_5e-05") == \
        "winlux_core extracted layout, other cells schematic"


# ---------------------------------------------------------------------------
# Missing or garbled runs
# ---------------------------------------------------------------------------
def test_missing_run_root_fails(tmp_path):
    assert_fails(make_plots(tmp_path / "absent", tmp_path), "holds no spec folder")


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    for path in (tmp_path / "spec" / "core_ac" / "ss_hot_iamb_0.0").iterdir():
        path.unlink()
    (tmp_path / "spec" / "core_ac" / "ss_hot_iamb_0.0").rmdir()
    assert_fails(make_plots(tmp_path, tmp_path), "no core_ac run at ss_hot iamb=0")


def test_missing_code_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "core_ac" / "ff_cold_iamb_0.0" / "ac_code6.txt").unlink()
    assert_fails(make_plots(tmp_path, tmp_path), "ac_code6.txt is missing")


def test_missing_chain_low_fails_before_writing(tmp_path):
    write_core_ac(tmp_path)
    write_chain(tmp_path, "chain", stimulus.BIT_NS)
    (tmp_path / "bandwidth.png").write_text("earlier plot")
    assert_fails(make_plots(tmp_path, tmp_path), "no chain_low run folder")
    assert (tmp_path / "bandwidth.png").read_text() == "earlier plot"
    assert not (tmp_path / "eye_200.png").exists()


def test_swapped_chain_rates_fail(tmp_path):
    write_core_ac(tmp_path)
    write_chain(tmp_path, "chain", 40.0)
    write_chain(tmp_path, "chain_low", stimulus.BIT_NS)
    assert_fails(make_plots(tmp_path, tmp_path), "is not the chain pattern at 5 ns a bit")


def test_same_run_in_two_roots_fails(tmp_path):
    write_run(tmp_path / "first")
    write_core_ac(tmp_path / "second")
    assert_fails(make_plots(tmp_path / "first", tmp_path / "second", tmp_path), "2 core_ac runs at tt")


@pytest.mark.parametrize("netlist", ["", "* winlux_core, drawn somewhere"])
def test_unknown_netlist_fails(tmp_path, netlist):
    write_core_ac(tmp_path, netlist=netlist)
    assert_fails(make_plots(tmp_path, tmp_path), "does not say how winlux_core was netlisted")


def test_ber_plot_names_the_model(tmp_path):
    from PIL import Image

    write_run(tmp_path / "run")
    (tmp_path / "out").mkdir()
    result = make_plots(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    with Image.open(tmp_path / "out" / "ber.png") as image:
        assert "spec/model/tt" in image.text["Source"]
        assert "behavioural model" in image.text["Description"]
        assert "3 uA pp on 50 uA" in image.text["Title"]


def test_missing_model_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "model" / "tt" / "ber.txt").unlink()
    (tmp_path / "out").mkdir()
    assert_fails(make_plots(tmp_path, tmp_path / "out"), "ber.txt is missing")


def test_model_table_missing_a_rate_fails(tmp_path):
    write_core_ac(tmp_path)
    write_chain(tmp_path, "chain", stimulus.BIT_NS)
    write_chain(tmp_path, "chain_low", 40.0)
    write_pairs(tmp_path)
    write_model(tmp_path)
    table = tmp_path / "spec" / "model" / "tt" / "ber.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if not line.startswith("50 3 100 ")) + "\n")
    (tmp_path / "out").mkdir()
    assert_fails(make_plots(tmp_path, tmp_path / "out"), "lacks a rate of code 3")
