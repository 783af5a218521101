import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MACRO = CASES / "stress_macro.spice"

loader = importlib.util.spec_from_file_location("stress", ROOT / "benches" / "stress.py")
stress = importlib.util.module_from_spec(loader)
loader.loader.exec_module(stress)

NODES = ["t0", "t1", "vload", "vout", "xdut.vmid", "xdut.xbank.p0_0", "xdut.xbank.p1_0",
         "xdut.xsw.mid", "xdut.xsw.xpass.g"]


def run_folder(tmp_path, raw="stress_good.txt"):
    shutil.copy(CASES / "stress_run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "cells.spice")
    if raw is not None:
        shutil.copy(CASES / raw, tmp_path / "stress.raw")
    return tmp_path


def measure(folder, capsys):
    code = stress.main(["--folder", str(folder), "--macro", str(MACRO)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    return {name: float(value) for name, value in found.items()}


def write_raw(path, time, vectors):
    """ASCII raw file as ngspice writes it."""
    lines = ["Title: * stress test deck", "Date: Tue Dec 22 15:37:45  2026",
             "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % (len(vectors) + 1), "No. Points: %d" % len(time),
             "Variables:", "\t0\ttime\ttime"]
    lines += ["\t%d\tv(%s)\tvoltage" % (k + 1, name) for k, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(" %d\t%.15e" % (point, time[point]))
        lines += ["\t%.15e" % vectors[name][point] for name in vectors]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def good_vectors():
    record = stress.read_raw(CASES / "stress_good.txt")
    return record.pop("time"), record


# netlist

def test_hierarchy_devices_and_nets():
    hierarchy = stress.Hierarchy(CASES / "stress_run.sp", [CASES / "stress_cells.spice", MACRO])
    devices = {device.name: (device.model, device.nets) for device in hierarchy.devices}
    assert devices == {
        "xdut.xbank.xms0_0": ("sky130_fd_pr__nfet_01v8", ["xdut.xbank.p0_0", "t0", "0", "0"]),
        "xdut.xbank.xms1_0": ("sky130_fd_pr__nfet_01v8", ["xdut.xbank.p1_0", "t1", "0", "0"]),
        "xdut.xbank.xmh1_0": ("sky130_fd_pr__pfet_01v8", ["xdut.xbank.p1_0", "t1", "xdut.vmid", "vout"]),
        "xdut.xsw.xpass.xm1": ("sky130_fd_pr__nfet_01v8_lvt",
                               ["vload", "xdut.xsw.xpass.g", "xdut.xsw.mid", "0"]),
    }
    plates = [(plate.node, plate.gate, plate.vout) for plate in hierarchy.plates]
    assert plates == [("xdut.xbank.p0_0", "t0", "vout"), ("xdut.xbank.p1_0", "t1", "vout")]
    assert hierarchy.nodes() == NODES


def test_nodes_cli(tmp_path, capsys):
    folder = run_folder(tmp_path, raw=None)
    code = stress.main(["--nodes", "--folder", str(folder), "--macro", str(MACRO)])
    out, _ = capsys.readouterr()
    assert code == 0
    assert out.split() == ["v(%s)" % node for node in NODES]


def test_m_line_and_global(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CASES.joinpath("stress_cells.spice").read_text().replace(
        "XM1 D g S gnd sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1",
        "M1 D g S bias sky130_fd_pr__nfet_01v8_lvt__model l=0.15 w=1") + ".global bias\n")
    hierarchy = stress.Hierarchy(CASES / "stress_run.sp", [cells, MACRO])
    devices = {device.name: device.nets for device in hierarchy.devices}
    assert devices["xdut.xsw.xpass.m1"] == ["vload", "xdut.xsw.xpass.g", "xdut.xsw.mid", "bias"]


def test_undefined_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    text = CASES.joinpath("stress_cells.spice").read_text()
    cells.write_text(text[:text.index("* lentune_pass")])
    with pytest.raises(stress.StressError, match="lentune_pass is not defined"):
        stress.Hierarchy(CASES / "stress_run.sp", [cells, MACRO])


def test_port_count(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text(MACRO.read_text().replace("xsw VOUT VLOAD VSS", "xsw VOUT VSS"))
    with pytest.raises(stress.StressError, match="2 nets on lentune_switch, which has 3 ports"):
        stress.Hierarchy(CASES / "stress_run.sp", [CASES / "stress_cells.spice", macro])


def test_no_macro_instance(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CASES.joinpath("stress_run.sp").read_text().replace("LENTUNE", "other"))
    with pytest.raises(stress.StressError, match="no instance of lentune"):
        stress.Hierarchy(deck, [CASES / "stress_cells.spice", MACRO])


def test_macro_on_title_line_is_ignored(tmp_path):
    deck = tmp_path / "run.sp"
    text = CASES.joinpath("stress_run.sp").read_text()
    body = text[text.index("\n") + 1:].replace("XDUT rf VOUT vload\n+ t1 t0 0 LENTUNE\n", "")
    deck.write_text("xdut rf vout vload t1 t0 0 lentune\n" + body)
    with pytest.raises(stress.StressError, match="no instance of lentune"):
        stress.Hierarchy(deck, [CASES / "stress_cells.spice", MACRO])


# figures

def test_good_case(tmp_path, capsys):
    code, out, err = measure(run_folder(tmp_path), capsys)
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"vdev_max_v", "offplate_min_v"}
    assert values["vdev_max_v"] == pytest.approx(1.9, abs=1e-4)
    assert values["offplate_min_v"] == pytest.approx(0.25, abs=1e-4)
    worst = [line for line in out.splitlines() if line.startswith("# worst")]
    assert worst == ["# worst device xdut.xsw.xpass.xm1 (sky130_fd_pr__nfet_01v8_lvt), drain to bulk "
                     "(vload against 0) at 2.4000 us"]
    assert "# lowest off plate xdut.xbank.p1_0 (gate t1) at 2.4000 us" in out


def test_swapped_case(tmp_path, capsys):
    # Worst on the first device listed, as gate above drain: a signed difference
    # would read 1.58 V (gate to source), and max(gate) - min(drain) 1.93 V.
    code, out, err = measure(run_folder(tmp_path, "stress_swapped.txt"), capsys)
    assert code == 0, err
    values = figures(out)
    assert values["vdev_max_v"] == pytest.approx(1.9, abs=1e-4)
    assert values["offplate_min_v"] == pytest.approx(-0.05, abs=1e-4)
    assert ("# worst device xdut.xbank.xms0_0 (sky130_fd_pr__nfet_01v8), drain to gate "
            "(xdut.xbank.p0_0 against t0) at 2.2000 us") in out
    assert "# lowest off plate xdut.xbank.p1_0 (gate t1) at 2.6000 us" in out


def test_each_device_peak():
    time, vectors = good_vectors()
    record = dict(vectors, time=time)
    hierarchy = stress.Hierarchy(CASES / "stress_run.sp", [CASES / "stress_cells.spice", MACRO])
    peaks = {device.name: stress.device_stress([device], record).value for device in hierarchy.devices}
    assert peaks == pytest.approx({"xdut.xbank.xms0_0": 1.50, "xdut.xbank.xms1_0": 1.30,
                                   "xdut.xbank.xmh1_0": 1.51, "xdut.xsw.xpass.xm1": 1.90}, abs=1e-9)


def test_both_bits_off(tmp_path, capsys):
    time, vectors = good_vectors()
    vectors["t0"] = np.full(len(time), 0.2)
    folder = run_folder(tmp_path, raw=None)
    write_raw(folder / "stress.raw", time, vectors)
    code, out, err = measure(folder, capsys)
    assert code == 0, err
    assert figures(out)["offplate_min_v"] == pytest.approx(-0.30, abs=1e-4)
    assert "# 4 devices of 1.8 V, 2 bank plates of which 2 off" in out


def test_gate_judged_by_its_mean(tmp_path, capsys):
    # t1 dips to 0 V once but sits above half of VOUT on average, so bit 1 is on
    time, vectors = good_vectors()
    vectors["t1"] = np.array([1.5, 0.0, 1.5, 1.5])
    folder = run_folder(tmp_path, raw=None)
    write_raw(folder / "stress.raw", time, vectors)
    code, out, err = measure(folder, capsys)
    assert code == 1
    assert "no plate is off" in err


def test_earlier_samples_dropped(tmp_path, capsys):
    time, vectors = good_vectors()
    time = np.concatenate(([0.0, 1.0e-6], time))
    vectors = {name: np.concatenate(([5.0, -5.0], values)) for name, values in vectors.items()}
    folder = run_folder(tmp_path, raw=None)
    write_raw(folder / "stress.raw", time, vectors)
    code, out, err = measure(folder, capsys)
    assert code == 0, err
    assert figures(out) == pytest.approx({"vdev_max_v": 1.9, "offplate_min_v": 0.25}, abs=1e-4)


def test_short_record(tmp_path, capsys):
    time, vectors = good_vectors()
    folder = run_folder(tmp_path, raw=None)
    write_raw(folder / "stress.raw", time[:3], {name: values[:3] for name, values in vectors.items()})
    code, out, err = measure(folder, capsys)
    assert code == 1
    assert "at least 5e-07 s from 2e-06 s is needed" in err
    assert out == ""


# failures

def test_missing_vector(tmp_path, capsys):
    code, out, err = measure(run_folder(tmp_path, "stress_missing.txt"), capsys)
    assert code == 1
    assert "has no vector for xdut.xsw.xpass.g" in err
    assert out == ""


def test_garbled_raw(tmp_path, capsys):
    code, out, err = measure(run_folder(tmp_path, "stress_garbled.txt"), capsys)
    assert code == 1
    assert "could not convert string to float: '1.2.5e-01'" in err
    assert out == ""


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.rindex(" 3\t")], "values for 4 points of 10 variables"),
    (lambda text: text.replace(" 2\t", " 7\t"), "point numbers out of sequence"),
    (lambda text: text.replace("2.400000000000000e-06", "2.100000000000000e-06"), "time does not increase"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "complex plot"),
    (lambda text: text.replace("Values:", "Binary:"), "binary raw file"),
    (lambda text: text.replace("No. Points: 4", "No. Points: four"), "unreadable variable or point count"),
    (lambda text: text.replace("\t0\ttime\ttime", "\t0\tfrequency\tfrequency"), "not time"),
    (lambda text: text.replace("v(t1)", "v(t0)"), "listed twice"),
    (lambda text: text.replace("\t1.100000000000000e+00", "\tnan"), "value out of range"),
    (lambda text: "", "no Variables section"),
])
def test_broken_raw(tmp_path, capsys, change, message):
    folder = run_folder(tmp_path, raw=None)
    (folder / "stress.raw").write_text(change(CASES.joinpath("stress_good.txt").read_text()))
    code, out, err = measure(folder, capsys)
    assert code == 1
    assert message in err
    assert out == ""


@pytest.mark.parametrize("name", ["stress.raw", "cells.spice", "run.sp"])
def test_missing_file(tmp_path, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    code, out, err = measure(folder, capsys)
    assert code == 1
    assert "%s: no such file" % name in err
    assert out == ""


def test_post_script_exit_codes(tmp_path):
    folder = run_folder(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "benches/stress.py", "--macro", str(MACRO)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vdev_max_v = 1.9000" in done.stdout

    (folder / "stress.raw").unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "stress.raw: no such file" in done.stderr
