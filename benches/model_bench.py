"""Model bench: the model from block runs at one corner, checked against the pump alone and the whole macro."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, trim  # noqa: E402
from model.harvester import Harvester, Match  # noqa: E402
from model.pump import FittedDiode, ModelError, shockley_fits, solve, tabulate  # noqa: E402
from model.diode import V_MAX, V_MIN  # noqa: E402
from held import (FREQ, LADDER, PIN_DBM, READING_CYCLES, WINDOW_CYCLES, EXTENSION_CAP,  # noqa: E402
                  NOISE_SHARE, BenchError, Corner, within)
from trim import CONFIRM_ERROR, Trimmer, match_params  # noqa: E402
from model_blocks import BlockError, Blocks  # noqa: E402

LOAD = 1e-6
AMPLITUDES = np.linspace(0.02, 1.2, 60)
LEVELS = np.linspace(0.0, 1.8, 181)

# held points: first pair this far either side of the model's VOUT, then
# further steps outward until they bracket 1 uA
BRACKET_HALF = 0.02
BRACKET_STEP = 0.03
BRACKET_CAP = 4

# start-up points beside the model, load off
STARTUP_POINTS = [0.1, 0.5, 0.85]

# pump alone: settled to this share of its current before it is compared
PUMP_SETTLED = 0.005

FIT_LEVELS = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5]

# source levels of the fitted diode that the pump term is also run with, for the record
FITTED_LEVELS = [round(-0.4 + 0.1 * k, 2) for k in range(25)]


def build(blocks, p_av):
    lmatch, qmatch = match_params()
    table = tabulate(blocks.diode, blocks.ladder, AMPLITUDES, LEVELS)
    return Harvester(table, blocks.pump_capacitance, blocks.bank, blocks.draw, blocks.thresholds,
                     blocks.cout, Match(lmatch, qmatch, FREQ), p_av)


def ladder_state(blocks, harvester, vout, code):
    """The model's DC node voltages at vout, as .ic values for the macro's ladder."""
    effective, _ = harvester.state(vout, code)
    amplitude, _, _ = harvester.operating_point(vout, effective)
    _, nodes, _ = solve(blocks.diode, blocks.ladder, amplitude, vout)
    return {name: float(nodes[k]) for k, name in enumerate(LADDER, start=1)}


# pump alone at RF

def pump_deck(state, vout, capacitance, cycles, out):
    period = 1 / FREQ
    ic = "\n".join(".ic v(%s)=%.10g" % (node, value) for node, value in state.items())
    names = list(state)
    measures = "\n".join("meas tran s%d avg v(%s) from=%.10g to=%.10g\necho \"state %d = $&s%d\""
                         % (k, node, (cycles - 1) * period, cycles * period, k, k)
                         for k, node in enumerate(names))
    return f""".param pin_dbm = {PIN_DBM}
.param pavail = {{1m * pwr(10, pin_dbm / 10)}}
.param vamp = {{sqrt(8 * 50 * pavail)}}
.include {ROOT}/benches/match.inc

* a bench capacitor stands for the bank's capacitance at the model's code, so
* the pump sees about the swing that it sees in the macro
cbank rf 0 {capacitance:.6g}
vhold hold 0 {vout}
rhold hold vout 1
xrect rf vout vplate 0 lentune_rect

.ic v(vout)={vout}
{ic}
.tran {period / 100:.10g} {cycles * period:.10g} 0 {period / 40:.10g}

