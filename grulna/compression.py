# ----------------------------------------------------------------------------
# compression.py  1 dB compression from a stepped-tone transient
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from grulna.sparams import FigureError, command, locate

FREQ               = 4.5e9
SAMPLES_PER_PERIOD = 20
WINDOW_PERIODS     = 10
COMPRESSION_DB     = 1.0
GRID_TOLERANCE     = 1e-9
LEVEL_TOLERANCE    = 1e-3


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Time, source EMF and output voltage from ngspice wrdata.

    The deck writes the vectors emf and vout on one time scale
    (wr_singlescale, wr_vecnames).
    """
    path = locate(path)
    if not path.is_file():
        raise FigureError(f"no file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [words for words in lines if words]
    if len(lines) < 3:
        raise FigureError(f"{path} holds fewer than two rows")

    names = lines[0]
    for name in ("time", "emf", "vout"):
        if name not in names:
            raise FigureError(f"{path} lacks {name}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FigureError(f"{path}: row {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FigureError(f"{path}: row {number}: not numbers") from None
    data = np.array(rows)
    return tuple(data[:, names.index(name)] for name in ("time", "emf", "vout"))


# ----------------------------------------------------------------------------
# tone amplitudes
# ----------------------------------------------------------------------------

def resample(time, values, freq, per_period=SAMPLES_PER_PERIOD):
    """Values on a uniform grid of per_period samples a period from time[0].

    ngspice's own time points are uneven, and straight lines between them
    lose up to 1 % of a tone's amplitude, so a cubic spline is laid through
    them. A repeated time point, as at a breakpoint, keeps its last value.
    """
    from scipy.interpolate import CubicSpline

    step = np.diff(time)
    if np.any(step < 0):
        raise FigureError("time does not rise")
    keep = np.append(step > 0, True)
    time, values = time[keep], values[keep]
    count = int(math.floor((time[-1] - time[0]) * freq * per_period * (1 + GRID_TOLERANCE))) + 1
    grid = time[0] + np.arange(count) / (freq * per_period)
    return CubicSpline(time, values)(np.minimum(grid, time[-1]))


def amplitude(samples, per_period):
    """Peak amplitude of the tone over a whole number of periods."""
    phase = 2 * np.pi * np.arange(len(samples)) / per_period
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def steps(time, emf, vout, freq=FREQ, window=WINDOW_PERIODS):
    """EMF and output amplitude over the last periods of each level.

    A level is a run of periods with one EMF amplitude. Runs shorter than
    the window, such as a period that straddles a change, are left out.
    """
    time, emf, vout = (np.asarray(vector, dtype=float) for vector in (time, emf, vout))
    if not (len(time) == len(emf) == len(vout)):
        raise FigureError("vectors differ in length")
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(time))):
        raise FigureError("data hold NaN or infinite values")
    if len(time) < 4:
        raise FigureError("fewer than four time points")
    per_period = SAMPLES_PER_PERIOD
    emf = resample(time, emf, freq)
    vout = resample(time, vout, freq)
    periods = len(emf) // per_period
    if periods < window:
        raise FigureError(f"{periods} periods, fewer than the window of {window}")

    level = [amplitude(emf[k * per_period:(k + 1) * per_period], per_period) for k in range(periods)]
    runs = []
    start = 0
    for k in range(1, periods + 1):
        if k == periods or abs(level[k] - level[start]) > LEVEL_TOLERANCE * max(level[start], level[k]):
            if k - start >= window:
                runs.append((k - window, k))
            start = k

    emf_amplitude = np.array([amplitude(emf[a * per_period:b * per_period], per_period) for a, b in runs])
    out_amplitude = np.array([amplitude(vout[a * per_period:b * per_period], per_period) for a, b in runs])
    return emf_amplitude, out_amplitude


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def figures(time, emf, vout, freq=FREQ, window=WINDOW_PERIODS):
    emf_amplitude, out_amplitude = steps(time, emf, vout, freq, window)
    if len(emf_amplitude) < 2:
        raise FigureError(f"{len(emf_amplitude)} levels, fewer than two")
    if np.any(emf_amplitude <= 0) or np.any(np.diff(emf_amplitude) <= 0):
        raise FigureError("source levels do not rise")
    if np.any(out_amplitude <= 0):
        raise FigureError("no output at a level")

    # gain over the available source voltage, half the EMF
    gain = out_amplitude / (emf_amplitude / 2)
    compression = 20 * np.log10(gain / gain[0])
    out_db = 20 * np.log10(2 * out_amplitude)

    below = np.nonzero(compression <= -COMPRESSION_DB)[0]
    if len(below) == 0:
        raise FigureError(f"compression reaches only {-compression.min():.3g} dB "
                          f"at {2 * out_amplitude.max():.4g} V peak-to-peak")
    k = below[0]
    share = (-COMPRESSION_DB - compression[k - 1]) / (compression[k] - compression[k - 1])
    op1db_db = out_db[k - 1] + share * (out_db[k] - out_db[k - 1])

    return {
        "gain_db":   20 * math.log10(gain[0]),
        "first_vpp": 2 * out_amplitude[0],
        "op1db_vpp": 10 ** (op1db_db / 20),
        "levels":    len(gain),
    }


def file_figures(path):
    return figures(*read_wrdata(path))


def main(argv=None):
    return command(sys.argv[1:] if argv is None else argv, "grulna.compression", file_figures)


if __name__ == "__main__":
    sys.exit(main())
