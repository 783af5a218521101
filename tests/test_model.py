import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

from model.harvester import Bank, Draw, Harvester, Match, Thresholds, charge_time, crossing
from model.measure import MeasurementError
from model.pump import Ladder, ModelError, NativeDiode, ShockleyDiode, climb, current_grid, solve, tabulate

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_blocks  # noqa: E402
from model_blocks import BlockError  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREQ = 900e6
OMEGA = 2 * math.pi * FREQ


def flat_draw():
    tiny = [(0.5, 1e-18), (2.0, 1e-18)]
    return Draw(tiny, tiny)


# Design example of "Modelling and design of multistage rectifiers for
# ultra-low-voltage operation", chapter 3 (the converter with matching at
# minimum available power): R_ant 50 ohm, V_L 1 V, I_L 1 uA, n phi_t 36 mV,
# alpha_P 0.99, Q_ind 8, 900 MHz give I_S 780 nA, N 22, X 216 ohm,
# P_AVmin 9.3 uW, V_A 133 mV and R_in 2070 ohm. The figures are read from the
# thesis's graphs, so they hold to a few percent.

def thesis_harvester():
    diode = ShockleyDiode(780e-9, 0.036)
    table = tabulate(diode, Ladder.ideal(22, 0.99), np.linspace(0.01, 0.4, 40), np.linspace(0, 1.6, 161),
                     currents=current_grid(-0.77e-6, 40e-6, 80))
    reactance = 216.0
    bank = Bank([0.0, 2.0], [[1j / reactance] * 16] * 2)
    return Harvester(table, lambda vout: 0.0, bank, flat_draw(), Thresholds(0.0, 0.0), 100e-12,
                     Match(reactance / OMEGA, 8.0, FREQ), 9.3e-6)


def test_thesis_design_example():
    harvester = thesis_harvester()
    vout = harvester.vout_into(1e-6, 0)
    amplitude, current, admittance = harvester.operating_point(vout, 0)
    assert vout == pytest.approx(1.0, abs=0.02)
    assert amplitude == pytest.approx(0.133, rel=0.03)
    assert 1 / admittance.real == pytest.approx(2070, rel=0.05)
    assert abs(harvester.s11(vout, 0)) < 0.1


def test_pump_matches_thesis_output_equation():
    # V_L / (N n phi_t) = ln(I0(alpha V_A / n phi_t) / (1 + I_L / I_S))
    diode = ShockleyDiode(780e-9, 0.036)
    amplitude = 0.133
    expected = 22 * 0.036 * math.log(i0(0.99 * amplitude / 0.036) / (1 + 1e-6 / 780e-9))
    current, nodes, _ = solve(diode, Ladder.ideal(22, 0.99), amplitude, expected)
    assert current == pytest.approx(1e-6, rel=1e-3)
    assert nodes[-1] == pytest.approx(expected, abs=1e-6)


# start-up

def test_startup_linear_current():
    # I(V) = I0 - k V: t = C / k ln(I0 / (I0 - k V_end))
    cout, start, slope = 100e-12, 3e-6, 2e-6
    expected = cout / slope * math.log(start / (start - slope * 0.9))
    assert charge_time(cout, lambda v: start - slope * v, 0.9) == pytest.approx(expected, rel=1e-9)
    assert charge_time(cout, lambda v: 2e-6, 0.9) == pytest.approx(100e-12 * 0.9 / 2e-6, rel=1e-12)


def test_startup_with_state_edge_and_stall():
    step = lambda v: 2e-6 if v < 0.5 else 1e-6  # noqa: E731
    expected = 100e-12 * (0.5 / 2e-6 + 0.4 / 1e-6)
    assert charge_time(100e-12, step, 0.9, edges=[0.5]) == pytest.approx(expected, rel=1e-9)
    assert charge_time(100e-12, lambda v: 1e-6 - 2e-6 * v, 0.9) == math.inf


# bracketing search

