"""Waveform measurements on ngspice wrdata records: fundamental, S11, mean current, settling."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from skrf.network import z2s
from scipy.interpolate import CubicSpline

# uniform resampling density for the fundamental
POINTS_PER_CYCLE = 256

# Window ends may overrun the record by this share of the window, which
# absorbs the rounding of n / f in the printed time axis.
EDGE_TOLERANCE = 1e-6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")


class MeasurementError(Exception):
    pass


def read_wrdata(path, names, axis="time"):
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given for %s" % path)
    if axis in names:
        raise MeasurementError("vector name %r clashes with the axis name" % axis)
    if not path.is_file():
        raise MeasurementError("%s: no such file" % path)

    columns = 2 * len(names)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise MeasurementError(
                    "%s line %d: %d columns, expected %d (%s)"
                    % (path, number, len(tokens), columns, " ".join(names)))
            for token in tokens:
                if not NUMBER.match(token):
                    raise MeasurementError("%s line %d: %r is not a number" % (path, number, token))
            rows.append([float(token) for token in tokens])
    if not rows:
        raise MeasurementError("%s: empty file" % path)

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s: value out of range" % path)

    # Every vector carries its own copy of the axis, and they must agree
    axis_values = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], axis_values):
            raise MeasurementError("%s: the %s column of %s differs from that of %s"
                                   % (path, axis, names[index], names[0]))
    if len(axis_values) < 2:
        raise MeasurementError("%s: a single row" % path)
    steps = np.diff(axis_values)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasurementError("%s: %s does not increase at data row %d" % (path, axis, row))

    result = {axis: axis_values}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def _check_record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal differ in shape: %s, %s" % (time.shape, signal.shape))
    if len(time) < 2:
        raise MeasurementError("record of %d samples" % len(time))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds a value out of range")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def _check_frequency(freq):
    if not np.isfinite(freq) or freq <= 0:
        raise MeasurementError("frequency %r must be positive" % (freq,))


def _check_cycles(n_cycles):
    if isinstance(n_cycles, bool) or int(n_cycles) != n_cycles or n_cycles < 1:
        raise MeasurementError("cycle count %r must be a positive whole number" % (n_cycles,))
    return int(n_cycles)


def _span(time, start, stop):
    """Clip a window to the record within the edge tolerance, or refuse it."""
    slack = EDGE_TOLERANCE * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            "window %.6g to %.6g s lies outside the record (%.6g to %.6g s)"
            % (start, stop, time[0], time[-1]))
    return max(start, time[0]), min(stop, time[-1])


def whole_cycles(time, freq, n_cycles, end=None):
    time = np.asarray(time, dtype=float)
    _check_frequency(freq)
    n_cycles = _check_cycles(n_cycles)
    if len(time) < 2:
        raise MeasurementError("record of %d samples" % len(time))
    stop = time[-1] if end is None else float(end)
    start = stop - n_cycles / freq
    slack = EDGE_TOLERANCE * n_cycles / freq
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            "%d cycles ending at %.6g s need the record from %.6g s, it starts at %.6g s and ends at %.6g s"
            % (n_cycles, stop, start, time[0], time[-1]))
    return max(start, time[0]), min(stop, time[-1])


def window_mean(time, signal, start, stop):
    """Trapezoidal mean between two instants, interpolating the signal at both ends."""
    time, signal = _check_record(time, signal)
    if not stop > start:
        raise MeasurementError("empty window %.6g to %.6g s" % (start, stop))
    start, stop = _span(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def fundamental(time, signal, freq, n_cycles):
    """Peak phasor X of the fundamental, with x(t) = Re(X exp(j w t)), over the last whole cycles."""
    time, signal = _check_record(time, signal)
    start, stop = whole_cycles(time, freq, n_cycles)
    n_cycles = _check_cycles(n_cycles)

    # The ngspice grid is uneven, so the window is resampled by a cubic spline
    # onto an even grid first. The trapezoidal rule on an even grid over whole
    # periods is then exact for every harmonic below half the new sample rate.
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    spline = CubicSpline(time[first:], signal[first:])
    samples = n_cycles * POINTS_PER_CYCLE
    grid = np.linspace(start, stop, samples + 1)
    values = spline(grid)

    omega = 2 * np.pi * freq
    kernel = values * np.exp(-1j * omega * grid)
    return 2.0 * np.trapezoid(kernel, grid) / (stop - start)


def impedance(time, v_port, i_port, freq, n_cycles):
    """Fundamental impedance V1/I1, with i_port flowing into the load."""
    voltage = fundamental(time, v_port, freq, n_cycles)
    current = fundamental(time, i_port, freq, n_cycles)
    if current == 0:
        raise MeasurementError("no fundamental current at the port")
    z = voltage / current
    if z.real < 0:
        raise MeasurementError(
            "port impedance %.4g%+.4gj ohm has a negative real part, "
            "so the current is likely measured out of the load" % (z.real, z.imag))
    return z


def s11(time, v_port, i_port, freq, n_cycles, z0=50.0):
    z = impedance(time, v_port, i_port, freq, n_cycles)
    return complex(z2s(np.array([[[z]]]), z0=z0)[0, 0, 0])


def s11_db(time, v_port, i_port, freq, n_cycles, z0=50.0):
    magnitude = abs(s11(time, v_port, i_port, freq, n_cycles, z0))
    if magnitude == 0:
        return -np.inf
    return 20 * np.log10(magnitude)


def mean_current(time, current, freq, n_cycles):
    time, current = _check_record(time, current)
    start, stop = whole_cycles(time, freq, n_cycles)
    return window_mean(time, current, start, stop)


def drift_pct(time, current, freq, first=(200, 250), second=(250, 300)):
    """Percent change of the mean current between two cycle windows, counted from the record start."""
    time, current = _check_record(time, current)
    _check_frequency(freq)
    period = 1.0 / freq
    means = []
    for begin, end in (first, second):
        if not end > begin >= 0:
            raise MeasurementError("cycle window %r is not a forward range" % ((begin, end),))
        means.append(window_mean(time, current, time[0] + begin * period, time[0] + end * period))
    if means[1] == 0:
        raise MeasurementError("mean current over cycles %d to %d is zero" % second)
    return 100.0 * (means[1] - means[0]) / abs(means[1])


@dataclass
class Settling:
    """Decay of a held reading: window means, the slow mode's step ratio and the error left in the reading."""
    means: tuple
    ratio: float
    error: float


