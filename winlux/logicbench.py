# ---------------------------------------------------------------------------
# logicbench.py    Self-checking sweep of winlux_test through a channel
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from winlux.measure import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
RTL   = ROOT / "rtl" / "winlux_test.sv"
BENCH = ROOT / "tests" / "logic" / "tb_channel.sv"
PLAN  = ROOT / "tests" / "cases" / "channel_plan.txt"

CODES      = 8
# The 25 Mb/s channel follows the eight codes in every plan
SLOW       = CODES
PATHS      = CODES + 1
CHANNELS   = (0, 1)
PERIOD     = 127
LOCK_RUN   = 16
LOCK_LIMIT = 381
FILL       = 7
NO_LOCK    = 255
# The window starts on the second bit after lock
WINDOW_GAP = 2
LATENCY_MAX_PS = 1_000_000


# ---------------------------------------------------------------------------
# PRBS7
# ---------------------------------------------------------------------------
# tx_bit sends b[n] = b[n-6] xor b[n-7] from seven ones, so position 0 is
# the first new bit.
def transmitted(count):
    bits = [1] * 7
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return bits[7:]


def flip_positions(mask):
    if isinstance(mask, int) and not isinstance(mask, bool):
        if not 0 <= mask < 2 ** PERIOD:
            raise MeasureError(f"a flip mask must lie in 0 to 2^{PERIOD} - 1")
        return [(mask >> k) & 1 for k in range(PERIOD)]
    try:
        bits = list(mask)
    except TypeError:
        raise MeasureError("a flip mask is an integer or a sequence of bits") from None
    if len(bits) != PERIOD or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise MeasureError(f"a flip mask needs {PERIOD} bits of 0 or 1")
    return bits


def mask_value(mask):
    return sum(bit << k for k, bit in enumerate(flip_positions(mask)))


# ---------------------------------------------------------------------------
# Checker reference
# ---------------------------------------------------------------------------
# bits holds the received stream from the first sample of the lock search.
# The first FILL bits fill the history; each later bit is judged against
# the PRBS7 prediction from a history that is not all zero, and LOCK_RUN
# agreeing bits in a row lock within the first LOCK_LIMIT bits. The count
# is then taken over one PRBS7 period against a generator that runs on
# from the locked state. Returns the count, or NO_LOCK.
def checker_count(bits, lock_run=LOCK_RUN, lock_limit=LOCK_LIMIT):
    bits = list(bits)
    if any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise MeasureError("a received stream holds bits other than 0 and 1")
    if lock_run < 1 or lock_limit < FILL + lock_run:
        raise MeasureError("the lock rule cannot lock")

    streak = 0
    locked_at = None
    for n in range(FILL, min(len(bits), lock_limit)):
        agrees = any(bits[n - FILL:n]) and bits[n] == bits[n - 6] ^ bits[n - 7]
        streak = streak + 1 if agrees else 0
        if streak == lock_run:
            locked_at = n
            break
    if locked_at is None:
        if len(bits) < lock_limit:
            raise MeasureError(f"a stream of {len(bits)} bits ends inside the lock search")
        return NO_LOCK

    first = locked_at + WINDOW_GAP
    if len(bits) < first + PERIOD:
        raise MeasureError(f"a stream of {len(bits)} bits ends inside the counted window")
    reference = bits[locked_at - 6:locked_at + 1]
    errors = 0
    for n in range(locked_at + 1, first + PERIOD):
        reference.append(reference[-6] ^ reference[-7])
        if n >= first and bits[n] != reference[-1]:
            errors += 1
    return errors


# A flip mask repeats every period, so the count must not depend on where in
# the period the search starts. Every start is tried, and a mask whose flips
# let the checker lock on another phase at some starts is refused.
def code_count(mask):
    flips = flip_positions(mask)
    sequence = transmitted(PERIOD)
    received = [bit ^ flip for bit, flip in zip(sequence, flips)]
    length = LOCK_LIMIT + WINDOW_GAP + PERIOD
    counts = {checker_count([received[(phase + n) % PERIOD] for n in range(length)])
              for phase in range(PERIOD)}
    if len(counts) != 1:
        raise MeasureError(f"the count depends on the start of the search: {sorted(counts)}")
    return counts.pop()


