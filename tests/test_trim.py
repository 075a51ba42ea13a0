# ---------------------------------------------------------------------------
# test_trim.py    trim search of the trim bench
# ---------------------------------------------------------------------------
import shutil

import pytest

from brusram import table, trim
from brusram.stimulus import MeasureError

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def test_behavioural_macro_misreads_only_on_a_small_split():
    # 40 mV over 15 mV is 2.7 sigma: 3.8e-3 per bit, about 2 bits in 512
    # 80 mV is 5.3 sigma: 5e-8 per bit
    assert trim.behavioural_misreads([40.0, 80.0, 150.0] + [300.0] * 5) == [1, 0, 0] + [0] * 5
    assert trim.behavioural_misreads([300.0] * 7 + [40.0]) == [0] * 7 + [1]


def test_production_code_follows_the_shipped_table():
    entries = table.ENTRIES_MV
    assert entries is not None
    first = min(code for code, value in enumerate(entries) if value >= 120)
    assert trim.production_code() == min(first + 1, 7)


@icarus
def test_search_gives_the_first_passing_code_plus_one(tmp_path):
    code, cycles = trim.search(tmp_path, [94.3, 138.6, 178.5, 213.7, 244.4, 270.6, 292.2, 309.2])
    assert code == 2
    assert cycles == 2 * 66


@icarus
def test_failed_search_gives_no_code(tmp_path):
    # every entry below 120 mV keeps split_ok low, so fail rises
    with pytest.raises(MeasureError, match="failed"):
        trim.search(tmp_path, [50.0, 60.0, 70.0, 80.0, 90.0, 100.0, 110.0, 119.0])


@icarus
def test_misreads_at_low_codes_raise_the_code(tmp_path):
    code, _ = trim.search(tmp_path, [30.0, 40.0, 125.0, 213.7, 244.4, 270.6, 292.2, 309.2])
    assert code == 3
