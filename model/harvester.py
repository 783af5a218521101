"""The converter with the L-match: antenna port, inductor, trim bank, pump, draw and Cout at one corner."""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
import skrf
from scipy.optimize import brentq

from model.pump import ModelError

CODES = 16


class Bank:
    """Admittance Y(k) of the trim bank at RF against VOUT, which sets its gates and off-plate bias."""

    def __init__(self, levels, admittance):
        levels = np.asarray(levels, dtype=float)
        admittance = np.asarray(admittance, dtype=complex)
        if admittance.shape != (len(levels), CODES):
            raise ModelError("bank table is %s, expected %d levels by %d codes"
                             % (admittance.shape, len(levels), CODES))
        if len(levels) < 2 or not np.all(np.diff(levels) > 0):
            raise ModelError("bank levels must be two or more, increasing")
        if not np.all(np.isfinite(admittance)) or np.any(admittance.imag <= 0):
            raise ModelError("bank admittance out of range or not capacitive")
        self.levels = levels
        self.admittance = admittance

    def at(self, code, vout):
        if not 0 <= code < CODES:
            raise ModelError("code %r outside 0..%d" % (code, CODES - 1))
        column = self.admittance[:, code]
        vout = min(max(vout, self.levels[0]), self.levels[-1])
        return complex(np.interp(vout, self.levels, column.real), np.interp(vout, self.levels, column.imag))


class Draw:
    """Current that the limiter, the power-good block and the trim driver take from VOUT, by PG state."""

    def __init__(self, low, high):
        self.tables = {}
        for state, points in (("low", low), ("high", high)):
            levels = np.array([level for level, _ in points], dtype=float)
            currents = np.array([current for _, current in points], dtype=float)
            if len(levels) < 2 or not np.all(np.diff(levels) > 0):
                raise ModelError("draw with PG %s needs two or more increasing levels" % state)
            if not (np.all(np.isfinite(currents)) and np.all(currents > 0)):
                raise ModelError("draw with PG %s holds a value out of range" % state)
            self.tables[state] = (levels, currents)

    def at(self, vout, pg_high):
        """Interpolated in log current, since the limiter's share grows exponentially."""
        levels, currents = self.tables["high" if pg_high else "low"]
        if vout < levels[0]:
            # down to 0 A at 0 V
            return float(np.interp(vout, [0.0, levels[0]], [0.0, currents[0]]))
        return float(np.exp(np.interp(vout, levels, np.log(currents))))


@dataclass(frozen=True)
class Thresholds:
    release: float  # READY rises, the bank's gates follow the trim pins
    falling_trip: float  # PG falls; above it PG is taken as high


@dataclass(frozen=True)
class Match:
    """50 ohm antenna port and the external series inductor of quality factor q."""
    inductance: float
    q: float
    freq: float = 900e6
    r_ant: float = 50.0

    @property
    def omega(self):
        return 2 * math.pi * self.freq

    def network(self, shunt):
        """Inductor (a two-port) and the whole port with the shunt impedance at RF, as scikit-rf networks."""
        frequency = skrf.Frequency(self.freq, self.freq, 1, unit="hz")
        z_series = self.omega * self.inductance / self.q + 1j * self.omega * self.inductance
        abcd = np.array([[[1.0, z_series], [0.0, 1.0]]], dtype=complex)
        series = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, z0=self.r_ant), z0=self.r_ant)
        gamma = (shunt - self.r_ant) / (shunt + self.r_ant)
        load = skrf.Network(frequency=frequency, s=np.array([[[gamma]]]), z0=self.r_ant)
        return series, series ** load

    def s11(self, admittance):
        return complex(self.network(1 / admittance)[1].s[0, 0, 0])

    def node_voltage(self, p_av, admittance):
        """Peak RF voltage at the node for available power p_av, from the inductor's ABCD matrix.

        admittance may be an array, which the pump's V_A search uses.
        """
        (a, b), (c, d) = self.abcd
        v_ant = math.sqrt(8 * self.r_ant * p_av)
        admittance = np.asarray(admittance, dtype=complex)
        with np.errstate(invalid="ignore"):
            return np.abs(v_ant / (a + b * admittance + self.r_ant * (c + d * admittance)))

    @cached_property
    def abcd(self):
        series, _ = self.network(1.0)
        return series.a[0]


