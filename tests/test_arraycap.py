# ---------------------------------------------------------------------------
# test_arraycap.py    Degeneration-node capacitance bench on small netlists
# ---------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import arraycap                                # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

PORTS = "vdda vfe vss pd fb tiaout outp outn code0 code1 code2 ib_tia ib_degen ib_s2d slow1 slow2 slow3"

FLAT = f""".subckt winlux_core {PORTS.replace(' code0', chr(10) + '+ code0')}
c1 xdegen_src vss 100f
r1 xdegen_src vss 1k
.ends winlux_core
"""

HIERARCHICAL = f""".subckt winlux_degen vdda vss in out code0 code1 code2 ib
r1 src vss 1k
.ends winlux_degen
.subckt winlux_core {PORTS}
xdegen vdda vss tiaout dgout code0 code1 code2 ib_degen winlux_degen
.ends winlux_core
"""

# An array of 100 fF fixed plus 50, 100 and 200 fF, switched by the code pins.
ARRAY = f""".subckt winlux_core {PORTS}
cfix  xdegen_src vss 100f
rsrc  xdegen_src vss 2k
c0    xdegen_src b0  50f
c1    xdegen_src b1  100f
c2    xdegen_src b2  200f
g0    b0 vss cur = 'v(b0) * (v(code0) > 0.9 ? 0.1 : 1e-12)'
g1    b1 vss cur = 'v(b1) * (v(code1) > 0.9 ? 0.1 : 1e-12)'
g2    b2 vss cur = 'v(b2) * (v(code2) > 0.9 ? 0.1 : 1e-12)'
rb0   b0 vss 1g
rb1   b1 vss 1g
rb2   b2 vss 1g
rpd   pd  vss 10k
rt    ib_tia vss 10k
rd    ib_degen vss 10k
rs    ib_s2d vss 10k
rti   tiaout vss 1k
rop   outp vss 1k
ron   outn vss 1k
.ends winlux_core
"""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def test_flat_core_gets_its_inner_node_as_a_port():
    exposed = arraycap.expose_source(FLAT)
    header = exposed.splitlines()[0].split()
    assert header[:2] == [".subckt", "winlux_core"]
    assert header[2:] == PORTS.split() + ["xdegen_src"]


def test_hierarchical_core_passes_the_node_up():
    lines = arraycap.expose_source(HIERARCHICAL).splitlines()
    assert lines[0].split()[-1] == "src"
    instance = next(line for line in lines if line.startswith("xdegen"))
    assert instance.split()[-2:] == ["xdegen_src", "winlux_degen"]
    core = next(line for line in lines if line.startswith(".subckt winlux_core"))
    assert core.split()[-1] == "xdegen_src"


@pytest.mark.parametrize("text", [
    FLAT.replace("xdegen_src", "xdegen_drn"),
    HIERARCHICAL.replace("r1 src", "r1 srcx"),
    FLAT.replace(".ends winlux_core", ""),
    "* no core here\n",
])
def test_netlist_without_the_node_fails(text):
    with pytest.raises(MeasureError):
        arraycap.expose_source(text)


# ---------------------------------------------------------------------------
# Output and figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    capacitances = [(100 + 50 * code) * 1e-15 for code in range(8)]
    figures = dict(arraycap.code_figures(capacitances))
    assert figures["cap_code3_ff"] == pytest.approx(250.0)
    assert figures["unit_ff"] == pytest.approx(50.0)
    assert figures["step_min_ff"] == pytest.approx(50.0)


@pytest.mark.parametrize("dip", [2, 6])
def test_smallest_step_found_anywhere(dip):
    capacitances = [(100 + 50 * code) * 1e-15 for code in range(8)]
    capacitances[dip] -= 60e-15
    assert dict(arraycap.code_figures(capacitances))["step_min_ff"] == pytest.approx(-10.0)


@pytest.mark.parametrize("output", [
    "\n".join(f"cap_code{code} = 1e-13" for code in range(7)),
    "\n".join(f"cap_code{code} = 1e-13" for code in range(8)) + "\ncap_code3 = 1e-13",
    "\n".join(f"cap_code{code} = {'abc' if code == 4 else '1e-13'}" for code in range(8)),
    "\n".join(f"cap_code{code} = {'-1e-13' if code == 4 else '1e-13'}" for code in range(8)),
])
def test_garbled_output_fails(output):
    with pytest.raises(MeasureError):
        arraycap.read_capacitances(output)


# ---------------------------------------------------------------------------
# Whole command on a known array
# ---------------------------------------------------------------------------
def test_command_reads_a_known_array(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot be checked")
    (tmp_path / "header.spice").write_text("* no models needed\n")
    (tmp_path / "cells.spice").write_text(ARRAY)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    ran = subprocess.run([sys.executable, "-m", "winlux.arraycap"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    printed = dict(line.split(" = ") for line in ran.stdout.splitlines())
    for code in range(8):
        assert float(printed[f"cap_code{code}_ff"]) == pytest.approx(100 + 50 * code, rel=0.01)
    assert float(printed["unit_ff"]) == pytest.approx(50.0, rel=0.01)


def test_command_without_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    ran = subprocess.run([sys.executable, "-m", "winlux.arraycap"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert ran.returncode != 0
    assert ran.stdout == ""
