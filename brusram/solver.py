# ---------------------------------------------------------------------------
# solver.py    configured solver setting against a converged run
# ---------------------------------------------------------------------------
"""The reads of the rows bench at the production code, once at the
configuration's solver setting and once for each converged setting, with the
error of the split at sae and of the access time read by read."""

import sys

import numpy as np

from brusram import directed, stimulus
from brusram.stimulus import MeasureError
from brusram.trim import production_code

# An .options line later in the deck overrides the header's.
CONVERGED = {
    "trap": ".options method=trap reltol=1e-4",
    "gear": ".options method=gear reltol=1e-4",
}


def read_figures(result, ops, timing):
    """Split at sae of bits 0 and 15 of every read, and the access time of every read that changes dout."""
    split = stimulus.sense_splits(result.waves, ops, timing, result.expected, stimulus.BITLINE_PAIR)
    access = stimulus.access_times(result.waves, ops, timing)
    if not access:
        raise MeasureError("no read changed dout, so no access time")
    return np.array(split), np.array(access)


def relative_errors(values, reference):
    """(values - reference) / reference, read by read."""
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if values.shape != reference.shape or values.size == 0:
        raise MeasureError(f"{values.size} values against {reference.size} converged ones")
    if np.any(reference <= 0):
        raise MeasureError("a converged split or access time at or below zero")
    return (values - reference) / reference


def largest(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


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
