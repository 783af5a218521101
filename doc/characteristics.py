"""Writes the datasheet's electrical characteristics from the logs of a signoff run and of make crossings."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. characteristics: written by doc/characteristics.py, do not edit by hand"
END = ".. end of characteristics"

# parameter, conditions, bench, figure, unit, extra run setting or None
LINES = [
    ("Delivered current into VOUT at 1.0 V, after trim", "-14 dBm, 900 MHz", "trim", "iout_ua", "uA", None),
    ("Input reflection at the antenna port, after trim", "-14 dBm", "trim", "s11_db", "dB", None),
    ("Trim code chosen", "-14 dBm", "trim", "code", "", None),
    ("Trim cover below resonance, code 0", "extracted, less the plate double count", "trim", "cover_low_true_pct", "%", None),
    ("Trim cover above resonance, code 15", "extracted, less the plate double count", "trim", "cover_high_true_pct", "%", None),
    ("Trim step, adjacent codes", "extracted, less the plate double count", "trim", "step_true_pct", "%", None),
    ("Delivered current, centre code, ladder start", "-14 dBm, VOUT 1.0 V", "main", "iout_ua", "uA", None),
    ("Conversion efficiency, centre code", "-14 dBm, VOUT 1.0 V", "main", "pce_pct", "%", None),
    ("Net current just below the trip, PG low", "VOUT 0.98 V, trim code", "trim", "pretrip_ua", "uA", None),
    ("VOUT clamp, load off", "0 dBm", "limit", "vout_max_v", "V", None),
    ("Largest voltage on a 1.8 V device", "0 dBm", "limit", "vdev_max_v", "V", None),
    ("Limiter loop phase margin", "0 dBm operating point", "loop", "pm_deg", "deg", None),
    ("Rising trip error against 2 VREF", "30 mV/us", "pgood", "trip_error_mv", "mV", None),
    ("Rising trip error against 2 VREF", "1 mV/us", "pgood", "trip_error_slow_mv", "mV", None),
    ("Rising trip error against 2 VREF", "20 mV/us, second rise after a fall to 0.35 or 0 V", "rerise", "trip_error_mv",
     "mV", None),
    ("Ramp lag of the rising trip", "30 mV/us less 1 mV/us", "pgood", "ramp_lag_mv", "mV", None),
    ("Falling trip", "1 mV/us", "pgood", "fall_trip_v", "V", None),
    ("Load switch drop", "1 uA, VOUT 0.95 V", "pgood", "switch_drop_mv", "mV", None),
    ("VREF input current", "1 Mohm source, ramps included", "pgood", "vref_current_na", "nA", None),
    ("Lock-out release", "1 mV/us", "lockout", "release_v", "V", None),
    ("Lock-out release", "30 mV/us from 0 V", "lockout", "release_fast_v", "V", None),
    ("Lock-out release", "20 mV/us, second rise, latest of three falls", "rerise", "release_second_max_v", "V", None),
    ("Lock-out hysteresis", "no relock by 0.3 V at ss 0 C, so not measured there", "lockout", "hysteresis_mv", "mV", None),
    ("Current while locked", "VOUT 0.6 V", "lockout", "idd_locked_na", "nA", None),
    ("Limiter and power-good draw, PG high", "VOUT 1.0 V", "draw", "idd_na", "nA", None),
    ("Limiter and power-good draw", "VOUT 0.9 V, after 1.0 V", "draw", "idd_na", "nA", "vdd=0.9"),
    ("Limiter current, clamping", "VOUT 2.0 V", "draw", "limiter_na", "nA", "vdd=2.0"),
    ("Limiter and power-good draw, PG low", "VOUT 0.98 V", "draw", "idd_pglow_na", "nA", None),
    ("VLOAD at the end of the connection", "1 Mohm or 1 uA, with 50 pF, 3 ms", "connect", "vload_final_v", "V", None),
    ("PG rising edges during the connection", "1 Mohm or 1 uA, with 50 pF", "connect", "pg_edges", "", None),
    ("Switch closed and PG high, from the field's start", "VOUT at the clamp or held at 1.4 to 2.0 V", "connect_strong",
     "connect_latest_us", "us", None),
    ("Start-up from empty to 0.9 V", "-14 dBm, load off", "model", "startup_us", "us", None),
    ("Model VOUT against the transistors", "-14 dBm, 1 uA", "model", "vout_error_pct", "%", None),
]

CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
WHERE = re.compile(r"^([a-z]+(?:_[a-z]+)*?)(?:_([a-z]+(?:_[a-z]+)*)_(-?[0-9.]+))?$")
SAMPLE = re.compile(r"_sample_[0-9]+$")

# where signoff keeps what a deck, a post script and a command bench print; a command bench's
# own ngspice logs beside them are not read
FIGURE_LOGS = ("run.log", "post.log", "command.log")


class CharacteristicsError(Exception):
    pass


def parse_log(path):
    """Every `name = value` line of a bench log, each name with all its values in order."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise CharacteristicsError("%s: %s is %s" % (path, found.group(1), found.group(2)))
        figures.setdefault(found.group(1), []).append(value)
    return figures


