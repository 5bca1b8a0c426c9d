# ---------------------------------------------------------------------------
# test_logicmodel.py    Channel plans from the behavioural model
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from winlux import logicbench, logicmodel, model
from winlux.measure import MeasureError


def wide_link(hysteresis=0.0):
    unity = model.Transfer(np.array([1.0]), np.array([1.0]))
    freq = np.logspace(3, 10, 2000)
    pole = model.Transfer(np.array([1e4]), np.array([1.0, 1.0]), 2 * math.pi * 1e9)
    chain = model.Chain(tia=pole, loop_hz=1e3, degen=unity, lpf_hz=1e3, s2d=unity, limiter=unity,
                        stage1=1.0, noise={"tia": np.full_like(freq, 1e-24)}, noise_hz=freq,
                        hysteresis=hysteresis)
    return model.Link(chain, 200e6, 0.0)


def test_model_and_logic_send_the_same_pattern():
    assert list(model.prbs7()) == logicbench.transmitted(127)


def test_flip_mask_sets_the_flipped_positions():
    flips = np.zeros(127, dtype=bool)
    flips[[0, 5, 126]] = True
    assert logicmodel.flip_mask(flips) == (1 << 0) | (1 << 5) | (1 << 126)


def test_opening_amplitude_of_a_wide_chain():
    # 10 mV of offset against about 5 mV per uA of swing on each side of the
    # threshold: the weaker level opens at 2 uA pp
    link = wide_link()
    opening = logicmodel.opening_amplitude(link, 0.01)
    assert opening == pytest.approx(2e-6, rel=3e-2)
    _, below = link.channel(0.95 * opening, 0.01)
    _, above = link.channel(1.05 * opening, 0.01)
    assert below.any() and not above.any()


def test_opening_amplitude_adds_half_the_hysteresis():
    plain = logicmodel.opening_amplitude(wide_link(), 0.01)
    hysteretic = logicmodel.opening_amplitude(wide_link(0.02), 0.01)
    assert hysteretic == pytest.approx(plain + 2e-6, rel=3e-2)


def test_eye_closed_at_any_amplitude_fails():
    link = wide_link()
    link.margins = -link.margins
    with pytest.raises(MeasureError):
        logicmodel.opening_amplitude(link, 0.01)


# The pair has no model of its own, so the same model channel drives each
# input in turn. Codes 0 to 2 below the opening never lock, and the slow
# channel is the same link below the opening.
def test_model_plan_runs_on_both_channels(tmp_path):
    link = wide_link()
    opening = logicmodel.opening_amplitude(link, 0.01)
    channels = [link.channel(factor * opening, 0.01) for factor in [0.9] * 3 + [1.05] * 5 + [0.9]]
    latencies = [delay * 1e12 for delay, _ in channels]
    masks = [logicmodel.flip_mask(flips) for _, flips in channels]
    counts, best = logicbench.write_plan(tmp_path / "plan", latencies, masks)
    assert (counts, best) == ([255] * 3 + [0] * 5 + [255], 5)
    assert logicbench.run_channels(latencies, masks, tmp_path) == 0
    for channel in logicbench.CHANNELS:
        log = (tmp_path / f"tb_channel{channel}.log").read_text()
        assert f"sweep on channel {channel} in" in log and "failures = 0" in log


def pole_chain(pole_hz):
    link = wide_link()
    link.chain.tia = model.Transfer(np.array([1e4]), np.array([1.0, 1.0]), 2 * math.pi * pole_hz)
    return link.chain


# The slow channel comes from the best code's chain at 25 Mb/s, one for each
# amplitude, after the eight codes at 200 Mb/s
def test_plans_end_with_the_best_code_at_25_mbps(monkeypatch):
    built = {(logicmodel.AMBIENT, code): pole_chain(1e9 / (code + 1)) for code in range(8)}
    monkeypatch.setattr(logicbench, "best_code", lambda counts: 6)
    plans = list(logicmodel.plans(built, 0.01))
    assert len(plans) == len(logicmodel.FACTORS)
    slow = model.Link(built[logicmodel.AMBIENT, 6], 25e6, logicmodel.AMBIENT)
    other = model.Link(built[logicmodel.AMBIENT, 1], 25e6, logicmodel.AMBIENT)
    assert slow.latency() > 2 * other.latency()
    for amplitude, latencies, masks in plans:
        assert len(latencies) == len(masks) == 9
        delay, flips = slow.channel(amplitude, 0.01)
        assert latencies[8] == pytest.approx(delay * 1e12)
        assert masks[8] == logicmodel.flip_mask(flips)
        fast = model.Link(built[logicmodel.AMBIENT, 6], 200e6, logicmodel.AMBIENT)
        assert latencies[6] == pytest.approx(fast.channel(amplitude, 0.01)[0] * 1e12)
