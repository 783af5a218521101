"""Pump and match sizing by the minimum-available-power method, from diode sweeps at each corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq, minimize_scalar
from scipy.special import i0e, i1e

from model.diode import V_MAX, V_MIN, FitError, ShockleyFit, fit_shockley, read_sweep
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "diode.sp"

# Design inputs (lentune architecture, section The match and the pump)
R_ANT = 50.0
Q_IND = 8.0
V_LOAD = 1.0
I_LOAD = 1.0e-6
I_DRAW = 0.2e-6  # limiter and power-good at ff 70 C, a round worst case
ALPHA_P = 0.95
FREQ = 900e6
STAGES = (6, 8, 10, 12, 14, 16)
WIDTHS = (0.42, 0.84, 1.26)
TEMPERATURES = {"tt": 27, "ss": 0, "ff": 70}
SWEEP_FILES = ("diode_vsb0.txt", "diode_vsb1.txt")
SWEEP_SOURCES = (0.0, 1.0)
INDUCTORS_NH = (35, 40, 45, 50, 55, 60)


@dataclass(frozen=True)
class Converter:
    stages: int
    i_s: float  # first stage
    v_a: float  # peak RF voltage at the pump input
    p_in: float
    r_in: float
    q_ret: float
    x: float
    l_r: float
    c_r: float
    p_av: float
    v_d_min: float
    v_d_max: float

    @property
    def p_av_dbm(self):
        return dbm(self.p_av)


@dataclass(frozen=True)
class Tuning:
    inductance: float
    c_power: float  # shunt C that delivers the most power, as the trim search finds it
    p_av_power: float
    s11_db_power: float
    c_res: float  # shunt C for a real port impedance, larger root
    p_av_res: float


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def bessel_ratio(v):
    return i1e(v) / i0e(v)


def log_i0(v):
    return math.log(i0e(v)) + abs(v)


def converter(diodes, v_load=V_LOAD, i_load=I_LOAD + I_DRAW, alpha_p=ALPHA_P,
              r_ant=R_ANT, q_ind=Q_IND, freq=FREQ):
    """Pump of these stages (one Shockley fit each, first stage first) behind the thesis's L-match.

    Every stage carries the load current, so stage k drops
    n phi_t,k ln(I0(alpha V_A / n phi_t,k) / (1 + I_L / I_S,k)) and the drops add
    up to V_L. The input power is the sum of the stages' terms. With identical
    stages both reduce to the thesis's equations.
    """
    def output(v_a):
        return sum(d.n_phi_t * (log_i0(alpha_p * v_a / d.n_phi_t) - math.log1p(i_load / d.i_s))
                   for d in diodes)

    high = 0.01
    while output(high) < v_load:
        high *= 2
        if high > 100:
            raise ValueError("no input amplitude reaches %.3g V" % v_load)
    v_a = brentq(lambda v: output(v) - v_load, 0.0, high, xtol=1e-12, rtol=1e-12)

    p_in = sum((i_load + d.i_s) * alpha_p * v_a * bessel_ratio(alpha_p * v_a / d.n_phi_t)
               for d in diodes)
    r_in = v_a ** 2 / (2 * p_in)

    # Q_ret from R_in = Q_ind (Q_ret^2 + 1) R_ant / (Q_ret + Q_ind), positive root
    a = q_ind * r_ant
    q_ret = (r_in + math.sqrt(r_in ** 2 - 4 * a * (a - r_in * q_ind))) / (2 * a)
    v_ant = 2 * v_a * (q_ret + q_ind) / (q_ind * math.sqrt(q_ret ** 2 + 1))
    x = q_ret * q_ind * r_ant / (q_ret + q_ind)
    omega = 2 * math.pi * freq
    return Converter(stages=len(diodes), i_s=diodes[0].i_s, v_a=v_a, p_in=p_in, r_in=r_in,
                     q_ret=q_ret, x=x, l_r=x / omega, c_r=1 / (omega * x),
                     p_av=v_ant ** 2 / (8 * r_ant),
                     v_d_min=-(v_a + v_load / len(diodes)), v_d_max=v_a - v_load / len(diodes))


def uniform(stages, i_s, n_phi_t):
    return [ShockleyFit(i_s, n_phi_t, V_MIN, V_MAX, 0.0)] * stages


def best_saturation_current(stages, n_phi_t, **inputs):
    """Identical stages: the I_S that needs the least available power."""
    def cost(log_i_s):
        return converter(uniform(stages, math.exp(log_i_s), n_phi_t), **inputs).p_av
    found = minimize_scalar(cost, bounds=(math.log(1e-10), math.log(1e-3)), method="bounded",
                            options={"xatol": 1e-9})
    return converter(uniform(stages, math.exp(found.x), n_phi_t), **inputs)


def staged(fit_low, fit_high, stages, v_load=V_LOAD, sources=SWEEP_SOURCES):
    """One fit per stage from the two sweeps.

    The source of stage k sits k V_L / N above the substrate. ln I_S and
    n phi_t are interpolated linearly in V_SB between the two sweeps.
    """
    low, high = sources
    result = []
    for k in range(1, stages + 1):
        share = (k * v_load / stages - low) / (high - low)
        log_i_s = (1 - share) * math.log(fit_low.i_s) + share * math.log(fit_high.i_s)
        n_phi_t = (1 - share) * fit_low.n_phi_t + share * fit_high.n_phi_t
        result.append(ShockleyFit(math.exp(log_i_s), n_phi_t, fit_low.v_min, fit_low.v_max, 0.0))
    return result


def tune(pump, inductance, r_ant=R_ANT, q_ind=Q_IND, freq=FREQ):
    """A fixed inductor with the shunt C swept, the pump taken as R_in in parallel with C."""
    omega = 2 * math.pi * freq
    x_l = omega * inductance
    r_series = x_l / q_ind

    def port(c):
        load = 1 / (1 / pump.r_in + 1j * omega * c)
        return load, r_series + 1j * x_l + load

    def efficiency(c):
        load, z_in = port(c)
        return 4 * r_ant * load.real / abs(r_ant + z_in) ** 2

    resonance = 1 / (omega * x_l)
    found = minimize_scalar(lambda c: -efficiency(c), bounds=(0.2 * resonance, 5 * resonance),
                            method="bounded", options={"xatol": 1e-19})
    c_power = found.x
    z_in = port(c_power)[1]
    s11_db = 20 * math.log10(abs((z_in - r_ant) / (z_in + r_ant)))

    r = pump.r_in
    discriminant = (omega * r ** 2) ** 2 - 4 * (x_l * omega * r) ** 2
    if discriminant < 0:
        c_res = p_av_res = math.nan
    else:
        c_res = (omega * r ** 2 + math.sqrt(discriminant)) / (2 * x_l * (omega * r) ** 2)
        p_av_res = pump.p_in / efficiency(c_res)
    return Tuning(inductance=inductance, c_power=c_power, p_av_power=pump.p_in / efficiency(c_power),
                  s11_db_power=s11_db, c_res=c_res, p_av_res=p_av_res)


# Thesis check: the normalised minimum-power function of the matched converter

def matched_optimum(k_ca):
    """Normalised design at minimum available power for a converter constant k_CA.

    Returns I_S/I_L, v_AP = alpha V_A / n phi_t, P_AV/P_L, X/(Q_ind R_ant) and Q_ret/Q_ind.
    """
    def amplitude(x):
        # I0(v) = (1 + 1/x) exp(1/x), the condition for the most efficient N
        target = math.log1p(1 / x) + 1 / x
        return brentq(lambda v: log_i0(v) - target, 1e-9, 1e3)

    def inverse_constant(x):
        v = amplitude(x)
        ratio = bessel_ratio(v)
        core = (1 + x) * ratio ** 2
        return 2 * x * (1 + x) * (core - 1) ** 2 / (core + ratio / v - 1)

    x = brentq(lambda x: inverse_constant(x) - 1 / k_ca, 0.05, 50)
    v = amplitude(x)
    r_in_norm = (1 / k_ca) / (2 * x * (1 + x)) * v / bessel_ratio(v)
    v_ant_q = v * (1 + math.sqrt(1 + 4 / r_in_norm))
    q_ret_norm = 0.25 * (v_ant_q / v) ** 2 * r_in_norm - 1
    return {"is_il": x, "v_ap": v, "pav_pl": v_ant_q ** 2 / (8 * k_ca),
            "x_qr": q_ret_norm / (q_ret_norm + 1), "qret_qind": q_ret_norm}


def converter_constant(n_phi_t, v_load=V_LOAD, i_load=I_LOAD + I_DRAW, alpha_p=ALPHA_P,
                       r_ant=R_ANT, q_ind=Q_IND):
    return r_ant * v_load * i_load * (alpha_p * q_ind / n_phi_t) ** 2


# Diode sweeps

@dataclass(frozen=True)
class Sweeps:
    corner: str
    width: float
    curves: tuple  # (voltage, current) at each V_SB of SWEEP_SOURCES

    @classmethod
    def read(cls, corner, width, folder):
        return cls(corner, width, tuple(read_sweep(Path(folder) / name) for name in SWEEP_FILES))

    def fits(self, v_min=V_MIN, v_max=V_MAX):
        return tuple(fit_shockley(voltage, current, v_min, v_max) for voltage, current in self.curves)

    def swing_fits(self, stages, rounds=20):
        """Fits over the pump's own diode swing, clipped to the sweep, repeated until it settles."""
        sweep_min = max(voltage[0] for voltage, _ in self.curves)
        sweep_max = min(voltage[-1] for voltage, _ in self.curves)
        window = (V_MIN, V_MAX)
        for _ in range(rounds):
            fits = self.fits(*window)
            pump = converter(staged(*fits, stages))
            new = (max(pump.v_d_min, sweep_min), min(pump.v_d_max, sweep_max))
            if max(abs(new[0] - window[0]), abs(new[1] - window[1])) < 1e-4:
                return fits, pump
            window = new
        raise FitError("fit window did not settle for %s, W %.2f um" % (self.corner, self.width))


