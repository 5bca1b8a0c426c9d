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
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {"m1": "mcon", "m2": "via", "m3": "via2", "m4": "via3"}

# cut size, spacing, lower and upper enclosure
CUT_RULES = {
    "mcon": (0.17, 0.19, 0.00,  0.06),
    "via":  (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09,  0.065),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(index).insert(box)

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a box with an array of cuts, centred."""
        size, space, _, _ = CUT_RULES[cut]
        pitch = size + space
        nx = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
        ny = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# ---------------------------------------------------------------------------
# Via stack
# ---------------------------------------------------------------------------
def via_stack(d, x0, y0, x1, y1, bottom, top):
    """Metal pads on every level from bottom to top, cuts filling the box."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low, high + 1):
        d.box(METALS[level], x0, y0, x1, y1)
    for level in range(low + 1, high + 1):
        cut = CUTS[METALS[level]]
        margin = max(CUT_RULES[cut][2], CUT_RULES[cut][3])
        d.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def via_at(d, x, y, bottom, top, nx=1, ny=1):
    """Smallest legal stack around (x, y) holding nx by ny cuts on each level."""
    half_x = 0.0
    half_y = 0.0
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low + 1, high + 1):
        size, space, _, _ = CUT_RULES[CUTS[METALS[level]]]
        margin = 0.09
        half_x = max(half_x, (nx * size + (nx - 1) * space) / 2 + margin)
        half_y = max(half_y, (ny * size + (ny - 1) * space) / 2 + margin)
    if high >= METALS.index("m3"):
        half_x = max(half_x, 0.25)
        half_y = max(half_y, 0.25)
    via_stack(d, x - half_x, y - half_y, x + half_x, y + half_y, bottom, top)
    return half_x, half_y


# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------
# Gates run vertically, source and drain strips between them. Sources are
# the even strips, gathered on a met1 bar below the diffusion, drains the odd
# ones, gathered on a met2 bar across the middle. The gate bar lies above,
# the body tap row below the source bar.
GATE_SPACE = 0.06
CONTACT    = 0.17
TAP_HEIGHT = 0.41


