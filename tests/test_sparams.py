# ----------------------------------------------------------------------------
# test_sparams.py  S-parameter figures
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from grulna import sparams
from grulna.sparams import FigureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID  = np.array([0.1, 1, 2, 2.9, 3, 4, 4.5, 5, 6, 6.1, 10, 20]) * 1e9


def two_port(s11=0, s12=0, s21=0, s22=0, freq=GRID):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return freq, s


def magnitude(db):
    return 10 ** (np.asarray(db, dtype=float) / 20)


def write_s2p(path, freq, s):
    lines = ["! synthetic", "# Hz S RI R 50"]
    for f, matrix in zip(freq, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{f:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_unilateral_matched_amplifier():
    values = sparams.figures(*two_port(s21=10))
    assert values["gain_4p5_db"] == pytest.approx(20.0, abs=1e-9)
    assert values["ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["k_min"] == sparams.K_CAP
    assert values["b1_min"] == pytest.approx(1.0)
    assert values["s11_max_db"] == sparams.DB_FLOOR
    assert values["rezin_min_ohm"] == pytest.approx(50.0)
    assert all(np.isfinite(value) for value in values.values())


def test_inverting_gain_is_still_20_db():
    values = sparams.figures(*two_port(s21=-10j))
    assert values["gain_4p5_db"] == pytest.approx(20.0, abs=1e-9)


def test_gain_interpolated_at_4p5_ghz_and_ripple():
    freq = np.array([0.1, 3, 4, 5, 6, 20]) * 1e9
    gain_db = np.array([0, 14, 18, 22, 26, 0])
    values = sparams.figures(*two_port(s21=magnitude(gain_db), freq=freq))
    assert values["gain_4p5_db"] == pytest.approx(20.0, abs=1e-9)
    assert values["ripple_db"] == pytest.approx(12.0, abs=1e-9)


def test_band_edges_are_interpolated():
    freq = np.array([2, 4, 5, 7]) * 1e9
    s11_db = np.array([-2, -12, -12, -2])
    values = sparams.figures(*two_port(s11=magnitude(s11_db), s21=1, freq=freq))
    assert values["s11_max_db"] == pytest.approx(-7.0, abs=1e-9)


def test_stability_known_values():
    # S11 = S22 = 0, S21 = 2, S12 = 0.1: delta = -0.2, K = 1.04 / 0.4
    values = sparams.figures(*two_port(s12=0.1, s21=2))
    assert values["k_min"] == pytest.approx(2.6, rel=1e-12)
    assert values["b1_min"] == pytest.approx(1 - 0.04, rel=1e-12)


def test_least_k_and_b1_anywhere_in_the_file():
    s12 = np.full(len(GRID), 0.01)
    s12[-1] = 0.4
    values = sparams.figures(*two_port(s12=s12, s21=2))
    assert values["k_min"] == pytest.approx((1 + 0.64) / 1.6, rel=1e-12)
    assert values["b1_min"] == pytest.approx(1 - 0.64, rel=1e-12)


@pytest.mark.parametrize("s11, rezin", [(1 / 3, 100.0), (-1 / 3, 25.0), (0.5j, 30.0), (2.0, -150.0)])
def test_input_resistance(s11, rezin):
    values = sparams.figures(*two_port(s11=s11, s21=1))
    assert values["rezin_min_ohm"] == pytest.approx(rezin, rel=1e-12)


def test_negative_input_resistance_out_of_band():
    s11 = np.full(len(GRID), 1 / 3, dtype=complex)
    s11[GRID == 20e9] = 2.0
    values = sparams.figures(*two_port(s11=s11, s21=1))
    assert values["rezin_min_ohm"] == pytest.approx(-150.0, rel=1e-12)


# ----------------------------------------------------------------------------
# worst point at either band edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [3e9, 6e9])
@pytest.mark.parametrize("name, port", [("s11_max_db", "s11"), ("s22_max_db", "s22")])
def test_worst_reflection_at_each_edge(edge, name, port):
    reflection_db = np.where(GRID == edge, -4.0, -12.0)
    reflection_db[(GRID < 3e9) | (GRID > 6e9)] = -1.0
    values = sparams.figures(*two_port(**{port: magnitude(reflection_db)}, s21=10))
    assert values[name] == pytest.approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("edge, expected", [(3e9, 3.0), (6e9, 3.0)])
def test_ripple_peak_at_each_edge(edge, expected):
    gain_db = np.where(GRID == edge, 23.0, 20.0)
    gain_db[(GRID < 3e9) | (GRID > 6e9)] = 0.0
    values = sparams.figures(*two_port(s21=magnitude(gain_db)))
    assert values["ripple_db"] == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------

def test_ngspice_case():
    values = sparams.file_figures(CASES / "sp_series50.s2p")
    assert values["gain_4p5_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(-20 * np.log10(3), abs=1e-4)
    assert values["rezin_min_ohm"] == pytest.approx(100.0, rel=1e-5)
    assert values["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert values["b1_min"] == pytest.approx(8 / 9, abs=1e-5)


def test_written_file_round_trip(tmp_path):
    path = write_s2p(tmp_path / "amp.s2p", *two_port(s12=0.1, s21=2))
    assert sparams.file_figures(path)["k_min"] == pytest.approx(2.6, rel=1e-9)


def test_cli_prints_every_figure(capsys):
    assert sparams.main([str(CASES / "sp_series50.s2p")]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_4p5_db", "ripple_db", "s11_max_db", "s22_max_db",
                     "k_min", "b1_min", "rezin_min_ohm"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        sparams.file_figures(tmp_path / "none.s2p")
    assert sparams.main([str(tmp_path / "none.s2p")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0 garbled\n")
    with pytest.raises(FigureError):
        sparams.file_figures(path)
    assert sparams.main([str(path)]) == 1


@pytest.mark.parametrize("low, high", [(3.5e9, 20e9), (0.1e9, 5.9e9)])
def test_short_range_fails(tmp_path, low, high):
    freq = np.linspace(low, high, 11)
    path = write_s2p(tmp_path / "short.s2p", *two_port(s21=10, freq=freq))
    with pytest.raises(FigureError, match="not 3 to 6 GHz"):
        sparams.file_figures(path)
    assert sparams.main([str(path)]) == 1


def test_nan_fails():
    freq, s = two_port(s21=10)
    s[4, 1, 0] = np.nan
    with pytest.raises(FigureError):
        sparams.figures(freq, s)
