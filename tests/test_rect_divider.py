import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "rect_divider.sp"
NODE = re.compile(r"^node n(\d+): alpha (\S+) %, C_AC (\S+) fF, C_par (\S+) fF$", re.M)


def run_bench(tmp_path, cell):
    """Runs the divider deck on a stand-in pump made of ideal capacitors."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.include {CASES / cell}\n{body}")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    nodes = {int(k): (float(a), float(c_ac), float(c_par))
             for k, a, c_ac, c_par in NODE.findall(done.stdout)}
    worst = re.findall(r"^alpha_min_pct = (\S+)$", done.stdout, re.M)
    return nodes, [float(value) for value in worst], done.stdout


def test_known_divider(tmp_path):
    nodes, worst, _ = run_bench(tmp_path, "rect_divider_first.spice")
    assert sorted(nodes) == [1, 3, 5, 7, 9, 11, 13, 15]
    for k, (alpha, c_ac, c_par) in nodes.items():
        expected = 25.0 if k == 1 else 10.0
        assert alpha == pytest.approx(100 * 500 / (500 + expected), abs=1e-3)
        assert c_ac == pytest.approx(500, rel=1e-3)
        assert c_par == pytest.approx(expected, rel=1e-3)
    assert worst == [pytest.approx(100 * 500 / 525, abs=1e-3)]


def test_worst_node_last(tmp_path):
    nodes, worst, _ = run_bench(tmp_path, "rect_divider_last.spice")
    assert nodes[1][2] == pytest.approx(20, rel=1e-3)
    assert nodes[15][2] == pytest.approx(25, rel=1e-3)
    assert worst == [pytest.approx(100 * 500 / 525, abs=1e-3)]


def test_missing_node_gives_no_figure(tmp_path):
    nodes, worst, out = run_bench(tmp_path, "rect_divider_missing.spice")
    assert 7 not in nodes
    assert "node n7: not measured" in out
    assert worst == []
