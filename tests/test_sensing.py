# ---------------------------------------------------------------------------
# test_sensing.py    known answers for the sensing figures of a read
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from brusram import blocks
from brusram.blocks import SenseCheck
from brusram.stimulus import MeasureError, Timing, read, write

VDD = 1.2
NS = 1e-9
# latch nodes that the read sets high and low: column 0 reads 1, column 1 reads 0
SET_HIGH = [blocks.LATCH_NODES[column].format(bit=column) for column in (0, 1)]
SET_LOW = [blocks.LATCH_NODES[1 - column].format(bit=column) for column in (0, 1)]
OPS = [write(0, 1), write(1, 0), read(1), read(0, 3)]
CYCLE = 3

# edges of the read at CYCLE, ns after its rising clock edge
WORDLINE_OPEN = 1.0
SENSE = 1.3
WORDLINE_FALL = 1.4         # falls over 1 ns, so it is at 10% of vdd at 2.3 ns
CLOSED = 2.3
PRECHARGE = 6.0


def ramp(time, at, span, height=VDD):
    """0 before at, height after at + span, linear between."""
    return np.clip((time - at) / span, 0, 1) * height


def sense_waves(slopes=(0.2, 0.1), dips=(0.1, 0.0), latched=(1.6, 1.7), sae_fall=2.0):
    """One production read of row 0: column 0 reads 1 on blb0, column 1 reads 0 on bl1.

    Each falling bitline drops at its slope in V/ns from the wordline opening
    until the row closes, then by its dip between 3.0 ns and 3.5 ns, and by a
    further 0.5 V once precharge has started, which no figure may see.
    """
    t = Timing(vdd=VDD)
    time = np.arange(0, t.stop(len(OPS)), 1e-12)
    edge = t.rise(CYCLE)
    at = lambda ns: edge + ns * NS
    waves = {"time": time}
    waves["v(wl0)"] = ramp(time, at(WORDLINE_OPEN) - 10e-12, 20e-12) - ramp(time, at(WORDLINE_FALL), 1 * NS)
    waves["v(wl1)"] = np.zeros_like(time)
    waves["v(sae)"] = ramp(time, at(SENSE) - 10e-12, 20e-12) - ramp(time, at(sae_fall) - 10e-12, 20e-12)
    waves["v(pre_n)"] = ramp(time, at(0.5) - 10e-12, 20e-12) - ramp(time, at(PRECHARGE) - 10e-12, 20e-12)
    for column, falling, slope, dip in zip((0, 1), ("blb", "bl"), slopes, dips):
        other = "bl" if falling == "blb" else "blb"
        swing = ramp(time, at(WORDLINE_OPEN), (CLOSED - WORDLINE_OPEN) * NS, slope * (CLOSED - WORDLINE_OPEN))
        swing += ramp(time, at(3.0), 0.5 * NS, dip) + ramp(time, at(PRECHARGE + 0.1), 0.1 * NS, 0.5)
        waves[f"v({falling}{column})"] = VDD - swing
        waves[f"v({other}{column})"] = np.full_like(time, VDD)
    for high, low, ns in zip(SET_HIGH, SET_LOW, latched):
        waves[high] = ramp(time, at(ns) - 0.9 * 100e-12, 100e-12)
        waves[low] = VDD - waves[high]
    return t, waves


def checks(**changes):
    t, waves = sense_waves(**changes)
    return blocks.sense_checks(waves, OPS, t, CYCLE)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------


def test_split_swing_and_margin_of_each_column():
    found = checks()
    assert [(check.column, check.stored) for check in found] == [(0, 1), (1, 0)]
    # 0.2 V/ns for 0.3 ns at sae, 1.3 ns until the row closes, then the 0.1 V dip
    assert found[0].split == pytest.approx(0.060, abs=1e-3)
    assert found[0].swing == pytest.approx(0.360, abs=1e-3)
    assert found[1].split == pytest.approx(0.030, abs=1e-3)
    assert found[1].swing == pytest.approx(0.130, abs=1e-3)
    # latch nodes at 90% at 1.6 ns and 1.7 ns, sae at 50% at 2.0 ns
    assert found[0].latch_margin == pytest.approx(400e-12, abs=2e-12)
    assert found[1].latch_margin == pytest.approx(300e-12, abs=2e-12)


def test_worst_margin_and_ratio_in_either_column():
    for latched, slopes, dips, column in (((1.6, 1.7), (0.2, 0.1), (0.1, 0.0), 0),
                                          ((1.7, 1.6), (0.1, 0.2), (0.0, 0.1), 1)):
        found = checks(latched=latched, slopes=slopes, dips=dips)
        assert blocks.latch_margin(found) == pytest.approx(300e-12, abs=2e-12)
        assert blocks.swing_ratio(found) == pytest.approx(6.0, rel=0.02)
        assert max(found, key=lambda check: check.swing / check.split).column == column
        assert blocks.latch_margin(found[::-1]) == blocks.latch_margin(found)
        assert blocks.swing_ratio(found[::-1]) == blocks.swing_ratio(found)


def test_latch_set_after_sae_falls_is_a_negative_margin():
    found = checks(latched=(2.05, 1.7))
    assert blocks.latch_margin(found) == pytest.approx(-50e-12, abs=2e-12)


def test_swing_ends_where_precharge_starts():
    # the 0.5 V drop after precharge would give a ratio above 14
    assert blocks.swing_ratio(checks()) < 6.1


def test_lowest_includes_both_ends():
    time = np.linspace(0, 1, 11)
    signal = 1 - time
    assert blocks.lowest(time, signal, 0.25, 0.75) == pytest.approx(0.25)
    assert blocks.lowest(time, signal[::-1], 0.25, 0.75) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        blocks.lowest(time, signal, 0.5, 0.5)


