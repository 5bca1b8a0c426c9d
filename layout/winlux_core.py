# ---------------------------------------------------------------------------
# winlux_core.py    Receiver core layout in klayout.db
# ---------------------------------------------------------------------------
import math
import os
import sys
from types import SimpleNamespace

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via":     (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {"m1": "mcon", "m2": "via", "m3": "via2", "m4": "via3"}

# cut size, pitch, enclosure kept inside a filled pad
CUT = {
    "licon": (0.17, 0.34, 0.08),
    "mcon":  (0.17, 0.36, 0.06),
    "via":   (0.15, 0.32, 0.085),
    "via2":  (0.20, 0.40, 0.085),
    "via3":  (0.20, 0.40, 0.09),
}

# pad side around a single cut
PAD = {"li": 0.33, "m1": 0.37, "m2": 0.37, "m3": 0.52, "m4": 0.52}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def cuts(cell, cut, x0, y0, x1, y1):
    """Centred array of cuts filling a box."""
    size, pitch, _ = CUT[cut]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
    ny = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def wire(cell, layer, points, width):
    """Manhattan wire through the points."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-6:
            box(cell, layer, min(xa, xb) - width / 2, ya - width / 2, max(xa, xb) + width / 2, ya + width / 2)
        else:
            box(cell, layer, xa - width / 2, min(ya, yb) - width / 2, xa + width / 2, max(ya, yb) + width / 2)


def label(cell, layer, x, y, text):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def port(cell, layer, x, y, name, size=0.5):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    label(cell, layer, x, y, name)


# ---------------------------------------------------------------------------
# Via stack
# ---------------------------------------------------------------------------
def via(cell, x, y, bottom, top, nx=1, ny=1, pad=None):
    """Stack centred on (x, y) from bottom to top metal.

    Without pad, every level holds nx by ny cuts on its PAD side. A pad side
    (or width and height) puts one box on every level and fills it with cuts.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    if pad is not None:
        width, height = pad if isinstance(pad, tuple) else (pad, pad)
        for metal in levels:
            box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for metal in levels[1:]:
            margin = CUT[CUTS[metal]][2]
            cuts(cell, CUTS[metal], x - width / 2 + margin, y - height / 2 + margin,
                 x + width / 2 - margin, y + height / 2 - margin)
        return
    step = max(CUT[CUTS[metal]][1] for metal in levels[1:])
    for metal in levels[1:]:
        size, pitch, _ = CUT[CUTS[metal]]
        half_x = ((nx - 1) * pitch + size) / 2
        half_y = ((ny - 1) * pitch + size) / 2
        cuts(cell, CUTS[metal], x - half_x, y - half_y, x + half_x, y + half_y)
    for metal in levels:
        half_x = ((nx - 1) * step + PAD[metal]) / 2
        half_y = ((ny - 1) * step + PAD[metal]) / 2
        box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


# ---------------------------------------------------------------------------
# Body tap
# ---------------------------------------------------------------------------
CONTACT    = 0.17
TAP_HEIGHT = 0.41


def body_tap(cell, x0, y0, x1, y1, implant="psdm"):
    """Tap 0.41 across, one row of contacts along it, met1 on top."""
    along_x = x1 - x0 >= y1 - y0
    a0, c0, a1 = (x0, y0, x1) if along_x else (y0, x0, y1)

    def part(layer, u0, v0, u1, v1):
        box(cell, layer, *((u0, v0, u1, v1) if along_x else (v0, u0, v1, u1)))

    part("tap", a0, c0, a1, c0 + TAP_HEIGHT)
    part(implant, a0 - 0.125, c0 - 0.125, a1 + 0.125, c0 + TAP_HEIGHT + 0.125)
    n = max(1, int(math.floor((a1 - a0 - 0.12 - CONTACT) / 0.36 + 1e-6)) + 1)
    start = (a0 + a1) / 2 - ((n - 1) * 0.36 + CONTACT) / 2
    for j in range(n):
        u = start + j * 0.36
        part("licon", u, c0 + 0.12, u + CONTACT, c0 + 0.29)
        part("mcon", u, c0 + 0.12, u + CONTACT, c0 + 0.29)
    part("li", start - 0.08, c0 + 0.12, start + (n - 1) * 0.36 + CONTACT + 0.08, c0 + 0.29)
    part("m1", a0, c0 + 0.09, a1, c0 + 0.32)


# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------
# Gates run vertically, source and drain strips between them. Sources are
# the even strips, gathered on a met1 bar below the diffusion, drains the odd
# ones, gathered on a met2 bar across the middle. The gate bar lies above,
# the body tap row below the source bar. A device with its gate contact on
# one side keeps the space above the gate free for a met1 drain comb.
GATE_SPACE = 0.06


