# ---------------------------------------------------------------------------
# model_bench.py    model against the transistor macro at one corner
# ---------------------------------------------------------------------------
"""Block runs and Qc searches parameterise the model; one macro transient
reads at codes 0, 3 and 7 and holds the model's access time and split to it."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brusram import blocks, model, qc, stimulus, table
from brusram.stimulus import MeasureError, read, write

MACRO_CODES = (0, 3, 7)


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
# Macro transient
# ---------------------------------------------------------------------------


def macro_ops():
    """Two words written once, then read in turn at codes 0, 3 and 7, so every bit toggles."""
    ops = [write(0, 0x5555), write(1, 0xAAAA)]
    return ops + [read(index % 2, code) for index, code in enumerate(MACRO_CODES)]


def toggle_times(waves, ops, expected, timing):
    """Clock pin 50% to the last 50% crossing of the bits that each read must change.

    Every read here changes every bit, so a bit that never crosses is a wrong
    read and no access time, never a faster one.
    """
    time = waves["time"]
    half = timing.vdd / 2
    previous = 0xFFFF   # the output latches power up with dout high
    result = []
    for cycle, want in zip(stimulus.read_cycles(ops), expected):
        start, stop = timing.rise(cycle) - 0.2 * timing.period, timing.rise(cycle) + timing.period
        edges = stimulus.crossings(time, stimulus.node(waves, "v(clk_pin)"), half, start, stop, +1)
        if not edges:
            raise MeasureError(f"no clock edge at cycle {cycle}")
        changed = [bit for bit in range(stimulus.BITS) if (want ^ previous) >> bit & 1]
        if not changed:
            raise MeasureError(f"read at cycle {cycle} changes no bit")
        last = []
        for bit in changed:
            found = stimulus.crossings(time, stimulus.node(waves, f"v(dout{bit})"), half, edges[0], stop,
                                       +1 if want >> bit & 1 else -1)
            if not found:
                raise MeasureError(f"dout{bit} never changed in the read at cycle {cycle}")
            last.append(found[-1])
        result.append(max(last) - edges[0])
        previous = want
    return np.array(result)


def macro_figures(result, ops, timing):
    """Access time and worst latch split of each read of the macro run."""
    access = toggle_times(result.waves, ops, result.expected, timing)
    splits = stimulus.sense_splits(result.waves, ops, timing, result.expected, stimulus.LATCH_PAIR)
    per_read = len(stimulus.MEASURED_BITS)
    return access, np.array([min(splits[k:k + per_read]) for k in range(0, len(splits), per_read)])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def main():
    try:
        env = stimulus.environment()
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = env["folder"]
        header_text = Path(env["header"]).read_text()
        run = blocks.BlockRun(env["vdd"], temp, "blocks")
        ops = macro_ops()
        timing = stimulus.Timing(vdd=env["vdd"])
        with ThreadPoolExecutor(max_workers=3) as pool:
            block_job = pool.submit(blocks.run_all, [run], header_text, env["netlist"], folder)
            macro_job = pool.submit(stimulus.run, ops, timing, 0, "macro")
            soft_job = pool.submit(soft_error_inputs, env["netlist"], folder / "qc", env["vdd"])
            block_job.result()
            result = macro_job.result()
            areas, reference_areas, cell_qc, reference_qc = soft_job.result()

        fitted = model.fit_access(access_parameters(run.reads))
        if result.errors:
            raise MeasureError(f"the macro misread {result.errors} bits, so its access time means nothing")
        macro_access, macro_split = macro_figures(result, ops, timing)
        codes = np.array(MACRO_CODES)
        predicted_access = fitted.t_access(codes)
        predicted_split = fitted.split(codes)
        access_error = model.relative_error(predicted_access, macro_access)
        if table.ENTRIES_MV is None:
            raise MeasureError(f"no readable split table {table.TABLE}")
        production = model.search_code(table.ENTRIES_MV / 1e3)
        if production is None:
            raise MeasureError("no entry of the shipped split table reaches the threshold")
        ser = model.ser_relative(areas, reference_areas, cell_qc, reference_qc)
        fail = model.read_fail_log10(fitted.split(production))
    except (KeyError, ValueError, MeasureError, qc.QcError, model.ModelError) as error:
        stimulus.fail(str(error))

    print(f"model: block run at {env['vdd']:g} V, {temp:g} C; macro reads at codes "
          f"{', '.join(map(str, MACRO_CODES))}; Qs {model.CHARGE_SLOPE * 1e15:g} fC; "
          f"offset sigma {model.OFFSET_SIGMA * 1e3:g} mV; read failure at code {production}")
    for code, model_time, macro_time, model_split, split in zip(codes, predicted_access, macro_access,
                                                                predicted_split, macro_split):
        stimulus.figure(f"access_model_c{code}_ns", model_time * 1e9)
        stimulus.figure(f"access_macro_c{code}_ns", macro_time * 1e9)
        stimulus.figure(f"split_model_c{code}_mv", model_split * 1e3)
        stimulus.figure(f"split_macro_c{code}_mv", split * 1e3)
    stimulus.figure("access_error_pct", access_error * 100)
    stimulus.figure("split_error_mv", float(np.max(np.abs(predicted_split - macro_split))) * 1e3)
    stimulus.figure("t_wl_ns", fitted.t_wl * 1e9)
    stimulus.figure("t_out_ns", fitted.t_out * 1e9)
    stimulus.figure("sae_slope_ps", fitted.sae_line[1] * 1e12)
    stimulus.figure("sense_tau_ps", fitted.sense_law[1] * 1e12)
    stimulus.figure("ser_relative", ser)
    stimulus.figure("read_fail_log10", fail)
    for key in sorted(areas):
        node, state = key
        stimulus.figure(f"area_{node}_state{state}_um2", areas[key] * 1e12)
        stimulus.figure(f"qc_{node}_state{state}_fc", cell_qc[key] * 1e15)
        stimulus.figure(f"qc6t_{node}_state{state}_fc", reference_qc[key] * 1e15)


if __name__ == "__main__":
    main()
