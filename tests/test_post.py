# ---------------------------------------------------------------------------
# test_post.py    Bench post-processing on small written files
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import post, stimulus                          # noqa: E402
from winlux.measure import MeasureError                    # noqa: E402

BIT   = stimulus.BIT_NS * 1e-9
START = stimulus.START_NS * 1e-9
VDDD  = 1.8


# ---------------------------------------------------------------------------
# Files and runs
# ---------------------------------------------------------------------------
def write_table(path, names, *columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, bench, *arguments, vddd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    environment.pop("SIGNOFF_VDDD", None)
    if vddd is not None:
        environment["SIGNOFF_VDDD"] = vddd
    return subprocess.run([sys.executable, "-m", "winlux.post", bench, *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


# ---------------------------------------------------------------------------
# chain
# ---------------------------------------------------------------------------
def bit_wave(time, bits, delay, low, high, edge=1e-9):
    knots, values = [0.0], [(low + high) / 2]
    for k, bit in enumerate(bits):
        boundary = START + k * BIT + delay
        knots += [boundary - edge / 2, boundary + edge / 2]
        values += [values[-1], high if bit else low]
    return np.interp(time, knots, values)


def write_chain(folder, delay=4.2e-9, received=None):
    bits = stimulus.chain_bits()
    time = np.arange(0, 900e-9, 0.1e-9)
    sent = bit_wave(time, bits, 0.0, 0.0, 1.0)
    rx = bit_wave(time, received or bits, delay, 0.0, VDDD, edge=0.2e-9)
    eye = bit_wave(time, bits, delay - 1e-9, -0.05, 0.10, edge=2e-9)
    write_table(folder / "chain.txt", ["time", "v(bits)", "v(rx)", "eye"], time, sent, rx, eye)
    return time, sent, rx, eye


def test_chain_figures(tmp_path):
    write_chain(tmp_path)
    printed = figures(run_post(tmp_path, "chain"))
    assert list(printed) == ["errors", "latency_ns", "window_ui", "eye_mv"]
    assert printed["errors"] == 0
    assert printed["latency_ns"] == pytest.approx(4.2, abs=0.06)
    assert printed["window_ui"] == pytest.approx(0.98, abs=0.011)
    assert printed["eye_mv"] == pytest.approx(150.0, abs=0.01)


def test_chain_counts_errors(tmp_path):
    received = stimulus.chain_bits()
    received[100] ^= 1
    received[101] ^= 1
    write_chain(tmp_path, received=received)
    assert figures(run_post(tmp_path, "chain"))["errors"] == 2


def test_chain_swapped_columns_fail(tmp_path):
    time, sent, rx, eye = write_chain(tmp_path)
    write_table(tmp_path / "chain.txt", ["time", "v(rx)", "v(bits)", "eye"], time, rx, sent, eye)
    assert_fails(run_post(tmp_path, "chain"), "chain pattern")


def test_chain_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path, "chain"), "chain.txt is missing")


def test_chain_missing_column_fails(tmp_path):
    time, sent, rx, _ = write_chain(tmp_path)
    write_table(tmp_path / "chain.txt", ["time", "v(bits)", "v(rx)"], time, sent, rx)
    assert_fails(run_post(tmp_path, "chain"), "3 columns, 4 expected")


def test_chain_needs_vddd(tmp_path):
    write_chain(tmp_path)
    assert_fails(run_post(tmp_path, "chain", vddd=None), "SIGNOFF_VDDD")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1] + ["1.0e-9 nan 0.0 0.0"] + lines[2:], "NaN"),
    (lambda lines: lines[:5] + ["1.0e-9 0.5 abc 0.0"] + lines[6:], "not a number"),
    (lambda lines: lines[:-1] + [lines[-1].rsplit(maxsplit=1)[0]], "3 values"),
    (lambda lines: lines[:2], "1 rows"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:1000], "misses sample instants"),
    (lambda lines: [], "empty"),
])
def test_garbled_chain_fails(tmp_path, damage, message):
    write_chain(tmp_path)
    lines = (tmp_path / "chain.txt").read_text().splitlines()
    (tmp_path / "chain.txt").write_text("\n".join(damage(lines)) + "\n")
    assert_fails(run_post(tmp_path, "chain"), message)


