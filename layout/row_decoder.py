# ---------------------------------------------------------------------------
# row_decoder.py    row decoder layout at the array's row pitch
# ---------------------------------------------------------------------------
"""Draw the row decoder of brusram with klayout.db.

Usage: .venv/bin/python layout/row_decoder.py build/layout
"""

import sys
from pathlib import Path

import klayout.db as kdb

from rules import CUT, VIA, Drawing, new_layout, write

ROWS  = 16
PITCH = 1.37
ROW_Y = 12.47               # bottom of row 0, the column's first cell

# Every device is one active island with its gate along x, so the width
# runs along the row. Contact rows sit above and below the gate, and
# metal1 rails of 0.24 um lie on every row boundary.
HALF    = 0.405             # half height of an island
CONT_Y  = 0.255             # contact rows from the gate centre
TRACK   = 0.43              # upper and lower metal3 tracks from the centre
RAIL    = 0.12              # half height of a rail
STRIP   = 0.08              # half height of a contact strip
LINE    = 0.10              # half width of a metal2 line
BAR     = 0.16              # half width of a metal2 via bar
M1_LONG = 0.58              # shortest strip, for M1.d

# predecoder, y
PRE_TOP = 10.00             # centre of the first predecode strip
STRIPS  = 5                 # four predecode strips and the address complements

# ties and straps, y
TIE_LOW  = ROW_Y - PITCH / 2
TIE_HIGH = ROW_Y + ROWS * PITCH + PITCH / 2
TIE_PRE  = PRE_TOP - STRIPS * PITCH
VDD_LOW  = 11.25
VDD_HIGH = 35.60
TOP      = 36.20


def snap(value):
    return round(value / 0.005) * 0.005


def end(island):
    return snap(island[0] + island[1])


def centre(island):
    return snap(island[0] + island[1] / 2)


def line_of(x, y1, y2):
    return (x - LINE, y1, x + LINE, y2)


def lines(first, pitch):
    return tuple(snap(first + k * pitch) for k in range(4))


# ---------------------------------------------------------------------------
# Floor plan, x
# ---------------------------------------------------------------------------

# Each row reads left to right: NOR2 row select, NAND3 predriver, wordline
# driver. An N and a P island share each gate across a gap, where the gate
# is tapped, and islands of one kind sit in pairs around a supply line.
# The predecode lines are spaced wider than metal2 needs, because the line
# that deselects and the one that selects are often neighbours and switch
# against each other.
BUS     = 0.75              # predecode line pitch
ADDRESS_PITCH = 0.45        # a and a_n lines of one bit

# islands        x                          width
NR_A       = (0.90,                        0.80)    # nr_a, gate pb
PB_LINES   = lines(end(NR_A) + 0.40, BUS)
PR_B       = (PB_LINES[-1] + 0.40,         1.60)    # pr_b, gate pb
PR_A       = (end(PR_B) + 0.60,            1.60)    # pr_a, gate pa
PA_LINES   = lines(end(PR_A) + 0.40, BUS)
NR_B       = (PA_LINES[-1] + 0.40,         0.80)    # nr_b, gate pa
NI         = (end(NR_B) + 0.60,            1.20)    # ni, gate row
ROW_GATE_X = snap(end(NI) + 0.36)                   # row select onto its track
PI         = (end(NI) + 0.80,              0.40)    # pi, gate row
PK         = (end(PI) + 0.60,              2.00)    # pk, gate rowen
ROWEN_LINE = snap(end(PK) + 0.40)
NK         = (ROWEN_LINE + 0.40,           1.20)    # nk, gate rowen
NW         = (end(NK) + 0.60,              1.20)    # nw, gate wle
WLE_LINE   = snap(end(NW) + 0.40)
PW         = (WLE_LINE + 0.40,             0.40)    # pw, gate wle
PD         = (end(PW) + 0.60,              3.00)    # pd, gate wl_n
WLN_GATE_X = snap(end(PD) + 0.36)                   # wl_n onto its track
ND         = (end(PD) + 0.80,              2.00)    # nd, gate wl_n
WIDTH      = snap(end(ND) + 1.00)

ROW_VSS   = (0.40, snap(end(NR_B) + 0.30), snap(end(NK) + 0.30), snap(end(ND) + 0.40))
ROW_VDD   = (snap(end(PR_B) + 0.30), snap(end(PI) + 0.30), snap(end(PW) + 0.30))
ROW_N     = [(0.15, end(NR_A)), (NR_B[0], end(NI)), (NK[0], end(NW)), (ND[0], end(ND) + 0.60)]
ROW_P     = [(PR_B[0], end(PR_A)), (PI[0], end(PK)), (PW[0], end(PD))]
ROW_WELLS = [(x1 - 0.31, x2 + 0.31) for x1, x2 in ROW_P]

