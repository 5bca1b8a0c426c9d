# ---------------------------------------------------------------------------
# test_ambient.py    Long-run pattern, ramp errors and step recovery
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import measure, post, stimulus                 # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

BIT  = stimulus.BIT_NS * 1e-9
VDDD = 1.8


# ---------------------------------------------------------------------------
# Builders
# ---------------------------------------------------------------------------
def write_record(folder, name, time, sent, rx, ambient):
    rows = ["time bits rx amb"] + [f"{a:.12e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, sent, rx, ambient)]
    (folder / name).write_text("\n".join(rows) + "\n")


def sent_wave(time, count):
    points = stimulus.periodic_points(stimulus.prbs7(stimulus.COUNTED))
    period = stimulus.COUNTED * BIT
    knots = np.array([t * 1e-9 for t, _ in points])
    values = np.array([v for _, v in points])
    folded = np.where(time < knots[1], time, (time - knots[1]) % period + knots[1])
    return np.interp(folded, knots, values)


def ambient_wave(time, low, high, rise, risen, fall, fallen):
    return np.interp(time, [0, rise, risen, fall, fallen, time[-1]], [low, low, high, high, low, low])


def valley_wave(time, low, high, fall, fallen, rise, risen):
    return np.interp(time, [0, fall, fallen, rise, risen, time[-1]], [high, high, low, low, high, high])


# ---------------------------------------------------------------------------
# Long-run pattern
# ---------------------------------------------------------------------------
def test_cid_pattern_holds_both_runs_of_fifteen():
    counted = stimulus.cid_counted()
    assert len(counted) == stimulus.COUNTED + 2 * (stimulus.RUN + 2)
    assert stimulus.longest_run(counted) == 15
    text = "".join(map(str, counted))
    assert "0" + "1" * 15 + "01" in text and "1" + "0" * 15 + "10" in text
    assert "1" * 16 not in text and "0" * 16 not in text


def test_cid_bits_keep_the_chain_preamble():
    bits = stimulus.cid_bits()
    assert bits[:stimulus.PREAMBLE] == stimulus.chain_bits()[:stimulus.PREAMBLE]
    assert len(bits) == stimulus.PREAMBLE + len(stimulus.cid_counted()) + stimulus.TRAILING


def test_longest_run_counts_equal_neighbours():
    assert stimulus.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert stimulus.longest_run([1]) == 1


def test_periodic_pwl_closes_on_its_first_level():
    points = stimulus.periodic_points([1, 0, 0, 1, 0])
    assert points[0] == (0.0, 0.5) and points[1][1] == 1.0
    assert points[-1] == (25.5, 1.0)
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_stimulus_command_writes_repeating_source(tmp_path):
    path = tmp_path / "prbs7.inc"
    subprocess.run([sys.executable, "-m", "winlux.stimulus", "prbs7", str(path)], cwd=ROOT, check=True)
    text = path.read_text()
    assert text.rstrip().endswith("r=0.5n")


# ---------------------------------------------------------------------------
# Edges of the ambient
# ---------------------------------------------------------------------------
def test_level_edges_finds_both_ramps():
    time = np.linspace(0, 36e-6, 3601)
    edges = measure.level_edges(time, ambient_wave(time, 20, 50, 2e-6, 17e-6, 19e-6, 34e-6), 0.5)
    assert len(edges) == 2
    # 0.5 uA off a plateau at 2 uA/us is 0.25 us into the ramp
    assert edges[0] == pytest.approx((2.25e-6, 16.75e-6), abs=2e-8)
    assert edges[1] == pytest.approx((19.25e-6, 33.75e-6), abs=2e-8)


def test_level_edges_read_a_coarsely_printed_ramp_as_one_edge():
    time = np.linspace(0, 36e-6, 36001)
    level = np.round(ambient_wave(time, 20, 50, 2e-6, 17e-6, 19e-6, 34e-6), 1)
    assert len(measure.level_edges(time, level, 0.5)) == 2


def test_level_edges_of_a_flat_level_is_empty():
    time = np.linspace(0, 1e-6, 11)
    assert measure.level_edges(time, np.full(11, 20.0), 0.5) == []


def test_level_edges_needs_a_positive_tolerance():
    with pytest.raises(MeasureError):
        measure.level_edges(np.linspace(0, 1, 5), np.zeros(5), 0)


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
EDGES = [(1e-6, 2e-6), (7e-6, 8e-6)]


def test_recovery_is_last_error_after_each_edge():
    instants = np.arange(0, 13e-6, 5e-9)
    errors = np.zeros_like(instants)
    errors[np.searchsorted(instants, 2.6e-6)] = 1
    errors[np.searchsorted(instants, 7.5e-6)] = 1
    errors[np.searchsorted(instants, 8.2e-6)] = 1
    rise, fall = measure.recoveries(instants, errors, EDGES, 13e-6)
    assert rise == pytest.approx(0.6e-6, abs=6e-9)
    assert fall == pytest.approx(0.2e-6, abs=6e-9)


def test_recovery_without_errors_after_the_edge_is_zero():
    instants = np.arange(0, 13e-6, 5e-9)
    errors = np.zeros_like(instants)
    errors[np.searchsorted(instants, 1.5e-6)] = 1
    assert measure.recoveries(instants, errors, EDGES, 13e-6) == [0.0, 0.0]


def test_recovery_fails_when_errors_reach_the_next_edge():
    instants = np.arange(0, 13e-6, 5e-9)
    errors = ((instants > 2e-6) & (instants < 7e-6)).astype(float)
    with pytest.raises(MeasureError):
        measure.recoveries(instants, errors, EDGES, 13e-6)


def test_recovery_needs_an_edge():
    with pytest.raises(MeasureError):
        measure.recoveries(np.arange(3.0), np.zeros(3), [], 3.0)


# ---------------------------------------------------------------------------
# Whole post of the ramp bench
# ---------------------------------------------------------------------------
def make_record(folder, name, count, delay, flips, ambient):
    time = np.arange(0, (count + 6) * BIT, 0.1e-9)
    bits = stimulus.repeated_bits(count)
    received = list(bits)
    for k in flips:
        received[k] = 1 - received[k]
    knots, values = [0.0], [0.5]
    for k in range(count):
        knots += [k * BIT + delay - 0.25e-9, k * BIT + delay + 0.25e-9]
        values += [values[-1], float(received[k])]
    rx = np.interp(time, knots, values) * VDDD
    write_record(folder, name, time, sent_wave(time, count), rx, ambient(time))


def test_ambient_ramp_post_counts_errors_on_each_ramp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    ramp = lambda t: ambient_wave(t, 20, 50, 1e-6, 2e-6, 2.5e-6, 3.5e-6)
    step = lambda t: ambient_wave(t, 0, 50, 1e-6, 1.2e-6, 2.5e-6, 2.7e-6)
    make_record(tmp_path, "ramp.txt", 800, 1.1e-9, [300, 301, 600], ramp)
    make_record(tmp_path, "step.txt", 800, 1.1e-9, [260, 560, 565], step)
    figures = dict(post.ambient_ramp([]))
    assert figures["errors"] == 3
    assert (figures["errors_rise"], figures["errors_fall"]) == (2, 1)
    assert figures["latency_ns"] == pytest.approx(1.1, abs=0.1)
    assert figures["slope_ua_per_us"] == pytest.approx(30, rel=0.05)
    assert figures["step_errors"] == 3
    # bit k is sampled at (k + 0.5) bits plus the latency
    assert figures["recovery_rise_us"] == pytest.approx(260.5 * 0.005 + 0.0011 - 1.2, abs=0.003)
    assert figures["recovery_fall_us"] == pytest.approx(565.5 * 0.005 + 0.0011 - 2.7, abs=0.003)
    assert figures["recovery_us"] == max(figures["recovery_rise_us"], figures["recovery_fall_us"])


def test_ambient_ramp_post_reads_records_that_fall_first(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    ramp = lambda t: valley_wave(t, 20, 50, 1e-6, 2e-6, 2.5e-6, 3.5e-6)
    step = lambda t: valley_wave(t, 0, 50, 1e-6, 1.2e-6, 2.5e-6, 2.7e-6)
    make_record(tmp_path, "ramp.txt", 800, 1.1e-9, [300, 301, 600], ramp)
    make_record(tmp_path, "step.txt", 800, 1.1e-9, [290, 545], step)
    figures = dict(post.ambient_ramp([]))
    assert (figures["errors_rise"], figures["errors_fall"]) == (1, 2)
    assert figures["ambient_high_ua"] == pytest.approx(50)
    assert figures["recovery_fall_us"] == pytest.approx(290.5 * 0.005 + 0.0011 - 1.2, abs=0.003)
    assert figures["recovery_rise_us"] == pytest.approx(545.5 * 0.005 + 0.0011 - 2.7, abs=0.003)
    assert figures["recovery_us"] == figures["recovery_fall_us"]


def test_ambient_ramp_post_fails_without_its_step_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    make_record(tmp_path, "ramp.txt", 400, 1e-9, [], lambda t: ambient_wave(t, 20, 50, 0.5e-6, 0.8e-6, 1e-6, 1.5e-6))
    with pytest.raises(MeasureError):
        post.ambient_ramp([])


def test_ambient_ramp_post_fails_on_a_wrong_pattern(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    time = np.arange(0, 2e-6, 0.1e-9)
    write_record(tmp_path, "ramp.txt", time, np.zeros_like(time), np.zeros_like(time),
                 ambient_wave(time, 20, 50, 0.5e-6, 0.8e-6, 1e-6, 1.5e-6))
    with pytest.raises(MeasureError):
        post.ambient_ramp([])


# ---------------------------------------------------------------------------
# Post of the long-run benches
# ---------------------------------------------------------------------------
def write_cid(folder, bit_ns, delay, flips, eye_high):
    bits = stimulus.cid_bits()
    bit = bit_ns * 1e-9
    start = stimulus.START_NS * 1e-9
    time = np.arange(0, start + (len(bits) + 6) * bit, bit / 50)
    points = stimulus.pwl_points(bits, bit_ns)
    sent = np.interp(time, [t * 1e-9 for t, _ in points], [v for _, v in points])
    received = list(bits)
    for k in flips:
        received[k] = 1 - received[k]
    moved = stimulus.pwl_points(received, bit_ns)
    rx = np.interp(time - delay, [t * 1e-9 for t, _ in moved], [v for _, v in moved]) * VDDD
    eye = (np.interp(time - delay, [t * 1e-9 for t, _ in points], [v for _, v in points]) - 0.5) * 2 * eye_high
    rows = ["time bits rx eye"] + [f"{a:.12e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, sent, rx, eye)]
    (folder / "chain.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("bit_ns", [5, 40])
def test_cid_post_counts_errors_in_the_long_runs(tmp_path, monkeypatch, bit_ns):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    runs = "".join(map(str, stimulus.cid_bits()))
    first_one = runs.index("0" + "1" * 15) + 1
    write_cid(tmp_path, bit_ns, 1.2e-9, [first_one + 14, first_one + 15], 0.08)
    figures = dict(post.cid([str(bit_ns)]))
    assert figures["errors"] == 2
    assert figures["eye_mv"] == pytest.approx(160, rel=0.02)


def test_cid_post_needs_its_bit_period(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    write_cid(tmp_path, 5, 1e-9, [], 0.08)
    with pytest.raises(MeasureError):
        post.cid([])
    with pytest.raises(MeasureError):
        post.cid(["40"])
