# ---------------------------------------------------------------------------
# test_rules.py    known answers for the LU.b and wide-metal figures
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

GRID = 0.0015               # um, a little over one database unit


# ---------------------------------------------------------------------------
# Layout helpers
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("column")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        return self.box(ACTIV, left, bottom, right, top)

    def save(self, folder, name="layout.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def latchup(drawing, folder):
    return rules.latchup_figures(*rules.open_cell(drawing.save(folder)))


def wide(drawing, folder):
    return rules.wide_figures(*rules.open_cell(drawing.save(folder)))


def pair(drawing, layer, width, gap, run, x=0.0, other_width=None, other_run=None):
    """Two horizontal lines, the lower one wide and long, facing over `gap`."""
    other_width = width if other_width is None else other_width
    other_run = run if other_run is None else other_run
    drawing.box(layer, x, 0, x + run, width)
    drawing.box(layer, x, width + gap, x + other_run, width + gap + other_width)
    return drawing


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# LU.b distance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_lub_straight(tmp_path, reach, violations):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 10, 0, 1 + reach, 1)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(reach, abs=GRID)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("dx, dy, violations", [(11.94, 15.92, 0), (12.06, 16.08, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, dx, dy, violations):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, dx, dy, 1 + dx, 1 + dy)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx((dx**2 + dy**2) ** 0.5, abs=GRID)
    assert figures["lub_violations"] == violations


def test_lub_ring_tie_measures_to_inner_edge(tmp_path):
    drawing = Drawing().tie(0, 0, 70, 5).tie(0, 65, 70, 70).tie(0, 0, 5, 70).tie(65, 0, 70, 70)
    drawing.box(ACTIV, 34, 34, 36, 36)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=GRID)
    assert figures["lub_violations"] == 1


def test_lub_nplus_inside_nwell_is_ignored(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 6, 1)
    drawing.box(ACTIV, 40, 0, 45, 1).box(NWELL, 39, -1, 46, 2)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=GRID)
    assert figures["lub_violations"] == 0


def test_lub_nplus_partly_in_nwell_counts_outside_part(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 40, 1).box(NWELL, 16, -1, 45, 2)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=GRID)
    assert figures["lub_violations"] == 0


def test_lub_psd_active_is_not_nplus(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 6, 1)
    drawing.box(ACTIV, 40, 0, 45, 1).box(PSD, 39, -1, 46, 2)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=GRID)
    assert figures["lub_violations"] == 0


def test_lub_nsd_block_active_is_not_nplus(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 6, 1)
    drawing.box(ACTIV, 40, 0, 45, 1).box(NSD_BLOCK, 39, -1, 46, 2)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=GRID)


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 6, 1)
    drawing.tie(30, 0, 31, 1).box(NWELL, 29, -1, 32, 2).box(ACTIV, 32.5, 0, 33, 1)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(32.0, abs=GRID)
    assert figures["lub_violations"] == 1


def test_lub_pwell_block_is_not_substrate(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 2, 0, 6, 1)
    drawing.box(ACTIV, 40, 0, 45, 1).box(PWELL_BLOCK, 39, -1, 46, 2)
    assert latchup(drawing, tmp_path)["lub_worst_um"] == pytest.approx(5.0, abs=GRID)


@pytest.mark.parametrize("first, second", [(25.0, 30.0), (30.0, 25.0)])
def test_lub_worst_of_two(tmp_path, first, second):
    drawing = Drawing().tie(0, 0, 1, 1)
    drawing.box(ACTIV, first - 1, 0, 1 + first, 1)
    drawing.box(ACTIV, -second, 0, 1 - second, 1)
    figures = latchup(drawing, tmp_path)
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=GRID)
    assert figures["lub_violations"] == 2


def test_lub_without_nplus_fails(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 40, 0, 45, 1).box(NWELL, 39, -1, 46, 2)
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        latchup(drawing, tmp_path)


def test_lub_with_psd_on_wrong_layer_fails(tmp_path):
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1).box(NSD, -1, -1, 2, 2).box(ACTIV, 5, 0, 6, 1)
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        latchup(drawing, tmp_path)


# ---------------------------------------------------------------------------
# Metal1 wide spacing (0.22 um beside lines wider than 0.3 um)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, pieces", [(0.31, 2), (0.29, 0)])
def test_metal1_width_bound(tmp_path, width, pieces):
    figures = wide(pair(Drawing(), METAL1, width, 0.21, 2.0), tmp_path)
    assert figures["wide_lines"] == pieces
    if pieces:
        assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
        assert figures["wide_space_violations"] == 1
    else:
        assert "wide_space_margin_um" not in figures
        assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("gap, margin, violations", [(0.21, -0.01, 1), (0.23, 0.01, 0)])
