# ---------------------------------------------------------------------------
# test_model.py    Behavioural model against known answers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from winlux import model, modelruns
from winlux.measure import MeasureError


def single_pole(corner_hz, gain=1.0):
    return model.Transfer(np.array([gain]), np.array([1.0, 1.0]), 2 * math.pi * corner_hz)


# ---------------------------------------------------------------------------
# Transfer functions and fits
# ---------------------------------------------------------------------------
def test_single_pole_step_response():
    corner = 10e6
    tau = 1 / (2 * math.pi * corner)
    rate = 1e6
    bits = [1] * 64 + [0] * 63
    wave, per_bit = model.periodic_response(single_pole(corner), bits, rate)
    step = 1 / (per_bit * rate)

    # Long bits: settled at each level, then one time constant after the fall
    high = wave[63 * per_bit]
    low = wave[-1]
    fall = 64 * per_bit
    at_tau = wave[fall + round(tau / step)]
    assert high - low == pytest.approx(1.0, rel=1e-3)
    assert (at_tau - low) / (high - low) == pytest.approx(math.exp(-1), abs=5e-3)


def test_fit_recovers_poles_and_zero():
    freq = np.logspace(6, 10, 300)
    s = 2j * math.pi * freq
    wz, wp1, wp2 = 2 * math.pi * 300e6, 2 * math.pi * 900e6, 2 * math.pi * 2e9
    response = 0.7 * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))
    transfer = model.fit(freq, response, 1, 2, low=1e6, high=1e10)
    poles = sorted(-transfer.poles_hz().real)
    assert poles[0] == pytest.approx(900e6, rel=1e-3)
    assert poles[1] == pytest.approx(2e9, rel=1e-3)
    assert abs(transfer(1e6)) == pytest.approx(0.7, rel=1e-3)


def test_fit_of_a_pole_pair_keeps_its_damping():
    freq = np.logspace(6, 10, 300)
    s = 2j * math.pi * freq
    w0, q = 2 * math.pi * 500e6, 0.7
    response = 1e4 / (1 + s / (w0 * q) + (s / w0)**2)
    transfer = model.fit(freq, response, 0, 2, low=1e6, high=1e10)
    assert model.bandwidth(transfer) == pytest.approx(model.measure.bandwidth(freq, np.abs(response)),
                                                      rel=1e-3)


def test_fit_refuses_too_few_points():
    freq = np.array([1e7, 2e7, 3e7])
    with pytest.raises(MeasureError):
        model.fit(freq, np.ones(3, dtype=complex), 1, 2)


def test_corner_of_a_known_coupling():
    assert model.corner_hz(80e3) == pytest.approx(80e3, rel=1e-3)
    second = model.Transfer(np.array([0.0, 0.0, 1.0]), np.array([1.0, 2.0, 1.0]), 2 * math.pi * 50e3)
    assert model.corner_hz(second) == pytest.approx(50e3 * 1.5538, rel=2e-3)


def test_corner_needs_a_corner():
    with pytest.raises(MeasureError):
        model.corner_hz(model.unity())


def test_whole_band_fit_holds_a_coupling_below_the_poles():
    freq = np.logspace(3, 9.7, 280)
    s = 2j * math.pi * freq
    response = 2 * (1 + s / (2 * math.pi * 300e6)) / ((1 + s / (2 * math.pi * 500e6))
                                                       * (1 + s / (2 * math.pi * 2e9)))
    response *= s / (s + 2 * math.pi * 70e3)
    high, low = model.whole_band(freq, response, 1, 2, 1)
    assert np.max(np.abs(high(freq) * low(freq) / response - 1)) < 1e-3
    assert model.corner_hz(low) == pytest.approx(70e3, rel=1e-3)


