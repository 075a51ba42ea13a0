# ---------------------------------------------------------------------------
# test_model.py    model equations, block-run figures and split table
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brusram import blocks, model, agreement, stimulus, table
from brusram.blocks import ReadTiming
from brusram.stimulus import MeasureError

NS = 1e-9


def reads_from(edges):
    """ReadTiming of both columns from (code, wordline, sae, amplifier, dout, split) in ns and V."""
    reads = []
    for code, wordline, sae, amplifier, dout, split in edges:
        for column, stored in ((0, 1), (1, 0)):
            reads.append(ReadTiming(code, column, stored, 0.0, wordline * NS, sae * NS, amplifier * NS,
                                    dout * NS, split, split))
    return reads


def dr1_edges():
    """The slow-corner case of the design review: wordline at 0.8 ns, sae 0.35 ns after it
    at code 0 and 20 ps later per code, access 1.8 ns at code 0."""
    edges = []
    for code in range(4):
        sae = 1.15 + 0.02 * code
        split = 0.100 + 0.030 * code
        sense = 0.25 - 0.03 * math.log(split / 0.100)
        edges.append((code, 0.8, sae, sae + sense, sae + sense + 0.4, split))
    return edges


# ---------------------------------------------------------------------------
# Access time
# ---------------------------------------------------------------------------


def test_dr1_counts_t_sae_once_from_the_wordline():
    fitted = model.fit_access(agreement.access_parameters(reads_from(dr1_edges())))
    assert fitted.t_wl == pytest.approx(0.8 * NS, abs=1e-15)
    assert fitted.t_sae(0) == pytest.approx(0.35 * NS, abs=1e-13)
    # a double count from the clock gives 2.6 ns, a sign error 1.1 ns
    assert fitted.t_access(0) == pytest.approx(1.8 * NS, abs=2e-12)
    for code, _, _, _, dout, _ in dr1_edges():
        assert fitted.t_access(code) == pytest.approx(dout * NS, abs=2e-12)


def test_split_comes_from_the_block_run():
    fitted = model.fit_access(agreement.access_parameters(reads_from(dr1_edges())))
    for code, *_, split in dr1_edges():
        assert fitted.split(code) == pytest.approx(split, abs=1e-6)
    assert fitted.split(0) > 0


def test_sense_law_recovers_tau():
    fitted = model.fit_access(agreement.access_parameters(reads_from(dr1_edges())))
    assert fitted.sense_law[1] == pytest.approx(0.03 * NS, rel=1e-6)


def test_worst_column_sets_each_figure():
    reads = reads_from(dr1_edges())
    reads[0].split = 0.050          # column 0 at code 0 is the smaller
    reads[3].dout = 2.0 * NS        # column 1 at code 1 is the slower
    figures = blocks.summary(reads)
    assert figures["split"][0] == pytest.approx(0.050)
    assert figures["access"][1] == pytest.approx(2.0 * NS)
    reads = reads_from(dr1_edges())
    reads[1].split = 0.050          # the same in the other column
    assert blocks.summary(reads)["split"][0] == pytest.approx(0.050)


def test_bad_parameters_fail():
    good = agreement.access_parameters(reads_from(dr1_edges()))
    with pytest.raises(model.ModelError):
        model.AccessParameters(good.codes, good.t_wl, -good.t_sae, good.t_sense, good.t_out, good.split)
    with pytest.raises(model.ModelError):
        model.AccessParameters(good.codes[:2], good.t_wl[:2], good.t_sae[:2], good.t_sense[:2],
                               good.t_out[:2], good.split[:2])
    with pytest.raises(model.ModelError):
        model.AccessParameters(good.codes, good.t_wl, good.t_sae, good.t_sense, good.t_out,
                               np.append(good.split[:-1], np.nan))


def test_relative_error_takes_the_largest_in_either_order():
    assert model.relative_error([1.1, 2.0], [1.0, 2.0]) == pytest.approx(0.1)
    assert model.relative_error([2.0, 1.1], [2.0, 1.0]) == pytest.approx(0.1)
    assert model.relative_error([0.8, 2.0], [1.0, 2.0]) == pytest.approx(0.2)
    with pytest.raises(model.ModelError):
        model.relative_error([1.0], [1.0, 2.0])


