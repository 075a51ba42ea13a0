# ---------------------------------------------------------------------------
# column.py    AS8 cell and bit column layout
# ---------------------------------------------------------------------------
"""Draw the AS8 cell and one bit column of brusram with klayout.db.

Usage: .venv/bin/python layout/column.py build/layout
"""

import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "nwell":   (31, 0),
    "psd":     (14, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
}
PIN_LAYERS = {"metal1": (8, 2, 25), "metal2": (10, 2, 25), "metal3": (30, 2, 25)}

CUT = 0.16          # contact
VIA = 0.19          # via1 and via2
ROWS = 16

# cell outline
CELL_W = 4.65
CELL_H = 2.84
CENTRE = CELL_W / 2

# cell columns, x
TIE_P    = (0.14, 0.44)     # substrate tie strip
VSS_M1   = (0.17, 0.41)
VSS_M2   = (0.16, 0.39)
WL_X     = 0.70             # wordline poly spine and via stack
N_CUT_X  = 1.325
Q_TAP_X  = 2.345            # q onto the gates of nr and pr
QB_TAP_X = 2.685            # qb onto the gates of nl, hn, pl and hp
P_CUT_X  = 3.055
NWELL_X  = (2.515, 4.525)
PSD_X    = (2.605, 3.805)
TIE_N    = (3.985, 4.285)   # well tie strip
VDD_M1   = (4.015, 4.255)
VDD_M2   = (4.00, 4.27)
BL_M2    = (1.61, 1.81)       # 1.03 apart, a fifth of the coupling at 0.21
BLB_M2   = (2.84, 3.04)

# cell rows, y
Y_BLB    = 0.00             # shared with the cell below
Y_QB     = 0.66
Y_RAIL   = 1.34
Y_Q      = 2.16
Y_BL     = CELL_H           # shared with the cell above
Y_WL     = 0.33             # via stack and metal3 wordline
Y_Q_TAP  = 1.05
Y_QB_TAP = 1.77

# gates         x from  x to    y from  y to
GATES = [
    (0.635, 1.595, 0.23, 0.43),     # ar, l=0.20, and the foot of the spine
    (0.635, 1.605, 2.39, 2.61),     # al, l=0.22
    (0.635, 0.765, 0.18, 2.61),     # wordline spine
    (0.945, 2.725, 0.89, 1.02),     # nr, l=0.13
    (2.725, 3.235, 0.89, 1.11),     # pr, l=0.22
    (0.945, 2.535, 1.57, 1.70),     # nl and hn, l=0.13
    (2.535, 3.235, 1.57, 1.83),     # pl, l=0.26
    (3.175, 3.685, 1.57, 1.93),     # hp, l=0.36
]

# active areas  x from  x to    y from  y to
ACTIVES = [
    (1.175, 1.475, -0.15, 0.15),    # blb contact
    (1.235, 1.415,  0.15, 0.51),    # ar, w=0.18
    (1.125, 1.525,  0.51, 1.49),    # qb and nr, w=0.40
    (1.125, 2.125,  1.19, 1.49),    # vss
    (1.125, 1.525,  1.49, 2.31),    # nl, w=0.40
    (1.825, 2.125,  1.49, 2.31),    # hn, w=0.30
    (1.125, 2.125,  2.01, 2.31),    # q
    (1.225, 1.425,  2.31, 2.69),    # al, w=0.20
    (1.175, 1.475,  2.69, 2.99),    # bl contact
    (2.905, 3.205,  0.51, 0.81),    # qb
    (2.905, 3.055,  0.81, 1.19),    # pr, w=0.15
    (2.905, 3.505,  1.19, 1.49),    # vdd
    (2.905, 3.055,  1.49, 2.01),    # pl, w=0.15
    (3.355, 3.505,  1.49, 2.01),    # hp, w=0.15
    (2.905, 3.505,  2.01, 2.31),    # q
]


