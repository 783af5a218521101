"""Writes the README's results table from a signoff run's values.csv."""

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss", "ff"]


def load(config):
    """A configuration with its included limits: its rows, its benches and its drawn cells."""
    settings = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in settings:
        rows += tomllib.loads((ROOT / settings["include"]).read_text()).get("spec", [])
    rows += settings.get("spec", [])
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    library = settings.get("library", {})
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    return rows, settings.get("bench", []), drawn


# an instance of the whole macro, which holds the drawn pump and bank
MACRO_INSTANCE = re.compile(r"^x\S*(\s+\S+)+\s+lentune\s*$", re.M | re.I)


def extracted_benches(benches, drawn):
    """Benches that simulate a drawn cell: a command bench that lists one, or a deck that names one."""
    names = set()
    for bench in benches:
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            cells = [cell for cell in drawn if cell in text]
            if MACRO_INSTANCE.search(text):
                cells.append("macro")
        if drawn and any(cell in drawn or cell == "macro" for cell in cells):
            names.add(bench["name"])
    return names


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "min" in row:
        return "at least %g%s" % (row["min"], unit)
    return "at most %g%s" % (row["max"], unit)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def source(row, extracted, drawn):
    if "(model)" in row.get("about", ""):
        return "model"
    if row["figure"].split(".")[0] in extracted:
        return "extracted " + " and ".join(sorted(cell.replace("lentune_", "") for cell in drawn))
    return "schematic"


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # "tt", "tt sample 3", "tt pin_dbm=-17" or "tt, 3sigma of 20 samples"
            corner = re.split(r"[ ,/]", record["where"])[0]
            values[record["row"]][corner].append(float(record["value"]))
    return values


def pending_rows():
    """Row names or patterns (lockout_*) that the open list holds."""
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        found = re.match(r"[A-Za-z0-9_-]+:spec:([A-Za-z0-9_*]+)", line)
        if found:
            rows.add(found.group(1))
    return rows


def is_pending(name, pending):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in pending)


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


def table(configs, run):
    pending = pending_rows()
    lines = [BEGIN, "",
             "Figures from `%s`. Each cell is the worst figure at that corner; mismatch rows give the "
             "worst of their samples. Source is the netlist that made the figure: the drawn pump and "
             "bank extracted with their capacitance (the other cells as schematics with estimated wire "
             "loads), the schematic alone, or the model." % run, ""]
    for config, values_path in configs:
        values = read_values(values_path)
        rows, benches, drawn = load(config)
        extracted = extracted_benches(benches, drawn)
        lines += ["Configuration `%s`:" % config, "",
                  "| Row | Limit | tt | ss | ff | Source | Status |",
                  "|---|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(table_row(row, values, pending, extracted, drawn))
        lines.append("")
    lines += [END]
    return "\n".join(lines)


def table_row(row, values, pending, extracted, drawn):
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
        status = "not measured"
    elif row.get("stretch"):
        status = "stretch, met" if met else "stretch, unmet"
    else:
        status = "met" if met else "unmet"
    if is_pending(name, pending) and status != "met":
        status += ", pending"
    label = name + (" (%d samples)" % row["samples"] if "samples" in row else "")
    return "| %s | %s | %s | %s | %s |" % (label, limit_text(row), " | ".join(cells),
                                         source(row, extracted, drawn), status)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True,
                        help="a configuration; give one --values for each, in the same order")
    parser.add_argument("--values", action="append", required=True)
    parser.add_argument("--run", required=True, help="the run that made the figures, as quoted in the README")
    args = parser.parse_args(argv)
    if len(args.config) != len(args.values):
        sys.exit("%d configurations for %d values files" % (len(args.config), len(args.values)))

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    configs = [(config, ROOT / values) for config, values in zip(args.config, args.values)]
    readme.write_text(head + table(configs, args.run) + tail)


if __name__ == "__main__":
    main()
