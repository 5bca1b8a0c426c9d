# ---------------------------------------------------------------------------
# test_logicreset.py    Reset bench command and its output reader
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winlux import logicreset                               # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402


# ---------------------------------------------------------------------------
# Output reader
# ---------------------------------------------------------------------------
def test_reads_a_passing_bench():
    output = "  some line\nunknown_outputs = 0\nPASS tb_reset\n"
    assert logicreset.read_result(output) == (0, 0)


def test_reads_unknown_outputs_and_mismatches():
    output = "unknown_outputs = 2\nFAIL tb_reset (26 mismatches)\n"
    assert logicreset.read_result(output) == (2, 26)
    assert logicreset.read_result("unknown_outputs = 11\nFAIL tb_reset (3 mismatches)\n") == (11, 3)


@pytest.mark.parametrize("output", [
    "",
    "PASS tb_reset\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nPASS tb_reset\n",
    "unknown_outputs = x\nPASS tb_reset\n",
    "unknown_outputs = -1\nPASS tb_reset\n",
    "unknown_outputs = 12\nPASS tb_reset\n",
    "unknown_outputs = 0\nPASS tb_reset\nFAIL tb_reset (1 mismatches)\n",
    "unknown_outputs = 0\nFAIL tb_reset (0 mismatches)\n",
    "unknown_outputs = 0\nFAIL tb_reset (watchdog)\n",
    "unknown_outputs = 0\nPASS tb_modes\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(MeasureError):
        logicreset.read_result(output)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        logicreset.simulate(tmp_path)


def test_crashed_simulator_fails(monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    (tools / "vvp").write_text("#!/bin/sh\necho unknown_outputs = 0\nexit 3\n")
    (tools / "vvp").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(MeasureError):
        logicreset.simulate(tmp_path)


# ---------------------------------------------------------------------------
# Planted faults on the channel ports
# ---------------------------------------------------------------------------
# An enable flop left out of reset, or enables decoded from the channel pin,
# are unknown while the pins are, so both bits of source_en are counted.
SOURCE_RESET = """  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n)
      source_on <= 2'b00;
    else if (!test_mode)"""


@pytest.mark.parametrize("old, new", [
    (SOURCE_RESET, "  always_ff @(posedge tclk)\n    if (!test_mode)"),
    ("assign source_en = test_en ? source_on : 2'b00;",
     "assign source_en = test_en ? {channel, !channel} : 2'b00;")])
def test_unknown_source_enables_are_counted(old, new, monkeypatch, tmp_path):
    text = logicreset.RTL.read_text()
    assert text.count(old) == 1
    planted = tmp_path / "winlux_test.sv"
    planted.write_text(text.replace(old, new))
    monkeypatch.setattr(logicreset, "RTL", planted)
    unknown, mismatches = logicreset.read_result(logicreset.simulate(tmp_path))
    assert unknown == 2
    assert mismatches > 0


# Selects gated by the pin alone are unknown while test_en is. The rate pins
# are held at 10 and the slow register at 0, so one bit of rate_sel, or
# enable_sel, is counted.
@pytest.mark.parametrize("old, new, count", [
    ("assign rate_sel   = selecting ? {slow, slow} : rate;",
     "assign rate_sel   = test_en ? {slow, slow} : rate;", 1),
    ("assign enable_sel = selecting || enable;", "assign enable_sel = test_en || enable;", 1)])
def test_unknown_selects_are_counted(old, new, count, monkeypatch, tmp_path):
    text = logicreset.RTL.read_text()
    assert text.count(old) == 1
    planted = tmp_path / "winlux_test.sv"
    planted.write_text(text.replace(old, new))
    monkeypatch.setattr(logicreset, "RTL", planted)
    unknown, mismatches = logicreset.read_result(logicreset.simulate(tmp_path))
    assert unknown == count
    assert mismatches > 0


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def test_command_prints_no_unknown_outputs(tmp_path):
    ran = subprocess.run([sys.executable, "-m", "winlux.logicreset"], capture_output=True,
                         text=True, timeout=600, cwd=ROOT,
                         env={"PATH": os.environ["PATH"],
                              "SIGNOFF_DIR": str(tmp_path)})
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert ran.stdout.splitlines() == ["unknown_outputs = 0", "reset_mismatches = 0"]
    assert (tmp_path / "tb_reset.log").is_file()
