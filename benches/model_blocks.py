"""Block runs for the model at one corner: diode, pump and bank at RF, draw, trips and Cout."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from model.harvester import CODES, Bank, Draw, Thresholds  # noqa: E402
from model.pump import Ladder, ModelError, NativeDiode  # noqa: E402

FREQ = 900e6
STAGES = 16
TAP = 10

# source levels of the diode sweeps, the lower terminal's voltage (V)
DIODE_LEVELS = [round(-0.4 + 0.2 * k, 2) for k in range(13)]
FORWARD_MAX = 0.6
REVERSE_MAX = 1.0
DIODE_STEP = 0.005

# VOUT levels of the pump's and the bank's AC runs (V)
PUMP_LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9]
BANK_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9]

# Draw staircase: each level is reached in RAMP and held for HOLD, and the
# current is the mean over the last READ of the hold. Up to 0.93 V PG stays
# low; the rail then passes the rising trip, and on the way down PG stays high
# down to 0.95 V, above every corner's falling trip.
DRAW_UP = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.93]
DRAW_TOP = [1.0, 1.2, 1.35, 1.45, 1.55, 1.65, 1.8]
DRAW_DOWN = [1.75, 1.6, 1.5, 1.4, 1.3, 1.15, 1.05, 0.95]
RAMP = 10e-6
HOLD = 40e-6
READ = 20e-6

# the slow ramp for the release and the trips: 1 mV/us up from 0.6 V to 1.05 V and down to 0.8 V
RAMP_START = 0.6
RAMP_TOP = 1.05
RAMP_END = 0.8
RAMP_RATE = 1e3  # V/s

DEVICE = re.compile(r"^\S+\s+(\S+\s+){4}sky130_fd_pr__nfet_03v3_nvt\s+(.*)$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def subcircuit(text, name):
    found = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(name), text, re.M | re.S | re.I)
    if not found:
        raise BlockError("the netlist has no subcircuit %s" % name)
    return found.group(0)


def diode_geometry(netlist_text):
    """W, L and junction areas of the pump's diodes, all alike, from the simulated netlist."""
    body = subcircuit(netlist_text, "lentune_rect")
    sizes = set()
    for found in DEVICE.finditer(body):
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", found.group(2))}
        sizes.add(tuple((key, values.get(key)) for key in ("w", "l", "ad", "as", "pd", "ps")))
    if len(sizes) != 1:
        raise BlockError("the pump's diodes are not all alike (%d sizes)" % len(sizes))
    geometry = dict(sizes.pop())
    if any(value is None for value in geometry.values()):
        raise BlockError("a diode lacks %s" % ", ".join(k for k, v in geometry.items() if v is None))
    count = len(DEVICE.findall(body))
    if count != STAGES:
        raise BlockError("the pump holds %d diodes, the model expects %d" % (count, STAGES))
    return " ".join("%s=%s" % item for item in geometry.items())


# native diode

def diode_deck(geometry):
    lines = [f"xf af af kf 0 sky130_fd_pr__nfet_03v3_nvt {geometry}",
             "vkf kf 0 dc 0", "vaf af kf dc 0",
             f"xr ar ar kr 0 sky130_fd_pr__nfet_03v3_nvt {geometry}",
             "var ar 0 dc 0", "vrk kr ar dc 0",
             ".control", "set num_threads=1"]
    for index, level in enumerate(DIODE_LEVELS):
        lines += [f"alter vkf dc={level}", f"dc vaf 0 {FORWARD_MAX} {DIODE_STEP}",
                  "let ifwd = -i(vaf)", f"wrdata diode_fwd_{index}.txt ifwd",
                  f"alter var dc={level}", f"dc vrk 0 {REVERSE_MAX} {DIODE_STEP}",
                  "let irev = i(vrk)", f"wrdata diode_rev_{index}.txt irev"]
    lines += [".endc"]
    return "\n".join(lines)


def read_diode(folder):
    """I(V, V_low) from the sweeps: forward with the cathode at the level, reverse with the anode there."""
    columns = []
    voltage = None
    for index in range(len(DIODE_LEVELS)):
        forward = measure.read_wrdata(Path(folder) / ("diode_fwd_%d.txt" % index), ["ifwd"], axis="v")
        reverse = measure.read_wrdata(Path(folder) / ("diode_rev_%d.txt" % index), ["irev"], axis="v")
        axis = np.concatenate((-reverse["v"][:0:-1], forward["v"]))
        current = np.concatenate((reverse["irev"][:0:-1], forward["ifwd"]))
        if voltage is None:
            voltage = axis
        elif len(axis) != len(voltage) or not np.allclose(axis, voltage, atol=1e-9):
            raise BlockError("diode sweep %d has a different voltage axis" % index)
        columns.append(current)
    expected = round(REVERSE_MAX / DIODE_STEP) + round(FORWARD_MAX / DIODE_STEP) + 1
    if len(voltage) != expected:
        raise BlockError("diode sweeps hold %d points, expected %d" % (len(voltage), expected))
    # the channel carries no current at 0 V, whatever a junction leaks there
    zero = int(np.argmin(np.abs(voltage)))
    table = np.column_stack(columns)
    table[zero] = 0.0
    try:
        return NativeDiode(voltage, DIODE_LEVELS, table)
    except ModelError as error:
        raise BlockError("diode sweeps: %s" % error) from error


