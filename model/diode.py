"""Shockley fit of the diode-connected native NMOS from a DC sweep."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from model.measure import read_wrdata

# Fit window, anode to source. A 16-stage pump swings wider (about -0.4 to
# +0.27 V), but a fit over the whole swing weighs the ends, where the native
# device is far from exponential, and reads the needed power up to 1 dB high.
V_MIN = -0.2
V_MAX = 0.2


class FitError(Exception):
    pass


@dataclass(frozen=True)
class ShockleyFit:
    i_s: float
    n_phi_t: float
    v_min: float
    v_max: float
    rms_error: float  # rms residual over the largest current in the window

    def current(self, voltage):
        return shockley(voltage, self.i_s, self.n_phi_t)


def shockley(voltage, i_s, n_phi_t):
    return i_s * np.expm1(np.asarray(voltage, dtype=float) / n_phi_t)


def read_sweep(path, name="ifwd"):
    """Anode voltage and forward current (anode to source) from a wrdata file of a DC sweep."""
    record = read_wrdata(path, [name], axis="v")
    return record["v"], record[name]


def _saturation_current(voltage, current, n_phi_t):
    # For a fixed slope the model is linear in I_S, so I_S is a least-squares ratio
    shape = np.expm1(voltage / n_phi_t)
    return np.dot(shape, current) / np.dot(shape, shape)


def fit_shockley(voltage, current, v_min=V_MIN, v_max=V_MAX):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise FitError("voltage and current differ in shape")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FitError("sweep holds a value out of range")

    inside = (voltage >= v_min - 1e-9) & (voltage <= v_max + 1e-9)
    voltage, current = voltage[inside], current[inside]
    forward, reverse = voltage > 1e-6, voltage < -1e-6
    if forward.sum() < 3 or reverse.sum() < 3:
        raise FitError("need three points each side of 0 V in %.3g to %.3g V, have %d and %d"
                       % (v_min, v_max, forward.sum(), reverse.sum()))

    # Forward current flows from anode to source. A sweep written with the
    # source current (or the sweep source's own branch current) has it reversed.
    if np.any(current[forward] <= 0) or np.any(current[reverse] >= 0):
        raise FitError("current does not follow the sign of the voltage, "
                       "so it is not the anode-to-source current")

    def residual(log_slope):
        n_phi_t = np.exp(log_slope)
        i_s = _saturation_current(voltage, current, n_phi_t)
        return np.sum((current - shockley(voltage, i_s, n_phi_t)) ** 2)

    # The sum of squares has one minimum in log(n phi_t). Bracket it on a
    # coarse grid from 5 mV to 5 V, then refine.
    grid = np.linspace(np.log(0.005), np.log(5.0), 121)
    costs = [residual(point) for point in grid]
    index = int(np.argmin(costs))
    if index in (0, len(grid) - 1):
        raise FitError("n phi_t runs to the edge of 5 mV to 5 V, the sweep is not a diode")
    found = minimize_scalar(residual, bracket=(grid[index - 1], grid[index], grid[index + 1]),
                            tol=1e-12)
    n_phi_t = float(np.exp(found.x))
    i_s = float(_saturation_current(voltage, current, n_phi_t))
    if not i_s > 0:
        raise FitError("fit gives I_S = %.3g A" % i_s)

    rms = np.sqrt(np.mean((current - shockley(voltage, i_s, n_phi_t)) ** 2))
    return ShockleyFit(i_s=i_s, n_phi_t=n_phi_t, v_min=v_min, v_max=v_max,
                       rms_error=float(rms / np.max(np.abs(current))))


def fit_file(path, v_min=V_MIN, v_max=V_MAX, name="ifwd"):
    voltage, current = read_sweep(path, name)
    return fit_shockley(voltage, current, v_min, v_max)