def test_bandwidth_of_a_single_pole():
    assert model.bandwidth(single_pole(400e6, 5e3)) == pytest.approx(400e6, rel=2e-3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_noise_integral_of_a_flat_density():
    freq = np.linspace(1e3, 1e8, 1001)
    density = np.full_like(freq, 4e-24)
    assert model.noise_power(freq, density, np.ones_like(freq)) == pytest.approx(4e-24 * (1e8 - 1e3), rel=1e-9, abs=0)


def test_noise_bandwidth_of_a_single_pole():
    freq = np.logspace(3, 12, 20000)
    gain = np.abs(single_pole(100e6)(freq))
    power = model.noise_power(freq, np.ones_like(freq), gain)
    assert power == pytest.approx(math.pi / 2 * 100e6, rel=2e-3)


def test_noise_integral_needs_rising_frequencies():
    freq = np.array([1e6, 1e6, 2e6])
    with pytest.raises(MeasureError):
        model.noise_power(freq, np.ones(3), np.ones(3))


def test_shot_noise_of_a_known_current():
    # 2 q I over a 1 Hz gain power of 1e8 Hz ohm^2 at 1 ohm
    assert model.shot_noise(50e-6, 1e8) == pytest.approx(math.sqrt(2 * 1.602176634e-19 * 50e-6 * 1e8))


def test_block_densities_split_a_known_chain():
    freq = np.array([1e6, 1e7, 1e8])
    nodes = {"tia": np.full(3, 1e4 + 0j), "out": np.full(3, 2e4 + 0j), "lim": np.full(3, 1e5 + 0j)}
    # TIA 1 pA/rtHz at its input, the s2d adds 2 pA/rtHz, the limiter 3 pA/rtHz
    noise = {"tia": np.full(3, 1e-12 * 1e4),
             "out": np.full(3, math.sqrt(1e-24 + 4e-24) * 2e4),
             "lim": np.full(3, math.sqrt(1e-24 + 4e-24 + 9e-24) * 1e5)}
    densities = model.block_densities(freq, nodes, freq, noise)
    assert densities["tia"] == pytest.approx(np.full(3, 1e-24), rel=1e-9, abs=0)
    assert densities["s2d"] == pytest.approx(np.full(3, 4e-24), rel=1e-9, abs=0)
    assert densities["limiter"] == pytest.approx(np.full(3, 9e-24), rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Bit error rate
# ---------------------------------------------------------------------------
def test_ber_of_a_known_q():
    assert model.q_ber(0) == pytest.approx(0.5)
    assert model.q_ber(3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.q_ber(7.034) == pytest.approx(1e-12, rel=2e-2)
    assert model.bit_ber([3e-3, 6e-3], [1e-3, 1e-3]) == pytest.approx([1.3499e-3, 9.866e-10], rel=1e-3)


def test_ber_needs_positive_noise():
    with pytest.raises(MeasureError):
        model.bit_ber([1.0], [0.0])


def test_prbs7_period_and_balance():
    bits = model.prbs7()
    assert len(bits) == 127
    assert bits.sum() == 64
    # No run longer than seven
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[2], bits, [2]])) != 0))
    assert runs.max() == 7


def test_crossing_delay_of_a_delayed_pattern():
    per_bit, rate = 40, 100e6
    bits = model.prbs7()
    sign = 2 * bits - 1
    wave = np.roll(np.repeat(sign.astype(float), per_bit), 12)
    assert model.crossing_delay(wave, sign, per_bit, rate) == pytest.approx(12 / (per_bit * rate))

    inverted = model.crossing_delay(-wave, -sign, per_bit, rate)
    assert inverted == pytest.approx(12 / (per_bit * rate))


def test_crossing_delay_needs_one_period():
    sign = 2 * model.prbs7() - 1
    with pytest.raises(MeasureError):
        model.crossing_delay(np.ones(100), sign, 40, 100e6)


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------
PAIR = """
.subckt winlux_limiter vdda vddd vss inp inm out ib
xm1a s1m inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.42
xm1b s1p inm tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.42 m=2
xm2a s2m s1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xm2b s2p s1m tail2 vss sky130_fd_pr__nfet_01v8
+ w=2 l=0.15
.ends
"""


def test_pair_area_sums_fingers_and_keeps_the_smaller_side():
    body = model.subckt_body(PAIR, "winlux_limiter")
    kind, area = model.pair_area(body, ("inp", "inm"))
    assert kind == "nfet_01v8"
    assert area == pytest.approx(6 * 0.42)
    assert model.pair_area(body, ("s1p", "s1m"))[1] == pytest.approx(2 * 0.15)
    assert model.pair_area(body, ("s1m", "s1p"))[1] == pytest.approx(2 * 0.15)


def test_pair_sigma_from_the_coefficient():
    # 3.356 mV um over 4 um2 is 1.678 mV a device, 2.37 mV for the pair
    assert model.pair_sigma("nfet_01v8", 4.0) == pytest.approx(math.sqrt(2) * 1.678e-3)
    assert model.resistor_sigma("res_high_po", 4.0) == pytest.approx(math.sqrt(2) * 1.03e-2)


def test_pair_area_refuses_an_unknown_device():
    body = model.subckt_body(PAIR.replace("nfet_01v8", "nfet_nokit"), "winlux_limiter")
    with pytest.raises(MeasureError):
        model.pair_area(body, ("inp", "inm"))


