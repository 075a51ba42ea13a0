#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# output_latch.py    output latch and dout driver layout
# ---------------------------------------------------------------------------
"""Draw the output latch of brusram at the column pitch with klayout.db.

Usage: .venv/bin/python layout/output_latch.py build/layout
"""

import sys
from pathlib import Path

from rules import CUT, VIA, Drawing, new_layout, write

WIDTH  = 5.07               # column pitch
OUT_X  = 1.65               # the column's out and outb drops on metal3
OUTB_X = WIDTH - OUT_X

# device rules
GATE_CUT   = 0.11           # Cnt.f
SHORT_CUT  = 0.14           # beside a narrower gate, Gat.d plus Cnt.c
STEP       = 0.07           # Gat.d
CUT_ACTIVE = 0.07           # Cnt.c
CUT_PITCH  = CUT + 0.18
ENDCAP     = 0.18           # Gat.c
TIE_PITCH  = 0.475

# rows, y from the bottom edge
RAIL      = 0.30
VSS_Y     = 0.10                        # vss rail and substrate tie
N_PAD_Y   = VSS_Y + RAIL + 0.335        # out and outb onto the nmos gates
N_IN_Y    = N_PAD_Y + 0.275             # bottom of the input nmos row
N_F_TOP   = N_IN_Y + 1.60               # top of the feedback nmos row
Q_Y       = N_F_TOP + 0.22              # q onto the qb half's gates
QB_Y      = Q_Y + 0.50                  # qb onto the q half's gates
P_F_Y     = QB_Y + 0.25                 # bottom of the feedback pmos row
P_IN_TOP  = P_F_Y + 1.12 + 0.54 + 1.12  # top of the input pmos row
IN_PAD_Y  = P_IN_TOP + 0.25             # out and outb onto the pmos gates
VDD_Y     = IN_PAD_Y + 0.335            # vdd rail and well tie
HEIGHT    = round(VDD_Y + RAIL + 0.245, 2)
BP_Y      = P_F_Y + 1.12 + 0.17         # bp across the qb drain
WELL_Y    = P_F_Y - 0.52
Q_PAD_X   = 2.60                        # between the halves, clear of both rows
QB_PAD_X  = 2.85


# ---------------------------------------------------------------------------
# Device strip
# ---------------------------------------------------------------------------

class Strip:
    """One diffusion with gates across it, drawn from the left.

    regions are the widths of the diffusions between and beside the gates,
    gates are (length, width) pairs. A diffusion beside a narrower gate keeps
    that gate's width for STEP before it widens, so the gate's poly end never
    faces a wider active closer than Gat.d.
    """

    def __init__(self, d, x, edge, align, regions, gates, contacts=None):
        self.d = d
        self.align = align
        self.edge = edge
        self.gate_x = []
        self.cut_x = []
        self.cut_y = []
        contacts = contacts or {}

        x_at = x
        bounds = []
        for index, width in enumerate(regions):
            bounds.append((x_at, x_at + width))
            x_at += width
            if index < len(gates):
                self.gate_x.append((x_at, x_at + gates[index][0]))
                x_at += gates[index][0]

        for index, (x1, x2) in enumerate(bounds):
            left = gates[index - 1][1] if index > 0 else None
            right = gates[index][1] if index < len(gates) else None
            sides = [w for w in (left, right) if w is not None]
            tall = max(sides + ([0.30] if len(sides) == 1 else []))
            band = min(sides)

            lo_x = x1 if left is None or left == tall else x1 + STEP
            hi_x = x2 if right is None or right == tall else x2 - STEP
            self.box("activ", x1, x2, band)
            self.box("activ", lo_x, hi_x, tall)

            if left is None:
                lo = x1 + CUT_ACTIVE
            else:
                lo = x1 + (GATE_CUT if left == tall else SHORT_CUT)
            if right is None:
                hi = x2 - CUT_ACTIVE
            else:
                hi = x2 - (GATE_CUT if right == tall else SHORT_CUT)
            if hi - lo < CUT - 1e-9:
                raise ValueError(f"diffusion {index} at x={x1:.3f} is too narrow for a contact")
            cx = contacts.get(index, (lo + hi) / 2)
            count = int((tall - 2 * CUT_ACTIVE - CUT) / CUT_PITCH + 1e-9) + 1
            span = (count - 1) * CUT_PITCH
            middle = self.y_of(tall / 2)
            ys = [middle - span / 2 + k * CUT_PITCH for k in range(count)]
            for y in ys:
                d.cut(cx, y)
            d.box("metal1", cx - 0.08, ys[0] - 0.13, cx + 0.08, ys[-1] + 0.13)
            self.cut_x.append(cx)
            self.cut_y.append((ys[0], ys[-1]))

        for (x1, x2), (_, width) in zip(self.gate_x, gates):
            self.box("activ", x1, x2, width)
            y1, y2 = sorted((self.y_of(-ENDCAP), self.y_of(width + ENDCAP)))
            d.box("gatpoly", x1, y1, x2, y2)

    def y_of(self, height):
        return self.edge + height if self.align == "bottom" else self.edge - height

    def box(self, layer, x1, x2, height):
        y1, y2 = sorted((self.edge, self.y_of(height)))
        self.d.box(layer, x1, y1, x2, y2)