# ---------------------------------------------------------------------------
# Read failure and soft-error rate
# ---------------------------------------------------------------------------


def test_read_fail_is_the_normal_tail():
    # 3 sigma: 1.35e-3
    assert model.read_fail_log10(0.045, 0.015) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert model.read_fail_log10(0.180, 0.015) < model.read_fail_log10(0.090, 0.015)
    with pytest.raises(model.ModelError):
        model.read_fail_log10(0.1, 0.0)


THREE_SIGMA = math.log10(1.3499e-3)
FIVE_SIGMA = math.log10(2.8665e-7)


def test_bit_fail_takes_the_worse_stored_value_with_the_mean():
    # a positive mean works against a stored 1: margins 45 mV and 105 mV
    assert model.bit_fail_log10({1: 0.060, 0: 0.090}, 0.015, 0.015) == pytest.approx(THREE_SIGMA, abs=1e-3)
    # the same splits with the mean's sign lost: 75 mV on both sides
    assert model.bit_fail_log10({1: 0.060, 0: 0.090}, -0.015, 0.015) == pytest.approx(FIVE_SIGMA, abs=1e-3)
    # splits the other way round
    assert model.bit_fail_log10({1: 0.090, 0: 0.060}, 0.015, 0.015) == pytest.approx(FIVE_SIGMA, abs=1e-3)
    assert model.bit_fail_log10({1: 0.090, 0: 0.060}, -0.015, 0.015) == pytest.approx(THREE_SIGMA, abs=1e-3)


def test_bit_fail_uses_the_sigma_bound():
    assert model.bit_fail_log10({1: 0.045, 0: 0.045}, 0.0) == pytest.approx(THREE_SIGMA, abs=1e-3)


def test_bit_fail_needs_both_stored_values_and_a_mean():
    with pytest.raises(model.ModelError):
        model.bit_fail_log10({1: 0.1}, 0.0)
    with pytest.raises(model.ModelError):
        model.bit_fail_log10({1: 0.1, 0: 0.1}, float("nan"))
    with pytest.raises(model.ModelError):
        model.bit_fail_log10({1: 0.1, 0: float("nan")}, 0.0)
    with pytest.raises(TypeError):
        model.bit_fail_log10({1: 0.1, 0: 0.1})


def split_reads(latch, bitline):
    """Block-run reads at codes 0, 2, 5 and 7 whose latch and bitline splits are
    functions of (code, stored)."""
    reads = []
    for code in blocks.MODEL_CODES:
        for column, stored in ((0, 1), (1, 0)):
            reads.append(ReadTiming(code, column, stored, 0.0, 0.8 * NS, 1.1 * NS, 1.3 * NS, 1.6 * NS,
                                    latch(code, stored), bitline(code, stored)))
    return reads


def test_read_failure_takes_the_bitline_split():
    def bitline(code, stored):
        return 0.100 + 0.020 * code + 0.001 * code ** 2 + (0.010 if stored else 0.0)

    reads = split_reads(lambda code, stored: 0.5 * bitline(code, stored), bitline)
    splits, fail = agreement.read_failure(reads, 3, -0.002)
    assert splits[1] == pytest.approx(0.179, abs=1e-9)
    assert splits[0] == pytest.approx(0.169, abs=1e-9)
    assert fail == pytest.approx(model.bit_fail_log10({1: 0.179, 0: 0.169}, -0.002), abs=1e-9)


def test_model_split_takes_the_latch_split():
    reads = split_reads(lambda code, stored: 0.150 + 0.03 * code - 0.01 * stored, lambda code, stored: 0.400)
    parameters = agreement.access_parameters(reads)
    assert list(parameters.split) == pytest.approx([0.140, 0.200, 0.290, 0.350], abs=1e-12)


def test_bitline_splits_need_both_stored_values_at_every_code():
    reads = split_reads(lambda code, stored: 0.1, lambda code, stored: 0.2)
    with pytest.raises(MeasureError):
        blocks.bitline_splits([read for read in reads if read.stored == 1])
    with pytest.raises(MeasureError):
        blocks.bitline_splits(reads[1:])
    with pytest.raises(MeasureError):
        blocks.bitline_splits(reads + reads[:1])


KEYS = [("q", 1), ("q", 0), ("qb", 1), ("qb", 0)]


