# ---------------------------------------------------------------------------
# test_model_chain.py    Behavioural model on a synthetic receiver
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from winlux import model, modelruns
from winlux.measure import MeasureError

# ---------------------------------------------------------------------------
# Synthetic receiver
# ---------------------------------------------------------------------------
# Every block has a known response, gain and noise, chosen unequal so that a
# block taken for another shows. Densities are input-referred, A^2/Hz.
FREQ       = np.logspace(3, math.log10(5e9), 301)
TIA_GAIN   = 5e3
DEGEN_GAIN = 2.0
S2D_GAIN   = 3.0
STAGE1     = 3.0
LIM_GAIN   = 12.0
COUPLING   = 70e3
LPF        = 60e3
TIA_NOISE  = 1e-23
S2D_NOISE  = 4e-23
LIM_NOISE  = 9e-23


def pole(freq, corner):
    return 1 / (1 + 2j * freq / corner)


def highpass(freq, corner):
    s = 2j * math.pi * freq
    return s / (s + 2 * math.pi * corner)


def true_tia(freq):
    s = 2j * math.pi * freq
    w0, q = 2 * math.pi * 600e6, 0.5
    return TIA_GAIN / (1 + s / (w0 * q) + (s / w0)**2)


# DC loop with a floor and some peaking, as the drawn loop has
def true_loop(freq):
    s = 2j * math.pi * freq
    w1, w2 = 2 * math.pi * 150e3, 2 * math.pi * 1.2e6
    return (s + 2 * math.pi * 2e3) * (s + 2 * math.pi * 1.5e6) / ((s + w1) * (s + w2))


def true_degen(freq, zero=300e6):
    s = 2j * math.pi * freq
    return (DEGEN_GAIN * (1 + s / (2 * math.pi * zero))
            / ((1 + s / (2 * math.pi * 500e6)) * (1 + s / (2 * math.pi * 2e9))))


def true_nodes(freq, zero=300e6):
    tia = true_tia(freq) * true_loop(freq)
    dg = tia * true_degen(freq, zero) * highpass(freq, COUPLING)
    avg = dg * (1 - highpass(freq, LPF))
    out = (dg - avg) * S2D_GAIN / ((1 + 1j * freq / 1.5e9) * (1 + 1j * freq / 3e9))
    l1 = out * STAGE1 / (1 + 1j * freq / 1e9)
    lim = out * LIM_GAIN / ((1 + 1j * freq / 400e6) * (1 + 1j * freq / 1.2e9))
    return {"tia": tia, "dg": dg, "avg": avg, "out": out, "l1": l1, "lim": lim}


def true_noise(freq, nodes):
    return {"tia": np.sqrt(TIA_NOISE) * np.abs(nodes["tia"]),
            "out": np.sqrt(TIA_NOISE + S2D_NOISE) * np.abs(nodes["out"]),
            "lim": np.sqrt(TIA_NOISE + S2D_NOISE + LIM_NOISE) * np.abs(nodes["lim"])}


def synthetic_chain(zero=300e6):
    nodes = true_nodes(FREQ, zero)
    return model.build_chain(FREQ, nodes, FREQ, true_noise(FREQ, nodes)), nodes


def band_rms(freq, density, low, high):
    inside = (freq >= low) & (freq <= high)
    return math.sqrt(np.trapezoid(density[inside]**2, freq[inside]))


# ---------------------------------------------------------------------------
# Fits over the whole band
# ---------------------------------------------------------------------------
def test_chain_holds_the_response_over_the_whole_band():
    chain, nodes = synthetic_chain()
    band = FREQ <= 1e9
    error = np.abs(chain.to_s2d(FREQ[band]) / nodes["out"][band] - 1)
    assert error.max() < 1e-2
    assert model.band_error(chain, FREQ, nodes["out"]) < 1e-2


def test_chain_finds_each_high_pass():
    chain, _ = synthetic_chain()
    assert model.corner_hz(chain.coupling_hz) == pytest.approx(COUPLING, rel=1e-2)
    assert model.corner_hz(chain.lpf_hz) == pytest.approx(LPF, rel=1e-2)
    grid = np.logspace(2, 7, 4000)
    level = np.abs(true_loop(grid)) / abs(true_loop(30e6))
    expected = grid[np.flatnonzero(level < 1 / math.sqrt(2))[-1]]
    assert model.corner_hz(chain.loop_hz) == pytest.approx(expected, rel=1e-2)


