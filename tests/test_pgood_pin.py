"""The pgood bench's PG pin measurement, run by ngspice on a stand-in whose pin time is known.

The stand-in's comparator output follows VOUT above 0.95 V (0.90 V after 521 us) and its pin
follows that output from TPIN on. On the slow ramp VOUT, 5 mV behind its source through
50 kohm and 100 pF, passes 0.95 V at 148.3 us, so a pin released at 200 us reads 51.7 us late.
A pin never released prints pg_pin_rose = 0 and no pin figures, and the trips still stand.
"""

from pathlib import Path

import pytest
from stubdeck import run_deck

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "pgood_stubs.spice"


def run(tmp_path, tpin):
    stubs = STUBS.read_text()
    assert ".param tpin = 200u" in stubs
    return run_deck(tmp_path, "pgood.sp", stubs.replace(".param tpin = 200u", ".param tpin = %s" % tpin), keep_macro=True)


def test_pin_released_at_a_known_time(tmp_path):
    figures, _, code = run(tmp_path, "200u")
    assert code == 0
    assert figures["pg_pin_rose"] == 1
    assert figures["pg_pin_delay_us"] == pytest.approx(200 - 148.33, abs=0.2)
    assert figures["vout_at_pin_v"] > 0.95


@pytest.mark.parametrize("tpin", ["160u", "300u"])
def test_a_later_pin_reads_later(tmp_path, tpin):
    figures, _, _ = run(tmp_path, tpin)
    assert figures["pg_pin_delay_us"] == pytest.approx(float(tpin[:-1]) - 148.33, abs=0.2)


def test_a_pin_that_never_rises_leaves_the_trips(tmp_path):
    figures, text, code = run(tmp_path, "1")
    assert code == 0
    assert figures["pg_pin_rose"] == 0
    assert "pg_pin_delay_us" not in figures and "vload_at_pin_v" not in figures
    assert "the PG pin did not rise" in text
    for name in ("trip_error_mv", "trip_error_slow_mv", "fall_trip_v", "switch_drop_mv"):
        assert name in figures
