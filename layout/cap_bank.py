"""Draws the cell cap_bank (analog/cap_bank.spice) with gdstk: build/layout/cap_bank.gds.

Floorplan (x = 0 is the centre line, y grows up; um):
  * 31 unit rows, one unit cell a row, stacked along y in a common-centroid order: bit 0 in the
    middle row (15), then rows 15-k and 15+k for k = 1..15 carry bits 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4,
    so that every bit's centroid is the middle row (16, 8, 4, 2 and 1 units). Nested rather than
    interleaved: each bit is two bands of neighbouring rows, one below and one above the middle.
    An interleaved order (bits 4 3 4 2 4 3 4 1 ...) with its lines 0.21 um apart coupled
    neighbouring bits' nodes by up to 36 fF (the extracted steps strayed 1.30 of the mean step).
  * Each row: the p side's cap_cmim Cu on the left (x = -5.0), the n side's on the right (+5.0),
    the 3-finger switch on the centre line between them, and on each side one slot and the switch
    node's via stack. Everything of the p side of a row (switch node sa_k) is drawn once and turned
    180 degrees about the switch's centre to give the n side (sb_k); the MIMs, their plates and
    the node lines are mirrored about x = 0. The switch's fingers run sa | sb | sa | sb, each node
    one end and one shared diffusion, which the same turn maps onto each other.
  * Switch node = the Metal5 bottom plate: one plate for each band (a bit's neighbouring rows), the
    MIMs' enclosure (0.6 on both sides, |x| = 3.235 to 6.765) with a tab in each row in to
    |x| = 2.4 over the stack (a plate the band's full height in to 2.4 gave the switch node more
    substrate and code line, 0.34 fF more at code 0). A band's units share their plate,
    so within a band no line joins them. The two bands of a bit are joined by its node line on
    Metal5 outside the MIM column (sa_k at x = -7.3, -8.8, -10.3, -11.8 for bits 1..4, sb_k
    mirrored), 0.3 wide, from the lower band's top row to the upper band's bottom row, with a tab
    from each of those rows' plates. Nested bands make each line 3.8 um a unit for every bit (7.6,
    15.2, 30.4, 60.8 um for 2, 4, 8, 16 units), so the wiring keeps the 1:2:4:8:16 weighting.
  * Slot: one row of each bit (the one nearest the middle) holds the bias devices (pull-down
    sg13_lv_nmos and pull-up sg13_lv_pmos, w 0.15 l 1.0, sharing one gate like an inverter, the
    pull-up in its own NWell with an ntap to vdd); the other rows hold the off dummy sg13_lv_nmos
    w 1.1 l 0.13 (gate and source to vss).
  * Around the array: a ring of dummy cap_cmim units (a row below, a row above, a column on each
    outer side), each with its plates shorted together and tied to vss (LVS drops them).
  * Vertical lines: the code lines d0..d4 on Metal5 over the switches (x = -0.82 .. 0.82, 0.41
    apart, between the plates' tabs; on Metal5 rather than Metal3 or Metal4 they are two levels
    and more above the Metal2 straps they cross: at code 0 Metal3 gave 0.47 fF more than Metal4,
    and Metal4 with its lines 0.51 apart 0.34 fF more than this), each switch's gate up a stack
    at the line, the bias rows' slot gates on Metal3, vss a substrate tie strip (x = +-4.475) with Metal1 over it only beyond the
    unit rows (under the plates only the slots' source lines touch it, one contact each); p and n
    on TopMetal1 over the MIM columns; vdd on Metal2 (x = +-3.665)
    only over the rows of the bias slots (7 to 15), joined below row 7. Every port is labelled on
    its metal in the top cell.

Dimensions and why (the extraction is Magic's, coupling within 8 um of an edge):
  * Unit MIM 2.33 x 2.33 um: the schematic's cap_cmim Cu. Its bottom plate (Metal5) encloses it
    by 0.6 (MIM.c) on the outer side, one 0.42 um Vmim in its middle (MIM.d 0.36).
  * MIM column at x = +-5.0: the TopMetal1 lines of p and n, 2.73 wide (edges 0.4 inside the
    plate), are 7.27 apart, within the 8 um in which the extraction couples edges, so the
    extraction holds their coupling (about 2.6 fF, which counts in full in the differential C).
    Narrower lines (1.64, 8.36 apart) gave 2.2 fF more p to vss a side (a quarter of it counts)
    and put the p to n coupling, some 2.4 fF at 8.4 um by the fringe's 19 aF/um, just outside
    the extraction's reach: lower figures on paper and a heavier bank in fact. p to vss (about
    6 fF a side) is mostly TopMetal1's fringe to the substrate beyond the plates, which the
    plates barely shield (1 um more plate outside cut it by 0.25 fF only).
  * Row pitch 3.8 um: the Metal5 plates of neighbouring bands 0.27 apart and room for the switch
    with its gate bars and the slot (0.3 um of Metal1 and 0.6 of poly to the next row); from
    4.0 the shorter column cut 0.36 fF at code 0 (3.75 fails DRC). The dummy rows 4.5 um from
    the array: TopMetal1 over the MIMs keeps 1.64 um (TM1.b) to its neighbour. Node lines 1.5 um
    apart (a Metal5 edge couples 53 / (s + 0.02) aF/um: 1.2 um apart cut 0.08 fF at code 0 but
    raised the DNL from 0.20 to 0.22 LSB), the first 0.385 um outside the plates (1.385 gave
    0.10 fF more at code 0), and the dummy columns 4.5 um beyond the outermost (x = +-18.215;
    with the lines 1 um further out, 6.5 um instead of 3.5 gave 0.03 fF less, 8 um or more, or
    no dummy columns, more).
  * Switch fingers 2.235 um (three make 6.705 um, the schematic's 6.7 um within the grid of 5 nm),
    l 0.13, end diffusions 0.34 and shared ones 0.38 (contact 0.16, Activ 0.07 beyond it, 0.11 to
    the gate), the lengths that the kit's junction formula assumes. Gates joined by poly bars at
    both ends (low gate resistance), contacted at the bottom bar. Each diffusion strip is
    contacted over one half of the finger only, sa's lower half and sb's upper half (three
    contacts, Metal1 0.97 long): the sa and sb strips' Metal1 then faces no strip of the other
    node (with six contacts a strip the strips coupled sa to sb by about 1 fF a unit, and to the
    gate by as much again). The price is diffusion resistance along the uncontacted half of each
    strip, a few ohm on the switch's 98 (estimate; the extraction here is capacitance only).
  * Switch node's way up: two Via1 on each strip into a Metal2 strap that ends 2.85 from the
    centre, 0.3 wide except for the vias' pads (where it crosses the code lines and the other
    node's strip; 0.82 wide it coupled d_k 8 % and the other node 15 % more), in a 2 x 2 stack
    (Via2..Via4) to the plate's tab, which reaches in over it; about 3.2 um of Metal2 a side instead of the 7 um to a plate 6.5 um out.
  * Wiring in series with a unit (estimated with the kit's Magic figures: contact 17 ohm, Via1..4
    9 ohm, Metal2 88 mohm/sq): per side 6 contacts (2.8 ohm), 4 Via1 (2.3 ohm), the strap
    (1 ohm), 2 x 2 arrays of Via2, Via3 and Via4 (6.8 ohm): about 12 ohm a side, an eighth of
    the switch's 98 ohm a unit with both sides.
  * Currents: the tank's 7 GHz current through the whole bank is a few mA; p and n are TopMetal1
    strips 2.73 um wide (18 mohm/sq, about 0.8 ohm end to end, in parallel with every unit's
    branch); the code lines carry only gate charge (Metal5 0.2 um); vdd and vss carry no DC.
  * Slot devices: NWell 0.31 beyond the pull-up's P+ Activ and from any N+ Activ, ntap 0.24 inside
    it, substrate tie 0.24 from the NWell (NW.c, NW.d, NW.e, NW.f); pSD 0.3 beyond the pull-up's
    gate (pSD.i).
"""
import os
import sys