# pump at RF, small signal

def ladder_node(k, prefix="xdut."):
    return "vplate" if k == TAP else "%sn%d" % (prefix, k)


def pump_deck():
    lines = [".param vo=1.0", "vrf rf 0 dc 0 ac 1", "vout vout 0 {vo}", "xdut rf vout vplate 0 lentune_rect"]
    # ideal ladder bias through 1 H chokes, open at 900 MHz
    for k in range(1, STAGES):
        lines += [f"vbias{k} bias{k} 0 {{vo * {k} / {STAGES}}}", f"lbias{k} bias{k} {ladder_node(k)} 1"]
    lines += [".control", "set num_threads=1"]
    for level in PUMP_LEVELS:
        lines += [f"alterparam vo = {level}", "reset", f"ac lin 1 {FREQ:.10g} {FREQ:.10g}",
                  "let yin = -i(vrf)", "let yr = real(yin)", "let yi = imag(yin)",
                  f"echo \"pump {level} input = $&yr $&yi\""]
        for k in range(1, STAGES):
            lines += [f"let h = v({ladder_node(k)}) / v(rf)", "let hr = real(h)", "let hi = imag(h)",
                      f"echo \"pump {level} node {k} = $&hr $&hi\""]
    lines += [".endc"]
    return "\n".join(lines)


def parse_pump(log):
    """Ladder transfers and the pump's input capacitance at each VOUT level."""
    inputs, nodes = {}, {}
    for found in re.finditer(r"^pump (%s) input = (%s) (%s)\s*$" % (NUMBER, NUMBER, NUMBER), log, re.M):
        inputs[float(found.group(1))] = complex(float(found.group(2)), float(found.group(3)))
    for found in re.finditer(r"^pump (%s) node (\d+) = (%s) (%s)\s*$" % (NUMBER, NUMBER, NUMBER), log, re.M):
        nodes[(float(found.group(1)), int(found.group(2)))] = complex(float(found.group(3)), float(found.group(4)))
    if sorted(inputs) != PUMP_LEVELS:
        raise BlockError("pump AC run gave the input at %d of %d levels" % (len(inputs), len(PUMP_LEVELS)))
    missing = [(level, k) for level in PUMP_LEVELS for k in range(1, STAGES) if (level, k) not in nodes]
    if missing:
        raise BlockError("pump AC run lacks %d node transfers, first at %.2f V node %d"
                         % (len(missing), *missing[0]))
    transfer = [[nodes[(level, k)] for k in range(1, STAGES)] for level in PUMP_LEVELS]
    capacitance = np.array([inputs[level].imag / (2 * math.pi * FREQ) for level in PUMP_LEVELS])
    if np.any(capacitance <= 0):
        raise BlockError("pump input is not capacitive")
    try:
        ladder = Ladder(PUMP_LEVELS, transfer)
    except ModelError as error:
        raise BlockError("pump AC run: %s" % error) from error
    return ladder, capacitance


# trim bank at RF, small signal

def bank_deck():
    lines = [".param vo=1.0 b3=0 b2=0 b1=0 b0=0", "vrf rf 0 dc 0 ac 1", "vout vout 0 {vo}",
             "vplate vplate 0 {0.625 * vo}",
             "vg3 g3 0 {b3 * vo}", "vg2 g2 0 {b2 * vo}", "vg1 g1 0 {b1 * vo}", "vg0 g0 0 {b0 * vo}",
             "xbank rf vout vplate g3 g2 g1 g0 0 lentune_bank", ".control", "set num_threads=1"]
    for level in BANK_LEVELS:
        lines += [f"alterparam vo = {level}"]
        for code in range(CODES):
            lines += ["alterparam b%d = %d" % (bit, (code >> bit) & 1) for bit in range(4)]
            lines += ["reset", f"ac lin 1 {FREQ:.10g} {FREQ:.10g}",
                      "let y = -i(vrf)", "let yr = real(y)", "let yi = imag(y)",
                      f"echo \"bank {level} code {code} = $&yr $&yi\""]
    lines += [".endc"]
    return "\n".join(lines)


