from pathlib import Path

import pytest

from model.netlist import NetlistError, internal_nodes, subcircuits

CASES = Path(__file__).parent / "cases"


def test_nodes_of_a_two_level_hierarchy():
    text = (CASES / "hierarchy.spice").read_text()
    paths, skipped = internal_nodes(text, "outer", "xdut")
    assert paths == ["xdut.x1.mid", "xdut.x2.mid", "xdut.node_a"]
    assert skipped == ["xdut.a#b"]


def test_ports_and_continuation():
    cells = subcircuits((CASES / "hierarchy.spice").read_text())
    assert cells["inner"]["ports"] == ["a", "b", "vss"]
    first = cells["inner"]["elements"][0]
    assert first[0] == "XM1" and first[-1] == "as=0.1218"


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nC1 X y 1f\n", "not closed"),
    (".ends\n", "no .subckt open"),
    ("+ C1 a b 1f\n", "continuation"),
    (".subckt a X\nQ1 X y z npn\n.ends\n", "does not know"),
    (".subckt a X\nC1 X\n.ends\n", "fewer than 2"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        internal_nodes(text, "a", "xdut")


def test_missing_top():
    with pytest.raises(NetlistError, match="no .subckt"):
        internal_nodes((CASES / "hierarchy.spice").read_text(), "lentune", "xdut")