# ---------------------------------------------------------------------------
# Ranking reference
# ---------------------------------------------------------------------------
# Centre of the widest run of codes with the fewest errors, the higher run
# among equals, a half-integer centre rounded up.
def best_code(counts):
    counts = list(counts)
    if len(counts) != CODES or any(not isinstance(count, int) or isinstance(count, bool)
                                   or not 0 <= count <= NO_LOCK for count in counts):
        raise MeasureError(f"{CODES} counts of 0 to {NO_LOCK} needed")
    fewest = min(counts)
    best_first, best_width = 0, 0
    code = 0
    while code < CODES:
        if counts[code] != fewest:
            code += 1
            continue
        first = code
        while code < CODES and counts[code] == fewest:
            code += 1
        if code - first >= best_width:
            best_first, best_width = first, code - first
    return best_first + best_width // 2


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------
def checked_latencies(latencies_ps):
    latencies = list(latencies_ps)
    if len(latencies) != PATHS:
        raise MeasureError(f"{PATHS} latencies needed, {len(latencies)} given")
    rounded = []
    for latency in latencies:
        if isinstance(latency, bool) or not isinstance(latency, (int, float)) \
                or not 1 <= latency <= LATENCY_MAX_PS:
            raise MeasureError(f"latency {latency!r} ps is not between 1 and {LATENCY_MAX_PS}")
        rounded.append(int(round(latency)))
    return rounded


# Latencies and masks of the eight codes, then of the 25 Mb/s channel. The
# counts returned hold the slow count last.
def write_plan(path, latencies_ps, flip_masks):
    latencies = checked_latencies(latencies_ps)
    masks = list(flip_masks)
    if len(masks) != PATHS:
        raise MeasureError(f"{PATHS} flip masks needed, {len(masks)} given")
    counts = [code_count(mask) for mask in masks]
    best = best_code(counts[:CODES])
    lines = [f"{latency} {mask_value(mask):032x} {count}"
             for latency, mask, count in zip(latencies, masks, counts)]
    Path(path).write_text("\n".join(lines + [str(best)]) + "\n")
    return counts, best


# Lines of code (or slow), latency in ps and flip mask in hex; # starts a
# comment.
def read_channel_plan(text):
    latencies, masks = [None] * PATHS, [None] * PATHS
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3 or not re.fullmatch(r"[0-7]|slow", words[0]) \
                or not re.fullmatch(r"\d+", words[1]) \
                or not re.fullmatch(r"(0x)?[0-9a-fA-F]+", words[2]):
            raise MeasureError(f"plan line {number} is not 'code latency_ps mask_hex'")
        index = SLOW if words[0] == "slow" else int(words[0])
        if latencies[index] is not None:
            raise MeasureError(f"{words[0]} is planned twice")
        latencies[index] = int(words[1])
        masks[index] = int(words[2], 16)
    missing = [("slow" if index == SLOW else str(index)) for index in range(PATHS)
               if latencies[index] is None]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not planned")
    return latencies, masks


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def read_failures(output):
    failed = re.findall(r"^FAIL .*$", output, re.MULTILINE)
    totals = re.findall(r"^failures = (\S+)$", output, re.MULTILINE)
    if len(totals) != 1 or not re.fullmatch(r"\d+", totals[0]):
        raise MeasureError("the bench printed no single failure count")
    if int(totals[0]) != len(failed):
        raise MeasureError(f"failures = {totals[0]} after {len(failed)} FAIL lines")
    return len(failed)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


# The planned channel reaches the input that channel selects, and the other
# input carries it inverted, so a logic that read the wrong one finds no lock.
def run_plan(latencies_ps, flip_masks, workdir, channel=0):
    if channel not in CHANNELS or isinstance(channel, bool):
        raise MeasureError(f"channel {channel!r} is not 0 or 1")
    folder = Path(workdir)
    plan = folder / "channel.plan"
    image = folder / "tb_channel.vvp"
    log = f"tb_channel{channel}.log"
    write_plan(plan, latencies_ps, flip_masks)

    iverilog = tool("iverilog")
    vvp = tool("vvp")
    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_channel", "-o", str(image),
                               str(RTL), str(BENCH)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stdout + compiled.stderr}")
    ran = subprocess.run([vvp, "-n", str(image), f"+plan={plan}", f"+channel={channel}"],
                         capture_output=True, text=True, timeout=900, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / log).write_text(output)
    if ran.returncode != 0:
        raise MeasureError(f"vvp exited with {ran.returncode}, see {log}")
    return read_failures(output)


def run_channels(latencies_ps, flip_masks, workdir):
    return sum(run_plan(latencies_ps, flip_masks, workdir, channel) for channel in CHANNELS)


def main(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python3 -m winlux.logicbench [plan]")
    path = Path(argv[0]) if argv else PLAN
    latencies, masks = read_channel_plan(path.read_text())
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        failures = run_channels(latencies, masks, folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            failures = run_channels(latencies, masks, scratch)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.logicbench: {error}")
