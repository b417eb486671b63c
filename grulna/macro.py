# ----------------------------------------------------------------------------
# macro.py  pins and project files of the macros under test
# ----------------------------------------------------------------------------

import dataclasses

CONTROL_PINS = ("vdd", "vss", "vssrf", "vssout", "en", "lp",
                "trim3", "trim2", "trim1", "trim0", "itest")


@dataclasses.dataclass(frozen=True)
class Macro:
    """A macro's subcircuit, its RF output pins and the netlists that define it."""

    name: str
    outputs: tuple
    files: tuple

    @property
    def core(self):
        return f"{self.name}_core"

    @property
    def pins(self):
        return ("rfin", *self.outputs, *CONTROL_PINS)

    def instance(self, nets=None):
        """The DUT line, with each pin on the net of the same name unless nets maps it."""
        nets = nets or {}
        return "Xdut " + " ".join(nets.get(pin, pin) for pin in self.pins) + f" {self.name}"


GRULNA      = Macro("grulna", outputs=("rfout",), files=("ind_q10", "grulna", "grulna_core"))
GRULNA_DIFF = Macro("grulna_diff", outputs=("outp", "outn"),
                    files=("ind_q10", "grulna_diff", "grulna_diff_core"))
MACROS      = {macro.name: macro for macro in (GRULNA, GRULNA_DIFF)}
