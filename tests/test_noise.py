# ----------------------------------------------------------------------------
# test_noise.py  noise figure from wrdata spectra
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from grulna import noise
from grulna.sparams import FigureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID  = np.linspace(3e9, 6e9, 31)
FLOOR = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def density(factor):
    return FLOOR * np.sqrt(np.asarray(factor, dtype=float) - 1)


def write_wrdata(path, freq, *vectors):
    # wrdata repeats the scale before every vector
    lines = ["".join(f" {f:.8e}  {v:.8e} " for v in row) for f, *row in zip(freq, *vectors)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_ngspice_case_series_50_ohm():
    values = noise.file_figures(CASES / "noise_series50.txt")
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert values["nf_avg_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_source_floor_gives_3_db():
    values = noise.figures(GRID, np.full(len(GRID), FLOOR))
    assert values["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


def test_noiseless_amplifier_gives_0_db():
    values = noise.figures(GRID, np.zeros(len(GRID)))
    assert values["nf_max_db"] == 0.0
    assert values["nf_avg_db"] == 0.0


def test_average_is_over_frequency_not_points():
    # F rises linearly from 1 to 3, so its band mean is 2 on any grid.
    freq = np.array([3.0, 3.5, 6.0]) * 1e9
    factor = 1 + 2 * (freq - 3e9) / 3e9
    values = noise.figures(freq, density(factor))
    assert values["nf_avg_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("edge", [3e9, 6e9])
def test_worst_at_each_edge(edge):
    freq = np.concatenate(([2e9], GRID, [7e9]))
    factor = np.where(freq == edge, 2.0, 1.5)
    factor[(freq < 3e9) | (freq > 6e9)] = 10.0
    values = noise.figures(freq, density(factor))
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------

def test_repeated_scale_columns(tmp_path):
    path = write_wrdata(tmp_path / "two.txt", GRID, np.full(len(GRID), FLOOR), np.full(len(GRID), 1.0))
    assert noise.file_figures(path)["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


def test_cli(capsys):
    assert noise.main([str(CASES / "noise_series50.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["nf_max_db", "nf_avg_db"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        noise.file_figures(tmp_path / "none.txt")
    assert noise.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("text", [
    "",
    " 3.0e9  1e-9\n garbled line\n 6.0e9  1e-9\n",
    " 3.0e9  1e-9\n 4.5e9\n 6.0e9  1e-9\n",
    " 3.0e9  nan\n 6.0e9  1e-9\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(FigureError):
        noise.file_figures(path)
    assert noise.main([str(path)]) == 1


def test_decade_sweep_short_of_6_ghz_fails(tmp_path):
    # dec 10 from 3G stops at 5.986 GHz
    freq = 3e9 * 10 ** (np.arange(4) / 10)
    path = write_wrdata(tmp_path / "dec.txt", freq, np.full(len(freq), FLOOR))
    with pytest.raises(FigureError, match="not 3 to 6 GHz"):
        noise.file_figures(path)
    assert noise.main([str(path)]) == 1


def test_relative_name_found_in_signoff_dir(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "noise.txt", GRID, np.full(len(GRID), FLOOR))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["noise.txt"]) == 0
