# ----------------------------------------------------------------------------
# test_ngspice.py  libngspice session and the simulated tester
# ----------------------------------------------------------------------------

import pathlib

import pytest

from grulna import ngspice

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["grulna_stage1", "grulna_stage2", "grulna_bias", "grulna_trimdac"]
NETLISTS = [ROOT / "build/netlist" / f"{cell}.spice" for cell in CELLS]


@pytest.fixture
def cells():
    missing = [path.name for path in NETLISTS if not path.is_file()]
    assert not missing, "build/netlist/ lacks " + ", ".join(missing) + " (make netlists)"
    return NETLISTS

DIVIDER = [
    "* divider",
    "Vsrc  a  0  1.2",
    "R1    a  b  1k",
    "R2    b  0  3k",
    ".end",
]


# ----------------------------------------------------------------------------
# session, no cell needed
# ----------------------------------------------------------------------------

def test_divider():
    values = ngspice.in_subprocess(ngspice.op_values, DIVIDER, ["v(b)", "vsrc#branch", "@r1[i]"])
    assert values["v(b)"] == pytest.approx(0.9, rel=1e-9)
    assert values["vsrc#branch"] == pytest.approx(-0.3e-3, rel=1e-9)
    assert values["@r1[i]"] == pytest.approx(0.3e-3, rel=1e-9)


def test_unknown_subcircuit_raises():
    deck = DIVIDER[:-1] + ["X1 b 0 no_such_cell", ".end"]
    with pytest.raises(ngspice.NgspiceError):
        ngspice.in_subprocess(ngspice.op_values, deck, ["v(b)"])


def test_missing_vector_raises():
    with pytest.raises(ngspice.NgspiceError, match="no vector"):
        ngspice.in_subprocess(ngspice.op_values, DIVIDER, ["v(nowhere)"])


HIERARCHY = "\n".join([
    ".subckt grulna_core IN1 E1 C1 VCC1 VSS",
    "XS2 C1 C2 VSS grulna_stage2",
    "XS1 IN1 E1 C1 VCC1 VSS grulna_stage1",
    ".ends",
    ".subckt grulna_stage2 IN C2 VSS",
    "XQ1 C2 b VSS VSS npn13G2 Nx=10",
    ".ends",
    ".subckt grulna_stage1 IN E1 C1 VCC1 VSS",
    "XQ1 C1 b E1 VSS npn13G2 Nx=10",
    "+ dtemp=0",
    "XQ12 C1 b E1 VSS npn13G2 Nx=10",
    "XQ9 E1 b C1 VSS npn13G2 Nx=10",
    "XR1 VCC1 b VSS rppd w=3e-6 l=3e-6",
    ".ends grulna_stage1",
])

FLAT = "\n".join([
    "* extracted",
    ".subckt grulna_core IN1 E1 C1 VCC1 VSS",
    "X0 VSS VSS VSS VSS npn13g2 nx=1",
    "X12 C1 xs1_b1 E1 VSS npn13g2 nx=10",
    "X7 c2 xs2_b2 VSS VSS npn13g2 nx=6",
    "X3 C1 xs1_b1 E1 VSS npn13g2 nx=10",
    ".ends grulna_core",
])


def lines_checked(lines):
    session = object.__new__(ngspice.Session)
    session.lines, session.exited = lines, None
    session._check(0, "op")


def test_recovered_singular_matrix_passes():
    lines_checked(["stderr Note: Starting dynamic gmin stepping",
                   "stderr Warning: singular matrix:  check node x1.n3",
                   "stderr Note: Dynamic gmin stepping completed"])


def test_failed_operating_point_raises():
    with pytest.raises(ngspice.NgspiceError, match="could not be simulated"):
        lines_checked(["stderr Warning: singular matrix:  check node x1.n3",
                       "stderr Error: The operating point could not be simulated successfully."])


def test_q1_found_by_nets_in_the_schematic():
    assert ngspice.q1_transistors([HIERARCHY]) == ["xdut.xcore.xs1.xq1", "xdut.xcore.xs1.xq12"]


def test_q1_found_by_nets_in_the_extracted_core():
    assert ngspice.q1_transistors([FLAT]) == ["xdut.xcore.x12", "xdut.xcore.x3"]


