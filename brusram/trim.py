# ---------------------------------------------------------------------------
# trim.py    trim search, then the checkerboard at the chosen code
# ---------------------------------------------------------------------------
"""The trim search in Icarus against the behavioural macro, with split_ok from
the shipped split table, then checkerboard and inverse checkerboard on the
whole macro at the code that the search chose."""

from brusram import logic, model, stimulus, table
from brusram.stimulus import MeasureError, read, write

# A code takes 64 accesses and a few cycles of pipeline, so eight codes end
# well inside this count.
CYCLE_LIMIT = 1000

# bits read per code by the search: two patterns of 16 words of 16 bits
SEARCH_BITS = 2 * stimulus.WORDS * stimulus.BITS


def behavioural_misreads(entries_mv):
    """Bits that the behavioural macro flips at each code, as the model predicts.

    A code misreads bit 0 on every read when the model's read-failure
    probability at the table's split gives half a wrong bit or more over the
    search's reads at that code.
    """
    masks = []
    for entry in entries_mv:
        expected = SEARCH_BITS * 10 ** model.read_fail_log10(max(entry, 0.0) / 1e3)
        masks.append(0x0001 if expected >= 0.5 else 0)
    return masks


def production_code():
    """The code that the search gives a die that reads every code correctly."""
    if table.ENTRIES_MV is None:
        raise MeasureError(f"no readable split table {table.TABLE}")
    code = model.search_code(table.ENTRIES_MV / 1e3)
    if code is None:
        raise MeasureError("no entry of the split table reaches the threshold")
    return code


def search(folder, entries_mv=None):
    """Run the trim search once; the chosen code and its cycle count, or an error when it fails."""
    if entries_mv is None:
        if table.ENTRIES_MV is None:
            raise MeasureError(f"no readable split table {table.TABLE}")
        entries_mv = table.ENTRIES_MV
    try:
        result = logic.search(list(entries_mv), behavioural_misreads(entries_mv), folder, CYCLE_LIMIT)
    except logic.LogicError as error:
        raise MeasureError(f"trim search: {error}") from None
    if result.fail:
        raise MeasureError(f"trim search failed: no code passed (code {result.code}, fail high)")
    return result.code, result.cycles


def checkerboard_ops(inverse=False):
    """Write the whole pattern, then read it back in address order."""
    words = stimulus.checkerboard(inverse)
    ops = [write(address, word) for address, word in enumerate(words)]
    return ops + [read(address) for address in range(stimulus.WORDS)]
