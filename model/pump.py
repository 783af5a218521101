"""The Dickson pump of the rectifier thesis, with each diode taken over the RF cycle at its own terminals."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

from model.diode import FitError, fit_shockley

# samples of the RF cycle over which each diode's current is averaged
PHASES = 48

# The measured characteristic is interpolated in asinh(I / I_REF), which is
# linear in I near 0 V and logarithmic in the forward and reverse tails, so a
# bicubic spline follows it across decades.
I_REF = 1e-7


class ModelError(Exception):
    pass


class NativeDiode:
    """Measured I(V, V_low) of one diode-connected native NMOS, body on VSS.

    V is anode less cathode and V_low the lower of the two terminals, which is
    the device's source: the cathode when forward, the anode when reverse
    (gate on the anode, so V_GS = 0 there).
    """

    def __init__(self, voltage, levels, current):
        voltage = np.asarray(voltage, dtype=float)
        levels = np.asarray(levels, dtype=float)
        current = np.asarray(current, dtype=float)
        if current.shape != (len(voltage), len(levels)):
            raise ModelError("diode table is %s, expected %d voltages by %d levels"
                             % (current.shape, len(voltage), len(levels)))
        if len(levels) < 4 or len(voltage) < 4:
            raise ModelError("a bicubic diode table needs four voltages and four source levels")
        if not (np.all(np.diff(voltage) > 0) and np.all(np.diff(levels) > 0)):
            raise ModelError("diode table axes must increase")
        if not np.all(np.isfinite(current)):
            raise ModelError("diode table holds a value out of range")
        if np.any(current[voltage > 0] <= 0) or np.any(current[voltage < 0] >= 0):
            raise ModelError("diode current does not follow the sign of its voltage")
        self.voltage = voltage
        self.levels = levels
        self.table = current
        self._spline = RectBivariateSpline(voltage, levels, np.arcsinh(current / I_REF), kx=3, ky=3)

        # The spline is sampled once on a fine grid, 0.5 mV by 5 mV, and read
        # bilinearly from there, which is many times faster than evaluating it
        # at every phase of every problem and differs from it by far less than
        # the table's own resolution.
        self._v = np.arange(voltage[0], voltage[-1] + 2.5e-4, 5e-4)
        self._l = np.arange(levels[0], levels[-1] + 2.5e-3, 5e-3)
        self._value = self._spline(self._v, self._l)
        self._dvalue = self._spline(self._v, self._l, dx=1)
        self._dlevel = self._spline(self._v, self._l, dy=1)

    def _cell(self, voltage, low):
        x = (np.clip(voltage, self._v[0], self._v[-1]) - self._v[0]) / (self._v[1] - self._v[0])
        y = (np.clip(low, self._l[0], self._l[-1]) - self._l[0]) / (self._l[1] - self._l[0])
        i = np.minimum(x.astype(int), len(self._v) - 2)
        j = np.minimum(y.astype(int), len(self._l) - 2)
        return i, j, x - i, y - j

    @staticmethod
    def _bilinear(grid, cell):
        i, j, u, w = cell
        return ((1 - u) * (1 - w) * grid[i, j] + u * (1 - w) * grid[i + 1, j]
                + (1 - u) * w * grid[i, j + 1] + u * w * grid[i + 1, j + 1])

    def current(self, voltage, low):
        return I_REF * np.sinh(self._bilinear(self._value, self._cell(voltage, low)))

    def current_and_slopes(self, voltage, low):
        """I, dI/dV at a fixed source level and dI/dV_low at a fixed V."""
        cell = self._cell(voltage, low)
        value = self._bilinear(self._value, cell)
        scale = I_REF * np.cosh(value)
        return (I_REF * np.sinh(value), scale * self._bilinear(self._dvalue, cell),
                scale * self._bilinear(self._dlevel, cell))

    def fit(self, level, v_min, v_max, points=81):
        """Shockley fit at one source level, with the cathode held at that level as in the diode bench."""
        voltage = np.linspace(v_min, v_max, points)
        return fit_shockley(voltage, self.current(voltage, level + np.minimum(voltage, 0.0)), v_min, v_max)


@dataclass(frozen=True)
class ShockleyDiode:
    """The thesis's diode, with no body effect."""
    i_s: float
    n_phi_t: float

    def current(self, voltage, low):
        return self.i_s * np.expm1(np.asarray(voltage, dtype=float) / self.n_phi_t)

    def current_and_slopes(self, voltage, low):
        voltage = np.asarray(voltage, dtype=float)
        return (self.current(voltage, low), self.i_s / self.n_phi_t * np.exp(voltage / self.n_phi_t),
                np.zeros_like(voltage))


