# ----------------------------------------------------------------------------
# test_channel.py  RF testbenches of the repeatability bench
# ----------------------------------------------------------------------------

import pathlib

import pytest

from grulna import channel, ngspice
from grulna.macro import GRULNA

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["grulna_stage1", "grulna_stage2", "grulna_bias", "grulna_trimdac"]
NETLISTS = [ROOT / "build/netlist" / f"{cell}.spice" for cell in CELLS]


@pytest.fixture
def cells():
    missing = [path.name for path in NETLISTS if not path.is_file()]
    assert not missing, "build/netlist/ lacks " + ", ".join(missing) + " (make netlists)"
    return NETLISTS


@pytest.mark.parametrize("degrees, folded", [(190, -170), (-181, 179), (45.5, 45.5), (180, -180)])
def test_wrapped(degrees, folded):
    assert channel.wrapped(degrees) == pytest.approx(folded)


def test_nominal_header_drops_mismatch_sections(tmp_path):
    text = ngspice.write_tt_header(tmp_path / "seed1.spice", seed=1).read_text()
    nominal = channel.nominal_header(text)
    assert "_mismatch" in text
    assert "_mismatch" not in nominal
    assert "cornerHBT.lib hbt_typ\n" in nominal
    assert "cornerDIO.lib dio_tt\n" in nominal
    assert ".option seed=1" in nominal


def test_macro_first_and_itest_on_vdd():
    host = channel.Channel(GRULNA).host(6, 1.2)
    instances = [line for line in host if line.startswith("X")]
    assert instances[0] == ("Xdut rfin rfout vdd vss vssrf vssout en lp "
                            "trim3 trim2 trim1 trim0 vdd grulna")
    assert "Vtrim0  trim0  0  0.0" in host
    assert "Vtrim1  trim1  0  1.2" in host


def moved_in_rf_decks(header, other, netlist, vdd):
    tester = ngspice.MacroTester(header, netlist, vdd)
    bench = channel.CHANNELS["grulna"]
    measurement = channel.Measurement(tester, bench)
    measurement.load(header, bench.sp_terminations(), 7)
    same = measurement.moved_hbts()
    measurement.load(other, bench.noise_terminations(), 7)
    return len(measurement.hbts), same, measurement.moved_hbts()


def test_rf_deck_draws_the_trimmed_sample(tmp_path, cells):
    header = ngspice.write_tt_header(tmp_path / "seed5.spice", seed=5)
    other = ngspice.write_tt_header(tmp_path / "seed6.spice", seed=6)
    count, same, moved = ngspice.in_subprocess(moved_in_rf_decks, header, other, cells, 1.2)
    assert count > 0
    assert same == []
    assert len(moved) == count
