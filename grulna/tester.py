# ----------------------------------------------------------------------------
# tester.py  tester interface for the trim procedure
# ----------------------------------------------------------------------------

import abc

CODE_MIN = 0
CODE_MAX = 15


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} outside {CODE_MIN}..{CODE_MAX}")
    return code


class Tester(abc.ABC):
    """What the trim procedure needs from a tester or a simulator."""

    @abc.abstractmethod
    def read_itest(self):
        """Return the current into the ITEST pin in amperes."""

    @abc.abstractmethod
    def write_trim(self, code):
        """Apply TRIM[3:0] = code."""
