# ---------------------------------------------------------------------------
# test_leakage.py    Test-logic leakage on a known netlist
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from winlux import leakage                                  # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

NETLIST = """module winlux_test (tclk, sdo);
 sky130_fd_sc_hd__dfrtp_1 _101_ (.CLK(tclk), .D(_01_), .Q(sdo));
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_ (.CLK(tclk), .D(_02_), .Q(_03_));
 sky130_fd_sc_hd__inv_2 _102_ (.A(_03_), .Y(_01_));
endmodule
"""

LIBERTY = """library ("cells") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.9500000000;
    cell ("sky130_fd_sc_hd__inv_2") {
        leakage_power () {
            value : 9.0;
        }
        cell_leakage_power : 4.0;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 20.0;
    }
}
"""


def test_counts():
    counts = leakage.cell_counts(NETLIST)
    assert counts == {"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__inv_2": 1}


def test_current_known_answer():
    table, voltage = leakage.liberty_leakage(LIBERTY)
    assert table["sky130_fd_sc_hd__inv_2"] == pytest.approx(4e-9)
    assert voltage == pytest.approx(1.95)
    current = leakage.leakage_current(leakage.cell_counts(NETLIST), table, voltage)
    assert current == pytest.approx(44e-9 / 1.95)


def test_picowatt_unit():
    table, _ = leakage.liberty_leakage(LIBERTY.replace("1nW", "1pW"))
    assert table["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(20e-12)


def test_cell_missing_from_liberty_fails():
    table, voltage = leakage.liberty_leakage(LIBERTY)
    counts = leakage.cell_counts(NETLIST.replace("inv_2", "buf_4"))
    with pytest.raises(MeasureError, match="buf_4"):
        leakage.leakage_current(counts, table, voltage)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace('leakage_power_unit : "1nW";', ""), "leakage_power_unit"),
    (lambda text: text.replace("nom_voltage : 1.9500000000;", ""), "nom_voltage"),
    (lambda text: text.replace("cell_leakage_power", "cell_area"), "cell_leakage_power"),
])
def test_garbled_liberty_fails(damage, message):
    with pytest.raises(MeasureError, match=message):
        leakage.liberty_leakage(damage(LIBERTY))


def test_empty_netlist_fails():
    with pytest.raises(MeasureError, match="no cell"):
        leakage.cell_counts("module winlux_test ();\nendmodule\n")
