# ----------------------------------------------------------------------------
# model.py  element fits for the Verilog-A model
# ----------------------------------------------------------------------------
"""Named elements fitted to small-signal data of the blocks in use.

Each series element is fitted to its impedance, each node's shunt to its
admittance, and each transistor group to its common-emitter Y parameters.
Parameters are fitted on a log scale, so they stay positive, with residuals
relative to the data's magnitude.
"""

import pathlib
import re

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# element forms
# ----------------------------------------------------------------------------

def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def inductor_z(freq, l, r, rp):
    """Inductor with series loss r and parallel loss rp."""
    series = r + 1j * omega(freq) * l
    return series * rp / (series + rp)


def capacitor_z(freq, c, r, l):
    """Capacitor with series resistance and inductance, also a series RC
    feedback branch."""
    w = omega(freq)
    return r + 1j * w * l + 1 / (1j * w * c)


def resistor_z(freq, r, c):
    """Resistor with its parallel capacitance."""
    return r / (1 + 1j * omega(freq) * r * c)


def shunt_y(freq, g, c):
    """Conductance and capacitance from a node to ground."""
    return g + 1j * omega(freq) * c


def bypass_y(freq, g, c, r, l):
    """Supply node: conductance to the supply, and a bypass capacitor with
    its series resistance and inductance."""
    return g + 1 / capacitor_z(freq, c, r, l)


