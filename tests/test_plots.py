import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_sections_by_corner_line():
    table = plots.read_record(CASES / "sections.txt")
    assert list(table["tt"]["pin_dbm"]) == [-20, -18]
    assert list(table["tt"]["iout_ua"]) == [0.25, 0.5]
    assert math.isnan(table["ff"]["iout_ua"][0]) and table["ff"]["pce_pct"][0] == 0.1


def test_corner_column():
    table = plots.read_record(CASES / "corners.txt")
    assert list(table["tt"]["vout"]) == [0.1, 0.2]
    assert list(table["ss"]["vout"]) == [0.3]


@pytest.mark.parametrize("name", ["garbled.txt", "prose.txt", "absent.txt"])
def test_unreadable_record_fails(name):
    with pytest.raises(plots.RecordError):
        plots.read_record(CASES / name)


def test_missing_column_fails():
    table = plots.read_record(CASES / "corners.txt")
    with pytest.raises(plots.RecordError, match="pg"):
        plots.column(table, "tt", "pg", "corners.txt")
