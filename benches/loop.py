#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  phase margin of the servo and PTAT loops
# ----------------------------------------------------------------------------
# The probes go into copies of the netlists that signoff passes. Each loop is
# broken on its net, with the driver side found by model and terminal,
# because the extracted core is flat and its devices are renumbered.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grulna.loop import (LoopError, by_model, drive_node, insert_probe,  # noqa: E402
                         phase_margin, probe_names, read_wrdata, return_ratio)
from grulna.ngspice import (NgspiceError, low_power_setting, run_batch, subcircuits,  # noqa: E402
                            thermal_nodesets)

# Each servo is broken at its sense follower's gate, behind the isolation
# resistor, and the PTAT loop at the amplifier output, behind the drains
# that drive it. Neither node has a parallel path around the break.
RESISTOR = by_model(["rppd"])
CHANNEL  = by_model(["sg13_lv_nmos", "sg13_lv_pmos"], terminals=(0, 2))

# name, net in grulna_bias, net in the extracted core, driver test
LOOPS = [
    ("servo1", "G1",  "xbias_g1", RESISTOR),
    ("servo2", "G2",  "xbias_g2", RESISTOR),
    ("ptat",   "VBP", "vbp",      CHANNEL),
]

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
Rout   rfout  0  50
Xdut   rfin rfout vdd 0 0 0 en lp t3 t2 t1 t0 vdd  grulna
"""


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
    return lines + [".endc", ".end"]


def short_supply_route(top):
    # The VDD route's 0.22 ohm makes the stage currents move the whole
    # core's supply, a second path from the probe back to the sense node.
    # The two-injection formula takes one loop only, and at 10 Hz, where the
    # servo's return ratio is near 300, that path alone flips the sign of
    # the result. The loops are measured with the route shorted. The route
    # stays in every other bench, whose transients show the loops settle.
    lines = top.splitlines()
    routes = [index for index, line in enumerate(lines) if line.split()[:1] == ["RVDD"]]
    if len(routes) != 1:
        raise LoopError("netlist/grulna.spice has no single RVDD route")
    words = lines[routes[0]].split()
    lines[routes[0]] = " ".join(words[:3] + ["1u"])
    return "\n".join(lines) + "\n"


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # The drawn core comes flat, its bias nets prefixed with xbias_; the
    # schematic core is the project's own netlist above the bias cell.
    top = (ROOT / "netlist" / "grulna.spice").read_text()
    given = subcircuits([cells]).get("grulna_core")
    core = "" if given else (ROOT / "netlist" / "grulna_core.spice").read_text()
    if given and not any(words[-1].lower() == "grulna_bias" for words in given["instances"]):
        places = {name: ("grulna_core", "xdut.xcore.", flat) for name, _net, flat, _test in LOOPS}
    else:
        places = {name: ("grulna_bias", "xdut.xcore.xbias.", net)
                  for name, net, _flat, _test in LOOPS}

    # probes in copies
    for name, _net, _flat, driver in LOOPS:
        cell, _prefix, net = places[name]
        cells = insert_probe(cells, cell, net, driver, name)
    (work / "loop_cells.spice").write_text(cells + core)
    (work / "loop_grulna.spice").write_text(short_supply_route(top))

    thermal = thermal_nodesets([cells + core])

    deck = ["* loop gain of the bias loops", f".include {header}", ".include loop_cells.spice",
            ".include loop_grulna.spice", f".param lp = {low_power_setting()}", FIXTURE, *thermal]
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

    for name in ("servo1", "servo2", "ptat"):
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    print(f"pm_min_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, NgspiceError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
