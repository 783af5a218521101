"""Stand-in for the spec rows that a signoff run measured but did not judge.

signoff 1.6c stops its spec check with OSError 36 (file name too long) at the locked
vout_14dbm row, whose out_of_reach entries are sentences where it reads the paths of record
files. The benches have run by then, and the run's spec/table.md holds every row with its
status, but the rows after vout_14dbm get no verdict. This reads that table and fails unless
each binding row is met or stands on the open list as NAME:spec:ROW.

It judges only the table's status of each row. A status "on the schematic" counts as it reads
for a configuration of kind models, and as a miss for any other kind, where the row needs its
cells drawn. It does not judge what signoff's own judging adds: a row's corners against the
configuration's corners, the out_of_reach records, or an open-list row under which nothing
fails.

Exit 0: every binding row is met or open. Exit 1: a binding row is missed and not on the open
list. Exit 2: the table, the configuration or the open list can't be read.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PASSING = {"met", "measured"}
STATUSES = {"met", "measured", "missed", "not measured"}
SCHEMATIC = " on the schematic"
STRETCH = " (stretch)"


class Unreadable(Exception):
    """An input that can't be read: a missing file, an unparsed line, a row that is not there."""


def load_rows(config, root):
    """(name, kind, rows) of a configuration with its included limits (paths from root); a row has name and about."""
    if not config.is_file():
        raise Unreadable(f"there is no configuration {config}")
    settings = tomllib.loads(config.read_text())
    rows, kind = [], settings.get("kind")
    for include in [settings["include"]] if isinstance(settings.get("include"), str) else settings.get("include", []):
        path = root / include
        if not path.is_file():
            raise Unreadable(f"{config} includes {include}, which is not there")
        included = tomllib.loads(path.read_text())
        rows += included.get("spec", [])
        kind = kind or included.get("kind")
    rows += settings.get("spec", [])
    if not kind:
        raise Unreadable(f"{config} and its included limits name no kind")
    return settings.get("name", config.stem), kind, rows


def cells(line):
    """The cells of one table line, split at each | that is not escaped."""
    if not (line.startswith("|") and line.endswith("|")):
        raise Unreadable(f"not a table line: {line!r}")
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_table(text):
    """[(row text, status)] of a spec table, in its order."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise Unreadable("the spec table has no header line of the form " + " | ".join(HEADER))
    found = []
    for line in lines[2:]:
        parts = cells(line)
        if len(parts) != len(HEADER):
            raise Unreadable(f"a spec table line has {len(parts)} cells, not {len(HEADER)}: {line!r}")
        found.append((parts[0], parts[-1]))
    return found


def open_keys(text):
    """The keys of the open list: the first word of each line that is not blank or a comment."""
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def matches(pattern, name):
    """Only * is special in a key."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def is_open(keys, name, row):
    """Whether the open list holds NAME:spec:ROW, or NAME:spec for every row."""
    for key in keys:
        parts = key.split(":")
        if len(parts) in (2, 3) and matches(parts[0], name) and parts[1] == "spec" and matches(parts[2] if len(parts) == 3 else "*", row):
            return True
    return False


def judge(name, kind, rows, table, keys):
    """(lines to print, misses that are not open) for one configuration."""
    by_text = {}
    for row in rows:
        text = row.get("about") or row["name"]
        if text in by_text:
            raise Unreadable(f"two rows have the text {text!r}, so the table can't name them")
        by_text[text] = row
    seen, lines, misses = set(), [], []
    for text, status in table:
        if text not in by_text:
            raise Unreadable(f"the spec table has a row that the configuration does not: {text!r}")
        row = by_text[text]
        if row["name"] in seen:
            raise Unreadable(f"the spec table has the row {row['name']} twice")
        seen.add(row["name"])
        stretch = status.endswith(STRETCH)
        base = status.removesuffix(STRETCH)
        word = base.removesuffix(SCHEMATIC)
        if word not in STATUSES or stretch != bool(row.get("stretch")):
            raise Unreadable(f"row {row['name']}: unknown status {status!r}")
        drawn = kind == "models" or word == base
        if stretch:
            lines.append(f"stretch {row['name']}: {status}")
        elif word in PASSING and drawn:
            lines.append(f"pass    {row['name']}: {status}")
        elif is_open(keys, name, row["name"]):
            lines.append(f"open    {row['name']}: {status}")
        else:
            lines.append(f"FAIL    {row['name']}: {status}, and {name}:spec:{row['name']} is not on the open list")
            misses.append(row["name"])
    if absent := [row["name"] for row in rows if row["name"] not in seen]:
        raise Unreadable(f"the spec table lacks the rows {', '.join(absent)}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("config", type=Path, help="signoff/NAME.toml")
    parser.add_argument("--table", type=Path, help="the run's spec table (default build/signoff/NAME/spec/table.md)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="the open list")
    parser.add_argument("--root", type=Path, default=Path("."), help="the folder that include paths start from")
    args = parser.parse_args(argv)
    try:
        name, kind, rows = load_rows(args.config, args.root)
        if not rows:
            print(f"{args.config}: no spec row, so there is no table to read")
            return 0
        table = args.table or args.root / "build" / "signoff" / name / "spec" / "table.md"
        if not table.is_file():
            raise Unreadable(f"there is no spec table {table}")
        if not args.pending.is_file():
            raise Unreadable(f"there is no open list {args.pending}")
        lines, misses = judge(name, kind, rows, read_table(table.read_text()), open_keys(args.pending.read_text()))
    except (Unreadable, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"spec rows of {args.config}: can't be read: {error!r}")
        return 2
    print("\n".join(lines))
    print(f"spec rows of {name}: {len(rows)} in the table, {len(misses)} missed and not on the open list")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
