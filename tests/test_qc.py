# ---------------------------------------------------------------------------
# test_qc.py    checks of the critical-charge measurement code
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from brusram import qc

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"

AMPLITUDE = 200e-6     # A
SUPPLY = 1.2


def pulse(time):
    u = np.maximum(time - qc.PULSE_START, 0.0)
    return AMPLITUDE * (np.exp(-u / qc.FALL_TAU) - np.exp(-u / qc.RISE_TAU))


def pulse_integral(until):
    u = until - qc.PULSE_START
    return AMPLITUDE * (qc.FALL_TAU * (1 - math.exp(-u / qc.FALL_TAU))
                        - qc.RISE_TAU * (1 - math.exp(-u / qc.RISE_TAU)))


def storage_nodes(time, crossings, state=1):
    """q and qb that swap sides at each of the given times."""
    sign = np.ones_like(time) * (1.0 if state == 1 else -1.0)
    for t in crossings:
        sign = np.where(time >= t, -sign, sign)
    q = np.where(sign > 0, SUPPLY, 0.0)
    return q, SUPPLY - q


# ---------------------------------------------------------------------------
# Waveform integral
# ---------------------------------------------------------------------------

def test_integral_of_double_exponential_to_crossing():
    time = np.linspace(0, 1e-9, 20001)
    crossing = qc.PULSE_START + 37e-12
    q = np.interp(time, [0, crossing, 1e-9], [SUPPLY, SUPPLY / 2, 0.0])
    qb = SUPPLY - q
    result = qc.outcome(time, q, qb, pulse(time), state=1, supply=SUPPLY)
    assert result.flipped
    assert result.charge == pytest.approx(pulse_integral(crossing), rel=2e-3)
    # 200 uA over 37 ps of this pulse is about 4.1 fC
    assert result.charge == pytest.approx(4.08e-15, rel=0.02)


def test_whole_pulse_charge():
    time = np.linspace(0, 3e-9, 60001)
    assert qc.charge_to(time, pulse(time), 3e-9) == pytest.approx(
        qc.pulse_charge(AMPLITUDE), rel=1e-3)
    assert qc.amplitude_for(qc.pulse_charge(AMPLITUDE)) == pytest.approx(AMPLITUDE)


def test_first_crossing_is_taken_not_a_later_one():
    time = np.linspace(0, 1e-9, 10001)
    first, back, last = 60e-12, 90e-12, 150e-12
    q, qb = storage_nodes(time, [first, back, last], state=0)
    result = qc.outcome(time, q, qb, pulse(time), state=0, supply=SUPPLY)
    assert result.flipped
    assert result.charge == pytest.approx(pulse_integral(first), rel=5e-3)


def test_run_that_recovers_is_not_a_flip():
    time = np.linspace(0, 1e-9, 10001)
    q, qb = storage_nodes(time, [60e-12, 90e-12], state=1)
    result = qc.outcome(time, q, qb, pulse(time), state=1, supply=SUPPLY)
    assert not result.flipped
    assert result.charge is None


def test_flip_without_crossing_after_pulse_fails():
    time = np.linspace(0, 1e-9, 10001)
    q, qb = storage_nodes(time, [5e-12], state=1)
    q[0], qb[0] = SUPPLY, 0.0
    with pytest.raises(qc.QcError, match="without a crossing"):
        qc.outcome(time, q, qb, pulse(time), state=1, supply=SUPPLY)


def test_unresolved_end_is_no_flip_and_marked():
    time = np.linspace(0, 1e-9, 1001)
    q = np.where(time < 100e-12, SUPPLY, 0.62)
    qb = np.where(time < 100e-12, 0.0, 0.58)
    result = qc.outcome(time, q, qb, pulse(time), state=1, supply=SUPPLY)
    assert not result.flipped and result.unresolved and result.charge is None


