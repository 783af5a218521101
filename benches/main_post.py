"""Figures of the main bench from its waveform: delivered current, drift, efficiency, S11."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

FREQ = 900e6
VOUT = 1.0


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "main_wave.txt",
                               ["v_port", "i_port", "i_hold", "p_avail"])
    time = wave["time"]
    if time[-1] * FREQ < 299.9:
        raise measure.MeasurementError("record ends at cycle %.1f, short of 300" % (time[-1] * FREQ))

    # i(vhold) is positive when the macro pushes current into the held rail
    iout = measure.mean_current(time, wave["i_hold"], FREQ, 100)
    drift = measure.drift_pct(time, wave["i_hold"], FREQ)
    s11 = measure.s11_db(time, wave["v_port"], wave["i_port"], FREQ, 100)
    pce = 100 * iout * VOUT / wave["p_avail"][-1]

    print("iout_ua = %.5g" % (iout * 1e6))
    print("drift_pct = %.4g" % drift)
    print("pce_pct = %.4g" % pce)
    print("s11_db = %.4g" % s11)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print("main_post: %s" % error, file=sys.stderr)
        sys.exit(1)
