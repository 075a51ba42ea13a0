# ---------------------------------------------------------------------------
# flow.py       stock OpenROAD flow on the trim controller
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from brusram.flow import FlowError, WORK, figure, results, run_flow


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        wall, cpu = run_flow(WORK, folder / "flow.log")
        found = results(WORK)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow time {wall:.0f} s wall, {cpu:.0f} s CPU")
    figure("violations", found["violations"])
    figure("setup_slack_ns", found["setup_slack_ns"])
    figure("hold_slack_ns", found["hold_slack_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
