# ---------------------------------------------------------------------------
# blocks.py    block runs that parameterise the model
# ---------------------------------------------------------------------------
"""The read path built from the leaf blocks alone: the self-timing, the row
decoder, two columns with their write drivers and output latches, with the
other fourteen columns standing in as their gate and wire loads.

The level files are never included, so a slip in them moves the macro and
not the model.
"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from brusram import stimulus
from brusram.stimulus import MeasureError, Timing, crossings, node, value_at

ROOT = stimulus.ROOT
LOADS = ROOT / "benches" / "column_loads.sp"
CODES = stimulus.CODES

# as the macro level
OUTPUT_LATCH = "output_latch"

# Codes read by the model's block runs. The model fits the rest, which keeps
# each run to seven cycles.
MODEL_CODES = (0, 2, 5, 7)

# Row 0 holds 1 in column 0 and 0 in column 1, row 1 the inverse. The rows are
# read in turn, one code each, so every read times both amplifier sides and
# dout toggles in both columns.
COLUMNS = (0, 1)
STORED = {0: (1, 0), 1: (0, 1)}

# Output latch node that a read of 1 sets high, and the one that a read of 0
# sets high: the macro runs' names without the macro's prefix, because the
# deck below names its latches as the macro level does.
LATCH_NODES = tuple(name.replace(f"{stimulus.MACRO}.", "", 1) for name in stimulus.LATCH_NODES)

PROBES = ["v(clk_pin)", "v(wle)", "v(wl0)", "v(wl1)", "v(sae)", "v(pre_n)"]
for _column in COLUMNS:
    PROBES += [f"v(out{_column})", f"v(outb{_column})", f"v(dout{_column})", f"v(bl{_column})",
               f"v(blb{_column})", f"v(xcol{_column}.xsense_sense)", f"v(xcol{_column}.xsense_senseb)"]
    PROBES += [name.format(bit=_column) for name in LATCH_NODES]


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------


def condition_header(header_text, vdd, temp):
    """The sign-off header with its supply and temperature replaced."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", header_text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"header has {temps} .temp and {supplies} vdd lines, expected one of each")
    return text


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def block_ops(codes, production=None):
    """Write rows 0 and 1, then read them in turn, one code each.

    The first read sets both output latches to a known level, so that every
    timed read toggles dout, and is not timed. A read at the production code
    comes last when one is asked for.
    """
    ops = [stimulus.write(row, values[0]) for row, values in STORED.items()]
    ops.append(stimulus.read(1, CODES - 1))
    for index, code in enumerate(codes):
        ops.append(stimulus.read(index % 2, code))
    if production is not None:
        ops.append(stimulus.read(len(codes) % 2, production))
    return ops


def timed_cycles(ops, production=None):
    """Cycles of the reads that the model fits, and of the production read or None."""
    cycles = stimulus.read_cycles(ops)[1:]
    if production is None:
        return cycles, None
    if not cycles or ops[cycles[-1]].trim != production:
        raise MeasureError(f"the block run's last read is not at the production code {production}")
    return cycles[:-1], cycles[-1]


def pin_points(ops, timing):
    """Levels of a0, we, d and the trim pins, cycle by cycle."""
    vdd = timing.vdd
    points = {name: [] for name in ("a0", "we", "d0", "d1", "trim0", "trim1", "trim2")}
    data = 0
    for cycle, op in enumerate(ops):
        at = timing.input_change(cycle)
        points["a0"].append((at, vdd if op.address & 1 else 0.0))
        points["we"].append((at, vdd if op.kind == "write" else 0.0))
        if op.kind == "write":
            data = op.data
        points["d0"].append((at, vdd if data else 0.0))
        points["d1"].append((at, 0.0 if data else vdd))
        code = stimulus.cycle_code(op, 0)
        for bit in range(3):
            points[f"trim{bit}"].append((at, vdd if (code >> bit) & 1 else 0.0))
    return points