# predecoder, from the last pa line: pb NAND2 then pa NAND2, each P N N P
PRE_VDD0 = snap(PA_LINES[-1] + 0.75)
PA_B     = (PRE_VDD0 + 0.40,           0.80)        # pb: pmos on x
A3       = snap(end(PA_B) + 0.40)
NA_B     = (A3 + ADDRESS_PITCH + 0.40, 1.60)        # pb: nmos on x, at the output
NB_B     = (end(NA_B) + 0.60,          1.60)        # pb: nmos on y, at vss
A2       = snap(end(NB_B) + 0.40)
PB_B     = (A2 + ADDRESS_PITCH + 0.40, 0.80)        # pb: pmos on y
PA_A     = (end(PB_B) + 0.60,          0.80)        # pa: pmos on x
A1       = snap(end(PA_A) + 0.40)
NA_A     = (A1 + ADDRESS_PITCH + 0.40, 1.60)        # pa: nmos on x, at the output
NB_A     = (end(NA_A) + 0.60,          1.60)        # pa: nmos on y, at vss
A0       = snap(end(NB_A) + 0.40)
PB_A     = (A0 + ADDRESS_PITCH + 0.40, 0.80)        # pa: pmos on y

ADDRESS = {}
for name, x in (("a3", A3), ("a2", A2), ("a1", A1), ("a0", A0)):
    ADDRESS[name] = x
    ADDRESS[name + "_n"] = snap(x + ADDRESS_PITCH)
PRE_VSS   = (snap(end(NA_B) + 0.30), snap(end(NA_A) + 0.30))
PRE_VDD   = (PRE_VDD0, snap(end(PB_B) + 0.30), snap(end(PB_A) + 0.40))
PRE_N     = [(NA_B[0], end(NB_B)), (NA_A[0], end(NB_A))]
PRE_P     = [(PRE_VDD0 - 0.20, end(PA_B)), (PB_B[0], end(PA_A)), (PB_A[0], PRE_VDD[2] + 0.20)]
PRE_WELLS = [(PA_B[0] - 0.31, end(PA_B) + 0.31), (PB_B[0] - 0.31, end(PA_A) + 0.31),
             (PB_A[0] - 0.31, end(PB_A) + 0.31)]


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

class Strip:
    """One row of islands around centre c, drawn into d."""

    def __init__(self, d, c):
        self.d = d
        self.c = c

    def contacts(self, x, width):
        count = int((width - 0.30) / 0.35 + 1e-9) + 1
        if count == 1:
            return [snap(x + width / 2)]
        step = (width - 0.30) / (count - 1)
        return [snap(x + 0.15 + k * step) for k in range(count)]

    def island(self, x, width, supply=None, grow=1):
        """supply is 'top' or 'bottom', the strip that goes to the rail."""
        d, c = self.d, self.c
        d.box("activ", x, c - HALF, x + width, c + HALF)
        xs = self.contacts(x, width)
        left, right = xs[0] - 0.13, xs[-1] + 0.13
        if right - left < M1_LONG:
            if grow > 0:
                right = left + M1_LONG
            else:
                left = right - M1_LONG
        for side in (1, -1):
            y = c + side * CONT_Y
            for cx in xs:
                d.cut(cx, y)
            d.box("metal1", left, y - STRIP, right, y + STRIP)
        if supply:
            side = 1 if supply == "top" else -1
            near, far = c + side * (CONT_Y + STRIP), c + side * (PITCH / 2 - RAIL)
            for cx in xs:
                d.box("metal1", cx - 0.08, min(near, far), cx + 0.08, max(near, far))

    def gate(self, x1, x2):
        self.d.box("gatpoly", x1, self.c - 0.065, x2, self.c + 0.065)

    def tap(self, x):
        """Gate onto the metal2 line at x."""
        d, c = self.d, self.c
        d.square("gatpoly", x, c, CUT + 0.14)
        d.cut(x, c)
        d.box("metal1", x - 0.145, c - 0.16, x + 0.145, c + 0.16)
        d.square("via1", x, c, VIA)

    def gate_up(self, x, track):
        """Gate onto a metal3 track."""
        d, c = self.d, self.c
        self.tap(x)
        y = c + track
        d.box("metal2", x - BAR, min(c, y) - 0.145, x + BAR, max(c, y) + 0.145)
        d.square("via2", x, y, VIA)

    def drain_up(self, x, side, track):
        """Contact strip on side (+1 top, -1 bottom) onto a metal3 track."""
        d, c = self.d, self.c
        ys, yt = c + side * CONT_Y, c + track
        d.box("metal1", x - 0.145, ys - 0.105, x + 0.145, ys + 0.105)
        d.square("via1", x, ys, VIA)
        d.box("metal2", x - BAR, min(ys, yt) - 0.145, x + BAR, max(ys, yt) + 0.145)
        d.square("via2", x, yt, VIA)

    def jog(self, left_end, from_side, right_start):
        """Strip of the left island onto the other strip of the right island."""
        d, c = self.d, self.c
        jx = left_end + 0.18
        y1, y2 = c + from_side * CONT_Y, c - from_side * CONT_Y
        d.box("metal1", left_end - 0.20, y1 - STRIP, jx + 0.16, y1 + STRIP)
        d.box("metal1", jx, min(y1, y2) - STRIP, jx + 0.16, max(y1, y2) + STRIP)
        d.box("metal1", jx, y2 - STRIP, right_start + 0.20, y2 + STRIP)

    def track(self, x1, x2, offset):
        y = self.c + offset
        self.d.box("metal3", x1, y - 0.10, x2, y + 0.10)

    def rails(self, segments):
        for x1, x2 in segments:
            for side in (1, -1):
                y = self.c + side * PITCH / 2
                self.d.box("metal1", x1, y - RAIL, x2, y + RAIL)


