# ---------------------------------------------------------------------------
# test_logicbench.py    Checker and ranking references, channel bench
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winlux import logicbench as lb                          # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

CLEAN_LOCK = lb.FILL + lb.LOCK_RUN - 1
FIRST      = CLEAN_LOCK + lb.WINDOW_GAP
LAST       = FIRST + lb.PERIOD - 1


def stream(length=lb.LOCK_LIMIT + 140, flips=()):
    bits = (lb.transmitted(lb.PERIOD) * 8)[:length]
    for n in flips:
        bits[n] ^= 1
    return bits


def mask(*positions):
    return sum(1 << k for k in positions)


# ---------------------------------------------------------------------------
# PRBS7
# ---------------------------------------------------------------------------
def test_transmitted_sequence():
    bits = lb.transmitted(300)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


# ---------------------------------------------------------------------------
# Checker reference
# ---------------------------------------------------------------------------
def test_clean_stream_counts_zero():
    assert lb.checker_count(stream()) == 0


# The window runs from the second bit after a clean lock for one period
@pytest.mark.parametrize("position, count", [
    (FIRST, 1), (LAST, 1), (FIRST - 1, 0), (LAST + 1, 0), ((FIRST + LAST) // 2, 1)])
def test_single_error_at_the_window_ends(position, count):
    assert lb.checker_count(stream(flips=[position])) == count


def test_error_in_the_lock_search_moves_the_window():
    assert lb.checker_count(stream(flips=[10])) == 0
    assert lb.checker_count(stream(flips=[10, LAST + 1])) == 1


def test_errors_count_once_each():
    assert lb.checker_count(stream(flips=[FIRST, FIRST + 1, FIRST + 50, LAST])) == 4


@pytest.mark.parametrize("bits", [
    [0] * 600, [1] * 600, [bit ^ 1 for bit in stream()],
    [bit ^ (n % 12 == 0) for n, bit in enumerate(stream())]])
def test_streams_that_never_lock(bits):
    assert lb.checker_count(bits) == lb.NO_LOCK


def test_lock_limit_is_kept():
    late = [0] * 370 + stream()
    assert lb.checker_count(late) == lb.NO_LOCK
    assert lb.checker_count(late, lock_limit=400) == 0


@pytest.mark.parametrize("bits", [
    stream()[:100], stream()[:CLEAN_LOCK + 100], [0] * 100, stream()[:50] + [2] + stream()[:400],
    [True] * 500])
def test_garbled_streams_fail(bits):
    with pytest.raises(MeasureError):
        lb.checker_count(bits)


# ---------------------------------------------------------------------------
# Periodic flips
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("flips, count", [
    (0, 0), (mask(0), 1), (mask(126), 1), (mask(10, 11, 12), 3), (mask(3, 40, 41, 90, 126), 5),
    (mask(*range(0, 127, 10)), lb.NO_LOCK), (mask(*range(0, 127, 30)), 5)])
def test_code_count(flips, count):
    assert lb.code_count(flips) == count
    assert lb.code_count([(flips >> k) & 1 for k in range(127)]) == count


@pytest.mark.parametrize("flips", [1 << 127, -1, [0] * 126, [0] * 126 + [2], "0", 1.0])
def test_garbled_masks_fail(flips):
    with pytest.raises(MeasureError):
        lb.code_count(flips)


# ---------------------------------------------------------------------------
# Ranking reference
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("counts, best", [
    ([0, 0, 0, 5, 0, 0, 0, 9], 5),
    ([255] * 8, 4),
    ([255, 255, 255, 255, 0, 255, 255, 255], 4),
    ([0, 255, 255, 255, 255, 255, 255, 255], 0),
    ([255, 255, 255, 255, 255, 255, 255, 0], 7),
    ([2, 2, 2, 2, 9, 2, 2, 9], 2),
    ([2, 2, 9, 2, 2, 2, 9, 9], 4),
    ([1, 1, 3, 3, 1, 1, 3, 3], 5),
    ([0, 0, 0, 0, 9, 9, 9, 9], 2),
    ([9, 9, 9, 9, 0, 0, 0, 0], 6),
    ([9, 0, 0, 0, 0, 0, 0, 0], 4),
    ([0, 9, 9, 9, 9, 9, 9, 0], 7),
    ([0, 1, 0, 1, 0, 1, 0, 1], 6),
    ([1, 0, 1, 0, 1, 0, 1, 0], 7),
    ([3, 3, 3, 3, 3, 2, 4, 4], 5),
    ([2, 4, 3, 3, 3, 3, 3, 3], 0),
    ([7, 7, 7, 40, 40, 7, 7, 7], 6),
    ([255, 254, 254, 255, 255, 255, 255, 255], 2),
    ([255, 5, 0, 0, 2, 0, 0, 3], 6),
    ([3, 0, 0, 2, 0, 0, 5, 255], 5),
])
def test_best_code(counts, best):
    assert lb.best_code(counts) == best


@pytest.mark.parametrize("counts", [
    [0] * 7, [0] * 9, [0] * 7 + [256], [0] * 7 + [-1], [0] * 7 + [1.5], [0] * 7 + ["3"],
    [0] * 7 + [True], None])
def test_garbled_counts_fail(counts):
    with pytest.raises((MeasureError, TypeError)):
        lb.best_code(counts)


# ---------------------------------------------------------------------------
# Plans and bench output
# ---------------------------------------------------------------------------
def test_committed_plan():
    latencies, masks = lb.read_channel_plan(lb.PLAN.read_text())
    assert latencies == [800, 2100, 3300, 4700, 5600, 6900, 8200, 9400, 12500]
    counts = [lb.code_count(flips) for flips in masks]
    assert counts == [255, 5, 0, 0, 2, 0, 0, 3, 2]
    assert lb.best_code(counts[:lb.CODES]) == 6


PLANNED = "".join(f"{code} 800 0\n" for code in range(8))


def test_slow_line_anywhere():
    latencies, masks = lb.read_channel_plan("slow 12000 0x21\n" + PLANNED)
    assert latencies == [800] * 8 + [12000]
    assert masks == [0] * 8 + [0x21]


@pytest.mark.parametrize("text", [
    "", "0 800 0\n" * 9, PLANNED,
    "".join(f"{code} 800 0\n" for code in range(7)) + "slow 800 0\n",
    PLANNED + "8 800 0\n",
    PLANNED + "slow 800 0\nslow 800 0\n",
    PLANNED + "fast 800 0\n",
    "".join(f"{code} 800 0x\n" for code in range(8)) + "slow 800 0\n",
    "".join(f"{code} 800 0 1\n" for code in range(8)) + "slow 800 0\n",
    "".join(f"{code} -800 0\n" for code in range(8)) + "slow 800 0\n"])
def test_garbled_plans_fail(text):
    with pytest.raises(MeasureError):
        lb.read_channel_plan(text)


@pytest.mark.parametrize("latencies", [[800] * 8, [800] * 8 + [0], [800] * 8 + ["800"],
                                       [800] * 8 + [2e6], [800] * 10])
def test_garbled_latencies_fail(latencies, tmp_path):
    with pytest.raises(MeasureError):
        lb.write_plan(tmp_path / "plan", latencies, [0] * 9)


def test_plan_needs_the_slow_mask(tmp_path):
    with pytest.raises(MeasureError):
        lb.write_plan(tmp_path / "plan", [800] * 9, [0] * 8)


# The slow count is written last and takes no part in the ranking
def test_written_plan(tmp_path):
    counts, best = lb.write_plan(tmp_path / "plan", [1000.4] * 9,
                                 [0, mask(5)] + [0] * 6 + [mask(3, 70, 71)])
    assert (counts, best) == ([0, 1, 0, 0, 0, 0, 0, 0, 3], 5)
    lines = (tmp_path / "plan").read_text().splitlines()
    assert lines[1] == f"1000 {1 << 5:032x} 1"
    assert lines[8] == f"1000 {mask(3, 70, 71):032x} 3"
    assert lines[9] == "5"


def test_read_failures():
    assert lb.read_failures("  sweep\nfailures = 0\n") == 0
    assert lb.read_failures("FAIL a\nFAIL b\nfailures = 2\n") == 2
    for output in ["", "failures = 1\n", "FAIL a\nfailures = 0\n", "failures = x\n",
                   "failures = 0\nfailures = 0\n"]:
        with pytest.raises(MeasureError):
            lb.read_failures(output)


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("channel", [0, 1])
def test_committed_plan_passes(channel, tmp_path):
    latencies, masks = lb.read_channel_plan(lb.PLAN.read_text())
    assert lb.run_plan(latencies, masks, tmp_path, channel) == 0
    log = (tmp_path / f"tb_channel{channel}.log").read_text()
    assert "failures = 0" in log
    assert f"sweep on channel {channel} in" in log


@pytest.mark.parametrize("channel", [2, -1, True, "1", None])
def test_garbled_channel_fails(channel, tmp_path):
    with pytest.raises(MeasureError):
        lb.run_plan([800] * 8, [0] * 8, tmp_path, channel)


def test_planted_rounding_fault_is_caught(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(lb.RTL, copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i",
                              str(ROOT / "tests" / "faults" / "best_code_rounds_down.patch")],
                             capture_output=True, text=True, cwd=copy)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    monkeypatch.setattr(lb, "RTL", copy / "rtl" / "winlux_test.sv")
    latencies, masks = lb.read_channel_plan(lb.PLAN.read_text())
    assert lb.run_plan(latencies, masks, tmp_path) > 0


# Planted channel faults: the selected input or source ignored, or swapped,
# and the rate or power-down select left at the pins or at 200 Mb/s. Each
# fails on the channels given and passes on the other.
RATE   = "assign rate_sel   = selecting ? {slow, slow} : rate;"
POWER  = "assign enable_sel = selecting || enable;"
STEP   = "wire step = !slow || beat == 3'(SLOW_BEATS - 1);"
SELECT = ("rise_sample <= pair_under_test ? rise_early_pair : rise_early_data;\n"
          "        fall_sample <= pair_under_test ? fall_early_pair : fall_early_data;")
SAMPLE = "wire sample_pair = source_on[1];"
ENABLE = "source_on <= pair_under_test ? 2'b10 : 2'b01;"


@pytest.mark.parametrize("old, new, failing", [
    (SELECT, "rise_sample <= rise_early_data;\n fall_sample <= fall_early_data;", {1}),
    (SELECT, "rise_sample <= rise_early_pair;\n fall_sample <= fall_early_pair;", {0}),
    (SELECT, "rise_sample <= pair_under_test ? rise_early_data : rise_early_pair;\n"
             "fall_sample <= pair_under_test ? fall_early_data : fall_early_pair;", {0, 1}),
    (SAMPLE, "wire sample_pair = source_on[0];", {1}),
    (ENABLE, "source_on <= 2'b01;", {1}),
    (ENABLE, "source_on <= pair_under_test ? 2'b01 : 2'b10;", {0, 1}),
    (ENABLE, "source_on <= 2'b11;", {0, 1}),
    (RATE, "assign rate_sel   = selecting ? 2'b00 : rate;", {0, 1}),
    (RATE, "assign rate_sel   = rate;", {0, 1}),
    (POWER, "assign enable_sel = enable;", {0, 1}),
    (STEP, "wire step = !slow || beat == 3'(SLOW_BEATS - 2);", {0, 1})])
def test_planted_channel_faults_are_caught(old, new, failing, tmp_path, monkeypatch):
    text = lb.RTL.read_text()
    assert text.count(old) == 1
    planted = tmp_path / "winlux_test.sv"
    planted.write_text(text.replace(old, new))
    monkeypatch.setattr(lb, "RTL", planted)
    latencies, masks = lb.read_channel_plan(lb.PLAN.read_text())
    for channel in lb.CHANNELS:
        failures = lb.run_plan(latencies, masks, tmp_path, channel)
        assert (failures > 0) == (channel in failing), (channel, failures)
    assert lb.run_channels(latencies, masks, tmp_path) > 0