def mosfet(cell, x, y, kind, width, length, fingers, source_to_tap=True, tap=True, mirror=False, split=None,
           side=None):
    """Draw a MOSFET with its lower left diffusion corner at (x, y).

    split gives a net index (0 or 1) for each drain strip of two devices
    sharing one diffusion; net 0 gets the lower drain bar, net 1 the upper.
    side ("left" or "right") puts one gate contact beside the diffusion and
    the drains on a met1 bar above the gate.
    """
    finger = snap(width / fingers)
    # A comb's source and drain met1 overlap only at mid-finger, which needs a wider gate gap.
    space = 0.33 if side else 2 * GATE_SPACE + CONTACT
    pitch = snap(length + space)
    end = snap(0.145 + space / 2)
    diff_width = snap(2 * end + fingers * length + (fingers - 1) * space)
    base = y

    def yy(value):
        return 2 * base - value if mirror else value

    def part(layer, x0, y0, x1, y1):
        return box(cell, layer, x0, yy(y0), x1, yy(y1))

    def fill(cut, x0, y0, x1, y1):
        cuts(cell, cut, x0, yy(y0), x1, yy(y1))

    bottom = y
    top = snap(y + finger)
    m = SimpleNamespace()
    m.x0, m.x1 = x, snap(x + diff_width)
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    part("diff", x, bottom, m.x1, top)
    part(implant, x - 0.125, bottom - 0.125, m.x1 + 0.125, top + 0.125)

    # gates
    gate_x = [snap(x + end + i * pitch) for i in range(fingers)]
    bar_bottom, bar_top = (snap(top + 0.15), snap(top + 0.48)) if side else (snap(top + 0.10), snap(top + 0.50))
    if side and kind == "p":
        # p+ needs its poly contacts 0.235 from the diffusion
        bar_bottom, bar_top = snap(bar_bottom + 0.03), snap(bar_top + 0.03)
    for gx in gate_x:
        part("poly", gx, bottom - 0.13, gx + length, bar_top)
    if side:
        pad_x = x - 0.435 if side == "left" else m.x1 + 0.435
        pad_y = (bar_bottom + bar_top) / 2
        part("poly", min(pad_x - 0.165, gate_x[0]), bar_bottom, max(pad_x + 0.165, gate_x[-1] + length), bar_top)
        x0, x1 = min(pad_x - 0.085, gate_x[0]), max(pad_x + 0.085, gate_x[-1] + length)
        fill("licon", x0, pad_y - 0.085, x1, pad_y + 0.085)
        part("li", x0 - 0.08, pad_y - 0.085, x1 + 0.08, pad_y + 0.085)
        part("npc", x0 - 0.1, pad_y - 0.185, x1 + 0.1, pad_y + 0.185)
        part("mcon", pad_x - 0.085, pad_y - 0.085, pad_x + 0.085, pad_y + 0.085)
        part("m1", pad_x - 0.2, pad_y - 0.2, pad_x + 0.2, pad_y + 0.2)
        m.gate = (snap(pad_x), yy(snap(pad_y)))
    else:
        # poly contacts stay 0.235 from the diffusion, which p+ needs
        centers = [snap(gx + length / 2) for gx in gate_x]
        part("poly", min(gate_x[0], centers[0] - 0.135), bar_bottom, max(gate_x[-1] + length, centers[-1] + 0.135),
             bar_top)
        for cx in centers:
            part("licon", cx - 0.085, top + 0.24, cx + 0.085, top + 0.41)
            part("mcon", cx - 0.085, top + 0.24, cx + 0.085, top + 0.41)
        part("npc", centers[0] - 0.185, top + 0.14, centers[-1] + 0.185, top + 0.51)
        part("li", centers[0] - 0.165, top + 0.24, centers[-1] + 0.165, top + 0.41)
        part("m1", centers[0] - 0.145, top + 0.165, centers[-1] + 0.145, top + 0.485)
        m.gate_y = yy(snap(top + 0.325))
        m.gate_x = (snap(centers[0] - 0.145), snap(centers[-1] + 0.145))

    # source and drain strips
    strips = [snap(x + 0.145 + i * pitch) for i in range(fingers + 1)]
    m.sources, m.drains = strips[0::2], strips[1::2]
    middle = snap((bottom + top) / 2)
    reach = max(0.5 * finger + 0.2, 0.4)
    trim = 0.02 if side else 0.0
    for index, sx in enumerate(strips):
        fill("licon", sx - 0.085, bottom + 0.08, sx + 0.085, top - 0.08)
        part("li", sx - 0.085, bottom + trim, sx + 0.085, top - trim)
        if side and index % 2 == 0:
            fill("mcon", sx - 0.085, bottom + 0.1, sx + 0.085, bottom + reach - 0.06)
            part("m1", sx - 0.115, bottom - 0.65, sx + 0.115, bottom + reach)
        elif side:
            fill("mcon", sx - 0.085, top - reach + 0.06, sx + 0.085, top - 0.1)
            part("m1", sx - 0.115, top - reach, sx + 0.115, top + 1.10)
        else:
            fill("mcon", sx - 0.085, bottom + 0.1, sx + 0.085, top - 0.1)
            upper = max(top - 0.04, middle + 0.16)
            lower = bottom - 0.44 if index % 2 == 0 else min(bottom + 0.04, middle - 0.16)
            part("m1", sx - 0.13, lower, sx + 0.13, upper)
        if not side and index % 2 == 1:
            net = split[index // 2] if split else 0
            vy = middle + (0.3 * (2 * net - 1) if split else 0)
            part("via", sx - 0.075, vy - 0.075, sx + 0.075, vy + 0.075)
    if side:
        m.source = part("m1", m.sources[0] - 0.115, bottom - 0.65, m.sources[-1] + 0.115, bottom - 0.25)
        m.drain = part("m1", m.drains[0] - 0.115, top + 0.70, m.drains[-1] + 0.115, top + 1.10)
        return m
    part("m1", strips[0] - 0.13, bottom - 0.44, strips[-1] + 0.13, bottom - 0.14)
    m.source_y = yy(snap(bottom - 0.29))
    drain_bars = (middle - 0.3, middle + 0.3) if split else (middle,)
    for vy in drain_bars:
        part("m2", m.drains[0] - 0.13, vy - 0.16, m.drains[-1] + 0.13, vy + 0.16)
    m.drain_y = [yy(snap(vy)) for vy in drain_bars] if split else yy(middle)

    # body tap
    m.tap_y = None
    if tap:
        t1 = snap(bottom - 0.545)
        t0 = snap(t1 - TAP_HEIGHT)
        body_tap(cell, x, min(yy(t0), yy(t1)), m.x1, max(yy(t0), yy(t1)), tap_implant)
        if source_to_tap:
            part("m1", strips[0] - 0.13, t0 + 0.09, strips[-1] + 0.13, bottom - 0.14)
        m.tap_y = yy(snap(t0 + 0.205))
        if kind == "p":
            part("nwell", x - 0.18, t0 - 0.18, m.x1 + 0.18, top + 0.18)
    elif kind == "p":
        part("nwell", x - 0.18, bottom - 0.18, m.x1 + 0.18, top + 0.18)
    return m


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------
# res_high_po segments of one resistor side by side, joined head to head by
# li. The body (polyres marker) is exactly l, which is what Magic reports
# after its l+0.16 correction.
HEAD = 2.08


def resistor(cell, x, y, width, length, segments, gap=0.6, horizontal=False):
    """Segments from the first body's lower left corner (x, y), returning
    the met1 centres of both ends.

    Upright segments step right and start at their lower ends. Horizontal
    ones step up and start at their right ends, so the first joint is on the
    left.
    """
    seg = snap(length / segments)
    pitch = snap(width + gap)
    span = (segments - 1) * pitch + width
    columns = max(1, int(math.floor((width - 0.16 - 0.19) / 0.36 + 1e-6)) + 1)

    # u across the segments, v along them, v = 0 at the start of the body
    def point(u, v):
        return (x + seg - v, y + u) if horizontal else (x + u, y + v)

    def part(layer, u0, v0, u1, v1):
        box(cell, layer, *point(u0, v0), *point(u1, v1))

    for i in range(segments):
        u = i * pitch
        part("poly", u, -HEAD, u + width, seg + HEAD)
        part("polyres", u, 0, u + width, seg)
        for lo, hi in ((-2.0, 0), (seg, seg + 2.0)):
            first = u + width / 2 - (columns * 0.19 + (columns - 1) * 0.17) / 2
            for k in range(columns):
                part("licon", first + k * 0.36, lo, first + k * 0.36 + 0.19, hi)
            part("li", u, lo - 0.08, u + width, hi + 0.08)

    # joints and terminals
    for i in range(segments - 1):
        v0, v1 = (-HEAD, -0.08) if i % 2 == 1 else (seg + 0.08, seg + HEAD)
        part("li", i * pitch, v0, (i + 1) * pitch + width, v1)
    terminals = []
    for u, lo in ((width / 2, -2.0), (span - width / 2, seg if segments % 2 == 1 else -2.0)):
        half = max(0.145, width / 2 - 0.03) if columns > 1 else 0.145
        part("m1", u - half, lo + 0.03, u + half, lo + 1.97)
        first = u - (columns * 0.19 + (columns - 1) * 0.17) / 2 + 0.01
        for k in range(columns):
            for j in range(5):
                part("mcon", first + k * 0.36, lo + 0.1 + j * 0.36, first + k * 0.36 + 0.17, lo + 0.27 + j * 0.36)
        terminals.append(tuple(snap(value) for value in point(u, lo + 1.0)))

    # implants over the whole array
    grow = max(0.2, (1.27 - span) / 2)
    part("rpm", -grow, -HEAD - 0.2, span + grow, seg + HEAD + 0.2)
    part("psdm", -grow, -HEAD - 0.2, span + grow, seg + HEAD + 0.2)
    part("npc", -0.095, -HEAD - 0.095, span + 0.095, seg + HEAD + 0.095)
    return terminals


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------
def mim(cell, x, y, width, length, margins=(0.14, 0.14, 0.14, 0.14)):
    """cap_mim_m3_1 with met3 margins (left, bottom, right, top), or none."""
    box(cell, "capm", x, y, x + width, y + length)
    if margins:
        left, bottom, right, top = margins
        box(cell, "m3", x - left, y - bottom, x + width + right, y + length + top)
    cuts(cell, "via3", x + 0.325, y + 0.325, x + width - 0.325, y + length - 0.325)
    return box(cell, "m4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)


# ---------------------------------------------------------------------------
# TIA
# ---------------------------------------------------------------------------
def draw_tia(layout):
    cell = layout.create_cell("winlux_tia")
    row = 1.635
    mib = mosfet(cell, 2.0, row, "n", 2, 1, 2)
    mmir = mosfet(cell, 5.67, row, "n", 2, 1, 2)
    mcore = mosfet(cell, 10.04, row, "n", 12, 0.25, 6)
    prow = 10.0
    mpd = mosfet(cell, 5.67, prow, "p", 2, 0.5, 1, mirror=True)
    mload = mosfet(cell, 10.04, prow, "p", 12, 0.5, 6, mirror=True)
    box(cell, "nwell", mpd.x0 - 0.18, prow - 2.18, mload.x1 + 0.18, prow + 1.135)
    rf = resistor(cell, 16.05, 4.0, 1.0, 35.68, 4)
    rl = resistor(cell, 23.15, 4.0, 1.0, 8.07, 1)
    rflt = resistor(cell, 1.0, 14.5, 0.35, 99.5, 10)
    cap_x, cap_y = 0.5, 15.5
    mim(cell, cap_x, cap_y, 22.2, 22.2)
    width = 25.5

    # vss rail
    box(cell, "m1", 0.0, 0.0, width, 0.9)
    port(cell, "m1", 1.0, 0.45, "vss")

    # ib: diode and mirror gate
    wire(cell, "m1", [(mib.gate_x[1], mib.gate_y), (mmir.gate_x[0], mib.gate_y)], 0.32)
    wire(cell, "m2", [(mib.drains[0], mib.drain_y), (mib.drains[0], mib.gate_y)], 0.3)
    via(cell, mib.drains[0], mib.gate_y, "m1", "m2", pad=0.33)
    wire(cell, "m1", [(0.3, mib.gate_y), (mib.gate_x[0], mib.gate_y)], 0.32)
    via(cell, 0.45, mib.gate_y, "m1", "m2", pad=0.33)
    port(cell, "m2", 0.45, mib.gate_y, "ib")

    # pbias: mirror drain, PMOS diode, filter resistor
    pb_x = mpd.drains[0]
    wire(cell, "m1", [(mpd.gate_x[0], mpd.gate_y), (pb_x + 0.16, mpd.gate_y)], 0.32)
    via(cell, pb_x, mpd.gate_y, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(pb_x, mpd.drain_y), (pb_x, mpd.gate_y)], 0.3)
    wire(cell, "m2", [(mmir.drains[0], mmir.drain_y), (mmir.drains[0], mpd.gate_y), (pb_x, mpd.gate_y)], 0.3)
    t0 = rflt[0]
    via(cell, t0[0], t0[1], "m1", "m2", pad=0.33)
    wire(cell, "m2", [t0, (t0[0], mpd.gate_y), (pb_x, mpd.gate_y)], 0.3)

    # pgate: filter resistor, load gate, MIM top plate
    t1 = rflt[1]
    via(cell, t1[0], t1[1], "m1", "m2", pad=0.33)
    gate_end = mload.gate_x[1] + 0.5
    wire(cell, "m1", [(mload.gate_x[1], mload.gate_y), (gate_end, mload.gate_y)], 0.32)
    via(cell, gate_end - 0.1, mload.gate_y, "m1", "m2", pad=0.33)
    island = (cap_x + 22.2 + 1.9, cap_y + 1.0)
    wire(cell, "m2", [(gate_end - 0.1, mload.gate_y), (island[0], mload.gate_y), island], 0.3)
    wire(cell, "m2", [t1, (island[0], t1[1])], 0.3)
    box(cell, "m4", cap_x + 22.0, island[1] - 0.4, island[0] + 0.4, island[1] + 0.4)
    via(cell, island[0], island[1], "m2", "m4", pad=0.5)

    # out: core drain, load drain, RL
    out_x = mload.drains[0]
    wire(cell, "m2", [(out_x, mcore.drain_y), (out_x, mload.drain_y)], 0.3)
    out_y = mcore.drain_y
    via(cell, mcore.drains[-1], out_y, "m2", "m3", pad=0.5)
    rl_bottom = rl[0]
    via(cell, rl_bottom[0], out_y, "m1", "m3", pad=0.5)
    wire(cell, "m3", [(mcore.drains[-1], out_y), (width, out_y)], 0.4)
    port(cell, "m3", width - 0.3, out_y, "out")

    # in: core gate and RF
    rf_in = rf[0]
    wire(cell, "m1", [(mcore.gate_x[1], mcore.gate_y), (rf_in[0], mcore.gate_y)], 0.32)
    via(cell, 14.3, mcore.gate_y, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(14.3, mcore.gate_y), (14.3, 0.0)], 0.3)
    port(cell, "m2", 14.3, 0.25, "in")

    # fb
    rf_fb = rf[1]
    via(cell, rf_fb[0], rf_fb[1], "m1", "m2", pad=0.33)
    wire(cell, "m2", [rf_fb, (rf_fb[0], 0.0)], 0.3)
    port(cell, "m2", rf_fb[0], 0.25, "fb")

    # vdda: PMOS taps, RL top, MIM bottom plate
    tap_y = mload.tap_y
    box(cell, "m1", 3.0, tap_y - 0.115, rl[1][0] + 0.3, tap_y + 0.4)
    wire(cell, "m1", [(rl[1][0], tap_y), rl[1]], 0.5)
    box(cell, "m3", 3.0, tap_y - 0.115, 4.5, cap_y)
    via(cell, 3.75, tap_y + 0.1425, "m1", "m3", pad=(1.5, 0.515))
    box(cell, "m3", cap_x - 0.14, cap_y + 22.2, cap_x + 22.34, cap_y + 23.2)
    port(cell, "m3", 12.0, cap_y + 22.8, "vdda")
    return cell



