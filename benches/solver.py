# ---------------------------------------------------------------------------
# solver.py     configured solver against converged runs
# ---------------------------------------------------------------------------

import sys

from brusram import directed, stimulus
from brusram.stimulus import MeasureError
from brusram.trim import production_code
from brusram.solver import CONVERGED, largest, read_figures, relative_errors


def main():
    try:
        env = stimulus.environment()
        ops, code = directed.rows_ops(), production_code()
        timing = stimulus.Timing(vdd=env["vdd"])
        parts = [stimulus.Part(ops, timing, code, "configured")]
        parts += [stimulus.Part(ops, timing, code, name, extra) for name, extra in CONVERGED.items()]
        results = stimulus.run_parts(parts)
        if any(result.errors for result in results):
            raise MeasureError("a run misread, so its split and access mean nothing")
        figures = [read_figures(result, ops, timing) for result in results]
    except (ValueError, MeasureError) as error:
        stimulus.fail(str(error))

    (split, access), converged = figures[0], dict(zip(CONVERGED, figures[1:]))
    print(f"solver: {len(stimulus.read_cycles(ops))} reads of the rows bench at code {code}")
    print("split at sae, bits 0 and 15, mV, configured: " + " ".join(f"{v * 1e3:.1f}" for v in split))
    stimulus.figure("split_mv", split.min() * 1e3)
    stimulus.figure("access_ns", access.max() * 1e9)
    for name, (reference_split, reference_access) in converged.items():
        print(f"split at sae, mV, {name} at reltol 1e-4: " + " ".join(f"{v * 1e3:.1f}" for v in reference_split))
        stimulus.figure(f"split_{name}_mv", reference_split.min() * 1e3)
        stimulus.figure(f"access_{name}_ns", reference_access.max() * 1e9)
        stimulus.figure(f"split_error_{name}_pct", largest(relative_errors(split, reference_split)) * 100)
        stimulus.figure(f"access_error_{name}_pct", largest(relative_errors(access, reference_access)) * 100)
        stimulus.figure(f"lowest_split_error_{name}_pct",
                        (split.min() - reference_split.min()) / reference_split.min() * 100)
        stimulus.figure(f"longest_access_error_{name}_pct",
                        (access.max() - reference_access.max()) / reference_access.max() * 100)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    sys.exit(main())
