# ---------------------------------------------------------------------------
# balance.py    wiring capacitance balance of the extracted column
# ---------------------------------------------------------------------------
"""Print the bitline, latch and wordline balance of an extracted column.

Usage: balance.py NETLIST [CELL]
"""

import re
import sys

BITLINES = ("bl", "blb")
LATCH = ("xsense_sense", "xsense_senseb")
WORDLINES = tuple(f"wl{row}" for row in range(16))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?f?$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BalanceError(f"unreadable capacitance {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def lines_of(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BalanceError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def capacitors(text, cell):
    """Capacitors of one subcircuit as (node, node, farads)."""
    inside = False
    found = False
    parts = []
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                inside = True
                found = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if inside and head.startswith("c"):
            if len(words) < 4:
                raise BalanceError(f"capacitor line too short: {line!r}")
            parts.append((words[1], words[2], value(words[3])))
    if not found:
        raise BalanceError(f"no subcircuit {cell}")
    return parts


def net_capacitance(parts, net):
    """Sum of every capacitor with one terminal on the net, in fF."""
    total = 0.0
    seen = False
    for first, second, farads in parts:
        if (first == net) != (second == net):
            total += farads
            seen = True
    if not seen:
        raise BalanceError(f"no extracted capacitance on net {net}")
    return total * 1e15


def figures(parts):
    bl, blb = (net_capacitance(parts, net) for net in BITLINES)
    sense, senseb = (net_capacitance(parts, net) for net in LATCH)
    rows = [net_capacitance(parts, net) for net in WORDLINES]
    mean = sum(rows) / len(rows)
    return {
        "bl_ff": bl,
        "blb_ff": blb,
        "bitline_mismatch_ff": abs(bl - blb),
        "sense_ff": sense,
        "senseb_ff": senseb,
        "latch_mismatch_ff": abs(sense - senseb),
        "wordline_min_ff": min(rows),
        "wordline_max_ff": max(rows),
        "wordline_spread_pct": 100 * (max(rows) - min(rows)) / mean,
    }


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: balance.py NETLIST [CELL]", file=sys.stderr)
        return 2
    cell = argv[2] if len(argv) == 3 else "column"
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result = figures(capacitors(text, cell))
    except (OSError, BalanceError) as error:
        print(f"balance.py: error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