import gdstk

GRID = 0.005
# IHP SG13G2 GDS layers (layer, datatype)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

ROW = 3.8            # row pitch
ROWS = 31            # unit rows
YC = 1.8525          # the switch's centre in a row (half grid: the 180-degree turn stays on grid)
YM = 1.855           # the MIM's centre in a row
XM = 5.0             # MIM column (p at -XM, n at +XM)
PLATE_IN = 2.4       # the Metal5 plates reach in to |x| = PLATE_IN, over the switch node's stack
NODE_X = {1: -7.3, 2: -8.8, 3: -10.3, 4: -11.8}   # sa_k node lines on Metal5 (sb_k mirrored)
NODE_W = 0.3
XD = 18.215          # dummy column, 4.5 um outside the outermost node line
DUMMY_GAP = 4.5      # from the first / last unit row to the dummy rows
MIM, PLATE, TM1 = 2.33, 3.53, 2.73
BUS_X = [-0.82, -0.41, 0.0, 0.41, 0.82]   # d0..d4 on Metal5, over the switch
VSS_X, VDD_X = 4.475, 3.665
STACK_X = -2.85      # the switch node's 2 x 2 via stack, Metal2 up to the plate

# Common-centroid order, nested: bit 0 in the middle row, bit 1 in the rows next to it, then
# bit 2, bit 3 and bit 4 outward, each bit's rows in pairs about the middle.
ORDER = [1, 2, 2, 3, 3, 3, 3, 4, 4, 4, 4, 4, 4, 4, 4]
BITS = [0] * ROWS
for k, bit in enumerate(ORDER, 1):
    BITS[15 - k] = BITS[15 + k] = bit
