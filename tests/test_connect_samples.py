"""The connect_samples bench's measurement, run by ngspice on stand-ins whose answers are known.

Every source rises at 20 mV/us through 50 kohm into the stand-in's 100 pF, so VOUT lags the
source by 0.1 V and passes the stand-in's 0.915 V switch point at 50.75 us in every copy; the
first sample after it, 0.5 us apart, is at 51 us. The limiter's stand-in clamps the macro copies
near 1.5 V, while the block copies fed from 2.1 V end near 2.1 V, so a PG that falls above 1.6 V
leaves only those unconnected.
"""

from pathlib import Path

import pytest
from stubdeck import run_deck

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "connect_samples_stubs.spice"
VALUES = dict(vpg=0.8, vclose=0.915, vtop=3, kpg=1, kdone=0, vgap=0.003)
COPIES = ("pl", "pm", "ph", "ml", "mm", "mh")


def param_line(values):
    return ".param " + " ".join("%s = %g" % item for item in values.items())


def run(tmp_path, drop_gate=False, **params):
    stubs = STUBS.read_text()
    assert param_line(VALUES) in stubs
    stubs = stubs.replace(param_line(VALUES), param_line({**VALUES, **params}))
    if drop_gate:
        stubs = stubs.replace("bdone done_n", "bdone other_n")
    figures, text, _ = run_deck(tmp_path, "connect_samples.sp", stubs)
    return figures, text


def test_all_connected_with_known_times_and_gap(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["copies_unconnected"] == 0
    for copy in COPIES:
        assert figures["close_us_" + copy] == pytest.approx(51.25, abs=0.25)
        assert figures["vload_gap_mv_" + copy] == pytest.approx(3, abs=0.01)
    assert figures["vout_end_v_pl"] == pytest.approx(1.05, abs=0.005)
    assert figures["vout_end_v_ph"] == pytest.approx(2.1, abs=0.005)
    assert figures["vout_end_v_mh"] == pytest.approx(1.51, abs=0.01)


def test_pg_falling_above_1v6_leaves_the_block_at_2v1_alone(tmp_path):
    figures, _ = run(tmp_path, vtop=1.6)
    assert figures["copies_unconnected"] == 1
    assert figures["pg_end_v_ph"] == 0
    assert figures["pg_end_v_mh"] == pytest.approx(figures["vout_end_v_mh"])


@pytest.mark.parametrize("kpg, missed", [(0.95, 0), (0.85, 6)])
def test_pg_must_end_above_0v9_vout(tmp_path, kpg, missed):
    figures, _ = run(tmp_path, kpg=kpg)
    assert figures["copies_unconnected"] == missed


@pytest.mark.parametrize("kdone, missed, close", [(0.25, 0, 51), (0.35, 6, -1)])
def test_gate_must_end_below_0v3_vout(tmp_path, kdone, missed, close):
    figures, _ = run(tmp_path, kdone=kdone)
    assert figures["copies_unconnected"] == missed
    assert figures["close_us_pl"] == pytest.approx(close, abs=0.5)


def test_a_switch_that_never_closes(tmp_path):
    figures, _ = run(tmp_path, vclose=5)
    assert figures["copies_unconnected"] == 6
    for copy in COPIES:
        assert figures["close_us_" + copy] == -1


def test_a_missing_switch_gate_cannot_pass(tmp_path):
    figures, text = run(tmp_path, drop_gate=True)
    assert "xpg.xcmp.done_n" in text and "Error" in text
    assert figures["copies_unconnected"] == 6