def test_q1_missing_raises():
    with pytest.raises(ngspice.NgspiceError, match="no npn13G2"):
        ngspice.q1_transistors([FLAT.replace("E1 VSS npn13g2 nx=10", "VSS VSS npn13g2 nx=10")])
    with pytest.raises(ngspice.NgspiceError, match="no .subckt"):
        ngspice.q1_transistors(["* empty"])


def test_project_files_are_added_once():
    assert ngspice.defines(".SUBCKT ind_q10 A B l=1n", "ind_q10")
    assert ngspice.defines('.include "/work/main/netlist/ind_q10.spice"', "ind_q10")
    assert ngspice.defines(".include /x/netlist/grulna.spice", "grulna")
    assert not ngspice.defines(".subckt grulna_stage1 IN E1", "grulna")
    assert not ngspice.defines("XL1 a b ind_q10 l=1n", "ind_q10")


class FailingSession:
    def __init__(self, failures):
        self.failures = failures
        self.ops = 0
        self.commands = []

    def op(self):
        self.ops += 1
        if self.ops <= self.failures:
            raise ngspice.NgspiceError("op: Error: Transient op failed, timestep too small")

    def command(self, text):
        self.commands.append(text)

    def value(self, name):
        return 1.2


def failing_tester(failures):
    tester = object.__new__(ngspice.MacroTester)
    tester.vdd, tester.code, tester.restart, tester.seeded = 1.2, 4, None, True
    tester.low_power, tester.fine_gmin = False, None
    tester.session = FailingSession(failures)
    tester.ramps = 0

    def ramp():
        tester.ramps += 1
    tester.start_from_ramp = ramp
    return tester


def test_failed_op_is_taken_again_with_finer_gmin_steps():
    tester = failing_tester(1)
    tester.solve()
    assert tester.ramps == 0
    assert tester.fine_gmin[:2] == (4, False)
    assert "timestep too small" in tester.fine_gmin[2]
    assert tester.session.commands == [ngspice.FINE_GMIN]


def test_failed_retry_restarts_from_a_ramp_once():
    tester = failing_tester(2)
    tester.solve()
    tester.solve()
    assert tester.ramps == 1
    assert tester.restart[0] == 4
    assert "with finer gmin steps" in tester.restart[1]


def test_op_after_the_ramp_is_taken_again_with_finer_gmin_steps():
    tester = failing_tester(3)
    tester.solve()
    assert tester.ramps == 1
    assert tester.session.commands == [ngspice.FINE_GMIN, ngspice.FINE_GMIN]


def test_failed_restart_raises_with_every_reason():
    tester = failing_tester(4)
    with pytest.raises(ngspice.NgspiceError,
                       match="too small .* with finer gmin steps: .* after a restart from a supply "
                             "ramp: .* and with finer gmin steps"):
        tester.solve()
    assert tester.ramps == 1


def test_op_failing_after_a_restart_raises():
    tester = failing_tester(2)
    tester.solve()
    tester.session.failures = 5
    with pytest.raises(ngspice.NgspiceError, match="timestep too small"):
        tester.solve()
    assert tester.ramps == 1


class CountingSession:
    def __init__(self):
        self.ops = 0

    def op(self):
        self.ops += 1

    def value(self, name):
        return {"v(vdd)": 1.2, "vitest#branch": -50e-6}.get(name, 1e-3)

    def alter(self, device, value):
        pass


def counting_tester():
    tester = object.__new__(ngspice.MacroTester)
    tester.vdd, tester.code, tester.restart, tester.seeded = 1.2, 7, None, True
    tester.low_power, tester.itest_voltage = False, 0.6
    tester.readings, tester.transistors = {}, ["xdut.xcore.xq1a", "xdut.xcore.xq1b"]
    tester.session = CountingSession()
    return tester


def test_each_setting_is_solved_once():
    tester = counting_tester()
    assert tester.read_itest() == pytest.approx(50e-6)
    assert tester.q1_current() == pytest.approx(2e-3)
    assert tester.session.ops == 1
    tester.write_trim(6)
    tester.q1_current()
    tester.write_trim(7)
    tester.read_itest()
    assert tester.session.ops == 2
    tester.set_low_power(True)
    tester.q1_current()
    tester.set_itest_voltage(1.1)
    tester.read_itest()
    assert tester.session.ops == 4


