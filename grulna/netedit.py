# ----------------------------------------------------------------------------
# netedit.py  moving connections of a net in a netlist copy
# ----------------------------------------------------------------------------

class NetEditError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# nodes of each element letter; subcircuit calls are counted from the line
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
         "g": 4, "e": 4, "m": 4}


def node_count(tokens):
    letter = tokens[0][0].lower()
    if letter in NODES:
        return NODES[letter]
    if letter != "x":
        raise NetEditError(f"element kind not handled: {' '.join(tokens)}")
    # An X line is "name nodes... subckt params...": the subcircuit name is the
    # last token before the first parameter.
    body = [token for token in tokens[1:] if "=" not in token]
    if len(body) < 2:
        raise NetEditError(f"instance line without nodes: {' '.join(tokens)}")
    return len(body) - 1


def by_model(models, terminals=None, other=None):
    """Element test: one of these models, on one of these terminals, and
    with another terminal on net `other` when that is given."""
    wanted = {name.lower() for name in models}

    def test(model, nodes, net):
        if model not in wanted:
            return False
        lowered = [node.lower() for node in nodes]
        places = [index for index, node in enumerate(lowered) if node == net]
        if terminals is not None and not any(index in terminals for index in places):
            return False
        return other is None or other.lower() in lowered
    test.about = "a " + " or ".join(sorted(wanted))
    if other is not None:
        test.about += f" to {other}"
    return test


def move_connections(netlist, cell, net, test, node, extra=()):
    """Return netlist with every element on `net` inside `.subckt cell` that
    `test` accepts moved to `node`, and the `extra` lines added to the cell.

    Elements are found by their nets and models, not by instance names, so
    the same call serves a schematic and an extracted netlist, whose devices
    are renumbered.
    """
    inside = found_cell = False
    moved = 0
    result = []
    for line in logical_lines(netlist):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = found_cell = True
        elif inside and keyword == ".ends":
            result.extend(extra)
            inside = False
        elif inside and keyword and not keyword.startswith(("*", ".")):
            count = node_count(tokens)
            nodes = tokens[1:1 + count]
            model = tokens[1 + count].lower() if tokens[0][0] in "xX" else tokens[0][0].lower()
            on_net = net.lower() in {name.lower() for name in nodes}
            if on_net and test(model, nodes, net.lower()):
                tokens[1:1 + count] = [node if name.lower() == net.lower() else name
                                       for name in nodes]
                line = " ".join(tokens)
                moved += 1
        result.append(line)

    if not found_cell:
        raise NetEditError(f"subcircuit {cell} not found")
    if inside:
        raise NetEditError(f"subcircuit {cell} has no .ends")
    if not moved:
        raise NetEditError(f"no element in {cell} on {net} is {test.about}")
    return "\n".join(result) + "\n"


def add_lines(netlist, cell, extra):
    """Return netlist with the `extra` lines added at the end of `.subckt cell`."""
    inside = found_cell = False
    result = []
    for line in logical_lines(netlist):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = found_cell = True
        elif inside and keyword == ".ends":
            result.extend(extra)
            inside = False
        result.append(line)
    if not found_cell:
        raise NetEditError(f"subcircuit {cell} not found")
    if inside:
        raise NetEditError(f"subcircuit {cell} has no .ends")
    return "\n".join(result) + "\n"


def other_than(test):
    """Element test: every element that `test` refuses."""
    def inverse(model, nodes, net):
        return not test(model, nodes, net)
    inverse.about = "anything but " + test.about
    return inverse
