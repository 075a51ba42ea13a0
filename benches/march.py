# ---------------------------------------------------------------------------
# march.py      March C- segment on the whole macro
# ---------------------------------------------------------------------------

import os

from brusram import stimulus
from brusram.trim import production_code
from brusram.march import segment_parts


def main():
    try:
        segment = int(float(os.environ["SIGNOFF_SEGMENT"]))
        env = stimulus.environment()
        timing = stimulus.Timing(vdd=env["vdd"])
        parts = [stimulus.Part(ops, timing, production_code(), f"segment{segment}_{index}")
                 for index, ops in enumerate(segment_parts(segment))]
        results = stimulus.run_parts(parts)
    except (KeyError, ValueError, stimulus.MeasureError) as error:
        stimulus.fail(str(error))
    stimulus.figure("reads", sum(result.reads for result in results))
    stimulus.figure("errors", sum(result.errors for result in results))
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    main()
