"""The limiter's clamp: settled VOUT with the load off against input power, at one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from held import LADDER, READING_CYCLES, STAGES, BenchError, Corner, Tester  # noqa: E402
from sweep import TRIM_CODES  # noqa: E402

POWERS = [-10, -8, -6, -4, -2, 0, 2]

# With the load off, VOUT settles where the current that the macro delivers into it is zero.
# That level is found from held readings by a bracketing search, since VOUT's own time
# constant on 100 pF is tens of microseconds below the clamp.
FIRST_GUESS = 1.3
FIRST_STEP = 0.05
BRACKET = 0.01
ALLOWED = 2e-9
READINGS_CAP = 14
EXTENSION_CAP = 4


def known_sign(reading):
    error = reading.settling.error
    return abs(error) <= ALLOWED or abs(error) < 0.25 * abs(reading.current)


def zero_crossing(low, high):
    """VOUT where the current crosses zero between two (VOUT, current) points of opposite sign."""
    (v1, i1), (v2, i2) = low, high
    if not i1 * i2 <= 0 or v1 == v2:
        raise BenchError("%.4g V (%.3g A) and %.4g V (%.3g A) do not bracket zero" % (v1, i1, v2, i2))
    if i1 == i2:
        return (v1 + v2) / 2
    return v1 + i1 * (v2 - v1) / (i1 - i2)


class Clamp:
    def __init__(self, tester, code):
        self.tester = tester
        self.code = code
        self.state = {node: FIRST_GUESS * k / STAGES for k, node in enumerate(LADDER, start=1)}
        self.vout = FIRST_GUESS

    def current(self, dbm, vout, label):
        state = {node: value * vout / self.vout for node, value in self.state.items()
                 if node.startswith(("xdut.xrect.", "xdut.xbank.", "xdut.vplate"))}
        reading, self.state, _ = self.tester.held(label, self.code, state, known_sign, vout=vout,
                                                  pin_dbm=dbm, cap=EXTENSION_CAP)
        self.vout = vout
        self.tester.report("%+d dBm at %.4f V" % (dbm, vout), reading)
        return reading.current

    def settled_vout(self, dbm, guess):
        """Steps out from guess until the current changes sign, then halves the bracket.

        Returns VOUT interpolated inside the last bracket, and the bracket's width. Halving
        rather than interpolating, because the current falls off a cliff at the limiter's knee.
        """
        points = [(guess, self.current(dbm, guess, "pin%+03d_1" % dbm))]
        step = FIRST_STEP
        while points[-1][1] * points[0][1] > 0:
            if len(points) >= READINGS_CAP:
                raise BenchError("%+d dBm: no zero crossing within %d readings" % (dbm, len(points)))
            vout = points[-1][0] + (step if points[-1][1] > 0 else -step)
            step *= 2
            points.append((vout, self.current(dbm, vout, "pin%+03d_%d" % (dbm, len(points) + 1))))
        # the macro delivers less at a higher VOUT, so low holds the positive end
        low, high = sorted(points[-2:])
        while high[0] - low[0] > BRACKET:
            if len(points) >= READINGS_CAP:
                raise BenchError("%+d dBm: bracket still %.1f mV after %d readings"
                                 % (dbm, 1e3 * (high[0] - low[0]), len(points)))
            vout = (low[0] + high[0]) / 2
            current = self.current(dbm, vout, "pin%+03d_%d" % (dbm, len(points) + 1))
            points.append((vout, current))
            if current == 0:
                return vout, 0.0
            if current > 0:
                low = (vout, current)
            else:
                high = (vout, current)
        return zero_crossing(low, high), high[0] - low[0]


def main():
    corner_name = os.environ["SIGNOFF_CORNER"]
    code = int(os.environ.get("CLAMP_CODE", TRIM_CODES[corner_name]))
    tester = Tester(Corner())
    clamp = Clamp(tester, code)
    results = []
    guess = FIRST_GUESS
    for dbm in POWERS:
        vout, width = clamp.settled_vout(dbm, guess)
        results.append((dbm, vout, width))
        guess = vout
        print("# %+d dBm: VOUT %.4f V (bracket %.1f mV)" % (dbm, vout, 1e3 * width))

    print("# code %d" % code)
    print("# clamp: pin_dbm, vout_v, bracket_mv")
    for dbm, vout, width in results:
        print("clamp %d %.4f %.2f" % (dbm, vout, 1e3 * width))
        print("vout_v = %.4f" % vout)
    print("vout_max_v = %.4f" % max(vout for _, vout, _ in results))
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % (tester.cycles / READING_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, KeyError) as error:
        print("clamp bench: %s" % error, file=sys.stderr)
        sys.exit(1)