class FittedDiode:
    """Shockley fits at several source levels, ln I_S and n phi_t linear in V_SB between them.

    This is the thesis's diode with the body effect added, the view that the
    fit window documents; the model itself runs on the measured characteristic.
    """

    def __init__(self, fits):
        if len(fits) < 2:
            raise ModelError("a fitted diode needs fits at two source levels")
        self.levels = np.array([level for level, _ in fits])
        self.log_i_s = np.log([fit.i_s for _, fit in fits])
        self.n_phi_t = np.array([fit.n_phi_t for _, fit in fits])

    def current_and_slopes(self, voltage, low):
        voltage = np.asarray(voltage, dtype=float)
        i_s = np.exp(np.interp(low, self.levels, self.log_i_s))
        n_phi_t = np.interp(low, self.levels, self.n_phi_t)
        return i_s * np.expm1(voltage / n_phi_t), i_s / n_phi_t * np.exp(voltage / n_phi_t), np.zeros_like(voltage)

    def current(self, voltage, low):
        return self.current_and_slopes(voltage, low)[0]


class Ladder:
    """Each ladder node's RF transfer h_k = v_k / v_RF, against the node's own DC level.

    Node 0 is VSS and node N is VOUT, both held, with no swing.
    """

    def __init__(self, levels, transfer):
        levels = np.asarray(levels, dtype=float)
        transfer = np.asarray(transfer, dtype=complex)
        if transfer.ndim != 2 or transfer.shape[0] != len(levels):
            raise ModelError("ladder transfer is %s for %d levels" % (transfer.shape, len(levels)))
        if len(levels) < 2 or not np.all(np.diff(levels) > 0):
            raise ModelError("ladder levels must be two or more, increasing")
        if not np.all(np.isfinite(transfer)):
            raise ModelError("ladder transfer holds a value out of range")
        self.stages = transfer.shape[1] + 1
        self.levels = levels
        self.transfer = transfer

    @classmethod
    def ideal(cls, stages, alpha):
        """Odd nodes swing alpha V_A in phase with RF, even nodes not at all."""
        row = [alpha if k % 2 else 0.0 for k in range(1, stages)]
        return cls([0.0, 10.0], [row, row])

    def node(self, k, dc):
        """h_k at the DC level dc; the AC runs put node k at k VOUT / N."""
        if k in (0, self.stages):
            return np.zeros_like(np.asarray(dc, dtype=float), dtype=complex)
        bias = self.levels * k / self.stages
        column = self.transfer[:, k - 1]
        dc = np.clip(dc, bias[0], bias[-1])
        return np.interp(dc, bias, column.real) + 1j * np.interp(dc, bias, column.imag)

    def alpha(self):
        """|h| of the RF-coupled nodes at the highest level, for the report."""
        return np.abs(self.transfer[-1, 0::2])