def corner_deck(corner, width, pdk_root):
    lines = BENCH.read_text().splitlines()
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = [lines[0], ".lib %s %s" % (library, corner), ".temp %d" % TEMPERATURES[corner]]
    body, replaced = re.subn(r"(?m)^\.param wd=\S+", ".param wd=%g" % width, "\n".join(lines[1:]))
    if replaced != 1:
        raise RuntimeError("%s has no single '.param wd=' line" % BENCH)
    return "\n".join(header) + "\n" + body + "\n"


def run_sweep(corner, width, work, pdk_root):
    folder = Path(work) / ("%s_w%s" % (corner, ("%g" % width).replace(".", "p")))
    folder.mkdir(parents=True, exist_ok=True)
    for name in SWEEP_FILES:
        (folder / name).unlink(missing_ok=True)
    (folder / "diode.sp").write_text(corner_deck(corner, width, pdk_root))

    # The kit's models need the HSPICE compatibility mode, which ngspice reads from .spiceinit
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "diode.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?mi)^error", run.stdout + run.stderr):
        raise RuntimeError("ngspice failed in %s, see run.log" % folder)
    return Sweeps.read(corner, width, folder)


# Report

def print_fits(corner, fits):
    print("Shockley fits at %s %d C over %.2f to %.2f V" % (corner, TEMPERATURES[corner], V_MIN, V_MAX))
    print("  %6s %5s %9s %10s %8s" % ("W um", "V_SB", "I_S uA", "nphi mV", "rms %"))
    for width, pair in fits.items():
        for source, fit in zip(SWEEP_SOURCES, pair):
            print("  %6.2f %5.1f %9.3f %10.1f %8.2f" % (width, source, fit.i_s * 1e6,
                                                       fit.n_phi_t * 1e3, fit.rms_error * 100))


