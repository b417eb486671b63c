#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  phase margin of the servo and PTAT loops
# ----------------------------------------------------------------------------
# The probes go into copies of the netlists that signoff passes, found by net,
# model and terminal, because the extracted core is flat and its devices are
# renumbered.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grulna.loop import (LoopError, by_model, drive_node, gain_margin,  # noqa: E402
                         insert_probe, other_than, phase_margin, probe_names, read_wrdata,
                         return_ratio)
from grulna.ngspice import (NgspiceError, low_power_setting, run_batch, subcircuits,  # noqa: E402
                            thermal_nodesets)

# PTAT loop: broken at the amplifier output, behind the drains that drive it.
CHANNEL = by_model(["sg13_lv_nmos", "sg13_lv_pmos"], terminals=(0, 2))

# Servos: broken at the servo output, between VB and the stage's base feed
# resistor, so that the feed, the stage, its sense route and the supply pin
# all lie inside the loop. In the extracted core everything on VB but that
# resistor is the driver side.
BIAS = by_model(["grulna_bias"])


def feed_side(net):
    return other_than(by_model(["rppd"], other=net))


# name, net and driver in the schematic (cell None: the macro's core), net
# and driver in the extracted core
LOOPS = [
    ("ptat",   ("grulna_bias", "VBP", CHANNEL), ("vbp", CHANNEL)),
    ("servo1", (None,          "VB1", BIAS),    ("vb1", feed_side("xs1_bf1"))),
    ("servo2", (None,          "VB2", BIAS),    ("vb2", feed_side("xs2_bf2"))),
]

SWEEP = "ac dec 20 1 10e9"

# host of the operating conditions, VDD pin at 1 nH with 0.5 ohm
FIXTURE = """\
Vdd    vsupply  0  {vdd}
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   1n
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
    for name, (_cell, prefix, net) in places.items():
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


def main(macro="grulna"):
    if macro not in MACROS:
        raise LoopError(f"no macro {macro}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # The drawn core comes flat, its bias nets prefixed with xbias_; the
    # schematic core is the project's own netlist above the bias cell.
    core = f"{macro}_core"
    top = (ROOT / "netlist" / f"{macro}.spice").read_text()
    given = subcircuits([cells]).get(core)
    if not given:
        cells += (ROOT / "netlist" / f"{core}.spice").read_text()
    flat = bool(given) and not any(words[-1].lower() == "grulna_bias"
                                   for words in given["instances"])

    # probes in copies
    places = {}
    for name, (cell, net, driver), (flat_net, flat_driver) in LOOPS:
        if flat:
            cell, net, driver = core, flat_net, flat_driver
        cell = cell or core
        prefix = "xdut.xcore." if cell == core else "xdut.xcore.xbias."
        cells = insert_probe(cells, cell, net, driver, name)
        places[name] = (cell, prefix, net)
    (work / "loop_cells.spice").write_text(cells)
    (work / "loop_top.spice").write_text(top)

    thermal = thermal_nodesets([cells], top=core)

    deck = ["* loop gain of the bias loops", f".include {header}", ".include loop_cells.spice",
            ".include loop_top.spice", f".param lp = {low_power_setting()}", FIXTURE,
            *MACROS[macro], *thermal]
    (work / "loop.sp").write_text("\n".join(deck + control_lines(places)) + "\n")

    run_batch(work, "loop.sp", "loop.log")

    margins = {}
    for name in places:
        freq, voltage = read_wrdata(work / f"{name}_voltage.txt")
        freq_i, current = read_wrdata(work / f"{name}_current.txt")
        if len(freq) != len(freq_i):
            raise LoopError(f"{name}: runs differ in length")
        gain = return_ratio(voltage, current)
        margins[name], crossover = phase_margin(freq, gain)
        margin_db = gain_margin(freq, gain)
        margin_text = "no -180 degree point" if margin_db is None else f"{margin_db:.2f} dB"
        print(f"{name}: loop gain {abs(gain[0]):.4g} at {freq[0]:g} Hz, "
              f"crosses unity at {crossover / 1e6:.3f} MHz, gain margin {margin_text}")

    for name in margins:
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    print(f"pm_min_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except (LoopError, NgspiceError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
