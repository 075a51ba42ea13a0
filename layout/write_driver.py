#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# write_driver.py    bitline write driver at the column pitch
# ---------------------------------------------------------------------------
"""Draw the write driver of one column with klayout.db.

Usage: .venv/bin/python layout/write_driver.py build/layout
"""

import sys
from pathlib import Path

from rules import CUT, VIA, Drawing, new_layout, write

CELL_W = 5.07
CELL_H = 3.30
CENTRE = CELL_W / 2
PITCH  = CUT + 0.18         # contacts in a row, Cnt.b

# Drawn with y = 0 on the column's top edge. The keepers continue the
# precharge NWell, and bl and blb meet the column's lines at the same x.
BL_X = 0.63

# keeper row, y
P_Y      = (0.42, 0.72)     # keepers and well ties, w=0.30
DP_Y     = (0.31, 0.76)     # data inverter pmos, w=0.45
P_CONT   = 0.57
WELL_TOP = 1.10             # NWell and pSD
KEEP_TAP = 0.97

# pull-down row, y
N_Y     = (1.70, 2.70)      # stacks, w=1.00
DN_Y    = (1.70, 2.00)      # data inverter nmos, w=0.30
N_CONTS = (1.86, 1.86 + PITCH, 1.86 + 2 * PITCH)
TIE_Y   = (2.33, 2.63)
GAP_Y   = 1.45              # db and d gate taps below the stacks
WEN_Y   = 2.95              # wen gate taps above the stacks

# columns, x: bitline contacts, enable gate, data gate, vss contacts
WEN_GATE  = (0.82, 0.95)
DATA_GATE = (1.13, 1.26)
SOURCE_X  = 1.45

# keepers share the enable gate's column, x
KEEP_GATE = WEN_GATE
KEEP_VDD  = 1.14
KEEP_UP   = 1.13            # keeper gate tap and its metal2 riser
TIE_X     = 1.71

# data inverter, x
INV_DRAIN  = CENTRE - 0.255
INV_SOURCE = CENTRE + 0.255
D_X        = 3.10

# metal3, y
VDD_RAIL = (0.38, 0.76)
CROSS_BL = 1.12             # bl to the blb keeper's gate
CROSS_BLB = 1.65            # blb to the bl keeper's gate
VSS_RAIL = (2.01, 2.39)
WEN_RAIL = (2.85, 3.05)


def mirror(x1, x2):
    return CELL_W - x2, CELL_W - x1