class Drawing:
    """Rectangles in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, x, y):
        self.square("cont", x, y, CUT)

    def poly_cut(self, x, y):
        self.square("gatpoly", x, y, 0.30)
        self.cut(x, y)

    def via(self, x, y, level=1):
        self.square(f"via{level}", x, y, VIA)
        self.box(f"metal{level}", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(f"metal{level + 1}", x - 0.10, y - 0.145, x + 0.10, y + 0.145)

    def stack(self, x, y):
        """Poly up to a metal3 line across the column."""
        self.poly_cut(x, y)
        self.box("metal1", x - 0.105, y - 0.16, x + 0.215, y + 0.16)
        self.square("via1", x, y, VIA)
        self.box("metal2", x - 0.10, y - 0.20, x + 0.30, y + 0.20)
        self.square("via2", x, y, VIA)
        self.box("metal3", 0, y - 0.105, CELL_W, y + 0.105)

    def pin(self, metal, name, x1, y1, x2, y2):
        layer, pin, text = PIN_LAYERS[metal]
        self.cell.shapes(self.layout.layer(layer, pin)).insert(kdb.DBox(x1, y1, x2, y2))
        label = kdb.DText(name, kdb.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layout.layer(layer, text)).insert(label)


# ---------------------------------------------------------------------------
# AS8 cell
# ---------------------------------------------------------------------------

def draw_cell(layout):
    cell = layout.create_cell("as8_cell")
    d = Drawing(layout, cell)

    # devices
    for x1, x2, y1, y2 in ACTIVES:
        d.box("activ", x1, y1, x2, y2)
    for x1, x2, y1, y2 in GATES:
        d.box("gatpoly", x1, y1, x2, y2)
    d.box("psd", PSD_X[0], 0, PSD_X[1], CELL_H)
    d.box("nwell", NWELL_X[0], -0.24, NWELL_X[1], CELL_H + 0.24)

    # ties, full cell height so that the column stacks them
    d.box("activ", TIE_P[0], 0, TIE_P[1], CELL_H)
    d.box("psd", TIE_P[0] - 0.03, -0.03, TIE_P[1] + 0.03, CELL_H + 0.03)
    d.box("activ", TIE_N[0], 0, TIE_N[1], CELL_H)
    for y in (Y_QB, Y_RAIL, Y_Q):
        d.cut(sum(TIE_P) / 2, y)
        d.cut(sum(TIE_N) / 2, y)

    # rails
    d.box("metal1", VSS_M1[0], 0, VSS_M1[1], CELL_H)
    d.box("metal1", VDD_M1[0], 0, VDD_M1[1], CELL_H)
    d.box("metal2", VSS_M2[0], 0, VSS_M2[1], CELL_H)
    d.box("metal2", VDD_M2[0], 0, VDD_M2[1], CELL_H)
    d.via(sum(TIE_P) / 2, Y_RAIL)
    d.via(sum(TIE_N) / 2, Y_RAIL)

    # source contacts to the rails
    d.cut(N_CUT_X, Y_RAIL)
    d.box("metal1", VSS_M1[0], Y_RAIL - 0.08, N_CUT_X + 0.13, Y_RAIL + 0.08)
    d.cut(P_CUT_X, Y_RAIL)
    d.box("metal1", P_CUT_X - 0.08, Y_RAIL - 0.08, VDD_M1[1], Y_RAIL + 0.08)
    d.box("metal1", P_CUT_X - 0.08, Y_RAIL - 0.13, P_CUT_X + 0.08, Y_RAIL + 0.13)

    # storage nodes and cross-coupling
    for y in (Y_QB, Y_Q):
        d.cut(N_CUT_X, y)
        d.cut(P_CUT_X, y)
        d.box("metal1", N_CUT_X - 0.13, y - 0.08, P_CUT_X + 0.13, y + 0.08)
    d.poly_cut(Q_TAP_X, Y_Q_TAP)
    d.box("metal1", Q_TAP_X - 0.08, Y_Q_TAP - 0.13, Q_TAP_X + 0.08, Y_Q + 0.08)
    d.poly_cut(QB_TAP_X, Y_QB_TAP)
    d.box("metal1", QB_TAP_X - 0.08, Y_QB - 0.08, QB_TAP_X + 0.08, Y_QB_TAP + 0.13)

    # bitline contacts, shared with the mirrored neighbour
    for y, line in ((Y_BLB, BLB_M2), (Y_BL, BL_M2)):
        x_via = sum(line) / 2
        d.cut(N_CUT_X, y)
        d.square("via1", x_via, y, VIA)
        d.box("metal1", min(N_CUT_X - 0.13, x_via - 0.145), y - 0.105,
              max(N_CUT_X + 0.13, x_via + 0.145), y + 0.105)
    d.box("metal2", BL_M2[0], -0.145, BL_M2[1], CELL_H + 0.145)
    d.box("metal2", BLB_M2[0], -0.145, BLB_M2[1], CELL_H + 0.145)

    # wordline
    d.stack(WL_X, Y_WL)

    # ports
    d.pin("metal2", "bl", BL_M2[0], 1.0, BL_M2[1], 1.8)
    d.pin("metal2", "blb", BLB_M2[0], 1.0, BLB_M2[1], 1.8)
    d.pin("metal3", "wl", 1.0, Y_WL - 0.105, 1.8, Y_WL + 0.105)
    d.pin("metal2", "vdd", VDD_M2[0], 1.0, VDD_M2[1], 1.8)
    d.pin("metal2", "vss", VSS_M2[0], 1.0, VSS_M2[1], 1.8)
    return cell


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------

def draw_column(layout, bit):
    cell = layout.create_cell("column")
    d = Drawing(layout, cell)

    # cells, mirrored in pairs
    for row in range(ROWS):
        if row % 2:
            trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, (row + 1) * CELL_H))
            y_wl = (row + 1) * CELL_H - Y_WL
        else:
            trans = kdb.DTrans(kdb.DVector(0, row * CELL_H))
            y_wl = row * CELL_H + Y_WL
        cell.insert(kdb.DCellInstArray(bit.cell_index(), trans))
        d.pin("metal3", f"wl{row}", 1.0, y_wl - 0.105, 1.8, y_wl + 0.105)

    array_top = ROWS * CELL_H
    top = draw_precharge(d, array_top)
    draw_ties(d, array_top, top, array_top)
    draw_sense_amp(d)

    top = array_top
    d.pin("metal2", "bl", BL_M2[0], top - 1.8, BL_M2[1], top - 1.0)
    d.pin("metal2", "blb", BLB_M2[0], top - 1.8, BLB_M2[1], top - 1.0)
    d.pin("metal2", "vdd", VDD_M2[0], top - 1.8, VDD_M2[1], top - 1.0)
    d.pin("metal2", "vss", VSS_M2[0], top - 1.8, VSS_M2[1], top - 1.0)
    cell.transform(kdb.DTrans(0, SA_H))
    return cell


# precharge   x from  x to    y from  y to, above the array bottom at PRE_Y
PRE_Y = 0.80
PRE_ACTIVES = [
    (1.29, 2.18, 0.00, 0.80),       # vdd and bl
    (2.18, 2.47, 0.00, 0.50),       # eq, w=0.50
    (2.47, 3.36, 0.00, 0.80),       # blb and vdd
]
PRE_GATES = [
    (1.67, 1.80, -0.20, 0.98),      # pl, w=0.80
    (2.26, 2.39, -0.20, 0.68),      # eq
    (2.85, 2.98, -0.20, 0.98),      # pr, w=0.80
    (0.55, 2.98, -0.20, -0.07),     # pre_n
]
PRE_CUTS_X = {"vdd": (1.44, 3.21), "bl": (2.03,), "blb": (2.62,)}
PRE_CUTS_Y = (0.23, 0.57)
PRE_TOP = 1.30


def draw_precharge(d, base):
    y0 = base + PRE_Y
    top = y0 + PRE_TOP
    for x1, x2, y1, y2 in PRE_ACTIVES:
        d.box("activ", x1, y0 + y1, x2, y0 + y2)
    for x1, x2, y1, y2 in PRE_GATES:
        d.box("gatpoly", x1, y0 + y1, x2, y0 + y2)
    d.box("psd", 1.11, y0 - 0.30, 3.54, y0 + 1.10)
    d.box("nwell", 0, base + 0.46, CELL_W, top)
    d.box("nwell", NWELL_X[0], base, NWELL_X[1], base + 0.46)
    for x in sum(PRE_CUTS_X.values(), ()):
        for y in PRE_CUTS_Y:
            d.cut(x, y0 + y)

    # supply
    for x in PRE_CUTS_X["vdd"]:
        d.box("metal1", x - 0.08, y0 + 0.10, x + 0.08, y0 + 1.12)
    d.box("metal1", PRE_CUTS_X["vdd"][0] - 0.08, y0 + 0.88, VDD_M1[1], y0 + 1.12)

    # bitlines
    # Magic merges two vias at the least spacing into one cut, which would
    # short bl to blb, so the two vias are staggered.
    bitlines = ((PRE_CUTS_X["bl"], BL_M2, 0.25), (PRE_CUTS_X["blb"], BLB_M2, 0.55))
    for (x_cut,), line, y_via in bitlines:
        d.box("metal1", x_cut - 0.105, y0 + 0.10, x_cut + 0.105, y0 + 0.70)
        d.square("via1", x_cut, y0 + y_via, VIA)
        d.box("metal2", line[0], base, line[1], base + 0.45)
        d.box("metal2", min(line[0], x_cut - 0.10), base + 0.25,
              max(line[1], x_cut + 0.10), base + 0.45)
        d.box("metal2", x_cut - 0.10, base + 0.25, x_cut + 0.10, y0 + 0.70)

    d.stack(WL_X, y0 - 0.135)
    d.pin("metal3", "pre_n", 1.0, y0 - 0.24, 1.8, y0 - 0.03)
    return top


def draw_ties(d, bottom, top, rail_bottom):
    """Well tie strip, rails and their vias between two heights."""
    d.box("activ", TIE_N[0], bottom, TIE_N[1], top - 0.24)
    d.box("metal1", VDD_M1[0], rail_bottom, VDD_M1[1], top)
    d.box("metal2", VDD_M2[0], rail_bottom, VDD_M2[1], top)
    y = bottom + 0.30
    while y < top - 0.50:
        d.cut(sum(TIE_N) / 2, y)
        y += 0.50
    d.via(sum(TIE_N) / 2, top - 0.50)


# ---------------------------------------------------------------------------
# Sense amplifier
# ---------------------------------------------------------------------------

# Drawn below the array bottom at y = 0 and shifted up with the column by
# SA_H. Rows from the top: isolation, latch pmos, latch nmos, tail, output
# nmos, output pmos, sae inverter pmos. The latch and isolation are mirrored
# about CENTRE. Each latch gate pair is a poly spine from the pmos to the
# nmos row, and the spines are crossed over on metal1 between the rows.
# Every dummy has all four terminals on its rail, because LVS drops only
# such dummies. The nmos dummies stand apart, so the substrate tie strip
# pauses beside them.
SA_H = 12.00

# x from  x to    y from   y to
SA_BOXES = {
    "nwell": [
        (0.00,  4.65,  -3.41,  -0.46),      # isolation and latch pmos
        (2.515, 4.65,  -0.46,   0.24),      # joins the cell well
        (0.00,  4.65,  -12.00, -8.66),      # output pmos
    ],
    "psd": [
        (0.72,  3.93,  -3.40,  -0.47),
        (0.60,  4.48,  -11.20, -9.35),
        (0.11,  0.47,  -8.45,  -5.78),      # substrate tie
    ],
    "activ": [
        (1.05,  1.86,  -1.77,  -0.77),      # ia, w=1.00
        (2.79,  3.60,  -1.77,  -0.77),      # ib
        (0.90,  2.22,  -3.10,  -2.50),      # dummy and pa, w=0.60
        (2.43,  3.75,  -3.10,  -2.50),      # pb and dummy
        (1.545, 3.105, -5.60,  -4.00),      # na and nb, w=1.60
        (0.405, 1.335, -5.60,  -4.00),      # dummy
        (3.315, 4.245, -5.60,  -4.00),      # dummy
        (1.665, 2.985, -7.05,  -6.45),      # nt, two fingers of 0.60
        (0.90,  1.71,  -8.35,  -8.05),      # ona, w=0.30
        (1.71,  1.98,  -8.25,  -8.05),      # onb, w=0.20
        (1.98,  2.67,  -8.35,  -8.05),
        (2.67,  2.94,  -8.25,  -8.05),      # obb, w=0.20
        (2.94,  3.76,  -8.35,  -8.05),      # oba, w=0.30
        (3.76,  4.03,  -8.25,  -8.05),      # sn, w=0.20
        (4.03,  4.33,  -8.35,  -8.05),
        (0.90,  2.22,  -10.25, -9.65),      # opa and opb in series, w=0.60
        (2.43,  3.75,  -10.25, -9.65),      # obd and obc
        (3.49,  4.30,  -10.90, -10.60),     # sp, w=0.30
        (4.11,  4.41,  -3.17,   0.00),      # well tie, on from the cells
        (0.14,  0.44,  -8.42,  -5.81),      # substrate tie
        (0.60,  4.40,  -11.70, -11.40),     # well tie
    ],
    "gatpoly": [
        (1.39,  1.52,  -1.95,  -0.46),      # ia
        (3.13,  3.26,  -1.95,  -0.46),      # ib
        (1.39,  3.26,  -0.59,  -0.46),      # sae
        (2.175, 2.475, -0.65,  -0.35),
        (1.24,  1.37,  -3.28,  -2.13),      # pmos dummies, to vdd above
        (1.155, 1.455, -2.43,  -2.13),
        (3.28,  3.41,  -3.28,  -2.13),
        (3.195, 3.495, -2.43,  -2.13),
        (1.75,  1.88,  -3.86,  -2.32),      # pa, senseb spine
        (1.75,  2.16,  -3.86,  -3.56),
        (1.885, 2.135, -5.78,  -3.70),      # na
        (2.77,  2.90,  -3.47,  -2.32),      # pb, sense spine
        (2.685, 2.985, -3.47,  -3.17),
        (2.515, 2.765, -5.78,  -3.30),      # nb
        (0.745, 0.995, -5.70,  -3.82),      # nmos dummies, to vss below
        (0.72,  1.02,  -6.00,  -5.70),
        (3.655, 3.905, -5.70,  -3.82),
        (3.63,  3.93,  -6.00,  -5.70),
        (2.005, 2.135, -7.31,  -6.27),      # nt
        (2.515, 2.645, -7.31,  -6.27),
        (2.005, 3.96,  -7.31,  -7.18),      # sae, on to sn and sp
        (2.175, 2.475, -7.48,  -7.18),
        (3.83,  3.96,  -11.08, -7.18),      # sn and sp
        (1.24,  1.37,  -10.43, -7.87),      # ona and opa, senseb
        (1.78,  1.91,  -8.87,  -7.87),      # onb and opb, saeb
        (1.75,  1.88,  -10.43, -9.17),
        (1.665, 1.965, -9.17,  -8.87),
        (2.74,  2.87,  -8.87,  -7.87),      # obb and obd, saeb
        (2.77,  2.90,  -10.43, -9.17),
        (2.685, 2.985, -9.17,  -8.87),
        (3.28,  3.41,  -10.43, -7.87),      # oba and obc, sense
        (1.155, 1.455, -8.78,  -8.48),
        (3.195, 3.495, -9.56,  -9.26),
    ],
    "metal1": [
        (1.095, 1.305, -1.75,  -0.79),      # sense, bl, blb, senseb
        (1.605, 1.815, -1.75,  -0.79),
        (2.835, 3.045, -1.75,  -0.79),
        (3.345, 3.555, -1.75,  -0.79),
        (2.17,  2.48,  -0.65,  -0.35),      # sae
        (0.97,  4.39,  -2.385, -2.175),     # vdd
        (0.97,  1.13,  -2.93,  -2.175),
        (1.48,  1.64,  -2.93,  -2.175),
        (3.01,  3.17,  -2.93,  -2.175),
        (3.52,  3.68,  -2.93,  -2.175),
        (4.13,  4.39,  -3.13,   0.20),
        (1.99,  2.15,  -3.425, -2.655),     # sense
        (1.055, 2.965, -3.425, -3.215),
        (2.44,  2.77,  -2.945, -2.655),     # senseb
        (1.88,  3.595, -3.815, -3.605),
        (1.095, 1.775, -4.305, -4.015),     # sense
        (1.615, 1.775, -5.58,  -4.015),
        (2.875, 3.555, -4.305, -4.015),     # senseb
        (2.875, 3.035, -5.58,  -4.015),
        (2.245, 2.405, -6.88,  -4.02),      # tail
        (0.17,  1.315, -5.555, -5.345),     # vss
        (0.79,  0.95,  -5.98,  -5.345),
        (3.335, 4.225, -5.555, -5.345),
        (3.70,  3.86,  -7.66,  -5.345),
        (1.735, 1.895, -7.87,  -6.62),
        (2.755, 2.915, -7.87,  -6.62),
        (0.17,  4.175, -7.87,  -7.66),
        (0.97,  1.13,  -8.33,  -7.66),
        (2.245, 2.405, -8.33,  -7.66),
        (3.52,  3.68,  -8.33,  -7.66),
        (0.17,  0.41,  -12.00,  0.00),
        (2.17,  2.48,  -7.48,  -7.18),      # sae
        (1.32,  1.68,  -8.345, -8.055),     # out
        (1.455, 2.15,  -10.095, -9.805),
        (2.97,  3.33,  -8.345, -8.055),     # outb
        (2.50,  3.195, -10.095, -9.805),
        (1.685, 4.26,  -9.125, -8.915),     # saeb
        (4.10,  4.26,  -10.44, -8.07),
        (3.56,  4.26,  -10.44, -10.28),
        (3.56,  3.72,  -10.88, -10.28),
        (1.175, 3.745, -8.735, -8.525),     # senseb
        (3.38,  3.705, -10.095, -9.805),
        (0.905, 3.475, -9.515, -9.305),     # sense
        (0.945, 1.155, -10.095, -9.305),
        (4.07,  4.23,  -11.445, -10.62),    # vdd
        (0.62,  4.38,  -11.655, -11.445),
    ],
    "metal2": [
        (1.61,  1.81,  -1.645,  0.00),      # bl
        (2.84,  3.04,  -1.645,  0.00),      # blb
        (1.10,  1.30,  -7.70,  -0.85),      # sense
        (0.95,  1.30,  -7.70,  -7.50),
        (0.95,  1.15,  -10.095, -7.50),
        (3.35,  3.55,  -7.70,  -0.85),      # senseb
        (3.35,  3.70,  -7.70,  -7.50),
        (3.50,  3.70,  -10.095, -7.50),
        (2.48,  2.68,  -3.855, -2.655),
        (2.135, 2.515, -0.69,  -0.31),      # sae
        (2.135, 2.515, -7.52,  -7.14),
        (1.46,  1.66,  -12.00, -8.055),     # out
        (2.99,  3.19,  -12.00, -8.055),     # outb
        (0.16,  0.39,  -12.00,  0.00),      # vss
        (4.00,  4.27,  -12.00,  0.00),      # vdd
    ],
    "metal3": [
        (2.225, 2.425, -7.435, -0.355),     # sae
        (0.00,  4.65,  -7.435, -7.225),
    ],
}

# contacts      x                                      y
SA_CUTS = [
    ((1.20, 1.71, 2.94, 3.45),                  (-0.92, -1.27, -1.62)),
    ((2.325,),                                  (-0.50, -7.33)),
    ((1.305, 3.345),                            (-2.28,)),
    ((1.05, 1.56, 2.07, 2.58, 3.09, 3.60),      (-2.80,)),
    ((2.835,),                                  (-3.32,)),
    ((2.01,),                                   (-3.71,)),
    ((1.695, 2.325, 2.955),                     (-4.15, -4.585, -5.015, -5.45)),
    ((0.555, 1.185, 3.465, 4.095),              (-5.45,)),
    ((0.87, 3.78),                              (-5.85,)),
    ((1.815, 2.325, 2.835),                     (-6.75,)),
    ((1.05, 1.56, 2.325, 3.09, 3.60, 4.18),     (-8.20,)),
    ((1.305,),                                  (-8.63,)),
    ((1.815, 2.835),                            (-9.02,)),
    ((3.345,),                                  (-9.41,)),
    ((1.05, 2.07, 2.58, 3.60),                  (-9.95,)),
    ((3.64, 4.15),                              (-10.75,)),
    ((4.26,),                                   (-0.55, -1.05, -1.55, -2.05, -2.55, -3.00)),
    ((0.29,),                                   (-6.00, -6.50, -7.00, -7.50, -8.00)),
    (tuple(0.75 + 0.5 * i for i in range(8)),   (-11.55,)),
]

# via1          x                                      y
SA_VIAS = [
    ((1.20, 1.71, 2.94, 3.45),                  (-1.00, -1.50)),
    ((2.325,),                                  (-0.50, -7.33)),
    ((2.58,),                                   (-2.80, -3.71)),
    ((1.20,),                                   (-3.32, -4.16)),
    ((3.45,),                                   (-3.71, -4.16)),
    ((1.56, 3.09),                              (-8.20, -9.95)),
    ((3.60,),                                   (-8.63, -9.95)),
    ((1.05,),                                   (-9.41, -9.95)),
    ((4.135,),                                  (-2.28, -11.55)),
    ((0.275,),                                  (-1.50, -5.45, -9.00)),
]


def draw_sense_amp(d):
    for layer, boxes in SA_BOXES.items():
        for x1, x2, y1, y2 in boxes:
            d.box(layer, x1, y1, x2, y2)
    for xs, ys in SA_CUTS:
        for x in xs:
            for y in ys:
                d.cut(x, y)
    for xs, ys in SA_VIAS:
        for x in xs:
            for y in ys:
                d.square("via1", x, y, VIA)
    for y in (-0.50, -7.33):
        d.square("via2", 2.325, y, VIA)

    d.pin("metal3", "sae", 1.0, -7.435, 1.8, -7.225)
    d.pin("metal2", "out", 1.46, -SA_H, 1.66, 0.8 - SA_H)
    d.pin("metal2", "outb", 2.99, -SA_H, 3.19, 0.8 - SA_H)


def write(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    bit = draw_cell(layout)
    column = draw_column(layout, bit)
    write(layout, bit, folder / "as8_cell.gds")
    write(layout, column, folder / "column.gds")


if __name__ == "__main__":
    main(sys.argv[1])
