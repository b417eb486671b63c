# ----------------------------------------------------------------------------
# loop.py  loop gain by Middlebrook double injection
# ----------------------------------------------------------------------------
"""Loop gain of a feedback loop broken inside a copy of a SPICE netlist.

A probe is a voltage source in series with the loop and a current source into
its load side. Two AC runs, one with each source driven, give the return ratio

    T = (D - A + 1) / (A - D - 2)

with A the driver-side voltage for 1 V injected and D the probe current, from
the driver side to the load side, for 1 A injected. The result holds for any
driver and load impedance, so the probe may sit anywhere in the loop.
"""

import math

import numpy as np

from grulna.netedit import NetEditError, by_model, move_connections, other_than  # noqa: F401


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- netlist edit

def drive_node(net, tag):
    return f"{net}_{tag}_drive"


def probe_names(tag):
    return f"vloop_{tag}", f"iloop_{tag}"


def insert_probe(netlist, cell, net, driver, tag):
    """Return netlist with the loop probe `tag` on `net` inside `.subckt cell`.

    Every element on NET that `driver` accepts moves to a new node
    NET_TAG_drive, and every other connection stays on NET.
    """
    drive = drive_node(net, tag)
    voltage, current = probe_names(tag)
    extra = [f"{voltage} {drive} {net} dc 0 ac 0", f"{current} 0 {net} dc 0 ac 0"]
    try:
        return move_connections(netlist, cell, net, driver, drive, extra)
    except NetEditError as error:
        raise LoopError(str(error)) from error


# ---------------------------------------------------------------- results

def read_wrdata(path):
    """Frequency and complex value of the first vector in an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields[:3]])
            except ValueError as error:
                raise LoopError(f"{path}: unreadable line: {line.strip()}") from error
    if len(rows) < 2 or any(len(row) < 3 for row in rows):
        raise LoopError(f"{path}: expected columns frequency, real, imaginary")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def return_ratio(drive_voltage, probe_current):
    a = np.asarray(drive_voltage, dtype=complex)
    d = np.asarray(probe_current, dtype=complex)
    return (d - a + 1) / (a - d - 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and crossover frequency of loop gain `gain`.

    The loop must have more than unity gain at the lowest frequency and fall
    below it within the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 2 or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is empty or not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is below unity")
    if np.real(gain[0]) <= 0:
        raise LoopError("loop feedback is positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain stays above unity over the sweep")
    k = below[0]

    # phase unwrapped from the low-frequency end, crossover by log interpolation
    phase = np.unwrap(np.angle(gain))
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_deg = math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return 180.0 + phase_deg, crossover


def gain_margin(freq, gain):
    """Gain margin in dB of loop gain `gain`, where its phase first reaches
    -180 degrees above the crossover, or None when it does not in the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    phase_margin(freq, gain)  # the same refusals as the phase margin
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    start = np.nonzero(magnitude < 1)[0][0]
    past = np.nonzero(phase[start:] <= -math.pi)[0]
    if past.size == 0:
        return None
    k = start + past[0]
    if k == start:
        return -20 * math.log10(magnitude[k])
    share = (-math.pi - phase[k - 1]) / (phase[k] - phase[k - 1])
    level = math.log(magnitude[k - 1]) + share * (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    return -20 * level / math.log(10)
