"""Trim bench: the production trim search run on settled transistor readings at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, trim  # noqa: E402

FREQ = 900e6
VOUT = 1.0
PIN_DBM = -14.0
STAGES = 16
CODES = 16
CENTRE = 7

SETTLE_CYCLES = 900
READING_CYCLES = 300
DRIFT_LIMIT_PCT = 1.0
EXTENSIONS = 3

# the bank's off plates are biased from ladder node 10
TAP = 10
LADDER = ["xdut.xrect.n%d" % k if k != TAP else "xdut.vplate" for k in range(1, STAGES)]


class BenchError(Exception):
    pass


def match_params():
    text = (ROOT / "benches" / "match.inc").read_text()
    values = {}
    for name in ("lmatch", "qmatch"):
        found = re.search(r"^\.param %s = (\S+)" % name, text, re.M)
        if not found:
            raise BenchError("match.inc has no %s" % name)
        values[name] = spice_number(found.group(1))
    return values["lmatch"], values["qmatch"]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise BenchError("can't read the number %r" % text)
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


class Corner:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.runs = 0

    def ngspice(self, name, body):
        deck = self.folder / (name + ".sp")
        deck.write_text("* lentune trim bench: %s\n.include %s\n.include %s\n%s\n.end\n"
                        % (name, self.header, self.netlist, body))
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


def macro_deck(code, state, cycles, out):
    period = 1 / FREQ
    ic = " ".join("v(%s)=%.10g" % (node, value) for node, value in zip(LADDER, state))
    saves = " ".join("v(%s)" % node for node in LADDER)
    state_meas = "\n".join("meas tran s%d avg v(%s) from=%.10g to=%.10g\necho \"state %d = $&s%d\""
                           % (k, node, (cycles - 1) * period, cycles * period, k, k)
                           for k, node in enumerate(LADDER))
    return f""".include {ROOT}/spice/lentune.spice
.param pin_dbm = {PIN_DBM}
.param pavail = {{1m * pwr(10, pin_dbm / 10)}}
.param vamp = {{sqrt(8 * 50 * pavail)}}
.include {ROOT}/benches/match.inc

vhold hold 0 {VOUT}
rhold hold vout 1
vref_src vref_in 0 0.475
rref vref_in vref 10k
{straps(code)}
xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

.ic v(vout)={VOUT} {ic}
.tran {period / 100:.10g} {cycles * period:.10g} 0 {period / 40:.10g}

.control
set num_threads=1
save i(vhold) i(vport) v(port) v(pg) {saves}
run
{state_meas}
meas tran pg_min min v(pg) from={(cycles - 100) * period:.10g} to={cycles * period:.10g}
echo "pg = $&pg_min"
wrdata {out} v(port) i(vport) i(vhold)
.endc
"""


def ladder_start():
    return [VOUT * k / STAGES for k in range(1, STAGES)]


def parse_state(log):
    state = {}
    for found in re.finditer(r"^state (\d+) = (\S+)", log, re.M):
        state[int(found.group(1))] = float(found.group(2))
    if sorted(state) != list(range(len(LADDER))):
        raise BenchError("the ladder state was not measured")
    pg = re.search(r"^pg = (\S+)", log, re.M)
    if not pg:
        raise BenchError("PG was not measured")
    return [state[k] for k in range(len(LADDER))], float(pg.group(1))


class Tester:
    """Power readings at VOUT held at 1.0 V, each from the previous end state."""

    def __init__(self, corner):
        self.corner = corner
        self.state = ladder_start()
        self.last = {}

    def settle(self):
        """Long run from the ideal ladder; returns the main bench's reading (cycles 200 to 300)."""
        log = self.corner.ngspice("settle", macro_deck(CENTRE, self.state, SETTLE_CYCLES, "settle.txt"))
        self.state, _ = parse_state(log)
        wave = measure.read_wrdata(self.corner.folder / "settle.txt", ["v_port", "i_port", "i_hold"])
        window = wave["time"] <= 300 / FREQ * (1 + 1e-9)
        return measure.mean_current(wave["time"][window], wave["i_hold"][window], FREQ, 100)

    def run(self, code):
        for extension in range(EXTENSIONS + 1):
            name = "code%02d_%d" % (code, extension)
            log = self.corner.ngspice(name, macro_deck(code, self.state, READING_CYCLES, name + ".txt"))
            self.state, pg = parse_state(log)
            wave = measure.read_wrdata(self.corner.folder / (name + ".txt"), ["v_port", "i_port", "i_hold"])
            drift = measure.drift_pct(wave["time"], wave["i_hold"], FREQ)
            if abs(drift) <= DRIFT_LIMIT_PCT:
                break
        self.last[code] = (wave, drift, pg, extension)
        return wave, drift, pg, extension

    def read(self, code):
        wave, drift, pg, extension = self.run(code)
        iout = measure.mean_current(wave["time"], wave["i_hold"], FREQ, 100)
        print("# code %2d: %.4g uA, drift %.3g %%, PG %.3g V, %d extensions"
              % (code, iout * 1e6, drift, pg, extension))
        return iout * VOUT


