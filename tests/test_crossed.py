# ---------------------------------------------------------------------------
# test_crossed.py    Header crossing and output of the crossed bias bench
# ---------------------------------------------------------------------------
import pytest

from winlux import crossed
from winlux.measure import MeasureError

HEADER = """* ss
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=1.62
.param vddd=1.62
"""


def test_passives_are_crossed_and_the_supply_dropped():
    text = crossed.crossed_header(HEADER, "low")
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text
    assert "high" not in text
    assert "parameters_fet_ss.spice" in text and ".temp -40" in text
    assert ".param vdd" not in text


def test_typical_passives_become_the_asked_ones():
    text = HEADER.replace("high", "typical").replace("res_typical.spice", "res_nom.spice") \
                 .replace("cap_typical.spice", "cap_nom.spice")
    crossed_text = crossed.crossed_header(text, "high")
    assert "parameters_res_high.spice" in crossed_text
    assert "rescap/res_high__cap_high__lin.spice" in crossed_text


def test_header_without_passives_fails():
    with pytest.raises(MeasureError):
        crossed.crossed_header("* tt\n.temp 27\n", "low")


def test_current_is_read_once():
    assert crossed.read_current("ib_tia_ua = 10.1\nitest_ua = 13.25\n") == pytest.approx(13.25)
    with pytest.raises(MeasureError):
        crossed.read_current("itest_ua = 13.25\nitest_ua = 14\n")
    with pytest.raises(MeasureError):
        crossed.read_current("no current here\n")
    with pytest.raises(MeasureError):
        crossed.read_current("itest_ua = lots\n")


def test_deck_needs_its_title():
    assert crossed.deck_body("bias: title\nvdda vdda 0 1.8\n", "bias.sp") == "vdda vdda 0 1.8"
    with pytest.raises(MeasureError, match="pair_bias.sp"):
        crossed.deck_body("* no title\nvdda vdda 0 1.8\n", "pair_bias.sp")


def test_both_benches_are_crossed():
    assert set(crossed.DECKS) == set(crossed.PREFIXES) == {"bias", "pair_bias"}
    assert crossed.PREFIXES["pair_bias"] == "pair_"
    text = crossed.deck("header.spice", "cells.spice", "xtest", 1.62, "pair_bias")
    assert text.startswith("bias_crossed: pair_bias at 1.62 V\n")
    assert ".param vdd = 1.62" in text and ".param vddd = 1.62" in text


@pytest.mark.parametrize("order", [1, -1])
def test_figures_name_the_extremes(order):
    items = [(("high", 1.62), 5.1), (("low", 1.98), 6.9), (("low", 1.62), 4.2)][::order]
    lines = crossed.figures("pair_", dict(items))
    assert "pair_itest_low_1v98_ua = 6.9" in lines
    assert lines[-2:] == ["pair_itest_max_ua = 6.9", "pair_itest_min_ua = 4.2"]
    assert crossed.figures("", dict(items))[-2] == "itest_max_ua = 6.9"


def test_figures_need_currents():
    with pytest.raises(MeasureError):
        crossed.figures("pair_", {})