def test_reference_gives_exactly_one():
    areas = dict(zip(KEYS, [0.2, 0.1, 0.3, 0.15]))
    charges = dict(zip(KEYS, [5.0, 15.0, 6.0, 14.0]))
    assert model.ser_relative(areas, areas, charges, charges, 5.0) == pytest.approx(1.0, abs=1e-12)


def test_ser_weights_area_and_charge():
    reference_areas = dict(zip(KEYS, [1.0, 1.0, 1.0, 1.0]))
    areas = dict(zip(KEYS, [2.0, 1.0, 1.0, 1.0]))
    reference_qc = dict(zip(KEYS, [5.0, 5.0, 5.0, 5.0]))
    qc = dict(zip(KEYS, [10.0, 5.0, 5.0, 5.0]))
    # node q state 1: twice the area, Qc higher by one Qs of 5
    expected = (2.0 * math.exp(-1.0) + 3.0) / 4.0
    assert model.ser_relative(areas, reference_areas, qc, reference_qc, 5.0) == pytest.approx(expected)
    # a sign error in the exponent gives e instead of 1/e
    assert model.ser_relative(areas, reference_areas, qc, reference_qc, 5.0) < 1.0


def test_ser_rejects_missing_keys():
    areas = dict(zip(KEYS, [1.0] * 4))
    charges = dict(zip(KEYS, [5.0] * 4))
    short = dict(zip(KEYS[:3], [5.0] * 3))
    with pytest.raises(model.ModelError):
        model.ser_relative(areas, areas, short, charges, 5.0)


CELL = """
.subckt as8_cell bl blb wl vdd vss
X0 qb wl blb vss sg13_lv_nmos ad=80f pd=0.86u as=100f ps=1.36u w=0.18u l=0.2u
X1 q qb vss vss sg13_lv_nmos ad=170f pd=1.33u as=140f ps=1.085u w=0.3u l=0.13u
X2 bl wl q vss sg13_lv_nmos ad=100f pd=1.36u as=260f ps=2u w=0.2u l=0.22u
X3 q qb vdd vdd sg13_lv_pmos ad=110f pd=1.16u as=70f ps=0.76u w=0.15u l=0.36u
X4 q qb vdd vdd sg13_lv_pmos ad=105f pd=1.16u as=70f ps=0.76u w=0.15u l=0.26u
X5 q qb vss vss sg13_lv_nmos ad=175f pd=1.33u as=140f ps=1.085u w=0.4u l=0.13u
X6 vdd q qb vdd sg13_lv_pmos ad=108f pd=1.14u as=102f ps=1.36u w=0.15u l=0.22u
X7 vss q qb vss sg13_lv_nmos ad=212f pd=1.63u as=83f ps=0.86u w=0.4u l=0.13u
.ends
"""


def test_collecting_areas_of_a_known_cell():
    areas = agreement.collecting_areas(CELL)
    # q high: NMOS junctions on q are X1 ad, X2 as, X5 ad
    assert areas[("q", 1)] == pytest.approx((170 + 260 + 175) * 1e-15)
    # q low: PMOS junctions on q are X3 ad, X4 ad
    assert areas[("q", 0)] == pytest.approx((110 + 105) * 1e-15)
    # qb high (q stores 0): X0 ad, X7 as; qb low: X6 as
    assert areas[("qb", 0)] == pytest.approx((80 + 83) * 1e-15)
    assert areas[("qb", 1)] == pytest.approx(102 * 1e-15)


def test_collecting_areas_without_the_extra_inverter():
    areas = agreement.collecting_areas(CELL, removed=("X1", "X3"))
    assert areas[("q", 1)] == pytest.approx((260 + 175) * 1e-15)
    assert areas[("q", 0)] == pytest.approx(105 * 1e-15)


def test_collecting_areas_need_junction_areas():
    with pytest.raises(MeasureError):
        agreement.collecting_areas(CELL.replace("ad=170f ", ""))


# ---------------------------------------------------------------------------
# Block-run deck and split table
# ---------------------------------------------------------------------------

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_condition_header_replaces_supply_and_temperature():
    text = blocks.condition_header(HEADER, 1.08, 70)
    assert ".temp 70" in text and ".param vdd=1.08" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text


def test_condition_header_needs_both_lines():
    with pytest.raises(MeasureError):
        blocks.condition_header(HEADER.replace(".temp 27\n", ""), 1.08, 70)


