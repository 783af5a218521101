import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

TWO_SIDED = {"name": "trip", "min": -30, "max": 30}
FLOOR = {"name": "current", "min": 1.0}
CEILING = {"name": "clamp", "max": 2.0}


@pytest.mark.parametrize("figures", [[-9.2, 5.8], [5.8, -9.2]])
def test_two_sided_worst_is_nearest_a_bound(figures):
    assert results.worst(TWO_SIDED, figures) == -9.2


@pytest.mark.parametrize("figures", [[1.9, 0.41, 2.1], [2.1, 0.41, 1.9]])
def test_floor_worst_is_lowest(figures):
    assert results.worst(FLOOR, figures) == 0.41


@pytest.mark.parametrize("figures", [[1.46, 1.76, 1.63], [1.76, 1.63, 1.46]])
def test_ceiling_worst_is_highest(figures):
    assert results.worst(CEILING, figures) == 1.76


def test_outside_bound_counts_as_worst():
    assert results.worst(TWO_SIDED, [29.0, -31.0]) == -31.0
    assert not results.holds(TWO_SIDED, -31.0)


def test_missing_figures_or_bound_fail():
    with pytest.raises(ValueError):
        results.worst(FLOOR, [])
    with pytest.raises(ValueError):
        results.worst({"name": "none"}, [1.0])


def test_garbled_values_file_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nmain_typical,tt,1.7x,uA,configured\n")
    with pytest.raises(ValueError):
        results.read_values(bad)


def test_benches_that_simulate_drawn_cells():
    benches = [{"name": "main", "deck": "benches/main.sp"},
               {"name": "pgood", "deck": "benches/pgood.sp"},
               {"name": "trim", "command": "python3 benches/trim.py", "cell": ["lentune_rect", "lentune_pgood"]},
               {"name": "other", "command": "true", "cell": "lentune_pgood"}]
    drawn = {"lentune_rect", "lentune_bank"}
    assert results.extracted_benches(benches, drawn) == {"main", "trim"}
    assert results.extracted_benches(benches, set()) == set()
    row = {"name": "vout", "figure": "trim.iout_ua", "about": "current (transistors)"}
    assert results.source(row, {"trim"}, drawn) == "extracted bank and rect"
    assert results.source(dict(row, figure="pgood.trip_mv"), {"trim"}, drawn) == "schematic"
    assert results.source(dict(row, about="start-up (model)"), {"trim"}, drawn) == "model"


def test_pending_patterns():
    assert results.is_pending("lockout_release", {"lockout_*"})
    assert results.is_pending("pg_lag", {"pg_lag"})
    assert not results.is_pending("pg_lag_slow", {"pg_lag"})
    assert not results.is_pending("draw", {"lockout_*"})


def test_statistic_rows_keep_their_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'spread,"tt, 3sigma of 20 samples",-13.4,mV,schematic\n'
                      'spread,"tt, 3sigma of 20 samples",36.5,mV,schematic\n'
                      'trip,tt sample 2,5.0,mV,schematic\n')
    read = results.read_values(values)
    assert read["spread"]["tt"] == [-13.4, 36.5]
    assert read["trip"]["tt"] == [5.0]
    assert results.worst(TWO_SIDED, read["spread"]["tt"]) == 36.5
