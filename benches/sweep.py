"""Delivered current and conversion efficiency against input power, VOUT held at 1.0 V, at one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from held import FREQ, PIN_DBM, READING_CYCLES, VOUT, BenchError, Corner, Tester, within  # noqa: E402
import held  # noqa: E402

# the code that the trim bench picks at -14 dBm at each corner
TRIM_CODES = {"tt": 1, "ss": 0, "ff": 8}

# up from -14 dBm, then down from it again
POWERS = [-14, -12, -10, -8, -6, -4, -16, -18, -20]

SHARE = 0.01
FLOOR = 2e-9

# A weak drive leaves the ladder's slow mode slower still, so a reading may double a few more
# times than in the trim bench
EXTENSION_CAP = 6


def available_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def main():
    corner_name = os.environ["SIGNOFF_CORNER"]
    code = int(os.environ.get("SWEEP_CODE", TRIM_CODES[corner_name]))
    tester = Tester(Corner())
    state = held.ladder_start()
    states = {}
    readings = {}
    first = True
    for dbm in POWERS:
        if dbm < PIN_DBM and PIN_DBM in states:
            start = states[min(level for level in states if level > dbm)]
        else:
            start = state
        cycles = 3 * READING_CYCLES if first else READING_CYCLES
        reading, state, _ = tester.held("pin%+03d" % dbm, code, start,
                                        within(lambda current: max(SHARE * abs(current), FLOOR)),
                                        cycles=cycles, cap=EXTENSION_CAP, pin_dbm=dbm)
        first = False
        states[dbm] = state
        readings[dbm] = reading
        tester.report("%+d dBm" % dbm, reading)

    print("# code %d" % code)
    print("# sweep: pin_dbm, iout_ua, pce_pct, s11_db, error_na, pg_v, extensions")
    for dbm in sorted(readings):
        reading = readings[dbm]
        wave = reading.wave
        s11 = measure.s11_db(wave["time"], wave["v_port"], wave["i_port"], FREQ, 100)
        pce = 100 * reading.current * VOUT / available_w(dbm)
        print("sweep %d %.5g %.4g %.4g %.4g %.4g %d" % (dbm, reading.current * 1e6, pce, s11,
                                                      reading.settling.error * 1e9, reading.pg[0],
                                                      reading.extensions))
        print("iout_ua = %.5g" % (reading.current * 1e6))
        print("pce_pct = %.4g" % pce)
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % (tester.cycles / READING_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, KeyError) as error:
        print("sweep bench: %s" % error, file=sys.stderr)
        sys.exit(1)
