# ---------------------------------------------------------------------------
# test_measure.py    Known-answer tests of stimulus and measurements
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import measure, stimulus                       # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

BIT   = stimulus.BIT_NS * 1e-9
START = stimulus.START_NS * 1e-9
VDDD  = 1.8


# ---------------------------------------------------------------------------
# Waveform builders
# ---------------------------------------------------------------------------
def bit_wave(bits, delay, low, high, edge=0.5e-9, step=0.05e-9):
    time = np.arange(0, START + (len(bits) + 6) * BIT, step)
    levels = np.concatenate([[(low + high) / 2], np.where(np.asarray(bits) == 1, high, low)])
    knots = [0.0]
    values = [levels[0]]
    for k in range(len(bits)):
        boundary = START + k * BIT + delay
        knots += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[k], levels[k + 1]]
    return time, np.interp(time, knots, values)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def test_prbs7_period_and_recurrence():
    bits = stimulus.prbs7(300)
    assert sum(bits[:127]) == 64
    assert bits[:127] == bits[127:254]
    assert bits[:7] == [1] * 7
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert stimulus.prbs7(10, seed=0b1000000)[:7] == [1, 0, 0, 0, 0, 0, 0]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_chain_bits_layout():
    bits = stimulus.chain_bits()
    assert len(bits) == 32 + 127 + 8
    assert bits[:4] == [1, 0, 1, 0] and bits[31] == 0
    assert bits[32:] == stimulus.prbs7(135)


def pwl_levels(path):
    pairs = re.findall(r"^\+\s+([0-9.]+)n\s+([0-9.]+)$", path.read_text(), re.M)
    knots = np.array([float(time) for time, _ in pairs])
    values = np.array([float(value) for _, value in pairs])
    assert np.all(np.diff(knots) > 0)
    return lambda time_ns: np.interp(time_ns, knots, values)


def test_pwl_levels_and_edges(tmp_path):
    bits = [1, 1, 0, 1, 0, 0]
    path = tmp_path / "bits.spice"
    stimulus.write_pwl(str(path), bits)
    text = path.read_text()
    assert "winlux.stimulus" in text.splitlines()[1]
    assert "do not edit" in text
    assert re.search(r"^vbits bits 0 pwl\($", text, re.M)

    level = pwl_levels(path)
    assert level(10.0) == 0.5
    assert level(19.4) == 0.5
    assert level(20.0) == pytest.approx(0.75)
    assert [level(20.0 + (k + 0.5) * 5.0) for k in range(6)] == bits
    assert level(30.0 - 0.5) == 1.0 and level(30.0 + 0.5) == 0.0
    assert level(30.0) == pytest.approx(0.5)


def test_pwl_rejects_bad_bits(tmp_path):
    with pytest.raises(ValueError):
        stimulus.write_pwl(str(tmp_path / "bits.spice"), [1, 2, 0])


def test_stimulus_command_writes_chain_pattern(tmp_path):
    path = tmp_path / "chain_bits.spice"
    subprocess.run([sys.executable, "-m", "winlux.stimulus", str(path)], cwd=ROOT, check=True)
    level = pwl_levels(path)
    bits = stimulus.chain_bits()
    assert [level(20.0 + (k + 0.5) * 5.0) for k in range(len(bits))] == bits


# ---------------------------------------------------------------------------
# Chain errors and latency
# ---------------------------------------------------------------------------
def test_chain_latency_and_no_errors():
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, 7.3e-9, 0.0, VDDD)
    errors, latency = measure.chain_errors(time, rx, bits, START, BIT, VDDD)
    assert errors == 0
    assert latency == pytest.approx(7.3e-9, abs=0.06e-9)


def test_chain_counts_flipped_bits():
    bits = stimulus.chain_bits()
    received = list(bits)
    for k in (40, 41, 150):
        received[k] ^= 1
    received[5] ^= 1
    time, rx = bit_wave(received, 1.2e-9, 0.0, VDDD)
    errors, latency = measure.chain_errors(time, rx, bits, START, BIT, VDDD)
    assert errors == 3
    assert latency == pytest.approx(1.2e-9, abs=0.06e-9)


