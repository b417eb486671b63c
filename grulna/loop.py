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

from grulna.netedit import NetEditError, by_model, move_connections  # noqa: F401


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


# ---------------------------------------------------------------- step response

# Below this overshoot the response is read as critically damped, because a
# smaller peak is lost in the settling of the other loops.
OVERSHOOT_FLOOR = 0.002


def step_overshoot(time, value, start, end, tail=0.1):
    """Overshoot of the step at `start`, as a share of the step, and the step.

    The value before the step is its mean over the last 1 % of the time
    before `start`, the final value its mean over the last `tail` of the
    window, which must end settled to within 2 % of the step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = end - start
    before = (time > start - 0.2 * span) & (time <= start)
    window = (time > start) & (time <= end)
    last = (time > end - tail * span) & (time <= end)
    if not before.any() or window.sum() < 10 or last.sum() < 2:
        raise LoopError("step response has too few points in its window")
    initial = value[before].mean()
    final = value[last].mean()
    step = final - initial
    if step == 0 or not np.isfinite(step):
        raise LoopError("step response does not move")
    drift = np.abs(value[last] - final).max() / abs(step)
    if drift > 0.02:
        raise LoopError(f"step response still moves by {100 * drift:.1f} % of the step")
    peak = (value[window] - final).max() if step > 0 else (final - value[window]).max()
    return max(peak, 0.0) / abs(step), step


def margin_from_overshoot(overshoot):
    """Phase margin in degrees of the second-order loop with this overshoot."""
    overshoot = max(overshoot, OVERSHOOT_FLOOR)
    if overshoot >= 1:
        raise LoopError(f"overshoot {100 * overshoot:.0f} % leaves no margin to read")
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