def test_unknown_bench_fails(tmp_path):
    assert_fails(run_post(tmp_path, "nobench"), "usage")


def test_stray_argument_fails(tmp_path):
    write_chain(tmp_path)
    assert_fails(run_post(tmp_path, "core_ac", "0.01"), "takes no arguments")
    assert_fails(run_post(tmp_path, "chain", "5", "5"), "at most one argument")


# ---------------------------------------------------------------------------
# core_ac and core_noise
# ---------------------------------------------------------------------------
POLES = [200e6, 240e6, 265e6, 262e6, 300e6, 330e6, 350e6, 380e6]
ZTS   = [2500, 2400, 2300, 2200, 2100, 2300, 2450, 2600]


def write_core_ac(folder):
    freq = np.logspace(5, 10, 251)
    for code, (pole, zt) in enumerate(zip(POLES, ZTS)):
        write_table(folder / f"ac_code{code}.txt", ["frequency", "zt"], freq, zt / np.sqrt(1 + (freq / pole) ** 2))


def test_core_ac_figures(tmp_path):
    write_core_ac(tmp_path)
    printed = figures(run_post(tmp_path, "core_ac"))
    bw = [pole * math.sqrt(1 + 2 * (10e6 / pole) ** 2) / 1e6 for pole in POLES]
    zt = [20 * math.log10(value / math.sqrt(1 + (10e6 / pole) ** 2)) for pole, value in zip(POLES, ZTS)]
    for code in range(8):
        assert printed[f"bw_code{code}_mhz"] == pytest.approx(bw[code], rel=2e-3)
        assert printed[f"zt_code{code}_dbohm"] == pytest.approx(zt[code], abs=0.01)
    assert printed["bw_top_mhz"] == pytest.approx(bw[7], rel=2e-3)
    assert printed["bw_rise_min_mhz"] == pytest.approx(bw[3] - bw[2], abs=0.5)
    assert printed["bw_rise_min_mhz"] < 0
    assert printed["bw_ratio"] == pytest.approx(bw[7] / bw[0], rel=2e-3)
    assert printed["zt_min_dbohm"] == pytest.approx(zt[4], abs=0.01)


def test_core_ac_missing_code_fails(tmp_path):
    write_core_ac(tmp_path)
    (tmp_path / "ac_code5.txt").unlink()
    assert_fails(run_post(tmp_path, "core_ac"), "ac_code5.txt is missing")


def test_core_ac_complex_column_fails(tmp_path):
    write_core_ac(tmp_path)
    freq = np.logspace(5, 10, 251)
    write_table(tmp_path / "ac_code2.txt", ["frequency", "zt", "zt"], freq, np.ones_like(freq), np.zeros_like(freq))
    assert_fails(run_post(tmp_path, "core_ac"), "ac_code2.txt has 3 columns")


def test_code_response_single_pole(tmp_path):
    write_core_ac(tmp_path)
    bandwidth, zt_ref = post.code_response(tmp_path / "ac_code4.txt")
    assert bandwidth == pytest.approx(300e6 * math.sqrt(1 + 2 * (10e6 / 300e6) ** 2), rel=2e-3)
    assert zt_ref == pytest.approx(2100 / math.sqrt(1 + (10e6 / 300e6) ** 2), rel=1e-4)


def test_code_response_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ac_code0.txt is missing"):
        post.code_response(tmp_path / "ac_code0.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("1.00000000e+07", "1.0e+07x"), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:1]), "holds 0 rows"),
    (lambda text: text.replace("frequency", "0.0"), "header line"),
])
def test_code_response_garbled_file_fails(tmp_path, damage, message):
    write_core_ac(tmp_path)
    path = tmp_path / "ac_code1.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        post.code_response(path)