def test_crossing_known_curve():
    assert crossing(lambda v: 2e-6 * (1 - v), 1e-6) == pytest.approx(0.5, abs=1e-6)
    assert crossing(lambda v: 3e-6 * math.exp(-v / 0.4), 1e-6) == pytest.approx(0.4 * math.log(3), abs=1e-6)


def test_crossing_at_state_edges():
    # a drop through the load at an edge stops the rail there
    drop = lambda v: 1.5e-6 if v < 0.8 else 0.9e-6  # noqa: E731
    assert crossing(drop, 1e-6, edges=[0.8]) == pytest.approx(0.8)
    # a curve that falls through the load below an upward jump stops below it
    jump = lambda v: 2e-6 * (1 - v) if v < 0.8 else 3e-6  # noqa: E731
    assert crossing(jump, 1e-6, edges=[0.8]) == pytest.approx(0.5, abs=1e-6)


def test_crossing_refuses():
    with pytest.raises(ModelError):
        crossing(lambda v: 0.5e-6, 1e-6)
    with pytest.raises(ModelError):
        crossing(lambda v: 2e-6, 1e-6, top=1.5)


# a diode whose source terminal changes within the cycle

def body_table():
    """I = I_S(V_low) expm1(V / n phi_t), with I_S falling tenfold per volt of source level."""
    voltage = np.linspace(-1.0, 0.6, 321)
    levels = np.linspace(-0.4, 2.0, 13)
    i_s = 1e-6 * 10 ** (-levels)
    return voltage, levels, i_s[None, :] * np.expm1(voltage[:, None] / 0.1)


def exact_mean(anode, anode_swing, cathode, cathode_swing, amplitude, phases=8192):
    theta = np.linspace(0, 2 * np.pi, phases, endpoint=False)
    v_anode = anode + anode_swing * amplitude * np.cos(theta)
    v_cathode = cathode + cathode_swing * amplitude * np.cos(theta)
    low = np.minimum(v_anode, v_cathode)
    return np.mean(1e-6 * 10 ** (-low) * np.expm1((v_anode - v_cathode) / 0.1))


def test_diode_source_follows_lower_terminal():
    diode = NativeDiode(*body_table())
    ladder = Ladder.ideal(2, 1.0)
    amplitude, current = 0.3, 0.2e-6
    nodes, _ = climb(diode, ladder, [amplitude], [current])
    middle, top = nodes[0, 1], nodes[0, 2]
    # the lower diode's cathode swings, the upper one's anode does
    assert exact_mean(0.0, 0.0, middle, 1.0, amplitude) == pytest.approx(current, rel=0.01)
    assert exact_mean(middle, 1.0, top, 0.0, amplitude) == pytest.approx(current, rel=0.01)

    # with the body bias taken from the cathode throughout, the upper diode
    # would carry a clearly different current
    theta = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    v_anode = middle + amplitude * np.cos(theta)
    fixed = np.mean(1e-6 * 10 ** (-top) * np.expm1((v_anode - top) / 0.1))
    assert abs(fixed / current - 1) > 0.2


def test_diode_table_refused():
    voltage, levels, table = body_table()
    with pytest.raises(ModelError):
        NativeDiode(voltage, levels, -table)
    with pytest.raises(ModelError):
        NativeDiode(voltage, levels, table[:, :3][:, :2])
    garbled = table.copy()
    garbled[10, 4] = np.nan
    with pytest.raises(ModelError):
        NativeDiode(voltage, levels, garbled)


# block runs

def pump_log(skip=None):
    lines = []
    for level in model_blocks.PUMP_LEVELS:
        lines.append("pump %g input = 1.0e-7 4.2e-4" % level)
        for k in range(1, 16):
            lines.append("pump %g node %d = %.4f 0.001" % (level, k, 0.99 if k % 2 else 0.002))
    return "\n".join(line for index, line in enumerate(lines) if index != skip) + "\n"


