"""The connect_strong bench's measurement, run by ngspice on stand-ins whose times are known.

The held rails rise at 0.1 V/us, so a copy held at 1.4 V passes 0.92 V at 9.2 us and 1.02 V at
10.2 us, and the samples 0.5 us apart first see them at 9.5 and 10.5 us. The copies held at
1.7 and 2.0 V pass the stand-in's 1.6 V top, where its PG falls again, so they end unconnected.
The source-fed copies charge 100 pF from 20 or 100 uA at 0 V (falling to zero at 4 V) and
connect earlier than the held ones, so the latest connection is 10.5 us whichever edge comes last.
"""

from pathlib import Path

import pytest
from stubdeck import run_deck

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "connect_strong_stubs.spice"
DEFAULTS = ".param vpg = 0.92 vclose = 1.02 vtop = 1.6"


def run(tmp_path, vpg, vclose, vtop=1.6, drop_gate=False):
    stubs = STUBS.read_text()
    assert DEFAULTS in stubs
    stubs = stubs.replace(DEFAULTS, ".param vpg = %g vclose = %g vtop = %g" % (vpg, vclose, vtop))
    if drop_gate:
        stubs = stubs.replace("bdone done_n", "bdone other_n")
    figures, text, _ = run_deck(tmp_path, "connect_strong.sp", stubs)
    return figures, text


@pytest.mark.parametrize("vpg, vclose, pg_lr, close_lr", [(0.92, 1.02, 9.5, 10.5), (1.02, 0.92, 10.5, 9.5)])
def test_known_times_and_the_later_edge_in_either_order(tmp_path, vpg, vclose, pg_lr, close_lr):
    figures, _ = run(tmp_path, vpg, vclose)
    assert figures["pg_rise_us_lr"] == pg_lr and figures["close_us_lr"] == close_lr
    # 20 uA into 100 pF towards 4 V passes 0.92 V at 5.23 us and 1.02 V at 5.89 us, 100 uA at
    # 1.05 and 1.18 us; a step of the stand-in's PG may land one sample late
    assert figures["pg_rise_us_ar"] == pytest.approx(5.5 if vpg < vclose else 6.0, abs=0.5)
    assert figures["close_us_ar"] == pytest.approx(6.0 if vpg < vclose else 5.5, abs=0.5)
    assert figures["pg_rise_us_br"] == pytest.approx(1.5, abs=0.5)
    assert figures["copies_unconnected"] == 4
    for copy in ("mr", "mc", "hr", "hc"):
        assert figures["pg_end_v_" + copy] == 0
    assert figures["connect_latest_us"] == 10.5


def test_no_copy_connected(tmp_path):
    figures, _ = run(tmp_path, 0.92, 1.02, vtop=0.5)
    assert figures["copies_unconnected"] == 10
    assert figures["connect_latest_us"] == -1


def test_a_missing_switch_gate_cannot_pass(tmp_path):
    figures, text = run(tmp_path, 0.92, 1.02, drop_gate=True)
    assert "xpg.xcmp.done_n" in text and "Error" in text
    assert figures["copies_unconnected"] == 10
