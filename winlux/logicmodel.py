# ---------------------------------------------------------------------------
# logicmodel.py    Logic bench of the full sweep around the model
# ---------------------------------------------------------------------------
# The behavioural model is built from its block runs at the corner signoff
# sets, and each code's channel (latency and the bits that its noiseless
# eye closes) drives tb_channel through one sweep. Four amplitudes around
# the one at which code 4 opens give different sets of counts. The slow
# count is taken on the model's channel at 25 Mb/s and the sweep's best code.
# The model's block runs hold rate_sel at 00, so that channel has the
# 200 Mb/s constants, whose references droop more on the long bits.
#
# The photodiode pair has no model of its own. Each plan is run a second
# time with channel high, and the same model channel then drives rx_pair in
# place of rx_data, which checks that the logic reads the selected input.
import os
import subprocess
import sys
import tempfile

from winlux import logicbench, model, modelruns, post
from winlux.measure import MeasureError

RATE     = model.FULL_RATE
SLOW     = 25e6
AMBIENT  = modelruns.AMBIENTS[-1]
FACTORS  = (0.9, 0.97, 1.01, 1.03)


# Amplitude at which every bit of the code's eye is open, with its offset
def opening_amplitude(link, offset):
    delay, _ = link.channel(1.0, offset)
    phase = round((delay + 0.5 / link.rate) * link.per_bit * link.rate)
    unit = link.margins[phase]
    fixed = offset * link.sign + link.threshold
    if (unit <= 0).any():
        raise MeasureError("the noiseless eye of the code stays closed at any amplitude")
    return float(max(0.0, (-fixed / unit).max()))


def flip_mask(flips):
    return sum(1 << position for position, flipped in enumerate(flips) if flipped)


def plans(built, offset):
    links = [model.Link(built[AMBIENT, code], RATE, AMBIENT) for code in modelruns.CODES]
    slow_links = {}
    opening = opening_amplitude(links[model.USE_CODE], offset)
    for factor in FACTORS:
        channels = [link.channel(factor * opening, offset) for link in links]
        masks = [flip_mask(flips) for _, flips in channels]
        best = logicbench.best_code([logicbench.code_count(mask) for mask in masks])
        if best not in slow_links:
            slow_links[best] = model.Link(built[AMBIENT, best], SLOW, AMBIENT)
        channels.append(slow_links[best].channel(factor * opening, offset))
        masks.append(flip_mask(channels[-1][1]))
        yield factor * opening, [delay * 1e12 for delay, _ in channels], masks


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logicmodel_")
    modelruns.simulate(workdir)
    with open(post.environment("SIGNOFF_NETLIST")) as stream:
        text = stream.read()
    built, _, standing = model.chains(workdir, post.supply("SIGNOFF_VDDD"))
    sigmas = model.offset_terms(workdir, text, built)
    offset, _ = model.case_offset(built, standing, sigmas)

    failures = 0
    for number, (amplitude, latencies, masks) in enumerate(plans(built, offset)):
        folder = os.path.join(workdir, f"sweep{number}")
        os.makedirs(folder, exist_ok=True)
        failures += logicbench.run_channels(latencies, masks, folder)
        print(f"amplitude{number}_uapp = {amplitude * 1e6:.6g}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ArithmeticError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"winlux.logicmodel: {error}")