def bank_log(skip=None):
    lines = ["bank %g code %d = 2.0e-5 %.4e" % (level, code, OMEGA * (500e-15 + code * 14e-15))
             for level in model_blocks.BANK_LEVELS for code in range(16)]
    return "\n".join(line for index, line in enumerate(lines) if index != skip) + "\n"


def draw_log(pg_up=0.0, edges="0.000789 0.000949 0.0012"):
    _, reads = model_blocks.staircase()
    lines = []
    for stage, level, _, _ in reads:
        pg = pg_up if stage == "up" else level
        lines.append("draw %s %g = %.4e %.4g %.6g" % (stage, level, 1e-8 * (1 + level), pg, level))
    if edges is not None:
        lines.append("edges = " + edges)
    return "\n".join(lines) + "\n"


def test_block_logs_read():
    ladder, capacitance = model_blocks.parse_pump(pump_log())
    assert ladder.stages == 16
    assert capacitance[0] == pytest.approx(4.2e-4 / OMEGA)
    bank = model_blocks.parse_bank(bank_log())
    assert bank.at(3, 1.0).imag / OMEGA == pytest.approx(542e-15, rel=1e-4)
    draw, thresholds, rising = model_blocks.parse_draw(draw_log())
    assert thresholds.release == pytest.approx(0.789, abs=1e-6)
    assert thresholds.falling_trip < rising
    assert draw.at(1.2, True) > draw.at(0.5, False)
    assert model_blocks.parse_cout("cout = 1.0026e-10\n") == pytest.approx(100.26e-12)


@pytest.mark.parametrize("skip", [0, 17, 159])
def test_pump_log_missing_line(skip):
    with pytest.raises(BlockError):
        model_blocks.parse_pump(pump_log(skip))


def test_bank_log_missing_and_garbled():
    with pytest.raises(BlockError):
        model_blocks.parse_bank(bank_log(skip=40))
    with pytest.raises(BlockError):
        model_blocks.parse_bank(bank_log().replace("code 5 = 2.0e-5", "code 5 = 2.0e-5x", 1))


def test_draw_log_refused():
    with pytest.raises(BlockError):
        model_blocks.parse_draw(draw_log(edges=None))
    with pytest.raises(BlockError):
        model_blocks.parse_draw(draw_log(edges="-1 0.000949 0.0012"))
    with pytest.raises(BlockError):
        model_blocks.parse_draw(draw_log(pg_up=0.9))


@pytest.mark.parametrize("case", ["model_cout_missing.log", "model_cout_garbled.log"])
def test_cout_log_refused(case):
    with pytest.raises(BlockError):
        model_blocks.parse_cout((CASES / case).read_text())


def test_diode_sweeps_refused(tmp_path):
    with pytest.raises(MeasurementError):
        model_blocks.read_diode(tmp_path)
    for index in range(len(model_blocks.DIODE_LEVELS)):
        forward = np.arange(0, 0.6 + 1e-9, 0.005)
        reverse = np.arange(0, 1.0 + 1e-9, 0.005)
        np.savetxt(tmp_path / ("diode_fwd_%d.txt" % index), np.column_stack([forward, 1e-6 * np.expm1(forward / 0.1)]))
        np.savetxt(tmp_path / ("diode_rev_%d.txt" % index), np.column_stack([reverse, -1e-6 * np.expm1(reverse / 0.1)]))
    assert model_blocks.read_diode(tmp_path).table.shape == (321, 13)
    (tmp_path / "diode_rev_4.txt").write_text((CASES / "model_diode_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        model_blocks.read_diode(tmp_path)


def test_diode_geometry():
    text = (CASES / "model_rect.spice").read_text()
    assert model_blocks.diode_geometry(text) == "w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    with pytest.raises(BlockError):
        model_blocks.diode_geometry(text.replace("w=0.42 l=0.5", "w=0.84 l=0.5", 1))
    with pytest.raises(BlockError):
        model_blocks.diode_geometry("* no pump here\n")
