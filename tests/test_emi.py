"""Tests of the EMI offset model and the average-shift measurement (horiref/emi.py)."""

import math

import pytest

from horiref import emi as E


# ---------------------------------------------------------------- model against a hand-computed case
# Case: a weakly inverted pair at I_T = 20 uA (the bias of Lavarda's folded-cascode test amplifier,
# section 2.1.1), n = 1.3, 27 C; C_gs = 100 fF, C_T = 200 fF; 1 mV differential and 300 mV
# common-mode RF at 100 MHz, in phase. Worked by hand from eqs. 2.2, 2.5, 2.6, 2.3, 2.1:
#   V_t = 25.8649 mV; g_m = 20e-6 / (2 * 1.3 * V_t) = 297.40 uS; g_p = 14.870 1/V
#   2 g_m = 594.81 uS; (2 C_gs + C_T) w = 400 fF * 628.32e6 = 251.33 uS
#   |Y| = 594.81e-6 * 200e-15 * 628.32e6 / sqrt(594.81e-6^2 + 251.33e-6^2) = 115.75 uS
#   angle(Y) = 90 - atan(251.33 / 594.81) = 67.094 deg
#   i_OS = 14.870 / 2 * 1e-3 * 0.3 * 115.75e-6 * cos(67.094 deg) = 100.49 nA
#   V_OS = 100.49e-9 / 297.40e-6 = 0.33789 mV

def test_thermal_voltage():
    assert E.thermal_voltage(27.0) == pytest.approx(25.8649e-3, rel=1e-5)


def test_hand_case():
    gm = E.gm_weak(20e-6, 1.3)
    gp = E.gp_weak(1.3)
    assert gm == pytest.approx(297.40e-6, rel=1e-4)
    assert gp == pytest.approx(14.870, rel=1e-4)
    y = E.tail_admittance(100e6, gm, 100e-15, 200e-15)
    assert abs(y) == pytest.approx(115.75e-6, rel=1e-4)
    assert math.degrees(math.atan2(y.imag, y.real)) == pytest.approx(67.094, abs=1e-3)
    i_os = E.offset_current(gp, 1e-3, 0.3, y)
    assert i_os == pytest.approx(100.49e-9, rel=1e-3)
    assert E.offset_voltage(i_os, gm) == pytest.approx(0.33789e-3, rel=1e-3)
    pair = E.Pair(20e-6, gm, gp, 100e-15, 200e-15)
    assert pair.offset(100e6, 1e-3, 0.3) == pytest.approx(0.33789e-3, rel=1e-3)


def test_sign_follows_phase():
    gm = E.gm_weak(20e-6, 1.3)
    pair = E.Pair(20e-6, gm, E.gp_weak(1.3), 100e-15, 200e-15)
    assert pair.offset(100e6, 1e-3, 0.3, math.pi) == pytest.approx(-0.33789e-3, rel=1e-3)
    assert pair.offset_bound(100e6, 1e-3, 0.3) > pair.offset(100e6, 1e-3, 0.3)


def test_high_frequency_limit_and_quiet_capacitance():
    # |Y| -> 2 g_m C_T / (2 C_gs + C_quiet + C_T) far above the pole.
    gm = 300e-6
    y = E.tail_admittance(1e12, gm, 100e-15, 200e-15)
    assert abs(y) == pytest.approx(2 * gm * 200 / 400, rel=1e-3)
    y = E.tail_admittance(1e12, gm, 100e-15, 200e-15, c_quiet=400e-15)
    assert abs(y) == pytest.approx(2 * gm * 200 / 800, rel=1e-3)
    # no tail capacitance to the disturbed rail, no tail fluctuation
    assert abs(E.tail_admittance(1e8, gm, 100e-15, 0.0)) == 0.0


def test_finite_r0_reaches_low_frequency_conductance():
    # Brignone eq. 2.17: at low frequency Y -> 2 g_m / (2 g_m R0 + 1)
    gm, r0 = 300e-6, 1e7
    assert abs(E.tail_admittance(1.0, gm, 100e-15, 200e-15, r0=r0)) == pytest.approx(2 * gm / (2 * gm * r0 + 1), rel=1e-3)


