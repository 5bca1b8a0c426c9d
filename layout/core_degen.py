# ---------------------------------------------------------------------------
# core_degen.py    Degenerated gain stage and switched MIM array
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and cuts
# ---------------------------------------------------------------------------
LAYER = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "m2pin":   (69, 16),
    "m3pin":   (70, 16),
}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
CUT    = {"mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
PITCH  = {"mcon": 0.36, "via1": 0.32, "via2": 0.40, "via3": 0.40}
PAD    = {"li": 0.33, "m1": 0.37, "m2": 0.37, "m3": 0.52, "m4": 0.52}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
def rect(cell, name, x1, y1, x2, y2):
    layer = cell.layout().layer(*LAYER[name])
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer).insert(box)
    return box


def cut_array(cell, name, x1, y1, x2, y2, size, pitch):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            x = round(x0 + i * pitch, 3)
            y = round(y0 + j * pitch, 3)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, x, y, low, high, nx=1, ny=1):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels[:-1]:
        cut = CUTS[metal]
        size, pitch = CUT[cut], PITCH[cut]
        half_x = ((nx - 1) * pitch + size) / 2
        half_y = ((ny - 1) * pitch + size) / 2
        cut_array(cell, cut, x - half_x, y - half_y, x + half_x, y + half_y,
                  size, pitch)
    for metal in levels:
        pitch = PITCH[CUTS.get(metal, "via3")]
        span_x = (nx - 1) * pitch + PAD[metal]
        span_y = (ny - 1) * pitch + PAD[metal]
        rect(cell, metal, x - span_x / 2, y - span_y / 2,
             x + span_x / 2, y + span_y / 2)


def pin(cell, metal, name, x1, y1, x2, y2):
    purpose = metal + "pin"
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, purpose, x1, y1, x2, y2)
    layer = cell.layout().layer(*LAYER[purpose])
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layer).insert(text)

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
GATE_L  = 0.15
SD_IN   = 0.33
SD_END  = 0.31
HEAD    = 2.08


def nmos(cell, x0, y0, w, fingers, gate_side="left"):
    """Vertical fingers, with the source bar below and the gate and drain
    bars above."""
    pitch = GATE_L + SD_IN
    length = 2 * SD_END + fingers * GATE_L + (fingers - 1) * SD_IN
    rect(cell, "diff", x0, y0, x0 + length, y0 + w)
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125,
         y0 + w + 0.125)

    # Gate fingers and bar
    bar_y1, bar_y2 = y0 + w + 0.15, y0 + w + 0.48
    gates = [x0 + SD_END + i * pitch for i in range(fingers)]
    for gx in gates:
        rect(cell, "poly", gx, y0 - 0.13, gx + GATE_L, bar_y2)
    if gate_side == "left":
        pad_x = x0 - 0.435
        rect(cell, "poly", pad_x - 0.165, bar_y1, gates[-1] + GATE_L, bar_y2)
    else:
        pad_x = x0 + length + 0.435
        rect(cell, "poly", gates[0], bar_y1, pad_x + 0.165, bar_y2)
    pad_y = (bar_y1 + bar_y2) / 2
    bar_x1 = min(pad_x - 0.085, gates[0])
    bar_x2 = max(pad_x + 0.085, gates[-1] + GATE_L)
    cut_array(cell, "licon", bar_x1, pad_y - 0.085, bar_x2, pad_y + 0.085,
              0.17, 0.34)
    rect(cell, "li", bar_x1 - 0.08, pad_y - 0.085, bar_x2 + 0.08,
         pad_y + 0.085)
    rect(cell, "npc", bar_x1 - 0.1, pad_y - 0.185, bar_x2 + 0.1,
         pad_y + 0.185)
    rect(cell, "mcon", pad_x - 0.085, pad_y - 0.085, pad_x + 0.085,
         pad_y + 0.085)
    rect(cell, "m1", pad_x - 0.2, pad_y - 0.2, pad_x + 0.2, pad_y + 0.2)

    # Source and drain columns
    centres = [x0 + SD_END - 0.165]
    centres += [gx + GATE_L + SD_IN / 2 for gx in gates[:-1]]
    centres += [gates[-1] + GATE_L + 0.165]
    source_y1, source_y2 = y0 - 0.65, y0 - 0.25
    drain_y1, drain_y2 = y0 + w + 0.70, y0 + w + 1.10

    # Source metal takes the lower part of each column and drain metal the
    # upper part, so the two combs overlap only at mid-finger.
    reach = max(0.5 * w + 0.2, 0.4)
    for index, cx in enumerate(centres):
        cut_array(cell, "licon", cx - 0.085, y0 + 0.1, cx + 0.085,
                  y0 + w - 0.1, 0.17, 0.34)
        rect(cell, "li", cx - 0.085, y0 + 0.02, cx + 0.085, y0 + w - 0.02)
        if index % 2 == 0:
            cut_array(cell, "mcon", cx - 0.085, y0 + 0.1, cx + 0.085,
                      y0 + reach - 0.06, 0.17, 0.36)
            rect(cell, "m1", cx - 0.115, source_y1, cx + 0.115, y0 + reach)
        else:
            cut_array(cell, "mcon", cx - 0.085, y0 + w - reach + 0.06,
                      cx + 0.085, y0 + w - 0.1, 0.17, 0.36)
            rect(cell, "m1", cx - 0.115, y0 + w - reach, cx + 0.115, drain_y2)
    sources, drains = centres[0::2], centres[1::2]
    source = rect(cell, "m1", sources[0] - 0.115, source_y1,
                  sources[-1] + 0.115, source_y2)
    drain = rect(cell, "m1", drains[0] - 0.115, drain_y1,
                 drains[-1] + 0.115, drain_y2)
    return {"source": source, "drain": drain, "gate": (pad_x, pad_y)}


