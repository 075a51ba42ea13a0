# ---------------------------------------------------------------------------
# splits.py     bitline split of every code on the macro
# ---------------------------------------------------------------------------

import sys

from brusram import stimulus
from brusram.splits import make_table, split_ops, worst_by_code


def bench():
    try:
        env = stimulus.environment()
        timing = stimulus.Timing(vdd=env["vdd"])
        ops = split_ops()
        result = stimulus.run(ops, timing, 0, "splits")
        bitline = worst_by_code(ops, stimulus.sense_splits(result.waves, ops, timing, result.expected,
                                                           stimulus.BITLINE_PAIR), 0)
        latch = worst_by_code(ops, stimulus.sense_splits(result.waves, ops, timing, result.expected,
                                                         stimulus.LATCH_PAIR), 0)
    except stimulus.MeasureError as error:
        stimulus.fail(str(error))

    stimulus.figure("reads", result.reads)
    stimulus.figure("errors", result.errors)
    for code in range(stimulus.CODES):
        stimulus.figure(f"split_code{code}_mv", bitline[code] * 1e3)
    for code in range(stimulus.CODES):
        stimulus.figure(f"latch_split_code{code}_mv", latch[code] * 1e3)


if __name__ == "__main__":
    actions = {"bench": bench, "table": make_table}
    if len(sys.argv) != 2 or sys.argv[1] not in actions:
        stimulus.fail("usage: python -m benches.splits bench|table")
    actions[sys.argv[1]]()