def ties(d, y, substrate, well):
    """Substrate ties over the N segments and well ties in the NWell stripes."""
    for x1, x2 in substrate + well:
        d.box("activ", x1, y - 0.15, x2, y + 0.15)
        count = int((x2 - x1 - 0.30) / 0.36 + 1e-9) + 1
        step = (x2 - x1 - 0.30) / max(count - 1, 1)
        for k in range(count):
            d.cut(snap(x1 + 0.15 + k * step), y)
        d.box("metal1", x1 + 0.02, y - RAIL, x2 - 0.02, y + RAIL)
    for x1, x2 in substrate:
        d.box("psd", x1 - 0.05, y - 0.20, x2 + 0.05, y + 0.20)


# ---------------------------------------------------------------------------
# Row: NOR2 row select, NAND3 predriver and wordline driver
# ---------------------------------------------------------------------------

def draw_row(layout):
    """One row from its lower boundary, without its predecode taps."""
    cell = layout.create_cell("decoder_row")
    s = Strip(Drawing(layout, cell), PITCH / 2)

    # devices
    s.island(*NR_A, supply="bottom")
    s.island(*PR_B)
    s.island(*PR_A, supply="bottom")
    s.island(*NR_B, supply="bottom")
    s.island(*NI, supply="top")
    s.island(*PI, supply="bottom")
    s.island(*PK, supply="bottom")
    s.island(*NK)
    s.island(*NW)
    s.island(*PW, supply="bottom")
    s.island(*PD, supply="bottom")
    s.island(*ND, supply="bottom")

    # gates, each across an N and P island
    for first, last in ((NR_A, PR_B), (PR_A, NR_B), (NI, PI), (PK, NK), (NW, PW), (PD, ND)):
        s.gate(first[0] - 0.18, end(last) + 0.18)
    s.tap(ROWEN_LINE)
    s.tap(WLE_LINE)

    # row select on the upper track
    for island in (NR_A, PR_B, NR_B):
        s.drain_up(centre(island), 1, TRACK)
    s.gate_up(ROW_GATE_X, TRACK)
    s.track(centre(NR_A) - 0.145, ROW_GATE_X + 0.145, TRACK)
    s.jog(end(PR_B), -1, PR_A[0])

    # NAND3 stack, wl_l on the lower track
    s.drain_up(centre(NI), -1, -TRACK)
    s.drain_up(centre(NK), -1, -TRACK)
    s.track(centre(NI) - 0.145, centre(NK) + 0.145, -TRACK)
    s.jog(end(NK), 1, NW[0])

    # wl_n on the upper track
    for island in (PI, PK, NW, PW):
        s.drain_up(centre(island), 1, TRACK)
    s.gate_up(WLN_GATE_X, TRACK)
    s.track(centre(PI) - 0.145, WLN_GATE_X + 0.145, TRACK)

    # wordline out at the right edge
    s.drain_up(centre(PD), 1, 0)
    s.drain_up(centre(ND), 1, 0)
    s.track(centre(PD) - 0.145, WIDTH, 0)

    s.rails(ROW_N + ROW_P)
    return cell


# ---------------------------------------------------------------------------
# Predecoder: a NAND2 for pb and one for pa in every strip
# ---------------------------------------------------------------------------