def via1(d, x, y):
    """Via1 with its Metal1 and Metal2 landings."""
    d.square("via1", x, y, VIA)
    d.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    d.box("metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def gate_pad(d, x, y):
    d.square("gatpoly", x, y, 0.30)
    d.cut(x, y)
    d.box("metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


# ---------------------------------------------------------------------------
# Output latch
# ---------------------------------------------------------------------------

def draw_latch(layout):
    cell = layout.create_cell("output_latch")
    d = Drawing(layout, cell)

    # wells, implants and ties
    d.box("nwell", 0, WELL_Y, WIDTH, HEIGHT)
    d.box("psd", 0, WELL_Y, WIDTH, P_IN_TOP + 0.40)
    d.box("psd", 0, VSS_Y - 0.03, WIDTH, VSS_Y + RAIL + 0.03)
    d.box("activ", 0.15, VSS_Y, WIDTH - 0.15, VSS_Y + RAIL)
    d.box("activ", 0.24, VDD_Y, WIDTH - 0.24, VDD_Y + RAIL)
    for k in range(10):
        x = 0.40 + k * TIE_PITCH
        d.cut(x, VSS_Y + RAIL / 2)
        d.cut(x, VDD_Y + RAIL / 2)
    d.box("metal1", 0, VSS_Y, WIDTH, VSS_Y + RAIL)
    d.box("metal1", 0, VDD_Y, WIDTH, VDD_Y + RAIL)

    # qb half: nor(out, q)
    p_in_l = Strip(d, 0.99, P_IN_TOP, "top", [0.34, 0.38, 0.34], [(0.13, 1.12)] * 2)
    p_f_l = Strip(d, 0.99, P_F_Y, "bottom", [0.34, 0.38, 0.34], [(0.13, 1.12)] * 2)
    n_in_l = Strip(d, 0.99, N_IN_Y, "bottom", [0.34, 0.38, 0.34], [(0.13, 0.74)] * 2)
    n_f_l = Strip(d, 1.03, N_F_TOP, "top", [0.37, 0.37], [(0.50, 0.15)])

    # q half: nor(outb, qb), with the dout driver at the right
    # The vdd contact of qpi sits at the far end, clear of the outb pad.
    p_in_r = Strip(d, 2.86, P_IN_TOP, "top", [0.34, 0.665], [(0.13, 0.74)],
                   contacts={1: OUTB_X + 0.155 + 0.18 + 0.09})
    p_f_r = Strip(d, 2.86, P_F_Y, "bottom", [0.34, 0.41, 0.41, 0.34],
                  [(0.13, 1.12), (0.13, 0.30), (0.13, 1.12)])
    n_in_r = Strip(d, WIDTH - 2.31, N_IN_Y, "bottom", [0.34, 0.38, 0.34], [(0.13, 0.56)] * 2)
    n_f_r = Strip(d, p_f_r.gate_x[1][0] - 0.34, N_F_TOP, "top", [0.34, 0.41, 0.34],
                  [(0.13, 0.50), (0.13, 0.74)])

    # out and outb: metal3 from the column down to both gate pairs
    for x, p_strip, n_strip in ((OUT_X, p_in_l, n_in_l), (OUTB_X, p_in_r, n_in_r)):
        x1, x2 = p_strip.gate_x[0][0], p_strip.gate_x[-1][1]
        d.box("gatpoly", min(x1, x - 0.15), IN_PAD_Y - 0.15, max(x2, x + 0.15), IN_PAD_Y + 0.15)
        n1, n2 = n_strip.gate_x[0][0], n_strip.gate_x[-1][1]
        d.box("gatpoly", min(n1, x - 0.15), N_PAD_Y - 0.15, max(n2, x + 0.15), N_PAD_Y + 0.15)
        for gx1, gx2 in p_strip.gate_x:
            d.box("gatpoly", gx1, P_IN_TOP, gx2, IN_PAD_Y + 0.15)
        for gx1, gx2 in n_strip.gate_x:
            d.box("gatpoly", gx1, N_PAD_Y - 0.15, gx2, N_IN_Y)
        d.stack(x, IN_PAD_Y)
        d.stack(x, N_PAD_Y)
        d.box("metal3", x - 0.10, N_PAD_Y, x + 0.10, HEIGHT)

    # vdd and vss straps
    for x in (p_in_l.cut_x[0], p_in_l.cut_x[2]):
        d.box("metal1", x - 0.08, p_in_l.cut_y[0][0], x + 0.08, VDD_Y)
    vdd_x1 = p_in_r.cut_x[1] - 0.08
    vdd_x2 = p_f_r.cut_x[2] + 0.08
    d.box("metal1", vdd_x1, p_in_r.cut_y[1][0] - 0.13, vdd_x2, VDD_Y)
    d.box("metal1", p_f_r.cut_x[2] - 0.08, p_f_r.cut_y[2][0] - 0.13, vdd_x2, VDD_Y)
    for x in (n_in_l.cut_x[0], n_in_r.cut_x[0]):
        d.box("metal1", x - 0.08, VSS_Y, x + 0.08, n_in_l.cut_y[0][1])
    d.box("metal1", n_in_l.cut_x[2] - 0.08, VSS_Y, n_f_l.cut_x[1] + 0.12, n_f_l.cut_y[1][1] + 0.13)
    d.box("metal1", n_in_r.cut_x[2] - 0.08, VSS_Y, n_f_r.cut_x[1] + 0.08, n_in_r.cut_y[2][1] + 0.13)
    d.box("metal1", n_f_r.cut_x[1] - 0.08, VSS_Y, n_f_r.cut_x[1] + 0.08, n_f_r.cut_y[1][1] + 0.13)

    # series nodes: bp joined over the feedback row, qp straight up
    bp_left, bp_right = p_f_l.cut_x[0], p_f_l.cut_x[2]
    for x in (bp_left, bp_right):
        d.box("metal1", x - 0.08, p_f_l.cut_y[0][1], x + 0.08, BP_Y + 0.08)
    d.box("metal1", bp_left - 0.08, BP_Y - 0.08, bp_right + 0.08, BP_Y + 0.08)
    d.box("metal1", OUT_X - 0.08, BP_Y - 0.08, OUT_X + 0.08, p_in_l.cut_y[1][0])
    qp_x = p_f_r.cut_x[0]
    d.box("metal1", qp_x - 0.08, p_f_r.cut_y[0][0], qp_x + 0.08, p_in_r.cut_y[0][1])

    # qb: one line down the qb half, then across to the q half's gates
    qb_x = p_f_l.cut_x[1]
    d.box("metal1", qb_x - 0.08, n_in_l.cut_y[1][0], qb_x + 0.08, p_f_l.cut_y[1][1])
    stub_y = n_f_l.cut_y[0][0]
    d.box("metal1", n_f_l.cut_x[0] - 0.08, stub_y - 0.08, qb_x, stub_y + 0.08)
    d.box("metal1", qb_x, QB_Y - 0.08, QB_PAD_X, QB_Y + 0.08)

    # q: one line down the q half, then across to the qb half's gates
    q_x = p_f_r.cut_x[1]
    d.box("metal1", q_x - 0.08, n_in_r.cut_y[1][0] - 0.13, q_x + 0.08, p_f_r.cut_y[1][1] + 0.13)
    d.box("metal1", n_in_r.cut_x[1] - 0.08, n_in_r.cut_y[1][0] - 0.13, q_x, n_in_r.cut_y[1][1] + 0.13)
    d.box("metal1", Q_PAD_X, Q_Y - 0.08, q_x, Q_Y + 0.08)

    # gates of the qb half on q
    d.box("gatpoly", p_f_l.gate_x[0][0], Q_Y + 0.02, Q_PAD_X, Q_Y + 0.15)
    for gx1, gx2 in p_f_l.gate_x:
        d.box("gatpoly", gx1, Q_Y + 0.02, gx2, P_F_Y)
    bnf = n_f_l.gate_x[0]
    d.box("gatpoly", bnf[0], N_F_TOP, bnf[1], Q_Y + 0.15)
    gate_pad(d, Q_PAD_X, Q_Y)

    # gates of the q half and the driver on qb
    right = p_f_r.gate_x
    d.box("gatpoly", QB_PAD_X, QB_Y - 0.065, right[2][1], QB_Y + 0.065)
    for gx1, gx2 in right:
        d.box("gatpoly", gx1, QB_Y - 0.065, gx2, P_F_Y)
    for gx1, gx2 in n_f_r.gate_x:
        d.box("gatpoly", gx1, N_F_TOP, gx2, QB_Y)
    gate_pad(d, QB_PAD_X, QB_Y)

    # dout, down to metal2 above the vss rail
    dout_x = p_f_r.cut_x[3]
    dout_y = VSS_Y + RAIL + 0.18 + 0.145
    d.box("metal1", dout_x - 0.08, dout_y, dout_x + 0.08, p_f_r.cut_y[3][1] + 0.13)
    via1(d, dout_x, dout_y)
    d.box("metal2", dout_x - 0.10, 0, dout_x + 0.10, dout_y + 0.10)

    # pins
    d.pin("metal3", "out", OUT_X - 0.10, HEIGHT - 0.60, OUT_X + 0.10, HEIGHT)
    d.pin("metal3", "outb", OUTB_X - 0.10, HEIGHT - 0.60, OUTB_X + 0.10, HEIGHT)
    d.pin("metal2", "dout", dout_x - 0.10, 0, dout_x + 0.10, 0.30)
    d.pin("metal1", "vdd", 0.10, VDD_Y, 0.60, VDD_Y + RAIL)
    d.pin("metal1", "vss", 0.10, VSS_Y, 0.60, VSS_Y + RAIL)
    return cell


def main(folder):
    folder = Path(folder)
    layout = new_layout()
    cell = draw_latch(layout)
    write(layout, cell, folder / "output_latch.gds")


if __name__ == "__main__":
    main(sys.argv[1])