def parse_bank(log):
    values = {}
    for found in re.finditer(r"^bank (%s) code (\d+) = (%s) (%s)\s*$" % (NUMBER, NUMBER, NUMBER), log, re.M):
        values[(float(found.group(1)), int(found.group(2)))] = complex(float(found.group(3)), float(found.group(4)))
    missing = [(level, code) for level in BANK_LEVELS for code in range(CODES) if (level, code) not in values]
    if missing:
        raise BlockError("bank AC run lacks %d of %d points, first at %.2f V code %d"
                         % (len(missing), len(BANK_LEVELS) * CODES, *missing[0]))
    try:
        return Bank(BANK_LEVELS, [[values[(level, code)] for code in range(CODES)] for level in BANK_LEVELS])
    except ModelError as error:
        raise BlockError("bank AC run: %s" % error) from error


# draw, release and trips

def staircase():
    """(time, level) corners of the draw staircase and the windows read at each level."""
    points, reads = [(0.0, 0.0)], []
    time = 0.0
    for stage, levels in (("up", DRAW_UP), ("top", DRAW_TOP), ("down", DRAW_DOWN)):
        for level in levels:
            time += RAMP
            points.append((time, level))
            time += HOLD
            points.append((time, level))
            reads.append((stage, level, time - READ, time))
    return points, reads


def draw_deck(code=7):
    # The state is the comparator's own output, cmp, which sets the draw. The PG pin waits
    # for the load switch, which closes up to a few hundred microseconds later at ss.
    points, reads = staircase()
    stair = " ".join("%.6g %.6g" % point for point in points)
    rise = (RAMP_START / RAMP_RATE, RAMP_START)
    top = (rise[0] + (RAMP_TOP - RAMP_START) / RAMP_RATE, RAMP_TOP)
    end = (top[0] + (RAMP_TOP - RAMP_END) / RAMP_RATE, RAMP_END)
    ramp = "0 0 %.6g %.6g %.6g %.6g %.6g %.6g" % (*rise, *top, *end)
    stop = max(points[-1][0], end[0])
    straps = "\n".join("rt%d_%s t%d_%s %s 1k" % (bit, copy, bit, copy, ("vout_" + copy) if (code >> bit) & 1 else "0")
                       for copy in ("a", "b") for bit in range(4))
    lines = [f".include {ROOT}/spice/lentune.spice",
             f"vstair src_a 0 pwl({stair})", "ra src_a vout_a 10",
             "xlim_a vout_a 0 lentune_limiter",
             "xpg_a vout_a vref_a pg_a vload_a 0 ready_a lentune_power_good",
             "xdrv_a vout_a ready_a t3_a t2_a t1_a t0_a g3_a g2_a g1_a g0_a 0 lentune_trimdrv",
             "vref_a vref_a_in 0 0.475", "rref_a vref_a_in vref_a 10k",
             f"vramp src_b 0 pwl({ramp})", "rb src_b vout_b 1k",
             "xlim_b vout_b 0 lentune_limiter",
             "xpg_b vout_b vref_b pg_b vload_b 0 ready_b lentune_power_good",
             "xdrv_b vout_b ready_b t3_b t2_b t1_b t0_b g3_b g2_b g1_b g0_b 0 lentune_trimdrv",
             "vref_b vref_b_in 0 0.475", "rref_b vref_b_in vref_b 10k",
             straps,
             ".control", "set num_threads=1",
             "save i(vstair) v(vout_a) v(xpg_a.xcmp.cmp) v(ready_a) v(vout_b) v(xpg_b.xcmp.cmp) v(ready_b)",
             f"tran 100n {stop + 1e-6:.6g}",
             "let idraw = -i(vstair)"]
    for index, (stage, level, start, finish) in enumerate(reads):
        lines += [f"let d{index} = -1", f"let p{index} = -1", f"let v{index} = -1",
                  f"meas tran d{index} avg idraw from={start:.6g} to={finish:.6g}",
                  f"meas tran v{index} avg v(vout_a) from={start:.6g} to={finish:.6g}",
                  f"meas tran p{index} find v(xpg_a.xcmp.cmp) at={finish:.6g}",
                  f"echo \"draw {stage} {level} = $&d{index} $&p{index} $&v{index}\""]
    lines += ["let rel = v(ready_b) - v(vout_b) / 2", "let pgb = v(xpg_b.xcmp.cmp) - v(vout_b) / 2",
              "let t_rel = -1", "let t_rise = -1", "let t_fall = -1",
              f"meas tran t_rel when rel=0 rise=1 td={rise[0] * 0.9:.6g}",
              f"meas tran t_rise when pgb=0 rise=1 td={rise[0]:.6g}",
              f"meas tran t_fall when pgb=0 fall=1 td={top[0]:.6g}",
              "echo \"edges = $&t_rel $&t_rise $&t_fall\"",
              ".endc"]
    return "\n".join(lines)