@dataclass
class PumpTable:
    """DC output current and input power of the pump on a grid of V_A and VOUT."""
    amplitude: np.ndarray
    vout: np.ndarray
    current: np.ndarray  # (amplitude, vout), A into VOUT
    power: np.ndarray  # real RF power taken at the input, W
    stages: int

    def column(self, vout):
        """Current and input power against amplitude at one VOUT, linear in VOUT."""
        if not self.vout[0] <= vout <= self.vout[-1]:
            raise ModelError("VOUT %.4g V lies outside the pump table" % vout)
        index = int(np.clip(np.searchsorted(self.vout, vout) - 1, 0, len(self.vout) - 2))
        share = (vout - self.vout[index]) / (self.vout[index + 1] - self.vout[index])
        current = (1 - share) * self.current[:, index] + share * self.current[:, index + 1]
        power = (1 - share) * self.power[:, index] + share * self.power[:, index + 1]
        return current, power

    def at(self, amplitude, vout, column=None):
        """Current and input conductance at one point, cubic in V_A through the four nearest amplitudes."""
        if not self.amplitude[0] <= amplitude <= self.amplitude[-1]:
            raise ModelError("V_A %.4g V lies outside the pump table (%.3g to %.3g V)"
                             % (amplitude, self.amplitude[0], self.amplitude[-1]))
        current, power = self.column(vout) if column is None else column
        index = int(np.clip(np.searchsorted(self.amplitude, amplitude) - 2, 0, len(self.amplitude) - 4))
        near = slice(index, index + 4)
        values = []
        for along in (current[near], power[near]):
            values.append(float(np.polyval(np.polyfit(self.amplitude[near], along, 3), amplitude)))
        current, power = values
        if not (np.isfinite(current) and np.isfinite(power)):
            raise ModelError("V_A %.4g V and VOUT %.4g V lie beyond the pump table's current grid"
                             % (amplitude, vout))
        conductance = 2 * power / amplitude ** 2 if amplitude > 0 else 0.0
        return current, conductance


def _phases():
    return np.exp(1j * 2 * np.pi * np.arange(PHASES) / PHASES)


def _average(diode, anode, anode_swing, cathode, cathode_swing, amplitude, phasor):
    """Cycle means of a diode's current, of its derivative by the cathode's DC level, and of its power.

    Arrays of problems by phase. The source is whichever terminal is lower at
    each instant, so a rising cathode also moves the body bias while the
    diode conducts forward.
    """
    v_anode = anode[:, None] + np.real(anode_swing[:, None] * amplitude[:, None] * phasor)
    v_cathode = cathode[:, None] + np.real(cathode_swing[:, None] * amplitude[:, None] * phasor)
    voltage = v_anode - v_cathode
    low = np.minimum(v_anode, v_cathode)
    current, slope, body = diode.current_and_slopes(voltage, low)
    derivative = -slope + np.where(v_cathode < v_anode, body, 0.0)
    return current.mean(axis=1), derivative.mean(axis=1), (voltage * current).mean(axis=1)


