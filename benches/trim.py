# ---------------------------------------------------------------------------
# trim.py       trim search and checkerboard on the macro
# ---------------------------------------------------------------------------

from brusram import stimulus
from brusram.trim import checkerboard_ops, search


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
        energy_runs, startup = [], 0
        for part, result in zip(parts, results):
            waves = result.waves
            access += stimulus.access_times(waves, part.ops, timing)
            split += stimulus.sense_splits(waves, part.ops, timing, result.expected, stimulus.BITLINE_PAIR)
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
