#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  block benches, model fit and model simulation
# ----------------------------------------------------------------------------
# The block benches run on the whole macro as in use, with the sp bench's
# fixture, so every block is biased by its servo and loaded by the next
# stage. Zero-volt sources split the nets at the elements that the model
# names, and two AC runs, one from each port, give each element's voltage
# and current. The same run gives the transistors' S parameters and noise.

import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grulna import model, noise, sparams  # noqa: E402
from grulna.netedit import NetEditError, by_model, move_connections  # noqa: E402
from grulna.ngspice import (NgspiceError, bench_setting, low_power_setting, run_batch,  # noqa: E402
                            subcircuits, thermal_nodesets)

FIT_SWEEP   = "ac lin 33 1G 9G"
SP_SWEEP    = "sp lin 33 1G 9G"
NOISE_SWEEP = "lin 13 3G 6G"

# A series element or transistor whose fit misses its data by more than
# this RMS share fails the bench. Node shunts also carry coupling from
# other nodes, so their residuals are printed only.
FIT_LIMIT   = 0.05

# ---------------------------------------------------------------- probes
# name, cell, net, element test. Each probe's current is the one leaving
# the net into the elements that the test picks.
PROBES = [
    ("lb",   "grulna",      "RFIN",   by_model(["ind_q10"])),
    ("le",   "grulna",      "E1",     by_model(["ind_q10"])),
    ("l1",   "grulna",      "C1",     by_model(["ind_q10"])),
    ("l2",   "grulna",      "C2",     by_model(["ind_q10"])),
    ("rfout", "grulna",     "RFOUT",  by_model(["grulna_core"])),
    ("cin",  "grulna_core", "IN1",    by_model(["cap_rfcmim"], other="xs1_b1")),
    ("cex",  "grulna_core", "xs1_b1", by_model(["cap_rfcmim"], other="E1")),
    ("q1b",  "grulna_core", "xs1_b1", by_model(["npn13g2"], terminals=(1,))),
    ("q1c",  "grulna_core", "C1",     by_model(["npn13g2"], terminals=(0,))),
    ("q1e",  "grulna_core", "E1",     by_model(["npn13g2"], terminals=(2,))),
    ("rd1",  "grulna_core", "C1",     by_model(["rppd"], other="VCC1")),
    ("cc",   "grulna_core", "C1",     by_model(["cap_rfcmim"], other="xs2_b2")),
    ("q2b",  "grulna_core", "xs2_b2", by_model(["npn13g2"], terminals=(1,))),
    ("q2c",  "grulna_core", "C2",     by_model(["npn13g2"], terminals=(0,))),
    ("rf",   "grulna_core", "C2",     by_model(["rppd"], other="xs2_fb")),
    ("rd2",  "grulna_core", "C2",     by_model(["rppd"], other="VCC2")),
    ("cout", "grulna_core", "C2",     by_model(["cap_rfcmim"], other="RFOUT")),
]

# model node, node in the bench
NODES = {
    "rfin": "rfin", "in1": "xdut.in1", "b1": "xdut.xcore.xs1_b1", "e1": "xdut.e1",
    "vssrf": "vssrf", "c1": "xdut.c1", "vcc1": "xdut.vcc1", "b2": "xdut.xcore.xs2_b2",
    "c2": "xdut.c2", "vcc2": "xdut.vcc2", "rfout": "rfout", "vss": "xdut.plane",
}

PREFIX = {"grulna": "xdut.", "grulna_core": "xdut.xcore."}


def probe_vector(name, cell):
    return f"i(v.{PREFIX[cell]}vprobe_{name})"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def fixture():
    """The sp bench's sources, ports and pads, without its includes and analysis."""
    lines = []
    for line in (ROOT / "benches" / "sp.sp").read_text().splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            break
        if word.startswith((".include", "*")) or not word:
            continue
        if word == ".param" and words[1].lower() == "lp":
            line = f".param lp = {low_power_setting()}"
        lines.append(line)
    if not any(line.startswith(".param lp") for line in lines):
        raise BenchError("benches/sp.sp has no parameter lp")
    if not any(line.lower().startswith("vport2") for line in lines):
        raise BenchError("benches/sp.sp has no Vport2")
    return lines