def climb(diode, ladder, amplitude, current, iterations=100):
    """Node DC voltages that carry a DC current through every diode, from VSS up.

    amplitude and current are arrays of problems. Returns the node voltages
    (problems by node 0 to N) and each problem's dissipation in the diodes.
    Each cathode is found by Newton's method inside a bracket that bisects
    whenever a step leaves it, since the mean current falls as the cathode
    rises, and every eighth step bisects. A current that no cathode level carries (beyond the diode's
    reverse saturation, or past the bracket) puts VOUT at +inf or -inf.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    current = np.asarray(current, dtype=float)
    phasor = _phases()[None, :]
    stages = ladder.stages
    nodes = np.zeros((len(current), stages + 1))
    dissipation = np.zeros(len(current))
    beyond = np.zeros(len(current))
    for k in range(1, stages + 1):
        anode = nodes[:, k - 1]
        anode_swing = ladder.node(k - 1, anode)
        low, high = anode - 2.0, anode + 2.0
        guess = anode.copy()

        # currents that no cathode within the bracket carries are settled at once
        ends = []
        for end in (low, high):
            mean, _, _ = _average(diode, anode, anode_swing, end, ladder.node(k, end), amplitude, phasor)
            ends.append(mean - current)
        beyond = np.where((beyond == 0) & (ends[1] > 0), np.inf, beyond)
        beyond = np.where((beyond == 0) & (ends[0] < 0), -np.inf, beyond)
        guess = np.where(ends[1] > 0, high, np.where(ends[0] < 0, low, guess))
        active = np.flatnonzero((ends[1] <= 0) & (ends[0] >= 0) & (beyond == 0))
        for iteration in range(iterations):
            at = guess[active]
            mean, derivative, _ = _average(diode, anode[active], anode_swing[active], at,
                                           ladder.node(k, at), amplitude[active], phasor)
            excess = mean - current[active]
            low[active] = np.where(excess > 0, at, low[active])
            high[active] = np.where(excess <= 0, at, high[active])
            with np.errstate(divide="ignore", invalid="ignore"):
                step = at - excess / derivative
            # every eighth step bisects, which bounds the count where Newton crawls
            bisect = ~np.isfinite(step) | (step <= low[active]) | (step >= high[active]) | (iteration % 8 == 7)
            new = np.where(bisect, (low[active] + high[active]) / 2, step)
            guess[active] = new
            moving = ((np.abs(excess) > np.maximum(1e-6 * np.abs(current[active]), 1e-14))
                      & (np.abs(new - at) >= 1e-12) & (high[active] - low[active] >= 1e-9))
            active = active[moving]
            if not len(active):
                break
        else:
            raise ModelError("stage %d did not converge" % k)
        swing = ladder.node(k, guess)
        mean, _, power = _average(diode, anode, anode_swing, guess, swing, amplitude, phasor)
        missed = np.abs(mean - current) > np.maximum(1e-5 * np.abs(current), 1e-13)
        beyond = np.where((beyond == 0) & missed, np.where(mean > current, np.inf, -np.inf), beyond)
        nodes[:, k] = guess
        dissipation += power
    nodes[beyond != 0, -1] = beyond[beyond != 0]
    return nodes, dissipation


def current_grid(low=-5e-6, high=300e-6, points=120):
    """Currents dense near zero, where the output curves are read most."""
    scale = 0.3e-6
    return scale * np.sinh(np.linspace(np.arcsinh(low / scale), np.arcsinh(high / scale), points))


def tabulate(diode, ladder, amplitudes, vout, currents=None):
    """PumpTable over amplitudes and vout: VOUT(I) from the climb, turned round to I(VOUT).

    Points that the current grid does not reach are left as nan, and a
    look-up there fails.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    vout = np.asarray(vout, dtype=float)
    currents = current_grid() if currents is None else np.asarray(currents, dtype=float)
    grid_a, grid_i = np.meshgrid(amplitudes, currents, indexing="ij")
    nodes, dissipation = climb(diode, ladder, grid_a.ravel(), grid_i.ravel())
    top = nodes[:, -1].reshape(grid_a.shape)
    lost = dissipation.reshape(grid_a.shape)

    table_i = np.empty((len(amplitudes), len(vout)))
    table_p = np.empty_like(table_i)
    for row in range(len(amplitudes)):
        finite = np.isfinite(top[row])
        order = np.argsort(top[row][finite])
        levels = top[row][finite][order]
        if np.any(np.diff(levels) <= 0):
            raise ModelError("output voltage is not monotonic in the current at V_A %.3g V" % amplitudes[row])
        table_i[row] = np.interp(vout, levels, grid_i[row][finite][order], left=np.nan, right=np.nan)
        table_p[row] = np.interp(vout, levels, lost[row][finite][order]) + vout * table_i[row]
    return PumpTable(amplitudes, vout, table_i, table_p, ladder.stages)


def solve(diode, ladder, amplitude, vout, bracket=(-5e-6, 60e-6)):
    """Output current, node voltages and input power at one V_A and VOUT, by bisection on the current."""
    low, high = bracket
    for _ in range(80):
        middle = (low + high) / 2
        nodes, _ = climb(diode, ladder, [amplitude], [middle])
        if nodes[0, -1] > vout:
            low = middle
        else:
            high = middle
        if high - low < 1e-13:
            break
    nodes, dissipation = climb(diode, ladder, [amplitude], [(low + high) / 2])
    current = (low + high) / 2
    return current, nodes[0], float(dissipation[0] + vout * current)


def shockley_fits(diode, levels, v_min, v_max):
    """I_S and n phi_t against V_SB, the documented fit window's view of the measured diode."""
    fits = []
    for level in levels:
        try:
            fits.append((level, diode.fit(level, v_min, v_max)))
        except FitError as error:
            raise ModelError("Shockley fit at V_SB %.2f V: %s" % (level, error)) from error
    return fits