def hybrid_pi_y(freq, rb, re, rpi, cpi, cbc, gm, ro, cce):
    """Common-emitter Y parameters of a hybrid-pi transistor, shape (n, 2, 2).

    The intrinsic device sits between an inner base and an inner emitter, and
    rb and re are added in its Z parameters.
    """
    w = omega(freq)
    y = np.zeros((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rpi + 1j * w * (cpi + cbc)
    y[:, 0, 1] = -1j * w * cbc
    y[:, 1, 0] = gm - 1j * w * cbc
    y[:, 1, 1] = 1 / ro + 1j * w * (cbc + cce)
    z = np.linalg.inv(y)
    z[:, 0, 0] += rb
    z += re
    return np.linalg.inv(z)


FORMS = {
    "inductor":  (inductor_z,  ("l", "r", "rp")),
    "capacitor": (capacitor_z, ("c", "r", "l")),
    "resistor":  (resistor_z,  ("r", "c")),
    "shunt":     (shunt_y,     ("g", "c")),
    "bypass":    (bypass_y,    ("g", "c", "r", "l")),
}


# ----------------------------------------------------------------------------
# fitting
# ----------------------------------------------------------------------------

def check_data(freq, data):
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data, dtype=complex)
    if freq.ndim != 1 or freq.size < 4:
        raise FitError("a fit needs at least four frequencies")
    if data.shape[0] != freq.size:
        raise FitError(f"{data.shape[0]} data points for {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(data))):
        raise FitError("data hold NaN or infinite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("frequencies must be positive and rise")
    return freq, data


def least_squares(function, names, guess, freq, data, bounds):
    """Fit `function(freq, **parameters)` to complex `data`.

    Returns the parameters and the RMS residual relative to |data|.
    """
    freq, data = check_data(freq, data)
    scale = np.abs(data)
    scale = np.where(scale > 0, scale, np.max(scale) or 1.0)

    def residual(x):
        values = dict(zip(names, np.exp(x)))
        error = (function(freq, **values) - data) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    low = np.log([bounds[name][0] for name in names])
    high = np.log([bounds[name][1] for name in names])
    start = np.clip(np.log([guess[name] for name in names]), low + 1e-9, high - 1e-9)
    result = optimize.least_squares(residual, start, bounds=(low, high),
                                    x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return dict(zip(names, (float(value) for value in np.exp(result.x)))), rms


def element_guess(form, freq, data):
    """Starting values from the data at the middle frequency."""
    w = omega(freq)
    k = len(freq) // 2
    value = data[k]
    if form == "inductor":
        return {"l": max(value.imag, 1e-3) / w[k], "r": max(value.real, 1e-3) / 4,
                "rp": 10 * abs(value)}
    if form == "capacitor":
        return {"c": 1 / (w[k] * max(-value.imag, 1e-6)), "r": max(value.real, 1e-3),
                "l": 1e-12}
    if form == "resistor":
        return {"r": max(abs(value), 1e-3), "c": 1e-15}
    if form == "shunt":
        return {"g": max(value.real, 1e-7), "c": max(value.imag, 1e-9) / w[k]}
    if form == "bypass":
        return {"g": max(data[0].real, 1e-7), "c": max(data[0].imag, 1e-9) / w[0],
                "r": 1.0, "l": 1e-11}
    raise FitError(f"unknown element form {form}")


ELEMENT_BOUNDS = {
    "l": (1e-15, 1e-7), "r": (1e-4, 1e6), "rp": (1.0, 1e9), "c": (1e-18, 1e-9),
    "g": (1e-9, 10.0),
}


def fit_element(form, freq, data):
    """Fit one element form to its impedance (or a shunt to its admittance)."""
    if form not in FORMS:
        raise FitError(f"unknown element form {form}")
    freq, data = check_data(freq, data)
    function, names = FORMS[form]
    bounds = {name: ELEMENT_BOUNDS[name] for name in names}
    return least_squares(function, names, element_guess(form, freq, data), freq, data, bounds)


HBT_BOUNDS = {
    "rb": (1e-2, 1e4), "re": (1e-3, 1e3), "rpi": (1.0, 1e7), "cpi": (1e-16, 1e-9),
    "cbc": (1e-17, 1e-10), "gm": (1e-5, 10.0), "ro": (10.0, 1e8), "cce": (1e-18, 1e-10),
}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fit_hybrid_pi(freq, y, ic, ib, temp_c):
    """Fit the hybrid-pi elements to common-emitter Y parameters (n, 2, 2).

    The DC collector and base currents give the starting gm and rpi.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.shape != (freq.size, 2, 2):
        raise FitError(f"Y parameters of shape {y.shape} for {freq.size} frequencies")
    if not (ic > 0 and ib > 0):
        raise FitError(f"transistor currents ic {ic:.3g} A and ib {ib:.3g} A must be positive")
    check_data(freq, y.reshape(freq.size, 4))
    gm = ic / thermal_voltage(temp_c)
    w = omega(freq)
    k = len(freq) // 2
    cbc = max(-y[k, 0, 1].imag / w[k], 1e-16)
    guess = {"rb": 5.0, "re": 0.5, "rpi": thermal_voltage(temp_c) / ib,
             "cpi": max(y[k, 0, 0].imag / w[k] - cbc, gm / (2 * np.pi * 200e9)),
             "cbc": cbc, "gm": gm, "ro": 2e3, "cce": 1e-15}
    names = tuple(HBT_BOUNDS)

    # least_squares weighs every point by its own size, so y12 counts as
    # much as y21, two orders of magnitude above it.
    def function(freq, **values):
        return hybrid_pi_y(freq, **values).reshape(freq.size, 4)

    return least_squares(function, names, guess, freq, y.reshape(freq.size, 4), HBT_BOUNDS)


def two_port_y(voltages, currents):
    """Y = I V^-1 from two excitations; each argument is (n, 2, 2) with the
    port as row and the excitation as column."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    determinant = np.linalg.det(voltages)
    if np.any(np.abs(determinant) < 1e-30 * np.max(np.abs(voltages)) ** 2):
        raise FitError("the two excitations are not independent")
    return currents @ np.linalg.inv(voltages)


# ----------------------------------------------------------------------------
# ngspice tables
# ----------------------------------------------------------------------------

def read_table(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    ngspice names a complex vector twice in the header, once for each of
    its real and imaginary columns.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"no file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 5:
        raise FitError(f"{path} holds fewer than four rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise FitError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise FitError(f"{path}: rows differ in length")
    data = np.array(rows)
    scale, vectors = names[0], names[1:]
    pairs = len(vectors) % 2 == 0 and all(vectors[index] == vectors[index + 1]
                                          for index in range(0, len(vectors), 2))
    if pairs and width == 1 + len(vectors):
        table = {scale: data[:, 0]}
        for index in range(0, len(vectors), 2):
            table[vectors[index]] = data[:, 1 + index] + 1j * data[:, 2 + index]
    elif width == len(names):
        table = dict(zip(names, data.T))
    else:
        raise FitError(f"{path}: {width} columns for {len(names)} names")
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise FitError(f"{path}: NaN or infinite values")
    return table


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_printed(lines, names):
    """Values of `print` lines (name = value) for the wanted names."""
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("no printed value for " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# block topology
# ----------------------------------------------------------------------------
# Each series element is measured by the probe at its first node, whose
# current leaves that node into the element. Node shunts go to the core's
# ground, the RF ground plane, which the benches name vss.

SERIES = [
    # element  form         from    to       probe
    ("lb",     "inductor",  "rfin", "in1",   "lb"),
    ("cin",    "capacitor", "in1",  "b1",    "cin"),
    ("cex",    "capacitor", "b1",   "e1",    "cex"),
    ("le",     "inductor",  "e1",   "vssrf", "le"),
    ("rd1",    "resistor",  "c1",   "vcc1",  "rd1"),
    ("l1",     "inductor",  "c1",   "vcc1",  "l1"),
    ("cc",     "capacitor", "c1",   "b2",    "cc"),
    ("fb",     "capacitor", "c2",   "b2",    "rf"),
    ("rd2",    "resistor",  "c2",   "vcc2",  "rd2"),
    ("l2",     "inductor",  "c2",   "vcc2",  "l2"),
    ("cout",   "capacitor", "c2",   "rfout", "cout"),
]

# transistor  base  collector  emitter  base, collector and emitter probes
TRANSISTORS = [
    ("q1", "b1", "c1", "e1",  ("q1b", "q1c", "q1e")),
    ("q2", "b2", "c2", "vss", ("q2b", "q2c", None)),
]

SHUNTS = {"in1": "shunt", "b1": "shunt", "e1": "shunt", "c1": "shunt", "vcc1": "bypass",
          "b2": "shunt", "c2": "shunt", "vcc2": "bypass", "rfout": "shunt"}

# The output node's current from outside: the probe between the macro's
# RFOUT pin and the core, which leaves the pin into the core.
OUTSIDE = {"rfout": "rfout"}


def terminal_currents(currents, probes):
    """Base, intrinsic collector and emitter currents of a transistor group.

    With an emitter probe, the substrate current is what the three probes
    leave over. It flows through the collector-substrate capacitance, so it
    is taken off the collector and left to the collector node's shunt.
    """
    base, collector, emitter = (currents[name] if name else None for name in probes)
    if emitter is None:
        return base, collector, -(base + collector)
    substrate = -(base + collector + emitter)
    return base, collector + substrate, emitter


def branch_data(voltages, currents):
    """Impedance of each series element and admittance of each node's shunt,
    from one excitation: node voltages and probe currents by name."""
    def voltage(node):
        return voltages[node] - (voltages["vss"] if node != "vss" else 0)

    leaving = {node: 0 for node in SHUNTS}
    impedances = {}
    for element, _form, start, end, probe in SERIES:
        current = currents[probe]
        impedances[element] = (voltages[start] - voltages[end]) / current
        if start in leaving:
            leaving[start] = leaving[start] + current
        if end in leaving:
            leaving[end] = leaving[end] - current
    for _name, base, collector, emitter, probes in TRANSISTORS:
        for node, current in zip((base, collector, emitter),
                                 terminal_currents(currents, probes)):
            if node in leaving:
                leaving[node] = leaving[node] + current
    for node, probe in OUTSIDE.items():
        leaving[node] = leaving[node] - currents[probe]

    admittances = {node: -leaving[node] / voltage(node) for node in SHUNTS}
    return impedances, admittances


def transistor_y(excitations, name):
    """Common-emitter Y parameters of one transistor group from two excitations."""
    _name, base, collector, emitter, probes = next(t for t in TRANSISTORS if t[0] == name)
    shape = (len(excitations[0][0][base]), 2, 2)
    voltages = np.zeros(shape, dtype=complex)
    currents = np.zeros(shape, dtype=complex)
    for column, (node_voltages, probe_currents) in enumerate(excitations):
        ib, ic, _ie = terminal_currents(probe_currents, probes)
        voltages[:, 0, column] = node_voltages[base] - node_voltages[emitter]
        voltages[:, 1, column] = node_voltages[collector] - node_voltages[emitter]
        currents[:, 0, column] = ib
        currents[:, 1, column] = ic
    return two_port_y(voltages, currents)


def fit_blocks(freq, excitations, dc, temp_c):
    """Every element of the model from the two excitations and the DC
    transistor currents. Returns parameters by element and fit residuals."""
    impedances, admittances = branch_data(*excitations[0])
    parameters, residuals = {}, {}
    for element, form, *_rest in SERIES:
        parameters[element], residuals[element] = fit_element(form, freq, impedances[element])
    for node, form in SHUNTS.items():
        parameters[f"node_{node}"], residuals[f"node_{node}"] = \
            fit_element(form, freq, admittances[node])
    for name, *_rest in TRANSISTORS:
        ic, ib = dc[f"{name}c"], dc[f"{name}b"]
        values, residuals[name] = fit_hybrid_pi(freq, transistor_y(excitations, name),
                                                ic, ib, temp_c)
        parameters[name] = {**values, "ic": ic, "ib": ib}
    return parameters, residuals


# ----------------------------------------------------------------------------
# model cards
# ----------------------------------------------------------------------------
# Parameters of each Verilog-A module: fitted element and its prefix there.

MODULES = {
    "grulna_input":  [("lb", "lb_"), ("cin", "cin_"), ("le", "le_"),
                      ("node_in1", "in1_"), ("node_b1", "b1_"), ("node_e1", "e1_")],
    "grulna_stage1": [("q1", ""), ("cex", "cex_"), ("rd1", "rd1_"), ("l1", "l1_"),
                      ("node_c1", "c1_"), ("node_vcc1", "vcc1_")],
    "grulna_stage2": [("q2", ""), ("cc", "cc_"), ("fb", "fb_"), ("rd2", "rd2_"), ("l2", "l2_"),
                      ("cout", "cout_"), ("node_b2", "b2_"), ("node_c2", "c2_"),
                      ("node_vcc2", "vcc2_"), ("node_rfout", "rfout_")],
}

MACRO = """\
.subckt grulna RFIN RFOUT VDD VSS VSSRF VSSOUT EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST
Ninput   RFIN  B1  E1  VSSRF  PLANE  grulna_input_fit
Nstage1  B1    E1  C1  PLANE         grulna_stage1_fit
Nstage2  C1    RFOUT   PLANE         grulna_stage2_fit
{routes}
.ends grulna
"""

# The ground routes of the macro netlist, which join its pins to the plane.
GROUND_ROUTES = ("RGIN", "LGIN", "RGOUT", "LGOUT", "RGVSS", "LGVSS")


def macro(top):
    """The model's top cell, with the ground routes of the macro netlist text `top`."""
    routes = [line for line in top.splitlines() if line.split()[:1]
              and line.split()[0] in GROUND_ROUTES]
    if len(routes) != len(GROUND_ROUTES):
        raise FitError(f"the macro netlist has {len(routes)} of the "
                       f"{len(GROUND_ROUTES)} ground routes")
    return MACRO.format(routes="\n".join(routes))


def model_cards(parameters):
    """.model lines of the three modules from fitted parameters by element."""
    lines = []
    for module, elements in MODULES.items():
        words = [f".model {module}_fit {module}"]
        for element, prefix in elements:
            if element not in parameters:
                raise FitError(f"no fitted values for {element}")
            words += [f"+ {prefix}{name}={value:.6e}"
                      for name, value in parameters[element].items()]
        lines += words
    return lines


def largest_difference(first, second):
    """Largest absolute difference of two curves on the same grid."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise FitError("curves differ in length or are empty")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise FitError("curves hold NaN or infinite values")
    return float(np.max(np.abs(first - second)))
