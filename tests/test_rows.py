# ---------------------------------------------------------------------------
# test_rows.py    known answers for the row timing and latch measures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from brusram import directed, stimulus
from brusram.stimulus import MACRO, MeasureError, Timing, read, write

VDD = 1.08


def step(time, at, edge=20e-12):
    return np.clip((time - at) / edge, 0, 1) * VDD


def row_waves(t, ops, delays, stop_cycles=None):
    """clk at 50% exactly on each rising edge, and each read's wordline at 50% a given delay later."""
    cycles = stop_cycles or len(ops)
    time = np.arange(0, t.stop(cycles), 1e-12)
    waves = {"time": time, "v(clk_pin)": np.zeros_like(time)}
    for word in range(stimulus.WORDS):
        waves[f"v({MACRO}.wl{word})"] = np.zeros_like(time)
    for cycle in range(cycles):
        fall = t.rise(cycle) + t.duty * t.period
        waves["v(clk_pin)"] += step(time, t.rise(cycle) - 10e-12) - step(time, fall - 10e-12)
    for cycle, delay in zip(stimulus.read_cycles(ops), delays):
        at = t.rise(cycle) + delay
        pulse = step(time, at - 10e-12) - step(time, at + 1e-9)
        waves[f"v({MACRO}.wl{ops[cycle].address})"] += pulse
    return waves


# ---------------------------------------------------------------------------
# Wordline timing
# ---------------------------------------------------------------------------

def test_wordline_delays_and_spread_of_known_edges():
    t = Timing(vdd=VDD)
    ops = directed.rows_ops()
    delays = [1.200e-9, 1.203e-9, 1.199e-9, 1.204e-9, 1.201e-9]
    rises = stimulus.wordline_rises(row_waves(t, ops, delays), ops, t)
    assert rises == pytest.approx(delays, abs=1.5e-12)
    assert stimulus.spread(rises) == pytest.approx(5e-12, abs=2e-12)
    assert stimulus.spread(list(reversed(rises))) == pytest.approx(5e-12, abs=2e-12)


def test_wordline_of_another_row_is_not_taken():
    t = Timing(vdd=VDD)
    ops = [write(5, 1), write(10, 2), read(5), read(10)]
    waves = row_waves(t, ops, [1.2e-9, 1.2e-9])
    waves[f"v({MACRO}.wl5)"], waves[f"v({MACRO}.wl10)"] = waves[f"v({MACRO}.wl10)"], waves[f"v({MACRO}.wl5)"]
    with pytest.raises(MeasureError, match="never opened"):
        stimulus.wordline_rises(waves, ops, t)


def test_falling_wordline_is_not_a_rise():
    t = Timing(vdd=VDD)
    ops = [write(5, 1), read(5)]
    waves = row_waves(t, ops, [1.2e-9])
    waves[f"v({MACRO}.wl5)"] = VDD - step(waves["time"], t.rise(1) + 1.2e-9)
    with pytest.raises(MeasureError, match="never opened"):
        stimulus.wordline_rises(waves, ops, t)


def test_missing_clock_edge_or_node_fails():
    t = Timing(vdd=VDD)
    ops = [write(5, 1), read(5)]
    waves = row_waves(t, ops, [1.2e-9])
    waves["v(clk_pin)"][:] = 0.0
    with pytest.raises(MeasureError, match="no clock edge"):
        stimulus.wordline_rises(waves, ops, t)
    waves = row_waves(t, ops, [1.2e-9])
    del waves[f"v({MACRO}.wl5)"]
    with pytest.raises(MeasureError):
        stimulus.wordline_rises(waves, ops, t)


def test_spread_needs_two_values():
    with pytest.raises(MeasureError):
        stimulus.spread([1e-9])
    with pytest.raises(MeasureError):
        stimulus.spread([])


def test_no_read_gives_no_wordline_figure():
    t = Timing(vdd=VDD)
    ops = [write(5, 1)]
    with pytest.raises(MeasureError):
        stimulus.wordline_rises(row_waves(t, ops, []), ops, t)


def test_rows_sequence_moves_every_address_bit_both_ways():
    ops = directed.rows_ops()
    reads = stimulus.read_cycles(ops)
    moves = {(bit, rising) for cycle in reads for bit in range(4)
             for rising in (False, True)
             if (ops[cycle - 1].address >> bit & 1, ops[cycle].address >> bit & 1) == (int(not rising), int(rising))}
    assert moves == {(bit, rising) for bit in range(4) for rising in (False, True)}
    words = stimulus.expected_reads(ops)
    assert any(a ^ b == 0xFFFF for a, b in zip(words[:-1], words[1:]))
    assert any(ops[cycle - 1].address == ops[cycle].address for cycle in reads)


# ---------------------------------------------------------------------------
# Output latch
# ---------------------------------------------------------------------------

