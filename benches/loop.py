#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  phase margin of the servo and PTAT loops
# ----------------------------------------------------------------------------
# The probes go into copies of the netlists that signoff passes, found by net,
# model and terminal, because the extracted core is flat and its devices are
# renumbered. The macro keeps its VDD route.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grulna.loop import (LoopError, by_model, drive_node, insert_probe,  # noqa: E402
                         margin_from_overshoot, phase_margin, probe_names, read_wrdata,
                         return_ratio, step_overshoot)
from grulna.netedit import add_lines  # noqa: E402
from grulna.ngspice import (NgspiceError, low_power_setting, run_batch, subcircuits,  # noqa: E402
                            thermal_nodesets)

# The PTAT loop is broken at the amplifier output, behind the drains that
# drive it, and measured by two injections, because both sides of that node
# are high impedance.
CHANNEL  = by_model(["sg13_lv_nmos", "sg13_lv_pmos"], terminals=(0, 2))

# name, net in grulna_bias, net in the extracted core, driver test
LOOPS = [
    ("ptat",   "VBP", "vbp",      CHANNEL),
]

# The servos are read from their step response instead, with the route in
# place. The route moves the whole core's supply with the stage currents, a
# second path from a break back to the sense node that neither the
# two-injection formula nor a single voltage injection separates (both read
# the servos as positive feedback at 10 Hz). A current step out of each
# reference leg moves the servo's target by about 6 mV, and the overshoot of
# the stage supply gives the margin of the equivalent second-order loop.
# Each response settles within 1 us.
# name, net in grulna_bias, net in the extracted core, step, sense node, start
STEPS = [
    ("servo1", "REF1", "xbias_ref1", "2u", "xdut.xcore.vf1", 2e-6),
    ("servo2", "REF2", "xbias_ref2", "1u", "xdut.vcc2",      6e-6),
]
STEP_END = 10e-6
TRAN     = "tran 5n 10u 0 5n"

SWEEP = "ac dec 20 10 1e9"


FIXTURE = """\
Vdd    vdd  0  {vdd}
Vtrim3 t3   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 t2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 t1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 t0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Ven    en   0  {vdd}
Vlp    lp   0  {vdd*lp}
Rin    rfin   0  50
"""

# macro: its outputs' loads and instance
MACROS = {
    "grulna":      ["Rout   rfout  0  50",
                    "Xdut   rfin rfout vdd 0 0 0 en lp t3 t2 t1 t0 vdd  grulna"],
    "grulna_diff": ["Routp  outp   0  5k", "Routn  outn   0  5k",
                    "Xdut   rfin outp outn vdd 0 0 0 en lp t3 t2 t1 t0 vdd  grulna_diff"],
}


def control_lines(places):
    lines = [".control", "set num_threads=1", "option reltol=1e-4", "op"]
    for name, *_rest in LOOPS:
        _cell, prefix, net = places[name]
        voltage, current = probe_names(name)
        vsource = f"@v.{prefix}{voltage}[acmag]"
        isource = f"@i.{prefix}{current}[acmag]"
        lines += [
            f"alter {vsource}=1", SWEEP,
            f"wrdata {name}_voltage.txt v({prefix}{drive_node(net, name).lower()})",
            f"alter {vsource}=0", f"alter {isource}=1", SWEEP,
            f"wrdata {name}_current.txt i(v.{prefix}{voltage})",
            f"alter {isource}=0",
        ]
    senses = " ".join(f"v({sense})" for _name, _net, _flat, _step, sense, _start in STEPS)
    lines += ["option method=gear", TRAN, f"wrdata steps.txt {senses}"]
    return lines + [".endc", ".end"]


def read_steps(path, count):
    """Time and each sense voltage from the transient's wrdata file."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = [[float(field) for field in row] for row in rows]
    except ValueError as error:
        raise LoopError(f"{path}: unreadable line") from error
    if len(data) < 100 or any(len(row) != 2 * count for row in data):
        raise LoopError(f"{path}: expected {count} vectors over time")
    columns = list(zip(*data))
    return [columns[0], *columns[1::2]]


def main(macro="grulna"):
    if macro not in MACROS:
        raise LoopError(f"no macro {macro}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # The drawn core comes flat, its bias nets prefixed with xbias_; the
    # schematic core is the project's own netlist above the bias cell.
    top = (ROOT / "netlist" / f"{macro}.spice").read_text()
    given = subcircuits([cells]).get(f"{macro}_core")
    core = "" if given else (ROOT / "netlist" / f"{macro}_core.spice").read_text()
    flat = bool(given) and not any(words[-1].lower() == "grulna_bias"
                                   for words in given["instances"])
    if flat:
        places = {name: (f"{macro}_core", "xdut.xcore.", flat_net)
                  for name, _net, flat_net, _test in LOOPS}
    else:
        places = {name: ("grulna_bias", "xdut.xcore.xbias.", net)
                  for name, net, _flat, _test in LOOPS}

    # probes and steps in copies
    for name, _net, _flat, driver in LOOPS:
        cell, _prefix, net = places[name]
        cells = insert_probe(cells, cell, net, driver, name)
    for name, net, flat_net, step, _sense, start in STEPS:
        cell = f"{macro}_core" if flat else "grulna_bias"
        node = flat_net if flat else net
        source = f"istep_{name} {node} 0 dc 0 pwl(0 0 {start!r} 0 {start + 10e-9!r} {step})"
        cells = add_lines(cells, cell, [source])
    (work / "loop_cells.spice").write_text(cells + core)
    (work / "loop_top.spice").write_text(top)

    thermal = thermal_nodesets([cells + core], top=f"{macro}_core")

    deck = ["* loop gain of the bias loops", f".include {header}", ".include loop_cells.spice",
            ".include loop_top.spice", f".param lp = {low_power_setting()}", FIXTURE,
            *MACROS[macro], *thermal]
    (work / "loop.sp").write_text("\n".join(deck + control_lines(places)) + "\n")

    run_batch(work, "loop.sp", "loop.log")

    margins = {}
    for name, *_rest in LOOPS:
        freq, voltage = read_wrdata(work / f"{name}_voltage.txt")
        freq_i, current = read_wrdata(work / f"{name}_current.txt")
        if len(freq) != len(freq_i):
            raise LoopError(f"{name}: runs differ in length")
        margins[name], crossover = phase_margin(freq, return_ratio(voltage, current))
        print(f"{name} loop crosses unity at {crossover / 1e3:.1f} kHz")

    data = read_steps(work / "steps.txt", len(STEPS))
    ends = [start for *_rest, start in STEPS[1:]] + [STEP_END]
    for index, ((name, *_rest, start), end) in enumerate(zip(STEPS, ends)):
        overshoot, step = step_overshoot(data[0], data[index + 1], start, end)
        margins[name] = margin_from_overshoot(overshoot)
        print(f"{name} step {1e3 * step:.2f} mV, overshoot {100 * overshoot:.2f} %")

    for name in ("servo1", "servo2", "ptat"):
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    print(f"pm_min_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except (LoopError, NgspiceError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
