"""Held runs of the whole macro: VOUT held, -14 dBm at the port, readings settled by their remaining error."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, netlist  # noqa: E402

FREQ = 900e6
VOUT = 1.0
PIN_DBM = -14.0
STAGES = 16
CENTRE = 7

SETTLE_CYCLES = 900
READING_CYCLES = 300
WINDOW_CYCLES = 50

# A restart loses the match network's state, and the pump takes a few hundred
# cycles to recover from the ring-up. Saving the average node voltages does
# not carry that over, so a reading that has not settled is run again, twice as
# long and without a break, from the end state of the last try.
EXTENSION_CAP = 3

# Window means of a settled record wander in ngspice by amounts that grow
# with the reading, so steps under this share of it are taken as noise.
NOISE_SHARE = 5e-4

# the bank's off plates are biased from ladder node 10
TAP = 10
LADDER = ["xdut.xrect.n%d" % k if k != TAP else "xdut.vplate" for k in range(1, STAGES)]

# macro outputs restored with the inner nodes
OUTPUTS = ["pg", "vload"]

# Between the trips the comparator has two stable states, and the operating
# point may pick PG high. A PG-low run therefore starts with VREF this much
# higher, where PG low is the only state, and brings it down over 30 ns, as
# VOUT would have come up from below (V).
VREF_LIFT = 0.1


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.runs = 0

    def ngspice(self, name, body, netlist=None):
        deck = self.folder / (name + ".sp")
        deck.write_text("* lentune held run: %s\n.include %s\n.include %s\n%s\n.end\n"
                        % (name, self.header, netlist or self.netlist, body))
        self.runs += 1
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / (name + ".log")).write_text(log)
        if done.returncode != 0 or re.search(r"^\s*error|fatal|aborted", log, re.I | re.M):
            raise BenchError("ngspice failed on %s, see %s.log" % (name, name))
        return log


def straps(code):
    lines = []
    for bit in range(4):
        rail = "vout" if (code >> bit) & 1 else "0"
        lines.append("rt%d t%d %s 1k" % (bit, bit, rail))
    return "\n".join(lines)


def tester(code, vout=VOUT, vref=0.475, from_above=False, pin_dbm=PIN_DBM):
    """The tester around the macro: -14 dBm through the match, VOUT held, VREF, trim straps."""
    reference = f"pwl(0 {vref + VREF_LIFT:.6g} 20n {vref + VREF_LIFT:.6g} 50n {vref:.6g})" if from_above else f"{vref}"
    return f""".param pin_dbm = {pin_dbm}
.param pavail = {{1m * pwr(10, pin_dbm / 10)}}
.param vamp = {{sqrt(8 * 50 * pavail)}}
.include {ROOT}/benches/match.inc

vhold hold 0 {vout}
rhold hold vout 1
vref_src vref_in 0 {reference}
rref vref_in vref 10k
{straps(code)}"""


def macro_deck(code, state, nodes, cycles, out, vout=VOUT, vref=0.475, kept=None, pg_low=False, pin_dbm=PIN_DBM):
    """A held run from the node voltages in state; it reports every node of nodes over its last cycle."""
    period = 1 / FREQ
    ic = "\n".join(".ic v(%s)=%.10g" % (node, value) for node, value in state.items())
    if not pg_low and "vload" not in state:
        # the load connected, as it is once settled above the trip; an operating point that
        # ngspice reaches only through its transient fallback can otherwise leave VLOAD
        # precharging, which a held run of a few microseconds reads as load current
        ic += "\n.ic v(vload)=%.10g" % vout
    saves = " ".join("v(%s)" % node for node in nodes)
    state_meas = "\n".join("meas tran s%d avg v(%s) from=%.10g to=%.10g\necho \"state %d = $&s%d\""
                           % (k, node, (cycles - 1) * period, cycles * period, k, k)
                           for k, node in enumerate(nodes))
    return f""".include {ROOT}/spice/lentune.spice
{tester(code, vout, vref, from_above=pg_low, pin_dbm=pin_dbm)}
xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

.ic v(vout)={vout}
{ic}
.tran {period / 100:.10g} {cycles * period:.10g} {(cycles - (kept or cycles)) * period:.10g} {period / 40:.10g}