def test_chain_finds_each_gain():
    chain, _ = synthetic_chain()
    assert abs(chain.s2d(1e3)) == pytest.approx(S2D_GAIN, rel=1e-3)
    assert abs(chain.limiter(1e3)) == pytest.approx(LIM_GAIN, rel=1e-3)
    assert abs(chain.degen(1e6)) == pytest.approx(DEGEN_GAIN, rel=1e-2)
    assert chain.stage1 == pytest.approx(STAGE1 * abs(1 / (1 + 1j * 0.01)), rel=1e-3)
    stage2 = LIM_GAIN / STAGE1 * abs((1 + 0.01j) / ((1 + 0.025j) * (1 + 1j / 120)))
    assert chain.stage2 == pytest.approx(stage2, rel=1e-3)


def test_chain_separates_the_block_densities():
    chain, _ = synthetic_chain()
    assert chain.noise["tia"] == pytest.approx(np.full(len(FREQ), TIA_NOISE), rel=1e-6, abs=0)
    assert chain.noise["s2d"] == pytest.approx(np.full(len(FREQ), S2D_NOISE), rel=1e-6, abs=0)
    assert chain.noise["limiter"] == pytest.approx(np.full(len(FREQ), LIM_NOISE), rel=1e-6, abs=0)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_decision_noise_of_the_chain():
    chain, nodes = synthetic_chain()
    total = np.sqrt(TIA_NOISE + S2D_NOISE + LIM_NOISE) * np.abs(nodes["lim"])
    assert model.circuit_noise(chain) == pytest.approx(band_rms(FREQ, total, 1e3, 5e9), rel=1e-2)


def test_s2d_noise_as_the_core_noise_bench_takes_it():
    chain, nodes = synthetic_chain()
    density = np.sqrt(TIA_NOISE + S2D_NOISE) * np.abs(nodes["out"])
    fine = np.logspace(5, math.log10(375e6), 4000)
    fine_density = np.interp(np.log(fine), np.log(FREQ), np.log(density))
    expected = band_rms(fine, np.exp(fine_density), 1e5, 375e6) / abs(np.interp(1e7, FREQ, np.abs(nodes["out"])))
    assert model.s2d_noise(chain) == pytest.approx(expected, rel=1e-2)


def test_shot_noise_of_the_ambient_and_the_signal():
    chain, _ = synthetic_chain()
    link = model.Link(chain, 200e6, 50e-6)
    power = model.shot_gain(chain)
    sigma = link.sigma(10e-6)
    ones = math.sqrt(link.circuit**2 + 2 * model.Q_ELECTRON * (60e-6 + model.DARK) * power)
    zeros = math.sqrt(link.circuit**2 + 2 * model.Q_ELECTRON * (50e-6 + model.DARK) * power)
    assert sigma[link.bits == 1] == pytest.approx(np.full(64, ones))
    assert sigma[link.bits == 0] == pytest.approx(np.full(63, zeros))
    assert model.shot_noise(50e-6, power) == pytest.approx(math.sqrt(2 * model.Q_ELECTRON * 50e-6 * power))


def flat(density, inverting=False, hysteresis=0.0):
    unity = model.Transfer(np.array([1.0]), np.array([1.0]))
    limiter = model.Transfer(np.array([-1.0 if inverting else 1.0]), np.array([1.0]))
    freq = np.logspace(3, 10, 2000)
    return model.Chain(tia=model.Transfer(np.array([1e4]), np.array([1.0, 1.0]), 2 * math.pi * 1e9),
                       loop_hz=1e3, degen=unity, lpf_hz=1e3, s2d=unity, limiter=limiter, stage1=1.0,
                       noise={"tia": np.full_like(freq, density)}, noise_hz=freq, hysteresis=hysteresis)


# With shot noise far above the circuit's, the sensitivity is 2 Q of the
# ambient's shot noise over the chain's noise bandwidth, here that of a
# 1 GHz pole up to 10 GHz.
def test_sensitivity_on_ambient_light_is_set_by_its_shot_noise():
    chain = flat(1e-30)
    link = model.Link(chain, 200e6, 50e-6)
    sigma = math.sqrt(2 * model.Q_ELECTRON * 50e-6 * math.atan(10) * 1e9)
    assert link.sensitivity() == pytest.approx(2 * 7.034 * sigma, rel=1e-2)
    assert model.Link(chain, 200e6, 0.0).sensitivity() < 0.1 * link.sensitivity()