def test_junction_areas():
    # (2.14): h = 0.2 um, t = 0.5 um, W = 2 um: 2*0.2*0.5 + 2*0.2*2 + 0.5*2 = 2.0 um^2
    a = E.junction_area(0.2e-6, 0.5e-6, 2e-6)
    assert a == pytest.approx(2.0e-12)
    assert E.pair_source_area(0.2e-6, 0.5e-6, 2e-6) == pytest.approx(8.0e-12)
    assert E.tail_capacitance(1e-3, 8e-12, 2e-12) == pytest.approx(10e-15)
    # (2.10): at V_R = 3 Phi_0 an abrupt junction keeps half its zero-bias capacitance
    assert E.junction_cap(1e-3, 2.1, 0.7) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0, "x", None])
def test_model_refuses_garbled_input(bad):
    with pytest.raises(E.EmiError):
        E.gm_weak(bad, 1.3)


def test_model_refuses_forward_junction():
    with pytest.raises(E.EmiError):
        E.junction_cap(1e-3, -0.8, 0.7)


# ---------------------------------------------------------------- the measurement

def synthetic(shift=0.01, ripple=0.05, f=100e6, t_on=20e-6, stop=40e-6, n=40001, uneven=True):
    """1.0 with a ripple of 5 % at f; from t_on the mean rises by `shift` (relative)."""
    t, y = [], []
    for k in range(n):
        x = stop * k / (n - 1)
        if uneven and 0 < k < n - 1:
            x += 0.3 * stop / (n - 1) * math.sin(k)     # uneven steps, still rising
        t.append(x)
        base = 1.0 if x < t_on else 1.0 + shift
        y.append(base + ripple * math.sin(2 * math.pi * f * x))
    return t, y


def test_known_shift():
    t, y = synthetic()
    s = E.average_shift(t, y, (5e-6, 15e-6), (25e-6, 35e-6))
    assert s.off == pytest.approx(1.0, abs=2e-4)
    assert s.on == pytest.approx(1.01, abs=2e-4)
    assert s.shift_pct == pytest.approx(1.0, abs=0.02)   # a factor of 2 (2 % or 0.5 %) fails


def test_swapped_windows_give_the_opposite_sign():
    t, y = synthetic()
    s = E.average_shift(t, y, (25e-6, 35e-6), (5e-6, 15e-6))
    assert s.shift_pct == pytest.approx(-0.990, abs=0.02)


def test_falling_shift_is_negative():
    t, y = synthetic(shift=-0.004)
    assert E.average_shift(t, y, (5e-6, 15e-6), (25e-6, 35e-6)).shift_pct == pytest.approx(-0.4, abs=0.02)


def test_window_outside_record_fails():
    t, y = synthetic()
    with pytest.raises(E.EmiError, match="leaves the record"):
        E.average_shift(t, y, (5e-6, 15e-6), (35e-6, 45e-6))
    with pytest.raises(E.EmiError, match="empty or reversed"):
        E.window_average(t, y, 15e-6, 5e-6)


@pytest.mark.parametrize("mangle", ["nan", "short", "lengths", "time_back"])
def test_garbled_record_fails(mangle):
    t, y = synthetic(n=2001)
    if mangle == "nan":
        y[100] = float("nan")
    elif mangle == "short":
        t, y = t[:2], y[:2]
    elif mangle == "lengths":
        y = y[:-1]
    elif mangle == "time_back":
        t[500] = t[400]
    with pytest.raises(E.EmiError):
        E.average_shift(t, y, (5e-6, 15e-6), (25e-6, 35e-6))


def test_wrdata_reader(tmp_path):
    p = tmp_path / "rec.txt"
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
    rec = E.read_wrdata(str(p))
    assert rec["v(b)"] == ([0.0, 1e-9, 2e-9], [2.0, 2.5, 3.0])
    p.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(E.EmiError, match="not a number"):
        E.read_wrdata(str(p))
    p.write_text("time v(a)\n0 1 3\n")
    with pytest.raises(E.EmiError):
        E.read_wrdata(str(p))
    with pytest.raises(E.EmiError):
        E.read_wrdata(str(tmp_path / "missing.txt"))