def draw_predecode(layout):
    """Both NAND2 of one strip from its centre, without taps and output tracks."""
    cell = layout.create_cell("predecode_pair")
    s = Strip(Drawing(layout, cell), 0)

    for pmos_x, nmos_x, nmos_y, pmos_y, offset in ((PA_B, NA_B, NB_B, PB_B, TRACK),
                                                  (PA_A, NA_A, NB_A, PB_A, 0)):
        s.island(*pmos_x, supply="bottom")
        s.island(*nmos_x)
        s.island(*nmos_y, supply="bottom")
        s.island(*pmos_y, supply="bottom")
        s.gate(pmos_x[0] - 0.18, end(nmos_x) + 0.18)
        s.gate(nmos_y[0] - 0.18, end(pmos_y) + 0.18)
        for island in (pmos_x, nmos_x, pmos_y):
            s.drain_up(centre(island), 1, offset)
        s.jog(end(nmos_x), -1, nmos_y[0])

    s.rails(PRE_N + PRE_P)
    return cell


def draw_complements(d, c):
    """The four address inverters, each across the gap of its two lines."""
    s = Strip(d, c)
    inverters = ((PA_B, (NA_B[0], 0.40), "a3", 1),
                 (PB_B, (end(NB_B) - 0.40, 0.40), "a2", -1),
                 (PA_A, (NA_A[0], 0.40), "a1", 1),
                 (PB_A, (end(NB_A) - 0.40, 0.40), "a0", -1))
    for pmos, nmos, name, grow in inverters:
        s.island(*pmos, supply="bottom")
        s.island(*nmos, supply="bottom", grow=grow)
        left, right = min(pmos[0], nmos[0]), max(end(pmos), end(nmos))
        s.gate(left - 0.18, right + 0.18)
        s.tap(ADDRESS[name])
        s.drain_up(centre(pmos), 1, TRACK)
        s.drain_up(centre(nmos), 1, TRACK)
        ends = (centre(pmos), centre(nmos))
        s.track(min(ends) - 0.145, max(ends) + 0.145, TRACK)
        d.square("via2", ADDRESS[name + "_n"], c + TRACK, VIA)
    s.rails(PRE_N + PRE_P)


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

def bit(value, index):
    return (value >> index) & 1