def test_core_noise_figures(tmp_path):
    freq = np.logspace(4, 9, 101)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], freq, np.full_like(freq, 10e-9))
    write_table(tmp_path / "zt.txt", ["frequency", "zt"], freq, np.full_like(freq, 10 ** 3.5))
    printed = figures(run_post(tmp_path, "core_noise"))
    out_rms = 10e-9 * math.sqrt(375e6 - 100e3)
    assert printed["out_rms_uv"] == pytest.approx(out_rms * 1e6, rel=1e-5)
    assert printed["zt10_dbohm"] == pytest.approx(70.0, abs=1e-4)
    assert printed["in_rms_na"] == pytest.approx(out_rms / 10 ** 3.5 * 1e9, rel=1e-5)


def test_core_noise_short_band_fails(tmp_path):
    freq = np.logspace(4, 8, 81)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], freq, np.full_like(freq, 10e-9))
    write_table(tmp_path / "zt.txt", ["frequency", "zt"], freq, np.full_like(freq, 3000.0))
    assert_fails(run_post(tmp_path, "core_noise"), "outside the data")


# ---------------------------------------------------------------------------
# psrr
# ---------------------------------------------------------------------------
def write_psrr(folder, vdda_gain=0.2, vddd_gain=0.05):
    freq = np.logspace(6, np.log10(400e6), 136)
    write_table(folder / "zt.txt", ["frequency", "out"], freq, np.full_like(freq, 4000.0))
    write_table(folder / "ripple_vdda.txt", ["frequency", "out"], freq, np.full_like(freq, vdda_gain))
    write_table(folder / "ripple_vddd.txt", ["frequency", "out"], freq, np.full_like(freq, vddd_gain))


@pytest.mark.parametrize("vdda_gain, vddd_gain", [(0.2, 0.05), (0.05, 0.2)])
def test_psrr_figures(tmp_path, vdda_gain, vddd_gain):
    write_psrr(tmp_path, vdda_gain, vddd_gain)
    printed = figures(run_post(tmp_path, "psrr"))
    assert printed["vdda_ua_per_mv"] == pytest.approx(vdda_gain / 4000 * 1e3, rel=1e-5)
    assert printed["vddd_ua_per_mv"] == pytest.approx(vddd_gain / 4000 * 1e3, rel=1e-5)
    assert printed["psrr_ua_per_mv"] == pytest.approx(0.05, rel=1e-5)


def test_psrr_missing_supply_fails(tmp_path):
    write_psrr(tmp_path)
    (tmp_path / "ripple_vddd.txt").unlink()
    assert_fails(run_post(tmp_path, "psrr"), "ripple_vddd.txt is missing")


def test_psrr_garbled_file_fails(tmp_path):
    write_psrr(tmp_path)
    (tmp_path / "ripple_vdda.txt").write_text("frequency out\n1e6 0.1\n2e6 abc\n")
    assert_fails(run_post(tmp_path, "psrr"), "not a number")


# ---------------------------------------------------------------------------
# p1db
# ---------------------------------------------------------------------------
def write_p1db(folder, drops_db, amplitudes_uapp=(10, 20, 40, 60)):
    time = np.arange(0, 500e-9, 0.2e-9)
    for amplitude, drop in zip(amplitudes_uapp, drops_db):
        peak = 5000 * 10 ** (drop / 20) * amplitude * 1e-6 / 2
        output = 0.2 + peak * np.sin(2 * math.pi * 10e6 * time)
        output[time < 300e-9] *= 3
        write_table(folder / f"p1db_{amplitude:03d}.txt", ["time", "vout"], time, output)


def test_p1db_figures(tmp_path):
    write_p1db(tmp_path, [0, -0.2, -0.6, -1.4])
    printed = figures(run_post(tmp_path, "p1db"))
    assert printed["p1db_uapp"] == pytest.approx(50.0, abs=0.1)
    assert printed["p1db_bound"] == 0
    assert printed["gain_dbohm"] == pytest.approx(20 * math.log10(5000), abs=0.01)


