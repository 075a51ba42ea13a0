# ---------------------------------------------------------------------------
# test_solver.py    solver error against a converged run
# ---------------------------------------------------------------------------
import pytest

from brusram import solver
from brusram.stimulus import MeasureError


def test_errors_are_relative_to_the_converged_run():
    errors = solver.relative_errors([0.145, 0.200], [0.1695, 0.200])
    assert errors[0] == pytest.approx(-0.1445, abs=1e-4)
    assert errors[1] == 0


def test_largest_error_keeps_its_sign_in_either_order():
    assert solver.largest([0.01, -0.05, 0.03]) == -0.05
    assert solver.largest([-0.05, 0.01, 0.03][::-1]) == -0.05
    assert solver.largest([0.02, -0.01]) == 0.02
    assert solver.largest([-0.01, 0.02]) == 0.02


def test_mismatched_or_empty_lists_fail():
    with pytest.raises(MeasureError):
        solver.relative_errors([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        solver.relative_errors([], [])
    with pytest.raises(MeasureError):
        solver.relative_errors([0.1], [0.0])