def print_designs(title, rows):
    print(title)
    print("  %4s %6s %9s %8s %8s %8s %9s %7s %7s %7s %15s" % (
        "N", "W um", "P_AV dBm", "I_S uA", "X ohm", "L_R nH", "C_R fF", "R_in k", "Q_ret",
        "V_A mV", "swing mV"))
    for width, design in rows:
        print("  %4d %6s %9.2f %8.3f %8.1f %8.2f %9.1f %7.2f %7.2f %7.1f %7.0f %7.0f" % (
            design.stages, "%.2f" % width if width else "-", design.p_av_dbm, design.i_s * 1e6,
            design.x, design.l_r * 1e9, design.c_r * 1e15, design.r_in / 1e3, design.q_ret,
            design.v_a * 1e3, design.v_d_min * 1e3, design.v_d_max * 1e3))


def report_corner(corner, fits):
    print_fits(corner, fits)
    narrow = fits[min(fits)][0]
    print()
    print_designs("Method optimum at %s: identical stages, n phi_t %.1f mV (W %.2f um, V_SB 0), k_CA %.3g"
                  % (corner, narrow.n_phi_t * 1e3, min(fits), converter_constant(narrow.n_phi_t)),
                  [(None, best_saturation_current(n, narrow.n_phi_t)) for n in STAGES])
    print()
    print_designs("Native device at %s: every stage with the V_SB = 0 fit" % corner,
                  [(w, converter(uniform(n, fits[w][0].i_s, fits[w][0].n_phi_t)))
                   for w in fits for n in STAGES])
    print()
    print_designs("Native device at %s: one fit per stage source voltage, I_S of the first stage" % corner,
                  [(w, converter(staged(*fits[w], n))) for w in fits for n in STAGES])
    print()


