# ----------------------------------------------------------------------------
# mixedmode.py  mixed-mode figures of a three-port balun
# ----------------------------------------------------------------------------

import sys

import numpy as np

from grulna import sparams
from grulna.sparams import FigureError, check_coverage, command, locate

# single-ended ports as the bench numbers them
RFIN, OUTP, OUTN = 0, 1, 2
PORTS            = 3
Z0               = 50.0
STABILITY_LOW    = 0.1e9
STABILITY_HIGH   = 20e9

# common-mode terminations as reflections against 25 ohm
COMMON_MODE = {"": 0.0, "_cm_open": 1.0, "_cm_short": -1.0}


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def vector_name(row, column):
    return f"S_{row + 1}_{column + 1}"


def read_wrdata(path):
    """Frequency and S (points x 3 x 3) from ngspice wrdata.

    The file must be written with wr_singlescale and wr_vecnames, so that it
    holds one frequency column and a real and an imaginary column for each
    vector, under a line of names.
    """
    path = locate(path)
    if not path.is_file():
        raise FigureError(f"no file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [words for words in lines if words]
    if len(lines) < 3:
        raise FigureError(f"{path} holds fewer than two rows")

    names = lines[0]
    pairs = names[1:]
    if len(pairs) % 2 or any(pairs[k] != pairs[k + 1] for k in range(0, len(pairs), 2)):
        raise FigureError(f"{path}: names are not in real and imaginary pairs: {' '.join(names)}")
    columns = {pairs[k]: 1 + k for k in range(0, len(pairs), 2)}

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FigureError(f"{path}: row {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FigureError(f"{path}: row {number}: not numbers") from None
    data = np.array(rows)

    s = np.zeros((len(data), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = vector_name(row, column)
            if name not in columns:
                raise FigureError(f"{path} lacks {name}")
            first = columns[name]
            s[:, row, column] = data[:, first] + 1j * data[:, first + 1]
    return data[:, 0], s


# ----------------------------------------------------------------------------
# conversion
# ----------------------------------------------------------------------------

def mixed_mode(freq, s, z0=Z0):
    """Mixed-mode S of a (RFIN, OUTP, OUTN) network, ports (RFIN, diff, common).

    The differential port is OUTP - OUTN at 2 z0 and the common port is
    taken at z0 / 2. scikit-rf's se2gmm pairs ports 0 and 1 and keeps the
    last one single-ended, so RFIN is moved last first and back after.
    """
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)
    network.renumber([RFIN, OUTP, OUTN], [2, 0, 1])
    network.se2gmm(p=1)
    network.renumber([0, 1, 2], [1, 2, 0])
    return network.s


def terminate(s, port, gamma):
    """S of the ports left when one port sees the reflection gamma."""
    keep = [k for k in range(s.shape[-1]) if k != port]
    inner = s[:, keep][:, :, keep]
    into = s[:, keep, port]
    out = s[:, port, keep]
    loop = 1 - gamma * s[:, port, port]
    if np.any(abs(loop) < 1e-12):
        raise FigureError("the termination resonates with the port")
    return inner + gamma * into[:, :, None] * out[:, None, :] / loop[:, None, None]


def two_port(freq, s, gamma=0.0):
    """RFIN to the differential output, the common mode terminated by gamma."""
    return terminate(mixed_mode(freq, s), 2, gamma)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def figures(freq, s):
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (PORTS, PORTS) or len(s) != len(freq):
        raise FigureError(f"S has shape {s.shape}, not {len(freq)} x 3 x 3")
    sparams.check_data(freq, s)
    check_coverage(freq, STABILITY_LOW, STABILITY_HIGH)

    values = {}
    for suffix, gamma in COMMON_MODE.items():
        band = sparams.figures(freq, two_port(freq, s, gamma))
        if not suffix:
            values["sds21_4p5_db"]  = band["gain_4p5_db"]
            values["sss11_max_db"]  = band["s11_max_db"]
            values["sdd22_max_db"]  = band["s22_max_db"]
            values["rezin_min_ohm"] = band["rezin_min_ohm"]
        values["k_min" + suffix]  = band["k_min"]
        values["b1_min" + suffix] = band["b1_min"]
    return values


def file_figures(path):
    return figures(*read_wrdata(path))


def main(argv=None):
    return command(sys.argv[1:] if argv is None else argv, "grulna.mixedmode", file_figures)


if __name__ == "__main__":
    sys.exit(main())