@pytest.mark.parametrize("level, expected", [(0.0, 64), (VDDD, 63)])
def test_chain_stuck_output_counts_errors(level, expected):
    time = np.linspace(0, 1e-6, 1001)
    rx = np.full_like(time, level)
    errors, _ = measure.chain_errors(time, rx, stimulus.chain_bits(), START, BIT, VDDD)
    assert errors == expected


def test_chain_threshold_is_half_vddd():
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, 3e-9, 1.0, 1.4)
    assert measure.chain_errors(time, rx, bits, START, BIT, 1.8)[0] == 63
    assert measure.chain_errors(time, rx, bits, START, BIT, 2.4)[0] == 0


def test_chain_inverted_output_fails():
    bits = stimulus.chain_bits()
    time, rx = bit_wave([1 - bit for bit in bits], 3e-9, 0.0, VDDD)
    assert measure.chain_errors(time, rx, bits, START, BIT, VDDD)[0] > 50


@pytest.mark.parametrize("selected, centre", [
    ([0, 1, 1, 0, 0, 1, 1, 1, 1, 1, 0], 7.0),
    ([1, 1, 1, 1, 1, 0, 0, 1, 1, 0, 0], 2.0),
    ([0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 0], 2.0),
])
def test_widest_run_centre(selected, centre):
    grid = np.arange(11.0)
    assert measure.widest_run_centre(grid, np.array(selected, dtype=bool)) == centre


def test_chain_short_record_fails():
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, 1e-9, 0.0, VDDD)
    keep = time < 700e-9
    with pytest.raises(MeasureError):
        measure.chain_errors(time[keep], rx[keep], bits, START, BIT, VDDD)


@pytest.mark.parametrize("measurement", [measure.chain_errors, measure.sampling_window])
def test_chain_nan_fails(measurement):
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, 1e-9, 0.0, VDDD)
    rx[500] = np.nan
    with pytest.raises(MeasureError):
        measurement(time, rx, bits, START, BIT, VDDD)


def test_chain_short_pattern_fails():
    time, rx = bit_wave(stimulus.chain_bits(), 1e-9, 0.0, VDDD)
    with pytest.raises(MeasureError):
        measure.chain_errors(time, rx, stimulus.chain_bits()[:100], START, BIT, VDDD)


# ---------------------------------------------------------------------------
# Sampling window
# ---------------------------------------------------------------------------
def gated_wave(bits, delay, inside, step=0.05e-9):
    # Each bit reads right only within its middle share `inside`, and inverted elsewhere.
    time = np.arange(0, START + (len(bits) + 6) * BIT, step)
    slot = np.floor((time - START - delay) / BIT).astype(int)
    phase = (time - START - delay) / BIT - slot
    valid = (slot >= 0) & (slot < len(bits))
    level = np.zeros_like(time)
    level[valid] = np.asarray(bits)[slot[valid]]
    wrong = np.abs(phase - 0.5) > inside / 2
    return time, np.where(wrong, 1 - level, level) * VDDD


def test_window_of_clean_edges_is_one_unit_interval():
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, 7.3e-9, 0.0, VDDD, edge=0.05e-9, step=0.01e-9)
    assert measure.sampling_window(time, rx, bits, START, BIT, VDDD) == pytest.approx(0.98, abs=0.011)


@pytest.mark.parametrize("inside, delay", [(0.4, 1.0e-9), (0.7, 3.3e-9)])
def test_window_of_gated_bits(inside, delay):
    bits = stimulus.chain_bits()
    time, rx = gated_wave(bits, delay, inside)
    window = measure.sampling_window(time, rx, bits, START, BIT, VDDD)
    assert window == pytest.approx(inside - 0.02, abs=0.011)
    assert measure.chain_errors(time, rx, bits, START, BIT, VDDD) == (0, pytest.approx(delay, abs=0.06e-9))


def test_window_of_errored_chain_is_zero():
    bits = stimulus.chain_bits()
    received = list(bits)
    received[60] ^= 1
    time, rx = bit_wave(received, 2e-9, 0.0, VDDD)
    assert measure.sampling_window(time, rx, bits, START, BIT, VDDD) == 0.0


def test_window_beyond_the_grid_fails():
    bits = stimulus.chain_bits()
    time, rx = bit_wave(bits, -0.8 * BIT, 0.0, VDDD)
    with pytest.raises(MeasureError, match="end of the latency grid"):
        measure.sampling_window(time, rx, bits, START, BIT, VDDD)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------