def test_p1db_bound(tmp_path):
    write_p1db(tmp_path, [0, -0.1, -0.2, -0.5])
    printed = figures(run_post(tmp_path, "p1db"))
    assert printed["p1db_uapp"] == pytest.approx(60.0)
    assert printed["p1db_bound"] == 1


def test_p1db_single_file_fails(tmp_path):
    write_p1db(tmp_path, [0], amplitudes_uapp=(10,))
    assert_fails(run_post(tmp_path, "p1db"), "at least two")


# ---------------------------------------------------------------------------
# stability
# ---------------------------------------------------------------------------
def run_tian_deck(folder, gain, name):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (ROOT / "tests" / "cases" / "tian_loop.sp").read_text()
    deck = deck.replace(".param gain=100", f".param gain={gain}").replace("tian.txt", name)
    (folder / "deck.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=60)


def test_stability_figures(tmp_path):
    run_tian_deck(tmp_path, 100, "tian_tia.txt")
    run_tian_deck(tmp_path, 30, "tian_dcloop.txt")
    printed = figures(run_post(tmp_path, "stability"))
    assert list(printed) == ["tia_pm_deg", "tia_fc_mhz", "dcloop_pm_deg", "dcloop_fc_khz"]
    assert printed["tia_pm_deg"] == pytest.approx(53.0, abs=1.0)
    assert printed["tia_fc_mhz"] == pytest.approx(12.45, rel=0.01)
    assert printed["dcloop_pm_deg"] > printed["tia_pm_deg"] + 10
    assert 1e3 < printed["dcloop_fc_khz"] < printed["tia_fc_mhz"] * 1e3


def test_stability_missing_loop_fails(tmp_path):
    run_tian_deck(tmp_path, 100, "tian_tia.txt")
    assert_fails(run_post(tmp_path, "stability"), "tian_dcloop.txt is missing")


def test_stability_short_row_fails(tmp_path):
    run_tian_deck(tmp_path, 100, "tian_tia.txt")
    run_tian_deck(tmp_path, 30, "tian_dcloop.txt")
    path = tmp_path / "tian_dcloop.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:7])]) + "\n")
    assert_fails(run_post(tmp_path, "stability"), "7 values")


def write_paths(folder, lit_gain, masked_gain):
    for path, gain in (("lit", lit_gain), ("masked", masked_gain)):
        run_tian_deck(folder, gain, f"tian_tia_{path}.txt")
        run_tian_deck(folder, gain, f"tian_dcloop_{path}.txt")


@pytest.mark.parametrize("lit_gain, masked_gain", [(100, 30), (30, 100)])
def test_stability_takes_worse_path(tmp_path, lit_gain, masked_gain):
    write_paths(tmp_path, lit_gain, masked_gain)
    printed = figures(run_post(tmp_path, "stability", "lit", "masked"))
    assert list(printed)[:6] == ["tia_pm_lit_deg", "tia_fc_lit_mhz", "tia_pm_masked_deg",
                                 "tia_fc_masked_mhz", "tia_pm_deg", "tia_fc_mhz"]
    worse = "lit" if lit_gain > masked_gain else "masked"
    better = "masked" if worse == "lit" else "lit"
    for loop, unit in (("tia", "mhz"), ("dcloop", "khz")):
        assert printed[f"{loop}_pm_deg"] == pytest.approx(53.0, abs=1.0)
        assert printed[f"{loop}_pm_deg"] == printed[f"{loop}_pm_{worse}_deg"]
        assert printed[f"{loop}_fc_{unit}"] == printed[f"{loop}_fc_{worse}_{unit}"]
        assert printed[f"{loop}_pm_{better}_deg"] > printed[f"{loop}_pm_deg"] + 10
    assert printed["tia_fc_mhz"] == pytest.approx(12.45, rel=0.01)
    assert printed["dcloop_fc_khz"] == pytest.approx(12.45e3, rel=0.01)


def test_stability_missing_path_fails(tmp_path):
    write_paths(tmp_path, 100, 30)
    (tmp_path / "tian_dcloop_masked.txt").unlink()
    assert_fails(run_post(tmp_path, "stability", "lit", "masked"), "tian_dcloop_masked.txt is missing")
    assert_fails(run_post(tmp_path, "stability", "lit", "dark"), "tian_tia_dark.txt is missing")


def test_stability_bad_path_name_fails(tmp_path):
    write_paths(tmp_path, 100, 30)
    assert_fails(run_post(tmp_path, "stability", "lit", "Masked"), "does not make a figure name")
    assert_fails(run_post(tmp_path, "stability", "lit", "lit"), "named twice")


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------
def write_startup(folder, name, tau_first, tau_second):
    time = np.arange(0, 30e-6, 10e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    first = 0.9 * (1 - np.exp(-time / tau_first))
    second = 0.6 * (1 - np.exp(-time / tau_second))
    write_table(folder / name, ["time", "v(vdda)", "v(bias)", "v(tia_in)"], time, supply, first, second)


def test_startup_figures(tmp_path):
    write_startup(tmp_path, "startup_amb0.txt", 1e-6, 0.3e-6)
    write_startup(tmp_path, "startup_amb50.txt", 0.3e-6, 2e-6)
    printed = figures(run_post(tmp_path, "startup", "0.009", "0.006"))
    amb0 = 1e-6 * math.log(100) - 0.99e-6
    amb50 = 2e-6 * math.log(100) - 0.99e-6
    assert printed["settle_amb0_us"] == pytest.approx(amb0 * 1e6, abs=0.02)
    assert printed["settle_amb50_us"] == pytest.approx(amb50 * 1e6, abs=0.02)
    assert printed["settle_us"] == pytest.approx(amb50 * 1e6, abs=0.02)


def test_startup_worst_first(tmp_path):
    write_startup(tmp_path, "startup_amb0.txt", 2e-6, 0.3e-6)
    write_startup(tmp_path, "startup_amb50.txt", 0.3e-6, 0.3e-6)
    printed = figures(run_post(tmp_path, "startup", "0.009", "0.006"))
    assert printed["settle_us"] == pytest.approx((2e-6 * math.log(100) - 0.99e-6) * 1e6, abs=0.02)


def test_startup_needs_tolerances(tmp_path):
    write_startup(tmp_path, "startup_amb0.txt", 1e-6, 0.3e-6)
    assert_fails(run_post(tmp_path, "startup"), "tolerance")
    assert_fails(run_post(tmp_path, "startup", "0.009"), "4 columns, 3 expected")


def write_dead_startup(folder, name):
    time = np.arange(0, 30e-6, 10e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    write_table(folder / name, ["time", "v(vdda)", "v(bias)", "v(tia_in)"], time, supply,
                np.zeros_like(time), np.zeros_like(time))


@pytest.mark.parametrize("dead, alive", [("startup_10ms.txt", "startup_1us.txt"),
                                         ("startup_1us.txt", "startup_10ms.txt")])
def test_startup_dead_ramp_fails(tmp_path, dead, alive):
    write_startup(tmp_path, alive, 1e-6, 0.3e-6)
    write_dead_startup(tmp_path, dead)
    assert_fails(run_post(tmp_path, "startup", "0.009", "0.006"), "different states")


def test_startup_single_ramp_fails(tmp_path):
    write_startup(tmp_path, "startup_1us.txt", 1e-6, 0.3e-6)
    assert_fails(run_post(tmp_path, "startup", "0.009", "0.006"), "two or more records")


def test_startup_without_files_fails(tmp_path):
    assert_fails(run_post(tmp_path, "startup", "0.009", "0.006"), "no startup_")


# ---------------------------------------------------------------------------
# testmode
# ---------------------------------------------------------------------------
def write_testmode(folder, counts, best, edges=67, slow=None):
    frame = [int(bit) for count in counts for bit in f"{count:08b}"] + [int(bit) for bit in f"{best:03b}"]
    if slow is not None:
        frame += [int(bit) for bit in f"{slow:08b}"]
    period, done_at = 5e-9, 210.3e-9
    time = np.arange(0, done_at + (edges + 4) * period, 0.1e-9)
    tclk = np.where((time % period) < period / 2, VDDD, 0.0)
    done = np.where(time >= done_at, VDDD, 0.0)
    sdo = np.zeros_like(time)
    for n, bit in enumerate(frame[:edges]):
        sdo[(time >= done_at + n * period) & (time < done_at + (n + 1) * period)] = bit * VDDD
    write_table(folder / "testmode.txt", ["time", "v(tclk)", "v(done)", "v(sdo)"], time, tclk, done, sdo)


def test_testmode_figures(tmp_path):
    counts = [255, 17, 3, 0, 2, 128, 1, 255]
    write_testmode(tmp_path, counts, 3)
    printed = figures(run_post(tmp_path, "testmode"))
    assert printed["errors"] == 2
    assert printed["best_code"] == 3
    assert [printed[f"count_code{code}"] for code in range(8)] == counts


def test_testmode_short_frame_fails(tmp_path):
    write_testmode(tmp_path, [0] * 8, 4, edges=60)
    path = tmp_path / "testmode.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-300]) + "\n")
    assert_fails(run_post(tmp_path, "testmode"), "fewer than 67")


# The slow count follows the best code, MSB first
@pytest.mark.parametrize("slow", [0, 1, 6, 128, 255])
def test_testmode_slow_figures(tmp_path, slow):
    counts = [255, 255, 255, 255, 2, 255, 255, 255]
    write_testmode(tmp_path, counts, 5, edges=75, slow=slow)
    printed = figures(run_post(tmp_path, "testmode_slow"))
    assert printed["errors"] == slow
    assert printed["best_code"] == 5
    assert [printed[f"count_code{code}"] for code in range(8)] == counts


def test_testmode_slow_reads_what_testmode_reads(tmp_path):
    counts = [9, 17, 3, 0, 2, 128, 1, 255]
    write_testmode(tmp_path, counts, 3, edges=75, slow=64)
    fast = figures(run_post(tmp_path, "testmode"))
    slow = figures(run_post(tmp_path, "testmode_slow"))
    assert slow["errors"] == 64 and fast["errors"] == 2
    assert {name: value for name, value in slow.items() if name != "errors"} == \
        {name: value for name, value in fast.items() if name != "errors"}


def test_testmode_slow_short_frame_fails(tmp_path):
    write_testmode(tmp_path, [0] * 8, 4, edges=70, slow=0)
    path = tmp_path / "testmode.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-300]) + "\n")
    assert_fails(run_post(tmp_path, "testmode_slow"), "fewer than 75")


def test_testmode_slow_without_done_fails(tmp_path):
    write_testmode(tmp_path, [0] * 8, 4, edges=75, slow=0)
    path = tmp_path / "testmode.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[1:] = [[row[0], row[1], f"{0.0: .8e}", row[3]] for row in rows[1:]]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert_fails(run_post(tmp_path, "testmode_slow"), "done never rises")


def test_testmode_slow_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path, "testmode_slow"), "testmode.txt")


# ---------------------------------------------------------------------------
# tia_poles and s2d_gain
# ---------------------------------------------------------------------------
def test_tia_poles_figures(tmp_path):
    freq = np.logspace(6, 9.7, 400)
    response = -6000.0 / (1 + 1j * freq / (0.4 * 350e6) - (freq / 350e6) ** 2)
    write_table(tmp_path / "tia.txt", ["frequency", "zt", "zt"], freq, response.real, response.imag)
    printed = figures(run_post(tmp_path, "tia_poles"))
    assert printed["tia_f0_mhz"] == pytest.approx(350, rel=0.01)
    assert printed["tia_q"] == pytest.approx(0.4, rel=0.01)


def test_tia_poles_missing_file_fails(tmp_path):
    assert run_post(tmp_path, "tia_poles").returncode != 0


def test_s2d_gain_figures(tmp_path):
    vin = np.linspace(-0.4, 0.4, 161)
    write_table(tmp_path / "s2d.txt", ["v-sweep", "out"], vin, 1.1 * 0.2 * np.tanh(vin / 0.2))
    printed = figures(run_post(tmp_path, "s2d_gain"))
    assert printed["s2d_gain"] == pytest.approx(1.1, rel=0.01)
    assert printed["s2d_linear_vpp"] == pytest.approx(0.245, rel=0.02)


def test_chain_takes_bit_period(tmp_path):
    write_chain(tmp_path)
    assert run_post(tmp_path, "chain", "5").returncode == 0
    assert run_post(tmp_path, "chain", "fast").returncode != 0


# ---------------------------------------------------------------------------
# headroom
# ---------------------------------------------------------------------------
def write_headroom(folder, margins, drops=(14.0, 42.8)):
    devices = ["xtia.xmcore.msky130_fd_pr__nfet_01v8", "xtia.xmmir.msky130_fd_pr__nfet_01v8",
               "xpair.xtiap.xmmir.msky130_fd_pr__nfet_01v8", "xlim.xmt4.msky130_fd_pr__nfet_01v8"]
    lines = [f"{index} {device} {margin}" for index, (device, margin) in enumerate(zip(devices, margins), start=1)]
    (folder / "headroom.txt").write_text("\n".join(lines) + "\n")
    (folder / "vfe.txt").write_text(f"vfe {drops[0]}\nxpair.vfe {drops[1]}\n")


def test_headroom_figures(tmp_path):
    write_headroom(tmp_path, [802.5, 54.5, 6.4, 120.0])
    printed = figures(run_post(tmp_path, "headroom"))
    assert printed["margin_mv"] == pytest.approx(6.4)
    assert printed["worst_index"] == 3
    assert printed["tia_mv"] == pytest.approx(54.5)
    assert printed["pair_tiap_mv"] == pytest.approx(6.4)
    assert printed["lim_mv"] == pytest.approx(120.0)
    assert printed["vfe_drop_mv"] == pytest.approx(14.0)
    assert printed["pair_vfe_drop_mv"] == pytest.approx(42.8)


@pytest.mark.parametrize("margins, worst", [([300.0, -65.4, 40.0, 90.0], 2), ([300.0, 40.0, 90.0, -65.4], 4)])
def test_headroom_takes_least_margin(tmp_path, margins, worst):
    write_headroom(tmp_path, margins)
    printed = figures(run_post(tmp_path, "headroom"))
    assert printed["margin_mv"] == pytest.approx(-65.4)
    assert printed["worst_index"] == worst


def test_headroom_missing_vfe_fails(tmp_path):
    write_headroom(tmp_path, [802.5, 54.5, 6.4, 120.0])
    (tmp_path / "vfe.txt").unlink()
    assert_fails(run_post(tmp_path, "headroom"), "vfe.txt is missing")


@pytest.mark.parametrize("old, new, message", [
    ("6.4", "nan", "NaN"),
    ("6.4", "low", "not a number"),
    ("3 xpair", "5 xpair", "does not number"),
    (" 6.4", "", "2 words, 3 expected"),
])
def test_headroom_garbled_file_fails(tmp_path, old, new, message):
    write_headroom(tmp_path, [802.5, 54.5, 6.4, 120.0])
    path = tmp_path / "headroom.txt"
    path.write_text(path.read_text().replace(old, new))
    assert_fails(run_post(tmp_path, "headroom"), message)


def test_headroom_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path, "headroom"), "headroom.txt is missing")
