from pathlib import Path

import pytest

from model import plates
from model.plates import PlateError, double_count_ff, remove_double_count

CASES = Path(__file__).parent / "cases"
CELLS = ("bank", "pump")

# lone MIMs extracted with the sign-off's settings (fF)
LONE = {2.87: 0.96248, 3.53: 1.39276, 9.32: 8.30569, 9.72: 8.99133, 15.8: 22.7236}


def capacitors(text):
    values = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0][0] == "C":
            values[(cell, words[0])] = float(words[3]) * 1e15
    return values


@pytest.mark.parametrize("size", sorted(LONE))
def test_lone_mims(size):
    assert double_count_ff(size, size) == pytest.approx(LONE[size], abs=0.005)


def test_rectangle_between_its_squares():
    assert double_count_ff(3.53, 2.87) == pytest.approx(
        plates.AREA_FF * 3.53 * 2.87 + plates.EDGE_FF * 2 * (3.53 + 2.87) + plates.OFFSET_FF)
    assert double_count_ff(2.87, 2.87) < double_count_ff(3.53, 2.87) < double_count_ff(3.53, 3.53)


def test_known_netlist():
    text, removed = remove_double_count((CASES / "plates_good.spice").read_text(), CELLS)
    after = capacitors(text)
    assert after[("bank", "C0")] == pytest.approx(1.95822 - 1.3928, abs=0.002)
    assert after[("bank", "C1")] == pytest.approx(4.40011 - 0.9625, abs=0.002)
    assert after[("bank", "C2")] == pytest.approx(32.0 - 8.9913, abs=0.002)
    assert after[("bank", "C3")] == pytest.approx(0.2)
    assert after[("pump", "C0")] == pytest.approx(24.0 - 22.7237, abs=0.002)
    # the shorted dummy owes nothing
    assert removed["bank"] * 1e15 == pytest.approx(1.3928 + 0.9625 + 8.9913, abs=0.005)
    assert removed["pump"] * 1e15 == pytest.approx(22.7237, abs=0.002)
    assert "X4 RF VSS sky130_fd_pr__cap_mim_m3_1 l=9.72 w=9.72" in text


def test_plates_in_either_order():
    text = (CASES / "plates_good.spice").read_text().replace("C1 VSS p0", "C1 p0 VSS")
    assert capacitors(remove_double_count(text, CELLS)[0])[("bank", "C1")] == pytest.approx(4.40011 - 0.9625, abs=0.002)


@pytest.mark.parametrize("case", ["short", "missing", "garbled", "no_width"])
def test_bad_netlists_refused(case):
    with pytest.raises(PlateError):
        remove_double_count((CASES / ("plates_%s.spice" % case)).read_text(), CELLS)


def test_cell_without_mim_refused():
    with pytest.raises(PlateError):
        remove_double_count(".subckt empty a b\nC0 a b 1f\n.ends empty\n", ["empty"])


def test_missing_cell_refused():
    with pytest.raises(PlateError):
        remove_double_count((CASES / "plates_good.spice").read_text(), ["bank", "rect"])


def test_other_cells_left_alone():
    text = (CASES / "plates_good.spice").read_text() + (CASES / "plates_schematic.spice").read_text()
    changed, removed = remove_double_count(text, CELLS)
    assert set(removed) == {"bank", "pump"}
    assert changed.endswith((CASES / "plates_schematic.spice").read_text())


def test_open_subcircuit_refused():
    text = (CASES / "plates_good.spice").read_text().replace(".ends pump", "")
    with pytest.raises(PlateError):
        remove_double_count(text, CELLS)
