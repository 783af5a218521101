import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import sweeps  # noqa: E402
from sweeps import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def rows_of(currents):
    return [{"code": code, "iout_ua": current} for code, current in enumerate(currents)]


def test_curve_in_code_order():
    rows = sweeps.read_curve(case("trimcurve_good.log"))
    assert [row["code"] for row in rows] == list(range(16))
    assert rows[3]["iout_ua"] == pytest.approx(2.0 - 0.01 * 0.4 ** 2, rel=1e-5)
    assert rows[9]["extensions"] == 1


def test_parabola_vertex():
    best, vertex = sweeps.peak(sweeps.read_curve(case("trimcurve_good.log")))
    assert best == 3
    assert vertex == pytest.approx(3.4, abs=1e-3)


@pytest.mark.parametrize("currents, best", [([1.0, 2.0, 1.5, 0.5], 1), ([0.5, 1.5, 2.0, 1.0], 2)])
def test_peak_either_way(currents, best):
    code, vertex = sweeps.peak(rows_of(currents + [0.1] * 12))
    assert code == best
    assert best - 0.5 < vertex < best + 0.5
    assert (vertex < best) == (currents[best - 1] > currents[best + 1])


def test_peak_at_the_ends():
    rising_down = rows_of([2.2, 2.1] + [2.0 - 0.1 * code for code in range(14)])
    assert sweeps.peak(rising_down) == (0, None)
    assert "below the range" in sweeps.peak_text(rising_down)
    rising_up = rows_of([0.1 * code for code in range(16)])
    assert sweeps.peak(rising_up) == (15, None)
    assert "above the range" in sweeps.peak_text(rising_up)


@pytest.mark.parametrize("name", ["trimcurve_missing.log", "trimcurve_garbled.log"])
def test_bad_curve_refused(name):
    with pytest.raises(RecordError):
        sweeps.read_curve(case(name))


def test_sweep_in_power_order():
    rows = sweeps.read_sweep(case("sweep_good.log"))
    assert [row["pin_dbm"] for row in rows] == [-20, -18, -16, -14, -12, -10]
    assert rows[3]["iout_ua"] == pytest.approx(2.0)
    # 2 uA at 1.0 V from 39.8 uW
    assert rows[3]["pce_pct"] == pytest.approx(5.024, rel=1e-3)
    assert sweeps.read_code(case("sweep_good.log")) == 2


@pytest.mark.parametrize("name, reader", [("sweep_twice.log", sweeps.read_sweep),
                                          ("sweep_no_code.log", sweeps.read_code)])
def test_bad_sweep_refused(name, reader):
    with pytest.raises(RecordError):
        reader(case(name))


def test_startup_finished():
    points, finish = sweeps.read_startup(case("startup_good.log"))
    assert finish == pytest.approx(1.1875)
    assert points[-1]["vout_v"] == pytest.approx(1.0)
    assert points[0]["time_s"] == pytest.approx(0.25e-6)


def test_startup_cut_short():
    points, finish = sweeps.read_startup(case("startup_short.log"))
    assert finish is None
    assert points[-1]["vout_v"] == pytest.approx(0.6)


def test_startup_out_of_order_refused():
    with pytest.raises(RecordError):
        sweeps.read_startup(case("startup_backwards.log"))


def test_missing_log_refused(tmp_path):
    with pytest.raises(RecordError):
        sweeps.log_text(tmp_path / "none.log")


def test_model_column(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,code,iout_ua\ntt,3,1.95\n")
    assert sweeps.read_model(path) == {("tt", 3): 1.95}
    path.write_text("corner,code,iout_ua\ntt,three,1.95\n")
    with pytest.raises(RecordError):
        sweeps.read_model(path)


def test_peak_beyond_either_end():
    # a parabola with its vertex 2.5 codes below code 0
    falling = [3.0 - 0.01 * (code + 2.5) ** 2 for code in range(16)]
    assert sweeps.beyond(falling) == pytest.approx(-2.5)
    assert "2.5 codes beyond code 0" in sweeps.peak_text(rows_of(falling))
    assert "2.5 codes beyond code 15" in sweeps.peak_text(rows_of(falling[::-1]))
    assert sweeps.beyond([1.0, 2.0, 3.0]) is None