def test_pair_sigmas_need_the_limiter():
    with pytest.raises(MeasureError):
        model.pair_sigmas(".subckt winlux_s2d vdda vss inp inm outp outn ib\n.ends\n")


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelruns.read_ac(str(tmp_path), 0.0, 4)
    with pytest.raises(MeasureError):
        modelruns.read_noise(str(tmp_path), 0.0, 4)
    with pytest.raises(MeasureError):
        modelruns.read_offset(str(tmp_path), 0.0)


def test_garbled_block_run_fails(tmp_path):
    header = "frequency " + " ".join(f"{key} {key}" for key in modelruns.NODES)
    (tmp_path / "ac_a00_c4.txt").write_text(header + "\n1e3 1 2 3\n2e3 1 2 3\n")
    with pytest.raises(MeasureError):
        modelruns.read_ac(str(tmp_path), 0.0, 4)


def test_block_runs_need_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        modelruns.simulate(str(tmp_path))

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError):
        modelruns.simulate(str(tmp_path))


def write_sweep(path, vin, out):
    path.write_text("v-sweep v(out)\n" + "".join(f"{x:.6e} {y:.6e}\n" for x, y in zip(vin, out)))


def test_thresholds_of_a_known_limiter(tmp_path):
    up = np.linspace(-0.02, 0.02, 401)
    down = up[::-1]
    write_sweep(tmp_path / "hysteresis_up.txt", up, np.where(up > 1.5e-3, 1.8, 0.0))
    write_sweep(tmp_path / "hysteresis_down.txt", down, np.where(down > -0.5e-3, 1.8, 0.0))
    rising, falling = modelruns.read_thresholds(str(tmp_path), 1.8)
    assert rising == pytest.approx(1.5e-3, abs=1e-4)
    assert falling == pytest.approx(-0.5e-3, abs=1e-4)

    # An inverting limiter gives the same thresholds
    write_sweep(tmp_path / "hysteresis_up.txt", up, np.where(up > 1.5e-3, 0.0, 1.8))
    write_sweep(tmp_path / "hysteresis_down.txt", down, np.where(down > -0.5e-3, 0.0, 1.8))
    assert modelruns.read_thresholds(str(tmp_path), 1.8)[1] == pytest.approx(-0.5e-3, abs=1e-4)


def test_limiter_that_never_switches_fails(tmp_path):
    up = np.linspace(-0.02, 0.02, 401)
    write_sweep(tmp_path / "hysteresis_up.txt", up, np.zeros_like(up))
    write_sweep(tmp_path / "hysteresis_down.txt", up[::-1], np.zeros_like(up))
    with pytest.raises(MeasureError):
        modelruns.read_thresholds(str(tmp_path), 1.8)


# ---------------------------------------------------------------------------
# Whole link
# ---------------------------------------------------------------------------
def flat_chain(density, hysteresis=0.0):
    unity = model.Transfer(np.array([1.0]), np.array([1.0]))
    freq = np.logspace(3, 10, 2000)
    return model.Chain(tia=single_pole(1e9, 1e4), loop_hz=1e3, degen=unity, lpf_hz=1e3, s2d=unity,
                       limiter=unity, stage1=1.0, noise={"tia": np.full_like(freq, density)},
                       noise_hz=freq, hysteresis=hysteresis)


# PRBS7 holds 64 ones and 63 zeros, and the rate is the mean over both
# levels, which moves the answer by under 2%.
def test_sensitivity_of_a_wide_chain_is_two_q_sigma():
    chain = flat_chain(1e-20)
    link = model.Link(chain, 200e6, 0.0)
    sigma = model.circuit_noise(chain) / 1e4
    assert link.sensitivity() == pytest.approx(2 * 7.034 * sigma, rel=2e-2)


def test_offset_and_hysteresis_cost_amplitude():
    chain = flat_chain(1e-20)
    plain = model.Link(chain, 200e6, 0.0).sensitivity()
    # 10 mV at 10 kohm is 1 uA, so 2 uA more peak to peak
    assert model.Link(chain, 200e6, 0.0).sensitivity(0.01) == pytest.approx(plain + 2e-6, rel=2e-2)
    # Half the hysteresis acts against the changing bits only
    hysteretic = model.Link(flat_chain(1e-20, hysteresis=0.02), 200e6, 0.0).sensitivity()
    assert hysteretic == pytest.approx(plain + 2e-6, rel=2e-2)


def test_channel_of_a_wide_chain_is_fast_and_clean():
    link = model.Link(flat_chain(1e-20), 200e6, 0.0)
    delay, flips = link.channel(10e-6)
    assert 0 <= delay < 0.2e-9
    assert not flips.any()
    _, closed = link.channel(1e-6, offset=0.01)
    assert closed.sum() in (63, 64)
