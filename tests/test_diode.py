import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

from model.diode import FitError, ShockleyFit, fit_file, fit_shockley, shockley
from model.measure import MeasurementError
from model.sizing import (best_saturation_current, converter, converter_constant, matched_optimum,
                          staged, tune, uniform)

CASES = Path(__file__).parent / "cases"
SWEEP = np.round(np.arange(-0.4, 0.3001, 0.005), 6)


def write_sweep(path, voltage, current):
    np.savetxt(path, np.column_stack([voltage, current]), fmt="%.10e")


# Shockley fit

@pytest.mark.parametrize("i_s, n_phi_t", [(0.8e-6, 0.036), (7e-6, 0.2), (19e-6, 0.34), (50e-9, 0.06)])
def test_fit_recovers_exponential(i_s, n_phi_t):
    fit = fit_shockley(SWEEP, shockley(SWEEP, i_s, n_phi_t))
    assert fit.i_s == pytest.approx(i_s, rel=0.02)
    assert fit.n_phi_t == pytest.approx(n_phi_t, rel=0.02)
    assert fit.rms_error < 1e-6


def test_fit_with_noise():
    rng = np.random.default_rng(7)
    current = shockley(SWEEP, 5e-6, 0.15) * (1 + 0.005 * rng.standard_normal(len(SWEEP)))
    fit = fit_shockley(SWEEP, current)
    assert fit.i_s == pytest.approx(5e-6, rel=0.02)
    assert fit.n_phi_t == pytest.approx(0.15, rel=0.02)


def test_fit_keeps_to_window():
    # Outside -0.2 to +0.2 V the curve bends away; the fit must not see it
    current = shockley(SWEEP, 3e-6, 0.1) + np.where(np.abs(SWEEP) > 0.2001, 5e-5 * SWEEP, 0.0)
    fit = fit_shockley(SWEEP, current)
    assert fit.i_s == pytest.approx(3e-6, rel=1e-3)
    assert fit.n_phi_t == pytest.approx(0.1, rel=1e-3)
    wide = fit_shockley(SWEEP, current, -0.4, 0.3)
    assert abs(wide.n_phi_t / 0.1 - 1) > 0.05


def test_fit_from_file(tmp_path):
    path = tmp_path / "diode_vsb0.txt"
    write_sweep(path, SWEEP, shockley(SWEEP, 7e-6, 0.2))
    fit = fit_file(path)
    assert fit.i_s == pytest.approx(7e-6, rel=0.02)
    assert fit.n_phi_t == pytest.approx(0.2, rel=0.02)


def test_garbled_file():
    with pytest.raises(MeasurementError, match="not a number"):
        fit_file(CASES / "diode_garbled.txt")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        fit_file(tmp_path / "diode_vsb0.txt")


def test_swapped_current_sign():
    with pytest.raises(FitError, match="sign"):
        fit_shockley(SWEEP, -shockley(SWEEP, 7e-6, 0.2))


def test_window_without_reverse_points():
    with pytest.raises(FitError, match="three points"):
        fit_shockley(SWEEP, shockley(SWEEP, 7e-6, 0.2), v_min=0.0, v_max=0.2)


def test_resistor_is_not_a_diode():
    with pytest.raises(FitError):
        fit_shockley(SWEEP, SWEEP / 10e3 + 1e-7 * np.sign(SWEEP) * SWEEP ** 2)


# Minimum-available-power method, checked on the design example of section
# 3.2.3.2 of "Modelling and Design of Multistage Rectifiers for Ultra-Low
# Operating Voltage": R_ant 50 ohm, V_L 1 V, I_L 1 uA, n phi_t 36 mV,
# alpha_P 0.99, Q_ind 8, 900 MHz. Its figures are read from plots, so they
# are held to 3%.

THESIS = dict(i_load=1e-6, alpha_p=0.99)


def test_converter_constant():
    assert converter_constant(0.036, **THESIS) == pytest.approx(2.42, rel=0.01)


def test_normalised_optimum():
    optimum = matched_optimum(2.42)
    assert optimum["is_il"] == pytest.approx(0.78, rel=0.03)
    assert optimum["x_qr"] == pytest.approx(0.54, rel=0.03)
    assert optimum["pav_pl"] == pytest.approx(9.3, rel=0.03)
    assert optimum["v_ap"] == pytest.approx(3.7, rel=0.03)
    assert optimum["qret_qind"] == pytest.approx(1.2, rel=0.03)


def test_design_example_by_search():
    # N = 22 from N = (I_S / I_L) V_L / n phi_t; I_S found by the search alone
    design = best_saturation_current(22, 0.036, **THESIS)
    assert design.p_av_dbm == pytest.approx(-20.3, abs=0.1)
    assert design.i_s == pytest.approx(780e-9, rel=0.03)
    assert design.x == pytest.approx(216, rel=0.03)
    assert design.l_r == pytest.approx(38.2e-9, rel=0.03)
    assert design.c_r == pytest.approx(820e-15, rel=0.03)
    assert design.r_in == pytest.approx(2070, rel=0.05)
    assert design.v_a == pytest.approx(0.133, rel=0.03)
    assert design.v_d_max == pytest.approx(0.088, abs=0.003)
    assert design.v_d_min == pytest.approx(-0.178, abs=0.003)


def test_most_efficient_stage_count():
    powers = {n: best_saturation_current(n, 0.036, **THESIS).p_av for n in (14, 18, 22, 26, 30)}
    assert min(powers, key=powers.get) == 22


def test_output_equation():
    # Identical stages: V_L = N n phi_t ln(I0(alpha V_A / n phi_t) / (1 + I_L / I_S))
    design = converter(uniform(16, 2e-6, 0.05))
    v = 0.95 * design.v_a / 0.05
    assert 16 * 0.05 * math.log(i0(v) / (1 + 1.2e-6 / 2e-6)) == pytest.approx(1.0, rel=1e-9)


def test_staged_fits():
    low = ShockleyFit(8e-6, 0.2, -0.2, 0.2, 0.0)
    high = ShockleyFit(1e-6, 0.1, -0.2, 0.2, 0.0)
    stages = staged(low, high, 16)
    assert stages[-1].i_s == pytest.approx(1e-6)
    assert stages[-1].n_phi_t == pytest.approx(0.1)
    assert stages[7].i_s == pytest.approx(math.sqrt(8e-6 * 1e-6))
    assert all(a.i_s > b.i_s for a, b in zip(stages, stages[1:]))
    same = converter(staged(low, low, 16))
    assert same.p_av == pytest.approx(converter(uniform(16, 8e-6, 0.2)).p_av, rel=1e-12)


def test_fixed_inductor_at_method_value():
    design = best_saturation_current(22, 0.036, **THESIS)
    tuning = tune(design, design.l_r)
    assert tuning.p_av_res == pytest.approx(design.p_av, rel=1e-6)
    assert tuning.c_res == pytest.approx(design.c_r * design.q_ret ** 2 / (design.q_ret ** 2 + 1), rel=1e-6)
    assert tuning.p_av_power <= tuning.p_av_res
