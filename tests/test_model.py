"""Tests of the error and noise model (horiref/model.py) on parameter sets with known answers.

tests/cases/model_hand.json: VTAP 0.6 V, loop offset +0.6 mV, R(tap k) = 60 kohm x 1.014^(16 - k)
at every temperature, copy 1, mirrors 1 / 1.004 / 0.997 / 1, leakage 20 nA on output 3 at 125 C;
VTAP 0.612 V at 125 C, 3.6 V and 0.591 V at -40 C, 2.7 V. By hand:
    I16 = 0.6006 V / 60 kohm = 10.01 uA, LSB = 1.4 %, code = 16 + round(ln(10/10.01)/ln 1.014) = 16
    125 C, 3.6 V: I_str = 0.6126/60k = 10.21 uA -> IOUT1 = 10.25084 uA (+2.5084 %, the worst),
                  IOUT3 = 10.21 + 0.02 = 10.23 uA (+2.3 %)
    -40 C, 2.7 V: I_str = 0.5916/60k = 9.86 uA -> IOUT2 = 9.83042 uA (-1.6958 %)
The other model_*.json cases are that file with one entry missing or garbled; each must fail.
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from horiref import model as M
from horiref import trim as T

CASES = Path(__file__).resolve().parent / "cases"


def hand():
    return M.load(CASES / "model_hand.json")


def hand_dict():
    return json.loads((CASES / "model_hand.json").read_text())


def test_hand_case_trim_and_worst():
    p = hand()
    tot = M.total_error(p)
    assert tot.trim.ok and tot.trim.code == 16
    assert tot.trim.history[0][1:] == (16, pytest.approx(10.01e-6, rel=1e-12))
    assert tot.trim.lsb == pytest.approx(0.014, rel=1e-9)
    assert tot.worst_pct == pytest.approx(2.5084, abs=1e-6)
    assert tot.where == (1, 125.0, 3.6)
    e = tot.errors_pct
    assert e[0, 1, 1] == pytest.approx(0.1, abs=1e-9)            # 27 C, 3.3 V: the offset's 0.1 %
    assert e[3, 2, 2] == pytest.approx(2.3, abs=1e-6)            # leakage term on output 3
    assert e[3, 2, 0] == pytest.approx(0.3, abs=1e-6)            # 125 C, 2.7 V: leakage alone
    assert e[2, 0, 0] == pytest.approx(-1.6958, abs=1e-6)        # -40 C, 2.7 V, mirror 0.997
    assert e[1, 0, 1] == pytest.approx(0.5004, abs=1e-6)         # 10.01 uA x 1.004 at a plain point


def test_hand_case_offset_sign():
    # the loop offset adds to VTAP: -0.6 mV gives 9.99 uA at 27 C (a swapped sign would give 10.01)
    d = hand_dict()
    d["vos_ea_v"] = [[-0.0006] * 3 for _ in range(3)]
    tot = M.total_error(M.from_dict(d))
    assert tot.trim.code == 16
    assert tot.errors_pct[0, 1, 1] == pytest.approx(-0.1, abs=1e-9)
    assert tot.worst_pct == pytest.approx(100 * (0.6114 / 60000 * 1.004 / 10e-6 - 1), abs=1e-6)


def test_hand_case_quantisation():
    # VTAP 0.63 V at 27 C (all supplies): I16 = 10.51 uA, ln(10/10.51)/ln(1.014) = -3.578 -> code 12,
    # I12 = 0.6306/(60k x 1.014^4) = 9.9415 uA: the half-step quantisation stays in the figure
    d = hand_dict()
    d["vtap_v"][1] = [0.63, 0.63, 0.63]
    tot = M.total_error(M.from_dict(d))
    assert tot.trim.code == 12
    i12 = 0.6306 / (60000 * 1.014 ** 4)
    assert tot.trim.current == pytest.approx(i12, rel=1e-12)
    assert tot.errors_pct[0, 1, 1] == pytest.approx(100 * (i12 / 10e-6 - 1), abs=1e-9)
    assert tot.errors_pct[0, 1, 1] == pytest.approx(-0.585, abs=0.001)


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_point_in_both_orders(first_worse):
    # -40 C, 2.7 V and 125 C, 3.6 V carry -3 % and +2.1 % ((0.5814 + 0.0006)/60k = 9.70 uA,
    # (0.612 + 0.0006)/60k = 10.21 uA), or -1.4 % and +3.1 % (0.6186/60k = 10.31 uA): the worst is
    # whichever is larger, wherever it sits in the grid
    d = hand_dict()
    lo, hi = (0.5814, 0.612) if first_worse else (0.591, 0.618)
    d["vtap_v"][0][0], d["vtap_v"][2][2] = lo, hi
    d["mirror"] = [[[1.0] * 3 for _ in range(3)] for _ in range(4)]
    d["leak_a"] = [[[0.0] * 3 for _ in range(3)] for _ in range(4)]
    tot = M.total_error(M.from_dict(d))
    if first_worse:
        assert tot.worst_pct == pytest.approx(3.0, abs=1e-6)
        assert tot.where[1:] == (-40.0, 2.7)
    else:
        assert tot.worst_pct == pytest.approx(3.1, abs=1e-6)
        assert tot.where[1:] == (125.0, 3.6)


@pytest.mark.parametrize("values,expect", [([1.0, -3.0, 2.0], (3.0, (1,))), ([-3.0, 1.0, 2.0], (3.0, (0,))),
                                           ([2.0, 1.0, -3.0], (3.0, (2,))), ([0.5, -0.4], (0.5, (0,))),
                                           ([-0.4, 0.5], (0.5, (1,)))])
def test_worst_picks_largest_magnitude(values, expect):
    assert M.worst(np.array(values)) == expect


def test_worst_refuses_nan():
    with pytest.raises(M.ModelError):
        M.worst(np.array([1.0, float("nan")]))


@pytest.mark.parametrize("name", ["model_missing_key", "model_string", "model_negative_r", "model_negative_leak",
                                  "model_negative_sigma", "model_no_27c", "model_short_row", "model_nan",
                                  "model_garbled"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(M.ModelError):
        M.load(CASES / f"{name}.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(M.ModelError):
        M.load(tmp_path / "model_params.json")


def test_extra_key_and_rising_string_fail():
    d = hand_dict()
    d["spare"] = 1
    with pytest.raises(M.ModelError):
        M.from_dict(d)
    d = hand_dict()
    d["r_tap_ohm"][5], d["r_tap_ohm"][6] = d["r_tap_ohm"][6], d["r_tap_ohm"][5]
    with pytest.raises(M.ModelError):
        M.from_dict(d)
    d = hand_dict()
    d["copy"][0][0] = True
    with pytest.raises(M.ModelError):
        M.from_dict(d)


def test_round_trip(tmp_path):
    p = hand()
    M.save(p, tmp_path / "p.json")
    q = M.load(tmp_path / "p.json")
    assert np.array_equal(p.r_tap_ohm, q.r_tap_ohm) and p.sigma == q.sigma


# ---------------------------------------------------------------- the trim on arrays

def scalar_trim(row):
    try:
        r = T.trim(lambda c: float(row[c]), lambda c: None)
        return r.code, r.ok
    except T.TrimError:
        return T.MID, False


def test_trim_table_equals_trim_on_random_parts():
    rng = np.random.default_rng(7)
    n = 3000
    i16 = 10e-6 * (1 + 0.12 * rng.standard_normal(n))
    lsb = 0.014 * (1 + 0.3 * rng.standard_normal(n))
    codes = np.arange(32)
    table = i16[:, None] * (1 + lsb[:, None]) ** (codes - 16)
    table *= 1 + 0.004 * rng.standard_normal((n, 32))          # step errors: corrections happen
    table[:20, 17] = table[:20, 16] * 0.99                       # wrong-sign step: TrimError
    table[20:40] *= 1.6                                          # first code below 0: TrimError
    table[40:60, :] = table[40:60, 16:17] * (1 + 0.014) ** (codes - 16)
    table[40:60, 0:8] *= 1.05                                    # corrections run off the low end
    code, ok = M.trim_table(table)
    mismatch = [j for j in range(n) if scalar_trim(table[j]) != (int(code[j]), bool(ok[j]))]
    assert mismatch == []
    assert (~ok).sum() >= 40 and ok.sum() > n // 2


def test_trim_table_known_part():
    table = 9.0e-6 * 1.014 ** (np.arange(32) - 16)
    code, ok = M.trim_table(table[None, :])
    assert code[0] == 24 and ok[0]


def test_trim_table_refuses_bad_input():
    with pytest.raises(M.ModelError):
        M.trim_table(np.ones((3, 31)))
    bad = np.full((2, 32), 10e-6)
    bad[1, 3] = float("nan")
    with pytest.raises(M.ModelError):
        M.trim_table(bad)


# ---------------------------------------------------------------- population and sigmas

def test_population_without_mismatch_is_the_nominal_part():
    p = hand()
    pop = M.population(p, n=1000, seed=3)
    assert np.all(pop.code == 16) and pop.ok.all()
    assert pop.yield_pct == 100.0
    assert pop.p_pct == pytest.approx(2.5084, abs=1e-6)


def test_population_counts_losses_against_5pct():
    # VTAP drift alone, sigma 3e-4 /K (VTAP x (1 + b (T - 27 C))), mirrors 1, no leakage; every part
    # trims to code 16 (10.01 uA). A part is lost when |error| > 5 % at some point:
    #   b > 0: 125 C, 3.6 V, (0.612 (1 + 98 b) + 0.0006)/0.6 > 1.05  ->  b > 0.0174/59.976 = 2.9012e-4
    #   b < 0: 125 C, 3.3 V, (0.6 (1 + 98 b) + 0.0006)/0.6 < 0.95    ->  b < -0.0306/58.8 = -5.2041e-4
    # (-40 C binds later on either side). Yield = 1 - Q(0.96707) - Q(1.73469) = 79.18 %; the
    # estimate from 1e5 parts has a sigma of 0.13 %.
    d = hand_dict()
    d["mirror"] = [[[1.0] * 3 for _ in range(3)] for _ in range(4)]
    d["leak_a"] = [[[0.0] * 3 for _ in range(3)] for _ in range(4)]
    d["sigma"]["vtap_drift_rel_per_k"] = 3e-4
    pop = M.population(M.from_dict(d), n=100_000, seed=1)
    q = lambda z: 0.5 * math.erfc(z / math.sqrt(2))  # noqa: E731
    expected = 100 * (1 - q(0.0174 / 59.976 / 3e-4) - q(0.0306 / 58.8 / 3e-4))
    assert expected == pytest.approx(79.18, abs=0.01)
    assert pop.yield_pct == pytest.approx(expected, abs=0.4)
    assert np.all(pop.code == 16)


def test_population_is_repeatable_and_seeded():
    d = hand_dict()
    d["sigma"].update(vos_ea_v=1e-3, segment_rel=0.003, mirror_each_rel=0.002)
    p = M.from_dict(d)
    a, b = M.population(p, n=2000, seed=5), M.population(p, n=2000, seed=5)
    c = M.population(p, n=2000, seed=6)
    assert np.array_equal(a.worst_pct, b.worst_pct)
    assert not np.array_equal(a.worst_pct, c.worst_pct)


def test_population_trim_matches_trim_part_by_part():
    d = hand_dict()
    d["sigma"].update(vtap_rel=0.03, vos_ea_v=2e-3, segment_rel=0.01, bottom_rel=0.01, mirror_common_rel=0.01)
    p = M.from_dict(d)
    table = M.part_currents_at_trim(p, 500, 11)
    pop = M.population(p, n=500, seed=11)
    for j in range(500):
        assert scalar_trim(table[j]) == (int(pop.code[j]), bool(pop.ok[j]))


def test_offset_and_drift_known_line():
    a, b = M.offset_and_drift([-40, 27, 125], np.array([[1e-3 - 67e-5, 1e-3, 1e-3 + 98e-5],
                                                         [-2e-3, -2e-3, -2e-3]]))
    assert a == pytest.approx([1e-3, -2e-3], abs=1e-12)
    assert b == pytest.approx([1e-5, 0.0], abs=1e-12)


def test_split_common_known_sigmas():
    rng = np.random.default_rng(2)
    common = 0.003 * rng.standard_normal(20000)
    each = 0.002 * rng.standard_normal((20000, 4))
    c, e = M.split_common(common[:, None] + each)
    assert c == pytest.approx(0.003, rel=0.03) and e == pytest.approx(0.002, rel=0.03)


def test_rms_is_about_zero():
    assert M.rms([3.0, -3.0, 3.0, -3.0]) == 3.0
    assert M.rms([2.0, 2.0]) == 2.0       # a common bias is kept, not removed
    with pytest.raises(M.ModelError):
        M.rms([])


# ---------------------------------------------------------------- noise

def test_noise_hand_case():
    # 6 uV rms on VTAP over 60 kohm = 100 pA; loop 100 pA; distribution 0: rms 141.42 pA,
    # peak to peak 6.6 x 141.42 pA = 933.4 pA = 93.34 ppm of 10 uA
    i = M.noise_rms_a(6e-6, 100e-12, 0.0, 60e3, 1.0, 1.0)
    assert i == pytest.approx(math.sqrt(2) * 100e-12, rel=1e-12)
    assert M.noise_pp_ppm(i) == pytest.approx(93.338, abs=1e-3)
    # copy and mirror scale the bandgap's share, the mirror the loop's
    assert M.noise_rms_a(6e-6, 0.0, 0.0, 60e3, 2.0, 1.0) == pytest.approx(200e-12, rel=1e-12)
    assert M.noise_rms_a(0.0, 100e-12, 0.0, 60e3, 2.0, 3.0) == pytest.approx(300e-12, rel=1e-12)


@pytest.mark.parametrize("args", [(float("nan"), 0, 0, 6e4, 1, 1), (-1e-6, 0, 0, 6e4, 1, 1),
                                  (1e-6, 0, 0, 0.0, 1, 1), (1e-6, 0, 0, 6e4, -1, 1)])
def test_noise_refuses_bad_input(args):
    with pytest.raises(M.ModelError):
        M.noise_rms_a(*args)