BIAS_ROW = {bit: min((abs(r - 15), r) for r in range(ROWS) if BITS[r] == bit)[1] for bit in range(5)}


def snap(v):
    n = round(v / GRID)
    assert abs(n * GRID - v) < 1e-6, f"off grid: {v}"
    return n * GRID


class Shapes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cbox(self, layer, cx, cy, w, h):
        self.box(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def vias(self, layer, cx, cy, nx, ny, size, space):
        pitch = size + space
        for i in range(nx):
            for j in range(ny):
                self.cbox(layer, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch, size, size)

    def add(self, other, turn=False, dy=0.0):
        for layer, x0, y0, x1, y1 in other.boxes:
            if turn:  # 180 degrees about (0, YC)
                x0, y0, x1, y1 = -x1, 2 * YC - y1, -x0, 2 * YC - y0
            self.box(layer, x0, y0 + dy, x1, y1 + dy)


def stack(s, cx, cy, n, space, bottom="Metal2", top="Metal5"):
    """Via arrays n x n from bottom metal up to top metal, each metal a pad around them."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    a, b = metals.index(bottom), metals.index(top)
    pad = max(n * 0.19 + (n - 1) * space + 0.1, 0.4)   # 0.4: a lone via's pad meets the area rules
    for m in metals[a:b + 1]:
        if m != "Metal5":
            s.cbox(m, cx, cy, pad, pad)
    for cut in cuts[a:b]:
        s.vias(cut, cx, cy, n, n, 0.19, space)


def half_row(bias, bit):
    """The p side of a unit row (switch node sa): switch strips d1 and d3, Metal2 strap, via stack
    to the MIM's bottom plate, and the slot. Row coordinates; the n side is this turned."""
    s = Shapes()
    # switch diffusion strips d1 (end) and d3 (shared): contacts, Metal1, two Via1 into the strap
    for cx in (-0.765, 0.255):
        for j in range(3):
            s.cbox("Cont", cx, 0.92 + 0.08 + 0.34 * j, 0.16, 0.16)
        s.box("Metal1", cx - 0.105, 0.84, cx + 0.105, 1.81)
        for vy in (0.995, 1.405):
            s.cbox("Via1", cx, vy, 0.19, 0.19)
    # Metal2 strap from the switch to the stack; 4 x 4 stack up to the Metal5 plate
    # (0.3 wide between the vias' pads, where it crosses the code lines and the other node's strip)
    s.box("Metal2", STACK_X, 1.05, 0.36, 1.35)
    for cx in (-1.685, -0.765, 0.255):
        s.box("Metal2", cx - 0.145, 0.85, cx + 0.145, 1.55)
    stack(s, STACK_X, 1.2, 2, 0.22)
    if bias:
        # pull-down NMOS (bottom) and pull-up PMOS (top), one 1.0 um gate, drains to sa
        for yc in (1.2, 2.12):
            s.box("Activ", -3.275, yc - 0.075, -1.535, yc + 0.075)          # channel, w 0.15
            for px in (-3.125, -1.685):                                       # contact pads
                s.cbox("Activ", px, yc, 0.30, 0.30)
                s.cbox("Cont", px, yc, 0.16, 0.16)
        s.box("GatPoly", -2.905, 0.945, -1.905, 2.59)
        s.cbox("Cont", -2.405, 2.44, 0.16, 0.16)
        s.box("NWell", -4.085, 1.66, -1.225, 2.58)
        s.box("pSD", -3.455, 1.745, -1.355, 2.495)
        s.cbox("Activ", -3.665, 2.12, 0.36, 0.36)                            # ntap
        s.cbox("Cont", -3.665, 2.12, 0.16, 0.16)
        s.box("Metal1", -1.79, 0.85, -1.58, 2.25)                            # drains, sa
        for vy in (0.995, 1.405):
            s.cbox("Via1", -1.685, vy, 0.19, 0.19)
        s.box("Metal1", -4.625, 1.07, -2.995, 1.33)                          # NMOS source to vss
        s.box("Metal1", -3.795, 1.99, -2.995, 2.25)                          # PMOS source + ntap
        stack(s, -3.665, 2.12, 1, 0.22, "Metal1", "Metal2")                  # up to vdd (Metal2)
        s.cbox("Metal1", -2.405, 2.44, 0.32, 0.32)                           # gate, up to Metal3
        for m in ("Metal2", "Metal3"):
            s.cbox(m, -2.405, 2.44, 0.4, 0.4)
        for cut in ("Via1", "Via2"):
            s.cbox(cut, -2.405, 2.44, 0.19, 0.19)
    else:
        # off dummy NMOS w 1.1 l 0.13: drain sa, gate and source vss
        s.box("Activ", -2.345, 0.65, -1.535, 1.75)
        for cx in (-2.195, -1.685):
            for cy in (0.86, 1.2, 1.54):
                s.cbox("Cont", cx, cy, 0.16, 0.16)
        s.box("GatPoly", -2.005, 0.47, -1.875, 1.93)
        s.box("GatPoly", -2.09, 0.25, -1.79, 0.55)
        s.cbox("Cont", -1.94, 0.40, 0.16, 0.16)
        s.box("Metal1", -4.625, 0.27, -1.79, 0.53)                           # gate and source to vss
        s.box("Metal1", -2.30, 0.27, -2.09, 1.67)
        s.box("Metal1", -1.79, 0.73, -1.58, 1.67)                            # drain, sa
        for vy in (0.995, 1.405):
            s.cbox("Via1", -1.685, vy, 0.19, 0.19)
    return s


def switch(bit):
    """The 3-finger switch's Activ, gates and gate bars, and its gate's way up to the code line."""
    s = Shapes()
    s.box("Activ", -0.915, YC - 1.1175, 0.915, YC + 1.1175)
    for gx in (-0.51, 0.0, 0.51):
        s.box("GatPoly", gx - 0.065, 0.555, gx + 0.065, 2 * YC - 0.555)
    s.box("GatPoly", -0.66, 0.255, 0.66, 0.555)
    s.box("GatPoly", -0.66, 2 * YC - 0.555, 0.66, 2 * YC - 0.255)
    for gx in (-0.51, 0.0, 0.51):
        s.cbox("Cont", gx, 0.405, 0.16, 0.16)
    s.box("Metal1", -1.05, 0.275, 1.05, 0.535)
    # the code line's vias sit below the bar, 0.55 um from the sa strap: its coupling to d_k,
    # which the sb strap has no counterpart of, stays small
    x = BUS_X[bit]
    s.box("Metal1", x - 0.155, -0.05, x + 0.155, 0.535)
    s.cbox("Via1", x, 0.095, 0.19, 0.19)
    s.box("Metal2", x - 0.25, -0.05, x + 0.25, 0.24)
    s.cbox("Via2", x, 0.095, 0.19, 0.19)
    s.box("Metal3", x - 0.25, -0.05, x + 0.25, 0.24)
    s.cbox("Via3", x, 0.095, 0.19, 0.19)
    s.box("Metal4", x - 0.25, -0.05, x + 0.25, 0.24)
    s.cbox("Via4", x, 0.095, 0.19, 0.19)
    return s


def mim(s, cx, cy):
    s.cbox("MIM", cx, cy, MIM, MIM)
    s.cbox("Vmim", cx, cy, 0.42, 0.42)


def bands():
    """Runs of neighbouring rows of one bit: (bit, first row, last row)."""
    out, r = [], 0
    while r < ROWS:
        e = r
        while e + 1 < ROWS and BITS[e + 1] == BITS[r]:
            e += 1
        out.append((BITS[r], r, e))
        r = e + 1
    return out


def draw():
    s = Shapes()
    for r in range(ROWS):
        bit, y0 = BITS[r], r * ROW
        bias = BIAS_ROW[bit] == r
        h = half_row(bias, bit)
        s.add(h, dy=y0)
        s.add(h, turn=True, dy=y0)
        s.add(switch(bit), dy=y0)
        for side in (-1, 1):
            mim(s, side * XM, y0 + YM)
            mim(s, side * XD, y0 + YM)
        if bias:  # the code line (Metal5) down to both slots' gates on Metal3
            x, yl, yr = BUS_X[bit], y0 + 2.44, y0 + 2 * YC - 2.44
            s.box("Metal3", -2.605, yl - 0.15, x + 0.15, yl + 0.15)
            s.box("Metal3", x - 0.15, yr - 0.15, 2.605, yr + 0.15)
            for yv in (yl, yr):
                s.cbox("Via3", x, yv, 0.19, 0.19)
                s.cbox("Metal4", x, yv, 0.4, 0.4)
                s.cbox("Via4", x, yv, 0.19, 0.19)
    # one Metal5 bottom plate for each band of a bit's neighbouring rows, the MIMs' enclosure
    # (0.6 on both sides), with a tab in each row in to PLATE_IN over the stack; mirrored for the
    # n side
    for bit, r0, r1 in bands():
        for side in (-1, 1):
            s.box("Metal5", side * (XM + PLATE / 2), r0 * ROW + YM - PLATE / 2, side * (XM - PLATE / 2), r1 * ROW + YM + PLATE / 2)
            for r in range(r0, r1 + 1):
                yc = r * ROW + (1.2 if side < 0 else 2 * YC - 1.2)
                s.box("Metal5", side * (XM - PLATE / 2), yc - 0.45, side * PLATE_IN, yc + 0.45)
    # node lines: a bit's two bands (below and above the middle) joined by a Metal5 line outside
    # the MIM column, from the lower band's top row to the upper band's bottom row, with a tab
    # from each of those two rows' plates
    for bit, x in NODE_X.items():
        rows = [r for r in range(ROWS) if BITS[r] == bit]
        lo = max(r for r in rows if r < 15)
        hi = min(r for r in rows if r > 15)
        for side in (-1, 1):
            xs = -side * x      # x < 0: the p side's line, mirrored for the n side
            s.box("Metal5", xs - NODE_W / 2, lo * ROW + YM - 0.25, xs + NODE_W / 2, hi * ROW + YM + 0.25)
            for r in (lo, hi):
                s.box("Metal5", side * (XM + PLATE / 2), r * ROW + YM - 0.25, xs, r * ROW + YM + 0.25)
    top = (ROWS - 1) * ROW
    low, high = -DUMMY_GAP, top + DUMMY_GAP         # the dummy rows' bases
    # p and n: TopMetal1 over the unit MIM columns
    for side in (-1, 1):
        s.box("TopMetal1", side * (XM - TM1 / 2), YM - 1.365, side * (XM + TM1 / 2), top + YM + 1.365)
    # dummy ring: MIMs, Metal5 and TopMetal1 rings, shorted by TopVia1, tied to vss
    for y0 in (low, high):
        for x in (-XD, -XM, XM, XD):
            mim(s, x, y0 + YM)
        s.box("Metal5", -XD - PLATE / 2, y0 + YM - PLATE / 2, XD + PLATE / 2, y0 + YM + PLATE / 2)
        s.box("TopMetal1", -XD - 1.365, y0 + YM - 1.365, XD + 1.365, y0 + YM + 1.365)
        for x in (-2.0, 0.0, 2.0):
            s.cbox("TopVia1", x, y0 + YM, 0.42, 0.42)
        for side in (-1, 1):
            stack(s, side * VSS_X, y0 + YM, 2, 0.22, "Metal1", "Metal5")
    for side in (-1, 1):
        s.box("Metal5", side * (XD - PLATE / 2), low + YM - PLATE / 2, side * (XD + PLATE / 2), high + YM + PLATE / 2)
        s.box("TopMetal1", side * (XD - 1.365), low + YM - 1.365, side * (XD + 1.365), high + YM + 1.365)
    # vss: a substrate tie strip (Activ in pSD) the whole height; Metal1 over it only beyond the
    # unit rows' plates (to the dummy rows' stacks), and under the plates only the slots' source
    # lines, each with one contact into the strip, so that no vss Metal1 runs under a plate
    y_lo, y_hi = low + YM - 0.45, high + YM + 0.45
    p_lo, p_hi = YM - PLATE / 2 - 0.3, top + YM + PLATE / 2 + 0.3   # Metal1 stops short of the plates
    for side in (-1, 1):
        x = side * VSS_X
        s.box("Activ", x - 0.15, y_lo, x + 0.15, y_hi)
        s.box("pSD", x - 0.18, y_lo - 0.03, x + 0.18, y_hi + 0.03)
        for a, b in ((y_lo, p_lo), (p_hi, y_hi)):
            s.box("Metal1", x - 0.15, a, x + 0.15, b)
            n = int((b - a - 0.3) / 1.0)
            for j in range(n + 1):
                s.cbox("Cont", x, a + 0.15 + 0.08 + j * 1.0, 0.16, 0.16)
        for r in range(ROWS):   # the slot's source line, p side at its row's bottom, n side turned
            yc = 1.2 if BIAS_ROW[BITS[r]] == r else 0.40
            s.cbox("Cont", x, r * ROW + (yc if side < 0 else 2 * YC - yc), 0.16, 0.16)
    # d0..d4 on Metal5
    for x in BUS_X:
        s.box("Metal5", x - 0.1, -0.3, x + 0.1, top + ROW)
    # vdd on Metal2, only over the rows with the bias slots, both sides joined by a bar below them
    rb = sorted(BIAS_ROW.values())
    vlo, vhi = rb[0] * ROW - 0.7, rb[-1] * ROW + 2.4
    for side in (-1, 1):
        x = side * VDD_X
        s.box("Metal2", x - 0.18, vlo, x + 0.18, vhi)
    s.box("Metal2", -VDD_X - 0.18, vlo, VDD_X + 0.18, vlo + 0.3)
    return s, top


def build(path):
    s, top = draw()
    lib = gdstk.Library("cap_bank", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("cap_bank")
    for layer, x0, y0, x1, y1 in s.boxes:
        lay, dt = L[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=lay, datatype=dt))
    mid = 15 * ROW + YM
    labels = [("p", "TopMetal1", -XM, mid), ("n", "TopMetal1", XM, mid),
              ("vdd", "Metal2", -VDD_X, BIAS_ROW[3] * ROW + 0.5), ("vss", "Metal1", -VSS_X, 15 * ROW + 1.2)]
    labels += [(f"d{k}", "Metal5", x, mid) for k, x in enumerate(BUS_X)]
    for text, layer, x, y in labels:
        lay, dt = TEXT[layer]
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    return cell


def plot(gds, png):
    """docs/plots/cap_bank_layout.png: the drawn cell read back from its GDS with gdstk and drawn
    with matplotlib (the whole cell, and rows 13 to 16, which hold the bias slots of bits 2, 1 and 0)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    shown = [("NWell", "#b0e0b0"), ("Activ", "#2e8b57"), ("pSD", "#f0c060"), ("GatPoly", "#d02020"),
             ("Metal1", "#3050d0"), ("Metal2", "#a040c0"), ("Metal3", "#00a0a0"), ("Metal4", "#c08000"),
             ("Metal5", "#808080"), ("MIM", "#ff80c0"), ("TopMetal1", "#404040")]
    cell = gdstk.read_gds(gds).top_level()[0]
    by_layer = {name: [] for name, _ in shown}
    for poly in cell.polygons:
        for name, _ in shown:
            if (poly.layer, poly.datatype) == L[name]:
                by_layer[name].append(poly.points)
    fig, axes = plt.subplots(1, 2, figsize=(9, 7.5), gridspec_kw={"width_ratios": [1, 2.2]})
    views = [(None, "the whole cell (31 unit rows, dummy ring)"), ((-21, 21, 13 * ROW - 0.6, 17 * ROW), "rows 13 to 16 (13, 14, 15: bit 2's, bit 1's and bit 0's bias slots)")]
    for ax, (window, title) in zip(axes, views):
        for name, colour in shown:
            alpha = 0.25 if name in ("NWell", "Metal5", "TopMetal1", "pSD") else 0.55
            for pts in by_layer[name]:
                ax.add_patch(Polygon(pts, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        for at, label in enumerate(cell.labels if window else []):
            ax.annotate(label.text, label.origin, xytext=(label.origin[0], label.origin[1] + (1.2 if at % 2 else -1.6)),
                        fontsize=7, ha="center", color="black", arrowprops={"arrowstyle": "-", "lw": 0.5})
        (x0, y0), (x1, y1) = cell.bounding_box()
        x0, x1, y0, y1 = window or (x0 - 1, x1 + 1, y0 - 1, y1 + 1)
        ax.set_xlim(x0, x1)
        ax.set_ylim(y0, y1)
        ax.set_aspect("equal")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("x (um)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("y (um)", fontsize=8)
    axes[1].legend(handles=[Patch(facecolor=c, alpha=0.6, label=n) for n, c in shown], fontsize=7,
                   loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.text(0.01, 0.005, "cap_bank, drawn by layout/cap_bank.py with gdstk; plotted from build/layout/cap_bank.gds "
             "by its plot() with matplotlib (python3 layout/cap_bank.py --plot)", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--plot"]
    out = args[0] if args else "build/layout/cap_bank.gds"
    cell = build(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(cell.polygons)} shapes")
    if "--plot" in sys.argv[1:]:
        plot(out, "docs/plots/cap_bank_layout.png")
        print("wrote docs/plots/cap_bank_layout.png")