class Harvester:
    """I_net(V) at one corner, with the bank's code and PG's state that VOUT gives."""

    def __init__(self, pump, pump_capacitance, bank, draw, thresholds, cout, match, p_av):
        self.pump = pump
        self.pump_capacitance = pump_capacitance  # callable of VOUT
        self.bank = bank
        self.draw = draw
        self.thresholds = thresholds
        self.cout = cout
        self.match = match
        self.p_av = p_av

    def state(self, vout, code):
        """Bank code and PG state that a rail at vout gives, the trim pins set to code."""
        effective = code if vout >= self.thresholds.release else 0
        return effective, vout >= self.thresholds.falling_trip

    def operating_point(self, vout, code):
        """V_A that agrees with the pump's own loading, the pump's current and S11, at a given bank code."""
        fixed = self.bank.at(code, vout) + 1j * self.match.omega * self.pump_capacitance(vout)
        column = self.pump.column(vout)
        amplitudes = self.pump.amplitude

        # The node voltage falls as the pump's conductance grows with V_A, so
        # the mismatch rises through one zero. Grid amplitudes that the pump
        # table does not reach at this VOUT are skipped.
        conductance = 2 * column[1] / amplitudes ** 2
        grid = amplitudes - self.match.node_voltage(self.p_av, fixed + conductance)
        valid = np.isfinite(grid)
        crossing_at = [k for k in range(len(grid) - 1)
                       if valid[k] and valid[k + 1] and grid[k] <= 0 < grid[k + 1]]
        if len(crossing_at) != 1:
            raise ModelError("%d V_A solutions at VOUT %.3g V, code %d" % (len(crossing_at), vout, code))
        k = crossing_at[0]

        def mismatch(amplitude):
            _, value = self.pump.at(amplitude, vout, column)
            return amplitude - float(self.match.node_voltage(self.p_av, fixed + value))

        amplitude = brentq(mismatch, amplitudes[k], amplitudes[k + 1], xtol=1e-9)
        current, value = self.pump.at(amplitude, vout, column)
        return amplitude, current, fixed + value

    def s11(self, vout, code):
        _, _, admittance = self.operating_point(vout, code)
        return self.match.s11(admittance)

    def net_current(self, vout, code, trimmed=True):
        """Net current into VOUT, load off. trimmed=False holds the bank at code and PG high."""
        if trimmed:
            effective, pg_high = self.state(vout, code)
        else:
            effective, pg_high = code, True
        _, current, _ = self.operating_point(vout, effective)
        return current - self.draw.at(vout, pg_high)

    def best_code(self, vout=1.0):
        """The code that delivers the most current at VOUT held, PG high, as the trim search reads it."""
        currents = [self.net_current(vout, code, trimmed=False) for code in range(CODES)]
        return int(np.argmax(currents)), currents

    def edges(self):
        return (self.thresholds.release, self.thresholds.falling_trip)

    def vout_into(self, load, code, top=1.8, step=0.01):
        return crossing(lambda v: self.net_current(v, code), load, top, step, self.edges())

    def slope(self, vout, code, step=0.005):
        return (self.net_current(vout + step, code) - self.net_current(vout - step, code)) / (2 * step)

    def startup(self, code, end=0.9):
        return charge_time(self.cout, lambda v: self.net_current(v, code), end, self.edges())


def crossing(current, load, top=1.8, step=0.01, edges=()):
    """Lowest V above 0 V at which current(V) falls to load, where a rail rising from 0 V stops.

    The curve is stepped from 0 V, and the step that brackets the crossing
    is searched by Brent's method. A jump at one of the edges (a change of
    state) inside that step is taken at the edge.
    """
    levels = np.arange(0.0, top + step / 2, step)
    if not current(levels[0]) - load > 0:
        raise ModelError("current at 0 V is under %.4g A" % load)
    for low, high in zip(levels[:-1], levels[1:]):
        if current(high) - load > 0:
            continue
        for edge in edges:
            if low < edge <= high and current(edge - 1e-9) - load > 0 and current(edge) - load <= 0:
                return float(edge)
        inner = [edge for edge in edges if low < edge <= high and current(edge) - load <= 0]
        if inner:
            high = min(inner) - 1e-9
        return float(brentq(lambda v: current(v) - load, low, high, xtol=1e-7))
    raise ModelError("current stays above %.4g A up to %.3g V" % (load, top))


def charge_time(cout, current, end=0.9, edges=(), pieces=40, order=8):
    """Integral of cout dV / current(V) from 0 V to end, in pieces between the edges.

    Each piece is summed by Gauss-Legendre rules on equal sub-intervals. A
    current that is not positive somewhere on the way stalls the rail, and
    the time is infinite.
    """
    nodes, weights = np.polynomial.legendre.leggauss(order)
    bounds = sorted({0.0, end} | {edge for edge in edges if 0 < edge < end})
    total = 0.0
    for low, high in zip(bounds[:-1], bounds[1:]):
        cuts = np.linspace(low, high, pieces + 1)
        for start, stop in zip(cuts[:-1], cuts[1:]):
            points = (start + stop) / 2 + (stop - start) / 2 * nodes
            values = np.array([current(v) for v in points])
            if np.any(values <= 0):
                return math.inf
            total += (stop - start) / 2 * float(np.dot(weights, cout / values))
    return total
