import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402

CASES = Path(__file__).parent / "cases"


def pulse(at):
    """VOUT at 0.9 V and a signal that is high except for a 0.3 us dip at the given time."""
    time = np.arange(0, 100e-6, 0.1e-6)
    vout = np.full_like(time, 0.9)
    signal = np.where((time >= at) & (time < at + 0.3e-6), 0.0, 0.9)
    return time, np.column_stack([vout, signal])


def test_thin_keeps_a_short_dip():
    time, values = pulse(51.05e-6)
    plain_time, plain = records.thin(time, values, 5e-6)
    assert plain[:, 1].min() == pytest.approx(0.9)
    kept_time, kept = records.thin(time, values, 5e-6, edges=[(1, 0)])
    assert kept[:, 1].min() == pytest.approx(0.0)
    assert len(kept_time) > len(plain_time)
    assert np.all(np.diff(kept_time) > 0)


def test_thin_edges_in_either_order():
    time, values = pulse(20.05e-6)
    dips = []
    for order in ([(1, 0)], [(1, 0), (1, 0)]):
        kept_time, kept = records.thin(time, values, 5e-6, edges=order)
        dips.append(kept_time[kept[:, 1] < 0.45])
    assert len(dips[0]) == len(dips[1]) == 3
    assert dips[0][0] == pytest.approx(20.1e-6)


def test_read_wave_pairs_columns(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0.5 0 1.5\n1e-6 0.6 1e-6 1.4\n")
    time, values = records.read_wave(wave, ["a", "b"])
    assert values[1].tolist() == [0.6, 1.4]
    assert time.tolist() == [0, 1e-6]
    with pytest.raises(ValueError):
        records.read_wave(wave, ["a", "b", "c"])


def test_garbled_wave_fails():
    with pytest.raises(ValueError):
        records.read_wave(CASES / "records_garbled.txt", ["a", "b"])


def test_figures_are_the_echoed_lines():
    assert records.figures(CASES / "records_run.log") == ["rise_trip_v = 0.948041", "cmp_falls = 2"]


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["records.py", "pgcurve", "--build", str(tmp_path)])
    assert records.main() == 1
    assert "no waveform" in capsys.readouterr().err