def draw_decoder(layout, row, predecode):
    cell = layout.create_cell("row_decoder")
    d = Drawing(layout, cell)

    # rows
    for k in range(ROWS):
        base = ROW_Y + k * PITCH
        cell.insert(kdb.DCellInstArray(row.cell_index(), kdb.DTrans(kdb.DVector(0, base))))
        s = Strip(d, base + PITCH / 2)
        s.tap(PB_LINES[k >> 2])
        s.tap(PA_LINES[k & 3])
        d.pin("metal3", f"wl{k}", WIDTH - 0.60, s.c - 0.10, WIDTH, s.c + 0.10)

    # wells and implants of the rows
    low, high = TIE_LOW - 0.39, TIE_HIGH + 0.39
    for x1, x2 in ROW_WELLS:
        d.box("nwell", x1, low, x2, high)
        d.box("psd", x1 + 0.01, TIE_LOW + 0.335, x2 - 0.01, TIE_HIGH - 0.335)

    # predecode strips, j = 0 at the top
    for j in range(4):
        c = PRE_TOP - j * PITCH
        cell.insert(kdb.DCellInstArray(predecode.cell_index(), kdb.DTrans(kdb.DVector(0, c))))
        s = Strip(d, c)
        for x in (("a3" if bit(j, 1) else "a3_n"), ("a2" if bit(j, 0) else "a2_n"),
                  ("a1" if bit(j, 1) else "a1_n"), ("a0" if bit(j, 0) else "a0_n")):
            s.tap(ADDRESS[x])
        s.track(PB_LINES[j] - 0.145, centre(PB_B) + 0.145, TRACK)
        d.square("via2", PB_LINES[j], c + TRACK, VIA)
        s.track(PA_LINES[j] - 0.145, centre(PB_A) + 0.145, 0)
        d.square("via2", PA_LINES[j], c, VIA)
    bottom = PRE_TOP - (STRIPS - 1) * PITCH
    draw_complements(d, bottom)

    # wells and implants of the predecoder
    for x1, x2 in PRE_WELLS:
        d.box("nwell", x1, TIE_PRE - 0.39, x2, PRE_TOP + 0.72)
        d.box("psd", x1 + 0.01, TIE_PRE + 0.335, x2 - 0.01, PRE_TOP + 0.60)

    # ties
    row_ties = [(x1 + 0.05, x2) for x1, x2 in ROW_N]
    row_wells = [(x1 + 0.26, x2 - 0.26) for x1, x2 in ROW_WELLS]
    ties(d, TIE_LOW, row_ties, row_wells)
    ties(d, TIE_HIGH, row_ties, row_wells)
    ties(d, TIE_PRE, PRE_N, [(x1 + 0.26, x2 - 0.26) for x1, x2 in PRE_WELLS])
    d.box("metal1", PRE_VDD[0] - 0.145, TIE_PRE - RAIL, PRE_WELLS[0][0] + 0.30, TIE_PRE + RAIL)
    d.box("metal1", PRE_WELLS[2][1] - 0.30, TIE_PRE - RAIL, PRE_VDD[2] + 0.145, TIE_PRE + RAIL)

    # Supply straps on metal3. The vss straps have the width and height of
    # the column's own vss lines, which they meet at the right edge.
    for y in (TIE_LOW, TIE_HIGH):
        d.box("metal3", 0.20, y - 0.10, WIDTH, y + 0.10)
    for y in (VDD_LOW, VDD_HIGH):
        d.box("metal3", 0.20, y - 0.15, WIDTH - 0.60, y + 0.15)
    d.pin("metal3", "vss", 0.20, TIE_HIGH - 0.10, 1.20, TIE_HIGH + 0.10)
    d.pin("metal3", "vdd", 0.20, VDD_HIGH - 0.15, 1.20, VDD_HIGH + 0.15)

    # supply lines of the rows
    boundaries = [ROW_Y + k * PITCH for k in range(ROWS + 1)]
    for x in ROW_VSS:
        d.box("metal2", *line_of(x, TIE_LOW - 0.145, TIE_HIGH + 0.145))
        for y in boundaries + [TIE_LOW, TIE_HIGH]:
            d.square("via1", x, y, VIA)
        for y in (TIE_LOW, TIE_HIGH):
            d.square("via2", x, y, VIA)
    for x in ROW_VDD:
        d.box("metal2", *line_of(x, VDD_LOW - 0.145, VDD_HIGH + 0.145))
        for y in boundaries + [TIE_LOW, TIE_HIGH]:
            d.square("via1", x, y, VIA)
        for y in (VDD_LOW, VDD_HIGH):
            d.square("via2", x, y, VIA)

    # supply lines of the predecoder
    boundaries = [PRE_TOP + PITCH / 2 - k * PITCH for k in range(STRIPS + 1)] + [TIE_PRE]
    for x in PRE_VSS:
        d.box("metal2", *line_of(x, TIE_PRE - 0.145, TIE_LOW + 0.145))
        for y in boundaries:
            d.square("via1", x, y, VIA)
        d.square("via2", x, TIE_LOW, VIA)
    for x in PRE_VDD:
        d.box("metal2", *line_of(x, TIE_PRE - 0.145, VDD_LOW + 0.145))
        for y in boundaries:
            d.square("via1", x, y, VIA)
        d.square("via2", x, VDD_LOW, VIA)

    # predecode lines, each from its driver to the last row
    row_top = ROW_Y + ROWS * PITCH
    for j in range(4):
        c = PRE_TOP - j * PITCH
        d.box("metal2", *line_of(PB_LINES[j], c + TRACK - 0.145, row_top))
        d.box("metal2", *line_of(PA_LINES[j], c - 0.145, row_top))
        d.pin("metal2", f"pb{j}_n", *line_of(PB_LINES[j], row_top - 0.80, row_top))
        d.pin("metal2", f"pa{j}_n", *line_of(PA_LINES[j], row_top - 0.80, row_top))

    # wle and rowen, in from the top
    for name, x in (("wle", WLE_LINE), ("rowen", ROWEN_LINE)):
        d.box("metal2", *line_of(x, ROW_Y + 0.40, TOP))
        d.pin("metal2", name, *line_of(x, TOP - 0.60, TOP))

    # address lines, in from the bottom
    for name, x in ADDRESS.items():
        first = bottom + TRACK - 0.145 if name.endswith("_n") else 0
        d.box("metal2", *line_of(x, first, PRE_TOP + 0.25))
        if not name.endswith("_n"):
            d.pin("metal2", name, *line_of(x, 0, 0.60))
    return cell


def main(folder):
    folder = Path(folder)
    layout = new_layout()
    row = draw_row(layout)
    predecode = draw_predecode(layout)
    decoder = draw_decoder(layout, row, predecode)
    write(layout, decoder, folder / "row_decoder.gds")


if __name__ == "__main__":
    main(sys.argv[1])