def test_first_op_seeds_the_later_ones_once():
    tester = counting_tester()
    tester.seeded = False
    seeds = []

    def seed():
        seeds.append(tester.session.ops)
        tester.seeded = True
    tester.seed = seed
    tester.solve()
    tester.solve()
    assert seeds == [1]
    assert tester.session.ops == 3


def test_trim_levels():
    assert ngspice.trim_levels(10, 1.2) == {"vtrim0": 0.0, "vtrim1": 1.2, "vtrim2": 0.0, "vtrim3": 1.2}


@pytest.mark.parametrize("value, level", [(None, 0), ("0", 0), ("1.0", 1), ("1", 1)])
def test_low_power_setting(monkeypatch, value, level):
    if value is None:
        monkeypatch.delenv("SIGNOFF_LP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LP", value)
    assert ngspice.low_power_setting() == level


@pytest.mark.parametrize("value", ["0.5", "2", "high", ""])
def test_low_power_setting_refuses_other_levels(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_LP", value)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.low_power_setting()


# ----------------------------------------------------------------------------
# macro, on the built cells
# ----------------------------------------------------------------------------

def test_mismatch_seed_sets_the_sample(tmp_path, cells):
    headers = {seed: ngspice.write_tt_header(tmp_path / f"seed{seed}.spice", seed=seed)
               for seed in (1, 2)}
    first  = ngspice.in_subprocess(ngspice.untrimmed_reading, headers[1], cells, 1.2)
    again  = ngspice.in_subprocess(ngspice.untrimmed_reading, headers[1], cells, 1.2)
    second = ngspice.in_subprocess(ngspice.untrimmed_reading, headers[2], cells, 1.2)
    assert first > 0
    assert again == first
    assert second != first


def test_codes_keep_the_sample(tmp_path, cells):
    header = ngspice.write_tt_header(tmp_path / "seed1.spice", seed=1)
    readings = ngspice.in_subprocess(ngspice.code_round_trip, header, cells, 1.2)
    assert readings[1] > readings[0] > readings[2]
    assert readings[3] == pytest.approx(readings[0], rel=1e-4)


def test_q1_follows_itest_over_pin_voltage(tmp_path, cells):
    # The pin-voltage error is systematic, so it is read without mismatch.
    header = ngspice.write_tt_header(tmp_path / "typical.spice", mismatch=False)
    vdd = 1.2
    pairs = ngspice.in_subprocess(ngspice.itest_tracking, header, cells, vdd, [0.6, vdd - 0.1])
    for voltage, itest, q1 in pairs:
        assert q1 == pytest.approx(100 * itest, rel=0.005), f"ITEST at {voltage} V"


def skipped_and_direct(header, netlist, vdd):
    tester = ngspice.MacroTester(header, netlist, vdd)
    skipped = tester.read_itest(), tester.q1_current()
    tester.session.load(tester._deck("{vdd}", tester.thermal))
    tester.readings.clear()
    return skipped, (tester.read_itest(), tester.q1_current())


def test_op_without_direct_iteration_reads_the_same(tmp_path, cells):
    # The second deck leaves the direct Newton iteration in, and is a reload,
    # which draws the sample again from the header's seed.
    header = ngspice.write_tt_header(tmp_path / "seed4.spice", seed=4)
    skipped, direct = ngspice.in_subprocess(skipped_and_direct, header, cells, 1.2)
    assert skipped[0] == pytest.approx(direct[0], rel=1e-5)
    assert skipped[1] == pytest.approx(direct[1], rel=1e-5)


def test_ramp_restart_keeps_the_sample(tmp_path, cells):
    header = ngspice.write_tt_header(tmp_path / "seed3.spice", seed=3)
    first, restarted = ngspice.in_subprocess(ngspice.ramp_restart_readings, header, cells, 1.2)
    assert first > 0
    assert restarted == pytest.approx(first, rel=1e-5)