def probed_netlists(cells, top):
    """Copies of the core and the top cell with a zero-volt source per probe."""
    texts = {"grulna_core": cells, "grulna": top}
    for name, cell, net, test in PROBES:
        node = f"{net}_probe_{name}"
        source = f"vprobe_{name} {net} {node} dc 0 ac 0"
        try:
            texts[cell] = move_connections(texts[cell], cell, net, test, node, [source])
        except NetEditError as error:
            raise BenchError(f"probe {name}: {error}") from error
    return texts["grulna_core"], texts["grulna"]


def block_deck(header, cells, top, thermal):
    # Every analysis solves the operating point again. The sp bench's 20 us
    # optran would cost 10 s each time, so Newton with the thermal nodesets
    # is used instead; its gain at 4.5 GHz is within 0.02 dB of the sp bench.
    vectors = [f"v({node})" for node in NODES.values()]
    vectors += [probe_vector(name, cell) for name, cell, _net, _test in PROBES]
    currents = [probe_vector(name, cell) for name, cell, _net, _test in PROBES
                if name.startswith("q")]
    lines = ["* block benches of the grulna model", f".include {header}",
             ".include blocks_cells.spice", ".include blocks_grulna.spice",
             f".include {ROOT / 'netlist' / 'pad.spice'}", *fixture(), *thermal,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option reltol=1e-4 method=gear", "op", "print " + " ".join(currents),
             SP_SWEEP, "let Rbase = 50", "wrs2p transistors.s2p",
             "alter vport2 acmag=0", FIT_SWEEP, "wrdata from_port1.txt " + " ".join(vectors),
             "alter vport1 acmag=0", "alter vport2 acmag=1", FIT_SWEEP,
             "wrdata from_port2.txt " + " ".join(vectors),
             "alter vport1 acmag=1", "alter vport2 acmag=0",
             f"noise v(rfout) vport1 {NOISE_SWEEP}", "setplot previous",
             "wrdata transistors_noise.txt inoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main

def measure(folder):
    header = pathlib.Path(bench_setting("SIGNOFF_HEADER")).resolve()
    cells = pathlib.Path(bench_setting("SIGNOFF_NETLIST")).read_text()
    core = subcircuits([cells]).get("grulna_core")
    if not core or any(words[-1].lower() == "grulna_stage1" for words in core["instances"]):
        raise BenchError("the block benches need the flat extracted grulna_core")
    top = (ROOT / "netlist" / "grulna.spice").read_text()
    cells, top = probed_netlists(cells, top)
    (folder / "blocks_cells.spice").write_text(cells)
    (folder / "blocks_grulna.spice").write_text(top)

    thermal = thermal_nodesets([cells])
    (folder / "blocks.sp").write_text(block_deck(header, cells, top, thermal))
    return run_batch(folder, "blocks.sp", "blocks.log")


def excitation(table):
    voltages = {node: table[f"v({name})"] for node, name in NODES.items()}
    currents = {name: table[probe_vector(name, cell)] for name, cell, _net, _test in PROBES}
    return voltages, currents


def compile_model(folder):
    libraries = []
    for source in sorted((ROOT / "model").glob("*.va")):
        target = folder / (source.stem + ".osdi")
        run = subprocess.run(["openvaf", str(source), "-o", str(target)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not target.is_file():
            raise BenchError(f"openvaf {source.name}: {(run.stdout + run.stderr).strip()[-300:]}")
        libraries.append(target)
    if len(libraries) != len(model.MODULES):
        raise BenchError(f"{len(libraries)} Verilog-A files in model/, "
                         f"expected {len(model.MODULES)}")
    return libraries


def model_deck(header, libraries, cards):
    lines = ["* grulna model in the sp bench's fixture", ".control",
             *[f"pre_osdi {library}" for library in libraries], ".endc",
             f".include {header}", *cards,
             model.macro((ROOT / "netlist" / "grulna.spice").read_text()),
             f".include {ROOT / 'netlist' / 'pad.spice'}", *fixture(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", SP_SWEEP, "let Rbase = 50", "wrs2p model.s2p",
             f"noise v(rfout) vport1 {NOISE_SWEEP}", "setplot previous",
             "wrdata model_noise.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def curves(folder, name):
    freq, s = sparams.read_network(folder / f"{name}.s2p")
    noise_freq, inoise = noise.read_spectrum(folder / f"{name}_noise.txt")
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    figure = 10 * np.log10(noise.noise_factor(inoise))
    return freq, gain, noise_freq, figure


def main():
    folder = pathlib.Path(bench_setting("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(bench_setting("SIGNOFF_HEADER")).resolve()
    temp = float(bench_setting("SIGNOFF_TEMP"))
    log = measure(folder)

    # block data and fit
    names = [probe_vector(name, cell).lower() for name, cell, _net, _test in PROBES
             if name.startswith("q")]
    printed = model.read_printed(log, names)
    dc = {name: printed[probe_vector(name, cell).lower()]
          for name, cell, _net, _test in PROBES if name.startswith("q")}
    tables = [model.read_table(folder / f"from_port{port}.txt") for port in (1, 2)]
    freq = tables[0]["frequency"]
    if not np.array_equal(freq, tables[1]["frequency"]):
        raise BenchError("the two block runs differ in frequency")
    parameters, residuals = model.fit_blocks(freq, [excitation(table) for table in tables],
                                             dc, temp)
    for element, values in parameters.items():
        text = "  ".join(f"{key} {value:.4g}" for key, value in values.items())
        print(f"fit {element:10s} residual {100 * residuals[element]:6.2f} %  {text}")
    poor = [element for element, residual in residuals.items()
            if residual > FIT_LIMIT and not element.startswith("node_")]
    if poor:
        raise BenchError("fit residual above {:.0f} % for {}".format(100 * FIT_LIMIT,
                                                                     ", ".join(poor)))

    # model run
    cards = model.model_cards(parameters)
    (folder / "model_cards.spice").write_text("\n".join(cards) + "\n")
    libraries = compile_model(folder)
    (folder / "model.sp").write_text(model_deck(header, libraries, cards))
    run_batch(folder, "model.sp", "model.log")

    # model against transistors
    freq, gain, noise_freq, figure = curves(folder, "model")
    freq_t, gain_t, noise_freq_t, figure_t = curves(folder, "transistors")
    if not (np.array_equal(freq, freq_t) and np.array_equal(noise_freq, noise_freq_t)):
        raise BenchError("model and transistor runs differ in frequency")
    with open(folder / "model_curves.csv", "w") as table:
        table.write("frequency_hz,gain_model_db,gain_transistors_db\n")
        for row in zip(freq, gain, gain_t):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "model_noise.csv", "w") as table:
        table.write("frequency_hz,nf_model_db,nf_transistors_db\n")
        for row in zip(noise_freq, figure, figure_t):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")

    print("frequency   gain model  transistors   NF model  transistors")
    for index, value in enumerate(freq):
        line = f"{value / 1e9:5.2f} GHz  {gain[index]:8.2f} dB {gain_t[index]:8.2f} dB"
        match = np.nonzero(np.isclose(noise_freq, value))[0]
        if match.size:
            k = match[0]
            line += f"  {figure[k]:8.2f} dB {figure_t[k]:8.2f} dB"
        print(line)

    model_figures = sparams.file_figures(folder / "model.s2p")
    transistor_figures = sparams.file_figures(folder / "transistors.s2p")
    model_gain = model_figures["gain_4p5_db"]
    transistor_gain = transistor_figures["gain_4p5_db"]
    print(f"model_gain_4p5_db = {model_gain:.3f}")
    print(f"transistor_gain_4p5_db = {transistor_gain:.3f}")
    print(f"gain_delta_db = {abs(model_gain - transistor_gain):.3f}")
    print(f"model_nf_max_db = {np.max(figure):.3f}")
    print(f"transistor_nf_max_db = {np.max(figure_t):.3f}")
    print(f"nf_delta_max_db = {model.largest_difference(figure, figure_t):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NgspiceError, model.FitError, sparams.FigureError, OSError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
