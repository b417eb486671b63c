# ----------------------------------------------------------------------------
# channel.py  gain, phase and noise figure of one channel
# ----------------------------------------------------------------------------

import cmath
import math
import pathlib
import re

import numpy as np

from grulna import noise, sparams
from grulna.macro import GRULNA
from grulna.ngspice import ROOT, START_OPTIONS, NgspiceError, npn_devices, trim_levels

# host settings of the sp and noise testbenches
RVDD_PIN = 0.5
LVDD_PIN = "1n"
CPAD_IN  = "80f"
LJOIN    = "2n"

GAIN_FREQ    = sparams.GAIN_FREQ
NOISE_POINTS = 61


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def nominal_header(text):
    """A sample's header with the kit's mismatch sections replaced by the plain ones."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------------------
# testbenches of a macro with one 50 ohm output
# ----------------------------------------------------------------------------

class Channel:
    """The sp and noise testbenches of a macro with a single-ended output.

    A macro with a differential output gets its own class with three sp
    ports, a differential noise output and its balance figures.
    """

    def __init__(self, macro=GRULNA):
        self.macro = macro
        self.output = macro.outputs[0]

    # The macro is the deck's first subcircuit, so that it draws its mismatch
    # first and in the same order as in the trim session.
    def host(self, code, vdd):
        levels = trim_levels(code, vdd)
        return [
            "Vdd     vsupply  0     {vdd}",
            f"Rvdd    vsupply  vpin  {RVDD_PIN}",
            f"Lvdd    vpin     vdd   {LVDD_PIN}",
            *[f"Vtrim{bit}  trim{bit}  0  {levels[f'vtrim{bit}']!r}" for bit in (3, 2, 1, 0)],
            "Ven     en       0     {vdd}",
            "Vlp     lp       0     0",
            "Lvss    vss      0     50p",
            "Lvssrf  vssrf    0     50p",
            "Lvssout vssout   hout  50p",
            f"Ljoin   hout     0     {LJOIN}",
            self.macro.instance({"itest": "vdd"}),
            f"Xpadin  rfin     0     grulna_pad  cpad={CPAD_IN}",
            f"Xpadout {self.output:<8} hout  grulna_pad",
        ]

    def sp_terminations(self):
        return ["Vport1  rfin     0     dc 0 ac 1 portnum 1 z0 50",
                f"Vport2  {self.output:<8} hout  dc 0 ac 1 portnum 2 z0 50"]

    # Both terminations are noiseless, and the source's 4kT0R is added to the
    # input-referred density by grulna.noise, as in the noise testbench.
    def noise_terminations(self):
        return ["Vsrc    src      0     dc 0 ac 1",
                "Rsrc    src      rfin  50  noisy=0",
                f"Rload   {self.output:<8} hout  50  noisy=0"]

    def sp_command(self):
        return f"sp lin 1 {GAIN_FREQ:g} {GAIN_FREQ:g}"

    def noise_command(self):
        return (f"noise v({self.output},hout) vsrc lin {NOISE_POINTS} "
                f"{sparams.BAND_LOW:g} {sparams.BAND_HIGH:g}")

    def sp_figures(self, session):
        s21 = session.complex_vector("s_2_1")[-1]
        return {"gain_db": 20 * math.log10(abs(s21)),
                "phase_deg": math.degrees(cmath.phase(s21))}


CHANNELS = {"grulna": Channel(GRULNA)}


# ----------------------------------------------------------------------------
# measurement in a tester's session
# ----------------------------------------------------------------------------

def hbt_areas(session, paths):
    """The emitter area that the mismatch model drew for every npn13G2."""
    return [session.value(f"@q.{path}.qnpn13g2[area]") for path in paths]


class Measurement:
    """Loads the RF testbenches into the session of a trimmed MacroTester.

    Each load draws the sample again from the header's seed. Every HBT's drawn
    area is compared with the trim session's, and a deck that drew another
    sample is refused.
    """

    def __init__(self, tester, channel, root=ROOT):
        self.tester = tester
        self.channel = channel
        self.session = tester.session
        texts = [path.read_text() for path in tester.includes[1:]]
        self.hbts = [path for path, _nets in npn_devices(texts)]
        self.areas = hbt_areas(self.session, self.hbts)
        self.includes = [*tester.includes, pathlib.Path(root) / "netlist/pad.spice"]

    def load(self, header, terminations, code):
        deck = [f"* {self.channel.macro.name} channel"]
        deck += [f".include {path}" for path in [header, *self.includes[1:]]]
        deck += self.channel.host(code, self.tester.vdd)
        deck += terminations
        deck += [*self.tester.thermal, START_OPTIONS, ".end"]
        self.session.load(deck)
        return deck

    def moved_hbts(self):
        """The HBTs whose drawn area differs from the trim session's."""
        areas = hbt_areas(self.session, self.hbts)
        return [path for path, drawn, trimmed in zip(self.hbts, areas, self.areas)
                if drawn != trimmed]

    def check_sample(self, header):
        if header != self.includes[0]:
            return
        moved = self.moved_hbts()
        if moved:
            raise NgspiceError(f"the RF deck drew another sample: {len(moved)} HBT areas differ, "
                               f"first {moved[0]}")

    def _analysis(self, command, prefix):
        before = set(self.session.plots())
        self.session.command(command)
        made = [plot for plot in self.session.plots() if plot not in before]
        if not any(plot.startswith(prefix) for plot in made):
            raise NgspiceError(f"{command}: no new {prefix} plot")
        return made

    def figures(self, code, header=None):
        """Gain and S21 phase at 4.5 GHz and the worst noise figure over the band."""
        header = pathlib.Path(header) if header else self.includes[0]

        self.load(header, self.channel.sp_terminations(), code)
        self.check_sample(header)
        self._analysis(self.channel.sp_command(), "sp")
        values = self.channel.sp_figures(self.session)

        self.load(header, self.channel.noise_terminations(), code)
        self.check_sample(header)
        made = self._analysis(self.channel.noise_command(), "noise")
        spectrum = next(plot for plot in made
                        if "inoise_spectrum" in self.session.vector_names(plot))
        freq = np.array(self.session.vector(f"{spectrum}.frequency"))
        density = np.array(self.session.vector(f"{spectrum}.inoise_spectrum"))
        values["nf_max_db"] = noise.figures(freq, density)["nf_max_db"]
        return values
