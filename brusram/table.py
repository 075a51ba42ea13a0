# ---------------------------------------------------------------------------
# table.py    shipped split table and its check
# ---------------------------------------------------------------------------
"""The split table that the tester looks split_ok up in, and its check."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from brusram import blocks, model, splits, stimulus
from brusram.stimulus import MeasureError

ROOT = stimulus.ROOT
TABLE = ROOT / "brusram" / "split_table.txt"
DOCUMENT = ROOT / "doc" / "split_table.rst"
CONFIG = "signoff/brusram.toml"
BENCH = "table"
OUT = ROOT / "build" / "split_table"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (0, 70)

# Largest |model split - macro split| of the model bench at each corner, mV
# (split_error_mv, row model_split). Every entry is lowered by the largest, so
# that an entry stands for the transistors and not for the model. A corner
# without a figure stops both the table bench and the writer.
# The figures are those of the model bench in the CI run of commit 0882062,
# 2026-12-25, on the drawn decoder, write drivers and output latches, each
# rounded up to 0.1 mV.
MODEL_SPLIT_ERRORS_MV = {
    "tt": 12.7,
    "ss": 6.1,
    "ff": 11.0,
    "sf": 7.2,
    "fs": 17.7,
}


# ---------------------------------------------------------------------------
# Shipped table
# ---------------------------------------------------------------------------


def read_table(text):
    """Entries in mV by code from the table file; every code exactly once."""
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            code, value = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"split table line {number} is not 'code split_mv': {line}") from None
        if len(words) != 2 or code in entries or not 0 <= code < stimulus.CODES or not np.isfinite(value):
            raise MeasureError(f"split table line {number} is wrong: {line}")
        entries[code] = value
    if sorted(entries) != list(range(stimulus.CODES)):
        raise MeasureError(f"split table has codes {sorted(entries)}, expected 0 to {stimulus.CODES - 1}")
    return np.array([entries[code] for code in range(stimulus.CODES)])


def load_entries():
    if not TABLE.exists():
        raise MeasureError(f"no split table {TABLE}")
    return read_table(TABLE.read_text())


try:
    ENTRIES_MV = load_entries()
except MeasureError:
    ENTRIES_MV = None


def model_split_error(errors=None):
    """Largest model split error over the corners, V; every corner must have one."""
    errors = MODEL_SPLIT_ERRORS_MV if errors is None else errors
    if set(errors) != set(CORNERS):
        raise MeasureError(f"model split errors for corners {sorted(errors)}, expected {sorted(CORNERS)}")
    values = list(errors.values())
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value >= 0 for value in values):
        raise MeasureError(f"model split errors {errors} are not all measured")
    return max(values) / 1e3


# ---------------------------------------------------------------------------
# Bench: one corner at its supply and temperature ends
# ---------------------------------------------------------------------------


def predicted_splits(runs):
    """Model split of every code at each block run, V, one row per run."""
    codes = np.arange(stimulus.CODES)
    rows = []
    for run in runs:
        figures = blocks.summary(run.reads)
        parameters = model.AccessParameters(figures["code"], figures["t_wl"], figures["t_sae"],
                                            figures["t_sense"], figures["t_out"], figures["split"])
        rows.append(model.fit_access(parameters).split(codes))
    return np.array(rows)


def margin(predictions, entries, error):
    """Lowest (prediction - error - entry) over every run and code, V."""
    predictions, entries = np.asarray(predictions, dtype=float), np.asarray(entries, dtype=float)
    if predictions.ndim != 2 or predictions.shape[1] != entries.size:
        raise MeasureError(f"predictions of shape {predictions.shape} for {entries.size} entries")
    if not error >= 0:
        raise MeasureError(f"model split error {error} is not a measured figure")
    return float(np.min(predictions - error - entries[np.newaxis, :]))




# ---------------------------------------------------------------------------
# Writer: every corner through signoff sim
# ---------------------------------------------------------------------------


def run_corner(corner):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(folder / "signoff")]
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    logs = sorted((folder / "signoff" / "spec" / BENCH).glob("*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{len(logs)} bench logs under {folder} (signoff sim exit {status})")
    figures = splits.parse_figures(logs[0].read_text())
    wanted = [f"split_c{code}_mv" for code in range(stimulus.CODES)]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in {logs[0]}")
    return np.array([figures[name] for name in wanted])


def table_text(entries, error, date, commit):
    lines = [f"# Generated by make split-table (python -m benches.table write) on {date}",
             f"# from commit {commit}. Do not edit by hand.",
             "# Lowest split in mV that the model predicts for each trim code over every",
             "# process corner at 1.08 V and 1.32 V, 0 C and 70 C, less the model's",
             f"# largest split error against the macro over the corners, {error * 1e3:.1f} mV.",
             "# code  split_mv"]
    lines += [f"{code:6d}  {value:8.1f}" for code, value in enumerate(entries)]
    return "\n".join(lines) + "\n"


def document(by_corner, entries, error, date, commit):
    code = model.search_code(entries / 1e3)
    rows = [[str(c)] + [f"{by_corner[corner][c]:.1f}" for corner in CORNERS] + [f"{entries[c]:.1f}"]
            for c in range(stimulus.CODES)]
    header = [["Code"]] + [[corner] for corner in CORNERS] + [["Table"]]
    errors = [[corner, f"{MODEL_SPLIT_ERRORS_MV[corner]:.1f}"] for corner in CORNERS]
    text = [".. Generated file: change brusram/table.py and run make split-table again.", "",
            splits.heading("brusram split table", "="),
            f"This file was written by ``make split-table`` on {date} from commit {commit}.", "",
            splits.heading("1 Table", "-"),
            "The tester looks split_ok up in this table at each code of the trim search. Each entry is the "
            "lowest split at the latch inputs at sae that the model predicts for that code over the five "
            "process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points "
            "the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of "
            "the self-timing, the decoder and two extracted columns. The lowest prediction is then lowered "
            f"by {error * 1e3:.1f} mV, the largest difference between the model's split and the macro's that "
            "the model bench measured over the five corners (row model_split), so that each entry stands for "
            "the transistors. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which "
            "the trim search and the table's own sign-off row read.", "",
            "The table below gives the lowest prediction at each corner over its four points, and the "
            "lowered entry, in mV.", "",
            splits.simple_table(header, rows, right=True), "",
            "The model's split error at each corner, in mV, is given below.", "",
            splits.simple_table([["Corner"], ["Error"]], errors, right=True), ""]
    passing = [c for c in range(stimulus.CODES) if entries[c] >= model.SPLIT_THRESHOLD * 1e3]
    if code is None:
        text.append("No entry reaches 120 mV, so the search fails on every die.")
    else:
        text.append(f"The first entry of at least 120 mV is that of code {passing[0]}, so a die that reads "
                    f"every code correctly is given code {code}.")
    return "\n".join(text) + "\n"


def write():
    results = {}
    failures = []
    # two corners at a time, four ngspice processes each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(run_corner, corner) for corner in CORNERS}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except MeasureError as error:
                failures.append(f"{corner}: {error}")
    if failures:
        print("split table not written:\n  " + "\n  ".join(failures), file=sys.stderr)
        sys.exit(1)
    try:
        error = model_split_error()
    except MeasureError as problem:
        print(f"split table not written: {problem}", file=sys.stderr)
        sys.exit(1)
    lowest = np.min([results[corner] for corner in CORNERS], axis=0)
    entries = np.floor((lowest - error * 1e3) * 10) / 10
    date, commit = splits.provenance()
    TABLE.write_text(table_text(entries, error, date, commit))
    DOCUMENT.write_text(document(results, entries, error, date, commit))
    print(f"wrote {TABLE.relative_to(ROOT)} and {DOCUMENT.relative_to(ROOT)}")