# ---------------------------------------------------------------------------
# Rate string
# ---------------------------------------------------------------------------
# 4 R0, 2 R0 and R0 in one row of 62.5 um segments, each with its PMOS
# bypass below. Even segment counts put both ends of every part at the
# bottom, beside its switch. The string runs a (left) to b (right).
STRING_SEG      = 62.5
STRING_COUNTS   = (64, 32, 16)
STRING_PITCH    = 0.6
STRING_BODY     = 7.5
STRING_SWITCHES = (5.0, 44.0, 60.0)


def draw_string(cell, x, y, length, lvt=False):
    """Draw the string with its lower left corner at (x, y).

    Returns the m1 points of both ends (a at y + 1.2, b at y + 0.6, each
    for a via to met2), the met2 tops of the three gates and the tap.
    """
    body = y + STRING_BODY
    parts, start = [], x
    for count in STRING_COUNTS:
        parts.append(resistor(cell, start, body, 0.35, STRING_SEG * count, count, STRING_PITCH - 0.35))
        start += count * STRING_PITCH
    box(cell, "npc", x - 0.095, body - HEAD - 0.095, start - STRING_PITCH + 0.35 + 0.095, body + STRING_SEG + HEAD + 0.095)
    top = body + STRING_SEG + HEAD + 0.6

    # nodes: a, n1, n2, b
    columns = [parts[0][0][0], (parts[0][1][0], parts[1][0][0]), (parts[1][1][0], parts[2][0][0]), parts[2][1][0]]
    term_top = body - 1.0
    for pair in columns[1:3]:
        box(cell, "m1", pair[0] - 0.145, term_top - 0.97, pair[1] + 0.145, term_top - 0.67)

    gates = []
    for index, offset in enumerate(STRING_SWITCHES):
        sx = x + offset
        device = mosfet(cell, sx, y + 2.3, "p", 1.0, length, 1, tap=False, side="left")
        left = columns[index][1] if index else columns[0]
        right = columns[index + 1][0] if index < 2 else columns[3]
        source, drain = device.source, device.drain
        box(cell, "m1", left - 0.145, source.bottom, source.right, source.top)
        box(cell, "m1", left - 0.145, source.bottom, left + 0.145, term_top)
        box(cell, "m1", drain.left, drain.bottom, right + 0.145, drain.top)
        box(cell, "m1", right - 0.145, drain.bottom, right + 0.145, term_top)
        gx, gy = device.gate
        via(cell, gx, gy, "m1", "m2")
        box(cell, "m2", gx - 0.2, gy, gx + 0.2, top)
        gates.append((gx, top))
        if lvt:
            box(cell, "lvtn", sx - 0.9, y + 1.9, device.x1 + 0.4, y + 4.1)

    # one well, a tap beside every switch, joined on met3
    box(cell, "nwell", x + 0.6, y + 1.9, x + STRING_SWITCHES[2] + 3.6, y + 3.6)
    tap = (x + 2.0, y + 2.505)
    body_tap(cell, x + 1.0, y + 2.3, x + 3.0, y + 2.71, "nsdm")
    via(cell, tap[0], tap[1], "m1", "m3")
    for offset in STRING_SWITCHES:
        tx = x + offset + length + 1.4
        body_tap(cell, tx - 0.5, y + 2.3, tx + 0.5, y + 2.71, "nsdm")
        via(cell, tx, tap[1], "m1", "m3")
    box(cell, "m3", tap[0] - 0.26, tap[1] - 0.26, x + STRING_SWITCHES[2] + length + 1.66, tap[1] + 0.26)

    # ends reach down to their via rows
    a_x, b_x = columns[0], columns[3]
    box(cell, "m1", a_x - 0.145, y + 1.05, a_x + 0.145, y + 2.05)
    box(cell, "m1", b_x - 0.145, y + 0.45, b_x + 0.145, y + 4.4)
    return SimpleNamespace(a=(a_x, y + 1.2), b=(b_x, y + 0.6), gates=gates, tap=tap, top=top)


