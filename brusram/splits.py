# ---------------------------------------------------------------------------
# splits.py    split at sense enable for every trim code
# ---------------------------------------------------------------------------
"""Split at sense enable for every trim code, over the corners of the limits.

`bench` is one macro run at one point, started by signoff sim. `table` runs
every point through signoff/brusram.toml and writes doc/split_range.rst and
build/split_range/split_range.csv (make split-range).
"""

import csv
import datetime
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from brusram import stimulus
from brusram.stimulus import read, write

CONFIG = "signoff/brusram.toml"
BENCH = "splits"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (0, 70)
FLOOR_MV = 120
RUNS_AT_ONCE = 4

OUT = stimulus.ROOT / "build" / "split_range"
TABLE = stimulus.ROOT / "doc" / "split_range.rst"
WORDS = {0: 0x5555, 1: 0xAAAA}
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def split_ops():
    """Write words 0 and 1, then read word 0 once at each code.

    Columns 0 and 15 store opposite values, so every read measures a split of
    each sign. One row serves every code, because rows differ by about 15 mV
    and alternating them would bias the odd codes.
    """
    ops = [write(address, word) for address, word in WORDS.items()]
    for code in range(stimulus.CODES):
        ops.append(read(0, trim=code))
    return ops


def worst_by_code(ops, splits, trim):
    """Smallest split of each code, over the reads at that code and the measured columns."""
    codes = [stimulus.cycle_code(op, trim) for op in ops if op.kind == "read"]
    columns = len(stimulus.MEASURED_BITS)
    if len(splits) != columns * len(codes):
        raise stimulus.MeasureError(f"{len(splits)} splits for {len(codes)} reads")
    worst = {}
    for index, value in enumerate(splits):
        code = codes[index // columns]
        worst[code] = min(worst.get(code, value), value)
    return worst




# ---------------------------------------------------------------------------
# Rules of the trim range
# ---------------------------------------------------------------------------


def lowest_code(worst):
    """Lowest code whose worst split reaches the floor, or None."""
    for code in range(stimulus.CODES):
        if worst[code] >= FLOOR_MV:
            return code
    return None


def production_code(worst):
    """One code above the lowest that reaches the floor, at most 7; None if no code reaches it."""
    lowest = lowest_code(worst)
    return None if lowest is None else min(lowest + 1, stimulus.CODES - 1)


def range_rules(table):
    """Each rule of the trim range as (rule, holds, failing points); table maps a point to its splits in mV by code."""
    top = stimulus.CODES - 1
    low_zero = [point for point, split in table.items() if split[0] < FLOOR_MV]
    low_six = [point for point, split in table.items() if split[6] < FLOOR_MV]
    narrow = [point for point, split in table.items() if split[top] < 2 * split[0]]
    falling = [point for point, split in table.items() if any(split[code + 1] <= split[code] for code in range(top))]
    return [
        (f"code 0 below {FLOOR_MV} mV at some point", bool(low_zero), [] if low_zero else list(table)),
        (f"code 6 at least {FLOOR_MV} mV at every point", not low_six, low_six),
        (f"code {top} at least twice code 0 at every point", not narrow, narrow),
        ("split rising with the code at every point", not falling, falling),
    ]


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------


def points():
    return [(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]


def point_name(point):
    corner, vdd, temp = point
    return f"{corner} {vdd:.2f} V {temp} C"


def point_folder(point):
    corner, vdd, temp = point
    return OUT / f"{corner}_{vdd:.2f}_{temp}"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise stimulus.MeasureError(f"unreadable figure line: {line.strip()}") from None
    return figures


def run_point(point):
    """One signoff sim of the bench at one point; its figures, or the reason it has none."""
    corner, vdd, temp = point
    folder = point_folder(point)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "-j", "1", "--out", str(folder / "signoff")]
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=stimulus.ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        return None, f"signoff sim exit {status}, see {folder / 'sim.log'}"
    logs = sorted((folder / "signoff" / "spec" / BENCH).glob("*/command.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} bench logs under {folder}, expected one"
    try:
        figures = parse_figures(logs[0].read_text())
    except stimulus.MeasureError as error:
        return None, str(error)
    wanted = ["errors"] + [f"{kind}_code{code}_mv" for kind in ("split", "latch_split")
                           for code in range(stimulus.CODES)]
    missing = [name for name in wanted if name not in figures]
    if missing:
        return None, f"no {', '.join(missing)} in {logs[0]}"
    return figures, ""


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------


def provenance():
    """Date and commit of the run; a work tree with changes to tracked files says so."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=stimulus.ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    # no optional locks, so that reading the state never rewrites the index under other users
    changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                             cwd=stimulus.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if changes:
        commit += " with uncommitted changes"
    return datetime.date.today().isoformat(), commit


def simple_table(header, rows, right=False):
    """reStructuredText simple table; header is a list of cells, each a list of lines."""
    depth = max(len(cell) for cell in header)
    header = [cell + [""] * (depth - len(cell)) for cell in header]
    widths = [max([len(line) for line in cell] + [len(row[i]) for row in rows]) for i, cell in enumerate(header)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for level in range(depth):
        lines.append("  ".join(cell[level].ljust(width) for cell, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for row in rows:
        cells = [value.rjust(width) if right else value.ljust(width) for value, width in zip(row, widths)]
        lines.append("  ".join(cells).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def document(results, date, commit):
    """Text of doc/split_range.rst from the results of every point, in point order."""
    done = {point_name(point): figures for point, (figures, _) in results.items() if figures}
    failed = {point_name(point): reason for point, (figures, reason) in results.items() if not figures}
    table = {name: [figures[f"split_code{code}_mv"] for code in range(stimulus.CODES)]
             for name, figures in done.items()}
    complete = not failed

    out = [".. Generated file: change brusram/splits.py and run make split-range again.", ""]
    out.append(heading("brusram bitline split by trim code", "="))
    out.append(f"This file was written by ``make split-range`` on {date} from commit {commit}.\n")

    out.append(heading("1 Runs", "-"))
    out.append("Every point is one transient of the whole macro, with the extracted cell and column and the "
               "schematic decoder, write drivers and self-timing, on the kit models of its corner. Word 0 is "
               "written with 0x5555 and word 1 with 0xAAAA, and word 0 is then read once at each code from 0 "
               "to 7, with the trim pins changed between cycles. The split is taken on columns 0 and 15, which "
               "hold opposite values, at the 50% point of the rising sae, and each figure is the smaller of the "
               "two. A point is named by its corner, supply and temperature. The split of one row differs from "
               "the next by about 15 mV, and the sign-off rows judge the production code over all 16 rows.\n")

    out.append(heading("2 Bitline split at sae", "-"))
    out.append("The table below gives the bitline split in mV for every code and point, and the worst over "
               "all points.\n")
    header = [["Code"]] + [[corner, f"{vdd:.2f} V", f"{temp} C"] for corner, vdd, temp in results] + [["Worst"]]
    rows = []
    for code in range(stimulus.CODES):
        row = [str(code)]
        for point in results:
            name = point_name(point)
            row.append(f"{table[name][code]:.0f}" if name in table else "none")
        row.append(f"{min(split[code] for split in table.values()):.0f}" if complete else "none")
        rows.append(row)
    out.append(simple_table(header, rows, right=True) + "\n")

    out.append(heading("3 Production code", "-"))
    out.append(f"The production code is the lowest code whose worst split is at least {FLOOR_MV} mV, plus one, "
               f"and at most {stimulus.CODES - 1}.")
    if not complete:
        out.append("It is not given, because some points have no figures (section 5).\n")
    else:
        worst = [min(split[code] for split in table.values()) for code in range(stimulus.CODES)]
        lowest, code = lowest_code(worst), production_code(worst)
        if code is None:
            out.append(f"No code reaches {FLOOR_MV} mV at every point, so the rule gives no code.\n")
        else:
            out.append(f"Code {lowest} is the lowest code with a worst split of at least {FLOOR_MV} mV "
                       f"({worst[lowest]:.0f} mV), so the rule gives code {code}.\n")

    out.append(heading("4 Range rules", "-"))
    out.append("The trim range must meet the rules below at every point.\n")
    rule_rows = []
    for rule, holds, failing in range_rules(table):
        if not complete:
            state = "not judged"
        else:
            state = "holds" if holds else "does not hold"
        if not complete or not failing:
            where = ""
        elif len(failing) == len(table):
            where = "every point"
        else:
            where = ", ".join(failing)
        rule_rows.append([rule, state, where])
    out.append(simple_table([["Rule"], ["State"], ["Failing points"]], rule_rows) + "\n")

    out.append(heading("5 Wrong bits and failed points", "-"))
    wrong = {name: int(figures["errors"]) for name, figures in done.items() if figures["errors"]}
    if wrong:
        out.append("Reads returned wrong bits at these points: "
                   + ", ".join(f"{name} ({count})" for name, count in wrong.items()) + ".\n")
    elif done:
        out.append("Every read returned the written word at every point that ran.\n")
    if failed:
        out.append("These points gave no figures:\n")
        out += [f"- {name}: {reason}" for name, reason in failed.items()]
        out.append("")
    return "\n".join(out)


def write_csv(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "code", "split_mv", "latch_split_mv", "errors"])
        for (corner, vdd, temp), (figures, _) in results.items():
            if not figures:
                continue
            for code in range(stimulus.CODES):
                writer.writerow([corner, f"{vdd:.2f}", temp, code, f"{figures[f'split_code{code}_mv']:.2f}",
                                 f"{figures[f'latch_split_code{code}_mv']:.2f}", int(figures["errors"])])


def make_table():
    date, commit = provenance()
    every = points()
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        results = dict(zip(every, pool.map(run_point, every)))

    write_csv(results, OUT / "split_range.csv")
    TABLE.write_text(document(results, date, commit))
    failed = [point_name(point) for point, (figures, _) in results.items() if not figures]
    print(f"wrote {TABLE.relative_to(stimulus.ROOT)} and {(OUT / 'split_range.csv').relative_to(stimulus.ROOT)}")
    if failed:
        stimulus.fail(f"no figures at {', '.join(failed)}")
