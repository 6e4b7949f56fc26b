"""Tests of the production trim (horiref/trim.py) on synthetic parts with a known law."""

import math

import pytest

from horiref import trim as T


class Dut:
    """A synthetic part: I(code) = i16 * (1 + lsb) ** (sign * (code - 16)); it records every call."""

    def __init__(self, i16, lsb=0.014, sign=+1, scale=1.0):
        self.i16, self.lsb, self.sign, self.scale = i16, lsb, sign, scale
        self.sets = []
        self.measured = []

    def law(self, code):
        return self.i16 * (1 + self.lsb) ** (self.sign * (code - 16))

    def measure(self, code):
        self.measured.append(code)
        return self.scale * self.law(code)

    def set(self, code):
        self.sets.append(code)


def test_known_code_low_part():
    # I16 = 9.0 uA with 1.4 % steps: ln(10/9)/ln(1.014) = 7.579 -> code 16 + 8 = 24.
    dut = Dut(9.0e-6)
    r = T.trim(dut.measure, dut.set)
    assert r.ok and r.code == 24
    assert dut.sets == [24]
    assert abs(r.lsb - 0.014) < 1e-12
    assert abs(r.current - 9.0e-6 * 1.014 ** 8) < 1e-15


def test_known_code_high_part():
    # I16 = 11.5 uA: ln(10/11.5)/ln(1.014) = -10.05 -> code 6.
    dut = Dut(11.5e-6)
    r = T.trim(dut.measure, dut.set)
    assert r.ok and r.code == 6


def test_factor_two_in_lsb_is_caught():
    # A part whose true step is 2.8 %: the code must use the measured LSB, not the nominal.
    # ln(10/9)/ln(1.028) = 3.815 -> 20. With the nominal 1.4 % it would set 24 (9 % high).
    dut = Dut(9.0e-6, lsb=0.028)
    r = T.trim(dut.measure, dut.set)
    assert dut.sets[0] == 20
    assert r.ok and abs(r.error_pct) < 1.5


def test_lsb_half_of_nominal_is_used():
    # ln(10/9.5)/ln(1.007) = 7.35 -> 23
    dut = Dut(9.5e-6, lsb=0.007)
    r = T.trim(dut.measure, dut.set)
    assert dut.sets[0] == 23 and r.ok


def test_swapped_sign_is_refused_and_nothing_set():
    dut = Dut(9.0e-6, sign=-1)
    with pytest.raises(T.TrimError, match="wrong sign"):
        T.trim(dut.measure, dut.set)
    assert dut.sets == []


def test_step_below_quarter_nominal_refused():
    dut = Dut(9.0e-6, lsb=0.003)
    with pytest.raises(T.TrimError, match="quarter"):
        T.trim(dut.measure, dut.set)
    assert dut.sets == []


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-6, 0.0, "garbled", None])
def test_bad_measurement_refused(bad):
    sets = []
    with pytest.raises(T.TrimError):
        T.trim(lambda code: bad, sets.append)
    assert sets == []


def test_bad_second_measurement_refused():
    sets = []
    values = {16: 9e-6, 17: float("nan")}
    with pytest.raises(T.TrimError):
        T.trim(lambda code: values[code], sets.append)
    assert sets == []


def test_code_out_of_range_refused():
    # I16 = 6 uA needs ln(10/6)/ln(1.014) = 36.7 steps: code 53, out of range; nothing is set.
    dut = Dut(6.0e-6)
    with pytest.raises(T.TrimError, match="leaves the range"):
        T.trim(dut.measure, dut.set)
    assert dut.sets == []
    dut = Dut(15.0e-6)
    with pytest.raises(T.TrimError, match="leaves the range"):
        T.trim(dut.measure, dut.set)
    assert dut.sets == []


def test_correction_steps_toward_target():
    # The law puts code 24 at 9.935 uA (the first code: 8 + round(ln(10/9.935)/ln 1.014) = 8 + 0
    # above 16), but code 24 reads 1 % low, 9.8357 uA (-1.64 %). The correction steps
    # round(ln(10/9.8357)/ln(1.014)) = +1 to 25 (10.074 uA, +0.74 %), within the 0.8 % verify.
    i16 = 9.935e-6 / 1.014 ** 8
    def measure(code):
        base = i16 * 1.014 ** (code - 16)
        return base * (0.99 if code == 24 else 1.0)
    sets = []
    r = T.trim(measure, sets.append)
    assert sets == [24, 25] and r.ok and r.code == 25
    assert r.error_pct == pytest.approx(100 * (9.935 * 1.014 / 10 - 1), abs=1e-9)


def test_verify_is_tighter_than_the_row():
    # trimmed_1pct holds IOUT0 within 1 %: the verify is tighter, and above half the nominal step
    assert 0.5 * T.NOMINAL_LSB < T.TOLERANCE < 0.01
    # A part whose step 16 -> 17 reads 1.4 % but whose steps above 17 are s = 1.558 %: the first
    # code is 16 + round(ln(10/9.5)/ln 1.014) = 16 + round(3.689) = 20, which reads
    # 9.5 x 1.014 x (1 + s)^3 = 10.09 uA (+0.9 %): inside the row, outside the verify. The
    # correction round(ln(10/10.09)/ln 1.014) = round(-0.644) = -1 sets 19: 10.09 / (1 + s) =
    # 9.935 uA (-0.65 %). A verify at the row's own 1 % would have kept code 20.
    s = (10.09 / (9.5 * 1.014)) ** (1 / 3) - 1
    def measure(code):
        return 9.5e-6 if code == 16 else 9.5e-6 * 1.014 * (1 + s) ** (code - 17)
    sets = []
    r = T.trim(measure, sets.append)
    assert sets == [20, 19] and r.ok
    assert r.error_pct == pytest.approx(100 * (10.09 / (1 + s) / 10 - 1), abs=1e-9)
    assert r.error_pct == pytest.approx(-0.65, abs=0.01)
    sets = []
    assert T.trim(measure, sets.append, tolerance=0.01).ok and sets == [20]


def test_failure_reported_plainly():
    # A part whose current does not follow the code after mid-code: verify fails, at most two
    # corrections are tried, and the result says so.
    def measure(code):
        return {16: 9.0e-6, 17: 9.0e-6 * 1.014}.get(code, 9.8e-6)
    sets = []
    r = T.trim(measure, sets.append)
    assert not r.ok and len(sets) == 3 and "outside" in r.message


def test_correction_out_of_range_reported():
    # The verify reads 8 uA at code 24: the correction to code 40 leaves the range and is not set.
    def measure(code):
        return {16: 9.0e-6, 17: 9.0e-6 * 1.014}.get(code, 8.0e-6)
    sets = []
    r = T.trim(measure, sets.append)
    assert not r.ok and sets == [24] and "leaves the range" in r.message


def test_lsb_from_orders():
    assert T.lsb_from(10e-6, 10.14e-6) == pytest.approx(0.014)
    with pytest.raises(T.TrimError):
        T.lsb_from(10.14e-6, 10e-6)


def test_code_formula_exact():
    assert T.code_from(10e-6, 0.014) == 16
    assert T.code_from(10e-6 / 1.014 ** 5, 0.014) == 21
    assert T.code_from(10e-6 * 1.014 ** 5, 0.014) == 11
    assert math.isclose(T.TrimResult(True, 16, 10.1e-6, 0.014).error_pct, 1.0)
