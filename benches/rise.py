"""Net current into VOUT on the way up: held runs below the trip at the highest code, trim pins on VOUT."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from held import LADDER, STAGES, BenchError, Corner, Tester, sign_known  # noqa: E402

# every trim pin tied to VOUT: each switch gate closes once the lock-out releases
CODE = 15
# 0.3 to 0.8 V, and on to 0.9 V past the lock-out's release, where the bank's gates close
SWEEP = [round(0.30 + 0.05 * step, 2) for step in range(13)]
ALLOWED = 10e-9

# Lowest points of the recorded sweep (make rise), each with its neighbours,
# which CI runs at every corner
LOWEST = {
    "tt": [0.80, 0.85, 0.90],
    "ss": [0.80, 0.85, 0.90],
    "ff": [0.80, 0.85, 0.90],
}

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="every point from 0.3 to 0.9 V")
    arguments = parser.parse_args()
    corner_name = os.environ["SIGNOFF_CORNER"]
    code = int(os.environ.get("RISE_CODE", CODE))
    if "RISE_POINTS" in os.environ:
        points = [float(point) for point in os.environ["RISE_POINTS"].split(",")]
    elif arguments.sweep:
        points = SWEEP
    elif corner_name in LOWEST:
        points = LOWEST[corner_name]
    else:
        raise BenchError("no lowest points recorded for corner %s" % corner_name)

    tester = Tester(Corner())
    state = {node: points[0] * k / STAGES for k, node in enumerate(LADDER, start=1)}
    previous = points[0]
    currents = []
    for vout in points:
        state = {node: value * vout / previous for node, value in state.items()
                 if node.startswith(("xdut.xrect.", "xdut.xbank.", "xdut.vplate"))}
        reading, state, _ = tester.held("vout%03d" % round(vout * 100), code, state, sign_known(ALLOWED),
                                        vout=vout, pg_low=True)
        previous = vout
        tester.report("VOUT %.2f V" % vout, reading)
        currents.append(reading.current)
        print("inet_ua = %.5g" % (reading.current * 1e6))
        print("pg_max_v = %.4g" % reading.pg[1])
    lowest = min(range(len(points)), key=lambda index: currents[index])
    print("# code %d" % code)
    print("# lowest net current %.4g uA at VOUT %.2f V" % (currents[lowest] * 1e6, points[lowest]))
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % (tester.cycles / 300))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, KeyError) as error:
        print("rise bench: %s" % error, file=sys.stderr)
        sys.exit(1)
