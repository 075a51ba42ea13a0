# ---------------------------------------------------------------------------
# pins.py    setup or hold time at the macro's input pins
# ---------------------------------------------------------------------------

import sys

from brusram import pins, stimulus
from brusram.trim import production_code


def main(kind):
    try:
        if kind not in ("hold", "setup"):
            raise ValueError(f"unknown search {kind!r}, expected hold or setup")
        env = stimulus.environment()
        bench = pins.Bench(env["header"], env["netlist"], env["folder"], pins.timing(env["vdd"]), production_code())
        log = []
        found = pins.search(bench, kind, log)
        promised = pins.promised_hold() if kind == "hold" else None
    except (KeyError, ValueError, stimulus.MeasureError) as error:
        stimulus.fail(str(error))
    print("\n".join(log))
    stimulus.figure(f"{kind}_ns", found * 1e9)
    if kind == "hold":
        stimulus.figure("promised_hold_ns", promised * 1e9)
        stimulus.figure("hold_margin_ps", (promised - found) * 1e12)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
