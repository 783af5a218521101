"""Node names inside a SPICE hierarchy, for saving and restoring a held run's whole state."""

import re


class NetlistError(Exception):
    pass


# a node ngspice takes in v() and .ic as it stands
PLAIN = re.compile(r"[A-Za-z0-9_]+\Z")

# two-terminal elements and the MOS
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing before it: %r" % raw)
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt's ports and element lines, by lower-case name."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(".subckt %s opens inside %s" % (words[1], current))
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": [port.lower() for port in ports], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt open")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current]["elements"].append(words)
    if current is not None:
        raise NetlistError(".subckt %s is not closed" % current)
    return found


def _element_nodes(words, known):
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError("instance %s has no subcircuit name" % words[0])
        return [node.lower() for node in positional[:-1]], positional[-1].lower()
    if kind in TERMINALS:
        count = TERMINALS[kind]
        if len(words) < count + 1:
            raise NetlistError("element %s has fewer than %d nodes" % (words[0], count))
        return [node.lower() for node in words[1:1 + count]], None
    raise NetlistError("element %s of a kind this reader does not know" % words[0])


def internal_nodes(text, top, prefix):
    """Hierarchical paths of every node inside subcircuit top, instance path prefix (e.g. xdut).

    Subcircuits that the text does not define (the kit's devices) are leaves.
    Returns the plain paths and the names left out because ngspice cannot take
    them in v() as they stand.
    """
    cells = subcircuits(text)
    paths, skipped = [], []

    def walk(name, path):
        cell = cells[name]
        ports = set(cell["ports"])
        seen = []
        for words in cell["elements"]:
            nodes, child = _element_nodes(words, cells)
            for node in nodes:
                if node not in ports and node != "0" and node not in seen:
                    seen.append(node)
            if child in cells:
                walk(child, "%s.%s" % (path, words[0].lower()))
        for node in seen:
            (paths if PLAIN.match(node) else skipped).append("%s.%s" % (path, node))

    if top.lower() not in cells:
        raise NetlistError("no .subckt %s" % top)
    walk(top.lower(), prefix)
    return paths, skipped