def test_eye_opening_asymmetric_levels():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 6e-9, -0.05, 0.10, edge=2e-9)
    assert measure.eye_opening(time, eye, bits, START, BIT) == pytest.approx(0.15, abs=1e-9)


def test_eye_opening_worst_bit():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 6e-9, -0.05, 0.10, edge=2e-9)
    weak_one = next(k for k in range(60, 100) if bits[k - 1:k + 2] == [1, 1, 1])
    centre = START + (weak_one + 0.5) * BIT + 6e-9
    eye[np.abs(time - centre) < 2.5e-9] = 0.08
    assert measure.eye_opening(time, eye, bits, START, BIT) == pytest.approx(0.13, abs=1e-9)


def test_eye_inverted_is_negative():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 6e-9, 0.10, -0.05, edge=2e-9)
    assert measure.eye_opening(time, eye, bits, START, BIT) == pytest.approx(-0.15, abs=1e-9)


@pytest.mark.parametrize("delay", [2.3e-9, 6e-9])
def test_eye_centre_of_flat_eye(delay):
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, delay, -0.05, 0.10, edge=2e-9)
    assert measure.eye_centre(time, eye, bits, START, BIT) == pytest.approx(delay, abs=0.03e-9)


def test_eye_centre_of_pointed_eye():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 3.1e-9, -0.05, 0.10, edge=BIT)
    assert measure.eye_centre(time, eye, bits, START, BIT) == pytest.approx(3.1e-9, abs=0.03e-9)


def test_eye_centre_ignores_a_peak_by_an_edge():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 2e-9, -0.05, 0.10, edge=1e-9)
    phase = (time - START - 2e-9) % BIT
    eye[phase > 4.3e-9] *= 1.05
    assert measure.eye_centre(time, eye, bits, START, BIT) == pytest.approx(2e-9, abs=0.1e-9)


def test_eye_centre_of_closed_eye_fails():
    bits = stimulus.chain_bits()
    time, eye = bit_wave(bits, 2e-9, 0.10, -0.05)
    with pytest.raises(MeasureError, match="closed"):
        measure.eye_centre(time, eye, bits, START, BIT)


# ---------------------------------------------------------------------------
# Bandwidth and code figures
# ---------------------------------------------------------------------------
def test_bandwidth_single_pole():
    freq = np.logspace(5, 10, 251)
    pole = 300e6
    zt = 3000 / np.sqrt(1 + (freq / pole) ** 2)
    expected = pole * math.sqrt(1 + 2 * (10e6 / pole) ** 2)
    assert measure.bandwidth(freq, zt) == pytest.approx(expected, rel=2e-3)
    assert measure.reference_zt(freq, zt) == pytest.approx(3000 / math.sqrt(1 + (10e6 / pole) ** 2), rel=1e-4)
    assert measure.zt_dbohm(1000.0) == pytest.approx(60.0)


def test_bandwidth_ignores_dip_below_reference_frequency():
    freq = np.logspace(5, 10, 251)
    zt = 3000 / np.sqrt(1 + (freq / 200e6) ** 2)
    zt[freq < 1e6] = 100.0
    assert measure.bandwidth(freq, zt) == pytest.approx(200e6 * math.sqrt(1 + 2 * (0.05) ** 2), rel=2e-3)


def test_bandwidth_without_crossing_fails():
    freq = np.logspace(5, 8, 100)
    with pytest.raises(MeasureError):
        measure.bandwidth(freq, 3000 / np.sqrt(1 + (freq / 300e6) ** 2))


def test_bandwidth_reference_outside_data_fails():
    freq = np.logspace(7.5, 10, 100)
    with pytest.raises(MeasureError):
        measure.bandwidth(freq, 3000 / np.sqrt(1 + (freq / 300e6) ** 2))


@pytest.mark.parametrize("bw, rise_min", [
    ([100, 90, 130, 160, 190, 220, 250, 300], -10),
    ([100, 130, 160, 190, 220, 250, 300, 295], -5),
    ([100, 130, 160, 190, 200, 250, 280, 300], 10),
])
def test_code_figures_bandwidth(bw, rise_min):
    figures = measure.code_figures([value * 1e6 for value in bw], [2000.0] * 8)
    assert figures["bw_top"] == pytest.approx(bw[7] * 1e6)
    assert figures["bw_rise_min"] == pytest.approx(rise_min * 1e6)
    assert figures["bw_ratio"] == pytest.approx(bw[7] / bw[0])


