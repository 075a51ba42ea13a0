# ---------------------------------------------------------------------------
# flow.py    OpenROAD flow of the trim-search controller
# ---------------------------------------------------------------------------
"""Run the stock OpenROAD flow on the controller and report violations and slack."""

import json
import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = Path("ihp-sg13g2") / "trim_search" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports a slack near 1e30 when no path is constrained
UNCONSTRAINED = 1e20


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or cannot be read."""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns\s+(\S+)\s+(\S+)\s*$")


def worst_slacks(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            if re.match(r"^\s*(setup|hold)_slack_ns\b", line):
                raise FlowError(f"garbled slack line: {line.strip()!r}")
            continue
        check, corner, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"slack of an unknown corner: {line.strip()!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"garbled slack line: {line.strip()!r}") from None
        if not abs(slack) < UNCONSTRAINED:
            raise FlowError(f"{check} slack at {corner} is {value}, so no path is constrained")
        if (check, corner) in found:
            raise FlowError(f"{check} slack at {corner} printed twice")
        found[check, corner] = slack
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return {f"{check}_slack_ns": min(found[check, corner] for corner in CORNERS) for check in CHECKS}


def route_violations(metrics_text, drc_text):
    """Routing and antenna violations after detailed routing.

    The count from the router's metrics must agree with the violations
    listed in its DRC report.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics cannot be read: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"no count {key} in the routing metrics")
        counts[key] = value
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type"))
    drc = counts["detailedroute__route__drc_errors"]
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {drc}")
    return drc + counts["detailedroute__antenna__violating__nets"]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run_flow(work, log):
    """Run flow/run.sh into work, and return its wall and CPU time in seconds."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            status = subprocess.run([str(FLOW / "run.sh"), str(work)], stdout=output,
                                    stderr=subprocess.STDOUT, cwd=ROOT).returncode
        except OSError as error:
            raise FlowError(f"the flow could not start: {error}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise FlowError(f"the flow failed (exit {status}), see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def results(work):
    """violations, setup_slack_ns and hold_slack_ns from a finished flow."""
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    figures = {"violations": route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))}
    figures.update(worst_slacks(read(reports / "slack.rpt")))
    return figures


def figure(name, value):
    print(f"{name} = {value:.6g}")
