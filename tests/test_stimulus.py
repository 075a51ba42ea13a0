# ---------------------------------------------------------------------------
# test_stimulus.py    known answers for the macro checking code
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from brusram import march, splits, stimulus, trim
from brusram.stimulus import MACRO, MeasureError, Op, Timing, read, write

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

def clocked_read():
    """A write then a read of word 0, with the clock pin rising at the read."""
    t = timing()
    ops = [Op("write", 0, 1), Op("read", 0)]
    waves = flat_waves(t.stop(2))
    edge = t.rise(1)
    waves["v(clk_pin)"] = step(waves["time"], edge - 10e-12)
    return t, ops, waves, edge


def test_access_time_is_clock_to_last_settled_bit():
    t, ops, waves, edge = clocked_read()
    time = waves["time"]
    waves["v(dout0)"] = step(time, edge + 1.5e-9 - 10e-12)
    waves["v(dout9)"] = step(time, edge + 2.0e-9 - 10e-12)
    assert stimulus.access_times(waves, ops, t) == pytest.approx([2.0e-9], abs=2e-12)


def test_access_time_takes_the_last_crossing_of_a_glitching_bit():
    t, ops, waves, edge = clocked_read()
    time = waves["time"]
    glitch = step(time, edge + 0.5e-9) - step(time, edge + 0.7e-9)
    waves["v(dout3)"] = glitch + step(time, edge + 1.8e-9 - 10e-12)
    waves["v(dout12)"] = step(time, edge + 1.2e-9 - 10e-12)
    assert stimulus.access_times(waves, ops, t) == pytest.approx([1.8e-9], abs=2e-12)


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


def test_largest_energy_skips_the_first_writes_and_takes_the_largest_cycle(capsys):
    from brusram import directed
    t = timing()
    ops = directed.energy_ops()
    waves = flat_waves(t.stop(len(ops)), step=10e-12)
    time = waves["time"]
    # 1 mA through the first writes, then 0.2 mA, with 0.3 mA more in cycle 4
    # (a write) and in cycle 9 (a read)
    current = np.where(time < t.rise(directed.ENERGY_SETUP), 1e-3, 0.2e-3)
    for cycle in (4, 9):
        current = current + np.where((time >= t.rise(cycle)) & (time < t.rise(cycle + 1)), 0.3e-3, 0.0)
    waves["i(vper)"][:] = -current
    result = stimulus.Result(errors=0, reads=4, waves=waves)
    directed.energy_figures(result, ops, t)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["write_max_pj"]) == pytest.approx(VDD * 0.5e-3 * 10e-9 * 1e12, rel=2e-3)
    assert float(printed["read_max_pj"]) == pytest.approx(VDD * 0.5e-3 * 10e-9 * 1e12, rel=2e-3)
    assert float(printed["write_max_reg_pj"]) == pytest.approx(0.0, abs=1e-6)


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



def test_startup_counts_nodes_held_at_half_the_supply():
    t = timing()
    waves = flat_waves(t.stop(1))
    waves[f"v({MACRO}.wl9)"][:] = 0.5 * VDD
    waves[f"v({MACRO}.sae)"][:] = 0.5 * VDD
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
    fourth, = march.segment_parts(4)
    assert len(fourth) == 64 and [op.address for op in fourth[:16]] == list(range(15, -1, -1))
    assert stimulus.expected_reads(fourth) == [0xFFFF] * 16 + [0] * 16
    assert [op.address for op in fourth[16:48:2]] == list(range(15, -1, -1))
    assert [op.address for op in fourth[48:]] == list(range(16)) and all(op.kind == "read" for op in fourth[48:])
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


# ---------------------------------------------------------------------------
# Trim code per cycle
# ---------------------------------------------------------------------------

def pin_levels(waves, pin):
    return [round(level / VDD) for _, level in waves[pin]]


def test_trim_pins_carry_each_cycles_code():
    t = timing()
    ops = [write(0, 1), read(0, trim=5), read(0), read(0, trim=2), Op("idle", trim=4)]
    waves = stimulus.pin_waves(ops, t, 3)
    # part code 3 = 011, then 5 = 101, 3, 2 = 010 and 4 = 100
    assert pin_levels(waves, "trim0") == [1, 1, 1, 0, 0]
    assert pin_levels(waves, "trim1") == [1, 0, 1, 1, 0]
    assert pin_levels(waves, "trim2") == [0, 1, 0, 0, 1]
    for pin in ("trim0", "trim1", "trim2"):
        assert [at for at, _ in waves[pin]] == pytest.approx([t.input_change(c) for c in range(len(ops))])


