# ----------------------------------------------------------------------------
# loop.py  loop gain by Middlebrook double injection
# ----------------------------------------------------------------------------
"""Loop gain of a feedback loop broken inside a copy of a SPICE netlist.

A probe is a voltage source in series with the loop and a current source into
its load side. Two AC runs, one with each source driven, give the return ratio

    T = (D - A + 1) / (A - D - 2)

with A the driver-side voltage for 1 V injected and D the probe current, from
the driver side to the load side, for 1 A injected. The result holds for any
driver and load impedance, so the probe may sit anywhere in the loop.
"""

import math

import numpy as np


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- netlist edit

def _logical_lines(text):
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


def _node_count(tokens):
    letter = tokens[0][0].lower()
    if letter in NODES:
        return NODES[letter]
    if letter != "x":
        raise LoopError(f"element kind not handled: {' '.join(tokens)}")
    # An X line is "name nodes... subckt params...": the subcircuit name is the
    # last token before the first parameter.
    body = [token for token in tokens[1:] if "=" not in token]
    if len(body) < 2:
        raise LoopError(f"instance line without nodes: {' '.join(tokens)}")
    return len(body) - 1


def drive_node(net, tag):
    return f"{net}_{tag}_drive"


def probe_names(tag):
    return f"vloop_{tag}", f"iloop_{tag}"


def by_model(models, terminals=None):
    """Driver test: the element is one of these models, on one of these terminals."""
    wanted = {name.lower() for name in models}

    def test(model, nodes, net):
        if model not in wanted:
            return False
        places = [index for index, node in enumerate(nodes) if node.lower() == net]
        return terminals is None or any(index in terminals for index in places)
    test.about = "a " + " or ".join(sorted(wanted))
    return test


def insert_probe(netlist, cell, net, driver, tag):
    """Return netlist with the loop probe `tag` on `net` inside `.subckt cell`.

    Every element on NET that `driver` accepts moves to a new node
    NET_TAG_drive, and every other connection stays on NET. Drivers are found
    by their nets and models, not by instance names, so the same call serves
    a schematic and an extracted netlist, whose devices are renumbered.
    """
    lines = _logical_lines(netlist)
    drive = drive_node(net, tag)
    voltage, current = probe_names(tag)

    inside = found_cell = False
    moved = 0
    result = []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = found_cell = True
        elif inside and keyword == ".ends":
            result.append(f"{voltage} {drive} {net} dc 0 ac 0")
            result.append(f"{current} 0 {net} dc 0 ac 0")
            inside = False
        elif inside and keyword and not keyword.startswith(("*", ".")):
            count = _node_count(tokens)
            nodes = tokens[1:1 + count]
            model = tokens[1 + count].lower() if tokens[0][0] in "xX" else tokens[0][0].lower()
            on_net = net.lower() in {node.lower() for node in nodes}
            if on_net and driver(model, nodes, net.lower()):
                tokens[1:1 + count] = [drive if node.lower() == net.lower() else node
                                       for node in nodes]
                line = " ".join(tokens)
                moved += 1
        result.append(line)

    if not found_cell:
        raise LoopError(f"subcircuit {cell} not found")
    if inside:
        raise LoopError(f"subcircuit {cell} has no .ends")
    if not moved:
        raise LoopError(f"no element in {cell} on {net} is {driver.about}")
    return "\n".join(result) + "\n"


# ---------------------------------------------------------------- results

def read_wrdata(path):
    """Frequency and complex value of the first vector in an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields[:3]])
            except ValueError as error:
                raise LoopError(f"{path}: unreadable line: {line.strip()}") from error
    if len(rows) < 2 or any(len(row) < 3 for row in rows):
        raise LoopError(f"{path}: expected columns frequency, real, imaginary")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def return_ratio(drive_voltage, probe_current):
    a = np.asarray(drive_voltage, dtype=complex)
    d = np.asarray(probe_current, dtype=complex)
    return (d - a + 1) / (a - d - 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and crossover frequency of loop gain `gain`.

    The loop must have more than unity gain at the lowest frequency and fall
    below it within the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 2 or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is empty or not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is below unity")
    if np.real(gain[0]) <= 0:
        raise LoopError("loop feedback is positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain stays above unity over the sweep")
    k = below[0]

    # phase unwrapped from the low-frequency end, crossover by log interpolation
    phase = np.unwrap(np.angle(gain))
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_deg = math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return 180.0 + phase_deg, crossover