def test_ea_pair_as_drawn_matches_the_sizing_argument():
    # cells/hr_ea.spice's sizing comment: g_m 28.7 uS, C_T ~1.5 fF, |Y| 0.56 uS at 100 MHz,
    # V_OS/V_D 0.045 at 100 MHz and 300 mV on the supply.
    p = E.EA_PAIR
    assert p.gm == pytest.approx(28.7e-6, rel=0.01)
    assert p.c_t == pytest.approx(1.5e-15, rel=0.02)
    assert abs(p.y(100e6)) == pytest.approx(0.56e-6, rel=0.05)
    assert p.offset_bound(100e6, 1e-3, 0.3) / 1e-3 == pytest.approx(0.045, rel=0.1)


def test_bg_pair_as_drawn_meets_the_d3_bound():
    # cells/hr_bgamp.spice's sizing comment: |Y| 0.09 uS at 10 MHz, V_OS/V_D 0.013 (10 MHz) and
    # 0.016 (100 MHz) at 300 mV; 1 mV of differential RF stays under the 0.1 mV of D3.
    p = E.BG_PAIR
    assert abs(p.y(10e6)) == pytest.approx(0.09e-6, rel=0.05)
    assert p.offset_bound(10e6, 1e-3, 0.3) / 1e-3 == pytest.approx(0.013, rel=0.1)
    assert p.offset_bound(100e6, 1e-3, 0.3) / 1e-3 == pytest.approx(0.016, rel=0.1)
    assert p.offset_bound(100e6, 1e-3, 0.3) < 0.1e-3


# ---------------------------------------------------------------- the core diodes' term (R2)

def test_bessel_i0_known_values():
    # I0(1) and I0(2) from Abramowitz and Stegun, table 9.8
    assert E.bessel_i0(0.0) == 1.0
    assert abs(E.bessel_i0(1.0) - 1.2660658777520082) < 1e-12
    assert abs(E.bessel_i0(2.0) - 2.2795853023360673) < 1e-12


def test_diode_shift_known_answer_at_minus_40c():
    # By hand: V_T(-40 C) = 20.087 mV, x = 4.5 / 20.087 = 0.22403; ln I0(x) = x^2/4 - x^4/64
    # = 0.012547 - 0.000039 = 0.012508; dV = 0.012508 x 20.087 mV = 0.25125 mV.
    dv = E.diode_rectified_shift(4.5e-3, -40.0)
    assert abs(dv - 0.25125e-3) < 0.002e-3
    # a factor of 2 in the amplitude is a factor of ~4 in the shift
    assert abs(E.diode_rectified_shift(9.0e-3, -40.0) / dv - 3.98) < 0.03


def test_diode_shift_uses_the_temperature():
    # at 27 C: V_T = 25.852 mV, dV ~ v^2 / (4 V_T) = 0.19583 mV (less 0.1 % for the x^4 term)
    dv27 = E.diode_rectified_shift(4.5e-3, 27.0)
    assert abs(dv27 - 0.19563e-3) < 0.001e-3
    assert E.diode_rectified_shift(4.5e-3, -40.0) > 1.2 * dv27


def test_kuijk_signs_and_gain_both_orders():
    dv = E.diode_rectified_shift(3e-3, 27.0)
    # RF on Q1 alone lowers VBG by (1 + R2/R1) dV; on the Q2 bank alone it raises VBG by (R2/R1) dV
    assert abs(E.kuijk_vbg_shift(3e-3, 0.0, 7.36, 27.0) + 8.36 * dv) < 1e-12
    assert abs(E.kuijk_vbg_shift(0.0, 3e-3, 7.36, 27.0) - 7.36 * dv) < 1e-12
    # equal RF on both leaves -dV: the terms do not cancel
    assert abs(E.kuijk_vbg_shift(3e-3, 3e-3, 7.36, 27.0) + dv) < 1e-12


