# ---------------------------------------------------------------------------
# test_datasheet.py    Datasheet table generator on written values
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in rows))


# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    found = [(3.0, "tt"), (7.5, "ff_hot")][::order]
    assert datasheet.worst({"max": 10}, found) == ("7.5", "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    found = [(449.26, "ss_hot"), (711.5, "ff_cold")][::order]
    assert datasheet.worst({"min": 250}, found) == ("449.3", "ss_hot")


def test_two_sided_row_gives_both_ends():
    found = [(55.6, "ss_cold"), (40.8, "ff_hot")]
    assert datasheet.worst({"min": 40, "max": 60}, found) == ("40.8 to 55.6", "ff_hot; ss_cold")


def test_limit_text():
    assert datasheet.limit_text({"min": 66, "unit": "dBohm"}) == "at least 66 dBohm"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({"min": 40, "max": 60, "unit": "fF"}) == "40 to 60 fF"


# ---------------------------------------------------------------------------
# Run files
# ---------------------------------------------------------------------------
def test_values_are_read_per_row(tmp_path):
    write_values(tmp_path / "spec" / "values.csv", [("power", "tt", "2.99"), ("noise", "ff_hot", "84.1")])
    values = datasheet.read_values(str(tmp_path))
    assert values["power"] == [(2.99, "tt")]
    assert values["noise"] == [(84.1, "ff_hot")]


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "spec" / "values.csv", [("power", "tt", "lots")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("power;tt;2.99\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_printed_figures_are_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("bw_error_pct = 2.42\nnoise_na = 194.05\nsome other line\n")
    assert datasheet.printed_figures(str(path)) == {"bw_error_pct": 2.42, "noise_na": 194.05}


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figures(str(tmp_path / "command.log"))
