# ---------------------------------------------------------------------------
# qc.py         critical charge of the cell and its 6T reference
# ---------------------------------------------------------------------------

import os
import resource
import sys

from brusram.qc import BRACKET_FC, CASES, QcError, STEPS, Simulator, amplitude_for, bisect, figures


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"qc: sign-off environment incomplete: {error}", file=sys.stderr)
        return 1

    low, high = (amplitude_for(q * 1e-15) for q in BRACKET_FC)
    try:
        simulator = Simulator(workdir, header, netlist, supply)
        results = bisect(simulator, [case.name for case in CASES], low, high, STEPS)
        lines = figures(results, low, high)
    except QcError as error:
        print(f"qc: {error}", file=sys.stderr)
        return 1

    print(f"qc: 6T reference drops {', '.join(simulator.removed)}; "
          f"{simulator.runs} ngspice runs")
    print("\n".join(lines))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