@pytest.mark.parametrize("args", [(-1e-3, 27.0), (float("nan"), 27.0), (1e-3, float("inf")), ("1m", 27.0)])
def test_diode_shift_refuses_garbled_input(args):
    with pytest.raises((E.EmiError, TypeError, ValueError)):
        E.diode_rectified_shift(*args)


def test_kuijk_refuses_a_zero_ratio():
    with pytest.raises(E.EmiError):
        E.kuijk_vbg_shift(1e-3, 1e-3, 0.0, 27.0)


def test_drawn_pair_adds_only_the_extracted_wiring():
    # the drawn EA pair differs from the schematic's by the extraction's wiring alone
    assert abs((E.EA_PAIR_DRAWN.c_t - E.EA_PAIR.c_t) - 1.0e-15) < 1e-21
    assert abs((E.EA_PAIR_DRAWN.c_quiet - E.EA_PAIR.c_quiet) - 15.9e-15) < 1e-21
    assert E.EA_PAIR_DRAWN.gm == E.EA_PAIR.gm and E.EA_PAIR_DRAWN.c_gs == E.EA_PAIR.c_gs
    # more C_T to the disturbed rail rectifies more at 100 MHz (C_T 2.5 fF against 1.5 fF)
    ratio = E.EA_PAIR_DRAWN.offset_bound(1e8, 1e-3, 0.3) / E.EA_PAIR.offset_bound(1e8, 1e-3, 0.3)
    assert 1.4 < ratio < 1.7


# ---------------------------------------------------------------- the tail gate's term (F1)
# A known tail-gate drive, worked in the time domain with the tanh law itself: a weakly inverted
# pair at I_T0 = 2 uA (n = 1.35, 27 C) whose tail current is I_T0 + g_m,T v_sg(t) (no tail
# capacitance, an ideal tail: the share at the tail node is 1), with v_D(t) = V_D cos(w t) and
# v_sg(t) = V_S cos(w t + theta). A loop holds the mean differential current at zero:
#     mean[(I_T0 + g_m,T v_sg(t)) tanh((V_dc + v_D(t)) / (2 n V_t))] = 0,
# solved for V_dc by bisection; the model's loop_input_shift must give it within 2 %. The planted
# model faults tests/faults/emi_tail_gate_double.patch (the term doubled) and
# tests/faults/emi_tail_gate_sign.patch (its sign flipped) must make this test fail
# (test_planted_tail_gate_faults_fail below).

