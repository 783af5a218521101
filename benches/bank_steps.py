"""Step nonlinearity of the trim bank from the bank_steps deck's log."""

import math
import os
import re
import sys
from pathlib import Path

CODES = 16
CENTRE = 7

# pump input capacitance at -14 dBm, trim bench at tt on the schematic
PUMP_FF = 91.8

LINE = re.compile(r"^bank code (\S+) bits (\S+) (\S+) (\S+) (\S+): (\S+) fF", re.M)


class MeasurementError(Exception):
    pass


def read_log(text):
    """Capacitance in fF of codes 0 to 15, in code order."""
    caps = {}
    for found in LINE.finditer(text):
        try:
            code = int(found.group(1))
            bits = [round(float(bit)) for bit in found.group(2, 3, 4, 5)]
            value = float(found.group(6))
        except ValueError:
            raise MeasurementError("garbled line %r" % found.group(0))
        if code not in range(CODES) or code in caps:
            raise MeasurementError("code %d out of range or repeated" % code)
        if bits != [(code >> bit) & 1 for bit in (3, 2, 1, 0)]:
            raise MeasurementError("code %d was run with bits %s" % (code, bits))
        if not math.isfinite(value):
            raise MeasurementError("code %d: capacitance %r" % (code, value))
        caps[code] = value
    missing = [code for code in range(CODES) if code not in caps]
    if missing:
        raise MeasurementError("no capacitance for codes %s" % missing)
    return [caps[code] for code in range(CODES)]


def nonlinearity(caps):
    """Mean step, and the largest |step / mean step - 1| with the code where that step starts."""
    if len(caps) < 2:
        raise MeasurementError("%d codes give no step" % len(caps))
    mean = (caps[-1] - caps[0]) / (len(caps) - 1)
    if not mean > 0:
        raise MeasurementError("capacitance does not rise from the first code to the last")
    errors = [abs((high - low) / mean - 1) for low, high in zip(caps, caps[1:])]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return mean, errors[worst], worst


def main():
    caps = read_log((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    lsb, worst, code = nonlinearity(caps)
    for value in caps:
        print("cap_ff = %.5g" % value)
    print("lsb_ff = %.4g" % lsb)
    print("# worst step from code %d to %d" % (code, code + 1))
    print("dnl_lsb = %.3g" % worst)
    print("lsb_share_pct = %.4g" % (100 * lsb / (caps[CENTRE] + PUMP_FF)))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print("bank_steps: %s" % error, file=sys.stderr)
        sys.exit(1)
