# ---------------------------------------------------------------------------
# directed.py    short directed sequences on the whole macro
# ---------------------------------------------------------------------------
"""Two short runs that guard the self-timing.

duty: a write to word 15 straight before a read of word 0, with the clock
high for 40% or 60% of the cycle. The read must not see the write's data.
code: a read at a given trim code, which must sense with a positive split.
"""

import os
import sys

from brusram import stimulus
from brusram.stimulus import read, write
from brusram.trim import production_code


def duty_ops():
    return [write(0, 0x5555), write(15, 0xAAAA), read(0), read(15)]


def code_ops():
    return [write(0, 0x5555), write(1, 0xAAAA), read(0), read(1)]


def main(kind):
    try:
        env = stimulus.environment()
        if kind == "duty":
            duty = float(os.environ["SIGNOFF_DUTY"]) / 100
            ops, code = duty_ops(), production_code()
            timing = stimulus.Timing(vdd=env["vdd"], duty=duty)
            name = f"duty{duty * 100:.0f}"
        elif kind == "code":
            code = int(float(os.environ["SIGNOFF_CODE"]))
            ops = code_ops()
            timing = stimulus.Timing(vdd=env["vdd"])
            name = f"code{code}"
        else:
            raise ValueError(f"unknown sequence {kind}")
        result = stimulus.run(ops, timing, code, name)
        split = stimulus.sense_splits(result.waves, ops, timing, result.expected, stimulus.BITLINE_PAIR)
        access = stimulus.access_times(result.waves, ops, timing)
        if not access:
            raise stimulus.MeasureError("no read changed dout, so no access time")
    except (KeyError, ValueError, stimulus.MeasureError) as error:
        stimulus.fail(str(error))
    stimulus.figure("errors", result.errors)
    stimulus.figure("split_mv", min(split) * 1e3)
    stimulus.figure("access_ns", max(access) * 1e9)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
