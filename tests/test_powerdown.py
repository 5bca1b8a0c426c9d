# ---------------------------------------------------------------------------
# test_powerdown.py    Power-down figures on known records
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from winlux import measure                                  # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402
from test_post import write_table, run_post, figures, assert_fails   # noqa: E402

TIME = np.arange(0, 10e-6, 10e-9)


# ---------------------------------------------------------------------------
# rail_excursion
# ---------------------------------------------------------------------------
def test_excursion_above_rail():
    rail = np.full_like(TIME, 1.8)
    node = 1.8 + 0.25 * np.exp(-((TIME - 3e-6) / 0.2e-6) ** 2)
    above, below = measure.rail_excursion(TIME, rail, node)
    assert above == pytest.approx(0.25, abs=1e-3)
    assert below == 0.0


def test_excursion_below_ground():
    rail = np.full_like(TIME, 1.62)
    node = 0.05 - 0.12 * np.exp(-((TIME - 3e-6) / 0.2e-6) ** 2)
    above, below = measure.rail_excursion(TIME, rail, node)
    assert above == 0.0
    assert below == pytest.approx(0.07, abs=1e-3)


def test_excursion_inside_is_zero_not_negative():
    rail = np.full_like(TIME, 1.8)
    above, below = measure.rail_excursion(TIME, rail, np.full_like(TIME, 0.9))
    assert (above, below) == (0.0, 0.0)


def test_excursion_follows_the_rail():
    rail = 1.62 + 0.36 * TIME / TIME[-1]
    node = np.full_like(TIME, 1.7)
    above, _ = measure.rail_excursion(TIME, rail, node)
    assert above == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda t, r, n: (t, r, n[:-1]), "length"),
    (lambda t, r, n: (t, r, np.where(t > 5e-6, np.nan, n)), "NaN"),
    (lambda t, r, n: (t[::-1], r, n), "increase"),
    (lambda t, r, n: (t, np.zeros_like(r), n), "rail"),
])
def test_excursion_garbled_fails(damage, message):
    rail = np.full_like(TIME, 1.8)
    with pytest.raises(MeasureError, match=message):
        measure.rail_excursion(*damage(TIME, rail, np.full_like(TIME, 0.1)))


# ---------------------------------------------------------------------------
# powerdown post
# ---------------------------------------------------------------------------
def write_wake(folder, name, tau):
    enable = np.where(TIME < 1e-6, 0.0, 1.8)
    rise = np.clip(TIME - 1e-6, 0, None)
    bias = 0.9 * (1 - np.exp(-rise / tau))
    write_table(folder / name, ["time", "v(pwr)", "v(bias)"], TIME, enable, bias)


def write_rails(folder, name, peak, dip=0.0, vdda=1.8):
    node = 0.02 + peak * np.exp(-((TIME - 2e-6) / 0.1e-6) ** 2) \
        - dip * np.exp(-((TIME - 6e-6) / 0.1e-6) ** 2)
    write_table(folder / name, ["time", "v(vdda)", "v(pd)"], TIME, np.full_like(TIME, vdda), node)


def write_powerdown(folder, tau_fast=1e-6, tau_slow=0.5e-6, peak_entry=0.1, peak_fast=0.1, dip=0.0):
    write_wake(folder, "wake_fast.txt", tau_fast)
    write_wake(folder, "wake_slow.txt", tau_slow)
    write_rails(folder, "rails_entry.txt", peak_entry)
    write_rails(folder, "rails_fast.txt", peak_fast, dip)
    write_rails(folder, "rails_slow.txt", 0.1)


def test_powerdown_figures(tmp_path):
    write_powerdown(tmp_path, peak_entry=1.9)
    printed = figures(run_post(tmp_path, "powerdown", "0.009"))
    assert printed["settle_fast_us"] == pytest.approx(math.log(100), abs=0.02)
    assert printed["settle_slow_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)
    assert printed["settle_us"] == pytest.approx(math.log(100), abs=0.02)
    assert printed["above_mv"] == pytest.approx(120, abs=1)
    assert printed["below_mv"] == 0


@pytest.mark.parametrize("tau_fast, tau_slow", [(0.5e-6, 1.5e-6), (1.5e-6, 0.5e-6)])
def test_powerdown_takes_slower_wake(tmp_path, tau_fast, tau_slow):
    write_powerdown(tmp_path, tau_fast=tau_fast, tau_slow=tau_slow)
    printed = figures(run_post(tmp_path, "powerdown", "0.009"))
    end = TIME[-1] - 1e-6
    expected = -1.5 * math.log(0.01 + math.exp(-end / 1.5e-6))
    assert printed["settle_us"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("peak_entry, peak_fast", [(1.85, 1.95), (1.95, 1.85)])
def test_powerdown_takes_highest_pd(tmp_path, peak_entry, peak_fast):
    write_powerdown(tmp_path, peak_entry=peak_entry, peak_fast=peak_fast)
    printed = figures(run_post(tmp_path, "powerdown", "0.009"))
    assert printed["above_mv"] == pytest.approx(170, abs=1)


def test_powerdown_dip_below_ground(tmp_path):
    write_powerdown(tmp_path, dip=0.05)
    printed = figures(run_post(tmp_path, "powerdown", "0.009"))
    assert printed["below_mv"] == pytest.approx(30, abs=1)


def test_powerdown_missing_rails_fails(tmp_path):
    write_powerdown(tmp_path)
    (tmp_path / "rails_entry.txt").unlink()
    (tmp_path / "rails_slow.txt").unlink()
    assert_fails(run_post(tmp_path, "powerdown", "0.009"), "rails_")


def test_powerdown_missing_wake_fails(tmp_path):
    write_rails(tmp_path, "rails_entry.txt", 0.1)
    write_rails(tmp_path, "rails_fast.txt", 0.1)
    assert_fails(run_post(tmp_path, "powerdown", "0.009"), "no wake_")


def test_powerdown_garbled_rails_fails(tmp_path):
    write_powerdown(tmp_path)
    text = (tmp_path / "rails_fast.txt").read_text().splitlines()
    text[5] = text[5].split()[0] + " 1.8"
    (tmp_path / "rails_fast.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_post(tmp_path, "powerdown", "0.009"), "values, 3 expected")
