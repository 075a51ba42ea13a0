# ---------------------------------------------------------------------------
# directed.py   directed macro runs of the design review
# ---------------------------------------------------------------------------

import os
import sys

from brusram import stimulus
from brusram.trim import production_code
from brusram.directed import (ROW_PROBES, ROW_STEP, code_ops, duty_ops, energy_figures, energy_ops, hold_figures,
                              hold_ops, rows_figures, rows_ops)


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
        elif kind == "hold":
            hold = float(os.environ["SIGNOFF_HOLD"]) * 1e-9
            ops, code = hold_ops(), production_code()
            timing = stimulus.Timing(vdd=env["vdd"], hold=hold)
            hold_figures(stimulus.run(ops, timing, code, f"hold{hold * 1e12:.0f}ps"))
            return
        elif kind == "energy":
            ops, code = energy_ops(), production_code()
            timing = stimulus.Timing(vdd=env["vdd"])
            energy_figures(stimulus.run(ops, timing, code, "energy", stated_load=True), ops, timing)
            return
        elif kind == "rows":
            ops, code = rows_ops(), production_code()
            timing = stimulus.Timing(vdd=env["vdd"])
            result = stimulus.run(ops, timing, code, "rows", probes=ROW_PROBES, max_step=ROW_STEP)
            rows_figures(result, ops, timing)
            return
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
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
