import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("spec_rows", ROOT / ".ci" / "spec_rows.py")
spec_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spec_rows)


def run(table, pending="spec_rows_pending", config="spec_rows.toml"):
    return spec_rows.main([str(CASES / config), "--table", str(CASES / table),
                           "--pending", str(CASES / pending), "--root", str(ROOT)])


def lines_of(table, pending="spec_rows_pending", config="spec_rows.toml"):
    name, kind, rows = spec_rows.load_rows(CASES / config, ROOT)
    text = (CASES / pending).read_text()
    return spec_rows.judge(name, kind, rows, spec_rows.read_table((CASES / table).read_text()), spec_rows.open_keys(text))


def test_rows_come_from_the_configuration_and_its_include():
    name, kind, rows = spec_rows.load_rows(CASES / "spec_rows.toml", ROOT)
    assert (name, kind) == ("demo", "analog")
    assert [row["name"] for row in rows] == ["vout", "draw", "gain", "far"]


def test_every_row_met_passes():
    lines, misses = lines_of("spec_rows_met.md", "spec_rows_pending_other")
    assert misses == []
    assert "pass    gain: met" in lines  # the escaped | in its text is read as one cell
    assert "stretch far: missed (stretch)" in lines
    assert run("spec_rows_met.md", "spec_rows_pending_other") == 0


def test_a_missed_row_off_the_open_list_fails():
    lines, misses = lines_of("spec_rows_missed.md", "spec_rows_pending_other")
    assert misses == ["draw"]
    assert run("spec_rows_missed.md", "spec_rows_pending_other") == 1


def test_a_missed_row_on_the_open_list_is_open():
    lines, misses = lines_of("spec_rows_missed.md")
    assert misses == []
    assert "open    draw: missed" in lines
    assert run("spec_rows_missed.md") == 0
    assert run("spec_rows_missed.md", "spec_rows_pending_star") == 0


def test_schematic_and_unmeasured_rows_are_misses():
    lines, misses = lines_of("spec_rows_unmeasured.md", "spec_rows_pending_other")
    assert misses == ["vout", "gain"]
    assert run("spec_rows_unmeasured.md", "spec_rows_pending_other") == 1


def test_models_kind_takes_a_row_met_on_the_schematic_as_met():
    lines, misses = lines_of("spec_rows_unmeasured.md", "spec_rows_pending_other", "spec_rows_models.toml")
    assert misses == ["gain"]
    assert "pass    vout: met on the schematic" in lines
    assert run("spec_rows_unmeasured.md", "spec_rows_pending_other", "spec_rows_models.toml") == 1


def test_a_row_of_another_configuration_covers_nothing():
    # spec_rows_pending lists other:spec:vout, so vout on the schematic still fails
    lines, misses = lines_of("spec_rows_unmeasured.md")
    assert misses == ["vout", "gain"]


def test_unreadable_inputs_fail():
    assert run("spec_rows_short.md") == 2
    assert run("spec_rows_garbled.md") == 2
    assert run("spec_rows_status.md") == 2
    assert run("spec_rows_absent.md") == 2
    assert run("spec_rows_met.md", pending="spec_rows_absent") == 2
    assert run("spec_rows_met.md", config="spec_rows_absent.toml") == 2
    assert run("spec_rows_met.md", config="spec_rows_nokind.toml") == 2
    assert run("spec_rows_pending") == 2  # not a table
