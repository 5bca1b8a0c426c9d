# ---------------------------------------------------------------------------
# logicreset.py    Unknown outputs of winlux_test after reset
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from winlux.measure import MeasureError

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl" / "winlux_test.sv"
BENCHES = ROOT / "tests" / "logic"
BENCH   = "tb_reset"
OUTPUTS = 11


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------
# The bench ends with the count line and its own verdict. A verdict of FAIL
# gives its mismatches, which include wrong known values after reset.
def read_result(output):
    counts = re.findall(r"^unknown_outputs = (\S+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise MeasureError(f"{len(counts)} unknown_outputs lines in the bench output")
    if not re.fullmatch(r"\d+", counts[0]) or int(counts[0]) > OUTPUTS:
        raise MeasureError(f"unknown_outputs = {counts[0]} is not a count of {OUTPUTS} outputs")

    passed = re.findall(rf"^PASS {BENCH}$", output, re.MULTILINE)
    failed = re.findall(rf"^FAIL {BENCH} \((\d+) mismatches\)$", output, re.MULTILINE)
    if len(passed) + len(failed) != 1:
        raise MeasureError(f"the bench gave no single verdict")
    mismatches = int(failed[0]) if failed else 0
    if failed and mismatches == 0:
        raise MeasureError("the bench failed with no mismatch")
    return int(counts[0]), mismatches


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def simulate(folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = Path(folder) / f"{BENCH}.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-I", str(BENCHES), "-s", BENCH, "-o", str(image),
         str(RTL), str(BENCHES / f"{BENCH}.sv")],
        capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stdout + compiled.stderr}")

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=600, cwd=folder)
    output = ran.stdout + ran.stderr
    with open(Path(folder) / f"{BENCH}.log", "w") as stream:
        stream.write(output)
    if ran.returncode != 0:
        raise MeasureError(f"vvp exited with {ran.returncode}, see {BENCH}.log")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        output = simulate(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            output = simulate(scratch)
    unknown, mismatches = read_result(output)
    print(f"unknown_outputs = {unknown}")
    print(f"reset_mismatches = {mismatches}")
    if mismatches:
        raise MeasureError(f"{BENCH} found {mismatches} mismatches")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.logicreset: {error}")