.control
set num_threads=1
save i(vhold) i(vport) v(port) {saves}
run
{state_meas}
meas tran pg_min min v(pg) from={(cycles - 100) * period:.10g} to={cycles * period:.10g}
meas tran pg_max max v(pg) from={(cycles - 100) * period:.10g} to={cycles * period:.10g}
echo "pg = $&pg_min $&pg_max"
wrdata {out} v(port) i(vport) i(vhold)
.endc
"""


def ladder_start():
    return {node: VOUT * k / STAGES for k, node in enumerate(LADDER, start=1)}


def parse_state(log, nodes):
    values = {}
    for found in re.finditer(r"^state (\d+) = (\S+)", log, re.M):
        values[int(found.group(1))] = float(found.group(2))
    if sorted(values) != list(range(len(nodes))):
        raise BenchError("%d of %d node voltages were measured" % (len(values), len(nodes)))
    pg = re.search(r"^pg = (\S+) (\S+)", log, re.M)
    if not pg:
        raise BenchError("PG was not measured")
    return {node: values[k] for k, node in enumerate(nodes)}, (float(pg.group(1)), float(pg.group(2)))


class Reading:
    """A held reading: the mean of the last two of its six windows, which grow with the run."""

    def __init__(self, wave, pg, extensions, window=WINDOW_CYCLES):
        self.wave = wave
        self.window = window
        self.settling = measure.remaining_error(wave["time"], wave["i_hold"], FREQ, window,
                                                relative_floor=NOISE_SHARE)
        self.pg = pg
        self.extensions = extensions
        self.current = measure.mean_current(wave["time"], wave["i_hold"], FREQ, 2 * window)

    @property
    def error_pct(self):
        return 100 * self.settling.error / abs(self.current)


def within(allowed):
    """Settled when the remaining error is under allowed(current)."""
    return lambda reading: abs(reading.settling.error) <= allowed(reading.current)


# A row that asks only for the sign of a current of a microamp or more takes
# a reading once its remaining error is under the allowed error or under
# SIGN_SHARE of the reading. Below and near the release the lock-out's
# picoampere nodes drift for far longer than a held run, so such a reading can
# show no decay at all; its error is then bounded by the last window step
# carried on for SIGN_HORIZON cycles.
SIGN_SHARE = 0.25
SIGN_HORIZON = 2000


def sign_known(allowed):
    def settled(reading):
        error = reading.settling.error
        if math.isinf(error):
            means = reading.settling.means
            error = abs(means[-1] - means[-2]) * SIGN_HORIZON / reading.window
        return abs(error) <= max(allowed, SIGN_SHARE * abs(reading.current))
    return settled


class Tester:
    """Readings of the current into VOUT, each from a given start state.

    A reading is run again, longer, from its own end state until its remaining
    error is small enough.
    """

    def __init__(self, corner):
        self.corner = corner
        text = Path(corner.netlist).read_text() + (ROOT / "spice" / "lentune.spice").read_text()
        inner, skipped = netlist.internal_nodes(text, "lentune", "xdut")
        missing = set(LADDER) - set(inner)
        if missing:
            raise BenchError("the netlist has no ladder node %s" % ", ".join(sorted(missing)))
        if skipped:
            print("# not restored between runs (names ngspice cannot take): %s" % " ".join(skipped))
        self.nodes = inner + OUTPUTS
        self.state = ladder_start()
        self.states = {}
        self.readings = {}
        self.extensions = []
        self.lengths = {}
        self.cycles = 0

    def settle(self):
        """Long run from the ideal ladder; returns the main bench's reading (cycles 200 to 300)."""
        log = self.corner.ngspice("settle", macro_deck(CENTRE, self.state, self.nodes, SETTLE_CYCLES,
                                                       "settle.txt"))
        self.state, _ = parse_state(log, self.nodes)
        self.cycles += SETTLE_CYCLES
        wave = measure.read_wrdata(self.corner.folder / "settle.txt", ["v_port", "i_port", "i_hold"])
        window = wave["time"] <= 300 / FREQ * (1 + 1e-9)
        return measure.mean_current(wave["time"][window], wave["i_hold"][window], FREQ, 100)

    def held(self, name, code, state, settled, cycles=READING_CYCLES, cap=EXTENSION_CAP, **levels):
        """Runs from state until settled(reading) holds, doubling its length at most cap times.

        Returns the reading, its end state and its length in cycles.
        """
        for extension in range(cap + 1):
            run = "%s_%d" % (name, extension)
            deck = macro_deck(code, state, self.nodes, cycles, run + ".txt", **levels)
            log = self.corner.ngspice(run, deck)
            self.cycles += cycles
            state, pg = parse_state(log, self.nodes)
            wave = measure.read_wrdata(self.corner.folder / (run + ".txt"), ["v_port", "i_port", "i_hold"])
            reading = Reading(wave, pg, extension, window=WINDOW_CYCLES * cycles // READING_CYCLES)
            if settled(reading):
                self.extensions.append(extension)
                return reading, state, cycles
            cycles *= 2
        raise BenchError("%s: remaining error %.3g nA after %d extensions"
                         % (name, reading.settling.error * 1e9, cap))

    def report(self, label, reading):
        print("# %s: %.4g uA, remaining error %.3g nA (ratio %.3g), PG %.3g V, %d extensions"
              % (label, reading.current * 1e6, reading.settling.error * 1e9, reading.settling.ratio,
                 reading.pg[0], reading.extensions))