def draw_write_driver(layout):
    cell = layout.create_cell("write_driver")
    d = Drawing(layout, cell)

    def both(layer, x1, y1, x2, y2):
        d.box(layer, x1, y1, x2, y2)
        x1, x2 = mirror(x1, x2)
        d.box(layer, x1, y1, x2, y2)

    def places(x, pair):
        return (x, CELL_W - x) if pair else (x,)

    def cut(x, y, pair=True):
        for x_at in places(x, pair):
            d.cut(x_at, y)

    def via1(x, y, pair=True, landing=0.29, height=0.21):
        """Via1 on a metal1 landing of the given size."""
        for x_at in places(x, pair):
            d.square("via1", x_at, y, VIA)
            if landing:
                d.box("metal1", x_at - landing / 2, y - height / 2, x_at + landing / 2, y + height / 2)

    def up(x, y, pair=True, landing=0.29):
        """Metal1 up to metal3."""
        via1(x, y, pair, landing)
        for x_at in places(x, pair):
            d.square("metal2", x_at, y, 0.38)
            d.square("via2", x_at, y, VIA)

    # wells and implants
    d.box("nwell", 0, 0, CELL_W, WELL_TOP)
    both("psd", 0.30, 0, 1.47, WELL_TOP)
    d.box("psd", CENTRE - 0.585, 0, CENTRE + 0.585, WELL_TOP)
    d.box("psd", CENTRE - 0.635, TIE_Y[0] - 0.03, CENTRE + 0.635, TIE_Y[1] + 0.03)

    # keepers, w=0.30: bl, gate blb, vdd, and the mirror
    both("activ", BL_X - 0.15, P_Y[0], KEEP_VDD + 0.15, P_Y[1])
    cut(BL_X, P_CONT)
    cut(KEEP_VDD, P_CONT)
    via1(BL_X, P_CONT, height=0.33)
    both("gatpoly", KEEP_GATE[0], P_Y[0] - 0.18, KEEP_GATE[1], KEEP_TAP)
    both("gatpoly", KEEP_GATE[0], KEEP_TAP - 0.15, KEEP_UP + 0.17, KEEP_TAP + 0.15)
    cut(KEEP_UP, KEEP_TAP)
    via1(KEEP_UP, KEEP_TAP, landing=0.45)

    # well ties
    both("activ", TIE_X - 0.21, P_Y[0], TIE_X + 0.21, P_Y[1])
    cut(TIE_X, P_CONT)

    # data inverter pmos, w=0.45: db, gate d, vdd
    d.box("activ", INV_DRAIN - 0.15, DP_Y[0], INV_SOURCE + 0.15, DP_Y[1])
    cut(INV_DRAIN, P_CONT, pair=False)
    cut(INV_SOURCE, P_CONT, pair=False)
    via1(INV_DRAIN, P_CONT, pair=False, landing=0)
    d.box("metal1", INV_DRAIN - 0.245, P_CONT - 0.105, INV_DRAIN + 0.185, P_CONT + 0.105)

    # vdd: keeper sources, well ties and the inverter source
    d.box("metal1", KEEP_VDD - 0.13, P_CONT - 0.105, TIE_X + 0.13, P_CONT + 0.105)
    d.box("metal1", INV_SOURCE - 0.13, P_CONT - 0.105, CELL_W - KEEP_VDD + 0.13, P_CONT + 0.105)
    for x in (TIE_X, CELL_W - TIE_X):
        d.square("via1", x, P_CONT, VIA)
        d.box("metal1", x - 0.105, P_CONT - 0.145, x + 0.105, P_CONT + 0.145)
        d.box("metal2", x - 0.145, P_CONT - 0.25, x + 0.145, P_CONT + 0.25)
        d.square("via2", x, P_CONT, VIA)
    d.box("metal3", 0, VDD_RAIL[0], CELL_W, VDD_RAIL[1])

    # keeper cross-coupling
    # Each keeper gate rises on metal2 to a metal3 line that ends on the far
    # bitline. The two lines are mirror images one pitch apart, and each
    # riser reaches the upper line, so bl and blb cross the same shapes.
    both("metal2", KEEP_UP - 0.10, KEEP_TAP - 0.145, KEEP_UP + 0.10, CROSS_BLB + 0.145)
    for x, y in ((CELL_W - KEEP_UP, CROSS_BL), (BL_X, CROSS_BL),
                 (KEEP_UP, CROSS_BLB), (CELL_W - BL_X, CROSS_BLB)):
        d.square("via2", x, y, VIA)
    d.box("metal3", BL_X - 0.145, CROSS_BL - 0.10, CELL_W - KEEP_UP + 0.145, CROSS_BL + 0.10)
    d.box("metal3", KEEP_UP - 0.145, CROSS_BLB - 0.10, CELL_W - BL_X + 0.145, CROSS_BLB + 0.10)

    # pull-down stacks, w=1.00: bl, gate wen, gate db, vss, and the mirror
    # with blb and d
    both("activ", BL_X - 0.15, N_Y[0], SOURCE_X + 0.15, N_Y[1])
    for y in N_CONTS:
        cut(BL_X, y)
        cut(SOURCE_X, y)
    both("gatpoly", WEN_GATE[0], N_Y[0] - 0.18, WEN_GATE[1], WEN_Y)
    both("gatpoly", DATA_GATE[0], GAP_Y - 0.065, DATA_GATE[1], N_Y[1] + 0.18)

    # bitlines, metal2 from the column's edge to the stack drains
    via1(BL_X, N_CONTS[0], landing=0)
    via1(BL_X, N_CONTS[-1], landing=0)
    both("metal1", BL_X - 0.105, N_CONTS[0] - 0.145, BL_X + 0.105, N_CONTS[-1] + 0.145)
    both("metal2", BL_X - 0.10, 0, BL_X + 0.10, N_CONTS[-1] + 0.145)

    # wen taps joined on metal1 and taken up at the centre
    both("gatpoly", 0.65, WEN_Y - 0.15, WEN_GATE[1], WEN_Y + 0.15)
    cut(0.80, WEN_Y)
    d.box("metal1", 0.80 - 0.13, WEN_Y - 0.08, CELL_W - 0.80 + 0.13, WEN_Y + 0.08)
    up(CENTRE, WEN_Y, pair=False)
    d.box("metal3", 0, WEN_RAIL[0], CELL_W, WEN_RAIL[1])

    # data inverter nmos, w=0.30, on one gate with the pmos
    d.box("activ", INV_DRAIN - 0.15, DN_Y[0], INV_SOURCE + 0.15, DN_Y[1])
    d.box("gatpoly", CENTRE - 0.065, DP_Y[0] - 0.18, CENTRE + 0.065, DN_Y[1] + 0.18)
    y_dn = (DN_Y[0] + DN_Y[1]) / 2
    cut(INV_DRAIN, y_dn, pair=False)
    cut(INV_SOURCE, y_dn, pair=False)

    # db: inverter drains on metal2, then to the bl stack's data gate
    via1(INV_DRAIN, y_dn, pair=False)
    d.box("metal2", INV_DRAIN - 0.10, P_CONT - 0.145, INV_DRAIN + 0.10, y_dn + 0.145)
    d.box("gatpoly", DATA_GATE[0], GAP_Y - 0.15, DATA_GATE[0] + 0.30, GAP_Y + 0.15)
    cut(DATA_GATE[0] + 0.15, GAP_Y, pair=False)
    d.box("metal1", DATA_GATE[0] + 0.02, GAP_Y - 0.08, INV_DRAIN + 0.08, GAP_Y + 0.08)
    d.box("metal1", INV_DRAIN - 0.08, GAP_Y - 0.08, INV_DRAIN + 0.08, y_dn)

    # d: inverter gate to the blb stack's data gate, tapped up to the pin
    d.box("gatpoly", CENTRE, GAP_Y - 0.065, mirror(*DATA_GATE)[1], GAP_Y + 0.065)
    d.box("gatpoly", D_X - 0.15, GAP_Y - 0.15, D_X + 0.15, GAP_Y + 0.15)
    d.cut(D_X, GAP_Y)
    via1(D_X, GAP_Y, pair=False, landing=0.43)
    d.box("metal2", D_X - 0.10, GAP_Y - 0.145, D_X + 0.10, CELL_H)

    # substrate tie
    d.box("activ", CENTRE - 0.605, TIE_Y[0], CENTRE + 0.605, TIE_Y[1])
    y_tie = (TIE_Y[0] + TIE_Y[1]) / 2
    for x in (CENTRE - PITCH, CENTRE, CENTRE + PITCH):
        d.cut(x, y_tie)

    # vss: stack sources, tie and the inverter source
    both("metal1", SOURCE_X - 0.105, N_CONTS[0] - 0.13, SOURCE_X + 0.105, N_CONTS[-1] + 0.13)
    d.box("metal1", SOURCE_X - 0.105, y_tie - 0.08, CELL_W - SOURCE_X + 0.105, y_tie + 0.08)
    d.box("metal1", INV_SOURCE - 0.13, y_dn - 0.08, CELL_W - SOURCE_X, y_dn + 0.08)
    up(SOURCE_X, N_CONTS[1], landing=0)
    d.box("metal3", 0, VSS_RAIL[0], CELL_W, VSS_RAIL[1])

    # pins
    d.pin("metal2", "bl", BL_X - 0.10, 0, BL_X + 0.10, 0.30)
    d.pin("metal2", "blb", CELL_W - BL_X - 0.10, 0, CELL_W - BL_X + 0.10, 0.30)
    d.pin("metal2", "d", D_X - 0.10, CELL_H - 0.30, D_X + 0.10, CELL_H)
    d.pin("metal3", "wen", 0.10, WEN_RAIL[0], 0.50, WEN_RAIL[1])
    d.pin("metal3", "vdd", 0.10, VDD_RAIL[0], 0.50, VDD_RAIL[1])
    d.pin("metal3", "vss", 0.10, VSS_RAIL[0], 0.50, VSS_RAIL[1])
    return cell


def main(folder):
    folder = Path(folder)
    layout = new_layout()
    cell = draw_write_driver(layout)
    write(layout, cell, folder / "write_driver.gds")


if __name__ == "__main__":
    main(sys.argv[1])