def split_where(name):
    """A run folder's name (tt, tt_sample_3, ss_cold_low, tt_vdd_0.9) as corner, setting and whether sampled."""
    found = WHERE.match(SAMPLE.sub("", name))
    if not found:
        raise CharacteristicsError("run folder %s is not a corner" % name)
    corner, setting, value = found.group(1), found.group(2), found.group(3)
    return corner, ("%s=%s" % (setting, value) if setting else None), bool(SAMPLE.search(name))


def collect(folders):
    """(bench, corner, setting, sampled) -> {figure: values} over every run folder below each spec folder."""
    runs = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise CharacteristicsError("%s has no spec folder" % folder)
        for log in sorted(spec.glob("*/*/*.log")):
            if log.name not in FIGURE_LOGS:
                continue
            bench, where = log.parent.parent.name, log.parent.name
            figures = runs.setdefault((bench,) + split_where(where), {})
            for name, values in parse_log(log).items():
                figures.setdefault(name, []).extend(values)
    return runs


def line_values(runs, bench, figure, setting):
    typical, every = [], []
    for (run_bench, corner, run_setting, sampled), figures in runs.items():
        if run_bench != bench or run_setting != setting or figure not in figures:
            continue
        every += figures[figure]
        if corner == "tt" and not sampled:
            typical += figures[figure]
    return typical, every


def table(runs, run_names):
    lines = [BEGIN, "",
             "Every figure is the minimum, typical (tt, 27 C) and maximum over the runs named below: the",
             "three corners, every mismatch sample and both ramp rates from ``%s``, and the" % run_names[0],
             "crossings from ``%s``. Source is the netlist that made it." % run_names[1], "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Source"]
    missing = []
    for parameter, conditions, bench, figure, unit, setting in LINES:
        typical, every = line_values(runs, bench, figure, setting)
        if not every:
            missing.append("%s.%s%s" % (bench, figure, " at " + setting if setting else ""))
            continue
        typ = "%.4g" % (sum(typical) / len(typical)) if typical else ""
        lines += ["   * - %s" % parameter, "     - %s" % conditions, "     - %.4g" % min(every),
                  "     - %s" % typ, "     - %.4g" % max(every), "     - %s" % unit,
                  "     - %s" % SOURCES.get(bench, "schematic")]
    if missing:
        raise CharacteristicsError("no figure for " + ", ".join(missing))
    lines += ["", END]
    return "\n".join(lines)


SOURCES = {"trim": "extracted", "main": "extracted", "limit": "extracted", "model": "model"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="a signoff run's output folder")
    parser.add_argument("--crossings", required=True, help="make crossings' output folder")
    parser.add_argument("--run", nargs=2, required=True, metavar=("SIGNOFF", "CROSSINGS"),
                        help="the two runs as the datasheet names them")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)

    crossing_folders = sorted(path for path in Path(args.crossings).iterdir() if path.is_dir())
    runs = collect([args.signoff] + crossing_folders)
    sheet = Path(args.datasheet)
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        raise CharacteristicsError("%s has no characteristics markers" % sheet)
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    sheet.write_text(head + table(runs, args.run) + tail)


if __name__ == "__main__":
    try:
        main()
    except (CharacteristicsError, OSError) as error:
        sys.exit("characteristics: %s" % error)
