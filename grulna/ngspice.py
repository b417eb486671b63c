# ----------------------------------------------------------------------------
# ngspice.py  libngspice session and simulated tester
# ----------------------------------------------------------------------------

import concurrent.futures
import ctypes
import multiprocessing
import os
import pathlib
import re
import subprocess

from grulna.macro import GRULNA
from grulna.tester import Tester, check_code

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
ROOT    = pathlib.Path(__file__).resolve().parent.parent

OSDI_FILES = ("psp103.osdi", "r3_cmc.osdi", "psp103_nqs.osdi", "mosvar.osdi")

# Return codes of ngSpice_Command are always 0, so failures are found in
# the text that ngspice writes to stderr. A singular matrix met during gmin
# stepping is only a warning when the stepping completes; a failed analysis
# still prints an error, and op() checks for its new plot.
ERROR_PATTERN = re.compile(
    r"error|no such|not available|abort|singular|too small|no convergence|"
    r"iteration limit|cannot|can't|not found|fatal", re.IGNORECASE)
RECOVERED = re.compile(r"^Warning: singular matrix:", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ctypes binding
# ----------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",     ctypes.c_char_p),
        ("type",     ctypes.c_int),
        ("flags",    ctypes.c_short),
        ("real",     ctypes.POINTER(ctypes.c_double)),
        ("complex",  ctypes.c_void_p),
        ("length",   ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                             ctypes.c_int, ctypes.c_void_p)

_session_open = False


class Session:
    """One libngspice session. The library is process-wide, so one per process."""

    def __init__(self, library=LIBRARY, log=None):
        global _session_open
        if _session_open:
            raise NgspiceError("libngspice allows one session per process")
        _session_open = True

        self.lines = []
        self.exited = None
        self.log = open(log, "w") if log else None

        self.library = ctypes.CDLL(str(library))
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, EXIT, ctypes.c_void_p,
                                              ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)

        # Callbacks are kept on the instance so that ctypes does not free them.
        self.callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat),
                          EXIT(self._exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.command("set num_threads=1")

    # ------------------------------------------------------------------------
    # callbacks
    # ------------------------------------------------------------------------

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    # ------------------------------------------------------------------------
    # commands
    # ------------------------------------------------------------------------

    def _check(self, start, what):
        if self.exited is not None:
            raise NgspiceError(f"ngspice exited with status {self.exited} during {what}")
        errors = [line[7:] for line in self.lines[start:]
                  if line.startswith("stderr") and ERROR_PATTERN.search(line)
                  and not RECOVERED.search(line[7:])]
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(errors[:5]))

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        self._check(start, text)
        return [line.split(" ", 1)[-1] for line in self.lines[start:]]

    def run_init(self, path):
        for line in pathlib.Path(path).read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def load(self, deck):
        if isinstance(deck, (str, os.PathLike)):
            deck = pathlib.Path(deck).read_text().splitlines()
        deck = list(deck)
        if not deck or deck[-1].strip().lower() != ".end":
            deck.append(".end")
        array = (ctypes.c_char_p * (len(deck) + 1))(*[line.encode() for line in deck], None)
        start = len(self.lines)
        self.library.ngSpice_Circ(array)
        self._check(start, "loading the deck")

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def op(self):
        before = self.plot()
        start = len(self.lines)
        self.command("op")
        # ngspice takes the end of a short transient as the operating point
        # when every stepping fails; such a point is refused.
        if any("Transient op started" in line for line in self.lines[start:]):
            raise NgspiceError("op failed every stepping and fell back to a transient")
        after = self.plot()
        if after == before or not after.startswith("op"):
            raise NgspiceError(f"op made no new plot (still {after})")
        return after

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name}")
        info = info.contents
        if not info.real or info.length < 1:
            raise NgspiceError(f"vector {name} has no real data")
        return [info.real[index] for index in range(info.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def complex_vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name}")
        info = info.contents
        if not info.complex or info.length < 1:
            raise NgspiceError(f"vector {name} has no complex data")
        pairs = ctypes.cast(info.complex, ctypes.POINTER(ctypes.c_double * 2))
        return [complex(*pairs[index]) for index in range(info.length)]

    def plots(self):
        names = self.library.ngSpice_AllPlots()
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def vector_names(self, plot=None):
        plot = plot or self.plot()
        names = self.library.ngSpice_AllVecs(plot.encode())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def alter(self, device, value):
        self.command(f"alter {device} = {value!r}")


# ----------------------------------------------------------------------------
# headers for runs outside signoff
# ----------------------------------------------------------------------------

def kit_models():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def write_tt_header(path, seed=1, temp=27, vdd=1.2, mismatch=True):
    models = kit_models() / "models"
    suffix = "_mismatch" if mismatch else ""
    sections = [("cornerMOSlv.lib", "mos_tt" + suffix),
                ("cornerMOShv.lib", "mos_tt"),
                ("cornerRES.lib",   "res_typ" + suffix),
                ("cornerCAP.lib",   "cap_typ" + suffix),
                ("cornerHBT.lib",   "hbt_typ" + suffix),
                ("cornerDIO.lib",   "dio_tt")]
    lines = [f"* tt header, seed {seed}"]
    lines += [f".lib {models / library} {section}" for library, section in sections]
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def load_init(session):
    # libngspice reads .spiceinit from the working folder only, never from
    # SPICE_USERINIT_DIR, so that file is replayed here.
    folder = os.environ.get("SPICE_USERINIT_DIR")
    init = pathlib.Path(folder) / ".spiceinit" if folder else None
    local = pathlib.Path.cwd() / ".spiceinit"
    if init and init.is_file():
        if not (local.is_file() and local.samefile(init)):
            session.run_init(init)
        return
    if local.is_file():
        return
    for name in OSDI_FILES:
        session.command(f"osdi '{kit_models() / 'osdi' / name}'")


# ----------------------------------------------------------------------------
# simulated tester on the macro
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def subcircuits(texts):
    """Ports and instance lines of every .subckt in the given netlist texts."""
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells[words[1].lower()] = {"ports": ports, "instances": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current["instances"].append([word for word in words if "=" not in word])
    return cells


def npn_devices(texts, top="grulna_core", prefix="xdut.xcore."):
    """Instance path and nets (as seen from the top cell) of every npn13G2."""
    cells = subcircuits(texts)
    found = []

    def walk(cell, nets, path):
        for words in cells[cell]["instances"]:
            name, nodes, model = words[0].lower(), words[1:-1], words[-1].lower()
            mapped = [nets.get(node.lower(), "") for node in nodes]
            if model == "npn13g2":
                found.append((path + name, mapped))
            elif model in cells:
                ports = [port.lower() for port in cells[model]["ports"]]
                walk(model, dict(zip(ports, mapped)), path + name + ".")

    if top not in cells:
        raise NgspiceError(f"no .subckt {top} in the netlists")
    ports = [port.lower() for port in cells[top]["ports"]]
    walk(top, {port: port for port in ports}, prefix)
    return found


def q1_transistors(texts, collector="C1", emitter="E1", top="grulna_core"):
    """Instance paths of the npn13G2 devices from collector to emitter.

    The devices are found by their nets, so that the schematic hierarchy and
    the flat extracted core, whose devices are renumbered, both serve.
    """
    found = [path for path, nets in npn_devices(texts, top)
             if len(nets) >= 3 and nets[0] == collector.lower() and nets[2] == emitter.lower()]
    if not found:
        raise NgspiceError(f"no npn13G2 from {collector} to {emitter} in {top}")
    return found


def thermal_nodesets(texts, top="grulna_core", prefix="xdut.xcore."):
    """Nodesets that hold every HBT's thermal node at zero rise.

    Every op starts from zero, and the first Newton step can drive an HBT's
    thermal node to NaN, after which every homotopy fails.
    """
    return [f".nodeset v({path}.t)=0" for path, _nets in npn_devices(texts, top, prefix)]


def defines(text, name):
    pattern = rf"^\s*(\.subckt\s+{name}\s|\.include\s+\S*\b{name}\.spice)"
    return re.search(pattern, text, re.IGNORECASE | re.MULTILINE) is not None


def trim_levels(code, vdd):
    return {f"vtrim{bit}": vdd if (code >> bit) & 1 else 0.0 for bit in range(4)}


# Every op starts from zero node voltages. Its direct Newton iteration failed
# on every op of the samples tried and took about twice as long as the gmin
# stepping that followed, so the session goes straight to gmin stepping. The
# deck reloaded after a supply ramp keeps the default.
START_OPTIONS = ".option noopiter"

# When gmin and source stepping both fail, ngspice 45 takes a 10 us transient
# as the operating point, and on one sample at ff_cold that transient did not
# end. The session cuts it to 1 ps after each load, so that it returns at
# once; Session.op refuses such a point and solve() takes the op again (finer
# gmin steps, then a supply ramp). The command's first three fields also set
# noopiter, gmin stepping (dynamic, then true) and source stepping
# (Gillespie's), which must match the deck's options.
def optran_cut(noopiter):
    return f"optran {1 if noopiter else 0} 1 1 2e-14 1e-12 0"

FINE_GMIN = "option gminfactor=3"


# A failed op is taken again from the state that a supply ramp settles to,
# as the part powers up. The options are those of the start-up testbench.
RAMP_SUPPLY  = "pwl(0 0 10u {vdd})"
RAMP_OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
RAMP_TRAN    = "tran 10n 110u 0 100n"


def node_voltages(session):
    """Every node voltage at the last point of the current plot."""
    plot = session.plot()
    names = [name for name in session.vector_names(plot)
             if name != "time" and "#" not in name and not name.startswith("@")]
    return {name: session.value(f"{plot}.{name}") for name in names}


class MacroTester(Tester):
    """The grulna macro in one ngspice session, seen through the tester interface."""

    def __init__(self, header, netlist, vdd, itest_voltage=0.6, code=7, root=ROOT, log=None,
                 macro=GRULNA):
        if isinstance(netlist, (str, os.PathLike)):
            netlist = [netlist]
        netlist = [pathlib.Path(path) for path in netlist]
        root = pathlib.Path(root)

        self.macro = macro
        self.vdd = float(vdd)
        self.code = check_code(code)
        self.itest_voltage = float(itest_voltage)
        self.restart = None
        self.fine_gmin = None
        self.low_power = False
        self.readings = {}
        self.seeded = False

        # A second definition of a subcircuit is ignored with a warning and
        # then breaks its parameters, so the project's files are added only
        # when signoff has not brought them already.
        header = pathlib.Path(header)
        includes = [header, *netlist]
        given = "\n".join(path.read_text() for path in includes)
        for name in macro.files:
            if not defines(given, name):
                includes.append(root / f"netlist/{name}.spice")
        texts = [path.read_text() for path in includes[1:]]
        self.includes = includes
        self.transistors = q1_transistors(texts, top=macro.core)
        self.thermal = thermal_nodesets(texts, top=macro.core)

        self.deck = self._deck("{vdd}", [*self.thermal, START_OPTIONS])

        self.session = Session(log=log)
        load_init(self.session)
        self.session.load(self.deck)
        self.session.command(optran_cut(noopiter=True))
        self.session.command("set num_threads=1")

    def _deck(self, supply, settings):
        levels = trim_levels(self.code, self.vdd)
        deck = ["* grulna trim session"]
        deck += [f".include {path}" for path in self.includes]
        deck += [
            f"Vdd     vdd    0  {supply}",
            "Lvss    vss    0  50p",
            "Lvssrf  vssrf  0  50p",
            "Lvssout vssout 0  50p",
            "Rrfin   rfin   0  50",
            *[f"R{pin:<6} {pin:<6} 0  50" for pin in self.macro.outputs],
            *[f"Vtrim{bit}  trim{bit}  0  {levels[f'vtrim{bit}']!r}" for bit in (3, 2, 1, 0)],
            f"Vitest  itest  0  {self.itest_voltage!r}",
            f"Ven     en     0  {supply}",
            f"Vlp     lp     0  {self.vdd if self.low_power else 0.0!r}",
            self.macro.instance(),
            *settings,
            ".end",
        ]
        return deck

    # The sample is drawn again from the header's seed at each load, so the
    # ramp and the reloaded deck hold the same mismatch as the first.
    def start_from_ramp(self):
        self.session.load(self._deck(RAMP_SUPPLY, [RAMP_OPTIONS]))
        self.session.command(optran_cut(noopiter=False))
        self.session.command(RAMP_TRAN)
        settled = node_voltages(self.session)
        if abs(settled.get("vdd", 0.0) - self.vdd) > 1e-3:
            raise NgspiceError(f"supply ramp ended at {settled.get('vdd')} V, not {self.vdd:.4g} V")

        nodesets = [f".nodeset v({name})={value!r}" for name, value in settled.items()]
        self.deck = self._deck("{vdd}", nodesets)
        self.session.load(self.deck)
        self.session.command(optran_cut(noopiter=False))

    # After the first op every later op starts from its solution: the deck is
    # loaded again with that solution as nodesets and the direct iteration
    # on. From zero, gmin and source stepping both failed on the second op of
    # one sample at ff_cold, and ngspice's transient fallback then did not end.
    def seed(self):
        settled = node_voltages(self.session)
        nodesets = [f".nodeset v({name})={value!r}" for name, value in settled.items()]
        self.deck = self._deck("{vdd}", nodesets)
        self.session.load(self.deck)
        self.session.command(optran_cut(noopiter=False))
        if self.fine_gmin is not None:
            self.session.command(FINE_GMIN)
        self.seeded = True

    # A failed op is taken again with finer gmin steps (a factor of 3 in
    # place of 10), which the session keeps for the sample's later ops, then
    # from a supply ramp, and after the ramp with either factor. On one sample
    # at ff_cold the LP op failed every stepping at a factor of 10, also after
    # the ramp, and converged at 3; on two others the op after the ramp
    # converged at 10 only.
    def solve(self):
        try:
            self._op()
        except NgspiceError as error:
            if self.fine_gmin is None:
                self.fine_gmin = (self.code, self.low_power, str(error))
                try:
                    self.session.command(FINE_GMIN)
                    self._op()
                    return self._check_supply()
                except NgspiceError as again:
                    error = NgspiceError(f"{error} | with finer gmin steps: {again}")
            if self.restart is not None:
                raise error from None
            self.restart = (self.code, str(error))
            self.start_from_ramp()
            try:
                self.session.op()
            except NgspiceError as again:
                try:
                    self.session.command(FINE_GMIN)
                    self.session.op()
                except NgspiceError as third:
                    raise NgspiceError(f"{error} | after a restart from a supply ramp: {again}"
                                       f" | and with finer gmin steps: {third}") from None
        self._check_supply()

    def _op(self):
        self.session.op()
        if not self.seeded:
            self.seed()
            self.session.op()

    def _check_supply(self):
        supply = self.session.value("v(vdd)")
        if abs(supply - self.vdd) > 1e-3:
            raise NgspiceError(f"header vdd {supply:.4g} V differs from {self.vdd:.4g} V")

    # Only the TRIM sources are altered, so the mismatch drawn when the deck
    # was read stays fixed. A reset here would draw a new sample.
    def write_trim(self, code):
        self.code = check_code(code)
        for source, level in trim_levels(self.code, self.vdd).items():
            self.session.alter(source, level)

    # The trim is taken in full mode; LP only changes the reference legs, so
    # the code and the sample's mismatch carry over.
    def set_low_power(self, on):
        self.low_power = bool(on)
        self.session.alter("vlp", self.vdd if self.low_power else 0.0)

    def set_itest_voltage(self, voltage):
        self.itest_voltage = float(voltage)
        self.session.alter("vitest", self.itest_voltage)

    # An op from zero gives the same solution whenever it is taken, so each
    # setting is solved once and its ITEST and Q1 currents are kept. The
    # current after trim and the search's own readings then share their ops.
    def reading(self):
        setting = (self.code, self.low_power, self.itest_voltage)
        if setting not in self.readings:
            self.solve()
            itest = -self.session.value("vitest#branch")
            q1 = sum(self.session.value(f"@q.{path}.qnpn13g2[ic]") for path in self.transistors)
            self.readings[setting] = (itest, q1)
        return self.readings[setting]

    def read_itest(self):
        return self.reading()[0]

    def q1_current(self):
        return self.reading()[1]


# ----------------------------------------------------------------------------
# batch runs of command benches
# ----------------------------------------------------------------------------

def bench_setting(name):
    """A value that signoff passes to a command bench, such as $SIGNOFF_DIR."""
    value = os.environ.get(name)
    if not value:
        raise NgspiceError(f"${name} is not set")
    return value


def low_power_setting():
    """The LP pin's level from a mode row's parameter lp, 0 (full mode) without one."""
    value = os.environ.get("SIGNOFF_LP", "0")
    try:
        level = float(value)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise NgspiceError(f"lp must be 0 or 1, not {value!r}")
    return int(level)


def run_batch(folder, deck, log):
    """ngspice -b on `deck` in `folder`, its output kept in `log`.

    Returns the output lines, or raises on an error line or an abort.
    """
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (pathlib.Path(folder) / log).write_text(text)
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line
              or "doanalyses" in line.lower()]
    if run.returncode != 0 or failed:
        raise NgspiceError(f"ngspice {deck}: "
                           f"{failed[0] if failed else 'exit ' + str(run.returncode)}")
    return text.splitlines()


# ----------------------------------------------------------------------------
# one session per process
# ----------------------------------------------------------------------------

def in_subprocess(function, *args, **kwargs):
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(function, *args, **kwargs).result()


def untrimmed_reading(header, netlist, vdd, code=7, root=ROOT):
    tester = MacroTester(header, netlist, vdd, code=code, root=root)
    return tester.read_itest()


def code_round_trip(header, netlist, vdd, codes=(7, 15, 0, 7), root=ROOT):
    tester = MacroTester(header, netlist, vdd, root=root)
    readings = []
    for code in codes:
        tester.write_trim(code)
        readings.append(tester.read_itest())
    return readings


def itest_tracking(header, netlist, vdd, voltages, root=ROOT):
    tester = MacroTester(header, netlist, vdd, root=root)
    pairs = []
    for voltage in voltages:
        tester.set_itest_voltage(voltage)
        itest = tester.read_itest()
        pairs.append((voltage, itest, tester.q1_current()))
    return pairs


def ramp_restart_readings(header, netlist, vdd, code=7, root=ROOT):
    tester = MacroTester(header, netlist, vdd, code=code, root=root)
    first = tester.read_itest()
    tester.start_from_ramp()
    return first, tester.read_itest()


def op_values(deck, vectors):
    session = Session()
    session.load(deck)
    session.op()
    return {name: session.value(name) for name in vectors}