def mosfet(d, x, y, kind, width, length, fingers, source_to_tap=True, tap=True, mirror=False, split=None):
    """Draw a MOSFET with its lower left diffusion corner at (x, y).

    split gives a net index (0 or 1) for each drain strip of two devices
    sharing one diffusion; net 0 gets the lower drain bar, net 1 the upper.
    """
    finger = snap(width / fingers)
    pitch = snap(length + 2 * GATE_SPACE + CONTACT)
    end = snap(GATE_SPACE + CONTACT + 0.06)
    diff_width = snap(2 * end + fingers * length + (fingers - 1) * (pitch - length))
    base = y

    def yy(value):
        return 2 * base - value if mirror else value

    def box(layer, x0, y0, x1, y1):
        d.box(layer, x0, yy(y0), x1, yy(y1))

    bottom = y
    top = snap(y + finger)
    m = SimpleNamespace()
    m.x0, m.x1 = x, snap(x + diff_width)
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    box("diff", x, bottom, m.x1, top)
    box(implant, x - 0.125, bottom - 0.125, m.x1 + 0.125, top + 0.125)

    # gates
    gate_x = [snap(x + end + i * pitch) for i in range(fingers)]
    # poly contacts stay 0.235 from the diffusion, which p+ needs
    bar_bottom, bar_top = snap(top + 0.10), snap(top + 0.50)
    for gx in gate_x:
        box("poly", gx, bottom - 0.13, gx + length, bar_top)
    centers = [snap(gx + length / 2) for gx in gate_x]
    box("poly", min(gate_x[0], centers[0] - 0.135), bar_bottom, max(gate_x[-1] + length, centers[-1] + 0.135), bar_top)
    for cx in centers:
        box("licon", cx - 0.085, top + 0.24, cx + 0.085, top + 0.41)
        box("mcon", cx - 0.085, top + 0.24, cx + 0.085, top + 0.41)
    box("npc", centers[0] - 0.185, top + 0.14, centers[-1] + 0.185, top + 0.51)
    box("li", centers[0] - 0.165, top + 0.24, centers[-1] + 0.165, top + 0.41)
    box("m1", centers[0] - 0.145, top + 0.165, centers[-1] + 0.145, top + 0.485)
    m.gate_y = yy(snap(top + 0.325))
    m.gate_x = (snap(centers[0] - 0.145), snap(centers[-1] + 0.145))

    # source and drain strips
    strips = [snap(x + end - GATE_SPACE - CONTACT / 2 + i * pitch) for i in range(fingers + 1)]
    count = max(1, int(math.floor((finger - 0.16 - CONTACT) / 0.34 + 1e-6)) + 1)
    first = (bottom + top) / 2 - ((count - 1) * 0.34 + CONTACT) / 2
    mcount = max(1, int(math.floor((finger - 0.2 - CONTACT) / 0.36 + 1e-6)) + 1)
    mfirst = (bottom + top) / 2 - ((mcount - 1) * 0.36 + CONTACT) / 2
    middle = snap((bottom + top) / 2)
    for index, sx in enumerate(strips):
        for j in range(count):
            box("licon", sx - 0.085, first + j * 0.34, sx + 0.085, first + j * 0.34 + CONTACT)
        box("li", sx - 0.085, min(bottom, first - 0.08), sx + 0.085, max(top, first + (count - 1) * 0.34 + CONTACT + 0.08))
        for j in range(mcount):
            box("mcon", sx - 0.085, mfirst + j * 0.36, sx + 0.085, mfirst + j * 0.36 + CONTACT)
        upper = max(top - 0.04, middle + 0.16)
        lower = min(bottom + 0.04, middle - 0.16)
        if index % 2 == 0:
            box("m1", sx - 0.13, bottom - 0.44, sx + 0.13, upper)
        else:
            box("m1", sx - 0.13, lower, sx + 0.13, upper)
            net = split[index // 2] if split else 0
            vy = middle + (0.3 * (2 * net - 1) if split else 0)
            box("via", sx - 0.075, vy - 0.075, sx + 0.075, vy + 0.075)
    drains = strips[1::2]
    box("m1", strips[0] - 0.13, bottom - 0.44, strips[-1] + 0.13, bottom - 0.14)
    if split:
        m.drain_y = [yy(snap(middle - 0.3)), yy(snap(middle + 0.3))]
        for vy in (middle - 0.3, middle + 0.3):
            box("m2", drains[0] - 0.13, vy - 0.16, drains[-1] + 0.13, vy + 0.16)
    else:
        m.drain_y = yy(middle)
        box("m2", drains[0] - 0.13, middle - 0.16, drains[-1] + 0.13, middle + 0.16)
    m.source_y = yy(snap(bottom - 0.29))
    m.bottom, m.top = (yy(top), yy(bottom)) if mirror else (bottom, top)
    m.drains = drains
    m.sources = strips[0::2]
    m.strips = strips

    # body tap
    m.tap_y = None
    if tap:
        t1 = snap(bottom - 0.545)
        t0 = snap(t1 - TAP_HEIGHT)
        box("tap", x, t0, m.x1, t1)
        box(tap_implant, x - 0.125, t0 - 0.125, m.x1 + 0.125, t1 + 0.125)
        n = max(1, int(math.floor((diff_width - 0.12 - CONTACT) / 0.36 + 1e-6)) + 1)
        start = x + diff_width / 2 - ((n - 1) * 0.36 + CONTACT) / 2
        for j in range(n):
            cx = start + j * 0.36
            box("licon", cx, t0 + 0.12, cx + CONTACT, t0 + 0.29)
            box("mcon", cx, t0 + 0.12, cx + CONTACT, t0 + 0.29)
        box("li", start - 0.08, t0 + 0.12, start + (n - 1) * 0.36 + CONTACT + 0.08, t0 + 0.29)
        box("m1", x, t0 + 0.09, m.x1, t0 + 0.32)
        if source_to_tap:
            box("m1", strips[0] - 0.13, t0 + 0.09, strips[-1] + 0.13, bottom - 0.14)
        m.tap_y = yy(snap(t0 + 0.205))
        if kind == "p":
            box("nwell", x - 0.18, t0 - 0.18, m.x1 + 0.18, top + 0.18)
    elif kind == "p":
        box("nwell", x - 0.18, bottom - 0.18, m.x1 + 0.18, top + 0.18)
    return m


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------
# res_high_po segments stand vertically, joined head to head by li. The
# body (polyres marker) is exactly l, which is what Magic reports after its
# l+0.16 correction.
HEAD = 2.08


def resistor(d, x, y, width, length, segments, gap=0.6):
    """Series segments of one res_high_po, left to right, from (x, y)."""
    seg = snap(length / segments)
    pitch = snap(width + gap)
    r = SimpleNamespace()
    r.heads = []
    columns = max(1, int(math.floor((width - 0.16 - 0.19) / 0.36 + 1e-6)) + 1)
    for i in range(segments):
        sx = snap(x + i * pitch)
        cx = sx + width / 2
        y0, y1 = snap(y), snap(y + seg)
        d.box("poly", sx, y0 - HEAD, sx + width, y1 + HEAD)
        d.box("polyres", sx, y0, sx + width, y1)
        for lo, hi in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
            span = columns * 0.19 + (columns - 1) * 0.17
            for k in range(columns):
                lx = cx - span / 2 + k * 0.36
                d.box("licon", lx, lo, lx + 0.19, hi)
            d.box("li", sx, lo - 0.08, sx + width, hi + 0.08)
        r.heads.append(((cx, y0 - 1.0), (cx, y1 + 1.0)))

    # joints and terminals
    for i in range(segments - 1):
        lower = i % 2 == 1
        ya, yb = (y - 2.08, y - 0.08) if lower else (y + seg + 0.08, y + seg + 2.08)
        d.box("li", x + i * pitch, ya, x + (i + 1) * pitch + width, yb)
    ends = [(x + width / 2, "bottom")]
    last = x + (segments - 1) * pitch + width / 2
    ends.append((last, "top" if segments % 2 == 1 else "bottom"))
    r.terminals = []
    for cx, side in ends:
        lo, hi = (y - 2.0, y) if side == "bottom" else (y + seg, y + seg + 2.0)
        half = max(0.145, width / 2 - 0.03) if columns > 1 else 0.145
        d.box("m1", cx - half, lo + 0.03, cx + half, hi - 0.03)
        span = columns * 0.19 + (columns - 1) * 0.17
        for k in range(columns):
            mx = cx - span / 2 + k * 0.36 + 0.01
            for j in range(5):
                d.box("mcon", mx, lo + 0.1 + j * 0.36, mx + 0.17, lo + 0.27 + j * 0.36)
        r.terminals.append((snap(cx), snap((lo + hi) / 2)))

    # implants over the whole array
    x1 = x + (segments - 1) * pitch + width
    grow_x = max(0.2, (1.27 - (x1 - x)) / 2)
    d.box("rpm", x - grow_x, y - HEAD - 0.2, x1 + grow_x, y + seg + HEAD + 0.2)
    d.box("psdm", x - grow_x, y - HEAD - 0.2, x1 + grow_x, y + seg + HEAD + 0.2)
    d.box("npc", x - 0.095, y - HEAD - 0.095, x1 + 0.095, y + seg + HEAD + 0.095)
    r.x1 = snap(x1)
    r.top = snap(y + seg + HEAD)
    r.bottom = snap(y - HEAD)
    return r


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------
def mim(d, x, y, width, length):
    """cap_mim_m3_1: capm and met4 top plate, met3 bottom plate 0.14 larger."""
    d.box("capm", x, y, x + width, y + length)
    d.box("m3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    d.box("m4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    d.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)


# ---------------------------------------------------------------------------
# Substrate tap
# ---------------------------------------------------------------------------
def tap_strip(d, x0, x1, y):
    """p+ tap row 0.41 high from (x0, y), with li and met1 on top."""
    d.box("tap", x0, y, x1, y + TAP_HEIGHT)
    d.box("psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_HEIGHT + 0.125)
    n = max(1, int(math.floor((x1 - x0 - 0.12 - CONTACT) / 0.36 + 1e-6)) + 1)
    start = (x0 + x1) / 2 - ((n - 1) * 0.36 + CONTACT) / 2
    for j in range(n):
        cx = start + j * 0.36
        d.box("licon", cx, y + 0.12, cx + CONTACT, y + 0.29)
        d.box("mcon", cx, y + 0.12, cx + CONTACT, y + 0.29)
    d.box("li", start - 0.08, y + 0.12, start + (n - 1) * 0.36 + CONTACT + 0.08, y + 0.29)
    d.box("m1", x0, y + 0.09, x1, y + 0.32)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
def path(d, layer, points, width):
    """Manhattan wire through the points."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-6:
            d.hwire(layer, xa, xb, ya, width)
        else:
            d.vwire(layer, xa, ya, yb, width)


def port(d, layer, x, y, name, size=0.5):
    d.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    d.label(layer, x, y, name)


def new_cell(layout, name):
    cell = layout.create_cell(name)
    return cell, Drawing(layout, cell)


# ---------------------------------------------------------------------------
# TIA
# ---------------------------------------------------------------------------
def draw_tia(layout):
    cell, d = new_cell(layout, "winlux_tia")
    row = 1.635
    mib = mosfet(d, 2.0, row, "n", 2, 1, 2)
    mmir = mosfet(d, 5.67, row, "n", 2, 1, 2)
    mcore = mosfet(d, 10.04, row, "n", 12, 0.25, 6)
    prow = 10.0
    mpd = mosfet(d, 5.67, prow, "p", 0.5, 0.5, 1, mirror=True)
    mload = mosfet(d, 10.04, prow, "p", 4, 0.5, 2, mirror=True)
    d.box("nwell", mpd.x0 - 0.18, prow - 2.18, mload.x1 + 0.18, prow + 1.135)
    rf = resistor(d, 15.5, 4.0, 1.0, 35.68, 4)
    rl = resistor(d, 22.6, 4.0, 1.0, 8.07, 1)
    rflt = resistor(d, 1.0, 14.5, 0.35, 99.5, 10)
    cap_x, cap_y = 0.5, 15.5
    mim(d, cap_x, cap_y, 22.2, 22.2)
    width = 25.5

    # vss rail
    d.box("m1", 0.0, 0.0, width, 0.9)
    port(d, "m1", 1.0, 0.45, "vss")

    # ib: diode and mirror gate
    d.hwire("m1", mib.gate_x[1], mmir.gate_x[0], mib.gate_y, 0.32)
    path(d, "m2", [(mib.drains[0], mib.drain_y), (mib.drains[0], mib.gate_y)], 0.3)
    via_at(d, mib.drains[0], mib.gate_y, "m1", "m2")
    d.hwire("m1", 0.3, mib.gate_x[0], mib.gate_y, 0.32)
    via_at(d, 0.45, mib.gate_y, "m1", "m2")
    port(d, "m2", 0.45, mib.gate_y, "ib")

    # pbias: mirror drain, PMOS diode, filter resistor
    pb_x = mpd.drains[0]
    d.hwire("m1", mpd.gate_x[0], pb_x + 0.16, mpd.gate_y, 0.32)
    via_at(d, pb_x, mpd.gate_y, "m1", "m2")
    path(d, "m2", [(pb_x, mpd.drain_y), (pb_x, mpd.gate_y)], 0.3)
    path(d, "m2", [(mmir.drains[0], mmir.drain_y), (mmir.drains[0], mpd.gate_y), (pb_x, mpd.gate_y)], 0.3)
    t0 = rflt.terminals[0]
    via_at(d, t0[0], t0[1], "m1", "m2")
    path(d, "m2", [t0, (t0[0], mpd.gate_y), (pb_x, mpd.gate_y)], 0.3)

    # pgate: filter resistor, load gate, MIM top plate
    t1 = rflt.terminals[1]
    via_at(d, t1[0], t1[1], "m1", "m2")
    gate_end = mload.gate_x[1] + 0.5
    d.hwire("m1", mload.gate_x[1], gate_end, mload.gate_y, 0.32)
    via_at(d, gate_end - 0.1, mload.gate_y, "m1", "m2")
    island = (cap_x + 22.2 + 1.9, cap_y + 1.0)
    path(d, "m2", [(gate_end - 0.1, mload.gate_y), (island[0], mload.gate_y), island], 0.3)
    path(d, "m2", [t1, (island[0], t1[1])], 0.3)
    d.box("m4", cap_x + 22.0, island[1] - 0.4, island[0] + 0.4, island[1] + 0.4)
    via_at(d, island[0], island[1], "m2", "m4")

    # out: core drain, load drain, RL
    out_x = mload.drains[0]
    path(d, "m2", [(out_x, mcore.drain_y), (out_x, mload.drain_y)], 0.3)
    out_y = mcore.drain_y
    via_at(d, mcore.drains[-1], out_y, "m2", "m3")
    rl_bottom = rl.terminals[0]
    via_at(d, rl_bottom[0], out_y, "m1", "m3")
    path(d, "m3", [(mcore.drains[-1], out_y), (width, out_y)], 0.4)
    port(d, "m3", width - 0.3, out_y, "out")

    # in: core gate and RF
    rf_in = rf.terminals[0]
    d.hwire("m1", mcore.gate_x[1], rf_in[0], mcore.gate_y, 0.32)
    via_at(d, 14.3, mcore.gate_y, "m1", "m2")
    path(d, "m2", [(14.3, mcore.gate_y), (14.3, 0.0)], 0.3)
    port(d, "m2", 14.3, 0.25, "in")

    # fb
    rf_fb = rf.terminals[1]
    via_at(d, rf_fb[0], rf_fb[1], "m1", "m2")
    path(d, "m2", [rf_fb, (rf_fb[0], 0.0)], 0.3)
    port(d, "m2", rf_fb[0], 0.25, "fb")

    # vdda: PMOS taps, RL top, MIM bottom plate
    tap_y = mload.tap_y
    d.box("m1", 3.0, tap_y - 0.115, rl.terminals[1][0] + 0.3, tap_y + 0.4)
    path(d, "m1", [(rl.terminals[1][0], tap_y), rl.terminals[1]], 0.5)
    d.box("m3", 3.0, tap_y - 0.115, 4.5, cap_y)
    via_stack(d, 3.0, tap_y - 0.115, 4.5, tap_y + 0.4, "m1", "m3")
    d.box("m3", cap_x - 0.14, cap_y + 22.2, cap_x + 22.34, cap_y + 23.2)
    port(d, "m3", 12.0, cap_y + 22.8, "vdda")
    return cell


# ---------------------------------------------------------------------------
# Low-pass reference
# ---------------------------------------------------------------------------
def draw_lpf(layout):
    cell, d = new_cell(layout, "winlux_lpf")
    res = resistor(d, 1.0, 3.5, 0.35, 1000, 32)
    cap_x, cap_y = 0.3, 3.0
    mim(d, cap_x, cap_y, 31.47, 31.47)
    width = 34.6

    # vss tap
    tap_strip(d, 1.0, 30.0, 0.2)
    d.box("m1", 0.0, 0.0, 31.0, 0.52)
    port(d, "m1", 0.5, 0.3, "vss")

    # in
    t_in = res.terminals[0]
    via_at(d, t_in[0], t_in[1], "m1", "m2")
    path(d, "m2", [t_in, (0.0, t_in[1])], 0.3)
    port(d, "m2", 0.25, t_in[1], "in")

    # out: resistor end and MIM top plate
    t_out = res.terminals[1]
    island = (cap_x + 31.47 + 1.9, cap_y + 1.0)
    via_at(d, t_out[0], t_out[1], "m1", "m2")
    path(d, "m2", [t_out, (width, t_out[1])], 0.3)
    path(d, "m2", [(island[0], t_out[1]), island], 0.3)
    d.box("m4", cap_x + 31.2, island[1] - 0.4, island[0] + 0.4, island[1] + 0.4)
    via_at(d, island[0], island[1], "m2", "m4")
    port(d, "m2", width - 0.25, t_out[1], "out")

    # vdda on the bottom plate
    d.box("m3", cap_x - 0.14, cap_y + 31.47, cap_x + 31.61, cap_y + 32.47)
    port(d, "m3", 15.0, cap_y + 32.1, "vdda")
    return cell


# ---------------------------------------------------------------------------
# Single-to-differential amplifier
# ---------------------------------------------------------------------------
def draw_s2d(layout):
    cell, d = new_cell(layout, "winlux_s2d")
    row = 1.635
    mib = mosfet(d, 1.0, row, "n", 1, 2, 1)

    # tails share one diffusion, drains A B B A (sp sn sn sp)
    tail = mosfet(d, 5.0, row, "n", 20, 2, 8, split=[0, 1, 1, 0])
    sp_y, sn_y = tail.drain_y

    # input pair in four units, A B B A
    prow = 6.2
    units = []
    for i, name in enumerate("ABBA"):
        units.append((name, mosfet(d, 6.0 + i * 3.37, prow, "n", 8, 0.25, 2, source_to_tap=False)))
    width = 29.0

    # vss: rail, pair taps, left strap
    d.box("m1", 0.0, 0.0, width, 0.9)
    tap_y = units[0][1].tap_y
    d.box("m1", 0.0, tap_y - 0.115, units[-1][1].x1, tap_y + 0.115)
    d.box("m1", 0.0, 0.0, 0.5, tap_y + 0.115)
    port(d, "m1", 2.0, 0.45, "vss")

    # ib: diode to tail gates
    drain_x = mib.drains[0]
    d.hwire("m1", mib.gate_x[0], drain_x + 0.2, mib.gate_y, 0.32)
    d.hwire("m1", drain_x - 0.2, tail.gate_x[0], tail.gate_y, 0.32)
    via_at(d, drain_x, mib.gate_y, "m1", "m2")
    via_at(d, drain_x, tail.gate_y, "m1", "m2")
    path(d, "m2", [(drain_x, mib.drain_y), (drain_x, tail.gate_y)], 0.3)
    gate_center = (mib.gate_x[0] + mib.gate_x[1]) / 2
    via_at(d, gate_center, mib.gate_y, "m1", "m2")
    path(d, "m2", [(gate_center, mib.gate_y), (0.0, mib.gate_y)], 0.3)
    port(d, "m2", 0.25, mib.gate_y, "ib")

    # tail drains to pair sources on met3
    for name, unit in units:
        pad_x = unit.x1 + 0.45
        d.box("m1", unit.sources[-1], unit.source_y - 0.15, pad_x + 0.25, unit.source_y + 0.15)
        pad_y = unit.source_y + 0.1
        via_at(d, pad_x, pad_y, "m1", "m3")
        bar_y = sp_y if name == "A" else sn_y
        via_at(d, pad_x, bar_y, "m2", "m3")
        path(d, "m3", [(pad_x, bar_y), (pad_x, pad_y)], 0.4)

    # tracks above the pair
    tracks = {"inp": prow + 5.2, "inm": prow + 6.2, "outn": prow + 7.2, "outp": prow + 8.2}
    for net, ty in tracks.items():
        d.hwire("m3", 0.3 if net.startswith("in") else 5.0, width - 0.3 if net.startswith("out") else 22.0, ty, 0.4)
    for name, unit in units:
        gate_net, drain_net = ("inp", "outn") if name == "A" else ("inm", "outp")
        gx = unit.x0 - 0.45
        d.hwire("m1", gx - 0.16, unit.gate_x[0], unit.gate_y, 0.32)
        via_at(d, gx, unit.gate_y, "m1", "m2")
        path(d, "m2", [(gx, unit.gate_y), (gx, tracks[gate_net])], 0.3)
        via_at(d, gx, tracks[gate_net], "m2", "m3")
        dx = unit.drains[0]
        path(d, "m2", [(dx, unit.drain_y), (dx, tracks[drain_net])], 0.3)
        via_at(d, dx, tracks[drain_net], "m2", "m3")
    port(d, "m3", 0.55, tracks["inp"], "inp")
    port(d, "m3", 0.55, tracks["inm"], "inm")
    port(d, "m3", width - 0.55, tracks["outp"], "outp")
    port(d, "m3", width - 0.55, tracks["outn"], "outn")

    # RDEG between sp and sn
    rdeg = resistor(d, 25.5, 4.2, 1.0, 5.01, 1)
    r_sp, r_sn = rdeg.terminals
    d.hwire("m2", tail.drains[-1], r_sp[0], sp_y, 0.32)
    via_at(d, r_sp[0], sp_y, "m1", "m2")
    path(d, "m2", [(tail.drains[-1], sn_y), (27.5, sn_y), (27.5, r_sn[1]), (r_sn[0], r_sn[1])], 0.32)
    via_at(d, r_sn[0], r_sn[1], "m1", "m2")

    # matched loads
    loads = resistor(d, 12.0, 17.5, 1.0, 5.01, 1), resistor(d, 14.6, 17.5, 1.0, 5.01, 1)
    vdda_y = 26.0
    d.box("m1", 0.0, vdda_y - 0.5, width, vdda_y + 0.5)
    port(d, "m1", 2.0, vdda_y, "vdda")
    for load, net in zip(loads, ("outp", "outn")):
        bottom, top = load.terminals
        via_at(d, bottom[0], bottom[1], "m1", "m2")
        path(d, "m2", [bottom, (bottom[0], tracks[net])], 0.3)
        via_at(d, bottom[0], tracks[net], "m2", "m3")
        path(d, "m1", [top, (top[0], vdda_y)], 0.5)
    return cell


# ---------------------------------------------------------------------------
# Degenerated stage
# ---------------------------------------------------------------------------
# The stage is drawn by layout/core_degen.py. Until that file is present a
# 120 um square is kept free and its ports are assumed on its edges.
DEGEN_FRAME = (0.0, 0.0, 120.0, 120.0)
DEGEN_PORTS = {
    "in":    ("m2", 0.0, 60.0),
    "out":   ("m2", 120.0, 60.0),
    "code0": ("m2", 20.0, 0.0),
    "code1": ("m2", 35.0, 0.0),
    "code2": ("m2", 50.0, 0.0),
    "ib":    ("m2", 80.0, 0.0),
    "vss":   ("m2", 100.0, 0.0),
    "vdda":  ("m2", 60.0, 120.0),
}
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


def degen_cell(layout):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    try:
        from core_degen import draw_degen
    except ImportError:
        return layout.create_cell("winlux_degen"), DEGEN_FRAME, DEGEN_PORTS
    cell = draw_degen(layout)
    box = cell.dbbox()
    return cell, (box.left, box.bottom, box.right, box.top), cell_ports(layout, cell)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(d, layer, x, y, name):
    """Core pin on the bottom edge: a stub from y up to the wire."""
    half = 0.15 if layer == "m2" else 0.2
    d.box(layer, x - half, 0.0, x + half, y + half)
    d.label(layer, x, 0.3, name)


def draw_core(layout):
    tia = draw_tia(layout)
    lpf = draw_lpf(layout)
    s2d = draw_s2d(layout)
    degen, frame, degen_ports = degen_cell(layout)
    top, d = new_cell(layout, "winlux_core")
    tia_ports = cell_ports(layout, tia)
    lpf_ports = cell_ports(layout, lpf)
    s2d_ports = cell_ports(layout, s2d)

    # placement
    row = 5.0
    tia_at = (1.5, row)
    degen_at = (33.0 - frame[0], row - frame[1])
    degen_right = degen_at[0] + frame[2]
    degen_top = degen_at[1] + frame[3]
    lpf_at = (degen_right + 5.0, row + 4.5)
    s2d_at = (lpf_at[0] + 39.0, row)
    width = s2d_at[0] + 32.0
    place(top, tia, *tia_at)
    place(top, degen, *degen_at)
    place(top, lpf, *lpf_at)
    place(top, s2d, *s2d_at)

    def at(ports, origin, name):
        layer, x, y = ports[name]
        return layer, snap(origin[0] + x), snap(origin[1] + y)

    # vss band
    # Rails join the band through 2 um fingers, which keeps every merged
    # piece of met1 under 3 um wide (met1.3b).
    d.box("m1", 0.0, 1.0, width, 3.8)
    d.label("m1", 0.5, 2.5, "vss")
    for x0, x1, rail in ((tia_at[0], tia_at[0] + 25.5, row + 0.5), (s2d_at[0], s2d_at[0] + 29.0, row + 0.5),
                         (lpf_at[0], lpf_at[0] + 31.0, lpf_at[1] + 0.3)):
        for k in range(int((x1 - x0 - 2.0) // 6.0) + 1):
            d.box("m1", x0 + k * 6.0, 3.5, x0 + k * 6.0 + 2.0, rail)
    # stage rail down to the band, clear of its bottom pins
    layer, x, y = at(degen_ports, degen_at, "vss")
    pins = [at(degen_ports, degen_at, name)[1] for name in ("code0", "code1", "code2", "ib")]
    offsets = sorted((k * 0.5 for k in range(-20, 21)), key=abs)
    tap_x = next(x + o for o in offsets if all(abs(x + o - px) > 1.2 for px in pins))
    d.vwire(layer, tap_x, y, 2.5, 0.5)
    via_at(d, tap_x, 2.5, "m1", layer)

    # supply bands: vfe over the TIA, vdda over the rest
    band = max(degen_top, tia_at[1] + 40.0, lpf_at[1] + 36.0) + 3.0
    split = tia_at[0] + 26.0
    d.box("m3", 0.0, band, split, band + 3.0)
    d.label("m3", 0.5, band + 1.5, "vfe")
    d.box("m3", split + 2.0, band, width, band + 3.0)
    d.label("m3", width - 0.5, band + 1.5, "vdda")
    _, x, y = at(tia_ports, tia_at, "vdda")
    d.box("m3", x - 2.0, y - 0.3, x + 2.0, band + 0.5)
    _, x, y = at(lpf_ports, lpf_at, "vdda")
    d.box("m3", x - 2.0, y - 0.3, x + 2.0, band + 0.5)
    _, x, y = at(s2d_ports, s2d_at, "vdda")
    via_stack(d, x + 2.0, y - 0.5, x + 6.0, y + 0.5, "m1", "m3")
    d.box("m3", x + 2.0, y - 0.5, x + 6.0, band + 0.5)
    layer, x, y = at(degen_ports, degen_at, "vdda")
    d.vwire(layer, x, y, band + 1.5, 0.5)
    if layer != "m3":
        via_at(d, x, band + 1.5, layer, "m3")

    # pd, fb, ib_tia
    layer, x, y = at(tia_ports, tia_at, "in")
    pin(d, layer, x, y, "pd")
    layer, x, y = at(tia_ports, tia_at, "fb")
    pin(d, layer, x, y, "fb")
    layer, x, y = at(tia_ports, tia_at, "ib")
    path(d, layer, [(x, y), (0.5, y)], 0.3)
    pin(d, layer, 0.5, y, "ib_tia")

    # tiaout: TIA to the stage input, pin beside fb
    _, x, y = at(tia_ports, tia_at, "out")
    layer, xin, yin = at(degen_ports, degen_at, "in")
    jog = degen_at[0] + frame[0] - 3.0
    path(d, "m3", [(x, y), (jog, y), (jog, yin), (jog + 1.0, yin)], 0.4)
    d.hwire(layer, jog, xin, yin, 0.3 if layer == "m2" else 0.4)
    if layer != "m3":
        via_at(d, jog, yin, layer, "m3")
    via_at(d, jog - 1.5, y, "m2", "m3")
    pin(d, "m2", jog - 1.5, y, "tiaout")

    # stage bias and code
    for name, port_name in (("code0", "code0"), ("code1", "code1"), ("code2", "code2"), ("ib_degen", "ib")):
        layer, x, y = at(degen_ports, degen_at, port_name)
        pin(d, layer, x, y, name)

    # dgout: stage output to the low-pass and the s2d input
    layer, xo, yo = at(degen_ports, degen_at, "out")
    lane = degen_right + 1.0
    d.hwire(layer, xo, lane, yo, 0.3 if layer == "m2" else 0.4)
    if layer != "m3":
        via_at(d, lane, yo, layer, "m3")
    _, xp, yp = at(s2d_ports, s2d_at, "inp")
    _, xl, yl = at(lpf_ports, lpf_at, "in")
    channel = row + 1.5
    path(d, "m3", [(lane, yo), (lane, channel), (s2d_at[0] - 0.8, channel), (s2d_at[0] - 0.8, yp), (xp, yp)], 0.4)
    path(d, "m3", [(lane, yl), (lpf_at[0] - 2.0, yl)], 0.4)
    via_at(d, lpf_at[0] - 2.0, yl, "m2", "m3")
    path(d, "m2", [(lpf_at[0] - 2.0, yl), (xl, yl)], 0.3)

    # dgavg: low-pass output to the s2d reference input
    _, xa, ya = at(lpf_ports, lpf_at, "out")
    _, xm, ym = at(s2d_ports, s2d_at, "inm")
    path(d, "m2", [(xa, ya), (s2d_at[0] - 1.8, ya), (s2d_at[0] - 1.8, ym)], 0.3)
    via_at(d, s2d_at[0] - 1.8, ym, "m2", "m3")
    path(d, "m3", [(s2d_at[0] - 1.8, ym), (xm, ym)], 0.4)

    # s2d bias and outputs
    layer, x, y = at(s2d_ports, s2d_at, "ib")
    path(d, layer, [(x, y), (s2d_at[0] - 2.6, y)], 0.3)
    pin(d, layer, s2d_at[0] - 2.6, y, "ib_s2d")
    for name in ("outp", "outn"):
        _, x, y = at(s2d_ports, s2d_at, name)
        d.hwire("m3", x, width, y, 0.4)
        d.label("m3", width - 0.3, y, name)
    return top


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
BLOCKS = {"winlux_tia": draw_tia, "winlux_lpf": draw_lpf, "winlux_s2d": draw_s2d}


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
