"""The 0 dBm deck saves exactly the vectors that the stress measurement needs."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def deck_vectors(command):
    text = (ROOT / "benches" / "limit.sp").read_text()
    found = re.search(r"^%s (.*?)\n(?!\+)" % command, text, re.M | re.S)
    assert found, "benches/limit.sp has no %s line" % command
    return set(re.findall(r"v\([^)]*\)", found.group(1)))


def test_save_and_write_match_the_netlists():
    # needs build/netlist from 'make netlists'; a missing netlist fails here
    listed = subprocess.run([sys.executable, "benches/stress.py", "--nodes"], cwd=ROOT,
                            capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    needed = set(listed.stdout.split())
    assert needed
    assert deck_vectors("save") == needed
    assert deck_vectors("write stress.raw") == needed
