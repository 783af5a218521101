"""The model's trim curve and start-up curve at one corner, from the model bench's block runs (make modelcurves)."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from held import PIN_DBM, BenchError, Corner  # noqa: E402
from model_bench import build  # noqa: E402
from model_blocks import BlockError, Blocks  # noqa: E402
from model.harvester import CODES, charge_time  # noqa: E402
from model.pump import ModelError  # noqa: E402

# start-up curve points, load off (V)
LEVELS = np.round(np.arange(0.05, 0.9001, 0.05), 3)


def main():
    corner = Corner()
    corner.pump_cycles = 0
    blocks = Blocks(corner)
    harvester = build(blocks, 1e-3 * 10 ** (PIN_DBM / 10))
    code, currents = harvester.best_code()

    # trim curve: VOUT held at 1.0 V, PG high, bank at each code
    print("model_code = %d" % code)
    for k in range(CODES):
        s11 = harvester.s11(1.0, k)
        print("trim %d %.5g %.4g" % (k, currents[k] * 1e6, 20 * math.log10(abs(s11))))

    # start-up: time to each level from 0 V at the model's code
    for level in LEVELS:
        time = charge_time(harvester.cout, lambda v: harvester.net_current(v, code), level, harvester.edges())
        print("startup %.3f %.5g %.5g" % (level, time * 1e6, harvester.net_current(level, code) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, ModelError, KeyError, ValueError) as error:
        print("model curves: %s" % error, file=sys.stderr)
        sys.exit(1)
