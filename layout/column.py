# ---------------------------------------------------------------------------
# column.py    AS8 cell and bit column layout
# ---------------------------------------------------------------------------
"""Draw the AS8 cell and one bit column of brusram with klayout.db.

Usage: .venv/bin/python layout/column.py build/layout
"""

import math
import sys
from pathlib import Path

import klayout.db as kdb

from rules import CUT, VIA, Drawing, new_layout, write

ROWS = 16

# pull-up widths, drawn from these so that a resize moves the right half
PL_W = 0.15
HP_W = 0.15
PR_W = 0.15

# cell columns, x
STACK_X  = 0.20             # wordline via stack
BL_X     = 0.63             # bl line, its contacts and the nl finger
HN_X     = 1.19             # hn contacts and the vss rail
VSS_M2   = (1.09, 1.29)
PL_X     = (1.99, 1.99 + PL_W)
HP_X     = (PL_X[1] + 0.37, PL_X[1] + 0.37 + HP_W)   # notch wide enough for Act.e
P_CUT_X  = (PL_X[1] + HP_X[0]) / 2                   # shared drain and source of pl and hp
QB_TAP_X = HP_X[1] + 0.22                            # gate of pl and hp onto qb
PR_X     = (QB_TAP_X + 0.51, QB_TAP_X + 0.51 + PR_W)
PR_CUT_X = (PR_X[0] + PR_X[1]) / 2
Q_SPINE  = PR_X[1] + 0.20                            # gate of nr and pr down to its tap
WELL_X   = (1.68, PR_CUT_X + 0.15 + 0.31)            # NWell and pSD

# cell outline
CELL_W = math.ceil((WELL_X[1] + 1.14) * 100 - 1e-6) / 100
CELL_H = 1.37
CENTRE = CELL_W / 2

# Every shape of the cell is mirrored about CENTRE except the storage node
# wiring, hn, hp and the P devices, which sit between the two vss rails.
# bl and blb then see the same shapes at the same distances.

# cell rows, y: bitline contacts at 0, vss and vdd at CELL_H
Y_STORE  = 0.66             # q and qb contacts
Y_WL     = CELL_H / 2       # metal3 wordline, so mirroring does not move it
Y_QB_TAP = 1.005
Y_Q_TAP  = 0.26


def mirror(x1, x2):
    return CELL_W - x2, CELL_W - x1


# active areas  x from  x to    y from  y to
ACTIVES = [
    (0.48,  0.78,  -0.15,  0.15),     # bl contact
    (0.53,  0.73,   0.15,  0.51),     # al, w=0.20
    (0.43,  1.34,   0.51,  0.81),     # q
    (0.43,  0.83,   0.81,  1.52),     # nl, w=0.40, and vss
    (1.04,  1.34,   0.81,  1.52),     # hn, w=0.30, and vss
    (*mirror(0.48, 0.78), -0.15, 0.15),                 # blb contact
    (*mirror(0.54, 0.72), 0.15, 0.51),                  # ar, w=0.18
    (*mirror(0.43, 0.83), 0.51, 1.52),                  # qb, nr w=0.40 and vss
    (PL_X[0], HP_X[1], 0.51, 0.81),                     # q
    (*PL_X, 0.81, 1.22),                                # pl
    (*HP_X, 0.81, 1.22),                                # hp
    (PL_X[0], HP_X[1], 1.22, 1.52),                     # vdd
    (PR_CUT_X - 0.15, PR_CUT_X + 0.15, 0.51, 0.81),     # qb
    (*PR_X, 0.81, 1.22),                                # pr
    (PR_CUT_X - 0.15, PR_CUT_X + 0.15, 1.22, 1.52),     # vdd
]

