"""The rerise bench's measurement, run by ngspice on stand-ins whose trips are known.

The stand-in's comparator output cmp jumps to VOUT where VOUT passes twice its copy's VREF, so a
copy whose VREF sits OFFSET above the set 0.475 V trips OFFSET * 2 late on both rises. Its READY
jumps to VOUT at VREL + 2 OFFSET. The samples are at most 50 ns apart on a 20 mV/us ramp, 1 mV of VOUT.
"""

from pathlib import Path

import pytest
from stubdeck import run_deck

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "rerise_stubs.spice"


def run(tmp_path, offsets=(0, 0, 0), vrel=0.8, cmp_net="cmp"):
    stubs = STUBS.read_text()
    assert ".param vrel = 0.8" in stubs and "bcmp cmp VSS" in stubs
    stubs = stubs.replace(".param vrel = 0.8", ".param vrel = %g" % vrel)
    stubs = stubs.replace("bcmp cmp VSS", "bcmp %s VSS" % cmp_net)

    def offset_sources(deck):
        for copy, offset in zip("abc", offsets):
            line = "rref_%s vref_in vref_%s 1k" % (copy, copy)
            assert line in deck
            deck = deck.replace(line, "vofs_%s vref_%s vref_in %g" % (copy, copy, offset))
        return deck

    return run_deck(tmp_path, "rerise.sp", stubs, edit=offset_sources)


@pytest.mark.parametrize("offsets, worst", [((0.005, -0.012, 0.008), -24), ((0.012, -0.005, -0.008), 24),
                                             ((-0.004, 0.003, 0.010), 20)])
def test_known_errors_and_the_largest_in_either_order(tmp_path, offsets, worst):
    figures, _, code = run(tmp_path, offsets)
    assert code == 0
    for copy, offset in zip("abc", offsets):
        for rise in "12":
            assert figures["trip_error_mv_%s%s" % (copy, rise)] == pytest.approx(2000 * offset, abs=1.5)
            assert figures["release_v_%s%s" % (copy, rise)] == pytest.approx(0.8 + 2 * offset, abs=0.0015)
    assert figures["trip_error_mv"] == pytest.approx(worst, abs=1.5)
    assert figures["release_second_max_v"] == pytest.approx(0.8 + 2 * max(offsets), abs=0.0015)


def test_a_copy_already_tripped_at_half_a_volt(tmp_path):
    # VREF at 0.175 V: cmp is up from 0.35 V, so every rise reads 0.5 V, 450 mV early
    figures, _, code = run(tmp_path, (-0.3, 0, 0), vrel=0.3)
    assert code == 0
    assert figures["trip_error_mv_a1"] == pytest.approx(-450, abs=0.5)
    assert figures["trip_error_mv_a2"] == pytest.approx(-450, abs=0.5)
    assert figures["release_v_b2"] == 0.5
    assert figures["trip_error_mv"] == pytest.approx(-450, abs=0.5)
    assert figures["release_second_max_v"] == 0.5


def test_a_copy_that_never_trips_ends_the_run(tmp_path):
    # VREF at 0.875 V puts the trip at 1.75 V, above the 1.2 V rail
    figures, text, code = run(tmp_path, (0, 0, 0.4))
    assert "copy c did not trip on rise 1" in text
    assert code != 0 and "trip_error_mv" not in figures


def test_a_missing_comparator_output_cannot_pass(tmp_path):
    figures, text, code = run(tmp_path, cmp_net="other")
    assert "xcmp.cmp" in text
    assert "trip_error_mv" not in figures


@pytest.mark.parametrize("vrel, latest", [(0.7, 0.7), (0.9, 0.9), (1.3, -1)])
def test_the_latest_release_and_none(tmp_path, vrel, latest):
    figures, _, code = run(tmp_path, vrel=vrel)
    assert code == 0
    assert figures["release_second_max_v"] == pytest.approx(latest, abs=0.0015)