# ---------------------------------------------------------------------------
# Low-pass reference
# ---------------------------------------------------------------------------
def draw_lpf(layout):
    cell = layout.create_cell("winlux_lpf")
    res = resistor(cell, 1.0, 3.5, 0.35, 1000, 32)
    cap_x, cap_y = 0.3, 3.0
    mim(cell, cap_x, cap_y, 31.47, 31.47)
    width = 34.6

    # vss tap
    body_tap(cell, 1.0, 0.2, 30.0, 0.61)
    box(cell, "m1", 0.0, 0.0, 31.0, 0.52)
    port(cell, "m1", 0.5, 0.3, "vss")

    # in
    t_in = res[0]
    via(cell, t_in[0], t_in[1], "m1", "m2", pad=0.33)
    wire(cell, "m2", [t_in, (0.0, t_in[1])], 0.3)
    port(cell, "m2", 0.25, t_in[1], "in")

    # rate string above the capacitor, switches on the capacitor side
    string = draw_string(cell, 0.5, 37.5, 0.15)

    # n0: fixed resistor end up to the string
    t_out = res[1]
    via(cell, t_out[0], t_out[1], "m1", "m2", pad=0.33)
    ax, ay = string.a
    wire(cell, "m2", [t_out, (t_out[0], ay), (ax, ay)], 0.3)
    via(cell, ax, ay, "m1", "m2", pad=0.33)

    # out: string end and MIM top plate
    island = (cap_x + 31.47 + 1.9, cap_y + 1.0)
    bx, by = string.b
    wire(cell, "m1", [(bx, by), (island[0], by)], 0.3)
    via(cell, island[0], by, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(island[0], by), (island[0], t_out[1]), (width, t_out[1])], 0.3)
    box(cell, "m4", cap_x + 31.2, island[1] - 0.4, island[0] + 0.4, island[1] + 0.4)
    via(cell, island[0], island[1], "m2", "m4", pad=0.5)
    port(cell, "m2", width - 0.25, t_out[1], "out")

    # vdda on the bottom plate and the switch well
    box(cell, "m3", cap_x - 0.14, cap_y + 31.47, cap_x + 31.61, cap_y + 32.47)
    port(cell, "m3", 15.0, cap_y + 32.1, "vdda")
    tx, ty = string.tap
    box(cell, "m3", tx - 0.26, cap_y + 32.0, tx + 0.26, ty)

    # rate lines at the top
    for name, (gx, gy) in zip(("slow1", "slow2", "slow3"), string.gates):
        label(cell, "m2", gx, gy - 0.25, name)
    return cell


