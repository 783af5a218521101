"""Trim bench: the production trim search run on settled transistor readings at one corner."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, plates, trim  # noqa: E402
from held import (CENTRE, FREQ, LADDER, READING_CYCLES, VOUT, BenchError, Corner, Tester, sign_known,  # noqa: E402
                  within)

CODES = 16

# the cells simulated extracted, whose MIM plates Magic counts twice
DRAWN = ("lentune_bank", "lentune_rect")

# remaining error allowed in a search reading (A), and in the chosen code and
# its neighbours (share of the reading)
SEARCH_ERROR = 10e-9
CONFIRM_ERROR = 0.01

# pre-trip reading: VREF raised so that PG stays low just below the trip
PRETRIP_VOUT = 0.98
PRETRIP_VREF = 0.495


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


class Trimmer(Tester):
    """Power readings at VOUT held at 1.0 V; a new code starts from the last run's end state, as on the tester."""

    def read(self, code):
        reading, self.state, self.lengths[code] = self.held("code%02d" % code, code, self.state,
                                                             within(lambda current: SEARCH_ERROR))
        self.states[code] = self.state
        self.readings[code] = reading
        self.report("code %2d" % code, reading)
        return reading.current * VOUT

    def confirm(self, code):
        reading = self.readings[code]
        if abs(reading.settling.error) > CONFIRM_ERROR * abs(reading.current):
            reading, self.states[code], self.lengths[code] = self.held(
                "confirm%02d" % code, code, self.states[code], within(lambda current: CONFIRM_ERROR * abs(current)),
                cycles=2 * self.lengths[code])
            self.readings[code] = reading
            self.report("code %2d confirmed" % code, reading)
        return reading.current * VOUT

    def pretrip(self, code):
        """Net current into VOUT just below the trip with PG low, from the code's own ladder and bank.

        The comparator starts from its operating point with PG low, as on the
        way up, because restoring it would restore PG high.
        """
        state = {node: value * PRETRIP_VOUT / VOUT for node, value in self.states[code].items()
                 if node.startswith(("xdut.xrect.", "xdut.xbank.", "xdut.vplate"))}
        reading, _, _ = self.held("pretrip", code, state, sign_known(SEARCH_ERROR),
                                  cycles=self.lengths[code], vout=PRETRIP_VOUT, vref=PRETRIP_VREF, pg_low=True)
        self.report("pre-trip at code %d" % code, reading)
        return reading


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


def pump_deck(state):
    """The pump alone at the held reading's ladder voltages, each node biased through a choke."""
    lines = ["vrf rf 0 dc 0 ac 1", f"vout vout 0 {VOUT}", "xrect rf vout vplate 0 lentune_rect"]
    for k, node in enumerate(LADDER, start=1):
        inner = "vplate" if node == "xdut.vplate" else "xrect." + node.rsplit(".", 1)[1]
        lines += [f"vbias{k} bias{k} 0 {state[node]:.10g}", f"lbias{k} bias{k} {inner} 1"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQ:.10g} {FREQ:.10g}",
              f"let cap = imag(-i(vrf)) / (2 * pi * {FREQ:.10g})", "echo \"pump = $&cap\"", ".endc"]
    return "\n".join(lines)