def test_metal1_space_bound(tmp_path, gap, margin, violations):
    figures = wide(pair(Drawing(), METAL1, 0.31, gap, 2.0), tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_run_bound(tmp_path, run, violations):
    drawing = pair(Drawing(), METAL1, 0.31, 0.21, 5.0, other_width=0.2, other_run=run)
    figures = wide(drawing, tmp_path)
    assert figures["wide_lines"] == 1
    assert figures["wide_space_violations"] == violations
    if violations:
        assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    else:
        assert "wide_space_margin_um" not in figures


def test_metal1_notch_of_one_shape(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 0.31, 3).box(METAL1, 0.52, 0, 0.83, 3)
    drawing.box(METAL1, 0, 0, 0.83, 0.4)
    figures = wide(drawing, tmp_path)
    assert figures["wide_lines"] == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["wide_space_violations"] == 1


def test_metal1_short_stub_does_not_split_run(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 2, 2).box(METAL1, 2, 0.9, 2.1, 1.1)
    drawing.box(METAL1, 2.2, -0.5, 2.5, 2.5)
    figures = wide(drawing, tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["wide_space_violations"] == 1


def test_metal1_narrow_tail_adds_no_run(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 0.5, 0.31).box(METAL1, 0.5, 0, 5, 0.2)
    drawing.box(METAL1, 0, 0.41, 5, 0.6)
    figures = wide(drawing, tmp_path)
    assert figures["wide_space_violations"] == 0
    assert "wide_space_margin_um" not in figures


# ---------------------------------------------------------------------------
# Metal2 to Metal5 wide spacing (0.24 um beside lines wider than 0.39 um)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("layer", [METAL2, METAL4])
@pytest.mark.parametrize("width, gap, margin", [
    (0.40, 0.23, -0.01),
    (0.40, 0.25, 0.01),
    (0.38, 0.23, None),
])
def test_metaln_bounds(tmp_path, layer, width, gap, margin):
    figures = wide(pair(Drawing(), layer, width, gap, 2.0), tmp_path)
    if margin is None:
        assert figures["wide_lines"] == 0
        assert "wide_space_margin_um" not in figures
    else:
        assert figures["wide_lines"] == 2
        assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == (1 if margin is not None and margin < 0 else 0)


def test_metaln_geometry_on_metal1_uses_metal1_rule(tmp_path):
    figures = wide(pair(Drawing(), METAL1, 0.40, 0.23, 2.0), tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(0.01, abs=1e-6)
    assert figures["wide_space_violations"] == 0


def test_topmetal1_is_not_checked(tmp_path):
    figures = wide(pair(Drawing(), TOPMETAL1, 0.40, 0.23, 2.0), tmp_path)
    assert figures == {"wide_lines": 0, "wide_space_violations": 0}


# ---------------------------------------------------------------------------
# 0.6 um rule (width and run above 10 um)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("gap, margin, violations", [(0.59, -0.01, 1), (0.61, 0.01, 0)])
def test_very_wide_space_bound(tmp_path, layer, gap, margin, violations):
    figures = wide(pair(Drawing(), layer, 10.5, gap, 12.0), tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("layer, small_rule", [(METAL1, 0.22), (METAL3, 0.24)])
def test_very_wide_width_bound(tmp_path, layer, small_rule):
    figures = wide(pair(Drawing(), layer, 9.9, 0.59, 12.0), tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(0.59 - small_rule, abs=1e-6)
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("run, margin, violations", [(9.9, 0.37, 0), (10.1, -0.01, 1)])
def test_very_wide_run_bound(tmp_path, run, margin, violations):
    drawing = pair(Drawing(), METAL1, 10.5, 0.59, 14.0, other_width=0.5, other_run=run)
    figures = wide(drawing, tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == violations


# ---------------------------------------------------------------------------
# TopMetal2 (5 um beside lines wider than 5 um over more than 50 um)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gap, margin, violations", [(4.9, -0.1, 1), (5.1, 0.1, 0)])
def test_topmetal2_space_bound(tmp_path, gap, margin, violations):
    figures = wide(pair(Drawing(), TOPMETAL2, 5.1, gap, 60.0), tmp_path)
    assert figures["wide_lines"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == violations


def test_topmetal2_width_bound(tmp_path):
    figures = wide(pair(Drawing(), TOPMETAL2, 4.9, 4.9, 60.0), tmp_path)
    assert figures == {"wide_lines": 0, "wide_space_violations": 0}


@pytest.mark.parametrize("run, violations", [(49.0, 0), (51.0, 1)])
def test_topmetal2_run_bound(tmp_path, run, violations):
    drawing = pair(Drawing(), TOPMETAL2, 5.1, 4.9, 60.0, other_width=2.0, other_run=run)
    figures = wide(drawing, tmp_path)
    assert figures["wide_lines"] == 1
    assert figures["wide_space_violations"] == violations
    if violations:
        assert figures["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    else:
        assert "wide_space_margin_um" not in figures


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_wide_worst_on_one_layer(tmp_path, first, second):
    drawing = pair(Drawing(), METAL1, 0.31, first, 2.0)
    pair(drawing, METAL1, 0.31, second, 2.0, x=10.0)
    figures = wide(drawing, tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["wide_space_violations"] == 2


@pytest.mark.parametrize("metal1_gap, metal3_gap, margin", [
    (0.21, 0.20, -0.04),
    (0.19, 0.23, -0.03),
])
def test_wide_worst_across_layers(tmp_path, metal1_gap, metal3_gap, margin):
    drawing = pair(Drawing(), METAL1, 0.4, metal1_gap, 2.0)
    pair(drawing, METAL3, 0.4, metal3_gap, 2.0)
    figures = wide(drawing, tmp_path)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == 2


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_script_prints_every_figure(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 10, 0, 21.1, 1)
    pair(drawing, METAL2, 0.4, 0.23, 2.0, x=30)
    result = run_script(drawing.save(tmp_path), "column")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == pytest.approx({
        "lub_worst_um": 20.1,
        "lub_violations": 1,
        "wide_lines": 2,
        "wide_space_margin_um": -0.01,
        "wide_space_violations": 1,
    }, abs=GRID)


def test_script_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_script_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_truncated_file_fails(tmp_path):
    path = pair(Drawing(), METAL1, 0.31, 0.21, 2.0).save(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_missing_top_cell_fails(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).box(ACTIV, 5, 0, 6, 1).save(tmp_path)
    result = run_script(path, "nocell")
    assert result.returncode != 0
    assert "no cell named nocell" in result.stderr
    assert result.stdout == ""


def test_script_ambiguous_top_cell_fails(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(ACTIV, 5, 0, 6, 1)
    drawing.layout.create_cell("spare")
    result = run_script(drawing.save(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_without_tie_prints_no_latchup_figure(tmp_path):
    drawing = Drawing().box(ACTIV, 5, 0, 6, 1)
    pair(drawing, METAL1, 0.31, 0.21, 2.0)
    result = run_script(drawing.save(tmp_path))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    figures = parse(result.stdout)
    assert not any(name.startswith("lub_") for name in figures)
    assert figures["wide_space_violations"] == 1


def test_script_without_nplus_fails(tmp_path):
    result = run_script(Drawing().tie(0, 0, 1, 1).save(tmp_path))
    assert result.returncode != 0
    assert "no N+ active" in result.stderr
    assert "lub_" not in result.stdout


# ---------------------------------------------------------------------------
# Netlist of the measured layout
# ---------------------------------------------------------------------------

def labelled(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1).box(ACTIV, 5, 0, 6, 1)
    for name, x in (("bl", 0.0), ("blb", 2.0)):
        drawing.box(METAL1, x, 3, x + 0.2, 3.2)
        drawing.top.shapes(drawing.layout.layer(8, 25)).insert(db.DText(name, db.DTrans(x + 0.1, 3.1)))
    return drawing.save(folder)


def netlist(folder, text):
    path = folder / "column.spice"
    path.write_text(text)
    return path


def test_netlist_ports_all_labelled_pass(tmp_path):
    spice = netlist(tmp_path, "* extracted\n.subckt column bl\n+ blb\nX0 bl blb vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    result = run_script(labelled(tmp_path), "column", "--netlist", spice)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lub_violations"] == 0


def test_netlist_port_without_label_fails(tmp_path):
    spice = netlist(tmp_path, ".subckt column bl blb sae\n.ends\n")
    result = run_script(labelled(tmp_path), "column", "--netlist", spice)
    assert result.returncode != 0 and "sae" in result.stderr and result.stdout == ""


def test_netlist_without_the_cell_fails(tmp_path):
    spice = netlist(tmp_path, ".subckt as8_cell bl blb wl vdd vss\n.ends\n")
    result = run_script(labelled(tmp_path), "column", "--netlist", spice)
    assert result.returncode != 0 and "no subcircuit column" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_script(labelled(tmp_path), "column", "--netlist", tmp_path / "none.spice")
    assert result.returncode != 0 and result.stdout == ""