.control
set num_threads=1
save i(vhold) v(rf) {" ".join("v(%s)" % node for node in names)}
run
{measures}
wrdata {out} v(rf) i(vhold)
.endc
"""


def pump_alone(corner, blocks, harvester, vout, code):
    """Settled DC current of the drawn pump at vout and the fundamental amplitude at its RF pin."""
    effective, _ = harvester.state(vout, code)
    capacitance = harvester.bank.at(effective, vout).imag / (2 * math.pi * FREQ)
    full = ladder_state(blocks, harvester, vout, code)
    state = {name.replace("xdut.xrect.", "xrect.").replace("xdut.vplate", "vplate"): value
             for name, value in full.items()}
    cycles = READING_CYCLES
    for extension in range(EXTENSION_CAP + 1):
        run = "pump_alone_%d" % extension
        log = corner.ngspice(run, pump_deck(state, vout, capacitance, cycles, run + ".txt"))
        corner.pump_cycles += cycles
        values = {int(k): float(v) for k, v in re.findall(r"^state (\d+) = (\S+)", log, re.M)}
        if sorted(values) != list(range(len(state))):
            raise BenchError("pump alone: %d of %d node voltages measured" % (len(values), len(state)))
        state = {node: values[k] for k, node in enumerate(state)}
        wave = measure.read_wrdata(corner.folder / (run + ".txt"), ["v_rf", "i_hold"])
        window = WINDOW_CYCLES * cycles // READING_CYCLES
        settling = measure.remaining_error(wave["time"], wave["i_hold"], FREQ, window, relative_floor=NOISE_SHARE)
        current = measure.mean_current(wave["time"], wave["i_hold"], FREQ, 2 * window)
        if abs(settling.error) <= PUMP_SETTLED * abs(current):
            amplitude = abs(measure.fundamental(wave["time"], wave["v_rf"], FREQ, 2 * window))
            print("# pump alone at %.4f V: %.5g uA, V_A %.2f mV, remaining error %.3g nA, %d extensions"
                  % (vout, current * 1e6, amplitude * 1e3, settling.error * 1e9, extension))
            return current, amplitude
        cycles *= 2
    raise BenchError("pump alone: remaining error %.3g nA after %d extensions" % (settling.error * 1e9, EXTENSION_CAP))


# held transistor points

def held_point(tester, blocks, harvester, vout, code, allowed):
    state = ladder_state(blocks, harvester, vout, code)
    # Between the release and the rising trip the comparator has two stable
    # states, and the run starts with VREF lifted so that it takes PG low, as
    # on the way up. Below the release the lock-out holds PG low and above the
    # trip only PG high is stable, so VREF is not lifted there, since the
    # lifted level decays through the comparator's reference filter for
    # thousands of cycles.
    pg_low = blocks.thresholds.release <= vout < blocks.rising_trip
    reading, end, _ = tester.held("vout%04d" % round(vout * 1000), code, state, within(allowed),
                                  vout=vout, pg_low=pg_low)
    ready = end.get("xdut.ready", math.nan)
    print("# held %.4f V: %.5g uA (model %.5g uA), remaining error %.3g nA, PG %.3g V, READY %.3g V, "
          "%d extensions" % (vout, reading.current * 1e6, harvester.net_current(vout, code) * 1e6,
                             reading.settling.error * 1e9, reading.pg[1], ready, reading.extensions))
    return reading


def bracket(tester, blocks, harvester, centre, code):
    """Held points around centre until two neighbours bracket the load; the transistors' VOUT into it."""
    rule = lambda current: CONFIRM_ERROR * abs(current)  # noqa: E731
    points = {}
    for vout in (centre - BRACKET_HALF, centre + BRACKET_HALF):
        points[round(vout, 4)] = held_point(tester, blocks, harvester, vout, code, rule).current
    for _ in range(BRACKET_CAP):
        levels = sorted(points)
        for low, high in zip(levels[:-1], levels[1:]):
            if points[low] >= LOAD >= points[high]:
                share = (points[low] - LOAD) / (points[low] - points[high])
                return low + share * (high - low), points
        if points[levels[0]] < LOAD:
            vout = levels[0] - BRACKET_STEP
        else:
            vout = levels[-1] + BRACKET_STEP
        points[round(vout, 4)] = held_point(tester, blocks, harvester, vout, code, rule).current
    raise BenchError("held points %s do not bracket %.3g uA after %d more"
                     % (", ".join("%.3f V" % v for v in sorted(points)), LOAD * 1e6, BRACKET_CAP))