def parse_pump(log):
    found = re.findall(r"^pump = (\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError("the pump's AC run gave %d capacitances" % len(found))
    return spice_number(found[0])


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

    tester = Trimmer(corner)
    ideal_start = tester.settle()
    result = trim.search(tester.read, start=CENTRE, codes=CODES, confirm=tester.confirm)
    code = result.code
    chosen = tester.readings[code]
    settled = tester.readings[CENTRE].current if CENTRE in tester.readings else math.nan
    wave = chosen.wave
    time = wave["time"]
    iout = result.reading / VOUT
    s11_db = measure.s11_db(time, wave["v_port"], wave["i_port"], FREQ, 100)
    try:
        pretrip = tester.pretrip(code)
    except BenchError as error:
        # the search's figures still print; the pre-trip rows then have no figure and fail
        print("# pre-trip reading failed: %s" % error)
        pretrip = None

    # pump admittance: RF node admittance from the port, less the bank's
    bank = parse_bank(corner.ngspice("bank", bank_deck(tester.states[code]["xdut.vplate"])))
    z_port = measure.impedance(time, wave["v_port"], wave["i_port"], FREQ, 100)
    y_node = 1 / (z_port - complex(series_loss, reactance))
    y_pump = y_node - bank[code]
    c_pump = y_pump.imag / omega
    capacitance = {k: bank[k].imag / omega + c_pump for k in range(CODES)}
    c_res = resonance_capacitance(reactance, y_pump.real)

    # the same figures less Magic's double count of the MIM plates, in the bank and in the pump
    text, _ = plates.remove_double_count(Path(corner.netlist).read_text(), DRAWN)
    true_netlist = corner.folder / "plates.spice"
    true_netlist.write_text(text)
    vplate = tester.states[code]["xdut.vplate"]
    bank_true = parse_bank(corner.ngspice("bank_true", bank_deck(vplate), netlist=true_netlist))
    pump_double = (parse_pump(corner.ngspice("pump", pump_deck(tester.states[code])))
                   - parse_pump(corner.ngspice("pump_true", pump_deck(tester.states[code]), netlist=true_netlist)))
    capacitance_true = {k: bank_true[k].imag / omega + c_pump - pump_double for k in range(CODES)}

    print("code = %d" % code)
    print("readings = %d" % result.count)
    print("iout_ua = %.5g" % (iout * 1e6))
    print("s11_db = %.4g" % s11_db)
    for neighbour in (code - 1, code, code + 1):
        if neighbour in tester.readings:
            print("error_pct = %.4g" % tester.readings[neighbour].error_pct)
    print("pg_v = %.4g" % chosen.pg[0])
    if pretrip is not None:
        print("pretrip_ua = %.5g" % (pretrip.current * 1e6))
        print("pretrip_error_na = %.4g" % (pretrip.settling.error * 1e9))
        print("pretrip_pg_v = %.4g" % pretrip.pg[1])
    print("pump_g_us = %.4g" % (y_pump.real * 1e6))
    print("pump_c_ff = %.4g" % (c_pump * 1e15))
    print("c_res_ff = %.5g" % (c_res * 1e15))
    print("cover_low_pct = %.4g" % (100 * (c_res - capacitance[0]) / c_res))
    print("cover_high_pct = %.4g" % (100 * (capacitance[CODES - 1] - c_res) / c_res))
    for k in range(CODES - 1):
        print("step_pct = %.4g" % (100 * (capacitance[k + 1] - capacitance[k]) / c_res))
    print("bank_double_ff = %.4g" % (1e15 * (bank[CODES - 1].imag - bank_true[CODES - 1].imag) / omega))
    print("pump_double_ff = %.4g" % (1e15 * pump_double))
    print("cover_low_true_pct = %.4g" % (100 * (c_res - capacitance_true[0]) / c_res))
    print("cover_high_true_pct = %.4g" % (100 * (capacitance_true[CODES - 1] - c_res) / c_res))
    for k in range(CODES - 1):
        print("step_true_pct = %.4g" % (100 * (capacitance_true[k + 1] - capacitance_true[k]) / c_res))
    # the main bench's ideal ladder start against a settled start, both at the centre code
    print("ideal_start_ua = %.5g" % (ideal_start * 1e6))
    print("settled_ua = %.5g" % (settled * 1e6))
    print("start_error_pct = %.4g" % (100 * (ideal_start - settled) / settled))
    print("bank_loss_ratio = %.4g" % (y_pump.real / bank[code].real))
    print("extensions_max = %d" % max(tester.extensions))
    print("units = %.4g" % (tester.cycles / READING_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, measure.MeasurementError, plates.PlateError, KeyError, OSError) as error:
        print("trim bench: %s" % error, file=sys.stderr)
        sys.exit(1)