# whole windows that the decay is fitted to
WINDOWS = 6

# A fit explains the record when the rms of its residual over the window means
# is at most this share of the smaller of the last two steps, or the noise floor.
EXPLAINED = 0.05


def _fit_modes(means, roots):
    """Least-squares a and the amplitudes of m_i = a + sum b_k r_k^i; returns them and the rms residual."""
    index = np.arange(len(means))
    basis = np.column_stack([np.ones(len(means))] + [np.power(root, index) for root in roots])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    residual = means - basis @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def _one_mode(steps):
    earlier, later = steps[:-1], steps[1:]
    if not np.any(earlier):
        return None
    return [float(np.dot(earlier, later) / np.dot(earlier, earlier))]


def _two_modes(steps):
    # Prony: two modes make the steps obey d(i+2) = p d(i+1) + q d(i)
    matrix = np.column_stack([steps[1:-1], steps[:-2]])
    (p, q), *_ = np.linalg.lstsq(matrix, steps[2:], rcond=None)
    roots = np.roots([1.0, -p, -q])
    if np.any(np.abs(roots.imag) > 1e-12 * max(1.0, np.max(np.abs(roots)))):
        return None
    return sorted((float(root) for root in roots.real), reverse=True)


def remaining_error(time, current, freq, window=50, floor=0.0, relative_floor=0.0):
    """Estimate how far the mean of the last two windows lies from the settled value.

    The last WINDOWS whole-cycle windows of the record give means m_i. They
    are fitted with one mode, m_i = a + b r^i, and where that does not explain
    them, with a slow and a fast mode, m_i = a + b r_s^i + c r_f^i (Prony's
    method on the steps, then least squares for a, b and c). The error is the
    reading less a. A slow mode must decay (0 < r_s < 1); a fast one may
    alternate, as a ripple across the windows does. Where no fit explains the
    record, or a mode does not decay, the error is infinite.

    With a fast mode across the windows the last step can have either sign
    while the slow mode still moves, so no single step bounds the error.

    Every fit that explains the record counts, and the largest error of them
    is taken. Steps under the noise floor, the larger of floor and
    relative_floor times the reading, are the solver's own wander, so a
    residual no larger than the floor explains the record.
    """
    time, current = _check_record(time, current)
    _check_frequency(freq)
    window = _check_cycles(window)
    if not (floor >= 0 and relative_floor >= 0):
        raise MeasurementError("noise floor %r, %r must be at least 0" % (floor, relative_floor))
    period = 1.0 / freq
    stop = time[-1]
    if stop - WINDOWS * window * period < time[0] - EDGE_TOLERANCE * window * period:
        raise MeasurementError("%d cycles needed for %d windows, the record holds %.1f"
                               % (WINDOWS * window, WINDOWS, (stop - time[0]) * freq))
    means = np.array([window_mean(time, current, stop - (WINDOWS - k) * window * period,
                                  stop - (WINDOWS - k - 1) * window * period) for k in range(WINDOWS)])
    steps = np.diff(means)
    reading = (means[-2] + means[-1]) / 2
    # one part in 10^9 is rounding in the window means themselves
    noise = max(floor, relative_floor * abs(reading), 1e-9 * abs(reading))

    # Every fit that explains the record is a candidate, and the one that
    # leaves the largest error is taken, so a slow mode that a one-mode fit
    # hides within the noise is still counted.
    tolerance = max(noise, EXPLAINED * min(abs(steps[-1]), abs(steps[-2])))
    found = None
    for roots in (_one_mode(steps), _two_modes(steps)):
        if roots is None:
            continue
        (settled, *_), residual = _fit_modes(means, roots)
        if residual > tolerance:
            continue
        slow = roots[0]
        if slow >= 1 or any(root <= -1 - 1e-9 for root in roots):
            return Settling(tuple(means), slow, math.copysign(math.inf, -steps[-1]))
        candidate = Settling(tuple(means), slow if slow > 0 else math.nan, reading - settled)
        if found is None or abs(candidate.error) > abs(found.error):
            found = candidate
    if found is not None:
        return found
    return Settling(tuple(means), math.nan, math.copysign(math.inf, -steps[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure",
                                     description="Measure an ngspice wrdata record.")
    parser.add_argument("file")
    parser.add_argument("--names", nargs="+", required=True, help="vectors in the order written")
    parser.add_argument("--freq", type=float, default=9e8)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--port", nargs=2, metavar=("VOLTAGE", "CURRENT"),
                        help="print s11_db from these two vectors")
    parser.add_argument("--mean", metavar="CURRENT", help="print the mean and the drift of this vector")
    parser.add_argument("--z0", type=float, default=50.0)
    arguments = parser.parse_args(argv)

    try:
        record = read_wrdata(arguments.file, arguments.names)
        time = record["time"]
        if arguments.port:
            voltage, current = (record[name] for name in arguments.port)
            print("s11_db = %.4f" % s11_db(time, voltage, current, arguments.freq,
                                           arguments.cycles, arguments.z0))
        if arguments.mean:
            current = record[arguments.mean]
            print("mean_ua = %.6g" % (1e6 * mean_current(time, current, arguments.freq, arguments.cycles)))
            print("drift_pct = %.4f" % drift_pct(time, current, arguments.freq))
    except (MeasurementError, KeyError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
