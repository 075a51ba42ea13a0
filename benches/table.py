# ---------------------------------------------------------------------------
# table.py      split table check from the block runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from brusram import blocks, model, stimulus
from brusram.stimulus import MeasureError
from brusram.trim import production_code
from brusram.table import ENTRIES_MV, SUPPLIES, TABLE, TEMPERATURES, margin, model_split_error, predicted_splits, write


def bench():
    try:
        production, no_code = production_code(), None
    except MeasureError as error:
        production, no_code = None, str(error)
    try:
        env = stimulus.environment()
        header_text = Path(env["header"]).read_text()
        runs = [blocks.BlockRun(vdd, temp, f"v{vdd:.2f}_t{temp}", production=production)
                for vdd in SUPPLIES for temp in TEMPERATURES]
        blocks.run_all(runs, header_text, env["netlist"], env["folder"])
        predictions = predicted_splits(runs)
    except (ValueError, MeasureError, model.ModelError) as error:
        stimulus.fail(str(error))
    print("table: block runs at " + ", ".join(f"{run.vdd:g} V {run.temp:g} C" for run in runs))
    for run, row in zip(runs, predictions):
        stimulus.figure(f"split_v{round(run.vdd * 100)}_t{run.temp:g}_worst_mv", row.min() * 1e3)
    for code, value in enumerate(predictions.min(axis=0)):
        stimulus.figure(f"split_c{code}_mv", value * 1e3)

    # The predictions come first, so that make split-table can write a first table.
    try:
        if ENTRIES_MV is None:
            raise MeasureError(f"no readable split table {TABLE}, so no margin")
        error = model_split_error()
        stimulus.figure("model_split_error_mv", error * 1e3)
        stimulus.figure("margin_mv", margin(predictions, ENTRIES_MV / 1e3, error) * 1e3)
        if production is None:
            raise MeasureError(f"{no_code}, so no production read")
        margins = [blocks.latch_margin(run.checks) for run in runs]
        ratios = [blocks.swing_ratio(run.checks) for run in runs]
        close = blocks.latest_close([run.row_close for run in runs])
    except MeasureError as error:
        stimulus.fail(str(error))

    print(f"production read at code {production}")
    print("vdd V  temp C  column  stored  latch margin ps  swing mV  split mV  ratio")
    for run in runs:
        for check in run.checks:
            print(f"{run.vdd:5.2f}  {run.temp:6g}  {check.column:6d}  {check.stored:6d}  "
                  f"{check.latch_margin * 1e12:15.1f}  {check.swing * 1e3:8.1f}  {check.split * 1e3:8.1f}  "
                  f"{check.swing / check.split:5.2f}")
    stimulus.figure("latch_margin_ps", min(margins) * 1e12)
    stimulus.figure("swing_ratio", max(ratios))
    print("vdd V  temp C  row close ps")
    for run in runs:
        print(f"{run.vdd:5.2f}  {run.temp:6g}  {run.row_close * 1e12:12.1f}")
    stimulus.figure("row_close_ps", close * 1e12)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("bench", "write"):
        print("usage: python -m benches.table bench|write", file=sys.stderr)
        sys.exit(2)
    bench() if sys.argv[1] == "bench" else write()
