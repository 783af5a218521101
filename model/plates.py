"""Magic's double count of MIM plates, removed from an extracted netlist."""

import re

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Plate-to-plate capacitance that Magic puts on top of a lone cap_mim_m3_1 (fF): met4 over met3
# under the plate plus a fringe at its edge. Fitted to lone MIMs of 2.87, 3.53, 9.32, 9.72, 10.12
# and 15.8 um square extracted with the sign-off's settings, within 5 aF.
AREA_FF = 0.08403
EDGE_FF = 0.02854
OFFSET_FF = -0.0573

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum])?", re.I)


class PlateError(Exception):
    pass


def double_count_ff(width, length):
    if not (width > 0 and length > 0):
        raise PlateError("MIM of %r by %r um" % (width, length))
    return AREA_FF * width * length + EDGE_FF * 2 * (width + length) + OFFSET_FF


def _farads(text):
    found = VALUE.fullmatch(text)
    if not found:
        raise PlateError("can't read the capacitance %r" % text)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def _size(words, name):
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise PlateError("MIM %s has no readable w and l" % name)


def _subcircuit_blocks(lines):
    name, block = None, None
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if block is not None or len(words) < 2:
                raise PlateError("line %d: .subckt inside another or without a name" % (number + 1))
            name, block = words[1], []
        elif keyword == ".ends":
            if block is None:
                raise PlateError("line %d: .ends with no .subckt open" % (number + 1))
            yield name, block
            name, block = None, None
        elif block is not None and not keyword.startswith("."):
            block.append(number)
    if block is not None:
        raise PlateError(".subckt %s is not closed" % name)


def remove_double_count(text, cells):
    """The netlist with each MIM's plate-to-plate capacitor lowered by its double count.

    Only the extracted subcircuits named in cells are changed; a schematic's MIM has no
    such capacitor. Returns the new text and the capacitance removed in each of them (F,
    by name). Every MIM across two nets needs a capacitor between those nets at least as
    large as what is removed, or the netlist is refused.
    """
    cells = {cell.lower() for cell in cells}
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise PlateError("continuation lines are not read here")
    removed = {}
    for name, block in _subcircuit_blocks(lines):
        if name.lower() not in cells:
            continue
        owed = {}
        capacitors = {}
        for number in block:
            words = lines[number].split()
            kind = words[0][0].lower()
            if kind == "x" and MIM in (word.lower() for word in words):
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) != 3 or nodes[2].lower() != MIM:
                    raise PlateError("MIM %s does not have two plates" % words[0])
                top, bottom = nodes[0].lower(), nodes[1].lower()
                if top == bottom:
                    continue
                owed[frozenset((top, bottom))] = owed.get(frozenset((top, bottom)), 0.0) \
                    + 1e-15 * double_count_ff(*_size(words, words[0]))
            elif kind == "c":
                if len(words) < 4:
                    raise PlateError("capacitor %s has no value" % words[0])
                pair = frozenset((words[1].lower(), words[2].lower()))
                if pair in capacitors:
                    raise PlateError("two capacitors between %s and %s" % tuple(sorted(pair)))
                capacitors[pair] = (number, _farads(words[3]))
        total = 0.0
        for pair, amount in owed.items():
            if pair not in capacitors:
                raise PlateError("%s: no capacitor between the plates %s and %s" % ((name,) + tuple(sorted(pair))))
            number, value = capacitors[pair]
            if value < amount:
                raise PlateError("%s: %.4g fF between %s and %s, less than the %.4g fF double count"
                                 % ((name, value * 1e15) + tuple(sorted(pair)) + (amount * 1e15,)))
            words = lines[number].split()
            words[3] = "%.6e" % (value - amount)
            lines[number] = " ".join(words)
            total += amount
        if not owed:
            raise PlateError("%s holds no %s across two nets" % (name, MIM))
        removed[name.lower()] = total
    missing = cells - set(removed)
    if missing:
        raise PlateError("the netlist has no subcircuit %s" % ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n", removed