def latch_waves(t, ops, high_levels, sae_width=0.5e-9):
    """sae pulses 1.5 ns after each rising edge; the node that each read sets sits at a given level."""
    time = np.arange(0, t.stop(len(ops)), 2e-12)
    waves = {"time": time, f"v({MACRO}.sae)": np.zeros_like(time)}
    for bit in stimulus.MEASURED_BITS:
        waves[f"v({MACRO}.xlatch{bit}.q)"] = np.zeros_like(time)
        waves[f"v({MACRO}.xlatch{bit}.qb)"] = np.zeros_like(time)
    for cycle, want, level in zip(stimulus.read_cycles(ops), stimulus.expected_reads(ops), high_levels):
        start = t.rise(cycle) + 1.5e-9
        waves[f"v({MACRO}.sae)"] += step(time, start) - step(time, start + sae_width)
        window = (time >= start) & (time < t.rise(cycle) + t.period)
        for bit in stimulus.MEASURED_BITS:
            name = "q" if (want >> bit) & 1 else "qb"
            waves[f"v({MACRO}.xlatch{bit}.{name})"][window] = level
    return waves


def test_latch_level_of_known_reads():
    t = Timing(vdd=VDD)
    ops = [write(0, 0x0001), write(1, 0x8000), read(0), read(1)]
    levels = stimulus.latch_levels(latch_waves(t, ops, [0.95 * VDD, 0.80 * VDD]), ops, t,
                                   stimulus.expected_reads(ops))
    assert levels == pytest.approx([0.95, 0.95, 0.80, 0.80], abs=1e-6)


def test_latch_level_on_the_wrong_node_reads_low():
    t = Timing(vdd=VDD)
    ops = [write(0, 0x0001), read(0)]
    waves = latch_waves(t, ops, [VDD])
    waves[f"v({MACRO}.xlatch0.q)"], waves[f"v({MACRO}.xlatch0.qb)"] = waves[f"v({MACRO}.xlatch0.qb)"], waves[f"v({MACRO}.xlatch0.q)"]
    assert min(stimulus.latch_levels(waves, ops, t, [0x0001])) == pytest.approx(0.0)


def test_latch_level_is_taken_as_sae_falls():
    t = Timing(vdd=VDD)
    ops = [write(0, 0xFFFF), read(0)]
    waves = latch_waves(t, ops, [VDD])
    time = waves["time"]
    fall = t.rise(1) + 1.5e-9 + 0.5e-9 + 10e-12
    # the node reaches vdd only 100 ps after sae has fallen
    for bit in stimulus.MEASURED_BITS:
        waves[f"v({MACRO}.xlatch{bit}.q)"] = np.clip((time - (fall - 0.4e-9)) / 0.5e-9, 0, 1) * VDD
    assert stimulus.latch_levels(waves, ops, t, [0xFFFF]) == pytest.approx([0.8, 0.8], abs=0.01)


def test_latch_level_without_sae_edges_fails():
    t = Timing(vdd=VDD)
    ops = [write(0, 1), read(0)]
    waves = latch_waves(t, ops, [VDD])
    waves[f"v({MACRO}.sae)"][:] = 0.0
    with pytest.raises(MeasureError, match="never rose"):
        stimulus.latch_levels(waves, ops, t, [1])
    waves[f"v({MACRO}.sae)"] = step(waves["time"], t.rise(1) + 1e-9)
    with pytest.raises(MeasureError, match="never fell"):
        stimulus.latch_levels(waves, ops, t, [1])


def test_latch_level_with_a_missing_node_fails():
    t = Timing(vdd=VDD)
    ops = [write(0, 1), read(0)]
    waves = latch_waves(t, ops, [VDD])
    del waves[f"v({MACRO}.xlatch15.qb)"]
    with pytest.raises(MeasureError):
        stimulus.latch_levels(waves, ops, t, [1])


# ---------------------------------------------------------------------------
# dout load
# ---------------------------------------------------------------------------

def test_every_dout_carries_twice_the_stated_load():
    text = stimulus.deck([write(0, 1), read(0)], Timing(vdd=VDD), 2, "header.spice", "netlist.spice")
    for bit in range(stimulus.BITS):
        pins = [line for line in text.splitlines() if line.startswith(f"Cpins{bit} dout{bit} ")]
        wires = [line for line in text.splitlines() if line.startswith(f"Cload{bit} dout{bit} ")]
        assert pins == [f"Cpins{bit} dout{bit} 0 {2 * 2}f"]
        assert wires == [f"Cload{bit} dout{bit} 0 {2 * 5}f"]


def test_rows_deck_limits_the_time_step():
    t = Timing(vdd=VDD)
    ops = directed.rows_ops()
    tran, = [line for line in stimulus.deck(ops, t, 2, "h", "n", max_step=directed.ROW_STEP).splitlines()
             if line.startswith("tran ")]
    assert tran == f"tran 100p {t.stop(len(ops)):.5e} 0 1.000e-11"
    tran, = [line for line in stimulus.deck(ops, t, 2, "h", "n").splitlines() if line.startswith("tran ")]
    assert tran == f"tran 100p {t.stop(len(ops)):.5e}"