# gates         x from  x to    y from  y to
GATES = [
    (0.05,  0.91,  0.22,  0.44),      # al, l=0.22, and wordline pad
    (*mirror(0.05, 0.91), 0.22, 0.42),                  # ar, l=0.20
    (0.05,  0.35,  0.18,  0.48),
    (*mirror(0.05, 0.35), 0.18, 0.48),
    (0.25,  1.92,  0.88,  1.01),      # nl and hn, l=0.13, gate qb
    (1.81, PL_X[1] + 0.07, 0.88, 1.14),                 # pl, l=0.26
    (PL_X[1] + 0.07, HP_X[1] + 0.18, 0.88, 1.15),       # hp, l=0.27
    (QB_TAP_X - 0.15, QB_TAP_X + 0.15, 0.855, 1.155),   # qb tap
    (PR_X[1] + 0.07, CELL_W - 0.25, 0.88, 1.01),        # nr, l=0.13, gate q
    (PR_X[0] - 0.18, PR_X[1] + 0.18, 0.88, 1.10),       # pr, l=0.22
    (Q_SPINE, Q_SPINE + 0.13, 0.11, 1.01),              # q spine down to the tap
    (P_CUT_X - 0.15, Q_SPINE + 0.13, 0.11, 0.24),
    (P_CUT_X - 0.15, P_CUT_X + 0.15, 0.11, 0.41),       # q tap
]


# ---------------------------------------------------------------------------
# AS8 cell
# ---------------------------------------------------------------------------

def draw_bit(layout):
    """The array cell, without ties."""
    cell = layout.create_cell("as8_bit")
    d = Drawing(layout, cell)

    # devices
    for x1, x2, y1, y2 in ACTIVES:
        d.box("activ", x1, y1, x2, y2)
    for x1, x2, y1, y2 in GATES:
        d.box("gatpoly", x1, y1, x2, y2)
    d.box("nwell", WELL_X[0], -0.05, WELL_X[1], 1.83)
    d.box("psd", WELL_X[0], -0.05, WELL_X[1], 1.70)

    # bitline contacts, shared with the mirrored neighbour
    for x in (BL_X, CELL_W - BL_X):
        d.cut(x, 0)
        d.square("via1", x, 0, VIA)
        d.box("metal1", x - 0.145, -0.16, x + 0.145, 0.16)
    d.box("metal2", BL_X - 0.10, -0.145, BL_X + 0.10, CELL_H + 0.145)
    d.box("metal2", CELL_W - BL_X - 0.10, -0.145, CELL_W - BL_X + 0.10, CELL_H + 0.145)

    # wordline via stacks
    for x in (STACK_X, CELL_W - STACK_X):
        d.cut(x, 0.33)
        d.square("via1", x, 0.33, VIA)
        d.square("via2", x, Y_WL, VIA)
        d.box("metal1", x - 0.105, 0.13, x + 0.105, 0.58)
        d.box("metal2", x - 0.12, 0.185, x + 0.12, Y_WL + 0.145)
    d.box("metal3", 0, Y_WL - 0.10, CELL_W, Y_WL + 0.10)

    # storage nodes and cross-coupling
    for x in (BL_X, HN_X, P_CUT_X, PR_CUT_X, CELL_W - BL_X):
        d.cut(x, Y_STORE)
    d.box("metal1", 0.50, Y_STORE - 0.08, P_CUT_X + 0.13, Y_STORE + 0.08)
    d.cut(P_CUT_X, Y_Q_TAP)
    d.box("metal1", P_CUT_X - 0.08, Y_Q_TAP - 0.13, P_CUT_X + 0.08, Y_STORE + 0.08)
    d.cut(QB_TAP_X, Y_QB_TAP)
    d.box("metal1", QB_TAP_X - 0.13, Y_QB_TAP - 0.08, QB_TAP_X + 0.13, Y_QB_TAP + 0.08)
    d.box("metal1", QB_TAP_X - 0.08, Y_STORE - 0.08, QB_TAP_X + 0.08, Y_QB_TAP + 0.08)
    d.box("metal1", QB_TAP_X - 0.08, Y_STORE - 0.08, CELL_W - 0.50, Y_STORE + 0.08)

    # vss, on the rails beside the bitlines
    for x in (BL_X, HN_X, CELL_W - BL_X):
        d.cut(x, CELL_H)
    for x1, x2 in (VSS_M2, mirror(*VSS_M2)):
        x = (x1 + x2) / 2
        d.square("via1", x, CELL_H, VIA)
        d.box("metal2", x1, -0.145, x2, CELL_H + 0.145)
    for x1, x2 in ((0.50, 1.295), mirror(0.50, 1.295)):
        d.box("metal1", x1, CELL_H - 0.145, x2, CELL_H + 0.145)

    # vdd, on the rail at the centre
    for x in (P_CUT_X, PR_CUT_X):
        d.cut(x, CELL_H)
    d.box("metal1", P_CUT_X - 0.13, CELL_H - 0.08, PR_CUT_X + 0.13, CELL_H + 0.08)
    d.square("via1", CENTRE, CELL_H, VIA)
    d.box("metal1", CENTRE - 0.145, CELL_H - 0.105, CENTRE + 0.145, CELL_H + 0.105)
    d.box("metal2", CENTRE - 0.10, -0.145, CENTRE + 0.10, CELL_H + 0.145)
    return cell