# ---------------------------------------------------------------------------
# Single-to-differential amplifier
# ---------------------------------------------------------------------------
def draw_s2d(layout):
    cell = layout.create_cell("winlux_s2d")
    row = 1.635
    mib = mosfet(cell, 1.0, row, "n", 1, 2, 1)

    # tails share one diffusion, drains A B B A (sp sn sn sp)
    tail = mosfet(cell, 5.0, row, "n", 20, 2, 8, split=[0, 1, 1, 0])
    sp_y, sn_y = tail.drain_y

    # input pair in four units, A B B A
    prow = 6.2
    units = []
    for i, name in enumerate("ABBA"):
        units.append((name, mosfet(cell, 6.0 + i * 3.37, prow, "n", 8, 0.25, 2, source_to_tap=False)))
    width = 29.0

    # vss: rail, pair taps, left strap
    box(cell, "m1", 0.0, 0.0, width, 0.9)
    tap_y = units[0][1].tap_y
    box(cell, "m1", 0.0, tap_y - 0.115, units[-1][1].x1, tap_y + 0.115)
    box(cell, "m1", 0.0, 0.0, 0.5, tap_y + 0.115)
    port(cell, "m1", 2.0, 0.45, "vss")

    # ib: diode to tail gates
    drain_x = mib.drains[0]
    wire(cell, "m1", [(mib.gate_x[0], mib.gate_y), (drain_x + 0.2, mib.gate_y)], 0.32)
    wire(cell, "m1", [(drain_x - 0.2, tail.gate_y), (tail.gate_x[0], tail.gate_y)], 0.32)
    via(cell, drain_x, mib.gate_y, "m1", "m2", pad=0.33)
    via(cell, drain_x, tail.gate_y, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(drain_x, mib.drain_y), (drain_x, tail.gate_y)], 0.3)
    gate_center = (mib.gate_x[0] + mib.gate_x[1]) / 2
    via(cell, gate_center, mib.gate_y, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(gate_center, mib.gate_y), (0.0, mib.gate_y)], 0.3)
    port(cell, "m2", 0.25, mib.gate_y, "ib")

    # tail drains to pair sources on met3
    for name, unit in units:
        pad_x = unit.x1 + 0.45
        box(cell, "m1", unit.sources[-1], unit.source_y - 0.15, pad_x + 0.25, unit.source_y + 0.15)
        pad_y = unit.source_y + 0.1
        via(cell, pad_x, pad_y, "m1", "m3", pad=0.5)
        bar_y = sp_y if name == "A" else sn_y
        via(cell, pad_x, bar_y, "m2", "m3", pad=0.5)
        wire(cell, "m3", [(pad_x, bar_y), (pad_x, pad_y)], 0.4)

    # tracks above the pair
    tracks = {"inp": prow + 5.2, "inm": prow + 6.2, "outn": prow + 7.2, "outp": prow + 8.2}
    for net, ty in tracks.items():
        start, end = (0.3, 22.0) if net.startswith("in") else (5.0, width - 0.3)
        wire(cell, "m3", [(start, ty), (end, ty)], 0.4)
    for name, unit in units:
        gate_net, drain_net = ("inp", "outn") if name == "A" else ("inm", "outp")
        gx = unit.x0 - 0.45
        wire(cell, "m1", [(gx - 0.16, unit.gate_y), (unit.gate_x[0], unit.gate_y)], 0.32)
        via(cell, gx, unit.gate_y, "m1", "m2", pad=0.33)
        wire(cell, "m2", [(gx, unit.gate_y), (gx, tracks[gate_net])], 0.3)
        via(cell, gx, tracks[gate_net], "m2", "m3", pad=0.5)
        dx = unit.drains[0]
        wire(cell, "m2", [(dx, unit.drain_y), (dx, tracks[drain_net])], 0.3)
        via(cell, dx, tracks[drain_net], "m2", "m3", pad=0.5)
    port(cell, "m3", 0.55, tracks["inp"], "inp")
    port(cell, "m3", 0.55, tracks["inm"], "inm")
    port(cell, "m3", width - 0.55, tracks["outp"], "outp")
    port(cell, "m3", width - 0.55, tracks["outn"], "outn")

    # RDEG between sp and sn
    rdeg = resistor(cell, 25.5, 4.2, 1.0, 5.01, 1)
    r_sp, r_sn = rdeg
    wire(cell, "m2", [(tail.drains[-1], sp_y), (r_sp[0], sp_y)], 0.32)
    via(cell, r_sp[0], sp_y, "m1", "m2", pad=0.33)
    wire(cell, "m2", [(tail.drains[-1], sn_y), (27.5, sn_y), (27.5, r_sn[1]), (r_sn[0], r_sn[1])], 0.32)
    via(cell, r_sn[0], r_sn[1], "m1", "m2", pad=0.33)

    # matched loads
    loads = resistor(cell, 12.0, 17.5, 1.0, 5.01, 1), resistor(cell, 14.6, 17.5, 1.0, 5.01, 1)
    vdda_y = 26.0
    box(cell, "m1", 0.0, vdda_y - 0.5, width, vdda_y + 0.5)
    port(cell, "m1", 2.0, vdda_y, "vdda")
    for load, net in zip(loads, ("outp", "outn")):
        bottom, top = load
        via(cell, bottom[0], bottom[1], "m1", "m2", pad=0.33)
        wire(cell, "m2", [bottom, (bottom[0], tracks[net])], 0.3)
        via(cell, bottom[0], tracks[net], "m2", "m3", pad=0.5)
        wire(cell, "m1", [top, (top[0], vdda_y)], 0.5)
    return cell


# ---------------------------------------------------------------------------
# Degenerated stage floorplan (um)
# ---------------------------------------------------------------------------
# Met3 that is not a unit's own plate keeps 1.34 um from its capm (Magic
# capm.11), and neighbouring plates 1.2 um (capm.2b), so the units sit 2.15 um
# apart and every bottom-plate via lands on a 0.6 um tab.
STAGE_WIDTH  = 72.5
STAGE_HEIGHT = 63.1
RAIL         = 1.6
TAP_Y        = (1.9, 2.31)
RAIL_TAPS    = (5.0, 15.0, 25.0, 33.0, 40.0, 48.0, 60.0, 66.0, 70.0)

CC_X         = 2.6
CC_Y         = 28.5
CC_SIZE      = 31.47
IN_Y         = 44.2

RB_X         = 2.5
RB_Y         = 3.02
RB_PITCH     = 0.6
RB_COUNT     = 40
RB_L         = 25.1
RB_W         = 0.35

UNIT         = 4.85
UNIT_P       = 7.0
ARRAY_X      = 37.5
ARRAY_Y      = 8.5
RING         = 1.0
TAB          = 0.6
BUS2         = (6.8, 7.2)
BUS1         = (6.1, 6.5)
SW_Y         = 2.7

X_GATE       = 34.47
X_NB         = 33.3
X_IB         = 35.9
GATE_Y       = 46.5
IB_Y         = 48.0
OUT_Y        = 50.0
AMP_Y        = 44.2
REP_X        = 48.0
AMP_X        = 50.9
VSS_X        = 65.2
VSS_Y        = 41.75
RS_X         = 58.5
RD_X         = 55.0
RD_Y         = 52.0
RREP_X       = 45.5
RREP_Y       = 55.825

# Inner 3 x 3 by (row, column), and the side of each plate's via tab
ROLE = {
    (1, 1): "bit2",  (1, 3): "bit2",  (3, 1): "bit2",  (3, 3): "bit2",
    (2, 1): "bit1",  (2, 3): "bit1",
    (2, 2): "bit0",
    (1, 2): "fixed", (3, 2): "fixed",
}
TAB_SIDE = {
    (1, 1): "left",  (3, 1): "left",  (1, 3): "right", (3, 3): "right",
    (2, 1): "right", (2, 3): "left",  (2, 2): "bottom",
}


def unit_xy(row, col):
    return ARRAY_X + col * UNIT_P, ARRAY_Y + row * UNIT_P


# ---------------------------------------------------------------------------
# Degenerated stage
# ---------------------------------------------------------------------------
def draw_rails(cell):
    box(cell, "m3", 0, 0, STAGE_WIDTH, RAIL)
    label(cell, "m3", STAGE_WIDTH / 2, RAIL / 2, "vss")
    box(cell, "m3", 0, STAGE_HEIGHT - RAIL, STAGE_WIDTH, STAGE_HEIGHT)
    label(cell, "m3", STAGE_WIDTH / 2, STAGE_HEIGHT - RAIL / 2, "vdda")
    body_tap(cell, 1.0, TAP_Y[0], STAGE_WIDTH - 1.0, TAP_Y[1])
    for x in RAIL_TAPS:
        box(cell, "m1", x - 0.185, RAIL / 2, x + 0.185, sum(TAP_Y) / 2)
        via(cell, x, RAIL / 2, "m1", "m3")


