"""Power budget of the pump at one corner: where the available power goes at -14 dBm, VOUT held."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from held import FREQ, PIN_DBM, STAGES, TAP, VOUT, BenchError, tester  # noqa: E402
from trim import match_params  # noqa: E402

# one unbroken run from the ideal ladder, of which the last 300 cycles are kept
CYCLES = 2400
KEPT = 300

# The model reports the channel current as a magnitude, so the sign is taken
# from the diode's own voltage (gate and drain are the anode)
DIODE = "@m.xrect.xm%d.msky130_fd_pr__nfet_03v3_nvt[id]"


def node(stage):
    if stage == 0:
        return "0"
    if stage == STAGES:
        return "vout_rect"
    return "vplate" if stage == TAP else "xrect.n%d" % stage


def deck(code, vout):
    period = 1 / FREQ
    ic = " ".join("v(%s)=%.6g" % (node(stage), vout * stage / STAGES) for stage in range(1, STAGES))
    currents = ["i(vport)", "i(vhold)", "i(vrect_rf)", "i(vbank_rf)", "i(vrect_out)", "i(vlim)", "i(vpg)"]
    voltages = ["v(port)", "v(rf)"] + ["v(%s)" % node(stage) for stage in range(1, STAGES)]
    diodes = [DIODE % stage for stage in range(1, STAGES + 1)]
    vectors = currents + voltages + diodes
    return f"""* lentune budget: pump, bank, limiter and power good apart, with current probes
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{tester(code, vout)}

vrect_rf rf rf_rect 0
vbank_rf rf rf_bank 0
vrect_out vout_rect vout 0
vlim vout vout_lim 0
vpg vout vout_pg 0
xrect rf_rect vout_rect vplate 0 lentune_rect
xbank rf_bank vout vplate t3 t2 t1 t0 0 lentune_bank
xlim vout_lim 0 lentune_limiter
xpg vout_pg vref pg vload 0 ready lentune_power_good
xcout vout 0 lentune_cout

.ic v(vout)={vout} v(vout_rect)={vout}{" v(pg)=0" if vout < 0.95 else ""} {ic}
.tran {period / 100:.10g} {CYCLES * period:.10g} {(CYCLES - KEPT) * period:.10g} {period / 40:.10g}

.control
set num_threads=1
save {" ".join(vectors)}
run
wrdata budget.txt {" ".join(vectors)}
.endc
.end
""", len(vectors)


def main():
    code = int(os.environ.get("BUDGET_CODE", "9"))
    vout = float(os.environ.get("BUDGET_VOUT", VOUT))
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, count = deck(code, vout)
    (folder / "budget.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "budget.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasurementError("ngspice failed, see budget.log")
    names = ["i_port", "i_hold", "i_rect_rf", "i_bank_rf", "i_rect_out", "i_lim", "i_pg", "v_port", "v_rf"]
    names += ["v%d" % stage for stage in range(1, STAGES)] + ["id%d" % stage for stage in range(1, STAGES + 1)]
    if len(names) != count:
        raise measure.MeasurementError("%d names for %d vectors" % (len(names), count))
    wave = measure.read_wrdata(folder / "budget.txt", names)
    time = wave["time"]
    start, stop = measure.whole_cycles(time, FREQ, 100)

    def mean(values):
        return measure.window_mean(time, values, start, stop)

    settling = measure.remaining_error(time, wave["i_hold"], FREQ, 50)
    p_avail = 1e-3 * 10 ** (PIN_DBM / 10)
    s11 = measure.s11(time, wave["v_port"], wave["i_port"], FREQ, 100)
    p_port = mean(wave["v_port"] * wave["i_port"])
    lmatch, qmatch = match_params()
    series = 2 * math.pi * FREQ * lmatch / qmatch
    p_inductor = mean(wave["i_port"] ** 2 * series)
    p_bank = mean(wave["v_rf"] * wave["i_bank_rf"])
    p_pump = mean(wave["v_rf"] * wave["i_rect_rf"])
    i_net = mean(wave["i_hold"])
    i_gross = mean(wave["i_rect_out"])
    i_lim = mean(wave["i_lim"])
    i_pg = mean(wave["i_pg"])

    print("# code %d, VOUT %.3g V, last 100 of %d unbroken cycles, remaining error %.3g nA"
          % (code, vout, CYCLES, settling.error * 1e9))
    print("# %-34s %10s %8s" % ("where the power goes", "uW", "share"))
    rows = [("reflected, fundamental", abs(s11) ** 2 * p_avail),
            ("reflected, harmonics", p_avail - p_port - abs(s11) ** 2 * p_avail),
            ("inductor series loss", p_inductor),
            ("bank", p_bank),
            ("diodes", p_pump - i_gross * vout),
            ("limiter", i_lim * vout),
            ("power good", i_pg * vout),
            ("delivered into VOUT", i_net * vout)]
    for label, power in rows:
        print("# %-34s %10.4g %7.2f%%" % (label, power * 1e6, 100 * power / p_avail))
    unaccounted = p_avail - sum(power for _, power in rows)
    print("# %-34s %10.4g %7.2f%%" % ("not accounted for", unaccounted * 1e6, 100 * unaccounted / p_avail))
    print("# pump input %.4g uW, gross output %.4g uA, net %.4g uA" % (p_pump * 1e6, i_gross * 1e6, i_net * 1e6))

    print("# %5s %9s %9s %9s %9s %9s %9s" % ("stage", "V_SB V", "mean uA", "fwd uA", "rev uA", "loss uW", "rev/net"))
    for stage in range(1, STAGES + 1):
        anode = wave["v%d" % (stage - 1)] if stage > 1 else np.zeros_like(time)
        cathode = wave["v%d" % stage] if stage < STAGES else np.full_like(time, vout)
        current = wave["id%d" % stage] * np.sign(anode - cathode)
        forward = mean(np.clip(current, 0, None))
        reverse = -mean(np.clip(current, None, 0))
        loss = mean((anode - cathode) * current)
        print("# %5d %9.3f %9.4g %9.4g %9.4g %9.4g %9.3g"
              % (stage, mean(cathode), mean(current) * 1e6, forward * 1e6, reverse * 1e6, loss * 1e6,
                 reverse / i_net if i_net else math.nan))
    print("budget_net_ua = %.5g" % (i_net * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, BenchError, IndexError, ValueError) as error:
        print("budget: %s" % error, file=sys.stderr)
        sys.exit(1)