def draw_cell(layout, bit, ties):
    """The standalone cell: the array cell and a tie row above it."""
    cell = layout.create_cell("as8_cell")
    cell.insert(kdb.DCellInstArray(bit.cell_index(), kdb.DTrans()))
    cell.insert(kdb.DCellInstArray(ties.cell_index(), kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, CELL_H))))
    d = Drawing(layout, cell)
    d.pin("metal2", "bl", BL_X - 0.10, 0.3, BL_X + 0.10, 1.0)
    d.pin("metal2", "blb", CELL_W - BL_X - 0.10, 0.3, CELL_W - BL_X + 0.10, 1.0)
    d.pin("metal3", "wl", 1.0, Y_WL - 0.10, 1.8, Y_WL + 0.10)
    d.pin("metal2", "vdd", CENTRE - 0.10, 0.3, CENTRE + 0.10, 1.0)
    d.pin("metal2", "vss", VSS_M2[0], 0.3, VSS_M2[1], 1.0)
    return cell


# ---------------------------------------------------------------------------
# Tie row
# ---------------------------------------------------------------------------

# Drawn below y = 0 against the vss and vdd edge of a mirrored cell. The
# grounded metal3 line sits one wordline pitch from the nearest wordline, so
# the end rows see the same neighbours as the inner rows. The metal3 lines
# also join the two vss rails and carry vdd to the sense amplifier.
def draw_ties(layout):
    cell = layout.create_cell("as8_ties")
    d = Drawing(layout, cell)

    # substrate ties
    for x1, x2 in ((0.43, 0.90), mirror(0.43, 0.90)):
        d.box("activ", x1, -1.05, x2, -0.60)
        d.box("psd", x1 - 0.03, -1.08, x2 + 0.03, -0.57)
    for x, rail in ((BL_X, HN_X), (CELL_W - BL_X, CELL_W - HN_X)):
        d.cut(x, -0.825)
        d.square("via1", rail, -0.90, VIA)
        d.box("metal1", min(x, rail) - 0.13, -1.05, max(x, rail) + 0.13, -0.74)
        d.square("via2", rail, -Y_WL, VIA)
    for x1, x2 in (VSS_M2, mirror(*VSS_M2)):
        d.box("metal2", x1, -1.045, x2, 0)
    for x in (BL_X, CELL_W - BL_X):
        d.box("metal2", x - 0.10, -CELL_H, x + 0.10, 0)
    d.box("metal3", 0, -Y_WL - 0.10, CELL_W, -Y_WL + 0.10)

    # well tie
    d.box("nwell", WELL_X[0], -CELL_H, WELL_X[1], 0)
    d.box("activ", CENTRE - 0.355, -1.05, CENTRE + 0.355, -0.60)
    d.cut(CENTRE, -0.825)
    d.square("via1", CENTRE, -0.825, VIA)
    d.box("metal1", CENTRE - 0.155, -0.98, CENTRE + 0.155, -0.67)
    d.square("via2", CENTRE, -1.155, VIA)
    d.box("metal2", CENTRE - 0.10, -1.305, CENTRE + 0.10, 0)
    d.box("metal3", 0.48, -1.255, CELL_W - 0.48, -1.055)
    return cell


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------

