# ----------------------------------------------------------------------------
# test_model.py  element fits of the Verilog-A model
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from grulna import model

FREQ = "lin 33 1G 9G"

HBT = {"rb": 8.0, "re": 1.5, "rpi": 2.0e3, "cpi": 300e-15, "cbc": 60e-15,
       "gm": 0.15, "ro": 20e3, "cce": 10e-15}

ELEMENTS = {
    "inductor":  ("{l} {r} {rp}", {"l": 2e-9, "r": 2.0, "rp": 1e3}),
    "capacitor": ("{c} {r} {l}",  {"c": 2e-12, "r": 0.5, "l": 20e-12}),
    "resistor":  ("{r} {c}",      {"r": 150.0, "c": 30e-15}),
    "shunt":     ("{g} {c}",      {"g": 1e-3, "c": 100e-15}),
    "bypass":    ("{g} {c} {r} {l}", {"g": 30e-3, "c": 5e-12, "r": 0.8, "l": 40e-12}),
}

# Each element is driven by 1 A, so its node voltage is its impedance; the
# admittance of a shunt or a supply node is read the other way round.
ELEMENT_DECK = """\
* known elements
Iind 0 a1 dc 0 ac 1
L1 a1 m1 {inductor[l]}
R1 m1 0 {inductor[r]}
R2 a1 0 {inductor[rp]}
Icap 0 a2 dc 0 ac 1
L2 a2 m2 {capacitor[l]}
R3 m2 m3 {capacitor[r]}
C1 m3 0 {capacitor[c]}
Ires 0 a3 dc 0 ac 1
R4 a3 0 {resistor[r]}
C2 a3 0 {resistor[c]}
Ish 0 a4 dc 0 ac 1
R5 a4 0 {{1/{shunt[g]}}}
C3 a4 0 {shunt[c]}
Iby 0 a5 dc 0 ac 1
R6 a5 0 {{1/{bypass[g]}}}
L3 a5 m4 {bypass[l]}
R7 m4 m5 {bypass[r]}
C4 m5 0 {bypass[c]}
.control
set wr_singlescale
set wr_vecnames
ac {freq}
wrdata elements.txt v(a1) v(a2) v(a3) v(a4) v(a5)
.endc
.end
"""

# Hybrid-pi with both ports driven in turn through 50 ohm, probed by
# zero-volt sources at base and collector.
HBT_DECK = """\
* known hybrid-pi
Vs1 s1 0 dc 0 ac 1
Rs1 s1 b 50
Vb b bx dc 0 ac 0
Rb bx bi {rb}
Rpi bi ei {rpi}
Cpi bi ei {cpi}
Cbc bi cx {cbc}
Gm cx ei bi ei {gm}
Ro cx ei {ro}
Cce cx ei {cce}
Re ei 0 {re}
Vc c cx dc 0 ac 0
Rs2 s2 c 50
Vs2 s2 0 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac {freq}
wrdata port1.txt v(b) v(c) i(vb) i(vc)
alter vs1 acmag=0
alter vs2 acmag=1
ac {freq}
wrdata port2.txt v(b) v(c) i(vb) i(vc)
.endc
.end
"""


def run_ngspice(folder, deck):
    (folder / "case.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, check=True, capture_output=True)


@pytest.fixture(scope="module")
def element_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("elements")
    values = {form: {name: f"{value!r}" for name, value in known.items()}
              for form, (_order, known) in ELEMENTS.items()}
    run_ngspice(folder, ELEMENT_DECK.format(freq=FREQ, **values))
    return model.read_table(folder / "elements.txt")


@pytest.fixture(scope="module")
def hbt_y(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbt")
    run_ngspice(folder, HBT_DECK.format(freq=FREQ, **HBT))
    tables = [model.read_table(folder / f"port{port}.txt") for port in (1, 2)]
    voltages = np.stack([np.stack([table["v(b)"], table["v(c)"]], axis=1) for table in tables],
                        axis=2)
    currents = np.stack([np.stack([table["i(vb)"], table["i(vc)"]], axis=1) for table in tables],
                        axis=2)
    return tables[0]["frequency"], model.two_port_y(voltages, currents)


# ----------------------------------------------------------------------------
# known elements recovered
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form, node", [("inductor", "v(a1)"), ("capacitor", "v(a2)"),
                                        ("resistor", "v(a3)"), ("shunt", "v(a4)"),
                                        ("bypass", "v(a5)")])
