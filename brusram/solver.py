# ---------------------------------------------------------------------------
# solver.py    configured solver setting against a converged run
# ---------------------------------------------------------------------------
"""The reads of the rows bench at the production code, once at the
configuration's solver setting and once for each converged setting, with the
error of the split at sae and of the access time read by read."""

import numpy as np

from brusram import stimulus
from brusram.stimulus import MeasureError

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