def draw_column(layout, bit, ties):
    cell = layout.create_cell("column")
    d = Drawing(layout, cell)

    # cells, mirrored in pairs so that bitline contacts fall on odd edges
    for row in range(ROWS):
        if row % 2:
            trans = kdb.DTrans(kdb.DVector(0, row * CELL_H))
        else:
            trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, (row + 1) * CELL_H))
        cell.insert(kdb.DCellInstArray(bit.cell_index(), trans))
        y = row * CELL_H + Y_WL
        d.pin("metal3", f"wl{row}", 1.0, y - 0.10, 1.8, y + 0.10)

    # tie rows at both ends
    top = ROWS * CELL_H
    cell.insert(kdb.DCellInstArray(ties.cell_index(), kdb.DTrans()))
    cell.insert(kdb.DCellInstArray(ties.cell_index(), kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, top))))

    draw_precharge(d, top + CELL_H)
    draw_sense_amp(d, -CELL_H)

    d.pin("metal2", "bl", BL_X - 0.10, 1.0, BL_X + 0.10, 1.8)
    d.pin("metal2", "blb", CELL_W - BL_X - 0.10, 1.0, CELL_W - BL_X + 0.10, 1.8)
    d.pin("metal2", "vdd", CENTRE - 0.10, 1.0, CENTRE + 0.10, 1.8)
    d.pin("metal2", "vss", VSS_M2[0], 1.0, VSS_M2[1], 1.8)
    cell.transform(kdb.DTrans(0, CELL_H + SA_H))
    return cell


# ---------------------------------------------------------------------------
# Precharge
# ---------------------------------------------------------------------------

# One P diffusion: vdd, pl, bl, eq, blb, pr, vdd, mirrored about CENTRE.
PRE_W = {"pl": 0.80, "eq": 0.50}
PRE_Y = 0.30                # device bottom above the tie row
PRE_TOP = 1.80


def draw_precharge(d, base):
    y0 = base + PRE_Y
    y1 = y0 + PRE_W["pl"]
    ym = (y0 + y1) / 2
    eq = PRE_W["eq"] / 2
    d.box("nwell", 0, base - 0.02, CELL_W, base + PRE_TOP)
    d.box("psd", CENTRE - 1.245, base, CENTRE + 1.245, base + 1.40)

    # devices
    for x1, x2 in ((CENTRE - 0.945, CENTRE - 0.135), mirror(CENTRE - 0.945, CENTRE - 0.135)):
        d.box("activ", x1, y0, x2, y1)
    d.box("activ", CENTRE - 0.135, ym - eq, CENTRE + 0.135, ym + eq)
    for x1, x2 in ((CENTRE - 0.605, CENTRE - 0.475), (CENTRE - 0.065, CENTRE + 0.065),
                   mirror(CENTRE - 0.605, CENTRE - 0.475)):
        d.box("gatpoly", x1, y0 - 0.18, x2, y1 + 0.18)
    d.box("gatpoly", CENTRE - 0.605, y1 + 0.18, CENTRE + 0.605, y1 + 0.31)
    d.stack(CENTRE, y1 + 0.25)
    d.pin("metal3", "pre_n", 1.0, y1 + 0.15, 1.8, y1 + 0.35)
    d.box("metal3", 0, y1 + 0.15, CELL_W, y1 + 0.35)
    contacts = [y0 + 0.23, y1 - 0.23]

    # supply
    for x in (CENTRE - 0.795, CENTRE + 0.795):
        for y in contacts:
            d.cut(x, y)
        d.box("metal1", x - 0.08, base - 0.025, x + 0.08, y1 - 0.10)
    d.box("metal1", CENTRE - 0.875, base - 0.025, CENTRE + 0.875, base + 0.185)
    d.square("via1", CENTRE, base + 0.08, VIA)
    d.box("metal2", CENTRE - 0.10, base - 0.10, CENTRE + 0.10, base + 0.225)

    # bitlines
    for x, line in ((CENTRE - 0.285, BL_X), (CENTRE + 0.285, CELL_W - BL_X)):
        for y in contacts:
            d.cut(x, y)
        d.box("metal1", x - 0.08, y0 + 0.10, x + 0.08, y1 - 0.10)
        d.square("via1", x, ym, VIA)
        d.box("metal1", x - 0.105, ym - 0.145, x + 0.105, ym + 0.145)
        d.box("metal2", line - 0.10, base - 0.10, line + 0.10, base + PRE_TOP)
        d.box("metal2", min(x, line) - 0.10, ym - 0.10, max(x, line) + 0.10, ym + 0.10)
        d.box("metal2", x - 0.10, ym - 0.145, x + 0.10, ym + 0.145)


# ---------------------------------------------------------------------------
# Sense amplifier
# ---------------------------------------------------------------------------

