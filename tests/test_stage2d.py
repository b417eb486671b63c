# ----------------------------------------------------------------------------
# test_stage2d.py  ports of the drawn active balun against its instance
# ----------------------------------------------------------------------------

import pathlib
import re

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "grulna_stage2d.spice"
CORE    = ROOT / "netlist" / "grulna_diff_core.spice"


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]+)", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


def instance_nets(text, name):
    match = re.search(rf"^X\w+\s+(.+?)\s+{name}\s*$", text, re.MULTILINE)
    assert match, f"no instance of {name}"
    return match.group(1).split()


# xschem orders the ports as the pin instances lie in the schematic, and the
# core wires the cell by position. Every net but the input and the RF ground
# keeps the port's name.
def test_core_wires_each_port_to_its_net():
    assert NETLIST.is_file(), "build/netlist/ lacks grulna_stage2d.spice (make netlists)"
    ports = subckt_ports(NETLIST.read_text(), "grulna_stage2d")
    nets = instance_nets(CORE.read_text(), "grulna_stage2d")
    expected = {port: port for port in ports} | {"IN": "C1", "GRF": "VSS"}
    assert dict(zip(ports, nets)) == expected
    assert len(ports) == len(nets) == 10
