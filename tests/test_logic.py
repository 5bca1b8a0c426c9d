# ---------------------------------------------------------------------------
# test_logic.py    Icarus benches and synthesis check for winlux_test
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "winlux_test.sv"
BENCH_DIR = ROOT / "tests" / "logic"

BENCHES = ["tb_loopback", "tb_stuck", "tb_errors", "tb_rank", "tb_reset", "tb_modes",
           "tb_window", "tb_settle", "tb_sync", "tb_select", "tb_timing", "tb_slow"]


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH, so the logic cannot be checked")
    return path


# ---------------------------------------------------------------------------
# Icarus benches
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    iverilog = require("iverilog")
    vvp = require("vvp")
    image = tmp_path / f"{bench}.vvp"

    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-I", str(BENCH_DIR), "-s", bench,
         "-o", str(image), str(RTL), str(BENCH_DIR / f"{bench}.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    output = ran.stdout + ran.stderr
    lines = output.splitlines()
    assert ran.returncode == 0, output
    assert f"PASS {bench}" in lines, output
    assert not any(line.startswith("FAIL") for line in lines), output


# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
def test_synthesis_has_no_latches(tmp_path):
    yosys = require("yosys")
    script = (f"read_slang {RTL}; synth -top winlux_test; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*; "
              "stat")
    ran = subprocess.run([yosys, "-p", script], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    assert ran.returncode == 0, ran.stdout[-4000:] + ran.stderr

    cells = re.findall(r"^\s+(\d+)\s+cells$", ran.stdout, re.MULTILINE)
    assert cells, "no cell count in the yosys report"
    assert int(cells[-1]) > 100

    flops = re.findall(r"^\s+(\d+)\s+\$_DFF\w*$", ran.stdout, re.MULTILINE)
    assert flops, "no flip-flops in the yosys report"


# Named wires in the fan-in of a wire, stopping at flops
def input_cone(tmp_path, wire):
    yosys = require("yosys")
    stops = ":".join(["-$adff[D,ARST,CLK]", "-$adffe[D,EN,ARST,CLK]", "-$dff[D,CLK]",
                      "-$dffe[D,EN,CLK]"])
    script = (f"read_slang {RTL}; hierarchy -top winlux_test; proc; flatten; opt; "
              f"select -list w:{wire} %ci*:{stops}")
    ran = subprocess.run([yosys, "-p", script], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    assert ran.returncode == 0, ran.stdout[-4000:] + ran.stderr
    return set(re.findall(r"^winlux_test/([A-Za-z]\w*)$", ran.stdout, re.MULTILINE)), ran.stdout


# In test mode code_sel must come from the code register alone, never from a
# decode of the run state, which can pass through other codes between states.
def test_code_sel_cone(tmp_path):
    named, log = input_cone(tmp_path, "code_sel")
    assert "code_sel" in named and "code" in named, log[-4000:]
    assert named <= {"code_sel", "code", "test_en", "test_mode", "selecting", "code_under_test"}, named


# rate_sel and enable_sel follow the same rule as code_sel: a flop or the
# synchronised mode, gated by the pin, and the pins themselves.
@pytest.mark.parametrize("wire, allowed", [
    ("rate_sel", {"rate_sel", "rate", "test_en", "test_mode", "selecting", "slow"}),
    ("enable_sel", {"enable_sel", "enable", "test_en", "test_mode", "selecting"})])
def test_select_cones(wire, allowed, tmp_path):
    named, log = input_cone(tmp_path, wire)
    assert {wire, "test_en", "test_mode"} <= named, log[-4000:]
    assert named <= allowed, named


# A rate_sel held at 00, or a power-down pin passed through in test mode,
# must fail the slow-count bench.
@pytest.mark.parametrize("old, new", [
    ("assign rate_sel   = selecting ? {slow, slow} : rate;",
     "assign rate_sel   = selecting ? 2'b00 : rate;"),
    ("assign enable_sel = selecting || enable;", "assign enable_sel = enable;")])
def test_planted_select_faults_fail_the_slow_bench(old, new, tmp_path):
    iverilog = require("iverilog")
    vvp = require("vvp")
    text = RTL.read_text()
    assert text.count(old) == 1
    planted = tmp_path / "winlux_test.sv"
    planted.write_text(text.replace(old, new))
    image = tmp_path / "tb_slow.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-I", str(BENCH_DIR), "-s", "tb_slow", "-o", str(image),
         str(planted), str(BENCH_DIR / "tb_slow.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    lines = ran.stdout.splitlines()
    assert "PASS tb_slow" not in lines
    assert any(line.startswith("FAIL tb_slow") for line in lines), ran.stdout[-2000:]


# Each source enable must come from its own flop and the test_en pin alone,
# so that it cannot glitch when the channel or the run state moves.
def test_source_en_cone(tmp_path):
    named, log = input_cone(tmp_path, "source_en")
    assert {"source_en", "test_en", "source_on"} <= named, log[-4000:]
    assert named <= {"source_en", "test_en", "source_on"}, named


# ---------------------------------------------------------------------------
# d_cosim smoke run
# ---------------------------------------------------------------------------
def test_cosim_loopback(tmp_path):
    iverilog = require("iverilog")
    ngspice = require("ngspice")
    deck = ROOT / "tests" / "cosim" / "winlux_test_cosim.spice"

    compiled = subprocess.run(
        [iverilog, "-g2012", "-s", "winlux_test", "-Pwinlux_test.SETTLE=512", "-o", "winlux_test.vvp",
         str(RTL)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    ran = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, output[-4000:]
    assert "PASS winlux_test_cosim" in output.splitlines(), output[-4000:]
    assert "counts 255 255 255 255 255 255 0 255" in output, output[-4000:]
    assert "slow count 0" in output.splitlines(), output[-4000:]
