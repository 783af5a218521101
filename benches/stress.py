"""Stress on the 1.8 V devices and the off bank plates at 0 dBm, from the limit bench's raw file."""

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MACRO = "lentune"
BANK = "lentune_bank"
RATING = "01v8"
KIT_PREFIX = "sky130_"
GROUND = "0"
GROUND_NAMES = {"0", "gnd"}
TERMINALS = ("drain", "gate", "source", "bulk")
PLATE = re.compile(r"p(\d+)_(\d+)\Z")
RAW_FILE = "stress.raw"

# The deck stores from 2 us on. Earlier samples, if any, are dropped, and a
# record with less than 0.5 us of settled time is refused.
SETTLED_FROM = 2e-6
SETTLED_SPAN = 0.5e-6


class StressError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.elements = []


class Device:
    def __init__(self, name, model, nets):
        self.name = name
        self.model = model
        self.nets = nets


class Plate:
    def __init__(self, node, gate, vout):
        self.node = node
        self.gate = gate
        self.vout = vout


# netlist reading

def logical_lines(path, skip_title=False):
    """Lines of a SPICE file, lowercased, with comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise StressError("%s: no such file" % path)
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if skip_title and number == 1:
            continue
        text = re.split(r";|\s\$", text)[0].strip()
        if not text or text.startswith("*") or text.startswith("$"):
            continue
        if text.startswith("+"):
            if not lines:
                raise StressError("%s line %d: continuation with no line before it" % (path, number))
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([number, text])
    return [(number, re.sub(r"\s*=\s*", "=", text.lower())) for number, text in lines]


def split_instance(text):
    """Nets and model of an X line: the tokens before the first parameter."""
    tokens = []
    for token in text.split():
        if "=" in token or token == "params:":
            break
        tokens.append(token)
    return tokens[0], tokens[1:-1], (tokens[-1] if len(tokens) > 1 else None)


def read_subcircuits(paths):
    subcircuits = {}
    global_nets = set()
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            where = "%s line %d" % (path, number)
            tokens = text.split()
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise StressError("%s: .subckt inside %s" % (where, current.name))
                if len(tokens) < 2:
                    raise StressError("%s: .subckt with no name" % where)
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                if tokens[1] in subcircuits:
                    raise StressError("%s: %s is defined twice (first in %s)"
                                      % (where, tokens[1], subcircuits[tokens[1]].source))
                current = Subcircuit(tokens[1], ports, where)
                subcircuits[current.name] = current
            elif keyword == ".ends":
                if current is None:
                    raise StressError("%s: .ends with no .subckt" % where)
                current = None
            elif keyword == ".global":
                global_nets.update(tokens[1:])
            elif keyword[0] in "xm" and current is not None:
                current.elements.append((where, text))
        if current is not None:
            raise StressError("%s: %s has no .ends" % (path, current.name))
    return subcircuits, global_nets


def macro_instances(deck):
    """Top-level instances of the macro in the composed deck, as (name, nets)."""
    instances = []
    depth = 0
    control = False
    for number, text in logical_lines(deck, skip_title=True):
        keyword = text.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword[0] == "x" and depth == 0 and not control:
            name, nets, model = split_instance(text)
            if model == MACRO:
                instances.append((name, nets))
    if not instances:
        raise StressError("%s: no instance of %s at the top level" % (deck, MACRO))
    return instances


class Hierarchy:
    """The 1.8 V devices and bank plates under the macro, by ngspice node names."""

    def __init__(self, deck, cell_files):
        self.subcircuits, self.global_nets = read_subcircuits(cell_files)
        if MACRO not in self.subcircuits:
            raise StressError("%s is not defined in %s" % (MACRO, ", ".join(str(p) for p in cell_files)))
        self.devices = []
        self.plates = []
        for name, nets in macro_instances(deck):
            top = {net: (GROUND if net in GROUND_NAMES else net) for net in nets}
            self.expand(MACRO, name, [top[net] for net in nets], "%s (%s)" % (deck, name), [])
        if not self.devices:
            raise StressError("no 1.8 V device under %s" % MACRO)
        if not self.plates:
            raise StressError("no bank plate under %s" % MACRO)

    def node(self, net, path, binding):
        if net in GROUND_NAMES:
            return GROUND
        if net in binding:
            return binding[net]
        if net in self.global_nets:
            return net
        return "%s.%s" % (path, net)

    def expand(self, cell, path, nets, where, stack):
        subcircuit = self.subcircuits[cell]
        if cell in stack:
            raise StressError("%s instantiates itself through %s" % (cell, " > ".join(stack)))
        if len(nets) != len(subcircuit.ports):
            raise StressError("%s: %d nets on %s, which has %d ports"
                              % (where, len(nets), cell, len(subcircuit.ports)))
        binding = dict(zip(subcircuit.ports, nets))
        local = set()

        for element_where, text in subcircuit.elements:
            if text[0] == "m":
                tokens = text.split()
                if len(tokens) < 6:
                    raise StressError("%s: MOS line with fewer than four nets" % element_where)
                name, element_nets, model = tokens[0], tokens[1:5], tokens[5]
            else:
                name, element_nets, model = split_instance(text)
                if model is None:
                    raise StressError("%s: instance with no subcircuit name" % element_where)
            local.update(element_nets)
            nodes = [self.node(net, path, binding) for net in element_nets]
            full_name = "%s.%s" % (path, name)

            if text[0] == "x" and model in self.subcircuits:
                self.expand(model, full_name, nodes, element_where, stack + [cell])
            elif RATING in model:
                if len(nodes) != 4:
                    raise StressError("%s: %s has %d nets, a MOS has 4" % (element_where, model, len(nodes)))
                self.devices.append(Device(full_name, model, nodes))
            elif text[0] == "x" and not model.startswith(KIT_PREFIX):
                raise StressError("%s: subcircuit %s is not defined" % (element_where, model))

        if cell == BANK:
            self.bank_plates(subcircuit, path, binding, local)

    def bank_plates(self, subcircuit, path, binding, local):
        for net in sorted(local - set(subcircuit.ports)):
            found = PLATE.match(net)
            if not found:
                continue
            gate = "trim%s" % found.group(1)
            for port in (gate, "vout"):
                if port not in binding:
                    raise StressError("%s has plate %s but no port %s" % (BANK, net, port))
            self.plates.append(Plate(self.node(net, path, binding), binding[gate], binding["vout"]))

    def nodes(self):
        nodes = set()
        for device in self.devices:
            nodes.update(device.nets)
        for plate in self.plates:
            nodes.update((plate.node, plate.gate, plate.vout))
        nodes.discard(GROUND)
        return sorted(nodes)


# raw file reading

def vector_name(name):
    found = re.fullmatch(r"v\(([^,()]+)\)", name)
    return found.group(1) if found else name


def read_raw(path):
    """Vectors of an ngspice ASCII raw file holding one real plot, by node name."""
    path = Path(path)
    if not path.is_file():
        raise StressError("%s: no such file" % path)
    data = path.read_bytes()
    if b"\nBinary:" in data:
        raise StressError("%s: binary raw file, the deck must set filetype=ascii" % path)
    lines = data.decode("ascii", errors="replace").splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise StressError("%s line %d: %r is not a header line" % (path, index + 1, lines[index]))
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise StressError("%s: no Variables section" % path)
    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise StressError("%s: header has no %r line" % (path, key))
    if "complex" in header["flags"].lower():
        raise StressError("%s: complex plot, a transient is needed" % path)
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise StressError("%s: unreadable variable or point count" % path) from None
    if count < 2 or points < 2:
        raise StressError("%s: %d variables and %d points" % (path, count, points))

    names = []
    for offset in range(count):
        index += 1
        tokens = lines[index].split() if index < len(lines) else []
        if len(tokens) < 3 or tokens[0] != str(offset):
            raise StressError("%s line %d: variable %d expected" % (path, index + 1, offset))
        names.append(vector_name(tokens[1].lower()))
    index += 1
    if names[0] != "time":
        raise StressError("%s: first variable is %s, not time" % (path, names[0]))
    if len(set(names)) != len(names):
        raise StressError("%s: a variable is listed twice" % path)
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise StressError("%s line %d: Values expected" % (path, index + 1))

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise StressError("%s: %d values for %d points of %d variables, expected %d"
                          % (path, len(tokens), points, count, points * (count + 1)))
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise StressError("%s: %s" % (path, error)) from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError("%s: point numbers out of sequence" % path)
    if not np.all(np.isfinite(table)):
        raise StressError("%s: value out of range" % path)
    if np.any(np.diff(table[:, 1]) <= 0):
        raise StressError("%s: time does not increase" % path)
    return {name: table[:, offset + 1] for offset, name in enumerate(names)}


def settled(record, path):
    keep = record["time"] >= SETTLED_FROM * (1 - 1e-9)
    if np.count_nonzero(keep) < 2 or record["time"][keep][-1] - SETTLED_FROM < SETTLED_SPAN:
        raise StressError("%s: holds %.3g to %.3g s, at least %.3g s from %.3g s is needed"
                          % (path, record["time"][0], record["time"][-1], SETTLED_SPAN, SETTLED_FROM))
    return {name: values[keep] for name, values in record.items()}


# figures

class Worst:
    def __init__(self, value, device, first, second, time):
        self.value = value
        self.device = device
        self.first = first
        self.second = second
        self.time = time


def voltage(record, node):
    if node == GROUND:
        return np.zeros_like(record["time"])
    return record[node]


def check_vectors(hierarchy, record, path):
    missing = [node for node in hierarchy.nodes() if node not in record]
    if missing:
        raise StressError("%s has no vector for %s" % (path, ", ".join(missing)))


def device_stress(devices, record):
    # Peaks are read at the stored points. At 50 points a cycle a sine's peak
    # reads at most 0.2% low, which is left as it is.
    worst = None
    for device in devices:
        for first, second in itertools.combinations(range(4), 2):
            if device.nets[first] == device.nets[second]:
                continue
            across = np.abs(voltage(record, device.nets[first]) - voltage(record, device.nets[second]))
            peak = int(np.argmax(across))
            if worst is None or across[peak] > worst.value:
                worst = Worst(across[peak], device, first, second, record["time"][peak])
    if worst is None:
        raise StressError("no 1.8 V device has two distinct terminal nets")
    return worst


def mean(record, node):
    return np.trapezoid(voltage(record, node), record["time"]) / (record["time"][-1] - record["time"][0])


def off_plate(plates, record):
    """Lowest voltage on a plate whose bit gate sits below half of VOUT on average."""
    lowest = None
    off = 0
    for plate in plates:
        if mean(record, plate.gate) >= 0.5 * mean(record, plate.vout):
            continue
        off += 1
        peak = int(np.argmin(voltage(record, plate.node)))
        value = voltage(record, plate.node)[peak]
        if lowest is None or value < lowest[0]:
            lowest = (value, plate, record["time"][peak])
    if lowest is None:
        raise StressError("every bank bit is on, so no plate is off")
    return lowest + (off,)


def default_files(folder):
    if folder is not None:
        return folder / "run.sp", [folder / "cells.spice"]
    return ROOT / "benches" / "limit.sp", sorted((ROOT / "build" / "netlist").glob("*.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/stress.py",
                                     description="1.8 V device stress and off-plate voltage of the limit bench.")
    parser.add_argument("--nodes", action="store_true",
                        help="print the vectors the deck must write, one v(...) a line")
    parser.add_argument("--folder", type=Path,
                        help="run folder with run.sp, cells.spice and stress.raw (default $SIGNOFF_DIR); "
                             "without one, --nodes reads benches/limit.sp and build/netlist")
    parser.add_argument("--macro", type=Path, default=ROOT / "spice" / "lentune.spice",
                        help="netlist of the levels above the cells")
    arguments = parser.parse_args(argv)

    folder = arguments.folder
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        if folder is None and not arguments.nodes:
            raise StressError("no run folder: set SIGNOFF_DIR or give --folder")
        deck, cells = default_files(folder)
        if not cells:
            raise StressError("no cell netlists in build/netlist")
        hierarchy = Hierarchy(deck, cells + [arguments.macro])

        if arguments.nodes:
            for node in hierarchy.nodes():
                print("v(%s)" % node)
            return 0

        raw = folder / RAW_FILE
        record = read_raw(raw)
        check_vectors(hierarchy, record, raw)
        record = settled(record, raw)
        worst = device_stress(hierarchy.devices, record)
        lowest, plate, when, off = off_plate(hierarchy.plates, record)
    except StressError as error:
        print("stress: %s" % error, file=sys.stderr)
        return 1

    device = worst.device
    print("# %d devices of 1.8 V, %d bank plates of which %d off, %.3g to %.3g us"
          % (len(hierarchy.devices), len(hierarchy.plates), off,
             record["time"][0] * 1e6, record["time"][-1] * 1e6))
    print("vdev_max_v = %.4f" % worst.value)
    print("# worst device %s (%s), %s to %s (%s against %s) at %.4f us"
          % (device.name, device.model, TERMINALS[worst.first], TERMINALS[worst.second],
             device.nets[worst.first], device.nets[worst.second], worst.time * 1e6))
    print("offplate_min_v = %.4f" % lowest)
    print("# lowest off plate %s (gate %s) at %.4f us" % (plate.node, plate.gate, when * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