def report_design(sweeps, stages, width, inductance, sizing_corner):
    pumps = {corner: converter(staged(*sweeps[corner][width].fits(), stages)) for corner in sweeps}
    method_l = pumps[sizing_corner].l_r if sizing_corner in pumps else None

    print("Inductor for N = %d, W = %.2f um (one fit per stage, C tuned for the most power)" % (stages, width))
    print("  %8s" % "L nH" + "".join(" %7s %9s" % (corner + " dBm", "S11 dB") for corner in pumps))
    choices = sorted(set([nh * 1e-9 for nh in INDUCTORS_NH] + [inductance]
                         + ([method_l] if method_l else [])))
    for value in choices:
        cells = []
        for pump in pumps.values():
            tuning = tune(pump, value)
            cells.append(" %7.2f %9.1f" % (dbm(tuning.p_av_power), tuning.s11_db_power))
        note = ""
        if method_l and value == method_l:
            note = "  method at %s" % sizing_corner
        elif value == inductance:
            note = "  chosen"
        print("  %8.1f" % (value * 1e9) + "".join(cells) + note)
    print()

    print("Design N = %d, W = %.2f um, L = %.1f nH (Q %g)" % (stages, width, inductance * 1e9, Q_IND))
    print("  %6s %10s %8s %8s %9s %8s %10s %8s %8s %13s" % (
        "corner", "method dBm", "C fF", "dBm", "S11 dB", "C_res fF", "C_res dBm", "R_in k", "V_A mV",
        "swing fit dBm"))
    for corner, pump in pumps.items():
        tuning = tune(pump, inductance)
        _, swing_pump = sweeps[corner][width].swing_fits(stages)
        swing_tuning = tune(swing_pump, inductance)
        print("  %6s %10.2f %8.1f %8.2f %9.1f %8.1f %10.2f %8.2f %8.1f %13.2f" % (
            corner, pump.p_av_dbm, tuning.c_power * 1e15, dbm(tuning.p_av_power), tuning.s11_db_power,
            tuning.c_res * 1e15, dbm(tuning.p_av_res), pump.r_in / 1e3, pump.v_a * 1e3,
            dbm(swing_tuning.p_av_power)))
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sizing", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=sorted(TEMPERATURES))
    parser.add_argument("--stages", type=int, default=16)
    parser.add_argument("--width", type=float, default=0.42, help="um")
    parser.add_argument("--inductor", type=float, default=45.0, help="nH")
    parser.add_argument("--size-at", default="ff", choices=sorted(TEMPERATURES))
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"),
                        help="folder for the ngspice runs")
    parser.add_argument("--runs", help="read the W = 0.42 um sweeps from DIR/CORNER/ instead, for example "
                                       "build/signoff/lentune.sim.diode/spec/diode after a signoff sim run "
                                       "(which keeps the last corner only)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        if arguments.runs:
            if arguments.width != WIDTHS[0]:
                raise ValueError("bench runs hold W = %.2f um only" % WIDTHS[0])
            sweeps = {corner: {WIDTHS[0]: Sweeps.read(corner, WIDTHS[0], Path(arguments.runs) / corner)}
                      for corner in arguments.corners}
        else:
            widths = sorted(set(WIDTHS) | {arguments.width})
            pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
            jobs = [(corner, width) for corner in arguments.corners for width in widths]
            with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
                done = list(pool.map(lambda job: run_sweep(*job, arguments.work, pdk_root), jobs))
            sweeps = {corner: {} for corner in arguments.corners}
            for run in done:
                sweeps[run.corner][run.width] = run

        for corner in arguments.corners:
            report_corner(corner, {width: run.fits() for width, run in sweeps[corner].items()})
        report_design(sweeps, arguments.stages, arguments.width, arguments.inductor * 1e-9,
                      arguments.size_at)
    except (RuntimeError, FitError, MeasurementError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
