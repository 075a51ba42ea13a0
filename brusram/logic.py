# ---------------------------------------------------------------------------
# logic.py    Icarus benches of the trim-search controller
# ---------------------------------------------------------------------------
"""Run the controller benches in Icarus, and single trim searches for the trim bench."""

import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = ROOT / "benches" / "logic"
MACRO = BENCHES / "brusram_behavioural.sv"
CODES = 8
WORD_MASK = 0xFFFF


class LogicError(Exception):
    """A bench that did not compile, did not run, or did not print what it must."""


class Search(NamedTuple):
    code: int
    fail: int
    cycles: int


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
COUNT = re.compile(r"\s*(\d+)\s*")


def figures(text, names):
    """Counts printed as 'name = value', each of the names exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), COUNT.fullmatch(match.group(2))
        if value is None:
            raise LogicError(f"garbled line: {line.strip()!r}")
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(value.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the bench output")
    return found


def bench_figures(logic_text, reset_text):
    """failures and unknown_outputs from the two benches' output."""
    logic = figures(logic_text, ["checks", "failures"])
    if logic["checks"] == 0:
        raise LogicError("the logic bench made no check")
    if logic["failures"] > logic["checks"]:
        raise LogicError(f"{logic['failures']} failures out of {logic['checks']} checks")
    reset = figures(reset_text, ["unknown_before_reset", "unknown_outputs"])
    # registers that were never reset must read unknown, or the bench is blind
    if reset["unknown_before_reset"] == 0:
        raise LogicError("the reset bench saw no unknown output before reset")
    return {"failures": logic["failures"], "unknown_outputs": reset["unknown_outputs"]}


def search_result(text, cycle_limit):
    """Chosen code, fail and cycle count of one search from tb_search's output."""
    if re.search(r"^not finished within \d+ cycles", text, re.MULTILINE):
        raise LogicError(f"the search did not finish within {cycle_limit} cycles")
    found = figures(text, ["code", "fail", "done", "cycles"])
    if found["done"] != 1:
        raise LogicError(f"the search printed done = {found['done']}")
    if not 0 <= found["code"] < CODES or found["fail"] not in (0, 1):
        raise LogicError(f"code {found['code']} and fail {found['fail']} are out of range")
    if found["cycles"] > cycle_limit:
        raise LogicError(f"{found['cycles']} cycles exceed the limit of {cycle_limit}")
    return Search(found["code"], found["fail"], found["cycles"])


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def compile_bench(top, folder):
    """Compile one testbench with the controller and the behavioural macro."""
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(MACRO), str(BENCHES / f"{top}.sv")]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog could not start: {error}") from None
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top} (exit {result.returncode}): {result.stderr.strip()}")
    # Icarus compiles some constructs it does not support with only a 'sorry'
    if "sorry" in result.stderr:
        raise LogicError(f"iverilog cannot compile {top} as written: {result.stderr.strip()}")
    return image


def simulate(image, folder, arguments=()):
    """Run a compiled bench in vvp and keep its output beside the image."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"vvp could not start: {error}") from None
    text = result.stdout + result.stderr
    (folder / f"{image.stem}.log").write_text(text)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {image.name} (exit {result.returncode}): {text.strip()[-400:]}")
    # vvp only warns about an unreadable plusarg and runs on with zero
    if re.search(r"^(WARNING|ERROR|FATAL)", text, re.MULTILINE):
        raise LogicError(f"vvp complained on {image.name}: {text.strip()[-400:]}")
    return text


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench(folder):
    """Run the self-checking bench and the reset bench, and return both figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic_text = simulate(compile_bench("tb_trim_search", folder), folder)
    reset_text = simulate(compile_bench("tb_reset", folder), folder)
    for line in logic_text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    return bench_figures(logic_text, reset_text)


def search(table_mv, misread_masks, folder, cycle_limit):
    """One search in Icarus against the behavioural macro.

    table_mv holds the split of each code in mV, split_ok being a split of at
    least 120 mV, and misread_masks the bits flipped on every read at each code.
    Returns the chosen code, fail and the clock cycles from start to done.
    """
    table = [float(value) for value in table_mv]
    masks = [int(mask) for mask in misread_masks]
    if len(table) != CODES or len(masks) != CODES:
        raise LogicError(f"the table and the masks need {CODES} entries each")
    if not all(math.isfinite(value) for value in table):
        raise LogicError(f"the split table holds a value that is not a number: {table}")
    if not all(0 <= mask <= WORD_MASK for mask in masks):
        raise LogicError(f"a misread mask lies outside 16 bits: {masks}")
    if int(cycle_limit) != cycle_limit or cycle_limit < 1:
        raise LogicError(f"the cycle limit must be a positive count, not {cycle_limit}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+limit={int(cycle_limit)}"]
    arguments += [f"+split{code}={value!r}" for code, value in enumerate(table)]
    arguments += [f"+misread{code}={mask:04x}" for code, mask in enumerate(masks)]
    text = simulate(compile_bench("tb_search", folder), folder, arguments)
    return search_result(text, int(cycle_limit))


def figure(name, value):
    print(f"{name} = {value}")