# ---------------------------------------------------------------------------
# Offsets and polarity
# ---------------------------------------------------------------------------
# A positive offset at the decision node raises it, so it closes the bits
# that the node holds low: the zeros of a chain that keeps the sign of the
# light, the ones of a chain that inverts it.
@pytest.mark.parametrize("inverting", [False, True])
def test_offset_at_the_decision_node_closes_the_low_bits(inverting):
    link = model.Link(flat(1e-20, inverting), 200e6, 0.0)
    assert model.polarity(link.chain) == (-1.0 if inverting else 1.0)
    _, closed = link.channel(1e-6, offset=0.02)
    low = link.bits == (1 if inverting else 0)
    assert closed[low].all() and not closed[~low].any()
    _, margins, _ = link.decide(1e-6, offset=0.02)
    assert (margins[low] < 0).all() and (margins[~low] > 0).all()


def test_offsets_are_referred_through_each_gain():
    chain, _ = synthetic_chain()
    sigmas = {"s2d": 1e-3, "s2d_load": 0.5e-3, "stage1": 2e-3, "stage2": 3e-3, "stage3": 4e-3}
    at_input, at_decision = model.decision_offset(chain, sigmas)
    gain2 = chain.stage1 * chain.stage2
    expected = math.sqrt((1e-3 * S2D_GAIN)**2 + (0.5e-3 * S2D_GAIN)**2 + 2e-3**2
                         + (3e-3 / chain.stage1)**2 + (4e-3 / gain2)**2)
    assert at_input == pytest.approx(expected, rel=1e-3)
    assert at_decision == pytest.approx(expected * LIM_GAIN, rel=1e-3)
    limiter = math.sqrt(2e-3**2 + (3e-3 / chain.stage1)**2 + (4e-3 / gain2)**2)
    assert model.limiter_sigma(chain, sigmas) == pytest.approx(limiter, rel=1e-3)


def test_an_offset_term_of_no_stage_fails():
    chain, _ = synthetic_chain()
    with pytest.raises(MeasureError):
        model.decision_offset(chain, {"stage9": 1e-3})


def test_case_offset_holds_the_standing_offset_and_three_sigma():
    chain, _ = synthetic_chain()
    built = {(ambient, code): chain for ambient in modelruns.AMBIENTS for code in modelruns.CODES}
    sigmas = {"stage1": 2e-3}
    for standing in (0.05, -0.05):
        offset, random_input = model.case_offset(built, {0.0: 0.9, 50e-6: standing}, sigmas)
        assert random_input == pytest.approx(2e-3)
        assert offset == pytest.approx(0.05 + 3 * 2e-3 * LIM_GAIN, rel=1e-3)


S2D = """
.subckt winlux_s2d vdda vss inp inm outp outn ib
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1   l=2
xmta   sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmtb   vss   ib    sp    vss   sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmtc   sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmtd   sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmpa   outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=4   l=0.25
xmpb   sp    inp   outn  vss   sky130_fd_pr__nfet_01v8 w=4   l=0.25
xmna   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4   l=0.25
xmnb   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4   l=0.25
xrdeg  sp    sn    vss         sky130_fd_pr__res_high_po w=1 l=5
xrlp   vdda  outp  vss         sky130_fd_pr__res_high_po w=1 l=5
xrln   outn  vdda  vss         sky130_fd_pr__res_high_po_1p00 l=5
.ends
"""

LIMITER = """
.subckt winlux_limiter vdda vddd vss inp inm out ib
xmt1   tail1 ib    vss   vss   sky130_fd_pr__nfet_01v8 w=30  l=1
xmt2   tail2 ib    vss   vss   sky130_fd_pr__nfet_01v8 w=30  l=1
xmt3   tail3 ib    vss   vss   sky130_fd_pr__nfet_01v8 w=30  l=1
xm1a   s1m   inp   tail1 vss   sky130_fd_pr__nfet_01v8 w=6   l=0.42
xm1b   s1p   inm   tail1 vss   sky130_fd_pr__nfet_01v8 w=6   l=0.42
xr1a   vdda  s1m   vss         sky130_fd_pr__res_high_po w=0.35 l=4.3
xr1b   vdda  s1p   vss         sky130_fd_pr__res_high_po w=0.35 l=4.3
xm2a   s2m   s1p   tail2 vss   sky130_fd_pr__nfet_01v8 w=4   l=0.15 m=2
xm2b   s2p   s1m   tail2 vss   sky130_fd_pr__nfet_01v8 w=4   l=0.15 m=2
xr2a   vdda  s2m   vss         sky130_fd_pr__res_high_po_0p35 l=8.6
xr2b   vdda  s2p   vss         sky130_fd_pr__res_high_po_0p35 l=8.6
xm3a   hm    s2p   tail3 vss   sky130_fd_pr__nfet_01v8 w=4   l=0.15
xm3b   hp    s2m   tail3 vss   sky130_fd_pr__nfet_01v8 w=4   l=0.15
xp3a   hm    hm    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xp3b   hp    hp    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends
"""