def test_block_run_reads_the_production_code_last_after_the_other_row():
    ops = blocks.block_ops(blocks.MODEL_CODES, 3)
    reads = [op for op in ops if op.kind == "read"]
    assert (reads[-1].address, reads[-1].trim) == (0, 3)
    assert reads[-2].address == 1
    timed, production = blocks.timed_cycles(ops, 3)
    assert [ops[cycle].trim for cycle in timed] == list(blocks.MODEL_CODES)
    assert production == len(ops) - 1
    assert blocks.timed_cycles(blocks.block_ops(blocks.MODEL_CODES), None)[1] is None
    with pytest.raises(MeasureError):
        blocks.timed_cycles(blocks.block_ops(blocks.MODEL_CODES), 3)


def test_latch_probes_name_nets_of_the_deck():
    ops = blocks.block_ops(blocks.MODEL_CODES, 3)
    text = blocks.deck(ops, Timing(vdd=VDD), "header.spice", "cells.spice").lower()
    words = set(text.split())
    for column in blocks.COLUMNS:
        for name in blocks.LATCH_NODES:
            net = name.format(bit=column)[2:-1]
            assert name.format(bit=column) in blocks.PROBES
            # a net of the deck itself, or a net inside one of its instances
            assert net.split(".")[0] in words


def close_of(waves):
    return blocks.row_close(waves, OPS, Timing(vdd=VDD), CYCLE)


def test_row_close_after_sae():
    t, waves = sense_waves()
    assert close_of(waves) == pytest.approx((CLOSED - SENSE) * NS, abs=2e-12)


def test_row_close_before_sae_is_negative():
    t, waves = sense_waves()
    time, edge = waves["time"], t.rise(CYCLE)
    # falls over 100 ps from 1.05 ns, so it is at 10% of vdd at 1.14 ns
    waves["v(wl0)"] = (ramp(time, edge + WORDLINE_OPEN * NS - 10e-12, 20e-12)
                       - ramp(time, edge + 1.05 * NS, 100e-12))
    assert close_of(waves) == pytest.approx((1.14 - SENSE) * NS, abs=2e-12)


def test_latest_close_in_either_order():
    closes = [-160e-12, 1000e-12, 20e-12]
    assert blocks.latest_close(closes) == 1000e-12
    assert blocks.latest_close(closes[::-1]) == 1000e-12


# ---------------------------------------------------------------------------
# Missing or garbled inputs
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["v(sae)", "v(pre_n)", "v(wl0)", "v(blb0)", "v(bl1)"] + SET_HIGH)
def test_missing_node_fails(name):
    t, waves = sense_waves()
    del waves[name]
    with pytest.raises(MeasureError):
        blocks.sense_checks(waves, OPS, t, CYCLE)


def test_latch_that_never_sets_fails():
    t, waves = sense_waves()
    waves[SET_HIGH[0]] = np.full_like(waves["time"], 0.8 * VDD)
    with pytest.raises(MeasureError, match="never|no rising"):
        blocks.sense_checks(waves, OPS, t, CYCLE)


def test_sae_that_never_falls_fails():
    t, waves = sense_waves()
    waves["v(sae)"] = ramp(waves["time"], t.rise(CYCLE) + SENSE * NS - 10e-12, 20e-12)
    with pytest.raises(MeasureError, match="sae"):
        blocks.sense_checks(waves, OPS, t, CYCLE)


def test_precharge_before_the_row_closes_fails():
    t, waves = sense_waves()
    time, edge = waves["time"], t.rise(CYCLE)
    waves["v(pre_n)"] = ramp(time, edge + 0.5 * NS, 20e-12) - ramp(time, edge + 2.0 * NS, 20e-12)
    with pytest.raises(MeasureError, match="pre_n"):
        blocks.sense_checks(waves, OPS, t, CYCLE)


def test_write_cycle_fails():
    t, waves = sense_waves()
    with pytest.raises(MeasureError):
        blocks.sense_checks(waves, OPS, t, 1)


@pytest.mark.parametrize("split", [0.0, -0.02, float("nan")])
def test_swing_ratio_needs_a_positive_split(split):
    good = SenseCheck(0, 1, 300e-12, 0.3, 0.15)
    with pytest.raises(MeasureError):
        blocks.swing_ratio([good, SenseCheck(1, 0, 300e-12, 0.3, split)])


@pytest.mark.parametrize("name", ["v(sae)", "v(wl0)"])
def test_row_close_without_its_node_fails(name):
    t, waves = sense_waves()
    del waves[name]
    with pytest.raises(MeasureError):
        close_of(waves)


def test_row_that_never_closes_fails():
    t, waves = sense_waves()
    waves["v(wl0)"] = ramp(waves["time"], t.rise(CYCLE) + WORDLINE_OPEN * NS - 10e-12, 20e-12)
    with pytest.raises(MeasureError, match="wl0"):
        close_of(waves)


def test_row_close_of_a_write_fails():
    t, waves = sense_waves()
    with pytest.raises(MeasureError):
        blocks.row_close(waves, OPS, t, 1)


@pytest.mark.parametrize("closes", [[], [None], [20e-12, float("nan")]])
def test_latest_close_needs_measured_closes(closes):
    with pytest.raises(MeasureError):
        blocks.latest_close(closes)


def test_no_checks_fail():
    with pytest.raises(MeasureError):
        blocks.latch_margin([])
    with pytest.raises(MeasureError):
        blocks.swing_ratio([])