def test_block_ops_alternate_rows_one_code_each():
    ops = blocks.block_ops(range(8))
    reads = [op for op in ops if op.kind == "read"]
    assert [op.kind for op in ops[:2]] == ["write", "write"]
    assert len(reads) == 9
    assert [op.address for op in reads[1:]] == [0, 1] * 4
    assert [op.trim for op in reads[1:]] == list(range(8))


GOOD_TABLE = "# generated\n" + "".join(f"{code} {80 + 50 * code:.1f}\n" for code in range(8))


def test_read_table():
    entries = table.read_table(GOOD_TABLE)
    assert entries[0] == pytest.approx(80.0) and entries[7] == pytest.approx(430.0)


@pytest.mark.parametrize("text", [GOOD_TABLE.replace("3 230.0\n", ""), GOOD_TABLE + "3 12.0\n",
                                  GOOD_TABLE.replace("5 330.0", "5 many"), ""])
def test_garbled_table_fails(text):
    with pytest.raises(MeasureError):
        table.read_table(text)


def test_margin_is_the_lowest_difference():
    predictions = np.array([[0.10, 0.20], [0.12, 0.18]])
    assert table.margin(predictions, np.array([0.09, 0.15]), 0.0) == pytest.approx(0.01)
    assert table.margin(predictions[::-1], np.array([0.09, 0.15]), 0.0) == pytest.approx(0.01)
    assert table.margin(predictions, np.array([0.09, 0.19]), 0.0) == pytest.approx(-0.01)


def test_margin_takes_off_the_model_split_error():
    predictions = np.array([[0.10, 0.20], [0.12, 0.18]])
    lowered = np.array([0.094, 0.174])
    assert table.margin(predictions, lowered, 0.006) == pytest.approx(0.0)
    # a table written before the error was taken off is stale and fails
    assert table.margin(predictions, lowered + 0.006, 0.006) == pytest.approx(-0.006)
    with pytest.raises(MeasureError):
        table.margin(predictions, lowered, float("nan"))


def test_model_split_error_is_the_largest_over_every_corner():
    errors = {"tt": 4.0, "ss": 7.5, "ff": 2.0, "sf": 3.0, "fs": 6.0}
    assert table.model_split_error(errors) == pytest.approx(0.0075)
    assert table.model_split_error(dict(reversed(list(errors.items())))) == pytest.approx(0.0075)
    with pytest.raises(MeasureError):
        table.model_split_error({corner: value for corner, value in errors.items() if corner != "ss"})
    with pytest.raises(MeasureError):
        table.model_split_error(dict(errors, ss=None))


def test_search_code_takes_the_first_passing_code_plus_one():
    assert model.search_code([0.08, 0.147, 0.19, 0.23, 0.27, 0.31, 0.35, 0.41]) == 2
    assert model.search_code([0.12, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]) == 1
    assert model.search_code([0.01] * 7 + [0.13]) == 7
    assert model.search_code([0.01] * 8) is None


# ---------------------------------------------------------------------------
# Nominal offset run and macro reads
# ---------------------------------------------------------------------------

OFFSET_DECK = ("sa_offset\n* comment\n.include cells/write_driver.sp\n.include cells/self_timing.sp\n"
               ".param split = 0\n.end\n")
BLOCKS = ".subckt write_driver bl blb d wen vdd vss\n.ends\n.subckt self_timing clk vdd vss\n.ends\n"