@pytest.mark.parametrize("zt, worst", [
    ([1500, 2000, 2100, 2200, 2300, 2400, 2500, 2600], 1500),
    ([2600, 2500, 2400, 2300, 2200, 2100, 2000, 1800], 1800),
])
def test_code_figures_transimpedance(zt, worst):
    figures = measure.code_figures([100e6 + 10e6 * code for code in range(8)], zt)
    assert figures["zt_min_dbohm"] == pytest.approx(20 * math.log10(worst))


def test_code_figures_need_eight_codes():
    with pytest.raises(MeasureError):
        measure.code_figures([1e8] * 7, [2000.0] * 7)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_noise_flat_density():
    freq = np.logspace(4, 9, 101)
    density = np.full_like(freq, 20e-9)
    rms = measure.integrated_noise(freq, density, 100e3, 375e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(375e6 - 100e3), rel=1e-9)
    assert measure.input_noise(rms, 2000.0) == pytest.approx(rms / 2000.0)


def test_noise_rising_density():
    freq = np.linspace(0, 1e9, 11)
    density = np.sqrt(1e-18 * freq / 1e6)
    expected = math.sqrt(1e-18 / 1e6 * (375e6 ** 2 - 150e6 ** 2) / 2)
    assert measure.integrated_noise(freq, density, 150e6, 375e6) == pytest.approx(expected, rel=1e-9)


def test_noise_band_outside_data_fails():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, np.full_like(freq, 1e-8), 100e3, 375e6)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------
def test_ripple_flat_known_answer():
    freq = np.logspace(5, 9, 201)
    out = np.full_like(freq, 0.63)
    assert measure.ripple_input_current(freq, out, 6300.0, 1e6, 300e6) == pytest.approx(1e-4, rel=1e-9)


@pytest.mark.parametrize("peak_at, expected", [(30e6, 0.5 / 5000), (600e6, 0.05 / 5000), (0.3e6, 0.05 / 5000)])
def test_ripple_peak_only_inside_band(peak_at, expected):
    freq = np.logspace(5, 9, 401)
    out = 0.05 + 0.45 * np.exp(-np.log(freq / peak_at) ** 2 / 0.05)
    assert measure.ripple_input_current(freq, out, 5000.0, 1e6, 300e6) == pytest.approx(expected, rel=1e-2)


def test_ripple_rising_edge_of_band_counts():
    freq = np.logspace(5, 9, 101)
    out = 1e-3 * freq / 1e6
    assert measure.ripple_input_current(freq, out, 1000.0, 1e6, 300e6) == pytest.approx(0.3 / 1000, rel=1e-2)


def test_ripple_short_sweep_fails():
    freq = np.logspace(6, 8, 51)
    with pytest.raises(MeasureError):
        measure.ripple_input_current(freq, np.ones_like(freq), 1000.0, 1e6, 300e6)


def test_ripple_needs_positive_transimpedance():
    freq = np.logspace(5, 9, 51)
    with pytest.raises(MeasureError):
        measure.ripple_input_current(freq, np.ones_like(freq), 0.0, 1e6, 300e6)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
def test_fundamental_uneven_steps():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0, 500e-9], rng.uniform(0, 500e-9, 4000)]))
    wave = 0.7 + 0.3 * np.sin(2 * math.pi * 10e6 * time + 0.4) + 0.05 * np.sin(2 * math.pi * 30e6 * time)
    amplitude = measure.fundamental(time, wave, 10e6, 300e-9, 500e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_fundamental_needs_whole_periods():
    time = np.linspace(0, 500e-9, 5001)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 350e-9, 500e-9)


def test_compression_gain_is_output_peak_over_input_peak():
    assert measure.compression_gain(20e-6, 0.1) == pytest.approx(10e3)


def test_p1db_interpolates():
    inputs = np.array([10, 20, 40, 60, 80]) * 1e-6
    drop_db = np.array([0, -0.2, -0.6, -1.4, -3.0])
    gains = 5000 * 10 ** (drop_db / 20)
    value, bound = measure.p1db(inputs, gains)
    assert value == pytest.approx(50e-6)
    assert bound is False


