from pathlib import Path

import numpy as np
import pytest

from model.measure import (MeasurementError, drift_pct, fundamental, mean_current, read_wrdata, remaining_error,
                           s11, s11_db, whole_cycles)

CASES = Path(__file__).parent / "cases"
FREQ = 9e8
PERIOD = 1 / FREQ


def uneven_grid(cycles, seed, points_per_cycle=60):
    """Time axis with steps from 0.2 to 1.8 times the mean, as an adaptive step gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, cycles * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (cycles * PERIOD / time[-1])


def port_record(z_load, seed=1, cycles=300):
    """Port voltage and the current into a load z_load, with harmonics and DC on both."""
    time = uneven_grid(cycles, seed)
    rng = np.random.default_rng(seed + 100)
    phase = rng.uniform(-np.pi, np.pi)
    omega = 2 * np.pi * FREQ
    v1 = 0.3 * np.exp(1j * phase)
    i1 = v1 / z_load
    v_port = np.real(v1 * np.exp(1j * omega * time)) + 0.05 * np.cos(3 * omega * time + 0.4) + 0.1
    i_port = np.real(i1 * np.exp(1j * omega * time)) + 0.2 * abs(i1) * np.cos(2 * omega * time) + 1e-6
    return time, v_port, i_port


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


# reader

def test_read_good_case():
    record = read_wrdata(CASES / "wrdata_good.txt", ["v(rf)", "i(vin)"])
    assert set(record) == {"time", "v(rf)", "i(vin)"}
    assert record["time"][2] == pytest.approx(2.1e-11)
    assert record["v(rf)"][3] == pytest.approx(0.075)
    assert record["i(vin)"][2] == pytest.approx(-1.2e-6)


def test_read_round_trip(tmp_path):
    time, v_port, i_port = port_record(50.0, cycles=5)
    path = tmp_path / "port.txt"
    write_wrdata(path, time, v_port, i_port)
    record = read_wrdata(path, ["v(rf)", "i(vin)"])
    assert np.allclose(record["time"], time, rtol=1e-9)
    assert np.allclose(record["i(vin)"], i_port, rtol=1e-9)


@pytest.mark.parametrize("case, words", [
    ("wrdata_missing.txt", "no such file"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_columns.txt", "columns"),
    ("wrdata_time_order.txt", "does not increase"),
    ("wrdata_time_mismatch.txt", "differs"),
])
def test_read_refuses_bad_files(case, words):
    with pytest.raises(MeasurementError, match=words):
        read_wrdata(CASES / case, ["v(rf)", "i(vin)"])


def test_read_refuses_wrong_vector_count():
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(rf)"])


@pytest.mark.parametrize("token", ["nan", "inf", "1_0", "0x10", "--1"])
def test_read_refuses_odd_tokens(tmp_path, token):
    path = tmp_path / "odd.txt"
    path.write_text("0 1 0 2\n1e-11 %s 1e-11 2\n" % token)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(rf)", "i(vin)"])


# window

def test_whole_cycles_window():
    time = uneven_grid(300, seed=2)
    start, stop = whole_cycles(time, FREQ, 100)
    assert stop == time[-1]
    assert (stop - start) * FREQ == pytest.approx(100, rel=1e-12)
    start, stop = whole_cycles(time, FREQ, 50, end=250 * PERIOD)
    assert start * FREQ == pytest.approx(200, rel=1e-12)


def test_whole_cycles_short_record():
    time = uneven_grid(80, seed=2)
    with pytest.raises(MeasurementError, match="cycles"):
        whole_cycles(time, FREQ, 100)


# fundamental

@pytest.mark.parametrize("seed", range(5))
def test_fundamental_pure_sine(seed):
    rng = np.random.default_rng(seed)
    amplitude = rng.uniform(0.05, 1.0)
    phase = rng.uniform(-np.pi, np.pi)
    time = uneven_grid(300, seed, points_per_cycle=25)
    signal = amplitude * np.cos(2 * np.pi * FREQ * time + phase) + 0.7
    phasor = fundamental(time, signal, FREQ, 100)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert abs(np.angle(phasor * np.exp(-1j * phase))) < 1e-3


def test_fundamental_ignores_earlier_cycles():
    time = uneven_grid(300, seed=4)
    amplitude = np.where(time < 200 * PERIOD, 2.0, 1.0)
    signal = amplitude * np.sin(2 * np.pi * FREQ * time)
    phasor = fundamental(time, signal, FREQ, 100)
    assert phasor == pytest.approx(-1j, abs=1e-3)


# reflection

def test_s11_matched():
    time, v_port, i_port = port_record(50.0)
    assert abs(s11(time, v_port, i_port, FREQ, 100)) < 1e-3


def test_s11_150_ohm():
    time, v_port, i_port = port_record(150.0, seed=3)
    gamma = s11(time, v_port, i_port, FREQ, 100)
    assert gamma == pytest.approx(0.5, abs=1e-3)
    assert s11_db(time, v_port, i_port, FREQ, 100) == pytest.approx(-6.0206, abs=0.01)


@pytest.mark.parametrize("z_load", [50 + 50j, 50 - 50j, 20 + 80j])
def test_s11_reactive_phase(z_load):
    time, v_port, i_port = port_record(z_load, seed=5)
    gamma = s11(time, v_port, i_port, FREQ, 100)
    expected = (z_load - 50) / (z_load + 50)
    assert abs(gamma) == pytest.approx(abs(expected), rel=2e-3)
    assert np.degrees(np.angle(gamma / expected)) == pytest.approx(0, abs=0.5)


def test_s11_other_reference():
    time, v_port, i_port = port_record(150.0, seed=6)
    assert s11(time, v_port, i_port, FREQ, 100, z0=150.0) == pytest.approx(0, abs=1e-3)


def test_s11_swapped_current_sign():
    time, v_port, i_port = port_record(150.0, seed=7)
    with pytest.raises(MeasurementError, match="negative real part"):
        s11(time, v_port, -i_port, FREQ, 100)
    with pytest.raises(MeasurementError, match="negative real part"):
        s11_db(time, v_port, -i_port, FREQ, 100)


def test_s11_short_record():
    time, v_port, i_port = port_record(50.0, cycles=60)
    with pytest.raises(MeasurementError):
        s11(time, v_port, i_port, FREQ, 100)


def test_s11_garbled_samples():
    time, v_port, i_port = port_record(50.0)
    i_port[1000] = np.nan
    with pytest.raises(MeasurementError):
        s11(time, v_port, i_port, FREQ, 100)


def test_s11_from_file(tmp_path):
    time, v_port, i_port = port_record(150.0, seed=8)
    path = tmp_path / "port.txt"
    write_wrdata(path, time, v_port, i_port)
    record = read_wrdata(path, ["v(rf)", "i(vin)"])
    gamma = s11(record["time"], record["v(rf)"], record["i(vin)"], FREQ, 100)
    assert gamma == pytest.approx(0.5, abs=1e-3)


# mean current and drift

def test_mean_current_dc_plus_ripple():
    time = uneven_grid(300, seed=9)
    omega = 2 * np.pi * FREQ
    current = 1.5e-6 + 4e-6 * np.sin(omega * time + 0.3) + 1e-6 * np.cos(3 * omega * time)
    assert mean_current(time, current, FREQ, 100) == pytest.approx(1.5e-6, rel=1e-3)


def test_mean_current_uses_last_cycles():
    time = uneven_grid(300, seed=10)
    omega = 2 * np.pi * FREQ
    cycle = time * FREQ
    level = np.interp(cycle, [0, 150, 190, 300], [1e-6, 1e-6, 2e-6, 2e-6])
    current = level + 3e-6 * np.sin(omega * time)
    assert mean_current(time, current, FREQ, 100) == pytest.approx(2e-6, rel=1e-3)
    assert mean_current(time, current, FREQ, 300) < 1.6e-6


def test_mean_current_window_edge():
    # Ripple of twenty times the mean, so a window half a cycle off reads up to 6% off
    time = uneven_grid(120, seed=11)
    current = 0.5e-6 + 10e-6 * np.cos(2 * np.pi * FREQ * time)
    assert mean_current(time, current, FREQ, 100) == pytest.approx(0.5e-6, rel=1e-2)


def test_mean_current_short_record():
    time = uneven_grid(99, seed=12)
    with pytest.raises(MeasurementError):
        mean_current(time, np.ones_like(time), FREQ, 100)


def test_mean_current_garbled_input():
    time = uneven_grid(300, seed=13)
    current = np.full_like(time, 1e-6)
    current[500] = np.inf
    with pytest.raises(MeasurementError):
        mean_current(time, current, FREQ, 100)
    with pytest.raises(MeasurementError):
        mean_current(time[::-1], current, FREQ, 100)
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(rf)", "i(vin)"])


def test_drift_known_slope():
    time = uneven_grid(300, seed=14)
    cycle = time * FREQ
    current = 1e-6 * (1 + 1e-3 * cycle) + 2e-6 * np.sin(2 * np.pi * cycle)
    early = 1 + 1e-3 * 225
    late = 1 + 1e-3 * 275
    expected = 100 * (late - early) / late
    assert drift_pct(time, current, FREQ) == pytest.approx(expected, rel=1e-2)
    assert drift_pct(time, -current, FREQ) == pytest.approx(-expected, rel=1e-2)


def test_drift_falling_current():
    time = uneven_grid(300, seed=15)
    cycle = time * FREQ
    current = 1e-6 * (1 - 1e-3 * cycle)
    assert drift_pct(time, current, FREQ) < 0


def test_drift_counts_from_record_start():
    time = uneven_grid(300, seed=16) + 1e-6
    cycle = (time - time[0]) * FREQ
    current = np.where(cycle < 250, 1e-6, 1.1e-6)
    assert drift_pct(time, current, FREQ) == pytest.approx(100 * 0.1 / 1.1, rel=1e-3)


def test_drift_zero_denominator():
    time = uneven_grid(300, seed=17)
    current = np.where(time * FREQ < 240, 1e-6, 0.0)
    with pytest.raises(MeasurementError, match="zero"):
        drift_pct(time, current, FREQ)


def test_drift_short_record():
    time = uneven_grid(280, seed=18)
    with pytest.raises(MeasurementError):
        drift_pct(time, np.ones_like(time), FREQ)


# remaining error of a held reading

def settling_record(settled, step, tau_cycles, seed, cycles=300):
    """Held current settling as settled + step exp(-n / tau), with 5 uA of RF ripple.

    The trim bench's records are on an even grid of 40 points a cycle (its
    maximum step), where whole-cycle means cancel the ripple. The seed sets
    the ripple's phase.
    """
    time = np.linspace(0, cycles * PERIOD, cycles * 40 + 1)
    cycle = time * FREQ
    phase = np.random.default_rng(seed).uniform(-np.pi, np.pi)
    ripple = 5e-6 * np.sin(2 * np.pi * cycle + phase) + 1e-6 * np.cos(4 * np.pi * cycle)
    return time, settled + step * np.exp(-cycle / tau_cycles) + ripple


@pytest.mark.parametrize("tau", [20, 100, 400, 1000, 3000])
@pytest.mark.parametrize("step", [-0.4e-6, 0.25e-6])
def test_remaining_error_known_decay(tau, step):
    time, current = settling_record(0.8e-6, step, tau, seed=30)
    reading = mean_current(time, current, FREQ, 100)
    estimate = remaining_error(time, current, FREQ)
    assert estimate.error == pytest.approx(reading - 0.8e-6, rel=0.02, abs=2e-12)
    assert np.sign(estimate.error) == np.sign(step)


def test_remaining_error_twenty_times_drift():
    # tau 1,000 cycles: a 1 % drift hides a 20 % error
    time, current = settling_record(0.85e-6, 0.3e-6, 1000, seed=31)
    estimate = remaining_error(time, current, FREQ)
    assert estimate.ratio == pytest.approx(np.exp(-0.05), rel=1e-3)
    last_step = estimate.means[-1] - estimate.means[-2]
    assert estimate.error / -last_step == pytest.approx(20.0, rel=0.02)


def test_remaining_error_too_slow():
    # a straight ramp and a growing mode show no decay, so nothing bounds the error
    time = uneven_grid(300, seed=32)
    cycle = time * FREQ
    ramp = 1e-6 * (1 + 1e-4 * cycle)
    assert remaining_error(time, ramp, FREQ).error == -np.inf
    assert remaining_error(time, -ramp, FREQ).error == np.inf
    growing = 1e-6 + 1e-9 * np.exp(cycle / 200)
    assert remaining_error(time, growing, FREQ).error == -np.inf


def two_mode_record(slow, fast, tau_fast, ripple=False, seed=40, cycles=300):
    """1 uA settling with a slow mode of 1,000 cycles under a fast one.

    With ripple the fast mode alternates across 50-cycle windows, a damped
    cosine of 100 cycles.
    """
    time, current = settling_record(1e-6, slow, 1000, seed=seed, cycles=cycles)
    cycle = time * FREQ
    shape = np.cos(np.pi * cycle / 50) if ripple else 1.0
    return time, current + fast * np.exp(-cycle / tau_fast) * shape


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fast, tau_fast, ripple", [(1e-6, 30, False), (0.3e-6, 150, True)])
def test_remaining_error_slow_under_fast(sign, fast, tau_fast, ripple):
    # The fast mode runs against the slow one, so the last two steps differ in
    # sign and the larger is under half the error left
    time, current = two_mode_record(-sign * 50e-9, sign * fast, tau_fast, ripple)
    estimate = remaining_error(time, current, FREQ)
    steps = np.diff(estimate.means)
    assert steps[-1] * steps[-2] < 0 or steps[-1] * steps[0] < 0
    assert max(abs(steps[-1]), abs(steps[-2])) < abs(estimate.error) / 2
    reading = mean_current(time, current, FREQ, 100)
    assert estimate.error == pytest.approx(reading - 1e-6, rel=0.01)
    assert np.sign(estimate.error) == -sign
    assert estimate.ratio == pytest.approx(np.exp(-0.05), rel=1e-3)


def test_remaining_error_known_value():
    # slow mode of -50 nA at tau 1,000 cycles: its mean over cycles 200 to 300
    # is -50 nA x 10 (exp(-0.2) - exp(-0.3)) = -38.85 nA
    time, current = two_mode_record(-50e-9, 1e-6, 30)
    expected = -50e-9 * 10 * (np.exp(-0.2) - np.exp(-0.3)) + 1e-6 * 0.3 * (np.exp(-200 / 30) - np.exp(-10))
    assert remaining_error(time, current, FREQ).error == pytest.approx(expected, rel=1e-4)


def test_remaining_error_unexplained():
    # a kink that no sum of two decaying modes follows
    time = uneven_grid(300, seed=41)
    cycle = time * FREQ
    kinked = 1e-6 + 20e-9 * np.abs(cycle - 160) / 160
    assert np.isinf(remaining_error(time, kinked, FREQ).error)


def test_remaining_error_windows_grow():
    # a 600-cycle extension read with 100-cycle windows
    time, current = settling_record(0.8e-6, 0.2e-6, 400, seed=42, cycles=600)
    estimate = remaining_error(time, current, FREQ, window=100)
    reading = mean_current(time, current, FREQ, 200)
    assert estimate.error == pytest.approx(reading - 0.8e-6, rel=0.01)
    assert estimate.ratio == pytest.approx(np.exp(-0.25), rel=1e-3)


def test_remaining_error_ripple_and_floor():
    time = uneven_grid(300, seed=33)
    cycle = time * FREQ
    ringing = 1e-6 + 2e-9 * np.sin(2 * np.pi * cycle / 100)
    estimate = remaining_error(time, ringing, FREQ)
    assert np.isnan(estimate.ratio)
    assert abs(estimate.error) <= 1e-12
    flat = np.full_like(time, 1e-6)
    assert abs(remaining_error(time, flat, FREQ).error) < 1e-18

    # wander of 1e-4 of the reading, which no two modes follow, is noise under
    # a floor of 5e-4 of the reading and unexplained without one
    wander = 1e-6 * (1 + 1e-4 * np.abs(cycle - 160) / 160)
    assert np.isinf(remaining_error(time, wander, FREQ).error)
    assert abs(remaining_error(time, wander, FREQ, relative_floor=5e-4).error) <= 2e-10
    assert abs(remaining_error(time, wander, FREQ, floor=0.5e-9).error) <= 2e-10


def test_remaining_error_bad_input():
    time, current = settling_record(1e-6, 1e-7, 100, seed=34, cycles=290)
    with pytest.raises(MeasurementError, match="300 cycles"):
        remaining_error(time, current, FREQ)
    time, current = settling_record(1e-6, 1e-7, 100, seed=35)
    current[800] = np.nan
    with pytest.raises(MeasurementError):
        remaining_error(time, current, FREQ)
    with pytest.raises(MeasurementError):
        remaining_error(time, current[:-1], FREQ)
    with pytest.raises(MeasurementError):
        remaining_error(time, np.ones_like(time), FREQ, floor=-1.0)
    with pytest.raises(MeasurementError):
        remaining_error(time, np.ones_like(time), FREQ, relative_floor=-1e-4)
    with pytest.raises(MeasurementError):
        remaining_error(time, np.ones_like(time), FREQ, window=0)