def ptap(cell, x1, y1, x2, y2):
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cut_array(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12,
              0.17, 0.34)
    rect(cell, "li", x1, y1, x2, y2)
    cut_array(cell, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12,
              0.17, 0.36)
    rect(cell, "m1", x1, y1, x2, y2)


def res_implants(cell, x1, y1, x2, y2, w):
    side = max(0.2, (1.27 - w) / 2)
    rect(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    rect(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(cell, "rpm", x1 - 0.2, y1 - side, x2 + 0.2, y2 + side)


def poly_res(cell, x, y, w, l, implants=True):
    """Horizontal res_high_po segment, returning its two li heads."""
    span = l + 2 * HEAD
    rect(cell, "poly", x, y, x + span, y + w)
    rect(cell, "polyres", x + HEAD, y, x + HEAD + l, y + w)
    if implants:
        res_implants(cell, x, y, x + span, y + w, w)
    slots = max(1, int((w - 0.16 + 0.35) / 0.54))
    for start in (x + 0.08, x + HEAD + l):
        for k in range(slots):
            if slots == 1:
                bottom = y + (w - 0.19) / 2
            else:
                space = (w - 0.16 - slots * 0.19) / (slots - 1)
                bottom = y + 0.08 + k * (0.19 + space)
            bottom = round(bottom, 3)
            rect(cell, "licon", start, bottom, start + 2.0, bottom + 0.19)
    return (rect(cell, "li", x, y, x + HEAD + 0.08, y + w),
            rect(cell, "li", x + HEAD + l - 0.08, y, x + span, y + w))


def head_contact(cell, head):
    cy = head.center().y
    cut_array(cell, "mcon", head.left + 0.1, cy - 0.085, head.right - 0.1,
              cy + 0.085, 0.17, 0.36)
    return rect(cell, "m1", head.left + 0.05, cy - 0.15, head.right - 0.05,
                cy + 0.15)


def mim(cell, x, y, w, l, margins=(0.14, 0.14, 0.14, 0.14), inset=0.325):
    """Unit at (x, y) with met3 margins (left, bottom, right, top)."""
    rect(cell, "capm", x, y, x + w, y + l)
    left, bottom, right, top = margins
    rect(cell, "m3", x - left, y - bottom, x + w + right, y + l + top)
    cut_array(cell, "via3", x + inset, y + inset, x + w - inset, y + l - inset,
              0.2, 0.4)
    return rect(cell, "m4", x + 0.195, y + 0.195, x + w - 0.195,
                y + l - 0.195)

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
# Met3 that is not a unit's own plate keeps 1.34 um from its capm (Magic
# capm.11), and neighbouring plates 1.2 um (capm.2b), so the units sit 2.15 um
# apart and every bottom-plate via lands on a 0.6 um tab.
WIDTH     = 72.5
HEIGHT    = 63.1
RAIL      = 1.6
TAP_Y     = (1.9, 2.31)
RAIL_TAPS = (5.0, 15.0, 25.0, 33.0, 40.0, 48.0, 60.0, 66.0, 70.0)

CC_X      = 2.6
CC_Y      = 28.5
CC_SIZE   = 31.47
IN_Y      = 44.2

RB_X      = 2.5
RB_Y      = 3.0
RB_PITCH  = 0.6
RB_COUNT  = 40
RB_L      = 25.1
RB_W      = 0.35

UNIT      = 4.85
UNIT_P    = 7.0
ARRAY_X   = 37.5
ARRAY_Y   = 8.5
RING      = 1.0
TAB       = 0.6
BUS2      = (6.8, 7.2)
BUS1      = (6.1, 6.5)
SW_Y      = 2.7

X_GATE    = 34.47
X_IB      = 35.9
GATE_Y    = 46.5
IB_Y      = 48.0
OUT_Y     = 50.0
AMP_Y     = 44.2
REP_X     = 48.0
AMP_X     = 50.9
VSS_X     = 65.2
VSS_Y     = 41.75
RS_X      = 58.5
RD_X      = 55.0
RD_Y      = 52.0
RREP_X    = 45.5
RREP_Y    = 55.825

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
# Blocks
# ---------------------------------------------------------------------------
def draw_rails(cell):
    pin(cell, "m3", "vss", 0, 0, WIDTH, RAIL)
    pin(cell, "m3", "vdda", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    ptap(cell, 1.0, TAP_Y[0], WIDTH - 1.0, TAP_Y[1])
    for x in RAIL_TAPS:
        rect(cell, "m1", x - 0.185, RAIL / 2, x + 0.185, TAP_Y[1])
        stack(cell, x, RAIL / 2, "m1", "m3")


def draw_input(cell):
    # Coupling capacitor, top plate on in
    mim(cell, CC_X, CC_Y, CC_SIZE, CC_SIZE, (0.14, 0.14, 0.8, 0.14), 0.4)
    rect(cell, "m4", 0, IN_Y - 0.6, CC_X + 0.3, IN_Y + 0.6)
    stack(cell, 0.5, IN_Y, "m3", "m4", nx=2, ny=2)
    pin(cell, "m3", "in", 0, IN_Y - 0.5, 1.0, IN_Y + 0.5)

    # Bias resistor in straight segments joined by li
    segments = [poly_res(cell, RB_X, RB_Y + k * RB_PITCH, RB_W, RB_L,
                         implants=False) for k in range(RB_COUNT)]
    for k in range(RB_COUNT - 1):
        end = k % 2
        lower, upper = segments[k][end], segments[k + 1][end]
        rect(cell, "li", lower.left, lower.bottom, upper.right, upper.top)

    # Implants once over the block, as per-segment ones leave sub-minimum gaps
    top = RB_Y + (RB_COUNT - 1) * RB_PITCH + RB_W
    res_implants(cell, RB_X, RB_Y, RB_X + RB_L + 2 * HEAD, top, RB_W)

    # ib end at the bottom, gate end at the top
    ib = head_contact(cell, segments[0][1])
    rect(cell, "m1", ib.left, ib.bottom, X_IB + 0.2, ib.top)
    stack(cell, X_IB, ib.center().y, "m1", "m2")
    rect(cell, "m2", X_IB - 0.2, 0, X_IB + 0.2, IB_Y)
    pin(cell, "m2", "ib", X_IB - 0.2, 0, X_IB + 0.2, 0.5)
    gate = head_contact(cell, segments[-1][1])
    rect(cell, "m1", gate.left, gate.bottom, X_GATE + 0.2, gate.top)
    rect(cell, "m1", X_GATE - 0.2, gate.bottom, X_GATE + 0.2, CC_Y + 0.2)
    stack(cell, X_GATE, CC_Y + 0.2, "m1", "m3")


def draw_array(cell):
    size = 4 * UNIT_P + UNIT

    # Dummy ring plate, down to vss on both sides
    outer = (ARRAY_X - RING, ARRAY_Y - RING, ARRAY_X + size + RING,
             ARRAY_Y + size + RING)
    inner = (ARRAY_X + UNIT + 0.14, ARRAY_Y + UNIT + 0.14,
             ARRAY_X + 4 * UNIT_P - 0.14, ARRAY_Y + 4 * UNIT_P - 0.14)
    rect(cell, "m3", outer[0], outer[1], outer[2], inner[1])
    rect(cell, "m3", outer[0], inner[3], outer[2], outer[3])
    rect(cell, "m3", outer[0], outer[1], inner[0], outer[3])
    rect(cell, "m3", inner[2], outer[1], outer[2], outer[3])
    rect(cell, "m3", outer[0], 0, outer[0] + 2.5, outer[1])
    rect(cell, "m3", outer[2] - 2.5, 0, outer[2], outer[1])

    # Dummies, both plates on vss
    for row in range(5):
        for col in range(5):
            if 0 < row < 4 and 0 < col < 4:
                continue
            x, y = unit_xy(row, col)
            rect(cell, "capm", x, y, x + UNIT, y + UNIT)
            cut_array(cell, "via3", x + 0.325, y + 0.325, x + UNIT - 0.325,
                      y + UNIT - 0.325, 0.2, 0.4)
            rect(cell, "m4", x + 0.195, y + 0.195, x + UNIT - 0.195,
                 y + UNIT - 0.195)
            cx, cy = x + UNIT / 2, y + UNIT / 2
            if row in (0, 4):
                edge = y if row == 0 else y + UNIT
                step = -1 if row == 0 else 1
                rect(cell, "m4", cx - 0.5, edge - 0.2 * step, cx + 0.5,
                     edge + 0.6 * step)
                cut_array(cell, "via3", cx - 0.4, edge + 0.3 * step,
                          cx + 0.4, edge + 0.5 * step, 0.2, 0.4)
            else:
                edge = x if col == 0 else x + UNIT
                step = -1 if col == 0 else 1
                rect(cell, "m4", edge - 0.2 * step, cy - 0.5,
                     edge + 0.6 * step, cy + 0.5)
                cut_array(cell, "via3", edge + 0.3 * step, cy - 0.4,
                          edge + 0.5 * step, cy + 0.4, 0.2, 0.4)

    # Active units and their bottom-plate vias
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
            rect(cell, "m3", x - 0.14, y1, x + UNIT + 0.14, y2)
        elif side == "bottom":
            vias[(row, col)] = (x + UNIT - 0.45, y - 0.4)
            cut_array(cell, "via2", x + UNIT - 0.75, y - 0.5, x + UNIT - 0.15,
                      y - 0.3, 0.2, 0.4)
        else:
            vx = x - 0.4 if side == "left" else x + UNIT + 0.4
            vias[(row, col)] = (vx, cy)
            cut_array(cell, "via2", vx - 0.1, cy - 0.3, vx + 0.1, cy + 0.3,
                      0.2, 0.4)

    # src mesh on the top plates, out through the ring beside column 2
    for row in (1, 2, 3):
        y = ARRAY_Y + row * UNIT_P + UNIT / 2
        rect(cell, "m4", ARRAY_X + UNIT_P + UNIT / 2, y - 0.25,
             ARRAY_X + 3 * UNIT_P + UNIT / 2, y + 0.25)
    x = ARRAY_X + 2 * UNIT_P + UNIT / 2
    rect(cell, "m4", x - 0.25, ARRAY_Y + UNIT_P + UNIT / 2, x + 0.25,
         ARRAY_Y + 3 * UNIT_P + UNIT / 2)
    exit_x = ARRAY_X + 2 * UNIT_P + UNIT + 1.075
    rect(cell, "m4", exit_x - 0.25, ARRAY_Y + 3 * UNIT_P + UNIT / 2 - 0.25,
         exit_x + 0.25, AMP_Y - 0.2)
    return vias, exit_x


def draw_switches(cell, vias):
    left2, right2 = vias[(1, 1)][0], vias[(1, 3)][0]
    left1, right1 = vias[(2, 1)][0], vias[(2, 3)][0]
    top2, top1 = vias[(3, 1)][1], vias[(2, 1)][1]
    bit0_x = ARRAY_X + 19.25

    # Plate wires down to the switch row
    for x in (left2, right2):
        rect(cell, "m2", x - 0.25, BUS2[0] - 0.05, x + 0.25, top2 + 0.4)
        stack(cell, x, sum(BUS2) / 2, "m1", "m2")
    for x in (left1, right1):
        rect(cell, "m2", x - 0.25, BUS1[0] - 0.05, x + 0.25, top1 + 0.4)
        stack(cell, x, sum(BUS1) / 2, "m1", "m2")
    rect(cell, "m1", left2 - 0.25, BUS2[0], right2 + 0.25, BUS2[1])
    rect(cell, "m1", left1 - 0.25, BUS1[0], right1 + 0.25, BUS1[1])
    x, y = vias[(2, 2)]
    rect(cell, "m2", x - 0.45, y - 0.25, bit0_x + 0.25, y + 0.25)
    rect(cell, "m2", bit0_x - 0.25, SW_Y + 2.6, bit0_x + 0.25, y + 0.25)

    # Switches, each scaled with its bit
    switches = (("code2", 4, ARRAY_X + 8.0, BUS2),
                ("code1", 2, ARRAY_X + 14.0, BUS1),
                ("code0", 1, bit0_x - 0.625, None))
    for name, fingers, x, bus in switches:
        device = nmos(cell, x, SW_Y, 2.0, fingers)
        drain = device["drain"]
        dx, dy = drain.center().x, drain.center().y
        stack(cell, dx, dy, "m1", "m2")
        if bus:
            rect(cell, "m2", dx - 0.2, dy, dx + 0.2, sum(bus) / 2)
            stack(cell, dx, sum(bus) / 2, "m1", "m2")
        gx, gy = device["gate"]
        stack(cell, gx, gy, "m1", "m2")
        rect(cell, "m2", gx - 0.2, 0, gx + 0.2, gy)
        pin(cell, "m2", name, gx - 0.2, 0, gx + 0.2, 0.5)


def draw_stage(cell, exit_x):
    # Replica, tap and amplifier
    rep = nmos(cell, REP_X, AMP_Y, 2.0, 1)
    tap_x = REP_X + 1.4
    ptap(cell, tap_x, AMP_Y, tap_x + 0.41, AMP_Y + 2.0)
    rect(cell, "m1", tap_x, VSS_Y - 0.25, tap_x + 0.41, AMP_Y)
    stack(cell, tap_x + 0.205, VSS_Y, "m1", "m3")
    amp = nmos(cell, AMP_X, AMP_Y, 2.0, 12, gate_side="right")

    # src and RS
    source = amp["source"]
    rs = poly_res(cell, RS_X, source.center().y - 0.5, 1.0, 3.47)
    rect(cell, "m1", source.left, source.bottom, rs[0].right - 0.1,
         source.top)
    head_contact(cell, rs[0])
    stack(cell, exit_x, source.center().y, "m1", "m4")
    rs_vss = head_contact(cell, rs[1])
    rect(cell, "m1", VSS_X - 0.2, VSS_Y - 0.25, VSS_X + 0.2, rs_vss.top)
    stack(cell, VSS_X, VSS_Y, "m1", "m3")

    # Gate from the coupling capacitor plate
    gx, gy = amp["gate"]
    stack(cell, gx, gy, "m1", "m3")
    rect(cell, "m3", CC_X + CC_SIZE, GATE_Y - 0.3, gx + 0.26, GATE_Y + 0.3)

    # Replica diode on ib
    rep_gx, rep_gy = rep["gate"]
    drain = rep["drain"]
    rect(cell, "m1", rep_gx - 0.2, rep_gy - 0.2, drain.right, drain.top)
    rect(cell, "m1", REP_X + 0.2, drain.bottom, REP_X + 0.6, IB_Y)
    stack(cell, REP_X + 0.4, IB_Y, "m1", "m3")
    rect(cell, "m3", X_IB - 0.26, IB_Y - 0.25, REP_X + 0.66, IB_Y + 0.25)
    stack(cell, X_IB, IB_Y, "m2", "m3")

    # Replica source resistor
    rep_source = rep["source"]
    wire_x, wire_y = REP_X - 1.0, rep_source.center().y
    rect(cell, "m1", wire_x - 0.2, rep_source.bottom, rep_source.right,
         rep_source.top)
    stack(cell, wire_x, wire_y, "m1", "m2")
    rrep = poly_res(cell, RREP_X, RREP_Y, 0.35, 17.12)
    head_contact(cell, rrep[0])
    head_contact(cell, rrep[1])
    rect(cell, "m2", wire_x - 0.2, wire_y, wire_x + 0.2, RREP_Y + 0.175)
    stack(cell, wire_x, RREP_Y + 0.175, "m1", "m2")
    vss_x = VSS_X + 0.1
    stack(cell, vss_x, RREP_Y + 0.175, "m1", "m2")
    rect(cell, "m2", vss_x - 0.2, wire_y, vss_x + 0.2, RREP_Y + 0.175)
    stack(cell, vss_x, wire_y, "m1", "m2")

    # Output, RD and vdda
    drain = amp["drain"]
    dy = drain.center().y
    rd = poly_res(cell, RD_X, RD_Y, 1.0, 3.78)
    head_contact(cell, rd[0])
    head_contact(cell, rd[1])
    stack(cell, RD_X + 0.5, dy, "m1", "m2")
    rect(cell, "m2", RD_X + 0.3, dy, RD_X + 0.7, RD_Y + 0.5)
    stack(cell, RD_X + 0.5, RD_Y + 0.5, "m1", "m2")
    stack(cell, RD_X + 0.5, OUT_Y, "m2", "m3")
    pin(cell, "m3", "out", RD_X + 0.24, OUT_Y - 0.25, WIDTH, OUT_Y + 0.25)
    vdda_x = rd[1].right - 1.04
    stack(cell, vdda_x, RD_Y + 0.5, "m1", "m2")
    rect(cell, "m2", vdda_x - 0.2, RD_Y + 0.5, vdda_x + 0.2,
         HEIGHT - RAIL / 2)
    stack(cell, vdda_x, HEIGHT - RAIL / 2, "m2", "m3")

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def draw_degen(layout):
    cell = layout.create_cell("winlux_degen")
    draw_rails(cell)
    draw_input(cell)
    vias, exit_x = draw_array(cell)
    draw_switches(cell, vias)
    draw_stage(cell, exit_x)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_degen(layout)
    layout.write(sys.argv[1])