LEVELS = {"vdda": 1.8, "s2d": 1.6, "s1": 1.4, "s2": 1.5,
          "pair_gm": 0.4e-3, "pair_id": -25e-6, "tail_gm": 0.1e-3}


def test_pair_sigmas_of_every_stage():
    sigmas = model.pair_sigmas(S2D + LIMITER)
    assert sigmas["s2d"] == pytest.approx(model.pair_sigma("nfet_01v8", 2 * 4 * 0.25))
    assert sigmas["stage1"] == pytest.approx(model.pair_sigma("nfet_01v8", 6 * 0.42))
    assert sigmas["stage2"] == pytest.approx(model.pair_sigma("nfet_01v8", 2 * 4 * 0.15))
    assert sigmas["stage3"] == pytest.approx(model.pair_sigma("nfet_01v8", 4 * 0.15))


def test_load_and_tail_sigmas_of_known_stages():
    chain, _ = synthetic_chain()
    sigmas = model.load_sigmas(S2D + LIMITER, LEVELS, chain)
    s2d_gain = abs(chain.s2d(model.F_REF))
    assert sigmas["s2d_load"] == pytest.approx(model.resistor_sigma("res_high_po", 5.0) * 0.2 / s2d_gain)
    assert sigmas["stage1_load"] == pytest.approx(model.resistor_sigma("res_high_po", 0.35 * 4.3) * 0.4
                                                  / chain.stage1)
    assert sigmas["stage2_load"] == pytest.approx(model.resistor_sigma("res_high_po", 0.35 * 8.6) * 0.3
                                                  / chain.stage2)
    # Two 25 uA fingers a side, gm 0.8 mS a side, 0.2 mS of tail a side
    degeneration = 0.2 / (s2d_gain * 50e-6) - 1 / 0.8e-3
    assert sigmas["s2d_tail"] == pytest.approx(model.pair_sigma("nfet_01v8", 10.0) * 0.2e-3 * degeneration)
    assert "stage1_tail" not in sigmas and "stage2_tail" not in sigmas


def test_probes_name_one_pair_finger_and_one_tail_finger():
    probes = model.s2d_probes(S2D + LIMITER)
    assert probes == {"pair_gm": "@m.xdut.xcore.xs2d.xmpa.msky130_fd_pr__nfet_01v8[gm]",
                      "pair_id": "@m.xdut.xcore.xs2d.xmpa.msky130_fd_pr__nfet_01v8[id]",
                      "tail_gm": "@m.xdut.xcore.xs2d.xmta.msky130_fd_pr__nfet_01v8[gm]"}


def test_a_stage_without_its_load_fails():
    chain, _ = synthetic_chain()
    with pytest.raises(MeasureError):
        model.load_sigmas(S2D + LIMITER.replace("xr1a   vdda  s1m", "xr1a   vdda  s1x"), LEVELS, chain)
    with pytest.raises(MeasureError):
        model.load_sigmas(S2D + LIMITER, {**LEVELS, "s1": 1.9}, chain)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------
def test_eye_of_a_wide_chain_is_its_swing():
    chain = flat(1e-20)
    assert model.s2d_eye(chain, 20e-6) == pytest.approx(20e-6 * 1e4, rel=2e-2)
    assert model.s2d_eye(flat(1e-20, inverting=True), 20e-6) == pytest.approx(20e-6 * 1e4, rel=2e-2)


def test_eye_of_an_inverting_front_end_is_negative():
    chain = flat(1e-20)
    chain.s2d = model.Transfer(np.array([-1.0]), np.array([1.0]))
    assert model.s2d_eye(chain, 20e-6) == pytest.approx(-20e-6 * 1e4, rel=2e-2)


def test_eye_closes_with_a_slow_chain():
    chain = flat(1e-20)
    chain.tia = model.Transfer(np.array([1e4]), np.array([1.0, 1.0]), 2 * math.pi * 20e6)
    assert model.s2d_eye(chain, 20e-6) < 0.5 * 20e-6 * 1e4