def test_unresolved_probe_counts_as_held():
    thresholds = {"a": 3.3e-4}

    def simulate(amplitudes):
        a = amplitudes["a"]
        if a == pytest.approx(2.5e-4, rel=1e-3):
            return {"a": qc.Outcome(False, None, unresolved=True)}
        return {"a": qc.Outcome(a >= thresholds["a"], a * 1e-11 if a >= thresholds["a"] else None)}

    low, high, best = qc.bisect(simulate, ["a"], 0.0, 1e-3, 8)["a"]
    assert 2.5e-4 < low < thresholds["a"] <= high and best.flipped
    assert best.charge == pytest.approx(high * 1e-11)


def test_second_unresolved_probe_fails():
    def simulate(amplitudes):
        return {name: qc.Outcome(True, a * 1e-11) if a > 9e-4 else
                (qc.Outcome(False, None) if a < 1e-4 else qc.Outcome(False, None, unresolved=True))
                for name, a in amplitudes.items()}
    with pytest.raises(qc.QcError, match="second probe"):
        qc.bisect(simulate, ["a"], 1e-5, 1e-3, 8)


def test_unresolved_bracket_bottom_fails():
    def simulate(amplitudes):
        return {name: qc.Outcome(a > 0, a * 1e-11, unresolved=False) if a > 5e-4 else qc.Outcome(False, None, True)
                for name, a in amplitudes.items()}
    with pytest.raises(qc.QcError, match="bracket bottom"):
        qc.bisect(simulate, ["a"], 1e-5, 1e-3, 8)


def test_wrong_start_state_fails():
    time = np.linspace(0, 1e-9, 1001)
    q, qb = storage_nodes(time, [], state=0)
    with pytest.raises(qc.QcError, match="did not start"):
        qc.outcome(time, q, qb, pulse(time), state=1, supply=SUPPLY)


# ---------------------------------------------------------------------------
# Worst-case picks
# ---------------------------------------------------------------------------

def charges(ratio_q1, ratio_q0, ratio_qb1, ratio_qb0):
    table = {}
    for (node, state), ratio in {("q", 1): ratio_q1, ("q", 0): ratio_q0,
                                 ("qb", 1): ratio_qb1, ("qb", 0): ratio_qb0}.items():
        table[qc.Case("6t", node, state)] = 2e-15
        table[qc.Case("as8", node, state)] = 2e-15 * ratio
    return table


@pytest.mark.parametrize("ratio_q1, ratio_q0, hardened", [(1.4, 1.9, 1.4), (1.9, 1.4, 1.4)])
def test_hardened_ratio_is_the_worse_state(ratio_q1, ratio_q0, hardened):
    result, _ = qc.ratios(charges(ratio_q1, ratio_q0, 1.1, 1.2))
    assert result == pytest.approx(hardened)


@pytest.mark.parametrize("values, worst", [((1.5, 1.7, 1.05, 1.2), 1.05),
                                           ((1.5, 1.7, 1.2, 1.05), 1.05),
                                           ((0.9, 1.7, 1.2, 1.05), 0.9)])
def test_worst_ratio_over_nodes_and_states(values, worst):
    _, result = qc.ratios(charges(*values))
    assert result == pytest.approx(worst)


def test_ratio_is_as8_over_6t():
    table = charges(1.5, 1.5, 1.5, 1.5)
    table[qc.Case("6t", "q", 1)] = 4e-15
    hardened, _ = qc.ratios(table)
    assert hardened == pytest.approx(0.75)


# ---------------------------------------------------------------------------
# Bisection and the bracket check
# ---------------------------------------------------------------------------

def threshold_simulator(thresholds):
    calls = []

    def simulate(amplitudes):
        calls.append(dict(amplitudes))
        return {name: qc.Outcome(a >= thresholds[name], a * 1e-11 if a >= thresholds[name] else None)
                for name, a in amplitudes.items()}
    return simulate, calls


