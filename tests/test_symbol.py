# ----------------------------------------------------------------------------
# test_symbol.py  xschem symbol of the macro against its netlist
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "grulna.sym"
HOST   = ROOT / "tests" / "cases" / "grulna_host.sch"


def macro_ports():
    text = (ROOT / "netlist" / "grulna.spice").read_text()
    match = re.search(r"^\.subckt\s+grulna\s+([^\n]+)", text, re.MULTILINE | re.IGNORECASE)
    assert match, "netlist/grulna.spice has no .subckt grulna"
    return match.group(1).split()


def symbol_pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", text, re.MULTILINE)


def test_symbol_has_every_pin_in_netlist_order():
    assert symbol_pins(SYMBOL.read_text()) == macro_ports()


def test_pin_order_check_sees_a_swap():
    text = SYMBOL.read_text().replace("{name=EN ", "{name=TMP ").replace("{name=LP ", "{name=EN ")
    assert symbol_pins(text.replace("{name=TMP ", "{name=LP ")) != macro_ports()


# The host schematic places the symbol with a label host_<pin> on every pin,
# so xschem's instance line must name the labels in the macro's port order.
def test_host_schematic_netlists_in_port_order(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    run = subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                          "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), str(HOST)],
                         cwd=ROOT, env={**os.environ, "HOME": str(home)},
                         capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "grulna_host.spice"
    assert netlist.is_file(), run.stdout + run.stderr
    text = netlist.read_text().replace("\n+", " ")
    assert "MISSING" not in text
    line = next(line for line in text.splitlines() if line.lower().startswith("xlna "))
    words = line.split()
    assert words[-1] == "grulna"
    assert words[1:-1] == [f"host_{port.lower()}" for port in macro_ports()]