def main():
    corner = Corner()
    corner.pump_cycles = 0
    p_av = 1e-3 * 10 ** (PIN_DBM / 10)

    blocks = Blocks(corner)
    harvester = build(blocks, p_av)
    code, currents = harvester.best_code()
    v_model = harvester.vout_into(LOAD, code)
    slope = harvester.slope(v_model, code)
    startup = harvester.startup(code)
    effective, pg_high = harvester.state(v_model, code)

    print("# Shockley fits over %.2f to %.2f V, cathode at V_SB (documented fit window)" % (V_MIN, V_MAX))
    for level, fit in shockley_fits(blocks.diode, FIT_LEVELS, V_MIN, V_MAX):
        print("#   V_SB %.2f V: I_S %.4g uA, n phi_t %.2f mV, rms %.2f %%"
              % (level, fit.i_s * 1e6, fit.n_phi_t * 1e3, 100 * fit.rms_error))
    print("# N %d, alpha of the RF-coupled nodes %.4f to %.4f, pump input %.1f fF at 1.0 V, Cout %.2f pF"
          % (blocks.ladder.stages, blocks.ladder.alpha().min(), blocks.ladder.alpha().max(),
             blocks.pump_capacitance(1.0) * 1e15, blocks.cout * 1e12))
    print("# release %.4f V, rising trip %.4f V, falling trip %.4f V"
          % (blocks.thresholds.release, blocks.rising_trip, blocks.thresholds.falling_trip))
    print("# model trim curve at 1.0 V (uA): %s" % " ".join("%.4g" % (value * 1e6) for value in currents))
    print("# model: code %d, VOUT into 1 uA %.4f V (bank at code %d, PG %s), slope %.4g uA/V"
          % (code, v_model, effective, "high" if pg_high else "low", slope * 1e6))
    print("model_code = %d" % code)
    print("model_vout_v = %.5g" % v_model)
    print("slope_ua_per_v = %.5g" % (slope * 1e6))
    print("startup_us = %.5g" % (startup * 1e6))
    sys.stdout.flush()

    # pump alone at the model's point
    pump_current, amplitude = pump_alone(corner, blocks, harvester, v_model, code)
    model_pump, _, _ = solve(blocks.diode, blocks.ladder, amplitude, v_model)
    print("pump_alone_ua = %.5g" % (pump_current * 1e6))
    print("pump_model_ua = %.5g" % (model_pump * 1e6))
    print("pump_error_pct = %.4g" % (100 * (model_pump - pump_current) / pump_current))
    fitted = FittedDiode(shockley_fits(blocks.diode, FITTED_LEVELS, V_MIN, V_MAX))
    fitted_pump, _, _ = solve(fitted, blocks.ladder, amplitude, v_model)
    print("# pump term with Shockley fits per source level in place of the measured diode: %.5g uA, %+.1f %%"
          % (fitted_pump * 1e6, 100 * (fitted_pump - pump_current) / pump_current))
    sys.stdout.flush()

    # the macro: trim from the model's code where the point lies above the release
    tester = Trimmer(corner)
    if v_model >= blocks.thresholds.release:
        tester.settle()
        result = trim.search(tester.read, start=code, confirm=tester.confirm)
        chosen = result.code
        print("trim_code = %d" % chosen)
        print("trim_readings = %d" % result.count)
    else:
        chosen = code
        print("# the model's point lies below the release, where the bank sits at code 0: no trim search")
    sys.stdout.flush()

    v_transistors, points = bracket(tester, blocks, harvester, v_model, chosen)
    print("transistor_vout_v = %.5g" % v_transistors)
    print("vout_error_pct = %.4g" % (100 * (v_model - v_transistors) / v_transistors))
    sys.stdout.flush()

    for vout in STARTUP_POINTS:
        reading = held_point(tester, blocks, harvester, vout, chosen, lambda current: CONFIRM_ERROR * abs(current))
        print("inet_model_ua = %.5g" % (harvester.net_current(vout, chosen) * 1e6))
        print("inet_held_ua = %.5g" % (reading.current * 1e6))
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % ((tester.cycles + corner.pump_cycles) / READING_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, ModelError, trim.TrimError, measure.MeasurementError, KeyError,
            ValueError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        sys.exit(1)
