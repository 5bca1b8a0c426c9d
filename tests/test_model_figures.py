# ---------------------------------------------------------------------------
# test_model_figures.py    Model figures, references and block-run readers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from test_model_chain import FREQ, synthetic_chain, true_nodes
from winlux import model, modelruns, stimulus
from winlux.measure import MeasureError

LIT, DARK = modelruns.AMBIENTS[-1], modelruns.AMBIENTS[0]


# ---------------------------------------------------------------------------
# Synthetic corner
# ---------------------------------------------------------------------------
# Each code moves the degenerated stage's zero, as the array does.
def corner(noise_factors=(1.05, 0.8), eye_factors=(0.9, 1.1), samples=(1e-3, -1e-3, 3e-3, -3e-3)):
    built, measured = {}, {}
    for ambient in modelruns.AMBIENTS:
        for code in modelruns.CODES:
            zero = 120e6 * (1 + code / 4)
            built[ambient, code], nodes = synthetic_chain(zero)
            measured[ambient, code] = (FREQ, nodes["out"])
    rated = {(ambient, code, rate): built[ambient, code]
             for ambient, code in built for rate in model.RATES}
    reference = {"noise":   {ambient: model.s2d_noise(built[ambient, modelruns.NOISE_CODE]) * factor
                             for ambient, factor in zip(modelruns.AMBIENTS, noise_factors)},
                 "eye":     {code: (model.s2d_eye(built[LIT, code], modelruns.CHAIN_PP) * factor, 0)
                             for code, factor in zip(modelruns.CHAIN_CODES, eye_factors)},
                 "offsets": np.array(samples)}
    return built, measured, {DARK: 0.0, LIT: 0.02}, {"s2d": 1e-3, "stage1": 2e-3}, rated, reference


def worst_pct(factors):
    return max(abs(1 / factor - 1) for factor in factors) * 100


@pytest.mark.parametrize("noise_factors, eye_factors", [((1.05, 0.8), (0.9, 1.1)), ((0.8, 1.05), (1.1, 0.9))])
def test_comparisons_give_the_worst_error(noise_factors, eye_factors):
    built, _, _, _, _, reference = corner(noise_factors, eye_factors)
    lines = dict(model.agreement(built, reference))
    assert lines["noise_error_pct"] == pytest.approx(worst_pct(noise_factors), rel=1e-6)
    assert lines["eye_error_pct"] == pytest.approx(worst_pct(eye_factors), rel=1e-6)
    assert lines["noise_top_0ua_na"] == pytest.approx(model.s2d_noise(built[DARK, 7]) * 1e9)
    assert lines["noise_meas_50ua_na"] == pytest.approx(lines["noise_top_50ua_na"] * noise_factors[1])
    assert lines["eye_meas_code4_mv"] == pytest.approx(lines["eye_code4_mv"] * eye_factors[1])


def test_bandwidth_error_is_the_worse_ambient():
    built, measured, _, _, _, _ = corner()
    freq, out = measured[LIT, 7]
    slow = true_nodes(freq * 1.2, 120e6 * (1 + 7 / 4))["out"]
    measured[LIT, 7] = (freq, slow)
    lines = dict(model.bandwidths(built, measured))
    errors = [abs(lines[f"bw_top_{tag}_mhz"] - lines[f"bw_meas_{tag}_mhz"]) / lines[f"bw_meas_{tag}_mhz"] * 100
              for tag in ("0ua", "50ua")]
    assert errors[1] == pytest.approx(20, abs=1.5)
    assert lines["bw_error_pct"] == pytest.approx(max(errors))


def test_a_reference_that_is_not_positive_fails():
    built, _, _, _, _, reference = corner()
    reference["eye"][4] = (0.0, 0)
    with pytest.raises(MeasureError):
        model.agreement(built, reference)


# Code 2 is best on light and code 5 in the dark, and each rate has its own
@pytest.mark.parametrize("reverse", [False, True])
def test_sensitivities_pick_the_lowest_code(reverse):
    table = {}
    for ambient in modelruns.AMBIENTS:
        for code in modelruns.CODES:
            for number, rate in enumerate(model.RATES):
                best = (5 if ambient == DARK else 2 + number) % 8
                table[ambient, code, rate] = (2 + abs(code - best) * (0.1 if reverse else 0.3)) * 1e-6
    lines = dict(model.sensitivities(table))
    assert lines["sensitivity_code"] == 2 + model.RATES.index(model.FULL_RATE)
    assert lines["sensitivity_uapp"] == pytest.approx(2.0)
    assert lines["sensitivity_0ua_uapp"] == pytest.approx(2.0)
    for number, rate in enumerate(model.RATES):
        assert lines[f"sensitivity_{rate / 1e6:g}mbps_code"] == 2 + number


