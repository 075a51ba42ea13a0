# ---------------------------------------------------------------------------
# test_stimulus.py    known answers for the macro checking code
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from brusram import march, stimulus, trim
from brusram.stimulus import MACRO, MeasureError, Op, Timing

VDD = 1.2


def timing():
    return Timing(vdd=VDD)


def flat_waves(stop, step=1e-12):
    """Every probed node at a quiet level: dout low, wordlines low, precharge on."""
    time = np.arange(0, stop, step)
    waves = {"time": time, "v(clk_pin)": np.zeros_like(time)}
    for bit in range(stimulus.BITS):
        waves[f"v(dout{bit})"] = np.zeros_like(time)
    for word in range(stimulus.WORDS):
        waves[f"v({MACRO}.wl{word})"] = np.zeros_like(time)
    for net in ("pre_n", "sae", "wen", "wle"):
        waves[f"v({MACRO}.{net})"] = np.zeros_like(time)
    for source in stimulus.BRANCHES.values():
        waves[f"i({source})"] = np.zeros_like(time)
    return waves


def step(time, at, low=0.0, high=VDD, edge=20e-12):
    return np.clip((time - at) / edge, 0, 1) * (high - low) + low


# ---------------------------------------------------------------------------
# Crossings and sampling
# ---------------------------------------------------------------------------

def test_crossing_of_ramp_is_exact_and_directed():
    time = np.linspace(0, 1e-9, 101)
    rising = time / 1e-9 * VDD
    assert stimulus.crossings(time, rising, VDD / 2, 0, 1e-9, +1) == pytest.approx([0.5e-9])
    assert stimulus.crossings(time, rising, VDD / 2, 0, 1e-9, -1) == []
    assert stimulus.crossings(time, VDD - rising, VDD / 2, 0, 1e-9, -1) == pytest.approx([0.5e-9])


def test_sample_outside_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        stimulus.value_at(time, time, 2e-9)


def test_sample_word_and_undecided_bits():
    waves = flat_waves(2e-9)
    waves["v(dout0)"][:] = VDD
    waves["v(dout3)"][:] = VDD
    waves["v(dout7)"][:] = VDD / 2
    word, undecided = stimulus.sample_word(waves, 1e-9, VDD)
    assert word == 0b1001
    assert undecided == 1 << 7


def test_count_errors_counts_wrong_and_undecided_bits():
    assert stimulus.count_errors([0x5555], [0], [0x5555]) == 0
    assert stimulus.count_errors([0x5555], [0], [0xAAAA]) == 16
    assert stimulus.count_errors([0x0001], [0x8000], [0x0000]) == 2
    with pytest.raises(MeasureError):
        stimulus.count_errors([0x5555], [0], [0x5555, 0x5555])


def test_read_before_write_is_an_error():
    with pytest.raises(ValueError):
        stimulus.expected_reads([Op("read", 3)])
    ops = [Op("write", 3, 0x1234), Op("write", 3, 0xBEEF), Op("read", 3)]
    assert stimulus.expected_reads(ops) == [0xBEEF]


# ---------------------------------------------------------------------------
# Access time, split, energy
# ---------------------------------------------------------------------------

def test_access_time_is_clock_to_last_settled_bit():
    t = timing()
    ops = [Op("write", 0, 1), Op("read", 0)]
    waves = flat_waves(t.stop(2))
    time = waves["time"]
    edge = t.rise(1)
    waves["v(clk_pin)"] = step(time, edge - 10e-12)
    waves["v(dout0)"] = step(time, edge + 1.5e-9 - 10e-12)
    waves["v(dout9)"] = step(time, edge + 2.0e-9 - 10e-12)
    assert stimulus.access_times(waves, ops, t) == pytest.approx([2.0e-9], abs=2e-12)


def test_split_sign_follows_the_stored_bit_and_worst_is_the_smallest():
    t = timing()
    ops = [Op("write", 0, 0x0001), Op("read", 0)]
    waves = flat_waves(t.stop(2))
    time = waves["time"]
    waves[f"v({MACRO}.sae)"] = step(time, t.rise(1) + 1e-9)
    high = np.full_like(time, VDD)
    waves[f"v({MACRO}.xarray.bl0)"] = high - 0.02          # bit 0 stores 1: bl above blb by 130 mV
    waves[f"v({MACRO}.xarray.blb0)"] = high - 0.15
    waves[f"v({MACRO}.xarray.bl15)"] = high - 0.10         # bit 15 stores 0: blb above bl by 90 mV
    waves[f"v({MACRO}.xarray.blb15)"] = high - 0.01
    splits = stimulus.sense_splits(waves, ops, t, [0x0001], stimulus.BITLINE_PAIR)
    assert splits == pytest.approx([0.13, 0.09], abs=1e-6)
    assert min(splits) == pytest.approx(0.09, abs=1e-6)

    # same values with the columns exchanged: the worst must not depend on order
    waves[f"v({MACRO}.xarray.bl0)"], waves[f"v({MACRO}.xarray.bl15)"] = high - 0.10, high - 0.02
    waves[f"v({MACRO}.xarray.blb0)"], waves[f"v({MACRO}.xarray.blb15)"] = high - 0.01, high - 0.15
    splits = stimulus.sense_splits(waves, ops, t, [0x8000], stimulus.BITLINE_PAIR)
    assert min(splits) == pytest.approx(0.09, abs=1e-6)

    # a read of the wrong sign gives a negative split
    splits = stimulus.sense_splits(waves, ops, t, [0x0000], stimulus.BITLINE_PAIR)
    assert min(splits) == pytest.approx(-0.13, abs=1e-6)


