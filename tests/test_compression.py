# ----------------------------------------------------------------------------
# test_compression.py  1 dB compression from a stepped tone
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from grulna import compression
from grulna.sparams import FigureError

FREQ    = compression.FREQ
PERIODS = 16


def stepped(levels, gains, periods=PERIODS, jitter=0.3, seed=3):
    """Uneven time points, a stepped EMF, and the output of a per-level gain.

    gains[k] is the output over the EMF at level k, so the gain over the
    available voltage is twice that.
    """
    rng = np.random.default_rng(seed)
    spacing = 1 / (25 * FREQ)
    count = int(round(len(levels) * periods / FREQ / spacing)) + 1
    time = np.arange(count) * spacing
    time[1:-1] += rng.uniform(-jitter, jitter, count - 2) * spacing
    index = np.minimum((time * FREQ / periods + 1e-9).astype(int), len(levels) - 1)
    tone = np.sin(2 * np.pi * FREQ * time)
    emf = np.asarray(levels)[index] * tone
    vout = np.asarray(gains)[index] * emf
    return time, emf, vout


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_interpolates_between_levels():
    # compression 0, 0, -0.446 and -1.938 dB; 1 dB falls 0.3715 of the way
    # from 0.076 to 0.128 V peak-to-peak, in dB
    values = compression.figures(*stepped([1e-3, 2e-3, 4e-3, 8e-3], [10, 10, 9.5, 8]))
    assert values["op1db_vpp"] == pytest.approx(0.092239, rel=1e-4)
    assert values["gain_db"] == pytest.approx(20 * math.log10(20), abs=1e-4)
    assert values["first_vpp"] == pytest.approx(0.02, rel=1e-4)
    assert values["levels"] == 4


def test_inverting_output_gives_the_same_figures():
    plain = compression.figures(*stepped([1e-3, 2e-3, 4e-3, 8e-3], [10, 10, 9.5, 8]))
    time, emf, vout = stepped([1e-3, 2e-3, 4e-3, 8e-3], [10, 10, 9.5, 8])
    inverted = compression.figures(time, emf, -vout)
    assert inverted["op1db_vpp"] == pytest.approx(plain["op1db_vpp"], rel=1e-9)


def test_cubic_amplifier():
    # y = a1 x - a3 x^3 has a fundamental a1 E (1 - k E^2), k = 3 a3 / (4 a1),
    # and the first level is already down by k E0^2, so the figure is the
    # output where (1 - k E^2) / (1 - k E0^2) = 10^(-1/20)
    a1, a3 = 10.0, 2e5
    levels = 1e-3 * 10 ** (np.arange(16) / 20)
    time = np.linspace(0, 16 * PERIODS / FREQ, 16 * PERIODS * 40 + 1)
    index = np.minimum((time * FREQ / PERIODS + 1e-9).astype(int), 15)
    emf = levels[index] * np.sin(2 * np.pi * FREQ * time)
    vout = a1 * emf - a3 * emf ** 3
    k = 3 * a3 / (4 * a1)
    squared = (1 - 10 ** (-1 / 20) * (1 - k * levels[0] ** 2)) / k
    expected = 2 * a1 * math.sqrt(squared) * (1 - k * squared)
    values = compression.figures(time, emf, vout)
    assert values["op1db_vpp"] == pytest.approx(expected, rel=0.005)


def test_gain_expansion_first_is_passed_over():
    values = compression.figures(*stepped([1e-3, 2e-3, 4e-3, 8e-3, 16e-3], [10, 11, 10, 9.5, 8]))
    assert values["op1db_vpp"] == pytest.approx(0.184478, rel=1e-4)


def test_no_compression_fails():
    with pytest.raises(FigureError, match="compression reaches only"):
        compression.figures(*stepped([1e-3, 2e-3, 4e-3], [10, 10, 9.5]))


def test_falling_levels_fail():
    with pytest.raises(FigureError, match="do not rise"):
        compression.figures(*stepped([4e-3, 2e-3, 1e-3], [8, 9, 10]))


def test_levels_shorter_than_the_window_are_left_out():
    with pytest.raises(FigureError, match="fewer than two"):
        compression.figures(*stepped([1e-3, 2e-3, 4e-3], [10, 9, 8], periods=compression.WINDOW_PERIODS - 1))


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

def test_time_running_back_fails():
    time, emf, vout = stepped([1e-3, 2e-3], [10, 5])
    time[100], time[101] = time[101], time[100]
    with pytest.raises(FigureError, match="does not rise"):
        compression.figures(time, emf, vout)


def test_nan_fails():
    time, emf, vout = stepped([1e-3, 2e-3], [10, 5])
    vout[50] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        compression.figures(time, emf, vout)


def write_wrdata(path, names, *columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_file_round_trip(tmp_path):
    time, emf, vout = stepped([1e-3, 2e-3, 4e-3, 8e-3], [10, 10, 9.5, 8])
    path = write_wrdata(tmp_path / "compress.txt", ["time", "emf", "vout"], time, emf, vout)
    assert compression.file_figures(path)["op1db_vpp"] == pytest.approx(0.092239, rel=1e-4)
    assert compression.main([str(path)]) == 0


def test_missing_file(tmp_path):
    with pytest.raises(FigureError, match="no file"):
        compression.read_wrdata(tmp_path / "nothing.txt")
    assert compression.main([str(tmp_path / "nothing.txt")]) == 1


def test_missing_vector(tmp_path):
    time, emf, vout = stepped([1e-3, 2e-3], [10, 5])
    path = write_wrdata(tmp_path / "compress.txt", ["time", "emf", "out"], time, emf, vout)
    with pytest.raises(FigureError, match="lacks vout"):
        compression.read_wrdata(path)


def test_garbled_row(tmp_path):
    time, emf, vout = stepped([1e-3, 2e-3], [10, 5])
    path = write_wrdata(tmp_path / "compress.txt", ["time", "emf", "vout"], time, emf, vout)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    lines[9] = " ".join(lines[9].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="row 6: not numbers"):
        compression.read_wrdata(path)