def test_element_recovered(element_table, form, node):
    data = element_table[node]
    if form in ("shunt", "bypass"):
        data = 1 / data
    values, residual = model.fit_element(form, element_table["frequency"], data)
    assert residual < 1e-3
    for name, known in ELEMENTS[form][1].items():
        assert values[name] == pytest.approx(known, rel=0.02), name


def test_hybrid_pi_recovered(hbt_y):
    freq, y = hbt_y
    # The DC currents only seed the fit, so they are given 30 % off.
    thermal = model.thermal_voltage(27.0)
    ic = 1.3 * HBT["gm"] * thermal
    ib = 0.7 * thermal / HBT["rpi"]
    values, residual = model.fit_hybrid_pi(freq, y, ic, ib, 27.0)
    assert residual < 1e-3
    for name in ("rb", "re", "rpi", "cpi", "cbc", "gm"):
        assert values[name] == pytest.approx(HBT[name], rel=0.05), name


def test_hybrid_pi_form_matches_ngspice(hbt_y):
    freq, y = hbt_y
    assert np.allclose(model.hybrid_pi_y(freq, **HBT), y, rtol=1e-4, atol=1e-9)


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_either_sign(order):
    first = np.array([2.0, 2.1, 2.6, 2.2])
    second = np.array([2.0, 2.2, 2.0, 2.2])
    assert model.largest_difference(first[::order], second[::order]) == pytest.approx(0.6)
    assert model.largest_difference(second[::order], first[::order]) == pytest.approx(0.6)


# ----------------------------------------------------------------------------
# bad block-bench output
# ----------------------------------------------------------------------------

def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = [" frequency v(a) v(a)"] + [f" {f:.6e} {0.5:.6e} {-0.1:.6e}" for f in (1e9, 2e9, 3e9, 4e9, 5e9)]


def test_good_table_reads(tmp_path):
    table = model.read_table(write_table(tmp_path / "good.txt", GOOD))
    assert table["v(a)"][0] == 0.5 - 0.1j


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.FitError, match="no file"):
        model.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["garbled", "short row", "nan", "truncated"])
def test_damaged_table_fails(tmp_path, damage):
    lines = list(GOOD)
    if damage == "garbled":
        lines[3] = " 3.0e9 0.5 oops"
    elif damage == "short row":
        lines[3] = " 3.0e9 0.5"
    elif damage == "nan":
        lines[3] = " 3.0e9 nan -0.1"
    else:
        lines = lines[:3]
    with pytest.raises(model.FitError):
        model.read_table(write_table(tmp_path / "bad.txt", lines))


def test_missing_printed_current_fails():
    lines = ["i(v.xdut.xcore.vprobe_q1b) = 6.3e-06"]
    with pytest.raises(model.FitError, match="vprobe_q1c"):
        model.read_printed(lines, ["i(v.xdut.xcore.vprobe_q1b)", "i(v.xdut.xcore.vprobe_q1c)"])


def test_nan_data_fails_the_fit():
    freq = np.linspace(1e9, 9e9, 9)
    data = np.full(9, 10 + 1j)
    data[4] = np.nan
    with pytest.raises(model.FitError, match="NaN"):
        model.fit_element("inductor", freq, data)


def test_dependent_excitations_fail():
    voltages = np.ones((3, 2, 2), dtype=complex)
    with pytest.raises(model.FitError, match="independent"):
        model.two_port_y(voltages, voltages)