def test_offsets_compare_the_limiter_with_its_samples():
    built, _, standing, sigmas, _, reference = corner(samples=(1e-3, -1e-3, 3e-3, -3e-3))
    lines = dict(model.limiter_check(built, sigmas, reference["offsets"]))
    measured = np.std([1e-3, -1e-3, 3e-3, -3e-3], ddof=1)
    assert lines["limiter_sigma_mv"] == pytest.approx(2.0)
    assert lines["limiter_sigma_run_mv"] == pytest.approx(measured * 1e3)
    assert lines["offset_error_pct"] == pytest.approx(abs(2e-3 - measured) / measured * 100)
    lines = dict(model.limiter_check(built, {"stage1": 3e-3}, reference["offsets"]))
    assert lines["offset_error_pct"] == pytest.approx(abs(3e-3 - measured) / measured * 100)
    with pytest.raises(MeasureError):
        model.limiter_check(built, sigmas, np.array([1e-3]))


def test_offsets_of_the_receiving_case():
    built, _, standing, sigmas, _, _ = corner()
    lines = dict(model.offsets(built, standing, sigmas))
    use = built[LIT, 4]
    assert lines["standing_offset_mv"] == pytest.approx(20 / abs(use.limiter(model.F_REF)), abs=1e-4)
    assert lines["limiter_sigma_mv"] == pytest.approx(2.0)
    assert lines["offset_sigma_mv"] == pytest.approx(math.hypot(1.0 * abs(use.s2d(model.F_REF)), 2.0))


def test_figures_of_a_synthetic_corner():
    built, measured, standing, sigmas, rated, reference = corner()
    lines, table = model.figures(built, measured, standing, sigmas, rated)
    values = dict(lines)
    assert all(math.isfinite(value) for value in values.values())
    best = int(values["sensitivity_code"])
    assert values["sensitivity_uapp"] == pytest.approx(
        model.Link(built[LIT, best], model.FULL_RATE, LIT).sensitivity() * 1e6)
    assert len(table) == 2 * 8 * len(model.RATES)
    assert values["coupling_khz"] == pytest.approx(70, rel=1e-2)
    assert values["lpf_khz"] == pytest.approx(60, rel=1e-2)
    assert 0 < values["fit_error_pct"] < 1
    offset, _ = model.case_offset(built, standing, sigmas)
    assert values["sensitivity_offset_uapp"] == pytest.approx(
        model.Link(built[LIT, 4], model.FULL_RATE, LIT).sensitivity(offset) * 1e6)
    checked = dict(model.check_figures(built, sigmas, reference))
    assert {"noise_error_pct", "eye_error_pct", "offset_error_pct"} <= set(checked)


def test_the_model_takes_no_other_mode():
    with pytest.raises(MeasureError):
        model.main(["checks"])


# ---------------------------------------------------------------------------
# Rate settings
# ---------------------------------------------------------------------------
def test_a_slower_setting_takes_its_factors_and_scales_the_densities():
    base, _ = synthetic_chain()
    code, _ = synthetic_chain(600e6)
    slow, _ = synthetic_chain()
    slow.loop_hz, slow.coupling_hz, slow.lpf_hz = 20e3, 8e3, 7e3
    slow.noise = {name: density * (2.0 if name == "s2d" else 1.0) for name, density in base.noise.items()}
    rated = model.at_rate(code, base, slow)
    assert rated.loop_hz == 20e3 and rated.coupling_hz == 8e3 and rated.lpf_hz == 7e3
    assert rated.degen is code.degen and rated.s2d is code.s2d
    assert rated.noise["s2d"] == pytest.approx(2 * code.noise["s2d"], rel=1e-9, abs=0)
    assert rated.noise["tia"] == pytest.approx(code.noise["tia"], rel=1e-9, abs=0)


def test_rate_pins_and_slow_lines_agree():
    assert set(modelruns.RATE_PINS) == set(modelruns.SLOW_LINES) == set(model.RATES)
    assert modelruns.RATE_PINS[100e6] == (1, 0) and modelruns.SLOW_LINES[100e6] == (0, 0, 1)
    assert modelruns.RATE_PINS[25e6] == (1, 1) and modelruns.SLOW_LINES[25e6] == (1, 1, 1)
    assert "alter vrs0 dc = 1.8" in modelruns.set_rate(100e6, 1.8)
    assert "alter vrs1 dc = 0" in modelruns.set_rate(100e6, 1.8)


def write_slow(path, levels):
    path.write_text("v-sweep v(xdut.slow1) v(xdut.slow2) v(xdut.slow3)\n"
                    + "".join(f"{x:g} " + " ".join(f"{level:g}" for level in levels) + "\n" for x in (1e-9, 1.1e-9)))


def test_a_setting_that_did_not_take_fails(tmp_path):
    name = f"slow_{modelruns.rate_tag(LIT, 50e6)}.txt"
    write_slow(tmp_path / name, (0.0, 1.8, 1.8))
    modelruns.check_rate(str(tmp_path), LIT, 50e6, 1.8)
    write_slow(tmp_path / name, (0.0, 0.0, 1.8))
    with pytest.raises(MeasureError):
        modelruns.check_rate(str(tmp_path), LIT, 50e6, 1.8)


