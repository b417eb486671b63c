# ----------------------------------------------------------------------------
# test_trim.py  trim procedure against a model tester
# ----------------------------------------------------------------------------

import math

import pytest

from grulna import trim
from grulna.tester import Tester

INOM = 50e-6


class LawTester(Tester):
    """IM = (0.79 + lsb * code) * IPTAT, with the code-7 reading at ratio * Inom."""

    def __init__(self, ratio, lsb=0.03, reversed=False, faults=None):
        self.iptat = ratio * INOM / (0.79 + 7 * lsb)
        self.lsb = lsb
        self.reversed = reversed
        self.faults = faults or {}
        self.code = None
        self.writes = []

    def write_trim(self, code):
        self.code = code
        self.writes.append(code)

    def read_itest(self):
        if self.code in self.faults:
            return self.faults[self.code]
        code = 15 - self.code if self.reversed else self.code
        return (0.79 + self.lsb * code) * self.iptat


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_known_answer_low_die():
    tester = LawTester(0.9)
    result = trim.trim(tester)
    assert result.code == 11
    assert result.current == pytest.approx(1.12 * 45e-6, rel=1e-12)
    assert [code for code, _ in result.readings] == [7, 10, 11, 12]
    assert tester.writes[-1] == 11


def test_nominal_die_keeps_code_7():
    result = trim.trim(LawTester(1.0))
    assert result.code == 7
    assert result.current == pytest.approx(INOM, rel=1e-12)


def test_dr3_high_die():
    # +21 %: 60.5 uA at code 7. Fixed-LSB arithmetic lands on code 0
    # (47.8 uA, -4.4 %), code 2 reads 51.4 uA (+2.9 %), code 1 reads 49.6 uA.
    tester = LawTester(1.21)
    result = trim.trim(tester)
    assert result.readings[0] == (7, pytest.approx(60.5e-6, rel=1e-12))
    assert result.code == 1
    assert result.current == pytest.approx(0.82 * 60.5e-6, rel=1e-12)
    assert result.error == pytest.approx(-0.0078, abs=1e-4)


@pytest.mark.parametrize("ratio, code", [(0.81, 15), (1.26, 0)])
def test_window_ends_within_half_lsb(ratio, code):
    result = trim.trim(LawTester(ratio))
    assert result.code == code
    assert abs(result.current - INOM) <= 0.015 * ratio * INOM


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.80, 1.27, 2.0, 0.4])
def test_out_of_range_fails(ratio):
    tester = LawTester(ratio)
    with pytest.raises(trim.RangeError):
        trim.trim(tester)
    assert tester.writes == [7]


@pytest.mark.parametrize("ratio", [0.9, 1.0, 1.21])
def test_reversed_code_order_fails(ratio):
    with pytest.raises(trim.OrderError):
        trim.trim(LawTester(ratio, reversed=True))


@pytest.mark.parametrize("bad", [None, "4.5e-5", "garbled", math.nan, math.inf, 0.0, -50e-6, True])
def test_bad_code_7_reading_fails(bad):
    with pytest.raises(trim.ReadingError):
        trim.trim(LawTester(1.0, faults={7: bad}))


def test_missing_neighbour_reading_fails():
    tester = LawTester(0.9, faults={12: None})
    with pytest.raises(trim.ReadingError):
        trim.trim(tester)
    assert tester.writes == [7, 10, 11, 12]


def test_final_reading_off_by_more_than_2_pct_fails():
    # A DAC step of 5 % of IPTAT: the best of codes 13 to 15 reads +3.6 %.
    tester = LawTester(0.82, lsb=0.05)
    with pytest.raises(trim.ToleranceError):
        trim.trim(tester)
    assert tester.writes == [7, 13, 14, 15]
