"""Runs a bench deck by ngspice on stand-ins for the macro's cells, for the tests of the decks' own measurements."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MACRO = ".include spice/lentune.spice"


def run_deck(tmp_path, bench, stubs, edit=None, keep_macro=False):
    """Writes the stand-ins and the bench's deck into tmp_path, the deck's include of the macro pointed
    at the stand-ins (and still at spice/lentune.spice with keep_macro, for its wrappers), applies edit
    to the deck's text, runs it, and returns the figures printed as 'name = number', the whole output
    and the exit code."""
    (tmp_path / "stubs.spice").write_text(stubs)
    deck = (ROOT / "benches" / bench).read_text()
    assert MACRO in deck
    include = ".include stubs.spice"
    if keep_macro:
        include += "\n.include %s" % (ROOT / "spice" / "lentune.spice")
    deck = deck.replace(MACRO, include)
    if edit is not None:
        deck = edit(deck)
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    return figures, text, done.returncode
