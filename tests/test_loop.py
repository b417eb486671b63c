# ----------------------------------------------------------------------------
# test_loop.py  tests of the double-injection loop probe
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy as np
import pytest

from grulna.loop import (LoopError, by_model, drive_node, gain_margin, insert_probe,
                         other_than, phase_margin, probe_names, read_wrdata, return_ratio)

# the transconductor G1 drives the loop's output node
DRIVER = by_model(["g"], terminals=(0,))

# two-pole loop: transconductor with output resistance, RC load, buffered RC
GM, RO, R1, C1, R4, C2 = 2e-3, 100e3, 100e3, 3.1831e-9, 1e3, 1.5915e-9
RT = RO * R1 / (RO + R1)

LOOP = f"""\
.subckt twopole out
G1  out  0    m  0  {GM}
Ro  out  0    {RO}
R1  out  0    {R1}
C1  out  0    {C1}
E1  mid  0    out  0  1
R4  mid  m    {R4}
C2  m    0    {C2}
.ends twopole
"""


def analytic(freq):
    s = 2j * math.pi * np.asarray(freq)
    return GM * RT / ((1 + s * RT * C1) * (1 + s * R4 * C2))


# ---------------------------------------------------------------- known answer

def test_synthetic_probe_data_give_the_return_ratio():
    # source g pulling on the driver side, admittances yo there and yl on the load side
    g, yo, yl = 5e-3, 1e-5, 4e-5
    drive_voltage = (yl + g) / (yl + yo + g)
    probe_current = -(yo + g) / (yl + yo + g)
    assert return_ratio(drive_voltage, probe_current) == pytest.approx(g / (yo + yl), rel=1e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_two_pole_loop_matches_analytic(tmp_path):
    netlist = insert_probe(LOOP, "twopole", "out", DRIVER, "t")
    voltage, current = probe_names("t")
    deck = "\n".join([
        "* two-pole loop", netlist, "X1 out twopole", ".control", "set num_threads=1",
        f"alter @v.x1.{voltage}[acmag]=1", "ac dec 40 10 1e8",
        f"wrdata v.txt v(x1.{drive_node('out', 't')})",
        f"alter @v.x1.{voltage}[acmag]=0", f"alter @i.x1.{current}[acmag]=1", "ac dec 40 10 1e8",
        f"wrdata i.txt i(v.x1.{voltage})", ".endc", ".end"])
    (tmp_path / "loop.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)

    freq, v = read_wrdata(tmp_path / "v.txt")
    _, i = read_wrdata(tmp_path / "i.txt")
    gain = return_ratio(v, i)
    assert np.allclose(gain, analytic(freq), rtol=1e-3)

    margin, crossover = phase_margin(freq, gain)
    fine = np.logspace(1, 8, 20001)
    exact = analytic(fine)
    k = np.argmax(np.abs(exact) < 1)
    assert crossover == pytest.approx(fine[k], rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(np.angle(exact[k])), abs=0.5)
    assert 40 < margin < 60


# ---------------------------------------------------------------- bad input

def test_driver_found_by_its_model():
    netlist = insert_probe(LOOP, "twopole", "out", DRIVER, "t")
    assert "G1 out_t_drive 0 m 0 0.002" in netlist
    assert "Ro  out  0" in netlist
    assert "vloop_t out_t_drive out dc 0 ac 0" in netlist


EXTRACTED = """\
.subckt grulna_core VDD VSS
X0 xbias_g1 net_4_7 VSS rppd l=19u w=0.5u
X1 vcc1 net_4_7 VSS rppd l=19u w=0.5u
X2 VDD xbias_g1 xbias_fc1 VSS sg13_lv_nmos w=12u l=10u
X3 xbias_fc1 xbias_g1 VDD VSS sg13_lv_nmos w=12u l=10u
Cw0 xbias_g1 VSS 1.2e-15
X29 vb1 xs1_bf1 VSS rppd l=2u w=1u
X41 vb1 net_138_3 VSS rppd l=9.75u w=1u
X16 VDD xbias_o1 vb1 VDD sg13_lv_pmos w=4.8u l=1u
X5 VSS xbias_im vb1 VSS sg13_lv_nmos w=12u l=10u
Cw23 EN vb1 4.5e-17
.ends grulna_core
"""


def test_resistor_driver_in_an_extracted_netlist():
    netlist = insert_probe(EXTRACTED, "grulna_core", "xbias_g1", by_model(["rppd"]), "s")
    assert "X0 xbias_g1_s_drive net_4_7 VSS rppd l=19u w=0.5u" in netlist
    assert "X2 VDD xbias_g1 xbias_fc1 VSS" in netlist
    assert "Cw0 xbias_g1 VSS" in netlist


def test_channel_driver_on_either_terminal():
    # Magic may write a MOS with drain and source exchanged.
    netlist = insert_probe(EXTRACTED, "grulna_core", "xbias_fc1",
                           by_model(["sg13_lv_nmos"], terminals=(0, 2)), "p")
    assert "X2 VDD xbias_g1 xbias_fc1_p_drive VSS" in netlist
    assert "X3 xbias_fc1_p_drive xbias_g1 VDD VSS" in netlist


def test_gate_is_no_channel_driver():
    with pytest.raises(LoopError, match="sg13_lv_nmos"):
        insert_probe(EXTRACTED, "grulna_core", "xbias_g1",
                     by_model(["sg13_lv_nmos"], terminals=(0, 2)), "p")


def test_missing_driver_is_refused():
    with pytest.raises(LoopError, match="rppd"):
        insert_probe(LOOP, "twopole", "out", by_model(["rppd"]), "t")


def test_net_missing_in_the_cell_is_refused():
    with pytest.raises(LoopError, match="on vb9"):
        insert_probe(LOOP, "twopole", "vb9", DRIVER, "t")


def test_missing_cell_is_refused():
    with pytest.raises(LoopError, match="not found"):
        insert_probe(LOOP, "other", "out", DRIVER, "t")


def test_garbled_wrdata_is_refused(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 0.5 -0.1\n2e3 nonsense 0.2\n")
    with pytest.raises(LoopError):
        read_wrdata(path)


def test_loop_below_unity_is_refused():
    freq = np.logspace(1, 6, 50)
    with pytest.raises(LoopError, match="below unity"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


def test_servo_break_moves_all_but_the_feed_resistor():
    feed = by_model(["rppd"], other="xs1_bf1")
    netlist = insert_probe(EXTRACTED, "grulna_core", "vb1", other_than(feed), "s")
    assert "X29 vb1 xs1_bf1 VSS rppd" in netlist
    assert "X41 vb1_s_drive net_138_3 VSS rppd" in netlist
    assert "X16 VDD xbias_o1 vb1_s_drive VDD" in netlist
    assert "X5 VSS xbias_im vb1_s_drive VSS" in netlist
    assert "Cw23 EN vb1_s_drive" in netlist


# ---------------------------------------------------------------- gain margin

def three_poles(freq, gain, corner):
    return gain / (1 + 1j * np.asarray(freq) / corner) ** 3


def test_gain_margin_of_three_equal_poles():
    # phase -180 degrees at sqrt(3) times the pole, where the gain is a eighth
    freq = np.logspace(1, 8, 4001)
    for gain in (4.0, 2.0):
        margin = gain_margin(freq, three_poles(freq, gain, 1e5))
        assert margin == pytest.approx(-20 * math.log10(gain / 8), abs=0.02)


def test_gain_margin_none_without_a_180_degree_point():
    freq = np.logspace(1, 8, 400)
    assert gain_margin(freq, 100 / (1 + 1j * freq / 1e3)) is None


def test_gain_margin_refuses_a_garbled_loop():
    freq = np.logspace(1, 8, 400)
    gain = three_poles(freq, 4.0, 1e5)
    gain[10] = np.nan
    with pytest.raises(LoopError):
        gain_margin(freq, gain)


def test_positive_feedback_is_refused():
    freq = np.logspace(1, 6, 50)
    with pytest.raises(LoopError, match="positive"):
        phase_margin(freq, -100 / (1 + 1j * freq / 1e3))
