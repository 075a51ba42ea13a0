# ---------------------------------------------------------------------------
# test_logic.py    controller benches, search runs and flow reports
# ---------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

from benches import flow as flow_bench
from benches import logic as logic_bench
from brusram import flow, logic
from brusram.flow import FlowError
from brusram.logic import LogicError

CLEAN_TABLE = [130.0] * 8
NO_MISREAD = [0] * 8
CYCLES_PER_CODE = 66
LIMIT = 600

LOGIC_TEXT = """\
FAIL pass at code 0: code 1 (got 2)
checks = 271
failures = 1
tb_trim_search.sv:234: $finish called at 34940000 (1ps)
"""

RESET_TEXT = """\
unknown_before_reset = 30
unknown_outputs = 2
"""


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def test_bench_figures_from_known_text():
    assert logic.bench_figures(LOGIC_TEXT, RESET_TEXT) == {"failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "checks = 271\n",
    "checks = 271\nfailures = \n",
    "checks = 271\nfailures = 0x1\n",
    "checks = 271\nfailures = 1.5\n",
    "checks = 271\nfailures = -1\n",
    "checks = 271\nfailures = 0 extra\n",
    "checks = 271\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 3\nfailures = 4\n",
])
def test_missing_or_garbled_logic_output_fails(text):
    with pytest.raises(LogicError):
        logic.bench_figures(text, RESET_TEXT)


@pytest.mark.parametrize("text", [
    "unknown_before_reset = 30\n",
    "unknown_before_reset = 30\nunknown_outputs = x\n",
    "unknown_before_reset = 0\nunknown_outputs = 0\n",
])
def test_missing_garbled_or_blind_reset_output_fails(text):
    with pytest.raises(LogicError):
        logic.bench_figures(LOGIC_TEXT, text)


def test_search_result_from_known_text():
    text = "code = 3\nfail = 0\ndone = 1\ncycles = 198\n"
    assert logic.search_result(text, LIMIT) == (3, 0, 198)


@pytest.mark.parametrize("text", [
    "not finished within 600 cycles\n",
    "code = 3\nfail = 0\ndone = 0\ncycles = 198\n",
    "code = 3\nfail = 0\ncycles = 198\n",
    "code = 9\nfail = 0\ndone = 1\ncycles = 198\n",
    "code = 3\nfail = 2\ndone = 1\ncycles = 198\n",
    "code = 3\nfail = 0\ndone = 1\ncycles = 601\n",
    "code = three\nfail = 0\ndone = 1\ncycles = 198\n",
])
def test_unfinished_or_garbled_search_fails(text):
    with pytest.raises(LogicError):
        logic.search_result(text, LIMIT)


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

def test_logic_bench_passes(tmp_path):
    assert logic.bench(tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_command_prints_both_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "benches.logic"], capture_output=True, text=True,
                            cwd=logic.ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_bench_catches_a_read_checked_one_cycle_early(tmp_path, monkeypatch):
    source = logic.RTL.read_text()
    early = source.replace("assign mismatch  = read_pending &", "assign mismatch  = (en & ~we) &")
    assert early != source
    (tmp_path / "early.sv").write_text(early)
    monkeypatch.setattr(logic, "RTL", tmp_path / "early.sv")
    assert logic.bench(tmp_path)["failures"] > 0


def test_compile_failure_prints_error_and_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "broken.sv").write_text("module trim_search(; endmodule\n")
    monkeypatch.setattr(logic, "RTL", tmp_path / "broken.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["logic"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error:")


def test_garbled_run_prints_error_and_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "simulate", lambda image, folder, arguments=(): "checks = 5\nfailures = ?\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["logic"]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert output.err.startswith("error:")


def test_search_steps_past_low_split_and_misread(tmp_path):
    table = [100.0] + [130.0] * 7
    masks = [0, 0x8000] + [0] * 6
    assert logic.search(table, masks, tmp_path, LIMIT) == (3, 0, 3 * CYCLES_PER_CODE)


def test_search_threshold_is_120_mv_inclusive(tmp_path):
    assert logic.search([120.0] + CLEAN_TABLE[1:], NO_MISREAD, tmp_path, LIMIT).code == 1
    assert logic.search([119.999] + CLEAN_TABLE[1:], NO_MISREAD, tmp_path, LIMIT).code == 2


