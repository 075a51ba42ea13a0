#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py    drawing helpers, latch-up reach and wide-metal spacing figures
# ---------------------------------------------------------------------------
"""The kit's layers and cut sizes, the rectangle helpers that the leaf
scripts draw with, and the measure of LU.b and the wide-metal spacing rules
on a flattened GDS cell.

Usage: rules.py GDS [TOPCELL]

The layers and derivations follow the SG13G2 DRC deck of the PDK. The
values are those of the SG13G2 layout rules, sections 5.16 (Metal1),
5.17 (Metal2 to Metal5), 5.25 (TopMetal2) and 7.2 (Latch-up).

Substrate is every point outside NWell and outside PWell.block. N+ active
is Activ covered by neither pSD nor nSD.block, and a substrate tie is Activ
under pSD. Only the parts of both that lie in the substrate are used.

lub_worst_um is the largest Euclidean distance from any point of N+ active
to the nearest point of a substrate tie. It is found by bisection on the
database grid, with every tie grown by a 512-sided polygon that contains
the circle, and is exact to within 1 nm. lub_violations is the number of
separate N+ pieces left uncovered when the ties are grown by 20 um.

A wide piece of a metal layer is the part covered by squares larger than
the rule width (opening by that width), so a line of exactly the rule width
is not wide. wide_lines counts the wide pieces at the smallest rule width
of each layer. Every boundary edge of a wide piece is checked against the
facing edges of the whole layer with projection metrics. This includes
notches of the same shape, and the edge where a wide piece meets a narrow
stub, so a short stub does not split the run. The parallel run of a pair
is the length over which the two edges overlap in projection and must
exceed the rule run.

wide_space_margin_um is the smallest (space - required space) over all
such pairs within 2 um beyond the required space. It is not printed when
no pair lies that close. wide_space_violations is the number of separate
merged markers, per layer, between edges closer than the required space.

A layout without N+ active or without a substrate tie gives no LU.b
figures and a non-zero exit status. The metal figures are still printed.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and rule values
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0        # um, LU.b
DISK_SIDES    = 512         # keeps the grown tie within 0.4 nm of a 20 um circle

SEARCH_BEYOND = 2.0         # um past the required space, for the margin


@dataclass(frozen=True)
class WideRule:
    name: str
    width: float            # um, the line must be wider
    run: float              # um, the parallel run must be longer
    space: float            # um, minimum space


def metal_rules(number):
    return (WideRule(f"M{number}.e", 0.39, 1.0, 0.24),
            WideRule(f"M{number}.f", 10.0, 10.0, 0.60))


# Rules of each layer are listed from the smallest width up.
WIDE_RULES = {
    "Metal1":    ((8, 0),   (WideRule("M1.e", 0.30, 1.0, 0.22),
                             WideRule("M1.f", 10.0, 10.0, 0.60))),
    "Metal2":    ((10, 0),  metal_rules(2)),
    "Metal3":    ((30, 0),  metal_rules(3)),
    "Metal4":    ((50, 0),  metal_rules(4)),
    "Metal5":    ((67, 0),  metal_rules(5)),
    "TopMetal2": ((134, 0), (WideRule("TM2.bR", 5.0, 50.0, 5.0),)),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Drawing: the layers, cut sizes and rectangle helpers that every leaf script
# under layout/ draws with (column.py and the periphery leaves)
# ---------------------------------------------------------------------------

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


class Drawing:
    """Rectangles in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, x, y):
        self.square("cont", x, y, CUT)

    def stack(self, x, y):
        """Poly up to metal3."""
        self.square("gatpoly", x, y, 0.30)
        self.cut(x, y)
        self.square("metal1", x, y, 0.31)
        self.square("via1", x, y, VIA)
        self.square("metal2", x, y, 0.38)
        self.square("via2", x, y, VIA)
        self.square("metal3", x, y, 0.38)

    def pin(self, metal, name, x1, y1, x2, y2):
        layer, pin, text = PIN_LAYERS[metal]
        self.cell.shapes(self.layout.layer(layer, pin)).insert(db.DBox(x1, y1, x2, y2))
        label = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layout.layer(layer, text)).insert(label)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