def bank_deck(vplate):
    lines = [f".include {ROOT}/spice/lentune.spice",
             ".param b3=0 b2=0 b1=0 b0=0",
             "vrf rf 0 dc 0 ac 1",
             f"vout vout 0 {VOUT}",
             f"vplate vplate 0 {vplate:.10g}",
             "v3 t3 0 {b3}", "v2 t2 0 {b2}", "v1 t1 0 {b1}", "v0 t0 0 {b0}",
             "xbank rf vout vplate t3 t2 t1 t0 0 lentune_bank",
             ".control", "set num_threads=1"]
    for code in range(CODES):
        bits = [(code >> bit) & 1 for bit in range(4)]
        lines += ["alterparam b%d = %d" % (bit, bits[bit] * VOUT) for bit in range(4)]
        lines += ["reset", f"ac lin 1 {FREQ:.10g} {FREQ:.10g}",
                  "let y = -i(vrf)",
                  f"let cap = imag(y) / (2 * pi * {FREQ:.10g})",
                  "let con = real(y)",
                  f"echo \"bank {code} = $&cap $&con\""]
    lines += [".endc"]
    return "\n".join(lines)


def parse_bank(log):
    bank = {}
    for found in re.finditer(r"^bank (\d+) = (\S+) (\S+)", log, re.M):
        bank[int(found.group(1))] = complex(float(found.group(3)), 2 * math.pi * FREQ * float(found.group(2)))
    if sorted(bank) != list(range(CODES)):
        raise BenchError("the bank sweep gave %d of %d codes" % (len(bank), CODES))
    return bank


def resonance_capacitance(reactance, conductance):
    """Shunt C that makes the port impedance real: the larger root of B^2 - B/X + G^2 = 0."""
    disc = 1 / reactance ** 2 - 4 * conductance ** 2
    if disc < 0:
        raise BenchError("no L-match resonance: pump conductance %.3g S too high for X = %.1f ohm"
                         % (conductance, reactance))
    return (1 / reactance + math.sqrt(disc)) / 2 / (2 * math.pi * FREQ)


def main():
    corner = Corner()
    lmatch, qmatch = match_params()
    omega = 2 * math.pi * FREQ
    reactance = omega * lmatch
    series_loss = reactance / qmatch

    tester = Tester(corner)
    ideal_start = tester.settle()
    result = trim.search(tester.read, start=CENTRE, codes=CODES)
    settled = result.readings[CENTRE] / VOUT
    code = result.code
    wave, drift, pg, _ = tester.last[code]
    time = wave["time"]
    iout = result.reading / VOUT
    s11_db = measure.s11_db(time, wave["v_port"], wave["i_port"], FREQ, 100)

    # pump admittance: RF node admittance from the port, less the bank's
    bank = parse_bank(corner.ngspice("bank", bank_deck(tester.state[TAP - 1])))
    z_port = measure.impedance(time, wave["v_port"], wave["i_port"], FREQ, 100)
    y_node = 1 / (z_port - complex(series_loss, reactance))
    y_pump = y_node - bank[code]
    c_pump = y_pump.imag / omega
    capacitance = {k: bank[k].imag / omega + c_pump for k in range(CODES)}
    c_res = resonance_capacitance(reactance, y_pump.real)

    print("code = %d" % code)
    print("readings = %d" % result.count)
    print("iout_ua = %.5g" % (iout * 1e6))
    print("s11_db = %.4g" % s11_db)
    print("drift_pct = %.4g" % drift)
    print("pg_v = %.4g" % pg)
    print("pump_g_us = %.4g" % (y_pump.real * 1e6))
    print("pump_c_ff = %.4g" % (c_pump * 1e15))
    print("c_res_ff = %.5g" % (c_res * 1e15))
    print("cover_low_pct = %.4g" % (100 * (c_res - capacitance[0]) / c_res))
    print("cover_high_pct = %.4g" % (100 * (capacitance[CODES - 1] - c_res) / c_res))
    for k in range(CODES - 1):
        print("step_pct = %.4g" % (100 * (capacitance[k + 1] - capacitance[k]) / c_res))
    # the main bench's ideal ladder start against a settled start, both at the centre code
    print("ideal_start_ua = %.5g" % (ideal_start * 1e6))
    print("settled_ua = %.5g" % (settled * 1e6))
    print("start_error_pct = %.4g" % (100 * (ideal_start - settled) / settled))
    print("bank_loss_ratio = %.4g" % (y_pump.real / bank[code].real))
    print("units = %d" % corner.runs)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, measure.MeasurementError, KeyError) as error:
        print("trim bench: %s" % error, file=sys.stderr)
        sys.exit(1)
