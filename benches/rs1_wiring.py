#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rs1_wiring.py  Q1 current shift from wiring in series with Rs1
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from grulna import ngspice  # noqa: E402

WIRING_OHM = 0.3


def with_wiring(text):
    """The bias cell with WIRING_OHM between the Rs1 bank and VCC1.

    The follower gate still senses VCC1 at the stage, so the drop across
    the wiring is seen by the servo as part of Rs1.
    """
    cell = re.search(r"^\.subckt grulna_bias\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if cell is None:
        raise RuntimeError("no .subckt grulna_bias in the netlist")
    body, count = re.subn(r"^(XRS1_\d+\s+VDD\s+)VCC1(\s)", r"\1VCC1W\2", cell.group(0),
                          flags=re.MULTILINE)
    if count == 0:
        raise RuntimeError("no Rs1 unit from VDD to VCC1 in the bias cell")
    body = body[:-len(".ends")] + f"RW1 VCC1W VCC1 {WIRING_OHM}\n.ends"
    return text[:cell.start()] + body + text[cell.end():]


def q1_current(header, netlist, vdd, code):
    tester = ngspice.MacroTester(header, netlist, vdd, code=code)
    return tester.q1_current()


def main():
    header  = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder  = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd     = float(os.environ["SIGNOFF_VDD"])
    code    = int(float(os.environ["SIGNOFF_TRIM_CODE"]))

    wired = folder / "cells_wired.spice"
    wired.write_text(with_wiring(netlist.read_text()))

    plain = ngspice.in_subprocess(q1_current, header, netlist, vdd, code)
    shifted = ngspice.in_subprocess(q1_current, header, wired, vdd, code)
    print(f"ic1_ma = {1000 * plain:.5f}")
    print(f"ic1_wired_ma = {1000 * shifted:.5f}")
    print(f"ic1_shift_pct = {100 * (shifted / plain - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"rs1_wiring: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