# Drawn below y = 0 and shifted up with the column. Rows from the top:
# isolation, latch pmos, latch nmos, tail, output pmos, output nmos, sae
# inverter nmos and pmos. Every 'a' device is the mirror image of its 'b'
# device about CENTRE. sense and senseb each cross to the far gates twice on
# metal2, once beside a pmos row and once beside an nmos row, so the two
# nodes carry the same wiring.
SA_H = 11.10

# Output stage widths, drawn from these. ona, onb, sn and sp can grow to 0.30
# and opa (with opb) stays at most 0.60 before a row has to move.
SA_W = {"ona": 0.30, "onb": 0.20, "opa": 0.60, "sn": 0.20, "sp": 0.30}

# metal2 rails across the amplifier, y
SA_VDD = (-2.06, -6.76, -10.53)
SA_VSS = (-3.64, -5.54, -8.35, -9.61)


def draw_sense_amp(d, base):
    def box(layer, x1, y1, x2, y2):
        d.box(layer, x1, base + y1, x2, base + y2)

    def both(layer, x1, y1, x2, y2):
        box(layer, x1, y1, x2, y2)
        x1, x2 = mirror(x1, x2)
        box(layer, x1, y1, x2, y2)

    def cut(x, y, pair=True):
        d.cut(x, base + y)
        if pair:
            d.cut(CELL_W - x, base + y)

    def via1(x, y, pair=True):
        for x_at in ((x, CELL_W - x) if pair else (x,)):
            d.square("via1", x_at, base + y, VIA)

    def pad(x, y):
        """Metal1 on a contact with room for a via1 above it."""
        both("metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    # wells and implants
    box("nwell", 0, -2.70, CELL_W, 0)
    box("psd", 0.18, -2.70, CELL_W - 0.18, -0.05)
    box("nwell", 0, -7.37, CELL_W, -6.15)
    box("psd", 0.58, -7.37, CELL_W - 0.58, -6.15)
    box("nwell", 0, -SA_H, CELL_W, -10.07)
    box("psd", 1.75, -SA_H, CELL_W - 1.75, -10.07)

    # rails
    for y in SA_VDD + SA_VSS:
        box("metal2", 0.015, y - 0.10, CELL_W - 0.015, y + 0.10)
    for y in SA_VSS:
        d.square("via2", 0.16, base + y, VIA)
        d.square("via2", CELL_W - 0.16, base + y, VIA)
    for y in SA_VDD:
        d.square("via2", 0.59, base + y, VIA)
        d.square("via2", CELL_W - 0.59, base + y, VIA)
    both("metal3", 0.05, -SA_H, 0.27, 0.77)
    both("metal3", 0.48, -SA_H, 0.70, 0.27)

    # isolation, w=1.00
    both("activ", 0.48, -1.45, 1.29, -0.45)
    both("gatpoly", 0.82, -1.63, 0.95, -0.19)
    box("gatpoly", 0.82, -0.32, CELL_W - 0.82, -0.19)
    for y in (-0.62, -0.96, -1.30):
        cut(BL_X, y)
        cut(1.14, y)
    via1(BL_X, -0.62)
    via1(BL_X, -1.30)
    both("metal1", BL_X - 0.105, -1.445, BL_X + 0.105, -0.475)
    both("metal2", BL_X - 0.10, -1.445, BL_X + 0.10, 0)
    d.stack(CENTRE, base - 0.34)

    # latch pmos, w=0.60
    both("activ", 0.99, -2.36, 1.805, -1.76)
    cut(1.14, -2.06)
    cut(1.65, -2.06)
    pad(1.65, -2.06)
    via1(1.65, -2.06)

    # latch nmos, w=1.60, with its gate spine from the pmos row
    both("activ", 0.93, -4.94, 1.86, -3.34)
    both("gatpoly", 1.33, -3.16, 1.46, -1.58)
    both("gatpoly", 1.27, -5.12, 1.52, -3.16)
    for y in (-3.49, -3.83, -4.17, -4.51):
        cut(1.08, y)
    for y in (-3.83, -4.17, -4.51):
        cut(1.71, y)

    # latch nodes, each a metal1 column from the isolation to the outputs
    both("metal1", 1.00, -7.925, 1.245, -0.49)

    # latch cross-coupling: sense to the right spine near the pmos row,
    # senseb to the left spine near the nmos row
    for x_tap, y, x_node in ((CELL_W - 1.61, -2.60, 1.14), (1.61, -3.10, CELL_W - 1.14)):
        spine = 1.46 if x_tap < CENTRE else CELL_W - 1.46
        box("gatpoly", min(x_tap, spine), y - 0.065, max(x_tap, spine), y + 0.065)
        box("gatpoly", x_tap - 0.15, y - 0.15, x_tap + 0.15, y + 0.15)
        cut(x_tap, y, pair=False)
        box("metal1", x_tap - 0.15, y - 0.15, x_tap + 0.15, y + 0.15)
        via1(x_tap, y, pair=False)
        via1(x_node, y, pair=False)
        box("metal2", min(x_tap, x_node) - 0.145, y - 0.10, max(x_tap, x_node) + 0.145, y + 0.10)

    # tail, two fingers of 0.60
    box("activ", CENTRE - 0.66, -5.84, CENTRE + 0.66, -5.24)
    for x in (CENTRE - 0.32, CENTRE + 0.19):
        box("gatpoly", x, -6.02, x + 0.13, -5.06)
    box("gatpoly", CENTRE - 0.32, -6.30, CENTRE + 0.32, -6.00)
    for x in (CENTRE - 0.51, CENTRE, CENTRE + 0.51):
        cut(x, -5.54, pair=False)
    for x in (CENTRE - 0.51, CENTRE + 0.51):
        box("metal1", x - 0.155, -5.695, x + 0.155, -5.385)
        via1(x, -5.54, pair=False)
    both("metal1", 1.63, -5.08, 1.79, -3.70)
    box("metal1", 1.63, -5.08, CELL_W - 1.63, -4.92)
    box("metal1", CENTRE - 0.08, -5.67, CENTRE + 0.08, -4.92)
    d.stack(CENTRE, base - 6.15)

    # output pmos: sense, opa, pullup, opb, out
    y_top = -6.46
    y_bottom = y_top - SA_W["opa"]
    y_mid = (y_top + y_bottom) / 2
    both("activ", 0.99, y_bottom, 2.34, y_top)
    cut(1.14, y_mid)
    cut(2.19, y_mid)
    both("activ", 0.25, -7.06, 0.55, -6.46)     # well tie
    cut(0.40, -6.76)
    pad(0.40, -6.76)
    via1(0.40, -6.76)

    # output nmos: vss, ona, out, onb, vss shared across the centre
    y_top = -8.05
    land = max(0.30, SA_W["ona"], SA_W["onb"])
    both("activ", 0.99, y_top - land, 1.29, y_top)
    both("activ", 1.29, y_top - SA_W["ona"], 1.50, y_top)
    both("activ", 1.50, y_top - land, 1.80, y_top)
    both("activ", 1.80, y_top - SA_W["onb"], 2.07, y_top)
    box("activ", 2.07, y_top - land, CELL_W - 2.07, y_top)
    y_row = y_top - 0.15
    for x in (1.14, 1.65, 2.22):
        cut(x, y_row)

    # output gate spines: senseb and saeb on the left, mirrored on the right
    both("gatpoly", 1.33, -8.53, 1.46, -6.28)
    both("gatpoly", 1.87, -8.60, 2.00, -6.28)
    box("gatpoly", 1.87, -8.60, CELL_W - 1.87, -8.47)

    # output cross-coupling: senseb near the pmos row, sense near the nmos row
    for x_tap, y, x_node in ((0.70, -7.33, CELL_W - 1.14), (CELL_W - 0.70, -7.78, 1.14)):
        spine = 1.33 if x_tap < CENTRE else CELL_W - 1.33
        box("gatpoly", min(x_tap, spine), y - 0.065, max(x_tap, spine), y + 0.065)
        box("gatpoly", x_tap - 0.15, y - 0.15, x_tap + 0.15, y + 0.15)
        cut(x_tap, y, pair=False)
        via1(x_tap, y, pair=False)
        via1(x_node, y, pair=False)
        box("metal2", min(x_tap, x_node) - 0.145, y - 0.10, max(x_tap, x_node) + 0.145, y + 0.10)
    box("metal1", 0.59, -7.60, 0.81, -7.18)
    box("metal1", CELL_W - 0.81, -7.93, CELL_W - 0.59, -7.51)

    # outputs
    both("metal1", 2.11, -7.62, 2.27, -6.63)
    both("metal1", 1.57, -7.62, 2.27, -7.46)
    both("metal1", 1.57, -8.28, 1.73, -7.46)
    both("metal1", 1.52, -8.28, 1.78, y_row + 0.08)
    # The metal2 rails and crossings cover the outputs, so each output drops
    # to metal3 above the vdd rail and runs down to the latch below.
    both("metal1", 1.505, -6.65, 2.27, -6.49)
    both("metal1", 1.505, -6.495, 1.795, -6.205)
    via1(1.65, -6.35)
    both("metal2", 1.46, -6.45, 1.84, -6.07)
    for x in (1.65, CELL_W - 1.65):
        d.square("via2", x, base - 6.35, VIA)
    both("metal3", 1.55, -SA_H, 1.75, -6.205)
    d.pin("metal1", "out", 1.57, base - 8.28, 1.73, base - 7.90)
    d.pin("metal1", "outb", CELL_W - 1.73, base - 8.28, CELL_W - 1.57, base - 7.90)

    # output nmos sources, joined under the row and taken up at the centre
    both("metal1", 1.01, -8.28, 1.27, y_row + 0.08)
    both("metal1", 1.06, -8.62, 1.22, y_row + 0.08)
    both("metal1", 1.06, -8.62, 2.375, -8.46)
    both("metal1", 2.065, -8.62, 2.375, y_row + 0.08)
    via1(2.22, SA_VSS[2])

    # sae inverter nmos, with the saeb tap of the output spines above it
    c = CENTRE
    box("gatpoly", c - 0.15, -9.10, c + 0.15, -8.60)
    cut(c, -8.95, pair=False)
    y_top = -9.46
    box("activ", c - 0.44, y_top - 0.30, c - 0.14, y_top)
    box("activ", c - 0.14, y_top - SA_W["sn"], c + 0.14, y_top)
    box("activ", c + 0.14, y_top - 0.30, c + 0.44, y_top)
    cut(c - 0.29, y_top - 0.15, pair=False)
    cut(c + 0.29, y_top - 0.15, pair=False)
    box("metal1", c - 0.445, y_top - 0.305, c - 0.135, y_top + 0.005)
    via1(c - 0.29, y_top - 0.15, pair=False)

    # sae inverter pmos and the sae tap of both gates
    y_top = -10.38
    box("activ", c - 0.405, y_top - SA_W["sp"], c + 0.405, y_top)
    cut(c - 0.255, -10.53, pair=False)
    cut(c + 0.255, -10.53, pair=False)
    box("metal1", c - 0.41, -10.685, c - 0.10, -10.375)
    via1(c - 0.255, -10.53, pair=False)
    box("gatpoly", c - 0.065, y_top - SA_W["sp"] - 0.18, c + 0.065, -9.28)
    box("gatpoly", c - 1.005, -10.02 - 0.065, c + 0.065, -10.02 + 0.065)
    box("gatpoly", c - 1.005, -10.17, c - 0.705, -9.87)
    cut(c - 0.855, -10.02, pair=False)
    box("metal1", c - 1.01, -10.175, c - 0.70, -9.865)
    via1(c - 0.855, -10.02, pair=False)
    box("metal2", c - 1.0, -10.12, c + 0.145, -9.92)
    d.square("via2", c, base - 10.02, VIA)
    both("activ", 0.25, -10.80, 0.55, -10.38)   # well ties
    cut(0.40, -10.53)
    pad(0.40, -10.53)
    via1(0.40, -10.53)

    # saeb
    box("metal1", c - 0.13, -9.03, c + 0.45, -8.87)
    box("metal1", c + 0.175, -10.66, c + 0.37, -8.87)

    # sae, up the centre on metal3
    box("metal3", CENTRE - 0.10, -10.165, CENTRE + 0.10, -0.155)
    d.pin("metal3", "sae", CENTRE - 0.10, base - 5.0, CENTRE + 0.10, base - 4.2)


def main(folder):
    folder = Path(folder)
    layout = new_layout()
    bit = draw_bit(layout)
    ties = draw_ties(layout)
    cell = draw_cell(layout, bit, ties)
    column = draw_column(layout, bit, ties)
    write(layout, cell, folder / "as8_cell.gds")
    write(layout, column, folder / "column.gds")


if __name__ == "__main__":
    main(sys.argv[1])