def test_split_without_sae_fails():
    t = timing()
    ops = [Op("write", 0, 1), Op("read", 0)]
    waves = flat_waves(t.stop(2))
    with pytest.raises(MeasureError):
        stimulus.sense_splits(waves, ops, t, [1], stimulus.BITLINE_PAIR)


def test_energy_of_a_known_current_and_its_sign():
    t = timing()
    ops = [Op("write", 0, 1), Op("read", 0)]
    waves = flat_waves(t.stop(2), step=10e-12)
    waves["i(vreg)"][:] = -1e-3          # 1 mA drawn from the register branch
    waves["i(varr)"][:] = -0.5e-3
    energy = stimulus.energies(waves, ops, t)
    assert energy["read_reg"] == pytest.approx(VDD * 1e-3 * 10e-9, rel=1e-3)
    assert energy["read_arr"] == pytest.approx(VDD * 0.5e-3 * 10e-9, rel=1e-3)
    assert energy["read"] == pytest.approx(VDD * 1.5e-3 * 10e-9, rel=1e-3)
    assert energy["write_per"] == pytest.approx(0.0, abs=1e-18)


def test_energy_outside_the_run_fails():
    t = timing()
    waves = flat_waves(t.stop(1))
    with pytest.raises(MeasureError):
        stimulus.energies(waves, [Op("write", 0, 1), Op("read", 0)], t)


# ---------------------------------------------------------------------------
# Start-up and precharge overlap
# ---------------------------------------------------------------------------

def test_startup_counts_open_rows_and_precharge_off():
    t = timing()
    waves = flat_waves(t.stop(1))
    assert stimulus.startup_faults(waves, t) == 0
    waves[f"v({MACRO}.wl5)"][:] = VDD
    waves[f"v({MACRO}.pre_n)"][:] = VDD
    assert stimulus.startup_faults(waves, t) == 2


def test_overlap_of_precharge_and_open_row():
    t = timing()
    waves = flat_waves(t.stop(2))
    time = waves["time"]
    waves[f"v({MACRO}.pre_n)"] = VDD - step(time, t.rise(0) + 2e-9, edge=1e-12)
    waves[f"v({MACRO}.wl3)"] = VDD - step(time, t.rise(0) + 2.1e-9, edge=1e-12)
    waves[f"v({MACRO}.wl3)"][time < t.rise(0)] = 0
    assert stimulus.precharge_overlap(waves, t) == pytest.approx(100e-12, abs=6e-12)


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        stimulus.read_waves(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dout0)\n0 0\n1e-9 nan? \n")
    with pytest.raises(MeasureError):
        stimulus.read_waves(garbled)
    no_time = tmp_path / "no_time.txt"
    no_time.write_text("v(dout0) v(dout1)\n0 0\n1 1\n")
    with pytest.raises(MeasureError):
        stimulus.read_waves(no_time)


def test_wave_file_reads_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(dout0)\n 0 0\n 1e-9 1.2\n")
    waves = stimulus.read_waves(good)
    assert waves["v(dout0)"][1] == pytest.approx(1.2)


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

def test_march_segments_follow_march_c_minus():
    first, = march.segment_parts(1)
    assert len(first) == 48 and all(op.kind == "write" and op.data == 0 for op in first[:16])
    assert [op.address for op in first[16::2]] == list(range(16))
    third, = march.segment_parts(3)
    assert [op.address for op in third[16::2]] == list(range(15, -1, -1))
    assert stimulus.expected_reads(third) == [0] * 16
    m4, m5 = march.segment_parts(4)
    assert stimulus.expected_reads(m4) == [0xFFFF] * 16
    assert [op.address for op in m5[:16]] == list(range(15, -1, -1))
    assert stimulus.expected_reads(m5) == [0] * 16 and [op.address for op in m5[16:]] == list(range(16))
    with pytest.raises(ValueError):
        march.segment_parts(5)


def test_checkerboard_toggles_every_bit_between_reads():
    for inverse, first in ((False, 0x5555), (True, 0xAAAA)):
        reads = stimulus.expected_reads(trim.checkerboard_ops(inverse))
        assert len(reads) == 16 and reads[0] == first
        assert all(a ^ b == 0xFFFF for a, b in zip(reads[:-1], reads[1:]))


def test_pwl_steps_take_one_edge():
    text = stimulus.pwl([(0, 0), (1e-9, 1.2), (2e-9, 1.2), (3e-9, 0)], 50e-12)
    assert text.startswith("PWL(0 0 ") and "1.00000e-09 0 1.05000e-09 1.2" in text
    assert "3.00000e-09 1.2 3.05000e-09 0" in text