def test_p1db_bound_when_gain_holds():
    inputs = np.array([10, 20, 40]) * 1e-6
    value, bound = measure.p1db(inputs, [5000, 4990, 4900])
    assert value == pytest.approx(40e-6)
    assert bound is True


def test_p1db_expansion_does_not_count():
    inputs = np.array([10, 20, 40, 60]) * 1e-6
    gains = 5000 * 10 ** (np.array([0, 0.5, -0.5, -2.0]) / 20)
    assert measure.p1db(inputs, gains)[0] == pytest.approx(40e-6 + 20e-6 / 3)


def test_p1db_unsorted_sweep_fails():
    with pytest.raises(MeasureError):
        measure.p1db([20e-6, 10e-6], [5000, 5000])


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------
def test_phase_margin_two_pole():
    freq = np.logspace(1, 9, 801)
    pole1, pole2 = 1e3, 1e6
    loop = two_pole(freq, 1000, pole1, pole2)
    crossover = math.sqrt((-(pole1**2 + pole2**2) + math.sqrt((pole1**2 + pole2**2) ** 2
                          + 4 * (1000**2 - 1) * pole1**2 * pole2**2)) / 2)
    margin, found = measure.phase_margin(freq, loop)
    assert found == pytest.approx(crossover, rel=1e-3)
    expected = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 55


def test_phase_margin_integrator_loop():
    freq = np.logspace(2, 9, 701)
    loop = 1e5 / (1j * freq) / (1 + 1j * freq / 300e3)
    margin, crossover = measure.phase_margin(freq, loop)
    expected = 90 - math.degrees(math.atan(crossover / 300e3))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover < 1e5


def test_phase_margin_positive_feedback_fails():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


def test_phase_margin_three_poles_negative():
    freq = np.logspace(1, 9, 801)
    loop = two_pole(freq, 1000, 1e3, 1e5) / (1 + 1j * freq / 1e5)
    assert measure.phase_margin(freq, loop)[0] < 0


# ---------------------------------------------------------------------------
# Tian probe
# ---------------------------------------------------------------------------
def two_port_probe(a, b, c, d):
    total = a + b + c + d
    v1, i1 = (b + d) / total, (c * b - d * a) / total
    v2, i2 = 1 / total, (c + d) / total
    return v1, i1, v2, i2


def test_tian_formula_on_two_port():
    # Currents into the network are a.vx + b.vy at the + side and c.vx + d.vy at the - side
    a, b, c, d = np.array([2e-3]), np.array([0.0]), np.array([0.5]), np.array([1e-3 + 2e-4j])
    loop = measure.tian_loop_gain(*two_port_probe(a, b, c, d))
    assert loop[0] == pytest.approx(c[0] / (a[0] + d[0]))
    reverse = measure.tian_loop_gain(*two_port_probe(d, c, b, a))
    assert reverse[0] == pytest.approx(c[0] / (a[0] + d[0]))


SWAPPED = [("vtian  drv   load", "vtian  load  drv "), ("itian  0     drv", "itian  0     load"), ("v(drv)", "v(load)")]


def tian_deck_run(folder, edits=()):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (ROOT / "tests" / "cases" / "tian_loop.sp").read_text()
    for old, new in edits:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "tian_loop.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "tian_loop.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    data = np.loadtxt(folder / "tian.txt", skiprows=1)
    freq = data[:, 0]
    v1, i1, v2, i2 = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5, 7))
    return freq, measure.tian_loop_gain(v1, i1, v2, i2)


def analytic_deck_loop(freq):
    s = 2j * math.pi * freq
    gain, r1, c1, r2, c2 = 100, 1e3, 1e-9, 1e3, 10e-12
    branch = r2 + 1 / (s * c2)
    shunt = 1 / (1 / branch + s * c1)
    return gain * shunt / (r1 + shunt) / (1 + s * r2 * c2)


def test_tian_probe_injecting_on_minus_side_is_wrong(tmp_path):
    freq, loop = tian_deck_run(tmp_path, [("itian  0     drv", "itian  0     load")])
    assert np.max(np.abs(loop / analytic_deck_loop(freq) - 1)) > 0.1