def test_rates_are_run_at_one_code_alone():
    assert modelruns.run_name(LIT, 4, 200e6) == "a50_c4"
    assert modelruns.run_name(LIT, 4, 25e6) == "a50_c4_r25"
    with pytest.raises(MeasureError):
        modelruns.run_name(LIT, 3, 25e6)
    with pytest.raises(MeasureError):
        modelruns.run_name(LIT, 4, 150e6)


# ---------------------------------------------------------------------------
# Transistor references
# ---------------------------------------------------------------------------
def test_reference_noise_of_a_flat_density():
    freq = np.logspace(5, math.log10(4e8), 200)
    density = np.full_like(freq, 1e-8)
    zt_freq = np.logspace(6, 9, 100)
    zt = np.full_like(zt_freq, 1e4)
    expected = 1e-8 * math.sqrt(375e6 - 100e3) / 1e4
    assert model.reference_noise(zt_freq, zt, freq, density) == pytest.approx(expected, rel=1e-6)
    assert model.reference_noise(zt_freq, 2 * zt, freq, density) == pytest.approx(expected / 2, rel=1e-6)


def chain_record(bits, delay=1e-9, swing=0.2, vddd=1.8):
    bit = stimulus.BIT_NS * 1e-9
    time = np.arange(0, stimulus.START_NS * 1e-9 + (len(bits) + 2) * bit, 50e-12)
    points = np.array(stimulus.pwl_points(bits))
    sent = np.interp(time, points[:, 0] * 1e-9, points[:, 1])
    moved = np.interp(time - delay, time, sent)
    return time, sent, moved * vddd, (2 * moved - 1) * swing / 2


def test_reference_chain_of_a_clean_record():
    eye, errors = model.reference_chain(*chain_record(stimulus.chain_bits()), 1.8)
    assert eye == pytest.approx(0.2, rel=1e-3)
    assert errors == 0
    time, sent, rx, eye_wave = chain_record(stimulus.chain_bits())
    assert model.reference_chain(time, sent, rx, -eye_wave, 1.8)[0] == pytest.approx(-0.2, rel=1e-3)


def test_reference_chain_needs_the_chain_pattern():
    bits = [1 - bit for bit in stimulus.chain_bits()]
    with pytest.raises(MeasureError):
        model.reference_chain(*chain_record(bits), 1.8)


def test_missing_reference_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        modelruns.read_noise_reference(str(tmp_path), LIT)
    with pytest.raises(MeasureError):
        modelruns.read_chain(str(tmp_path), 4)
    with pytest.raises(MeasureError):
        modelruns.read_offsets(str(tmp_path), 1.8)
    with pytest.raises(MeasureError):
        modelruns.read_levels(str(tmp_path), ["vdda"])
    with pytest.raises(MeasureError):
        model.references(str(tmp_path), 1.8)


def test_garbled_levels_fail(tmp_path):
    (tmp_path / "levels.txt").write_text("v-sweep vdda s2d\n1e-9 1.8 nan\n1.1e-9 1.8 1.6\n")
    with pytest.raises(MeasureError):
        modelruns.read_levels(str(tmp_path), ["vdda", "s2d"])


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n"


def test_sample_header_switches_mismatch_on_with_its_seed():
    text = modelruns.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


def test_sample_header_without_its_switch_fails():
    with pytest.raises(MeasureError):
        modelruns.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 7)
    with pytest.raises(MeasureError):
        modelruns.sample_header(HEADER.replace(".option seed=1 \n", ""), 7)


def test_reference_decks_hold_the_benches_conditions():
    noise = modelruns.noise_reference_deck("h.spice", "n.spice", "t.spice", 1.8, 1.8)
    assert "vk0    k0    0     1.8" in noise and "vk2    k2    0     1.8" in noise
    assert "noise v(xdut.s2dp, xdut.s2dn) iamb dec 50 100k 400meg" in noise
    chain = modelruns.chain_reference_deck("h.spice", "n.spice", "t.spice", 1.8, 1.8)
    assert "gdata  vpd   pd    bits  0     2e-05" in chain
    assert "alter iamb dc = 5e-05" in chain and "tran 1e-10 8.55e-07" in chain
    assert chain.index("alter vk2 dc = 0") < chain.index("wrdata chain_c0.txt")
    assert chain.index("alter vk2 dc = 1.8") < chain.index("wrdata chain_c4.txt")
    assert "ron    vddd  on    1k" in chain


def test_limiter_sweep_reads_in_differential_volts():
    deck = modelruns.hysteresis_deck("h.spice", "n.spice", 1.8, 1.8, 1.5)
    assert "edp    dp    cm    vd    0     0.5" in deck
    assert "edm    dm    cm    vd    0    -0.5" in deck
    assert "dc vdiff -0.02 0.02 5e-05" in deck
