#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  phase margin of the servo and PTAT loops
# ----------------------------------------------------------------------------
# The PTAT loop closes inside grulna_bias, so its probe goes into a copy of the
# cell netlist that signoff passes, never into the cell itself.

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grulna.loop import (LoopError, drive_node, insert_probe, phase_margin,  # noqa: E402
                         probe_names, read_wrdata, return_ratio)

# name, cell, net, driver instances, hierarchy prefix of the cell
LOOPS = [
    ("servo1", "grulna",      "VB1", ["XBIAS"],        "xdut."),
    ("servo2", "grulna",      "VB2", ["XBIAS"],        "xdut."),
    ("ptat",   "grulna_bias", "VBP", ["XMN2", "XMP2"], "xdut.xbias."),
]

SWEEP = "ac dec 20 10 1e9"

FIXTURE = """\
Vdd    vdd  0  {vdd}
Vtrim3 t3   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 t2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 t1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 t0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Rin    rfin   0  50
Rout   rfout  0  50
Xdut   rfin rfout vdd 0 0 t3 t2 t1 t0 vdd  grulna
"""


def control_lines():
    lines = [".control", "set num_threads=1", "option reltol=1e-4", "op"]
    for name, _cell, net, _drivers, prefix in LOOPS:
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


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "netlist" / "grulna.spice").read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # probes in copies
    for name, cell, net, drivers, _prefix in LOOPS:
        if cell == "grulna":
            top = insert_probe(top, cell, net, drivers, name)
        else:
            cells = insert_probe(cells, cell, net, drivers, name)
    (work / "loop_cells.spice").write_text(cells)
    (work / "loop_grulna.spice").write_text(top)

    deck = ["* loop gain of the bias loops", f".include {header}", ".include loop_cells.spice",
            ".include loop_grulna.spice", FIXTURE]
    (work / "loop.sp").write_text("\n".join(deck + control_lines()) + "\n")

    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=work, capture_output=True, text=True)
    (work / "loop.log").write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if run.returncode != 0 or failed:
        print(f"ngspice failed: {failed[0] if failed else 'exit ' + str(run.returncode)}")
        return 1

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
    except (LoopError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
