# ----------------------------------------------------------------------------
# trim.py  bias trim procedure at 27 C
# ----------------------------------------------------------------------------

import dataclasses
import math
import numbers

from grulna.tester import CODE_MAX, CODE_MIN

# ----------------------------------------------------------------------------
# DAC law  IM = (BASE + LSB * code) * IPTAT
# ----------------------------------------------------------------------------

INOM       = 50e-6
BASE       = 0.79
LSB        = 0.03
START_CODE = 7
TOLERANCE  = 0.02

RATIO_MIN = 1 / (BASE + LSB * CODE_MAX)
RATIO_MAX = 1 / (BASE + LSB * CODE_MIN)


class TrimError(Exception):
    pass


class ReadingError(TrimError):
    pass


class RangeError(TrimError):
    pass


class OrderError(TrimError):
    pass


class ToleranceError(TrimError):
    pass


@dataclasses.dataclass
class TrimResult:
    code: int
    current: float
    readings: list

    @property
    def error(self):
        return self.current / INOM - 1


# ----------------------------------------------------------------------------
# procedure
# ----------------------------------------------------------------------------

def check_reading(value, code):
    if value is None:
        raise ReadingError(f"no ITEST reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReadingError(f"ITEST reading at code {code} is not a number: {value!r}")
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise ReadingError(f"ITEST reading at code {code} is {value}")
    if value <= 0:
        raise ReadingError(f"ITEST reading at code {code} is not positive: {value:.4g} A")
    return value


def estimate_code(reading, nominal=INOM):
    code = math.floor((nominal / reading - BASE) / LSB + 0.5)
    return min(max(code, CODE_MIN), CODE_MAX)


def trim(tester, nominal=INOM):
    readings = {}
    taken = []

    def read(code):
        if code not in readings:
            tester.write_trim(code)
            readings[code] = check_reading(tester.read_itest(), code)
            taken.append((code, readings[code]))
        return readings[code]

    # code 7 and the correctable window
    start = read(START_CODE)
    ratio = start / nominal
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        raise RangeError(
            f"code-{START_CODE} reading {start:.4g} A is {ratio:.3f} of nominal, "
            f"outside the correctable {RATIO_MIN:.3f} to {RATIO_MAX:.3f}")

    # computed code and its neighbours
    centre = estimate_code(start, nominal)
    candidates = [code for code in (centre - 1, centre, centre + 1)
                  if CODE_MIN <= code <= CODE_MAX]
    for code in candidates:
        read(code)

    # readings must rise with the code
    ordered = sorted(readings)
    for lower, upper in zip(ordered, ordered[1:]):
        if readings[upper] <= readings[lower]:
            raise OrderError(
                f"ITEST does not rise from code {lower} ({readings[lower]:.4g} A) "
                f"to code {upper} ({readings[upper]:.4g} A)")

    # closest to nominal
    best = min(candidates, key=lambda code: abs(readings[code] - nominal))
    error = readings[best] / nominal - 1
    if abs(error) > TOLERANCE:
        raise ToleranceError(
            f"best code {best} reads {readings[best]:.4g} A, {100 * error:+.2f} % from nominal")

    tester.write_trim(best)
    return TrimResult(code=best, current=readings[best], readings=taken)
