# ---------------------------------------------------------------------------
# logic.py      trim controller against the behavioural macro
# ---------------------------------------------------------------------------

import os
import sys

from brusram.logic import LogicError, bench, figure


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1
    try:
        result = bench(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("failures", result["failures"])
    figure("unknown_outputs", result["unknown_outputs"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