@pytest.mark.parametrize("edits", [(), SWAPPED], ids=["drv_side", "load_side"])
def test_tian_probe_in_ngspice(tmp_path, edits):
    freq, loop = tian_deck_run(tmp_path, edits)
    expected = analytic_deck_loop(freq)
    assert np.max(np.abs(loop / expected - 1)) < 1e-4

    margin, crossover = measure.phase_margin(freq, loop)
    margin_expected, crossover_expected = measure.phase_margin(freq, expected)
    assert margin == pytest.approx(margin_expected, abs=1.0)
    assert crossover == pytest.approx(crossover_expected, rel=0.01)
    assert margin == pytest.approx(53.0, abs=1.0)
    assert crossover == pytest.approx(12.45e6, rel=0.01)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def startup_waves():
    time = np.arange(0, 30e-6, 10e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    slow = 0.9 * (1 - np.exp(-time / 1e-6))
    fast = 0.6 * (1 - np.exp(-time / 0.3e-6))
    return time, supply, slow, fast


def test_settle_picks_slowest_in_either_order():
    time, supply, slow, fast = startup_waves()
    expected = 1e-6 * math.log(100) - 0.99e-6
    assert measure.settle_time(time, supply, [slow, fast], [0.009, 0.006]) == pytest.approx(expected, abs=20e-9)
    assert measure.settle_time(time, supply, [fast, slow], [0.006, 0.009]) == pytest.approx(expected, abs=20e-9)


def test_settle_fast_signal_alone():
    time, supply, _, fast = startup_waves()
    expected = 0.3e-6 * math.log(100) - 0.99e-6
    assert measure.settle_time(time, supply, [fast], [0.006]) == pytest.approx(expected, abs=20e-9)


def test_settle_zero_when_settled_before_ramp_end():
    time, supply, _, fast = startup_waves()
    assert measure.settle_time(time, supply, [fast], [0.5]) == 0.0


def test_settle_needs_tolerance_per_signal():
    time, supply, slow, fast = startup_waves()
    with pytest.raises(MeasureError):
        measure.settle_time(time, supply, [slow, fast], [0.009])


# ---------------------------------------------------------------------------
# Test-mode frame
# ---------------------------------------------------------------------------
def frame_waves(counts, best, done_at=100.3e-9, edges=67):
    frame = [int(bit) for count in counts for bit in f"{count:08b}"] + [int(bit) for bit in f"{best:03b}"]
    period = 5e-9
    time = np.arange(0, done_at + (edges + 5) * period, 0.05e-9)
    tclk = np.where((time % period) < period / 2, VDDD, 0.0)
    done = np.where(time >= done_at, VDDD, 0.0)
    sdo = np.zeros_like(time)
    for n, bit in enumerate(frame[:edges]):
        sdo[(time >= done_at + n * period) & (time < done_at + (n + 1) * period)] = bit * VDDD
    return time, tclk, done, sdo


def test_frame_decodes_counts_msb_first():
    counts = [0, 3, 255, 7, 1, 128, 64, 9]
    time, tclk, done, sdo = frame_waves(counts, 5)
    assert measure.testmode_frame(time, tclk, done, sdo, VDDD) == (counts, 5)


def test_frame_best_code_bits():
    counts = [255, 255, 255, 255, 0, 255, 255, 255]
    time, tclk, done, sdo = frame_waves(counts, 4)
    assert measure.testmode_frame(time, tclk, done, sdo, VDDD) == (counts, 4)
    time, tclk, done, sdo = frame_waves(counts, 1)
    assert measure.testmode_frame(time, tclk, done, sdo, VDDD)[1] == 1


def test_frame_samples_falling_edges():
    counts = [0, 3, 255, 7, 1, 128, 64, 9]
    time, tclk, done, sdo = frame_waves(counts, 6)
    falling = ((time - 1.5e-9) % 5e-9) < 2e-9
    sdo = np.where(falling, sdo, VDDD - sdo)
    assert measure.testmode_frame(time, tclk, done, sdo, VDDD) == (counts, 6)


def test_frame_short_fails():
    time, tclk, done, sdo = frame_waves([0] * 8, 0, edges=67)
    keep = time < time[-1] - 30e-9
    with pytest.raises(MeasureError):
        measure.testmode_frame(time[keep], tclk[keep], done[keep], sdo[keep], VDDD)


def test_frame_without_done_fails():
    time, tclk, _, sdo = frame_waves([0] * 8, 0)
    with pytest.raises(MeasureError):
        measure.testmode_frame(time, tclk, np.zeros_like(time), sdo, VDDD)


# ---------------------------------------------------------------------------
# Pole pair
# ---------------------------------------------------------------------------
def second_order(freq, gain, f0, q):
    s = 1j * freq / f0
    return gain / (1 + s / q + s * s)


@pytest.mark.parametrize("q", [0.35, 0.45, 0.7])
def test_pole_pair_known_answer(q):
    freq = np.logspace(6, 10, 801)
    f0, found = measure.pole_pair(freq, second_order(freq, -5000.0, 300e6, q))
    assert f0 == pytest.approx(300e6, rel=0.01)
    assert found == pytest.approx(q, rel=0.01)


def test_pole_pair_single_pole_fails():
    freq = np.logspace(6, 10, 401)
    with pytest.raises(MeasureError):
        measure.pole_pair(freq, 1000.0 / (1 + 1j * freq / 200e6))


def test_pole_pair_reference_outside_data_fails():
    freq = np.logspace(7.5, 10, 201)
    with pytest.raises(MeasureError):
        measure.pole_pair(freq, second_order(freq, 1.0, 300e6, 0.5))


def test_pole_pair_nan_fails():
    freq = np.logspace(6, 10, 201)
    response = second_order(freq, 1.0, 300e6, 0.5)
    response[50] = np.nan
    with pytest.raises(MeasureError):
        measure.pole_pair(freq, response)


# ---------------------------------------------------------------------------
# Linear range
# ---------------------------------------------------------------------------
def one_db_edge(scale):
    low, high = 1e-6, 5.0
    for _ in range(100):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low * scale


def asymmetric_tanh(vin, positive_scale, negative_scale, gain=1.2, offset=0.03):
    scale = np.where(vin > 0, positive_scale, negative_scale)
    return offset + gain * scale * np.tanh(vin / scale)


@pytest.mark.parametrize("positive, negative", [(0.2, 0.1), (0.1, 0.2)])
def test_linear_range_takes_narrower_side(positive, negative):
    vin = np.linspace(-0.5, 0.5, 2001)
    gain, span = measure.linear_range(vin, asymmetric_tanh(vin, positive, negative))
    assert gain == pytest.approx(1.2, rel=0.01)
    assert span == pytest.approx(2 * one_db_edge(0.1), rel=0.02)


def test_linear_range_symmetric():
    vin = np.linspace(-0.5, 0.5, 2001)
    gain, span = measure.linear_range(vin, 0.8 * 0.15 * np.tanh(vin / 0.15))
    assert gain == pytest.approx(0.8, rel=0.01)
    assert span == pytest.approx(2 * one_db_edge(0.15), rel=0.02)


def test_linear_range_without_compression_fails():
    vin = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(MeasureError):
        measure.linear_range(vin, 2 * vin)


def test_linear_range_sweep_not_crossing_zero_fails():
    vin = np.linspace(0.01, 0.5, 121)
    with pytest.raises(MeasureError):
        measure.linear_range(vin, np.tanh(vin))


# ---------------------------------------------------------------------------
# Final state of several ramps
# ---------------------------------------------------------------------------
def test_same_final_state_accepts_small_spread():
    records = [[np.array([0.0, 0.700]), np.array([0.0, 0.880])],
               [np.array([0.0, 0.703]), np.array([0.0, 0.881])]]
    measure.same_final_state(records, [0.005, 0.002])


@pytest.mark.parametrize("order", [0, 1])
def test_same_final_state_rejects_dead_record(order):
    alive = [np.array([0.0, 0.70]), np.array([0.0, 0.88])]
    dead = [np.array([0.0, 0.0]), np.array([0.0, 0.88])]
    records = [alive, dead] if order == 0 else [dead, alive]
    with pytest.raises(MeasureError, match="different states"):
        measure.same_final_state(records, [0.005, 0.002])


def test_same_final_state_needs_two_records():
    with pytest.raises(MeasureError):
        measure.same_final_state([[np.array([0.0, 0.7])]], [0.005])