def test_trim_change_reaches_the_deck_in_its_cycle():
    t = timing()
    ops = [write(0, 1), read(0), read(0, trim=4), read(0)]
    text = stimulus.deck(ops, t, 0, "header.spice", "netlist.spice")
    trim2, = [line for line in text.splitlines() if line.startswith("Vtrim2 ")]
    rise, fall = t.input_change(2), t.input_change(3)
    assert f"{rise:.5e} 0 {rise + t.edge:.5e} 1.2" in trim2
    assert f"{fall:.5e} 1.2 {fall + t.edge:.5e} 0" in trim2
    trim0, = [line for line in text.splitlines() if line.startswith("Vtrim0 ")]
    assert trim0.endswith("PWL(0 0)")


def test_ops_without_a_code_keep_the_parts_code():
    assert read(3).trim is None and Op("read", 3).trim is None and write(2, 7).data == 7
    waves = stimulus.pin_waves([write(0, 1), read(0)], timing(), 6)
    assert pin_levels(waves, "trim0") == [0, 0]
    assert pin_levels(waves, "trim1") == [1, 1]
    assert pin_levels(waves, "trim2") == [1, 1]


def test_reads_keep_the_last_written_din_unless_given_their_own():
    ops = [write(0, 0x0001), read(0), read(0, din=0xFFFE), read(0), write(1, 0x0002)]
    waves = stimulus.pin_waves(ops, timing(), 3)
    assert pin_levels(waves, "din0") == [1, 1, 0, 0, 0]
    assert pin_levels(waves, "din1") == [0, 0, 1, 1, 1]


def test_the_stated_dout_load_is_half_the_bench_load():
    bench = stimulus.deck([write(0, 1), read(0)], timing(), 3, "h", "n")
    stated = stimulus.deck([write(0, 1), read(0)], timing(), 3, "h", "n", stated_load=True)
    assert "Cpins0 dout0 0 4f" in bench and "Cload0 dout0 0 10f" in bench
    assert "Cpins0 dout0 0 2f" in stated and "Cload0 dout0 0 5f" in stated


@pytest.mark.parametrize("code", [-1, 8, 2.0])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        stimulus.pin_waves([write(0, 1), read(0, trim=code)], timing(), 3)


# ---------------------------------------------------------------------------
# Bitline split
# ---------------------------------------------------------------------------

OPEN = 1.0e-9       # wordline open, after the read's rising edge
SENSE = 1.5e-9      # sae at 50%
CLOSE = 2.0e-9      # wordline starts to fall, over 1 ns to 0 V


def falling_line(time, start, slope):
    return VDD - slope * np.clip(time - start, 0, None)


def bitline_waves(t, address, slopes, delays=(0.0, 0.0), falling=("blb", "bl")):
    """One read in cycle 1: a wordline pulse with a slow fall, and one bitline of each column falling."""
    waves = flat_waves(t.stop(2), step=2e-12)
    time = waves["time"]
    edge = t.rise(1)
    wordline = step(time, edge + OPEN) - step(time, edge + CLOSE, edge=1e-9)
    waves[f"v({MACRO}.wl{address})"] = wordline
    waves[f"v({MACRO}.sae)"] = step(time, edge + SENSE - 10e-12)
    for bit, slope, delay, node in zip(stimulus.MEASURED_BITS, slopes, delays, falling):
        other = "bl" if node == "blb" else "blb"
        waves[f"v({MACRO}.xarray.{node}{bit})"] = falling_line(time, edge + OPEN + delay, slope)
        waves[f"v({MACRO}.xarray.{other}{bit})"] = np.full_like(time, VDD)
    return waves


def test_split_is_taken_at_sae_in_each_column():
    t = timing()
    ops = [write(0, 0x0001), read(0)]
    # column 15 starts to fall 0.25 ns late at twice the slope: 50 mV at sae in both
    waves = bitline_waves(t, 0, slopes=(0.1e9, 0.2e9), delays=(0.0, 0.25e-9))
    assert stimulus.sense_splits(waves, ops, t, [0x0001], stimulus.BITLINE_PAIR) == pytest.approx([0.05, 0.05],
                                                                                                   abs=1e-3)


def test_split_with_a_missing_node_fails():
    t = timing()
    waves = bitline_waves(t, 0, slopes=(0.1e9, 0.2e9))
    del waves[f"v({MACRO}.xarray.bl0)"]
    with pytest.raises(MeasureError):
        stimulus.sense_splits(waves, [write(0, 1), read(0)], t, [1], stimulus.BITLINE_PAIR)


# ---------------------------------------------------------------------------
# Split table
# ---------------------------------------------------------------------------

