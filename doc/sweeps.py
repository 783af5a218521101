"""Writes the long sweeps' records in doc/records/ from their runs' logs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss", "ff")
CODES = 16
CORNER_TEXT = {"tt": "tt 27 C", "ss": "ss 0 C", "ff": "ff 70 C"}


class RecordError(Exception):
    pass


def _rows(text, tag, fields):
    """Lines "tag v1 v2 ..." of a log, each with exactly len(fields) numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != len(fields) + 1:
            raise RecordError("%r has %d values, expected %d" % (line, len(words) - 1, len(fields)))
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RecordError("%r is not a row of numbers" % line)
        if not all(math.isfinite(value) for value in values):
            raise RecordError("%r holds a value out of range" % line)
        rows.append(dict(zip(fields, values)))
    if not rows:
        raise RecordError("no %s lines" % tag)
    return rows


def read_curve(text):
    """The 16 codes of a trim curve log, in code order."""
    rows = _rows(text, "curve", ("code", "iout_ua", "s11_db", "error_na", "pg_v", "extensions"))
    codes = [round(row["code"]) for row in rows]
    if sorted(codes) != list(range(CODES)) or any(row["code"] != round(row["code"]) for row in rows):
        raise RecordError("the curve holds codes %s, not 0 to %d once each" % (codes, CODES - 1))
    return sorted(rows, key=lambda row: row["code"])


def peak(rows):
    """Code of the largest current, and the vertex of the parabola through it and its neighbours.

    At either end of the range the vertex is None.
    """
    currents = [row["iout_ua"] for row in rows]
    best = max(range(len(currents)), key=currents.__getitem__)
    if best in (0, len(currents) - 1):
        return best, None
    low, mid, high = currents[best - 1:best + 2]
    curvature = low - 2 * mid + high
    if not curvature < 0:
        return best, None
    return best, best + (low - high) / (2 * curvature)


def beyond(currents):
    """Vertex of the parabola through the first three readings, in codes from the first, or None."""
    first, second, third = currents[:3]
    curvature = first - 2 * second + third
    if not curvature < 0:
        return None
    return (3 * first - 4 * second + third) / (2 * curvature)


def peak_text(rows):
    best, vertex = peak(rows)
    currents = [row["iout_ua"] for row in rows]
    for end, inward, side in ((0, 1, "below"), (CODES - 1, -1, "above")):
        if best != end:
            continue
        text = ("at code %d, the end of the range, with %.4g uA still rising from code %d (%.4g uA), so the "
                "peak lies %s the range" % (end, currents[end], end + inward, currents[end + inward], side))
        outward = beyond(currents if end == 0 else currents[::-1])
        if outward is not None and outward < 0:
            text += "; a parabola through the last three codes puts it %.1f codes beyond code %d" % (-outward, end)
        return text
    return "inside the range, largest reading %.4g uA at code %d, parabola vertex at code %.2f" % (
        currents[best], best, vertex)


def read_sweep(text):
    rows = _rows(text, "sweep", ("pin_dbm", "iout_ua", "pce_pct", "s11_db", "error_na", "pg_v", "extensions"))
    powers = [row["pin_dbm"] for row in rows]
    if len(set(powers)) != len(powers):
        raise RecordError("a power appears twice in the sweep")
    return sorted(rows, key=lambda row: row["pin_dbm"])


def read_clamp(text):
    rows = _rows(text, "clamp", ("pin_dbm", "vout_v", "bracket_mv"))
    powers = [row["pin_dbm"] for row in rows]
    if len(set(powers)) != len(powers):
        raise RecordError("a power appears twice in the clamp sweep")
    return sorted(rows, key=lambda row: row["pin_dbm"])


def read_code(text):
    found = re.findall(r"^# code (\d+)$", text, re.M)
    if len(found) != 1:
        raise RecordError("the log names %d trim codes" % len(found))
    return int(found[0])


