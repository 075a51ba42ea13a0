# ---------------------------------------------------------------------------
# agreement.py  model against the transistor macro at one corner
# ---------------------------------------------------------------------------
"""Block runs, a nominal offset run and Qc searches parameterise the model;
one macro transient reads every code on the heaviest row and the production
code on the lightest, and holds the model's access time and split to it."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from brusram import blocks, model, qc, stimulus
from brusram.stimulus import MeasureError, read, write

ROOT = stimulus.ROOT
ADDRESS_BITS = 0xF
ALL_DOUT = (1 << stimulus.BITS) - 1

# Wordline wiring a column in the extracted column (signoff extract
# signoff/column.toml column, summed by net as layout/balance.py does)
HEAVIEST_ROW = 14         # 1.3571 fF
LIGHTEST_ROW = 15         # 1.3503 fF

# word of the heaviest row, bit 0 and bit 15 unlike so each read senses both ways
WORD = 0x5555

OFFSET_DECK = ROOT / "benches" / "sa_offset.sp"
CELL_INCLUDE = re.compile(r"^\.include cells/(\w+)\.sp$", re.IGNORECASE)
SCHEMATIC_LATCH_PATH = "xcolumn.xsense."
EXTRACTED_LATCH_PATH = "xcolumn.xsense_"
EXTRACTED_LATCH = "xsense_sense"
OFFSET_LINE = re.compile(r"^offset_mv = (\S+)\s*$", re.MULTILINE)


# ---------------------------------------------------------------------------
# Block-run parameters
# ---------------------------------------------------------------------------


def access_parameters(reads):
    """Model parameters from the reads of one block run, worst over both columns."""
    figures = blocks.summary(reads)
    return model.AccessParameters(figures["code"], figures["t_wl"], figures["t_sae"], figures["t_sense"],
                                  figures["t_out"], figures["split"])


# ---------------------------------------------------------------------------
# Drain areas of the drawn cell
# ---------------------------------------------------------------------------


def junction_areas(line):
    """Drain and source junction areas of one extracted device line, m2."""
    values = {}
    for key in ("ad", "as"):
        match = re.search(rf"\b{key}=(\S+)", line, re.IGNORECASE)
        if not match:
            raise MeasureError(f"device line has no {key}: {line}")
        values[key] = qc.spice_number(match.group(1))
    return values["ad"], values["as"]


def collecting_areas(netlist_text, removed=()):
    """Collecting drain area of each storage node in each state.

    A node that stores 1 collects on its NMOS junctions and a node that stores
    0 on its PMOS junctions, since those are the reverse-biased ones. Keys are
    (node, state) with state the value stored on q, as in brusram.qc.
    """
    header, body = qc.subckt_lines(netlist_text)
    devices = []
    for line in body:
        device = qc.parse_mos(line)
        if device is not None and device.name not in removed:
            devices.append((device, *junction_areas(line)))
    q, qb, _ = qc.storage_nodes(header, [device for device, _, _ in devices])
    areas = {}
    for node, net in (("q", q), ("qb", qb)):
        for state in qc.STATES:
            high = (node == "q") == (state == 1)
            kind = "n" if high else "p"
            area = 0.0
            for device, drain_area, source_area in devices:
                if device.kind != kind:
                    continue
                area += drain_area if device.drain == net else 0.0
                area += source_area if device.source == net else 0.0
            if area <= 0:
                raise MeasureError(f"no {kind.upper()}MOS junction on {node} ({net})")
            areas[(node, state)] = area
    return areas


def soft_error_inputs(netlist_path, folder, supply):
    """Drain areas and Qc of the cell and of its 6T reference."""
    text = Path(netlist_path).read_text()
    _, removed, _ = qc.derive_6t(text)
    areas = collecting_areas(text)
    reference_areas = collecting_areas(text, removed)

    folder.mkdir(parents=True, exist_ok=True)
    low, high = (qc.amplitude_for(charge * 1e-15) for charge in qc.BRACKET_FC)
    simulator = qc.Simulator(str(folder), os.environ["SIGNOFF_HEADER"], str(netlist_path), supply)
    results = qc.bisect(simulator, [case.name for case in qc.CASES], low, high, qc.STEPS)
    charges = {}
    for case in qc.CASES:
        best = results[case.name][2]
        if not best.flipped or best.charge is None:
            raise MeasureError(f"{case.name}: no flipping run to take Qc from")
        charges[case] = best.charge
    cell = {(c.node, c.state): charges[c] for c in qc.CASES if c.cell == "as8"}
    reference = {(c.node, c.state): charges[c] for c in qc.CASES if c.cell == "6t"}
    return areas, reference_areas, cell, reference


# ---------------------------------------------------------------------------
# Nominal sense offset
# ---------------------------------------------------------------------------


def offset_deck(deck_text, header, netlist):
    """The offset bench's deck with the sign-off header and netlist included.

    The netlist carries every block that the deck includes for the column's
    own configuration, so the deck's copies are dropped.
    """
    netlist_text = Path(netlist).read_text()
    lines, dropped = [], []
    for line in deck_text.splitlines():
        found = CELL_INCLUDE.match(line.strip())
        if found:
            dropped.append(found.group(1))
            continue
        lines.append(line)
    if not dropped:
        raise MeasureError("the offset deck includes no cell of its own")
    missing = [cell for cell in dropped
               if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise MeasureError(f"the netlist has no {', '.join(missing)} for the offset deck")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    # The extracted column flattens the amplifier, so its latch nodes lose a level.
    if EXTRACTED_LATCH in netlist_text:
        text = text.replace(SCHEMATIC_LATCH_PATH, EXTRACTED_LATCH_PATH)
    return text


def parse_offset(text):
    """The offset in V from the offset deck's output, which prints it once in mV."""
    found = OFFSET_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} offset_mv lines in the offset run's output, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable offset_mv {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"offset_mv is {found[0]}")
    return value / 1e3