def test_split_run_reads_word_0_at_each_code():
    ops = splits.split_ops()
    assert [(op.kind, op.address, op.data) for op in ops[:2]] == [("write", 0, 0x5555), ("write", 1, 0xAAAA)]
    reads = ops[2:]
    assert [op.address for op in reads] == [0] * 8
    assert [op.trim for op in reads] == list(range(8))
    assert stimulus.expected_reads(ops) == [0x5555] * 8


def test_worst_split_by_code_in_either_order():
    ops = splits.split_ops()
    values = [0.30 + 0.01 * index for index in range(16)]
    values[2], values[3] = 0.11, 0.12       # code 1: bit 0 is worst
    values[4], values[5] = 0.14, 0.13       # code 2: bit 15 is worst
    worst = splits.worst_by_code(ops, values, 0)
    assert worst[1] == pytest.approx(0.11) and worst[2] == pytest.approx(0.13)
    values[2], values[3] = values[3], values[2]
    values[4], values[5] = values[5], values[4]
    worst = splits.worst_by_code(ops, values, 0)
    assert worst[1] == pytest.approx(0.11) and worst[2] == pytest.approx(0.13)
    assert worst[0] == pytest.approx(0.30) and worst[7] == pytest.approx(0.44)
    with pytest.raises(MeasureError):
        splits.worst_by_code(ops, values[:-1], 0)


@pytest.mark.parametrize("worst, code", [
    ([90, 100, 119.9, 120, 150, 180, 210, 240], 4),
    ([130, 100, 110, 120, 150, 180, 210, 240], 1),
    ([90, 100, 100, 100, 100, 100, 130, 240], 7),
    ([90, 100, 100, 100, 100, 100, 100, 121], 7),
    ([90, 100, 100, 100, 100, 100, 100, 110], None),
])
def test_production_code_rule(worst, code):
    assert splits.production_code(worst) == code


def rules(table):
    return {rule.split(" at ")[0]: (holds, failing) for rule, holds, failing in splits.range_rules(table)}


def test_range_rules_hold_on_a_good_table():
    table = {"a": [100, 130, 160, 190, 220, 250, 280, 310], "b": [110, 140, 170, 200, 230, 260, 290, 320]}
    assert all(holds for holds, _ in rules(table).values())


def test_range_rules_name_the_failing_point_in_either_order():
    good = [100, 130, 160, 190, 220, 250, 280, 310]
    bad = [125, 118, 119, 120, 121, 122, 119, 200]   # code 0 high, code 6 low, not twice, falls at 1 and 6
    for table in ({"a": good, "b": bad}, {"b": bad, "a": good}):
        found = rules(table)
        assert found["code 0 below 120 mV"] == (True, [])
        assert found["code 6"] == (False, ["b"])
        assert found["code 7"] == (False, ["b"])
        assert found["split rising with the code"] == (False, ["b"])
    found = rules({"b": bad})
    assert found["code 0 below 120 mV"] == (False, ["b"])


def test_flat_step_is_not_rising():
    flat = [100, 130, 160, 160, 220, 250, 280, 310]
    assert rules({"a": flat})["split rising with the code"] == (False, ["a"])


def test_figures_parse_and_garbled_lines_fail():
    assert splits.parse_figures("errors = 0\nsplit_code0_mv = 292.5\nnoise\n") == {
        "errors": 0.0, "split_code0_mv": 292.5}
    with pytest.raises(MeasureError):
        splits.parse_figures("split_code0_mv = 29x\n")


def point_figures(base):
    figures = {"errors": 0.0}
    for code in range(8):
        figures[f"split_code{code}_mv"] = base + 30 * code
        figures[f"latch_split_code{code}_mv"] = base / 2 + 25 * code
    return figures


def test_table_document_gives_the_code_or_says_why_not():
    points = splits.points()
    assert len(points) == 20 and len(set(points)) == 20
    results = {point: (point_figures(100 + index), "") for index, point in enumerate(points)}
    text = splits.document(results, "2000-01-01", "0000000")
    assert "make split-range" in text.splitlines()[0]
    assert "written by ``make split-range`` on 2000-01-01 from commit 0000000" in text
    assert "Code 1 is the lowest code with a worst split of at least 120 mV (130 mV), so the rule gives code 2." in text
    assert "not judged" not in text

    results[("sf", 1.32, 70)] = (None, "signoff sim exit 1")
    text = splits.document(results, "2000-01-01", "0000000")
    assert "rule gives" not in text and text.count("not judged") == 4
    assert "sf 1.32 V 70 C: signoff sim exit 1" in text


# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

def test_cpu_time_counts_a_waited_child():
    import subprocess
    import sys
    before = stimulus.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3000000))"], check=True)
    assert stimulus.cpu_seconds() - before > 0.05
