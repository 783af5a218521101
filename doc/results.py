"""Writes the README's results table from a signoff run's values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss", "ff"]


def rows_of(config):
    rows = []
    for path in (ROOT / "signoff" / "lentune.limits.toml", ROOT / config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "min" in row:
        return "at least %g%s" % (row["min"], unit)
    return "at most %g%s" % (row["max"], unit)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def source(row):
    about = row.get("about", "")
    return "model" if "(model)" in about else "schematic"


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split("/")[0].split(" ")[0]
            values[record["row"]][corner].append(float(record["value"]))
    return values


def pending_rows():
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        found = re.match(r"lentune:spec:([A-Za-z0-9_]+)", line)
        if found:
            rows.add(found.group(1))
    return rows


def margin(row, value):
    """Distance to the nearer bound, negative when the value is outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError("row %s has no bound" % row.get("name"))
    return min(sides)


def worst(row, figures):
    if not figures:
        raise ValueError("row %s has no figure" % row.get("name"))
    return min(figures, key=lambda value: margin(row, value))


def table(config, values_path, run):
    values = read_values(values_path)
    pending = pending_rows()
    lines = [BEGIN, "",
             "Figures from `%s`. Each cell is the worst figure at that corner; mismatch rows give the "
             "worst of their samples. Source is the netlist that made the figure: the schematic "
             "(transistors with estimated wire loads) or the model. No figure here comes from an "
             "extracted layout yet." % run, "",
             "| Row | Limit | tt | ss | ff | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        cells = []
        met = True
        measured = False
        for corner in CORNERS:
            figures = values.get(name, {}).get(corner)
            if not figures:
                cells.append("")
                continue
            measured = True
            figure = worst(row, figures)
            ok = all(holds(row, value) for value in figures)
            met = met and ok
            cells.append(("%.4g" % figure) + ("" if ok else " (unmet)"))
        if not measured:
            status = "not built"
        elif row.get("stretch"):
            status = "stretch, met" if met else "stretch, unmet"
        else:
            status = "met" if met else "unmet"
        if name in pending and status != "met":
            status += ", pending"
        label = name + (" (%d samples)" % row["samples"] if "samples" in row else "")
        lines.append("| %s | %s | %s | %s | %s |" % (label, limit_text(row), " | ".join(cells),
                                                     source(row), status))
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lentune.toml")
    parser.add_argument("--values", default="build/signoff/lentune/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that made the figures, as quoted in the README")
    args = parser.parse_args(argv)

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + table(args.config, ROOT / args.values, args.run) + tail)


if __name__ == "__main__":
    main()