def draw_input(cell):
    # coupling capacitor, top plate on in
    mim(cell, CC_X, CC_Y, CC_SIZE, CC_SIZE, (0.14, 0.14, 0.8, 0.14))
    box(cell, "m4", 0, IN_Y - 0.6, CC_X + 0.3, IN_Y + 0.6)
    via(cell, 0.5, IN_Y, "m3", "m4", nx=2, ny=2)
    port(cell, "m3", 0.5, IN_Y, "in", size=1.0)

    # bias resistor
    ib, gate = resistor(cell, RB_X + HEAD, RB_Y, RB_W, RB_COUNT * RB_L, RB_COUNT, RB_PITCH - RB_W, horizontal=True)

    # rate string above the stage, between ib and the bias resistor
    string = draw_string(cell, RB_X, STAGE_HEIGHT, 0.35, lvt=True)
    ax, ay = string.a
    bx, by = string.b

    # ib to the string's left end
    box(cell, "m2", X_IB - 0.2, 0, X_IB + 0.2, ay + 0.15)
    label(cell, "m2", X_IB, 0.25, "ib")
    wire(cell, "m2", [(X_IB, ay), (ax, ay)], 0.3)
    via(cell, ax, ay, "m1", "m2", pad=0.33)

    # bias resistor's lower end to the string's right end
    box(cell, "m1", ib[0], ib[1] - 0.15, X_NB + 0.2, ib[1] + 0.15)
    via(cell, X_NB, ib[1], "m1", "m2", pad=0.33)
    wire(cell, "m2", [(X_NB, ib[1]), (X_NB, by)], 0.3)
    via(cell, X_NB, by, "m1", "m2", pad=0.33)
    wire(cell, "m1", [(X_NB, by), (bx, by)], 0.3)

    # switch well on the vdda rail, rate lines at the top
    tx, ty = string.tap
    box(cell, "m3", tx - 0.26, STAGE_HEIGHT - RAIL, tx + 0.26, ty)
    for name, (gx, gy) in zip(("slow1", "slow2", "slow3"), string.gates):
        label(cell, "m2", gx, gy - 0.25, name)
    box(cell, "m1", gate[0], gate[1] - 0.15, X_GATE + 0.2, gate[1] + 0.15)
    box(cell, "m1", X_GATE - 0.2, gate[1] - 0.15, X_GATE + 0.2, CC_Y + 0.2)
    via(cell, X_GATE, CC_Y + 0.2, "m1", "m3")


def draw_array(cell):
    size = 4 * UNIT_P + UNIT

    # dummy ring plate, down to vss on both sides
    outer = (ARRAY_X - RING, ARRAY_Y - RING, ARRAY_X + size + RING, ARRAY_Y + size + RING)
    inner = (ARRAY_X + UNIT + 0.14, ARRAY_Y + UNIT + 0.14, ARRAY_X + 4 * UNIT_P - 0.14, ARRAY_Y + 4 * UNIT_P - 0.14)
    box(cell, "m3", outer[0], outer[1], outer[2], inner[1])
    box(cell, "m3", outer[0], inner[3], outer[2], outer[3])
    box(cell, "m3", outer[0], outer[1], inner[0], outer[3])
    box(cell, "m3", inner[2], outer[1], outer[2], outer[3])
    box(cell, "m3", outer[0], 0, outer[0] + 2.5, outer[1])
    box(cell, "m3", outer[2] - 2.5, 0, outer[2], outer[1])

    # dummies, both plates on vss
    for row in range(5):
        for col in range(5):
            if 0 < row < 4 and 0 < col < 4:
                continue
            x, y = unit_xy(row, col)
            mim(cell, x, y, UNIT, UNIT, None)
            cx, cy = x + UNIT / 2, y + UNIT / 2
            if row in (0, 4):
                edge = y if row == 0 else y + UNIT
                step = -1 if row == 0 else 1
                box(cell, "m4", cx - 0.5, edge - 0.2 * step, cx + 0.5, edge + 0.6 * step)
                cuts(cell, "via3", cx - 0.4, edge + 0.3 * step, cx + 0.4, edge + 0.5 * step)
            else:
                edge = x if col == 0 else x + UNIT
                step = -1 if col == 0 else 1
                box(cell, "m4", edge - 0.2 * step, cy - 0.5, edge + 0.6 * step, cy + 0.5)
                cuts(cell, "via3", edge + 0.3 * step, cy - 0.4, edge + 0.5 * step, cy + 0.4)

    # active units and their bottom-plate vias
    vias = {}
    for (row, col), role in ROLE.items():
        x, y = unit_xy(row, col)
        side = TAB_SIDE.get((row, col))
        margins = [0.14, 0.14, 0.14, 0.14]
        if side:
            margins[["left", "bottom", "right", "top"].index(side)] = TAB
        mim(cell, x, y, UNIT, UNIT, tuple(margins))
        cy = y + UNIT / 2
        if role == "fixed":
            y1, y2 = (inner[1], y) if row == 1 else (y + UNIT, inner[3])
            box(cell, "m3", x - 0.14, y1, x + UNIT + 0.14, y2)
        elif side == "bottom":
            vias[(row, col)] = (x + UNIT - 0.45, y - 0.4)
            cuts(cell, "via2", x + UNIT - 0.75, y - 0.5, x + UNIT - 0.15, y - 0.3)
        else:
            vx = x - 0.4 if side == "left" else x + UNIT + 0.4
            vias[(row, col)] = (vx, cy)
            cuts(cell, "via2", vx - 0.1, cy - 0.3, vx + 0.1, cy + 0.3)

    # src mesh on the top plates, out through the ring beside column 2
    for row in (1, 2, 3):
        y = ARRAY_Y + row * UNIT_P + UNIT / 2
        box(cell, "m4", ARRAY_X + UNIT_P + UNIT / 2, y - 0.25, ARRAY_X + 3 * UNIT_P + UNIT / 2, y + 0.25)
    x = ARRAY_X + 2 * UNIT_P + UNIT / 2
    box(cell, "m4", x - 0.25, ARRAY_Y + UNIT_P + UNIT / 2, x + 0.25, ARRAY_Y + 3 * UNIT_P + UNIT / 2)
    exit_x = ARRAY_X + 2 * UNIT_P + UNIT + 1.075
    box(cell, "m4", exit_x - 0.25, ARRAY_Y + 3 * UNIT_P + UNIT / 2 - 0.25, exit_x + 0.25, AMP_Y - 0.2)
    return vias, exit_x