def ramp_level(time):
    rise_end = RAMP_START / RAMP_RATE
    top_time = rise_end + (RAMP_TOP - RAMP_START) / RAMP_RATE
    if time <= top_time:
        return RAMP_START + (time - rise_end) * RAMP_RATE
    return RAMP_TOP - (time - top_time) * RAMP_RATE


def parse_draw(log):
    """Draw by PG state, and the release and trips from the slow ramp."""
    found = {}
    for match in re.finditer(r"^draw (up|top|down) (%s) = (\S+) (\S+) (\S+)\s*$" % NUMBER, log, re.M):
        try:
            found[(match.group(1), float(match.group(2)))] = tuple(float(match.group(k)) for k in (3, 4, 5))
        except ValueError as error:
            raise BlockError("draw run: unreadable line %r" % match.group(0)) from error
    _, reads = staircase()
    missing = [(stage, level) for stage, level, _, _ in reads if (stage, level) not in found]
    if missing:
        raise BlockError("draw run lacks %d of %d levels, first %s %.2f V" % (len(missing), len(reads), *missing[0]))
    low, high = [], []
    for stage, level, _, _ in reads:
        current, pg, held = found[(stage, level)]
        if not (math.isfinite(current) and current > 0):
            raise BlockError("draw at %.2f V (%s) is %r" % (level, stage, current))
        if not abs(held - level) < 0.01:
            raise BlockError("the rail sat at %.4g V for the %.2f V level" % (held, level))
        if stage == "up":
            if pg > 0.2:
                raise BlockError("cmp is %.3g V at %.2f V on the way up, expected low" % (pg, level))
            low.append((held, current))
        else:
            if pg < 0.9 * level:
                raise BlockError("cmp is %.3g V at %.2f V after the trip, expected high" % (pg, level))
            high.append((held, current))
    edges = re.search(r"^edges = (\S+) (\S+) (\S+)\s*$", log, re.M)
    if not edges:
        raise BlockError("draw run: the release and trips were not measured")
    try:
        times = [float(value) for value in edges.groups()]
    except ValueError as error:
        raise BlockError("draw run: unreadable edges %r" % edges.group(0)) from error
    if any(not math.isfinite(time) or time <= 0 for time in times):
        raise BlockError("draw run: a release or trip was not found (%s)" % edges.group(0))
    release, rising, falling = (ramp_level(time) for time in times)
    if not RAMP_START < release < RAMP_TOP or not falling < rising:
        raise BlockError("draw run: release %.3f V, trips %.3f and %.3f V out of order" % (release, rising, falling))
    high.sort()
    return Draw(low, high), Thresholds(release=release, falling_trip=falling), rising


# Cout

def cout_deck():
    return "\n".join(["vout vout 0 dc 1.0 ac 1", "xcout vout 0 lentune_cout", ".control", "set num_threads=1",
                      "ac lin 1 1meg 1meg", "let c = imag(-i(vout)) / (2 * pi * 1e6)", "echo \"cout = $&c\"",
                      ".endc"])


def parse_cout(log):
    found = re.search(r"^cout = (\S+)\s*$", log, re.M)
    if not found:
        raise BlockError("Cout AC run printed no capacitance")
    try:
        value = float(found.group(1))
    except ValueError as error:
        raise BlockError("Cout AC run: unreadable %r" % found.group(1)) from error
    if not (math.isfinite(value) and value > 0):
        raise BlockError("Cout AC run gave %r F" % value)
    return value


class Blocks:
    """The block runs of one corner and what the model takes from them."""

    def __init__(self, corner):
        self.corner = corner
        text = Path(corner.netlist).read_text()
        geometry = diode_geometry(text)

        self.corner.ngspice("model_diode", diode_deck(geometry))
        self.diode = read_diode(corner.folder)
        self.ladder, self.pump_capacitance_levels = parse_pump(corner.ngspice("model_pump_ac", pump_deck()))
        self.bank = parse_bank(corner.ngspice("model_bank_ac", bank_deck()))
        self.draw, self.thresholds, self.rising_trip = parse_draw(corner.ngspice("model_draw", draw_deck()))
        self.cout = parse_cout(corner.ngspice("model_cout", cout_deck()))

    def pump_capacitance(self, vout):
        return float(np.interp(vout, PUMP_LEVELS, self.pump_capacitance_levels))
