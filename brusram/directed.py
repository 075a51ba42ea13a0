# ---------------------------------------------------------------------------
# directed.py    short directed sequences on the whole macro
# ---------------------------------------------------------------------------
"""Short runs that guard the self-timing and the row timing.

duty: a write to word 15 straight before a read of word 0, with the clock
high for 40% or 60% of the cycle. The read must not see the write's data.
code: a read at a given trim code, which must sense with a positive split.
hold: writes and reads with the inputs changing a given time after the rising
edge that registers them, so that a read straight before a write and a write
straight before a read test the hold time at the pins.
rows: reads that move every address bit both ways, at the production code.
Every row must rise on wle alone, at the same time whatever the address
before, and each read must set its output latch within the sae pulse.
"""

from brusram import stimulus
from brusram.stimulus import read, write


# decode, timing and output latch nets, for the waveform file
ROW_PROBES = tuple(f"v({stimulus.MACRO}.{net})" for net in
                   [f"a_q{i}" for i in range(4)] + [f"pa{j}_n" for j in range(4)] + [f"pb{i}_n" for i in range(4)]
                   + [f"xdecoder.row{row}" for row in (5, 6, 10)]
                   + ["rowen", "xtiming.dwl", "xtiming.clk_late", "out15", "outb15"]
                   + [f"xlatch{bit}.{latch}" for latch in ("q", "qb") for bit in stimulus.MEASURED_BITS])


# A few picoseconds of spread need a fine time step. The solver's own steps
# near the edges are 30 ps to 60 ps, which moved single edges by several ps.
ROW_STEP = 10e-12


def duty_ops():
    return [write(0, 0x5555), write(15, 0xAAAA), read(0), read(15)]


def code_ops():
    return [write(0, 0x5555), write(1, 0xAAAA), read(0), read(1)]


def hold_ops():
    return [write(5, 0x5555), write(10, 0xAAAA), read(5), read(10), write(5, 0xAAAA), read(5), read(10)]


def rows_ops():
    """Reads of words 5, 10, 10, 6 and 5 after writing them.

    The address before each read changes a[1:0] only, every bit, no bit, a[3:2]
    only and a[1:0] only, so every address bit rises and falls, and dout flips
    every bit twice.
    """
    return [write(5, 0x5555), write(10, 0xAAAA), write(6, 0xAAAA),
            read(5), read(10), read(10), read(6), read(5)]


def rows_figures(result, ops, timing):
    rises = stimulus.wordline_rises(result.waves, ops, timing)
    split = stimulus.sense_splits(result.waves, ops, timing, result.expected, stimulus.BITLINE_PAIR)
    latch = stimulus.latch_levels(result.waves, ops, timing, result.expected)
    access = stimulus.access_times(result.waves, ops, timing)
    energy = {branch: [stimulus.cycle_energy(result.waves, timing, cycle, source) for cycle in stimulus.read_cycles(ops)]
              for branch, source in stimulus.BRANCHES.items()}
    print("wordline 50% after clk, ps: " + " ".join(f"{rise * 1e12:.1f}" for rise in rises))
    print("split at sae, bits 0 and 15, mV: " + " ".join(f"{value * 1e3:.1f}" for value in split))
    print("latch node at sae fall, bits 0 and 15, % of vdd: " + " ".join(f"{value * 100:.1f}" for value in latch))
    for branch, values in energy.items():
        print(f"read energy of the {branch} branch, pJ: " + " ".join(f"{value * 1e12:.3f}" for value in values))
    stimulus.figure("errors", result.errors)
    stimulus.figure("wordline_spread_ps", stimulus.spread(rises) * 1e12)
    stimulus.figure("split_mv", min(split) * 1e3)
    stimulus.figure("latch_set_pct", min(latch) * 100)
    stimulus.figure("access_ns", max(access) * 1e9)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())