def _loop_shift_by_tanh(i0, gm_t, n, v_d, v_s, theta, steps=4000):
    vt2 = 2 * n * E.thermal_voltage(27.0)
    ts = [(k + 0.5) / steps for k in range(steps)]  # one period, w t = 2 pi x

    def mean_current(v_dc):
        return sum((i0 + gm_t * v_s * math.cos(2 * math.pi * x + theta))
                   * math.tanh((v_dc + v_d * math.cos(2 * math.pi * x)) / vt2) for x in ts) / steps

    lo, hi = -5e-3, 5e-3
    assert mean_current(lo) < 0 < mean_current(hi)
    for _ in range(60):
        mid = (lo + hi) / 2
        if mean_current(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


@pytest.mark.parametrize("theta_deg", [0.0, 60.0, 135.0, 180.0, 250.0])
def test_tail_gate_term_against_the_tanh_law(theta_deg):
    i0, gm_t, n = 2e-6, 10.3e-6, 1.35
    v_d, v_s = 15e-3, 18.5e-3           # the slow 1 MHz case of the review's F1: 15 mV at the gates, 18.5 mV on VDD - IBN
    theta = math.radians(theta_deg)
    pair = E.Pair(i_tail=i0, gm=E.gm_weak(i0, n), gp=E.gp_weak(n), c_gs=0.0, c_t=0.0, gm_tail=gm_t)
    model = pair.loop_input_shift(1e6, complex(v_d), 0j, v_s * complex(math.cos(theta), math.sin(theta)))
    ref = _loop_shift_by_tanh(i0, gm_t, n, v_d, v_s, theta)
    # by hand at theta = 0: -(g_p / 2) V_D g_m,T V_S / g_m = -V_D g_m,T V_S / (2 I_T0) = -0.714 mV
    if theta_deg == 0.0:
        assert model == pytest.approx(-0.7144e-3, rel=1e-3)
    assert model == pytest.approx(ref, rel=0.02, abs=2e-6)


def test_signed_form_is_eq_2_3():
    gm = E.gm_weak(20e-6, 1.3)
    pair = E.Pair(20e-6, gm, E.gp_weak(1.3), 100e-15, 200e-15)
    for phi in (0.0, 1.0, math.pi, 4.0):
        v_cm = 0.3 * complex(math.cos(phi), math.sin(phi))
        assert pair.offset_signed(100e6, 1e-3, v_cm) == pytest.approx(pair.offset(100e6, 1e-3, 0.3, phi), rel=1e-9)
        assert pair.loop_input_shift(100e6, 1e-3, v_cm) == -pair.offset_signed(100e6, 1e-3, v_cm)
    # the tail gate's current divides at the tail node as C_T's does: far above the pole it is shared
    p2 = E.Pair(20e-6, gm, E.gp_weak(1.3), 100e-15, 0.0, gm_tail=10e-6)
    share = p2.tail_current(1e12, 0j, 1.0)
    assert abs(share) < 1e-3 * 10e-6


def test_phasor_and_whole_periods():
    f, a, th = 1.5e5, 2e-3, 0.7
    t = [k * 1e-8 for k in range(6001)]          # 0 .. 60 us
    y = [0.5 + a * math.cos(2 * math.pi * f * x + th) + 1e-3 * math.cos(4 * math.pi * f * x) for x in t]
    lo, hi = E.whole_periods((50e-6, 60e-6), f)
    assert hi == 60e-6 and (hi - lo) * f == pytest.approx(1.0)
    p = E.phasor(t, y, f, (50e-6, 60e-6))
    assert abs(p) == pytest.approx(a, rel=1e-3)
    assert math.atan2(p.imag, p.real) == pytest.approx(th, abs=1e-3)
    # the mean over whole periods holds no part of a period; over 1.5 periods it would
    assert E.window_average(t, y, lo, hi) == pytest.approx(0.5, abs=1e-6)
    assert abs(E.window_average(t, y, 50e-6, 60e-6) - 0.5) > 1e-5
    assert E.whole_periods((50e-6, 60e-6), 3e5) == (50e-6, 60e-6)
    with pytest.raises(E.EmiError):
        E.whole_periods((50e-6, 55e-6), 1.5e5)


def test_pairs_carry_their_tail_gm():
    assert E.EA_PAIR.gm_tail == E.EA_GM_TAIL[27.0] == E.EA_PAIR_DRAWN.gm_tail
    assert E.BG_PAIR.gm_tail == E.BG_GM_TAIL[27.0]
    hot = E.pair_at(E.EA_PAIR_DRAWN, 125.0, E.EA_GM_TAIL)
    assert hot.gm_tail == E.EA_GM_TAIL[125.0] and hot.gm < E.EA_PAIR_DRAWN.gm
    assert E.at_temperature(E.EA_GM_TAIL, 76.0) == pytest.approx((10.3e-6 + 8.4e-6) / 2, rel=1e-6)


@pytest.mark.parametrize("fault", ["emi_tail_gate_double", "emi_tail_gate_sign"])
def test_planted_tail_gate_faults_fail(tmp_path, fault):
    import shutil
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    dest = tmp_path / "proj"
    for part in ("horiref", "tests"):
        shutil.copytree(root / part, dest / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = (dest / "tests" / "faults" / f"{fault}.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=dest, text=True, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_emi.py", "-k", "tail_gate_term_against"],
                          cwd=dest, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0, done.stdout[-2000:]
    assert "failed" in done.stdout