def test_bisection_converges_on_each_threshold():
    thresholds = {"a": 3.3e-4, "b": 7.1e-4}
    simulate, calls = threshold_simulator(thresholds)
    result = qc.bisect(simulate, ["a", "b"], 1e-5, 1e-3, 12)
    assert len(calls) == 14
    for name, threshold in thresholds.items():
        low, high, best = result[name]
        assert low < threshold <= high
        assert high - low == pytest.approx((1e-3 - 1e-5) / 2 ** 12)
        assert best.flipped and best.charge == pytest.approx(high * 1e-11)


def test_bracket_top_that_never_flips_fails():
    simulate, _ = threshold_simulator({"a": 3e-4, "b": 5e-3})
    with pytest.raises(qc.QcError, match="b: bracket top"):
        qc.bisect(simulate, ["a", "b"], 1e-5, 1e-3, 12)


def test_bracket_bottom_that_already_flips_fails():
    simulate, _ = threshold_simulator({"a": 1e-6, "b": 5e-4})
    with pytest.raises(qc.QcError, match="a: bracket bottom"):
        qc.bisect(simulate, ["a", "b"], 1e-5, 1e-3, 12)


# ---------------------------------------------------------------------------
# 6T reference
# ---------------------------------------------------------------------------

def test_reference_drops_the_extra_inverter_of_the_cell():
    text, removed, nodes = qc.derive_6t((ROOT / "cells" / "as8_cell.sp").read_text())
    assert sorted(removed) == ["Xhn", "Xhp"]
    assert nodes == ("q", "qb")
    assert text.startswith(".subckt as8_ref6t bl blb wl vdd vss")
    assert "Xhn" not in text and "Xhp" not in text
    assert text.count("sg13_lv_") == 6


def test_reference_from_extracted_style_netlist():
    netlist = (CASES_DIR / "qc_extracted_style.spice").read_text()
    text, removed, nodes = qc.derive_6t(netlist)
    assert sorted(removed) == ["M5", "M8"]
    assert nodes == ("n_a", "n_b")
    assert "C1 n_a vss" in text


def test_netlist_without_extra_inverter_fails():
    netlist = (CASES_DIR / "qc_plain_6t.spice").read_text()
    with pytest.raises(qc.QcError, match="no single extra inverter"):
        qc.derive_6t(netlist)


def test_extra_inverter_of_equal_size_fails():
    netlist = (ROOT / "cells" / "as8_cell.sp").read_text()
    hn = next(line for line in netlist.splitlines() if line.startswith("Xhn"))
    nl = next(line for line in netlist.splitlines() if line.startswith("Xnl"))
    width = nl.split("w=")[1].split()[0]
    equal = netlist.replace(hn, hn.replace(hn.split("w=")[1].split()[0], width, 1))
    with pytest.raises(qc.QcError, match="equal W/L"):
        qc.derive_6t(equal)


def test_missing_cell_fails():
    with pytest.raises(qc.QcError, match="not found"):
        qc.derive_6t(".subckt other a b\n.ends\n")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

WAVES = """ time v(x.q) v(x.qb)
 0.0e+00 1.2 0.0
 1.0e-12 1.1 0.1
 2.0e-12 0.3 0.9
"""


def test_waveform_file_is_read():
    columns = qc.read_waveforms(WAVES, ["v(x.q)", "v(x.qb)"])
    assert columns["v(x.qb)"][2] == pytest.approx(0.9)
    assert columns["time"][1] == pytest.approx(1e-12)


@pytest.mark.parametrize("text, expected", [
    ("", ["v(x.q)", "v(x.qb)"]),
    (WAVES, ["v(x.q)", "v(x.qb)", "v(mon)"]),
    (WAVES.replace("0.9", "nan?"), ["v(x.q)", "v(x.qb)"]),
    (WAVES.replace(" 1.0e-12 1.1 0.1\n", " 1.0e-12 1.1\n"), ["v(x.q)", "v(x.qb)"]),
    (WAVES.replace("2.0e-12", "0.5e-12"), ["v(x.q)", "v(x.qb)"]),
])
def test_garbled_waveform_file_fails(text, expected):
    with pytest.raises(qc.QcError):
        qc.read_waveforms(text, expected)