def draw_switches(cell, vias):
    left2, right2 = vias[(1, 1)][0], vias[(1, 3)][0]
    left1, right1 = vias[(2, 1)][0], vias[(2, 3)][0]
    top2, top1 = vias[(3, 1)][1], vias[(2, 1)][1]
    bit0_x = ARRAY_X + 19.25

    # plate wires down to the switch row
    for x in (left2, right2):
        box(cell, "m2", x - 0.25, BUS2[0] - 0.05, x + 0.25, top2 + 0.4)
        via(cell, x, sum(BUS2) / 2, "m1", "m2")
    for x in (left1, right1):
        box(cell, "m2", x - 0.25, BUS1[0] - 0.05, x + 0.25, top1 + 0.4)
        via(cell, x, sum(BUS1) / 2, "m1", "m2")
    box(cell, "m1", left2 - 0.25, BUS2[0], right2 + 0.25, BUS2[1])
    box(cell, "m1", left1 - 0.25, BUS1[0], right1 + 0.25, BUS1[1])
    x, y = vias[(2, 2)]
    box(cell, "m2", x - 0.45, y - 0.25, bit0_x + 0.25, y + 0.25)
    box(cell, "m2", bit0_x - 0.25, SW_Y + 2.6, bit0_x + 0.25, y + 0.25)

    # switches, each scaled with its bit
    switches = (("code2", 4, ARRAY_X + 8.0, BUS2),
                ("code1", 2, ARRAY_X + 14.0, BUS1),
                ("code0", 1, bit0_x - 0.625, None))
    for name, fingers, x, bus in switches:
        device = mosfet(cell, x, SW_Y, "n", 2.0 * fingers, 0.15, fingers, tap=False, side="left")
        drain = device.drain
        dx, dy = drain.center().x, drain.center().y
        via(cell, dx, dy, "m1", "m2")
        if bus:
            box(cell, "m2", dx - 0.2, dy, dx + 0.2, sum(bus) / 2)
            via(cell, dx, sum(bus) / 2, "m1", "m2")
        gx, gy = device.gate
        via(cell, gx, gy, "m1", "m2")
        box(cell, "m2", gx - 0.2, 0, gx + 0.2, gy)
        label(cell, "m2", gx, 0.25, name)


def draw_stage(cell, exit_x):
    # replica, tap and amplifier
    rep = mosfet(cell, REP_X, AMP_Y, "n", 2.0, 0.15, 1, tap=False, side="left")
    tap_x = REP_X + 1.4
    body_tap(cell, tap_x, AMP_Y, tap_x + 0.41, AMP_Y + 2.0)
    box(cell, "m1", tap_x, VSS_Y - 0.25, tap_x + 0.41, AMP_Y)
    via(cell, tap_x + 0.205, VSS_Y, "m1", "m3")
    amp = mosfet(cell, AMP_X, AMP_Y, "n", 24.0, 0.15, 12, tap=False, side="right")

    # src and RS
    source = amp.source
    rs_vss, rs_src = resistor(cell, RS_X + HEAD, source.center().y - 0.5, 1.0, 3.47, 1, horizontal=True)
    box(cell, "m1", source.left, source.bottom, rs_src[0], source.top)
    via(cell, exit_x, source.center().y, "m1", "m4")
    box(cell, "m1", VSS_X - 0.2, VSS_Y - 0.25, VSS_X + 0.2, rs_vss[1] + 0.15)
    via(cell, VSS_X, VSS_Y, "m1", "m3")

    # gate from the coupling capacitor plate
    gx, gy = amp.gate
    via(cell, gx, gy, "m1", "m3")
    box(cell, "m3", CC_X + CC_SIZE, GATE_Y - 0.3, gx + 0.26, GATE_Y + 0.3)

    # replica diode on ib
    rep_gx, rep_gy = rep.gate
    drain = rep.drain
    box(cell, "m1", rep_gx - 0.2, rep_gy - 0.2, drain.right, drain.top)
    box(cell, "m1", REP_X + 0.2, drain.bottom, REP_X + 0.6, IB_Y)
    via(cell, REP_X + 0.4, IB_Y, "m1", "m3")
    box(cell, "m3", X_IB - 0.26, IB_Y - 0.25, REP_X + 0.66, IB_Y + 0.25)
    via(cell, X_IB, IB_Y, "m2", "m3")

    # replica source resistor
    rep_source = rep.source
    wire_x, wire_y = REP_X - 1.0, rep_source.center().y
    box(cell, "m1", wire_x - 0.2, rep_source.bottom, rep_source.right, rep_source.top)
    via(cell, wire_x, wire_y, "m1", "m2")
    resistor(cell, RREP_X + HEAD, RREP_Y, 0.35, 17.12, 1, horizontal=True)
    box(cell, "m2", wire_x - 0.2, wire_y, wire_x + 0.2, RREP_Y + 0.175)
    via(cell, wire_x, RREP_Y + 0.175, "m1", "m2")
    vss_x = VSS_X + 0.1
    via(cell, vss_x, RREP_Y + 0.175, "m1", "m2")
    box(cell, "m2", vss_x - 0.2, wire_y, vss_x + 0.2, RREP_Y + 0.175)
    via(cell, vss_x, wire_y, "m1", "m2")

    # out, RD and vdda
    drain = amp.drain
    dy = drain.center().y
    rd_vdda = resistor(cell, RD_X + HEAD, RD_Y, 1.0, 3.78, 1, horizontal=True)[0]
    via(cell, RD_X + 0.5, dy, "m1", "m2")
    box(cell, "m2", RD_X + 0.3, dy, RD_X + 0.7, RD_Y + 0.5)
    via(cell, RD_X + 0.5, RD_Y + 0.5, "m1", "m2")
    via(cell, RD_X + 0.5, OUT_Y, "m2", "m3")
    box(cell, "m3", RD_X + 0.24, OUT_Y - 0.25, STAGE_WIDTH, OUT_Y + 0.25)
    label(cell, "m3", (RD_X + 0.24 + STAGE_WIDTH) / 2, OUT_Y, "out")
    vdda_x = rd_vdda[0]
    via(cell, vdda_x, RD_Y + 0.5, "m1", "m2")
    box(cell, "m2", vdda_x - 0.2, RD_Y + 0.5, vdda_x + 0.2, STAGE_HEIGHT - RAIL / 2)
    via(cell, vdda_x, STAGE_HEIGHT - RAIL / 2, "m2", "m3")


def draw_degen(layout):
    cell = layout.create_cell("winlux_degen")
    draw_rails(cell)
    draw_input(cell)
    vias, exit_x = draw_array(cell)
    draw_switches(cell, vias)
    draw_stage(cell, exit_x)
    return cell


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
METAL_OF_LAYER = {67: "li", 68: "m1", 69: "m2", 70: "m3", 71: "m4"}


def cell_ports(layout, cell):
    """Port labels of a cell: name to (metal, x, y)."""
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_OF_LAYER:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.dtrans() * db.DPoint(shape.dtext.x, shape.dtext.y)
                ports.setdefault(shape.text_string, (METAL_OF_LAYER[info.layer], point.x, point.y))
            shapes.next()
    return ports


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def edge_pin(cell, layer, x, y, name):
    """Core pin on the bottom edge: a stub from y up to the wire."""
    half = 0.15 if layer == "m2" else 0.2
    box(cell, layer, x - half, 0.0, x + half, y + half)
    label(cell, layer, x, 0.3, name)


