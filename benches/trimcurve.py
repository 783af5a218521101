"""Trim curve: the current delivered into VOUT held at 1.0 V at every code, -14 dBm, at one corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from held import CENTRE, FREQ, READING_CYCLES, VOUT, BenchError, Corner, Tester, within  # noqa: E402

CODES = 16

# remaining error allowed in a reading: the trim bench's rule for its chosen code, with a floor
# for the detuned codes, whose readings lie near zero
SHARE = 0.01
FLOOR = 2e-9
EXTENSION_CAP = 4

# The trim driver's gates carry eight switches on bit 3 and slew for hundreds of cycles at ss.
# Restored from the last code, a gate that must turn on starts at 0 V and the reading sees the
# old code, with no decay to flag it, so the driver starts from the operating point instead.
DRIVER = ("xdut.g0", "xdut.g1", "xdut.g2", "xdut.g3", "xdut.xdrv.")


def main():
    tester = Tester(Corner())
    tester.settle()
    readings = {}
    states = {CENTRE: tester.state}
    order = list(range(CENTRE, CODES)) + list(range(CENTRE - 1, -1, -1))
    for code in order:
        start = states[code + 1] if code < CENTRE else states.get(code - 1, states[CENTRE])
        start = {node: value for node, value in start.items() if not node.startswith(DRIVER)}
        reading, states[code], _ = tester.held("code%02d" % code, code, start,
                                               within(lambda current: max(SHARE * abs(current), FLOOR)),
                                               cap=EXTENSION_CAP)
        readings[code] = reading
        tester.report("code %2d" % code, reading)

    print("# curve: code, iout_ua, s11_db, error_na, pg_v, extensions")
    currents = []
    for code in range(CODES):
        reading = readings[code]
        wave = reading.wave
        s11 = measure.s11_db(wave["time"], wave["v_port"], wave["i_port"], FREQ, 100)
        currents.append(reading.current)
        print("curve %d %.5g %.4g %.4g %.4g %d" % (code, reading.current * 1e6, s11, reading.settling.error * 1e9,
                                                   reading.pg[0], reading.extensions))
        print("iout_ua = %.5g" % (reading.current * 1e6))
    best = max(range(CODES), key=currents.__getitem__)
    print("peak_code = %d" % best)
    print("peak_ua = %.5g" % (currents[best] * 1e6))
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % (tester.cycles / READING_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, KeyError) as error:
        print("trim curve bench: %s" % error, file=sys.stderr)
        sys.exit(1)
