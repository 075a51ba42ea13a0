# ---------------------------------------------------------------------------
# test_model.py    model equations, block-run figures and split table
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brusram import blocks, model, model_bench, table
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
    fitted = model.fit_access(model_bench.access_parameters(reads_from(dr1_edges())))
    assert fitted.t_wl == pytest.approx(0.8 * NS, abs=1e-15)
    assert fitted.t_sae(0) == pytest.approx(0.35 * NS, abs=1e-13)
    # a double count from the clock gives 2.6 ns, a sign error 1.1 ns
    assert fitted.t_access(0) == pytest.approx(1.8 * NS, abs=2e-12)
    for code, _, _, _, dout, _ in dr1_edges():
        assert fitted.t_access(code) == pytest.approx(dout * NS, abs=2e-12)


def test_split_comes_from_the_block_run():
    fitted = model.fit_access(model_bench.access_parameters(reads_from(dr1_edges())))
    for code, *_, split in dr1_edges():
        assert fitted.split(code) == pytest.approx(split, abs=1e-6)
    assert fitted.split(0) > 0


def test_sense_law_recovers_tau():
    fitted = model.fit_access(model_bench.access_parameters(reads_from(dr1_edges())))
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
    good = model_bench.access_parameters(reads_from(dr1_edges()))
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
    areas = model_bench.collecting_areas(CELL)
    # q high: NMOS junctions on q are X1 ad, X2 as, X5 ad
    assert areas[("q", 1)] == pytest.approx((170 + 260 + 175) * 1e-15)
    # q low: PMOS junctions on q are X3 ad, X4 ad
    assert areas[("q", 0)] == pytest.approx((110 + 105) * 1e-15)
    # qb high (q stores 0): X0 ad, X7 as; qb low: X6 as
    assert areas[("qb", 0)] == pytest.approx((80 + 83) * 1e-15)
    assert areas[("qb", 1)] == pytest.approx(102 * 1e-15)


def test_collecting_areas_without_the_extra_inverter():
    areas = model_bench.collecting_areas(CELL, removed=("X1", "X3"))
    assert areas[("q", 1)] == pytest.approx((260 + 175) * 1e-15)
    assert areas[("q", 0)] == pytest.approx(105 * 1e-15)


def test_collecting_areas_need_junction_areas():
    with pytest.raises(MeasureError):
        model_bench.collecting_areas(CELL.replace("ad=170f ", ""))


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
    assert table.margin(predictions, np.array([0.09, 0.15])) == pytest.approx(0.01)
    assert table.margin(predictions[::-1], np.array([0.09, 0.15])) == pytest.approx(0.01)
    assert table.margin(predictions, np.array([0.09, 0.19])) == pytest.approx(-0.01)


def test_search_code_takes_the_first_passing_code_plus_one():
    assert model.search_code([0.08, 0.147, 0.19, 0.23, 0.27, 0.31, 0.35, 0.41]) == 2
    assert model.search_code([0.12, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]) == 1
    assert model.search_code([0.01] * 7 + [0.13]) == 7
    assert model.search_code([0.01] * 8) is None
