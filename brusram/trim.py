# ---------------------------------------------------------------------------
# trim.py    trim search, then the checkerboard at the chosen code
# ---------------------------------------------------------------------------
"""The trim search in Icarus against the behavioural macro, with split_ok from
the shipped split table, then checkerboard and inverse checkerboard on the
whole macro at the code that the search chose."""

from brusram import logic, model, stimulus, table
from brusram.stimulus import MeasureError, read, write

# A code takes 64 accesses and a few cycles of pipeline, so eight codes end
# well inside this count.
CYCLE_LIMIT = 1000

# bits read per code by the search: two patterns of 16 words of 16 bits
SEARCH_BITS = 2 * stimulus.WORDS * stimulus.BITS


def behavioural_misreads(entries_mv):
    """Bits that the behavioural macro flips at each code, as the model predicts.

    A code misreads bit 0 on every read when the model's read-failure
    probability at the table's split gives half a wrong bit or more over the
    search's reads at that code.
    """
    masks = []
    for entry in entries_mv:
        expected = SEARCH_BITS * 10 ** model.read_fail_log10(max(entry, 0.0) / 1e3)
        masks.append(0x0001 if expected >= 0.5 else 0)
    return masks


def production_code():
    """The code that the search gives a die that reads every code correctly."""
    if table.ENTRIES_MV is None:
        raise MeasureError(f"no readable split table {table.TABLE}")
    code = model.search_code(table.ENTRIES_MV / 1e3)
    if code is None:
        raise MeasureError("no entry of the split table reaches the threshold")
    return code


def search(folder, entries_mv=None):
    """Run the trim search once; the chosen code and its cycle count, or an error when it fails."""
    if entries_mv is None:
        if table.ENTRIES_MV is None:
            raise MeasureError(f"no readable split table {table.TABLE}")
        entries_mv = table.ENTRIES_MV
    try:
        result = logic.search(list(entries_mv), behavioural_misreads(entries_mv), folder, CYCLE_LIMIT)
    except logic.LogicError as error:
        raise MeasureError(f"trim search: {error}") from None
    if result.fail:
        raise MeasureError(f"trim search failed: no code passed (code {result.code}, fail high)")
    return result.code, result.cycles


def checkerboard_ops(inverse=False):
    """Write the whole pattern, then read it back in address order."""
    words = stimulus.checkerboard(inverse)
    ops = [write(address, word) for address, word in enumerate(words)]
    return ops + [read(address) for address in range(stimulus.WORDS)]


def main():
    try:
        env = stimulus.environment()
        code, cycles = search(env["folder"] / "search")
        timing = stimulus.Timing(vdd=env["vdd"])
        parts = [stimulus.Part(checkerboard_ops(inverse), timing, code, name)
                 for inverse, name in ((False, "checkerboard"), (True, "inverse"))]
        starts = [stimulus.forced_start(timing, code, f"start_en{enable}_we{write_flag}",
                                        {"xtiming.done": timing.vdd, "xtiming.done_n": 0.0,
                                         "en_q": enable * timing.vdd, "we_q": write_flag * timing.vdd})
                  for enable in (0, 1) for write_flag in (0, 1)]
        results = stimulus.run_parts(parts + starts)
        start_results, results = results[len(parts):], results[:len(parts)]

        access, split, latch_split, overlap = [], [], [], 0.0
        swing, swing_ratio = [], []
        energy_runs, startup = [], 0
        for part, result in zip(parts, results):
            waves = result.waves
            access += stimulus.access_times(waves, part.ops, timing)
            part_split = stimulus.sense_splits(waves, part.ops, timing, result.expected, stimulus.BITLINE_PAIR)
            part_swing = stimulus.bitline_swings(waves, part.ops, timing)
            split += part_split
            swing += part_swing
            swing_ratio += stimulus.swing_ratios(part_swing, part_split)
            latch_split += stimulus.sense_splits(waves, part.ops, timing, result.expected, stimulus.LATCH_PAIR)
            energy_runs.append(stimulus.energies(waves, part.ops, timing))
            startup += stimulus.startup_faults(waves, timing)
            overlap += stimulus.precharge_overlap(waves, timing)
        if not access:
            raise stimulus.MeasureError("no read changed dout, so no access time")

        # power-up with the done latch set, for each state of the en and we registers
        forced_faults = 0
        for part, result in zip(starts, start_results):
            forced_faults += stimulus.startup_faults(result.waves, part.timing)
    except stimulus.MeasureError as error:
        stimulus.fail(str(error))

    # both parts hold 16 reads and 16 writes, so the plain mean weighs every access alike
    energy = {key: sum(run[key] for run in energy_runs) / len(energy_runs) for key in energy_runs[0]}

    print(f"trim search chose code {code} in {cycles} cycles")
    stimulus.figure("code", code)
    stimulus.figure("search_cycles", cycles)
    stimulus.figure("reads", sum(result.reads for result in results))
    stimulus.figure("errors", sum(result.errors for result in results))
    stimulus.figure("access_ns", max(access) * 1e9)
    stimulus.figure("split_mv", min(split) * 1e3)
    stimulus.figure("latch_split_mv", min(latch_split) * 1e3)
    stimulus.figure("swing_mv", max(swing) * 1e3)
    stimulus.figure("swing_ratio", max(swing_ratio))
    stimulus.figure("energy_pj", max(energy["read"], energy["write"]) * 1e12)
    for kind in ("read", "write"):
        stimulus.figure(f"energy_{kind}_pj", energy[kind] * 1e12)
        for branch in stimulus.BRANCHES:
            stimulus.figure(f"energy_{kind}_{branch}_pj", energy[f"{kind}_{branch}"] * 1e12)
    stimulus.figure("startup_faults", startup + forced_faults)
    stimulus.figure("startup_ramp_faults", startup)
    stimulus.figure("startup_forced_faults", forced_faults)
    stimulus.figure("overlap_ps", overlap * 1e12)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    main()