def deck(ops, timing, header, netlist):
    vdd = timing.vdd
    lines = ["* brusram block run", f".include {header}", f".include {netlist}", f".include {LOADS}"]

    lines.append("\n* supplies")
    lines.append(f"Vdd vdd 0 {timing.supply()}")
    lines.append(f"Vbench vbench 0 {timing.vdd}")   # tester supply, up before the macro

    lines.append("\n* inputs through kit buffers")
    lines.append(f"Vclk clk_src 0 {stimulus.pwl(stimulus.clock_wave(len(ops), timing), timing.edge)}")
    lines.append("Xbuf_clk clk_pin clk_src vbench 0 sg13g2_buf_1")
    for name, points in pin_points(ops, timing).items():
        lines.append(f"V{name} {name}_src 0 {stimulus.pwl(points, timing.edge)}")
        lines.append(f"Xbuf_{name} {name} {name}_src vbench 0 sg13g2_buf_1")

    lines.append("\n* clock buffer and its register load, as in the macro")
    lines.append("Xclkbuf clk_i clk_pin vdd 0 sg13g2_buf_2")
    lines.append("Xclk_load clk_i vdd 0 clock_load")

    lines.append("\n* blocks")
    lines.append("Xtiming clk_i vdd we trim0 trim1 trim2 wle rowen pre_n sae wen vdd 0 self_timing")
    rows = " ".join(f"wl{row}" for row in range(stimulus.WORDS))
    predecode = " ".join([f"pa{j}_n" for j in range(4)] + [f"pb{i}_n" for i in range(4)])
    lines.append(f"Xdecoder a0 0 0 0 wle rowen {predecode} {rows} vdd 0 row_decoder")
    lines.append("Xdecode_wires wle rowen 0 decode_wires")
    for c in COLUMNS:
        lines.append(f"Xcol{c} bl{c} blb{c} {rows} pre_n sae out{c} outb{c} vdd 0 column")
        lines.append(f"Xdriver{c} bl{c} blb{c} d{c} wen vdd 0 write_driver")
        lines.append(f"Xlatch{c} out{c} outb{c} dout{c} vdd 0 {OUTPUT_LATCH}")

    lines.append("\n* the other fourteen columns")
    lines.append("Xrow0 wl0 vdd 0 row_load")
    lines.append("Xrow1 wl1 vdd 0 row_load")
    lines.append("Xcontrol pre_n sae wen vdd 0 control_load")

    lines.append("\n* dout loads")
    for c in COLUMNS:
        lines += stimulus.dout_load(f"dout{c}", f"{c}", "0")

    lines += stimulus.control(PROBES, timing.stop(len(ops)))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------


@dataclass
class ReadTiming:
    """Edges and split of one column in one read of the block run, times in seconds."""
    code: int
    column: int
    stored: int
    clock: float
    wordline: float
    sae: float
    amplifier: float
    dout: float
    split: float            # latch inputs at sae, positive towards the stored value
    bitline_split: float