# ---------------------------------------------------------------------------
# Layout access
# ---------------------------------------------------------------------------

def open_cell(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: give the top cell, the layout has {len(tops)} ({names})")
        return layout, tops[0]
    if not layout.has_cell(top):
        raise RuleError(f"{path}: no cell named {top}")
    return layout, layout.cell(top)


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_grid(layout, microns):
    return int(round(microns / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def disk(radius):
    # Place the vertices on the circumscribed polygon, so the disk always
    # contains the true circle and an uncovered point is truly out of reach.
    reach = radius / math.cos(math.pi / DISK_SIDES) + 0.5
    points = []
    for k in range(DISK_SIDES):
        angle = (k + 0.5) * 2 * math.pi / DISK_SIDES
        points.append(db.Point(round(reach * math.cos(angle)), round(reach * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius))


def convex_pieces(region):
    # Grow convex pieces rather than whole shapes, because the Minkowski
    # sum of a ring-shaped tie (a shape with a hole) is ten times slower.
    pieces = region.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def latchup_figures(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    outside = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ active outside NWell, nothing to measure")
    if ties.is_empty():
        raise RuleError("LU.b: no substrate tie (Activ under pSD outside NWell) to measure against")

    ties = convex_pieces(ties)

    # bisection on the grid
    extent = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    beyond = uncovered(nplus, ties, to_grid(layout, LATCHUP_REACH))
    beyond.merge()
    return {
        "lub_worst_um": high * layout.dbu,
        "lub_violations": beyond.count(),
    }


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_part(layout, metal, width):
    doubled = to_grid(layout, width)
    if doubled % 2:
        raise RuleError(f"width {width} um is not an even number of database units")
    half = doubled // 2
    return metal.sized(-half).sized(half)


def wide_figures(layout, cell):
    pieces = 0
    violations = 0
    margin = None

    for name, (spec, rules) in WIDE_RULES.items():
        metal = flat_region(layout, cell, spec)
        if metal.is_empty():
            continue
        edges = metal.edges()
        markers = db.Region()

        for position, rule in enumerate(rules):
            wide = wide_part(layout, metal, rule.width)
            if position == 0:
                pieces += wide.count()
            if wide.is_empty():
                continue

            space = to_grid(layout, rule.space)
            pairs = wide.edges().separation_check(
                edges, space + to_grid(layout, SEARCH_BEYOND),
                whole_edges=False, metrics=db.Metrics.Projection,
                min_projection=to_grid(layout, rule.run) + 1)
            for pair in pairs.each():
                distance = pair.distance()
                if margin is None or distance - space < margin:
                    margin = distance - space
                if distance < space:
                    markers.insert(pair.polygon(0))

        markers.merge()
        violations += markers.count()

    figures = {"wide_lines": pieces}
    if margin is not None:
        figures["wide_space_margin_um"] = margin * layout.dbu
    figures["wide_space_violations"] = violations
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")


def subckt_ports(path, name):
    """Ports of one subcircuit of a SPICE netlist, with continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise RuleError(f"{path}: no subcircuit {name}")


def labels(layout, cell):
    """Text labels of the top cell itself, lower case."""
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string.lower())
    return found


def check_netlist(layout, cell, netlist):
    """The measured layout must be the one that the netlist was extracted from."""
    missing = [port for port in subckt_ports(netlist, cell.name) if port not in labels(layout, cell)]
    if missing:
        raise RuleError(f"{netlist}: ports {', '.join(missing)} of {cell.name} have no label in the layout")


def main(argv):
    arguments = list(argv[1:])
    netlist = None
    if "--netlist" in arguments:
        index = arguments.index("--netlist")
        if index + 1 >= len(arguments):
            print("rules.py: error: --netlist needs a file", file=sys.stderr)
            return 2
        netlist = arguments[index + 1]
        del arguments[index:index + 2]
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        layout, cell = open_cell(arguments[0], arguments[1] if len(arguments) == 2 else None)
        if netlist is not None:
            check_netlist(layout, cell, netlist)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1

    status = 0
    try:
        show(latchup_figures(layout, cell))
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        status = 1
    try:
        show(wide_figures(layout, cell))
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