def test_offset_deck_drops_the_cell_copies_and_includes_the_netlist(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(BLOCKS + ".subckt column\nX9 xsense_sense sae vss vss sg13_lv_nmos\n.ends\n")
    deck = OFFSET_DECK + "linearize v(xcolumn.xsense.sense)\n"
    lines = agreement.offset_deck(deck, "/h.spice", str(netlist)).splitlines()
    assert lines[:3] == ["sa_offset", ".include /h.spice", f".include {netlist}"]
    assert not [line for line in lines if line.startswith(".include cells/")]
    assert "linearize v(xcolumn.xsense_sense)" in lines
    netlist.write_text(BLOCKS + ".subckt column\nXsense sense senseb sae vss sense_amp\n.ends\n")
    assert "linearize v(xcolumn.xsense.sense)" in agreement.offset_deck(deck, "/h", str(netlist))


def test_offset_deck_fails_without_a_cell_copy_or_with_a_cell_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(BLOCKS)
    with pytest.raises(MeasureError):
        agreement.offset_deck("sa_offset\n.param split = 0\n.end\n", "/h", str(netlist))
    netlist.write_text(".subckt write_driver bl blb d wen vdd vss\n.ends\n")
    with pytest.raises(MeasureError, match="self_timing"):
        agreement.offset_deck(OFFSET_DECK, "/h", str(netlist))


def test_parse_offset_keeps_the_sign():
    assert agreement.parse_offset("sa_offset: probe 9\noffset_mv = -1.6175\n") == pytest.approx(-1.6175e-3)
    assert agreement.parse_offset("offset_mv = 2.25\n") == pytest.approx(2.25e-3)


@pytest.mark.parametrize("text", ["", "offset_mv = many\n", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n"])
def test_parse_offset_fails_without_one_readable_line(text):
    with pytest.raises(MeasureError):
        agreement.parse_offset(text)


@pytest.mark.parametrize("production", [0, 2, 3, 7])
def test_macro_reads_every_code_on_the_heaviest_row(production):
    ops, timed = agreement.macro_ops(production)
    reads = [op for op in ops if op.kind == "read"]
    expected = stimulus.expected_reads(ops)
    heavy = [reads[index].trim for index in timed if reads[index].address == agreement.HEAVIEST_ROW]
    light = [reads[index].trim for index in timed if reads[index].address == agreement.LIGHTEST_ROW]
    assert sorted(heavy) == list(range(8)) and light == [production]
    for index in timed:
        assert expected[index] ^ expected[index - 1] == 0xFFFF
        if reads[index].trim == production:
            assert reads[index - 1].address == reads[index].address ^ 0xF
    assert len(ops) == 21


def test_split_error_takes_the_largest_in_either_order():
    assert agreement.split_error([0.15, 0.30], [0.14, 0.32]) == pytest.approx(0.02)
    assert agreement.split_error([0.30, 0.15], [0.32, 0.14]) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        agreement.split_error([0.1], [0.1, 0.2])


def test_macro_split_is_taken_at_the_latch_inputs():
    ops, timed = agreement.macro_ops(2)
    timing = stimulus.Timing(vdd=1.2)
    expected = stimulus.expected_reads(ops)
    time = np.linspace(0, timing.stop(len(ops)), 20001)
    sae = np.zeros_like(time)
    for cycle in stimulus.read_cycles(ops):
        sae[(time > timing.rise(cycle) + 1e-9) & (time < timing.rise(cycle) + 2e-9)] = 1.2
    waves = {"time": time, "v(xm.sae)": sae}
    for bit in stimulus.MEASURED_BITS:
        for pair, split in ((stimulus.LATCH_PAIR, 0.10), (stimulus.BITLINE_PAIR, 0.30)):
            true_node, comp_node = (name.format(bit=bit) for name in pair)
            waves[true_node] = np.full_like(time, 1.2)
            waves[comp_node] = np.full_like(time, 1.2 - split)
    # bits 0 and 15 store unlike values, so one of them sees the split against it
    splits = agreement.latch_splits(waves, ops, timing, expected, timed)
    assert list(splits) == pytest.approx([-0.10] * len(timed))


def power_up_waves(timing, levels):
    time = np.linspace(0, timing.first_edge + 1e-9, 101)
    waves = {"time": time}
    for bit in range(stimulus.BITS):
        waves[f"v(dout{bit})"] = np.full_like(time, levels[bit] * timing.vdd)
    return waves


def test_power_up_word_comes_from_the_run():
    timing = stimulus.Timing(vdd=1.2)
    levels = [1.0 if bit % 3 else 0.0 for bit in range(stimulus.BITS)]
    word = agreement.power_up_word(power_up_waves(timing, levels), timing)
    assert word == sum(1 << bit for bit in range(stimulus.BITS) if bit % 3)


def test_power_up_word_needs_every_bit_at_a_rail():
    timing = stimulus.Timing(vdd=1.2)
    levels = [1.0] * stimulus.BITS
    levels[7] = 0.5
    with pytest.raises(MeasureError):
        agreement.power_up_word(power_up_waves(timing, levels), timing)
