# ----------------------------------------------------------------------------
# sparams.py  S-parameter figures from a Touchstone file
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

BAND_LOW   = 3e9
BAND_HIGH  = 6e9
GAIN_FREQ  = 4.5e9
Z0         = 50.0
EDGE_SLACK = 1e-9

# A perfect match or an exactly unilateral two-port would print -inf dB or an
# infinite K, which no limit check can read, so both are held to finite caps.
DB_FLOOR = -300.0
K_CAP    = 1e6


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# band helpers
# ----------------------------------------------------------------------------

def check_coverage(freq, low=BAND_LOW, high=BAND_HIGH):
    if freq[0] > low * (1 + EDGE_SLACK) or freq[-1] < high * (1 - EDGE_SLACK):
        raise FigureError(
            f"data span {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
            f"not {low / 1e9:g} to {high / 1e9:g} GHz")


def in_band(freq, values, low=BAND_LOW, high=BAND_HIGH):
    """Samples inside the band, with the band edges interpolated in."""
    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_values = np.concatenate(([np.interp(low, freq, values)], values[inside],
                                  [np.interp(high, freq, values)]))
    return band_freq, band_values


def decibels(magnitude):
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(magnitude), DB_FLOOR)


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def locate(path):
    # Post scripts start in the project root while the deck wrote its file
    # into $SIGNOFF_DIR, so a relative name is looked up there first.
    path = pathlib.Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute() and (pathlib.Path(folder) / path).is_file():
        return pathlib.Path(folder) / path
    return path


def read_network(path):
    import skrf

    path = locate(path)
    if not path.is_file():
        raise FigureError(f"no file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if network.nports != 2:
        raise FigureError(f"{path} has {network.nports} ports, not 2")
    if not np.allclose(network.z0, Z0):
        network.renormalize(Z0)
    return network.f, network.s


def check_data(freq, s):
    if len(freq) < 2:
        raise FigureError("fewer than two frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise FigureError("data hold NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise FigureError("frequencies do not rise")
    check_coverage(freq)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def figures(freq, s):
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    check_data(freq, s)

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    s21_db = decibels(abs(s21))

    # band figures
    _, gain_band = in_band(freq, s21_db)
    _, s11_band = in_band(freq, decibels(abs(s11)))
    _, s22_band = in_band(freq, decibels(abs(s22)))

    # stability over the whole file
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(denominator > 0, numerator / denominator,
                     np.where(numerator >= 0, K_CAP, -K_CAP))
    k = np.clip(k, -K_CAP, K_CAP)
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2

    # input resistance over the whole file
    with np.errstate(divide="ignore", invalid="ignore"):
        rezin = np.real(Z0 * (1 + s11) / (1 - s11))
    rezin = np.where(np.isfinite(rezin), rezin, np.inf)

    return {
        "gain_4p5_db":   float(np.interp(GAIN_FREQ, freq, s21_db)),
        "ripple_db":     float(np.ptp(gain_band)),
        "s11_max_db":    float(np.max(s11_band)),
        "s22_max_db":    float(np.max(s22_band)),
        "k_min":         float(np.min(k)),
        "b1_min":        float(np.min(b1)),
        "rezin_min_ohm": float(np.min(rezin)),
    }


def file_figures(path):
    return figures(*read_network(path))


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def command(argv, program, read_figures):
    """Command line of a post script: one file in, name = value lines out."""
    if len(argv) != 1:
        print(f"usage: python -m {program} FILE", file=sys.stderr)
        return 2
    try:
        values = read_figures(argv[0])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


def main(argv=None):
    return command(sys.argv[1:] if argv is None else argv, "grulna.sparams", file_figures)


if __name__ == "__main__":
    sys.exit(main())