def nominal_offset(header, netlist, folder):
    """Offset of the amplifier at the corner without mismatch, bl - blb at balance, V."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(offset_deck(OFFSET_DECK.read_text(), header, netlist))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {status})")
    return parse_offset((folder / "run.log").read_text())


def block_and_offset(run, header_text, env):
    """The block run, then the offset run, one ngspice process at a time."""
    blocks.run_all([run], header_text, env["netlist"], env["folder"])
    return nominal_offset(env["header"], env["netlist"], env["folder"] / "offset")


# ---------------------------------------------------------------------------
# Macro transient
# ---------------------------------------------------------------------------


def macro_ops(production):
    """Writes and reads of the macro run, and the indices of the timed reads.

    The heaviest row is read at every code, and the lightest and the
    heaviest at the production code right after the row whose address is
    their complement. The write of the lightest row and the two reads after it
    move every address bit down and up, and the heaviest row's reads
    alternate with its complement. Each timed read follows a word that is
    its inverse, so every dout bit toggles. The first read only sets dout.
    """
    heavy, light = HEAVIEST_ROW, LIGHTEST_ROW
    ops = [write(heavy, WORD), write(heavy ^ ADDRESS_BITS, WORD ^ ALL_DOUT),
           write(light ^ ADDRESS_BITS, WORD), write(light, WORD ^ ALL_DOUT),
           read(light ^ ADDRESS_BITS, production)]
    timed = []

    def timed_read(row, code):
        timed.append(len(stimulus.read_cycles(ops)))
        ops.append(read(row, code))

    timed_read(light, production)
    codes = [code for code in range(stimulus.CODES) if code != production] + [production]
    for index, code in enumerate(codes):
        if index:
            ops.append(read(heavy ^ ADDRESS_BITS, production))
        timed_read(heavy, code)
    return ops, timed


def power_up_word(waves, timing):
    """dout word after the supply ramp, sampled with clk still low as the first edge starts.

    A bit that sits at neither rail has no power-up state to time a read from.
    """
    time = waves["time"]
    word = 0
    for bit in range(stimulus.BITS):
        level = stimulus.value_at(time, stimulus.node(waves, f"v(dout{bit})"), timing.first_edge) / timing.vdd
        if level > 0.9:
            word |= 1 << bit
        elif level >= 0.1:
            raise MeasureError(f"dout{bit} is at {level:.0%} of vdd after the supply ramp, at neither rail")
    return word


def toggle_times(waves, ops, expected, timing, timed):
    """Clock pin 50% to the last 50% crossing of dout, for each timed read.

    A timed read must change every bit, so a bit that never crosses is a
    wrong read and no access time, never a faster one.
    """
    time = waves["time"]
    half = timing.vdd / 2
    cycles = stimulus.read_cycles(ops)
    if len(expected) != len(cycles):
        raise MeasureError(f"{len(expected)} expected words for {len(cycles)} reads")
    previous = power_up_word(waves, timing)
    result = []
    for index, (cycle, want) in enumerate(zip(cycles, expected)):
        if index not in timed:
            previous = want
            continue
        if want ^ previous != ALL_DOUT:
            raise MeasureError(f"read at cycle {cycle} leaves dout bits {~(want ^ previous) & ALL_DOUT:#06x} "
                               f"unchanged")
        start, stop = timing.rise(cycle) - 0.2 * timing.period, timing.rise(cycle) + timing.period
        edges = stimulus.crossings(time, stimulus.node(waves, "v(clk_pin)"), half, start, stop, +1)
        if not edges:
            raise MeasureError(f"no clock edge at cycle {cycle}")
        last = []
        for bit in range(stimulus.BITS):
            found = stimulus.crossings(time, stimulus.node(waves, f"v(dout{bit})"), half, edges[0], stop,
                                       +1 if want >> bit & 1 else -1)
            if not found:
                raise MeasureError(f"dout{bit} never changed in the read at cycle {cycle}")
            last.append(found[-1])
        result.append(max(last) - edges[0])
        previous = want
    if len(result) != len(timed):
        raise MeasureError(f"{len(result)} timed reads found for {len(timed)} asked")
    return np.array(result)


def worst_splits(splits, timed):
    """Smaller split of the measured bits of each timed read."""
    per_read = len(stimulus.MEASURED_BITS)
    if len(splits) % per_read or any(index >= len(splits) // per_read for index in timed):
        raise MeasureError(f"{len(splits)} splits for timed reads {timed}")
    return np.array([min(splits[index * per_read:(index + 1) * per_read]) for index in timed])


def latch_splits(waves, ops, timing, expected, timed):
    """Smaller split of bits 0 and 15 at the latch inputs at sae, for each timed read.

    The model's split is taken at the latch inputs too, never at the bitlines.
    """
    return worst_splits(stimulus.sense_splits(waves, ops, timing, expected, stimulus.LATCH_PAIR), timed)


def macro_figures(result, ops, timing, timed):
    """Access time and worst latch split of each timed read of the macro run."""
    access = toggle_times(result.waves, ops, result.expected, timing, timed)
    return access, latch_splits(result.waves, ops, timing, result.expected, timed)


def split_error(model_splits, macro_splits):
    """Largest |model - macro| over matching lists of latch splits."""
    model_splits, macro_splits = np.asarray(model_splits, dtype=float), np.asarray(macro_splits, dtype=float)
    if model_splits.shape != macro_splits.shape or model_splits.size == 0:
        raise MeasureError(f"{model_splits.size} model splits for {macro_splits.size} macro splits")
    return float(np.max(np.abs(model_splits - macro_splits)))


# ---------------------------------------------------------------------------
# Read failure
# ---------------------------------------------------------------------------


def read_failure(reads, production, offset_mean):
    """Bitline split of each stored value at the production code, and log10 of the
    read-failure probability against the measured offset mean."""
    splits = {}
    for stored, (codes, values) in blocks.bitline_splits(reads).items():
        splits[stored] = float(np.polyval(model.fit_split(codes, values), production))
    return splits, model.bit_fail_log10(splits, offset_mean)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