def draw_core(layout):
    tia = draw_tia(layout)
    lpf = draw_lpf(layout)
    s2d = draw_s2d(layout)
    degen = draw_degen(layout)
    cell = layout.create_cell("winlux_core")
    tia_ports = cell_ports(layout, tia)
    lpf_ports = cell_ports(layout, lpf)
    s2d_ports = cell_ports(layout, s2d)
    degen_ports = cell_ports(layout, degen)
    stage = degen.dbbox()

    # placement
    row = 5.0
    tia_at = (1.5, row)
    degen_at = (33.0 - stage.left, row - stage.bottom)
    degen_right = degen_at[0] + stage.right
    degen_top = degen_at[1] + stage.top
    lpf_at = (degen_right + 5.0, row + 4.5)
    s2d_at = (lpf_at[0] + 39.0, row)
    width = s2d_at[0] + 32.0
    place(cell, tia, *tia_at)
    place(cell, degen, *degen_at)
    place(cell, lpf, *lpf_at)
    place(cell, s2d, *s2d_at)

    def at(ports, origin, name):
        layer, x, y = ports[name]
        return layer, snap(origin[0] + x), snap(origin[1] + y)

    # vss band
    # Rails join the band through 2 um fingers, which keeps every merged
    # piece of met1 under 3 um wide (met1.3b).
    box(cell, "m1", 0.0, 1.0, width, 3.8)
    label(cell, "m1", 0.5, 2.5, "vss")
    for x0, x1, rail in ((tia_at[0], tia_at[0] + 25.5, row + 0.5), (s2d_at[0], s2d_at[0] + 29.0, row + 0.5),
                         (lpf_at[0], lpf_at[0] + 31.0, lpf_at[1] + 0.3)):
        for k in range(int((x1 - x0 - 2.0) // 6.0) + 1):
            box(cell, "m1", x0 + k * 6.0, 3.5, x0 + k * 6.0 + 2.0, rail)
    # stage rail down to the band, clear of its bottom pins
    _, x, y = at(degen_ports, degen_at, "vss")
    pins = [at(degen_ports, degen_at, name)[1] for name in ("code0", "code1", "code2", "ib")]
    offsets = sorted((k * 0.5 for k in range(-20, 21)), key=abs)
    tap_x = next(x + o for o in offsets if all(abs(x + o - px) > 1.2 for px in pins))
    wire(cell, "m3", [(tap_x, y), (tap_x, 2.5)], 0.5)
    via(cell, tap_x, 2.5, "m1", "m3", pad=0.5)

    # supply bands: vfe over the TIA, vdda over the rest
    band = max(degen_top, tia_at[1] + 40.0, lpf_at[1] + lpf.dbbox().top) + 3.5
    split = tia_at[0] + 26.0
    box(cell, "m3", 0.0, band, split, band + 3.0)
    label(cell, "m3", 0.5, band + 1.5, "vfe")
    box(cell, "m3", split + 2.0, band, width, band + 3.0)
    label(cell, "m3", width - 0.5, band + 1.5, "vdda")
    _, x, y = at(tia_ports, tia_at, "vdda")
    box(cell, "m3", x - 2.0, y - 0.3, x + 2.0, band + 0.5)
    _, x, y = at(lpf_ports, lpf_at, "vdda")
    box(cell, "m3", x - 2.0, y - 0.3, x + 2.0, band + 0.5)
    _, x, y = at(s2d_ports, s2d_at, "vdda")
    via(cell, x + 4.0, y, "m1", "m3", pad=(4.0, 1.0))
    box(cell, "m3", x + 2.0, y - 0.5, x + 6.0, band + 0.5)
    _, x, y = at(degen_ports, degen_at, "vdda")
    wire(cell, "m3", [(x, y), (x, band + 1.5)], 0.5)

    # pd, fb, ib_tia
    layer, x, y = at(tia_ports, tia_at, "in")
    edge_pin(cell, layer, x, y, "pd")
    layer, x, y = at(tia_ports, tia_at, "fb")
    edge_pin(cell, layer, x, y, "fb")
    layer, x, y = at(tia_ports, tia_at, "ib")
    wire(cell, layer, [(x, y), (0.5, y)], 0.3)
    edge_pin(cell, layer, 0.5, y, "ib_tia")

    # tiaout: TIA to the stage input, pin beside fb
    _, x, y = at(tia_ports, tia_at, "out")
    _, xin, yin = at(degen_ports, degen_at, "in")
    jog = degen_at[0] + stage.left - 3.0
    wire(cell, "m3", [(x, y), (jog, y), (jog, yin), (xin, yin)], 0.4)
    via(cell, jog - 1.5, y, "m2", "m3", pad=0.5)
    edge_pin(cell, "m2", jog - 1.5, y, "tiaout")

    # stage bias and code
    for name, port_name in (("code0", "code0"), ("code1", "code1"), ("code2", "code2"), ("ib_degen", "ib")):
        layer, x, y = at(degen_ports, degen_at, port_name)
        edge_pin(cell, layer, x, y, name)

    # dgout: stage output to the low-pass and the s2d input
    _, xo, yo = at(degen_ports, degen_at, "out")
    lane = degen_right + 1.0
    wire(cell, "m3", [(xo, yo), (lane, yo)], 0.4)
    _, xp, yp = at(s2d_ports, s2d_at, "inp")
    _, xl, yl = at(lpf_ports, lpf_at, "in")
    channel = row + 1.5
    wire(cell, "m3", [(lane, yo), (lane, channel), (s2d_at[0] - 0.8, channel), (s2d_at[0] - 0.8, yp), (xp, yp)], 0.4)
    wire(cell, "m3", [(lane, yl), (lpf_at[0] - 2.0, yl)], 0.4)
    via(cell, lpf_at[0] - 2.0, yl, "m2", "m3", pad=0.5)
    wire(cell, "m2", [(lpf_at[0] - 2.0, yl), (xl, yl)], 0.3)

    # dgavg: low-pass output to the s2d reference input
    _, xa, ya = at(lpf_ports, lpf_at, "out")
    _, xm, ym = at(s2d_ports, s2d_at, "inm")
    wire(cell, "m2", [(xa, ya), (s2d_at[0] - 1.8, ya), (s2d_at[0] - 1.8, ym)], 0.3)
    via(cell, s2d_at[0] - 1.8, ym, "m2", "m3", pad=0.5)
    wire(cell, "m3", [(s2d_at[0] - 1.8, ym), (xm, ym)], 0.4)

    # rate lines: both strings joined below the band, pins on the top edge
    for k, name in enumerate(("slow1", "slow2", "slow3")):
        track = degen_top + 0.8 + 0.8 * k
        _, xd, yd = at(degen_ports, degen_at, name)
        _, xf, yf = at(lpf_ports, lpf_at, name)
        wire(cell, "m2", [(xd, yd), (xd, band + 3.0)], 0.4)
        wire(cell, "m2", [(xf, yf), (xf, track)], 0.4)
        wire(cell, "m1", [(xd, track), (xf, track)], 0.3)
        via(cell, xd, track, "m1", "m2", pad=0.4)
        via(cell, xf, track, "m1", "m2", pad=0.4)
        label(cell, "m2", xd, band + 2.7, name)

    # s2d bias and outputs
    layer, x, y = at(s2d_ports, s2d_at, "ib")
    wire(cell, layer, [(x, y), (s2d_at[0] - 2.6, y)], 0.3)
    edge_pin(cell, layer, s2d_at[0] - 2.6, y, "ib_s2d")
    for name in ("outp", "outn"):
        _, x, y = at(s2d_ports, s2d_at, name)
        wire(cell, "m3", [(x, y), (width, y)], 0.4)
        label(cell, "m3", width - 0.3, y, name)
    return cell


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
BLOCKS = {"winlux_tia": draw_tia, "winlux_degen": draw_degen, "winlux_lpf": draw_lpf, "winlux_s2d": draw_s2d}


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: winlux_core.py OUT.gds [--block NAME]")
    output = argv[1]
    layout = db.Layout()
    layout.dbu = 0.001
    if "--block" in argv:
        name = argv[argv.index("--block") + 1]
        BLOCKS[name](layout)
    else:
        draw_core(layout)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)


if __name__ == "__main__":
    main(sys.argv)
