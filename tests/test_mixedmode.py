# ----------------------------------------------------------------------------
# test_mixedmode.py  mixed-mode figures of a three-port balun
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from grulna import mixedmode
from grulna.sparams import FigureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID  = np.array([0.05, 0.1, 1, 3, 4.5, 6, 10, 20]) * 1e9
HALF  = 1 / math.sqrt(2)

# single-ended (RFIN, OUTP, OUTN) to mixed (RFIN, OUTP - OUTN, common)
MODES = np.array([[1, 0, 0], [0, HALF, -HALF], [0, HALF, HALF]])


def single_ended(mixed, freq=GRID):
    """Single-ended S of a network given in mixed mode at every point."""
    mixed = np.broadcast_to(np.asarray(mixed, dtype=complex), (len(freq), 3, 3))
    return MODES.T @ mixed @ MODES


def mixed(s_ss=0, s_sd=0, s_sc=0, s_ds=0, s_dd=0, s_dc=0, s_cs=0, s_cd=0, s_cc=0):
    return np.array([[s_ss, s_sd, s_sc], [s_ds, s_dd, s_dc], [s_cs, s_cd, s_cc]], dtype=complex)


def write_wrdata(path, freq, s, names=None):
    names = names or [f"S_{r + 1}_{c + 1}" for r in range(3) for c in range(3)]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for f, matrix in zip(freq, s):
        values = [matrix[int(name[2]) - 1, int(name[4]) - 1] for name in names]
        rows.append(f" {f:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_ngspice_ideal_balun():
    freq, s = mixedmode.read_wrdata(CASES / "sp3_balun.txt")
    two = mixedmode.two_port(freq, s)
    assert two[:, 1, 0] == pytest.approx(np.ones(len(freq)), abs=1e-9)
    assert abs(two[:, 0, 0]) == pytest.approx(np.zeros(len(freq)), abs=1e-9)
    assert abs(two[:, 1, 1]) == pytest.approx(np.zeros(len(freq)), abs=1e-9)
    assert mixedmode.mixed_mode(freq, s)[:, 2, 2] == pytest.approx(np.full(len(freq), 0.5), abs=1e-9)

    values = mixedmode.file_figures(CASES / "sp3_balun.txt")
    assert values["sds21_4p5_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["rezin_min_ohm"] == pytest.approx(50.0, rel=1e-9)
    # a lossless reciprocal two-port sits on the edge, K = 1 and B1 = 0
    assert values["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert values["b1_min"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_outputs_invert_the_differential_gain():
    freq, s = mixedmode.read_wrdata(CASES / "sp3_balun.txt")
    swap = [0, 2, 1]
    two = mixedmode.two_port(freq, s[:, swap][:, :, swap])
    assert two[:, 1, 0] == pytest.approx(-np.ones(len(freq)), abs=1e-9)


def test_matches_the_mode_transform_on_an_unsymmetric_network():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(len(GRID), 3, 3)) + 1j * rng.normal(size=(len(GRID), 3, 3))
    expected = MODES @ s @ MODES.T
    assert mixedmode.mixed_mode(GRID, s) == pytest.approx(expected, abs=1e-12)
    assert mixedmode.two_port(GRID, s) == pytest.approx(expected[:, :2, :2], abs=1e-12)


def test_stability_known_values():
    # Sss = Sdd = 0, Sds = 2, Ssd = 0.1: delta = -0.2, K = 1.04 / 0.4
    values = mixedmode.figures(GRID, single_ended(mixed(s_sd=0.1, s_ds=2, s_cc=0.3)))
    for suffix in ("", "_cm_open", "_cm_short"):
        assert values["k_min" + suffix] == pytest.approx(2.6, rel=1e-9)
        assert values["b1_min" + suffix] == pytest.approx(0.96, rel=1e-9)
    assert values["sds21_4p5_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_gain_and_match_are_not_the_common_mode():
    values = mixedmode.figures(GRID, single_ended(mixed(s_ss=0.1, s_ds=3, s_dd=0.2, s_cs=5, s_cc=0.9)))
    assert values["sds21_4p5_db"] == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert values["sss11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    assert values["sdd22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)


# ----------------------------------------------------------------------------
# common-mode termination
# ----------------------------------------------------------------------------

def test_terminated_through_line_reflects_the_load():
    thru = np.broadcast_to(np.array([[0, 1], [1, 0]], dtype=complex), (2, 2, 2))
    assert mixedmode.terminate(thru, 1, 0.3)[:, 0, 0] == pytest.approx([0.3, 0.3])
    assert mixedmode.terminate(thru, 0, -0.6j)[:, 0, 0] == pytest.approx([-0.6j, -0.6j])


@pytest.mark.parametrize("gamma, expected", [(0.0, 0.0), (1.0, 0.25), (-1.0, -0.2 / 1.2)])
def test_path_through_the_common_mode(gamma, expected):
    s = single_ended(mixed(s_cs=0.5, s_dc=0.4, s_cc=0.2))
    two = mixedmode.two_port(GRID, s, gamma)
    assert two[:, 1, 0] == pytest.approx(np.full(len(GRID), expected), abs=1e-12)


def test_open_common_mode_can_be_the_worst():
    # the common mode feeds the input back, which only a reflection closes
    values = mixedmode.figures(GRID, single_ended(mixed(s_sd=0.05, s_ds=4, s_cs=0.6, s_sc=0.6, s_cc=0.3)))
    assert values["k_min"] > values["k_min_cm_short"] > values["k_min_cm_open"]


def test_resonant_termination_fails():
    with pytest.raises(FigureError, match="resonates"):
        mixedmode.figures(GRID, single_ended(mixed(s_ds=1, s_sd=1, s_cc=1)))


# ----------------------------------------------------------------------------
# worst point anywhere from 0.1 to 20 GHz
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [0, -1])
def test_least_k_at_either_end(where):
    s_sd = np.full(len(GRID), 0.01)
    s_sd[where] = 0.4
    s = MODES.T @ np.stack([mixed(s_sd=value, s_ds=2) for value in s_sd]) @ MODES
    values = mixedmode.figures(GRID, s)
    assert values["k_min"] == pytest.approx((1 + 0.64) / 1.6, rel=1e-9)
    assert values["b1_min"] == pytest.approx(1 - 0.64, rel=1e-9)


@pytest.mark.parametrize("freq", [GRID[GRID >= 1e9], GRID[GRID <= 10e9]])
def test_short_sweep_fails(freq):
    with pytest.raises(FigureError, match="data span"):
        mixedmode.figures(freq, single_ended(mixed(s_ds=2), freq))


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    s = single_ended(mixed(s_sd=0.1, s_ds=2j, s_cc=0.3))
    freq, read = mixedmode.read_wrdata(write_wrdata(tmp_path / "sp3.txt", GRID, s))
    assert freq == pytest.approx(GRID)
    assert read == pytest.approx(s, abs=1e-9)
    assert mixedmode.main([str(tmp_path / "sp3.txt")]) == 0


def test_missing_file(tmp_path):
    with pytest.raises(FigureError, match="no file"):
        mixedmode.read_wrdata(tmp_path / "nothing.txt")
    assert mixedmode.main([str(tmp_path / "nothing.txt")]) == 1


def test_missing_vector(tmp_path):
    names = [f"S_{r + 1}_{c + 1}" for r in range(3) for c in range(3)][:-1]
    path = write_wrdata(tmp_path / "sp3.txt", GRID, single_ended(mixed(s_ds=2)), names)
    with pytest.raises(FigureError, match="lacks S_3_3"):
        mixedmode.read_wrdata(path)


def test_garbled_number(tmp_path):
    path = write_wrdata(tmp_path / "sp3.txt", GRID, single_ended(mixed(s_ds=2)))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not numbers"):
        mixedmode.read_wrdata(path)


def test_short_row(tmp_path):
    path = write_wrdata(tmp_path / "sp3.txt", GRID, single_ended(mixed(s_ds=2)))
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="columns"):
        mixedmode.read_wrdata(path)


def test_names_without_imaginary_columns(tmp_path):
    path = write_wrdata(tmp_path / "sp3.txt", GRID, single_ended(mixed(s_ds=2)))
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("S_1_1 S_1_1", "S_1_1 S_1_2", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="pairs"):
        mixedmode.read_wrdata(path)


def test_nan_fails():
    s = single_ended(mixed(s_ds=2))
    s[3, 1, 0] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        mixedmode.figures(GRID, s)
