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
energy: writes and reads that each flip every cell, din bit or dout bit they
can, for the largest energy of a write and of a read.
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


# Words 7, 8 and 15 are first written, then written in turn with the
# complement of their content, so every write flips all 16 cells and all 16
# din bits, and the write to word 8 after word 7 flips all four address bits
# as well. Reads of words 7 and 8 in turn then flip every address bit and
# every dout bit, the first from the output latches' power-up state, with
# every din bit flipping as well.
ENERGY_SETUP = 3


def energy_ops():
    ops = [write(7, 0x0000), write(8, 0xFFFF), write(15, 0x0000)]
    ops += [write(7, 0xFFFF), write(8, 0x0000), write(15, 0xFFFF), write(7, 0x0000), write(8, 0xFFFF)]
    ops += [read(7, din=0x0000), read(8, din=0xFFFF), read(7, din=0x0000), read(8, din=0xFFFF)]
    return ops


def hold_figures(result):
    """Each read's word against the behavioural memory, and the wrong bits."""
    for word, want in zip(result.words, result.expected):
        print(f"read 0x{word:04X}, wanted 0x{want:04X}")
    stimulus.figure("errors", result.errors)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


def energy_figures(result, ops, timing):
    """Largest energy of a write and of a read over the cycles after the first writes."""
    largest = {}
    for cycle, op in enumerate(ops):
        if cycle < ENERGY_SETUP or op.kind == "idle":
            continue
        parts = {branch: stimulus.cycle_energy(result.waves, timing, cycle, source)
                 for branch, source in stimulus.BRANCHES.items()}
        total = sum(parts.values())
        print(f"cycle {cycle:2d} {op.kind:5s} word {op.address:2d}: {total * 1e12:.3f} pJ ("
              + ", ".join(f"{branch} {value * 1e12:.3f}" for branch, value in parts.items()) + ")")
        if total > largest.get(op.kind, (0.0, None))[0]:
            largest[op.kind] = (total, parts)
    if set(largest) != {"read", "write"}:
        raise stimulus.MeasureError("the energy run holds no timed read or no timed write")
    for kind, (total, parts) in largest.items():
        stimulus.figure(f"{kind}_max_pj", total * 1e12)
        for branch, value in parts.items():
            stimulus.figure(f"{kind}_max_{branch}_pj", value * 1e12)
    stimulus.figure("errors", result.errors)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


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