def first_crossing(time, signal, level, start, stop, direction, what):
    found = crossings(time, signal, level, start, stop, direction)
    if not found:
        raise MeasureError(f"{what} has no {'rising' if direction > 0 else 'falling'} crossing "
                           f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found[0]


def read_timings(waves, ops, timing, timed=None):
    """Every timed read of a block run in both columns, with its edges at 50% of vdd.

    The timed reads are every read but the first unless a list of cycles is given.
    """
    time = waves["time"]
    half = timing.vdd / 2
    reads = []
    if timed is None:
        timed = stimulus.read_cycles(ops)[1:]
    for cycle in timed:
        op = ops[cycle]
        start, stop = timing.rise(cycle) - 0.2 * timing.period, timing.rise(cycle) + timing.period
        clock = first_crossing(time, node(waves, "v(clk_pin)"), half, start, stop, +1, "clk_pin")
        wordline = first_crossing(time, node(waves, f"v(wl{op.address})"), half, clock, stop, +1,
                                  f"wl{op.address}")
        sae = first_crossing(time, node(waves, "v(sae)"), half, wordline, stop, +1, "sae")
        for column in COLUMNS:
            stored = STORED[op.address][column]
            output = f"v(out{column})" if stored else f"v(outb{column})"
            amplifier = first_crossing(time, node(waves, output), half, sae, stop, +1, output)
            dout = first_crossing(time, node(waves, f"v(dout{column})"), half, clock, stop,
                                  +1 if stored else -1, f"dout{column}")
            sign = 1 if stored else -1
            split = sign * (value_at(time, node(waves, f"v(xcol{column}.xsense_sense)"), sae)
                            - value_at(time, node(waves, f"v(xcol{column}.xsense_senseb)"), sae))
            bitline_split = sign * (value_at(time, node(waves, f"v(bl{column})"), sae)
                                    - value_at(time, node(waves, f"v(blb{column})"), sae))
            reads.append(ReadTiming(stimulus.cycle_code(op, 0), column, stored, clock, wordline, sae,
                                    amplifier, dout, split, bitline_split))
    if not reads:
        raise MeasureError("block run has no read")
    return reads


# ---------------------------------------------------------------------------
# Latch margin, bitline swing and row close
# ---------------------------------------------------------------------------


@dataclass
class SenseCheck:
    """Sensing figures of one column in one read, times in seconds."""
    column: int
    stored: int
    latch_margin: float     # latch node at 90% of vdd to sae falling through 50%
    swing: float            # vdd less the lowest bitline from the row closing to precharge
    split: float            # bitlines at sae rising through 50%, positive towards the stored value


def lowest(time, signal, start, stop):
    """Lowest value of a signal over [start, stop], both ends included."""
    if not start < stop:
        raise MeasureError(f"empty window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = signal[(time > start) & (time < stop)]
    ends = [value_at(time, signal, start), value_at(time, signal, stop)]
    return float(min(ends + list(inside)))


def read_window(ops, timing, cycle):
    """Start and end of the read at cycle, from its rising clock edge to the next."""
    op = ops[cycle]
    if op.kind != "read":
        raise MeasureError(f"cycle {cycle} is a {op.kind}, not a read")
    return timing.rise(cycle), timing.rise(cycle) + timing.period


def row_edges(waves, op, timing, start, stop):
    """The addressed row rising through 50% of vdd and then falling through 10%."""
    time = waves["time"]
    name = f"v(wl{op.address})"
    opened = first_crossing(time, node(waves, name), timing.vdd / 2, start, stop, +1, name)
    closed = first_crossing(time, node(waves, name), 0.1 * timing.vdd, opened, stop, -1, name)
    return opened, closed


def sense_checks(waves, ops, timing, cycle):
    """Latch margin, bitline swing and bitline split of both columns in the read at cycle.

    The row closes when its wordline falls below 10% of vdd, and precharge
    starts when pre_n next falls through 50%.
    """
    op = ops[cycle]
    start, stop = read_window(ops, timing, cycle)
    time = waves["time"]
    vdd = timing.vdd

    sae = node(waves, "v(sae)")
    sae_rise = first_crossing(time, sae, vdd / 2, start, stop, +1, "sae")
    sae_fall = first_crossing(time, sae, vdd / 2, sae_rise, stop, -1, "sae")
    closed = row_edges(waves, op, timing, start, stop)[1]
    precharge = first_crossing(time, node(waves, "v(pre_n)"), vdd / 2, closed, stop, -1, "pre_n")

    checks = []
    for column in COLUMNS:
        stored = STORED[op.address][column]
        latch = LATCH_NODES[0 if stored else 1].format(bit=column)
        latched = first_crossing(time, node(waves, latch), 0.9 * vdd, start, stop, +1, latch)
        true, complement = node(waves, f"v(bl{column})"), node(waves, f"v(blb{column})")
        split = value_at(time, true, sae_rise) - value_at(time, complement, sae_rise)
        low = min(lowest(time, true, closed, precharge), lowest(time, complement, closed, precharge))
        checks.append(SenseCheck(column, stored, sae_fall - latched, vdd - low, split if stored else -split))
    return checks


def row_close(waves, ops, timing, cycle):
    """Time from sae rising through 50% of vdd to the addressed row falling through 10%, s.

    The time is negative when the row has closed before sae rises.
    """
    start, stop = read_window(ops, timing, cycle)
    sae = first_crossing(waves["time"], node(waves, "v(sae)"), timing.vdd / 2, start, stop, +1, "sae")
    return row_edges(waves, ops[cycle], timing, start, stop)[1] - sae


def latest_close(closes):
    """Latest row close over the block runs, s."""
    if not closes:
        raise MeasureError("no read to take a row close on")
    for close in closes:
        if close is None or not np.isfinite(close):
            raise MeasureError(f"row close {close} is not a measured figure")
    return max(closes)


def latch_margin(checks):
    """Least latch margin over the checks, s."""
    if not checks:
        raise MeasureError("no read to take a latch margin on")
    return min(check.latch_margin for check in checks)


def swing_ratio(checks):
    """Largest bitline swing over the split at sae of the same read and column."""
    if not checks:
        raise MeasureError("no read to take a swing ratio on")
    for check in checks:
        # a wrong-way or zero split has no meaningful ratio, and must not pass as a small one
        if not check.split > 0:
            raise MeasureError(f"split {check.split * 1e3:.1f} mV in column {check.column} gives no swing ratio")
    return max(check.swing / check.split for check in checks)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------


@dataclass
class BlockRun:
    """One block run at one supply and temperature."""
    vdd: float
    temp: float
    name: str
    codes: tuple = MODEL_CODES
    production: int | None = None
    reads: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    row_close: float | None = None

    @property
    def ops(self):
        return block_ops(self.codes, self.production)

    @property
    def timing(self):
        return Timing(vdd=self.vdd)


def start(run, header_text, netlist, folder):
    """Write the deck of one block run and start ngspice on it."""
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(condition_header(header_text, run.vdd, run.temp))
    (folder / "run.sp").write_text(deck(run.ops, run.timing, folder / "header.spice", netlist))
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, log, process


def finish(run, folder, log, process):
    status = process.wait()
    log.close()
    if status != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {status})")
    waves = stimulus.read_waves(folder / "waves.txt")
    if waves["time"][-1] < run.timing.stop(len(run.ops)) - 1e-12:
        raise MeasureError(f"ngspice stopped early in {folder}")
    timed, production = timed_cycles(run.ops, run.production)
    run.reads = read_timings(waves, run.ops, run.timing, timed)
    if production is not None:
        run.checks = sense_checks(waves, run.ops, run.timing, production)
        run.row_close = row_close(waves, run.ops, run.timing, production)
    return run


def run_all(runs, header_text, netlist, folder):
    """Run every block run side by side, one ngspice process each."""
    jobs = [(run, *start(run, header_text, netlist, folder)) for run in runs]
    failures = []
    for run, path, log, process in jobs:
        try:
            finish(run, path, log, process)
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError("; ".join(failures))
    return runs


def by_code(reads):
    """Reads grouped by trim code, as arrays in code order."""
    codes = sorted({read.code for read in reads})
    return codes, {code: [read for read in reads if read.code == code] for code in codes}


def summary(reads):
    """Per-code figures of one block run, worst over both stored values."""
    codes, groups = by_code(reads)
    rows = []
    for code in codes:
        group = groups[code]
        rows.append({
            "code": code,
            "t_wl": max(r.wordline - r.clock for r in group),
            "t_sae": max(r.sae - r.wordline for r in group),
            "t_sense": max(r.amplifier - r.sae for r in group),
            "t_out": max(r.dout - r.amplifier for r in group),
            "access": max(r.dout - r.clock for r in group),
            "split": min(r.split for r in group),
            "bitline_split": min(r.bitline_split for r in group),
        })
    return {key: np.array([row[key] for row in rows]) for key in rows[0]}


def bitline_splits(reads):
    """Codes and split between the bitlines at sae of each stored value.

    The split is positive towards the stored value. Each stored value must
    be read at every code exactly once.
    """
    result = {}
    for stored in (0, 1):
        group = sorted((read.code, read.bitline_split) for read in reads if read.stored == stored)
        codes = [code for code, _ in group]
        if not group or len(set(codes)) != len(codes):
            raise MeasureError(f"stored {stored} is read at codes {codes}, expected each code once")
        result[stored] = (np.array(codes), np.array([split for _, split in group]))
    if list(result[0][0]) != list(result[1][0]):
        raise MeasureError(f"stored 0 is read at codes {list(result[0][0])} and stored 1 at {list(result[1][0])}")
    return result
