import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import characteristics  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "characteristics"
FOLDERS = [CASES / "signoff", CASES / "crossings" / "pgood_ff_hot_high"]


def test_span_covers_corners_samples_and_crossings():
    runs = characteristics.collect(FOLDERS)
    typical, every = characteristics.line_values(runs, "pgood", "trip_error_mv", None)
    assert typical == [11.8]
    assert min(every) == -2.5 and max(every) == 28.1


def test_a_figure_printed_twice_keeps_both():
    runs = characteristics.collect(FOLDERS)
    typical, _ = characteristics.line_values(runs, "pgood", "fall_trip_v", None)
    assert typical == pytest.approx([0.9028472, 0.9028472])


@pytest.mark.parametrize("setting, expected", [(None, [20.0]), ("vdd=2.0", [95.0])])
def test_runs_at_another_rail_stay_on_their_own_line(setting, expected):
    runs = characteristics.collect(FOLDERS)
    _, every = characteristics.line_values(runs, "draw", "idd_na", setting)
    assert every == expected


def test_folder_names():
    assert characteristics.split_where("tt_sample_3") == ("tt", None, True)
    assert characteristics.split_where("ss_cold_low") == ("ss_cold_low", None, False)
    assert characteristics.split_where("tt_pin_dbm_-17") == ("tt", "pin_dbm=-17", False)


def test_a_line_with_no_figure_fails():
    runs = characteristics.collect(FOLDERS)
    with pytest.raises(characteristics.CharacteristicsError, match="trim.iout_ua"):
        characteristics.table(runs, ["run", "crossings"])


def test_non_finite_figure_fails():
    with pytest.raises(characteristics.CharacteristicsError, match="nan"):
        characteristics.collect([CASES / "garbled"])


@pytest.mark.parametrize("folder", ["badfolder", "absent"])
def test_unreadable_run_folder_fails(folder):
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.collect([CASES / folder])