def test_search_saturates_and_fails(tmp_path):
    assert logic.search([100.0] * 6 + [130.0] * 2, NO_MISREAD, tmp_path, LIMIT) == (7, 0, 7 * CYCLES_PER_CODE)
    assert logic.search([100.0] * 8, NO_MISREAD, tmp_path, LIMIT) == (7, 1, 8 * CYCLES_PER_CODE)


def test_search_over_cycle_limit_raises(tmp_path):
    with pytest.raises(LogicError, match="did not finish"):
        logic.search([100.0] * 8, NO_MISREAD, tmp_path, 8 * CYCLES_PER_CODE - 1)


@pytest.mark.parametrize("table, masks, limit", [
    (CLEAN_TABLE[:7], NO_MISREAD, LIMIT),
    (CLEAN_TABLE, NO_MISREAD[:7], LIMIT),
    ([float("nan")] + CLEAN_TABLE[1:], NO_MISREAD, LIMIT),
    (CLEAN_TABLE, [0x10000] + NO_MISREAD[1:], LIMIT),
    (CLEAN_TABLE, NO_MISREAD, 0),
])
def test_search_refuses_bad_input(tmp_path, table, masks, limit):
    with pytest.raises(LogicError):
        logic.search(table, masks, tmp_path, limit)


def test_search_fails_when_icarus_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sv").write_text("module trim_search(; endmodule\n")
    monkeypatch.setattr(logic, "RTL", tmp_path / "broken.sv")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.search(CLEAN_TABLE, NO_MISREAD, tmp_path, LIMIT)


# ---------------------------------------------------------------------------
# Flow reports
# ---------------------------------------------------------------------------

def slack_text(setup_slow, setup_fast, hold_slow, hold_fast):
    return (f"Startpoint: rst_n (input port clocked by clk)\n"
            f"setup_slack_ns slow {setup_slow:.4f}\nhold_slack_ns slow {hold_slow:.4f}\n"
            f"setup_slack_ns fast {setup_fast:.4f}\nhold_slack_ns fast {hold_fast:.4f}\n")


def test_worst_slack_is_taken_in_either_order():
    assert flow.worst_slacks(slack_text(3.96, 5.13, 0.38, 0.10)) == {"setup_slack_ns": 3.96, "hold_slack_ns": 0.10}
    assert flow.worst_slacks(slack_text(5.13, 3.96, 0.10, 0.38)) == {"setup_slack_ns": 3.96, "hold_slack_ns": 0.10}


def test_negative_slack_is_kept():
    assert flow.worst_slacks(slack_text(-0.25, 1.0, 0.2, -0.05)) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("text", [
    "setup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\nsetup_slack_ns fast 5.1\n",
    "setup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\nsetup_slack_ns fast 5.1\nhold_slack_ns fast -\n",
    "setup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\nsetup_slack_ns fast 5.1\nhold_slack_ns fast\n",
    "setup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\nsetup_slack_ns fast 5.1\nhold_slack_ns typical 0.1\n",
    "setup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\nsetup_slack_ns fast 1e30\nhold_slack_ns fast 0.1\n",
    "setup_slack_ns slow 3.9\nsetup_slack_ns slow 3.9\nhold_slack_ns slow 0.3\n"
    "setup_slack_ns fast 5.1\nhold_slack_ns fast 0.1\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.worst_slacks(text)


DRC_REPORT = """\
violation type: Short
\tsrcs: net _101_ net _102_
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Metal2.MinStep
\tsrcs: net _101_
\tbbox = ( 21.1, 31.2 ) - ( 21.3, 31.4 ) on Layer Metal2
"""


def metrics(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 80,
                       "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna})


def test_violations_add_routing_and_antenna_counts():
    assert flow.route_violations(metrics(0, 0), "") == 0
    assert flow.route_violations(metrics(2, 1), DRC_REPORT) == 3


@pytest.mark.parametrize("metrics_text, drc_text", [
    (metrics(0, 0), DRC_REPORT),
    (metrics(2, 0), ""),
    (json.dumps({"detailedroute__antenna__violating__nets": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}), ""),
    (metrics(0, 0)[:-5], ""),
    ("[]", ""),
])
def test_missing_garbled_or_disagreeing_violations_fail(metrics_text, drc_text):
    with pytest.raises(FlowError):
        flow.route_violations(metrics_text, drc_text)


def test_flow_without_reports_prints_error_and_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_bench, "run_flow", lambda work, log: (1.0, 1.0))
    monkeypatch.setattr(flow_bench, "WORK", tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.main() != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert output.err.startswith("error: missing report")
