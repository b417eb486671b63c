# ----------------------------------------------------------------------------
# noise.py  noise figure from an ngspice inoise spectrum
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from grulna.sparams import FigureError, check_coverage, command, in_band, locate

BOLTZMANN = 1.380649e-23
T0        = 290.0
RS        = 50.0


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from wrdata output.

    wrdata writes the frequency before every vector, so only the first two
    columns are used.
    """
    path = locate(path)
    if not path.is_file():
        raise FigureError(f"no file {path}")
    rows = []
    width = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            # wr_vecnames puts one line of names first
            if not rows and number == 1:
                continue
            raise FigureError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
        if width is None:
            width = len(row)
        if len(row) != width or width < 2:
            raise FigureError(f"{path}:{number}: {len(row)} columns, expected {width or 2}")
        rows.append(row[:2])
    if len(rows) < 2:
        raise FigureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def noise_factor(inoise, rs=RS):
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs)


def figures(freq, inoise):
    freq = np.asarray(freq, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(inoise))):
        raise FigureError("data hold NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise FigureError("frequencies do not rise")
    if np.any(inoise < 0):
        raise FigureError("negative noise density")
    check_coverage(freq)

    band_freq, factor = in_band(freq, noise_factor(inoise))

    # band average of F, which is the mean noise temperature over the band
    area = np.sum(np.diff(band_freq) * (factor[1:] + factor[:-1]) / 2)
    mean = area / (band_freq[-1] - band_freq[0])
    return {
        "nf_max_db": 10 * math.log10(np.max(factor)),
        "nf_avg_db": 10 * math.log10(mean),
    }


def file_figures(path):
    return figures(*read_spectrum(path))


def main(argv=None):
    return command(sys.argv[1:] if argv is None else argv, "grulna.noise", file_figures)


if __name__ == "__main__":
    sys.exit(main())
