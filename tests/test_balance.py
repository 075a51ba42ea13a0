# ---------------------------------------------------------------------------
# test_balance.py    known answers for the column balance measure
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "balance.py"
CASES = ROOT / "tests" / "cases" / "balance"

spec = importlib.util.spec_from_file_location("balance", SCRIPT)
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def printed(result):
    return {name: float(number) for name, number in
            (line.split(" = ") for line in result.stdout.splitlines())}


def parts(bl, blb, sense, senseb, rows):
    """Capacitor list in fF with every pair and row on vss."""
    items = [("bl", "vss", bl), ("blb", "vss", blb),
             ("xsense_sense", "vss", sense), ("xsense_senseb", "vss", senseb)]
    items += [(f"wl{row}", "vss", c) for row, c in enumerate(rows)]
    return [(a, b, c * 1e-15) for a, b, c in items]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_balanced_column_reads_zero():
    figures = printed(run(CASES / "balanced.spice"))
    assert figures["bl_ff"] == pytest.approx(8.0)           # 7 fF to vss and 1 fF to blb
    assert figures["bitline_mismatch_ff"] == pytest.approx(0.0)
    assert figures["latch_mismatch_ff"] == pytest.approx(0.0)
    assert figures["wordline_spread_pct"] == pytest.approx(0.0)


def test_unbalanced_column():
    result = run(CASES / "unbalanced.spice")
    assert result.returncode == 0
    figures = printed(result)
    assert figures["bitline_mismatch_ff"] == pytest.approx(0.25, abs=1e-4)
    assert figures["latch_mismatch_ff"] == pytest.approx(0.30, abs=1e-4)
    mean = (15 * 1.2 + 1.32) / 16
    assert figures["wordline_spread_pct"] == pytest.approx(100 * 0.12 / mean, abs=1e-3)
    assert figures["wordline_max_ff"] == pytest.approx(1.32)


@pytest.mark.parametrize("mismatch", [0.19, 0.21])
def test_bitline_mismatch_either_side_of_bound(mismatch):
    heavier_blb = balance.figures(parts(8.0, 8.0 + mismatch, 4.0, 4.0, [1.2] * 16))
    heavier_bl = balance.figures(parts(8.0 + mismatch, 8.0, 4.0, 4.0, [1.2] * 16))
    assert heavier_blb["bitline_mismatch_ff"] == pytest.approx(mismatch)
    assert heavier_bl["bitline_mismatch_ff"] == pytest.approx(mismatch)
    assert (heavier_bl["bitline_mismatch_ff"] <= 0.2) == (mismatch < 0.2)


@pytest.mark.parametrize("mismatch", [0.19, 0.21])
def test_latch_mismatch_either_side_of_bound(mismatch):
    heavier_senseb = balance.figures(parts(8.0, 8.0, 4.0, 4.0 + mismatch, [1.2] * 16))
    heavier_sense = balance.figures(parts(8.0, 8.0, 4.0 + mismatch, 4.0, [1.2] * 16))
    assert heavier_senseb["latch_mismatch_ff"] == pytest.approx(mismatch)
    assert heavier_sense["latch_mismatch_ff"] == pytest.approx(mismatch)


@pytest.mark.parametrize("spread", [4.9, 5.1])
def test_wordline_spread_either_side_of_bound(spread):
    # two rows apart by the spread in percent of the mean, the rest at the mean
    low, high = 1.0 - spread / 200, 1.0 + spread / 200
    first_heavy = balance.figures(parts(8, 8, 4, 4, [high, low] + [1.0] * 14))
    last_heavy = balance.figures(parts(8, 8, 4, 4, [1.0] * 14 + [low, high]))
    assert first_heavy["wordline_spread_pct"] == pytest.approx(spread)
    assert last_heavy["wordline_spread_pct"] == pytest.approx(spread)
    assert first_heavy["wordline_max_ff"] == pytest.approx(high)


def test_coupling_counts_on_both_nets_and_self_capacitor_nowhere():
    figures = printed(run(CASES / "continued.spice"))
    assert figures["bl_ff"] == pytest.approx(8.0)
    assert figures["blb_ff"] == pytest.approx(8.0)


@pytest.mark.parametrize("text, farads", [
    ("2.34437e-15", 2.34437e-15), ("71.99999f", 71.99999e-15), ("0.5p", 0.5e-12),
    ("3fF", 3e-15), ("1.5F", 1.5e-15), ("2", 2.0),
])
def test_values(text, farads):
    assert balance.value(text) == pytest.approx(farads)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled.spice", "no_senseb.spice"])
def test_bad_netlist_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0


def test_missing_subcircuit_fails():
    assert run(CASES / "balanced.spice", "nokit_column").returncode != 0


def test_short_capacitor_line_fails():
    with pytest.raises(balance.BalanceError):
        balance.capacitors(".subckt column bl blb\nC1 bl\n.ends\n", "column")