def read_startup(text):
    """Checkpoints (time, mean VOUT, PG, READY) and the time to 0.9 V, or None if the run stopped short."""
    points = _rows(text, "point", ("time_s", "vout_v", "pg_v", "ready_v"))
    times = [row["time_s"] for row in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("the start-up checkpoints do not advance in time")
    found = re.findall(r"^startup_us = (\S+)$", text, re.M)
    if len(found) > 1:
        raise RecordError("the log gives %d start-up times" % len(found))
    finish = None
    if found:
        try:
            finish = float(found[0])
        except ValueError:
            raise RecordError("start-up time %r" % found[0])
        if not (math.isfinite(finish) and finish > 0):
            raise RecordError("start-up time %r" % found[0])
    return points, finish


def read_model(path):
    """The model's curve, as rows of corner, code and iout_ua, by corner and code."""
    model = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                model[(row["corner"], int(row["code"]))] = float(row["iout_ua"])
            except (KeyError, TypeError, ValueError):
                raise RecordError("%s: garbled row %r" % (path, row))
    return model


def log_text(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError("%s: no such log" % path)
    return path.read_text()


def trimcurve(logs, model_path=None):
    model = read_model(model_path) if model_path else {}
    lines = ["generated by make trimcurve (doc/sweeps.py) from signoff sim signoff/lentune.toml trimcurve "
             "--corner tt, ss and ff",
             "",
             "Trim curve: current delivered into VOUT held at 1.0 V at -14 dBm, 900 MHz, at every code, drawn",
             "pump and bank extracted. Each reading is held and settled as in the trim bench (remaining error",
             "under 1 % of the reading or 2 nA), from the end state of the neighbouring code. The model column",
             "is filled from the model's curve when doc/sweeps.py is given --model (corner,code,iout_ua).",
             ""]
    header = "%-8s %4s %9s %8s %9s %6s %4s %9s" % ("corner", "code", "iout_ua", "s11_db", "error_na", "pg_v",
                                                   "ext", "model_ua")
    peaks = []
    for corner in CORNERS:
        rows = read_curve(log_text(logs[corner]))
        lines += [header]
        for row in rows:
            code = round(row["code"])
            predicted = model.get((corner, code))
            lines.append("%-8s %4d %9.4f %8.2f %9.2f %6.3f %4d %9s" % (
                corner, code, row["iout_ua"], row["s11_db"], row["error_na"], row["pg_v"], round(row["extensions"]),
                "-" if predicted is None else "%.4f" % predicted))
        lines.append("")
        matched = min(rows, key=lambda row: row["s11_db"])
        peaks.append("%s: power peak %s. Least reflection %.1f dB at code %d." % (
            CORNER_TEXT[corner], peak_text(rows), matched["s11_db"], round(matched["code"])))
    lines += ["Where each corner's power peak lies against the range of codes 0 to 15:"] + peaks
    return "\n".join(lines) + "\n"


def sweep(logs):
    lines = ["generated by make sweep (doc/sweeps.py) from signoff sim signoff/lentune.toml sweep "
             "--corner tt, ss and ff",
             "",
             "Current delivered into VOUT held at 1.0 V and conversion efficiency (delivered power over the",
             "available power) against the available input power at 900 MHz, at each corner's -14 dBm trim",
             "code, drawn pump and bank extracted. Each reading is held and settled (remaining error under",
             "1 % of the reading or 2 nA), from the end state of the neighbouring power. A negative current",
             "means that the pump's diodes leak more from the held rail than they rectify at that power.",
             ""]
    for corner in CORNERS:
        text = log_text(logs[corner])
        code = read_code(text)
        lines += ["%s, code %d" % (CORNER_TEXT[corner], code),
                  "%8s %9s %8s %8s %9s %6s %4s" % ("pin_dbm", "iout_ua", "pce_pct", "s11_db", "error_na", "pg_v",
                                                   "ext")]
        for row in read_sweep(text):
            lines.append("%8d %9.4f %8.3f %8.2f %9.2f %6.3f %4d" % (
                row["pin_dbm"], row["iout_ua"], row["pce_pct"], row["s11_db"], row["error_na"], row["pg_v"],
                round(row["extensions"])))
        lines.append("")
    return "\n".join(lines)


def clamp(logs):
    lines = ["generated by make clamp (doc/sweeps.py) from signoff sim signoff/lentune.toml clamp "
             "--corner tt, ss and ff",
             "",
             "The limiter's clamp: settled VOUT with the load off against the available input power at",
             "900 MHz, at each corner's -14 dBm trim code, drawn pump and bank extracted. VOUT is where the",
             "current that the macro delivers into VOUT held at a level crosses zero, found from held readings",
             "by a bracketing search that halves the bracket, and interpolated inside the last bracket (width",
             "given). Each reading runs until its sign is known (remaining error under 2 nA or a quarter of",
             "the reading). At 0 dBm the limit bench's free-running VOUT is 1.597, 1.688 and 1.465 V.",
             ""]
    for corner in CORNERS:
        text = log_text(logs[corner])
        code = read_code(text)
        lines += ["%s, code %d" % (CORNER_TEXT[corner], code),
                  "%8s %8s %10s" % ("pin_dbm", "vout_v", "bracket_mv")]
        for row in read_clamp(text):
            lines.append("%8d %8.4f %10.2f" % (row["pin_dbm"], row["vout_v"], row["bracket_mv"]))
        lines.append("")
    return "\n".join(lines)


def startup(log):
    text = log_text(log)
    code = read_code(text)
    points, finish = read_startup(text)
    last = points[-1]
    lines = ["generated by make startup (doc/sweeps.py) from signoff sim signoff/lentune.toml startup_long "
             "--corner tt",
             "",
             "Start-up of the whole macro from empty (every node at 0 V) at tt 27 C, -14 dBm at 900 MHz, load",
             "off, trim straps at code %d (the tt trim code), drawn pump and bank extracted, one transient on one" % code,
             "thread with reltol 1e-5, vntol 1e-10 and abstol 1e-15. VOUT is the mean over the 20 RF cycles",
             "before each checkpoint (every 225 cycles, 0.25 us).",
             ""]
    half = re.findall(r"^t05_us = (\S+)$", text, re.M)
    if finish is not None:
        lines.append("VOUT reached 0.9 V at %.2f us%s." % (
            finish, " and had passed 0.5 V at %.2f us" % float(half[0]) if len(half) == 1 else ""))
    else:
        lines.append("The run stopped at %.2f us with VOUT at %.4f V, short of 0.9 V." % (last["time_s"] * 1e6,
                                                                                         last["vout_v"]))
    lines += ["", "%9s %8s %6s %7s" % ("time_us", "vout_v", "pg_v", "ready_v")]
    for row in points:
        lines.append("%9.3f %8.4f %6.3f %7.3f" % (row["time_s"] * 1e6, row["vout_v"], row["pg_v"], row["ready_v"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["trimcurve", "sweep", "clamp", "startup"])
    parser.add_argument("--logs", nargs="+", required=True, help="one log a corner, tt ss ff in that order "
                        "(startup: one log)")
    parser.add_argument("--model", help="the model's curve as corner,code,iout_ua (trimcurve)")
    args = parser.parse_args(argv)
    try:
        if args.record == "startup":
            if len(args.logs) != 1:
                raise RecordError("startup takes one log")
            text = startup(args.logs[0])
        else:
            if len(args.logs) != len(CORNERS):
                raise RecordError("%s takes %d logs, one a corner" % (args.record, len(CORNERS)))
            logs = dict(zip(CORNERS, args.logs))
            text = trimcurve(logs, args.model) if args.record == "trimcurve" else globals()[args.record](logs)
    except (RecordError, OSError) as error:
        print("sweeps: %s" % error, file=sys.stderr)
        return 1
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / (args.record + ".txt")).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
