"""EMI-induced offset of a MOS differential pair, and the average output shift of a waveform.

The model is that of A. Lavarda, *EMI susceptibility of offset compensated CMOS operational
amplifiers* (doctoral thesis, Graz University of Technology, 2018), section 2.1.1, equations 2.1
to 2.18; the tail-current side follows M. Brignone Aimonetto, *Advancement on the Susceptibility of
Analog Front-Ends to EMI* (doctoral thesis, Politecnico di Torino, 2019), section 2.2.1, whose
equation 2.17 adds the tail source's output resistance R0.

A pair rectifies when a differential RF voltage v_D and a tail-current fluctuation i_T at the same
frequency meet in its second-order term g_p * v_D * i_T: the product has a DC part (eq. 2.3)

    i_OS = (g_p / 2) * V_Dpk * V_CMpk * |Y| * cos(phi + angle(Y))                      (2.3)
    V_OS = i_OS / g_m                                                                  (2.1)

where Y(s) = i_T / v_CM is how the common-mode RF moves the tail current (2.6):

    Y(s) = 2 g_m C_T s / (2 g_m + (2 C_gs + C_T) s)                                    (2.6)

For horiref's error amplifier the RF arrives on the supply: the gates are held to VSS by the
input filters, the pair's n-well is tied to its common source (the tail node T), and the tail
pMOS's drain junction sits in the VDD well. Seen from the pair, the supply ripple v_dd is then the
common-mode disturbance: C_T is the capacitance that ties node T to VDD (tail drain junction plus
the tail's Cgd and Cds), while the well-to-substrate capacitance of the pair's own well ties T to
VSS, which is quiet, and so joins 2 C_gs in the denominator of (2.6) (`c_quiet` below).

The tail current also moves when the tail device's own gate carries RF against its source (the
review of the landed design, F1: the tail gate hangs on a bias diode whose node follows the RF of
its sink). With phasors at the RF frequency, the tail current that the pair sees is then

    I_T = Y v_CM + g_m,T v_sg,T * 2 g_m / (2 g_m + 1/R0 + s (2 C_gs + C_quiet + C_T))  (tail gate)

(the tail-gate current divides at the tail node as C_T's does in 2.6 and 2.17), and eq. 2.3 holds
with I_T in place of Y v_CM, signed:

    i_OS = (g_p / 2) Re(conj(V_D) I_T),   V_OS = i_OS / g_m                          (2.3, 2.1)

which for I_T = Y V_CM is (g_p / 2) V_Dpk V_CMpk |Y| cos(phi + angle(Y)) again. A loop closed around
the pair holds the mean of its differential current, so the DC differential input moves by -V_OS
(g_p / g_m = 1 / I_T for the tanh law: the shift is -Re(conj(V_D) I_T) / (2 I_T), free of n).

The bandgap core's diodes rectify too (first cut's review, R2): a diode held at a DC current by a
high-impedance source and driven by an RF voltage v_pk across it draws, at fixed V, a mean current
I_S exp(V/V_T) I0(v_pk/V_T) (I0 the modified Bessel function of order zero); with the current held,
its DC voltage falls instead by

    dV = V_T ln I0(v_pk / V_T)  ~  v_pk^2 / (4 V_T)                                    (diode)

In the Kuijk core, VBG = VBE1 (1 + R2/R1) - VBE2 R2/R1, so a fall dV1 at Q1 (node VA) and dV2 at the
Q2 bank (node VE2, below R1) move VBG by -(1 + R2/R1) dV1 + (R2/R1) dV2, and VTAP by the same
fraction of itself.

Functions are written one per equation, in SI units.
"""

from __future__ import annotations

import cmath
import math
from dataclasses import dataclass
from typing import Sequence

K_B = 1.380649e-23  # J/K, Boltzmann constant (Lavarda, table 2.1)
Q_E = 1.602176634e-19  # C, electron charge
EPS0 = 8.854e-12  # F/m, vacuum permittivity (table 2.1)
K_OX = 3.97  # relative permittivity of SiO2 (table 2.1)


class EmiError(ValueError):
    """A model input or a waveform that cannot give a figure."""


def _finite(name: str, value: float, positive: bool = False, nonnegative: bool = False) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise EmiError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise EmiError(f"{name} is not finite: {value!r}")
    if positive and x <= 0:
        raise EmiError(f"{name} must be positive, got {x}")
    if nonnegative and x < 0:
        raise EmiError(f"{name} must not be negative, got {x}")
    return x


# ---------------------------------------------------------------- the model, equation by equation

def thermal_voltage(temp_c: float = 27.0) -> float:
    """V_t = k_B T / q."""
    return K_B * (_finite("temp_c", temp_c) + 273.15) / Q_E


def gm_weak(i_tail: float, n: float, temp_c: float = 27.0) -> float:
    """(2.2) transconductance of each device of a weakly inverted pair: g_m = I_T / (2 n V_t)."""
    return _finite("i_tail", i_tail, positive=True) / (2 * _finite("n", n, positive=True) * thermal_voltage(temp_c))


def gp_weak(n: float, temp_c: float = 27.0) -> float:
    """(2.5) g_p = d2 i_D / (d v_D d i_T) = 1 / (2 n V_t) for the tanh law of a weakly inverted pair."""
    return 1.0 / (2 * _finite("n", n, positive=True) * thermal_voltage(temp_c))


def gp_strong(beta: float, i_tail: float) -> float:
    """Brignone, section 2.2.1: g_p = sqrt(beta / (2 I_0)) for a strongly inverted pair."""
    return math.sqrt(_finite("beta", beta, positive=True) / (2 * _finite("i_tail", i_tail, positive=True)))


def cox(t_ox: float) -> float:
    """(2.8) C_ox = k_ox eps_0 / t_ox, per unit area."""
    return K_OX * EPS0 / _finite("t_ox", t_ox, positive=True)


def cgs_saturated(w: float, c_ox: float, l_ov: float, l_eff: float) -> float:
    """(2.7) C_gs = W C_ox (L_ov + 0.67 L_eff)."""
    return _finite("w", w, positive=True) * _finite("c_ox", c_ox, positive=True) * (
        _finite("l_ov", l_ov, nonnegative=True) + 0.67 * _finite("l_eff", l_eff, positive=True))


def junction_cap(cj0: float, v_reverse: float, phi0: float, m: float = 0.5) -> float:
    """(2.10) C_j = C_j0 / (1 + V_R / Phi_0)^m, per unit area (m = 1/2 for the abrupt junction of the
    thesis; the kit's grading coefficient may be given instead)."""
    v = _finite("v_reverse", v_reverse)
    p = _finite("phi0", phi0, positive=True)
    if v <= -p:
        raise EmiError(f"junction forward-biased beyond its built-in potential: V_R = {v}, Phi_0 = {p}")
    return _finite("cj0", cj0, nonnegative=True) / (1 + v / p) ** _finite("m", m, positive=True)


def junction_area(h: float, t: float, w: float) -> float:
    """(2.14) area of one source or drain well against the bulk: A = 2 h t + 2 h W + t W."""
    h, t, w = (_finite(n, x, nonnegative=True) for n, x in (("h", h), ("t", t), ("w", w)))
    return 2 * h * t + 2 * h * w + t * w


def pair_source_area(h: float, t: float, w_half: float, wells: int = 4) -> float:
    """(2.15) the pair's source junctions: four half-width devices in a cross-interleaved common
    centroid give A_sb12 = 4 (2 h t + 2 h W + t W). `wells` counts the source wells as drawn (shared
    sources reduce it)."""
    if int(wells) != wells or wells < 1:
        raise EmiError(f"wells must be a whole number of source wells, got {wells!r}")
    return wells * junction_area(h, t, w_half)


def tail_capacitance(cj: float, a_sb_pair: float, a_db_tail: float, c_sidewall: float = 0.0) -> float:
    """(2.18) C_T = C_j (A_sb12 + A_db3), plus any perimeter or overlap capacitance given apart."""
    return _finite("cj", cj, nonnegative=True) * (
        _finite("a_sb_pair", a_sb_pair, nonnegative=True) + _finite("a_db_tail", a_db_tail, nonnegative=True)
    ) + _finite("c_sidewall", c_sidewall, nonnegative=True)


def tail_admittance(freq: float, gm: float, c_gs: float, c_t: float, c_quiet: float = 0.0,
                    r0: float = math.inf) -> complex:
    """(2.6) Y(s) = i_T / v_CM = 2 g_m C_T s / (2 g_m + (2 C_gs + C_T) s).

    c_quiet is capacitance from the tail node to a node that the disturbance does not move (for
    horiref's pMOS pair: its well to the substrate); it joins 2 C_gs. A finite r0 (the tail
    source's output resistance) gives Brignone's eq. 2.17 with C_T's far end at the disturbed rail:
    Y = 2 g_m (s C_T R0 + 1) / (s (2 C_gs + C_T) R0 + 2 g_m R0 + 1)."""
    f = _finite("freq", freq, positive=True)
    gm = _finite("gm", gm, positive=True)
    c_gs = _finite("c_gs", c_gs, nonnegative=True)
    c_t = _finite("c_t", c_t, nonnegative=True)
    c_quiet = _finite("c_quiet", c_quiet, nonnegative=True)
    s = 2j * math.pi * f
    if math.isinf(r0):
        return 2 * gm * c_t * s / (2 * gm + (2 * c_gs + c_quiet + c_t) * s)
    r0 = _finite("r0", r0, positive=True)
    return 2 * gm * (s * c_t * r0 + 1) / (s * (2 * c_gs + c_quiet + c_t) * r0 + 2 * gm * r0 + 1)


def offset_current(gp: float, v_d_pk: float, v_cm_pk: float, y: complex, phi: float = 0.0) -> float:
    """(2.3) i_OS = (g_p / 2) V_Dpk V_CMpk |Y| cos(phi + angle(Y)); phi is the phase of the
    common-mode disturbance against the differential one, in radians."""
    return (_finite("gp", gp, positive=True) / 2 * _finite("v_d_pk", v_d_pk, nonnegative=True)
            * _finite("v_cm_pk", v_cm_pk, nonnegative=True) * abs(y) * math.cos(_finite("phi", phi) + cmath.phase(y)))


def offset_voltage(i_os: float, gm: float) -> float:
    """(2.1) V_OS = i_OS / g_m, input-referred."""
    return _finite("i_os", i_os) / _finite("gm", gm, positive=True)


@dataclass(frozen=True)
class Pair:
    """A differential pair as drawn: bias, small-signal figures and the tail node's capacitances."""
    i_tail: float          # A, DC tail current I_T
    gm: float              # S, each device's transconductance at I_T/2
    gp: float              # 1/V, the pair's second-order coefficient (gp_weak or gp_strong)
    c_gs: float            # F, each device's gate-source capacitance (both halves of it)
    c_t: float             # F, tail node to the disturbed rail (2.18)
    c_quiet: float = 0.0   # F, tail node to a quiet node (the pair's well to the substrate)
    r0: float = math.inf   # ohm, tail source output resistance
    gm_tail: float = 0.0   # S, the tail device's transconductance (its gate's RF against its source)

    def y(self, freq: float) -> complex:
        return tail_admittance(freq, self.gm, self.c_gs, self.c_t, self.c_quiet, self.r0)

    def tail_current(self, freq: float, v_cm: complex, v_sg_tail: complex = 0j) -> complex:
        """(tail gate) the RF tail current as a phasor: Y v_CM plus the tail gate's g_m,T v_sg,T,
        divided at the tail node between the pair (2 g_m) and its capacitances."""
        f = _finite("freq", freq, positive=True)
        s = 2j * math.pi * f
        g_r0 = 0.0 if math.isinf(self.r0) else 1.0 / self.r0
        share = 2 * self.gm / (2 * self.gm + g_r0 + s * (2 * self.c_gs + self.c_quiet + self.c_t))
        return self.y(f) * complex(v_cm) + _finite("gm_tail", self.gm_tail, nonnegative=True) * complex(v_sg_tail) * share

    def offset_signed(self, freq: float, v_d: complex, v_cm: complex, v_sg_tail: complex = 0j) -> float:
        """(2.3, 2.1) the signed input-referred offset V_OS = (g_p / 2) Re(conj(V_D) I_T) / g_m in volts,
        from the phasors of the differential RF V_D, the common-mode (supply) RF V_CM and the tail
        gate's RF v_sg,T (source minus gate), all at freq."""
        i_t = self.tail_current(freq, v_cm, v_sg_tail)
        return offset_voltage(self.gp / 2 * (complex(v_d).conjugate() * i_t).real, self.gm)

    def loop_input_shift(self, freq: float, v_d: complex, v_cm: complex, v_sg_tail: complex = 0j) -> float:
        """The DC shift of the pair's differential input that a loop around it makes: -V_OS."""
        return -self.offset_signed(freq, v_d, v_cm, v_sg_tail)

    def offset(self, freq: float, v_d_pk: float, v_cm_pk: float, phi: float = 0.0) -> float:
        """Input-referred rectified offset V_OS in volts at one frequency (2.1, 2.3)."""
        return offset_voltage(offset_current(self.gp, v_d_pk, v_cm_pk, self.y(freq), phi), self.gm)

    def offset_bound(self, freq: float, v_d_pk: float, v_cm_pk: float) -> float:
        """The largest |V_OS| over the unknown phase (cos = 1)."""
        return abs(offset_voltage(self.gp / 2 * v_d_pk * v_cm_pk * abs(self.y(freq)), self.gm))


# ---------------------------------------------------------------- the bandgap core's diodes (R2)

def bessel_i0(x: float) -> float:
    """Modified Bessel function of the first kind, order zero: sum of (x^2/4)^k / (k!)^2."""
    x = _finite("x", x)
    term, total, k = 1.0, 1.0, 0
    while term > 1e-17 * total:
        k += 1
        term *= (x * x / 4.0) / (k * k)
        total += term
        if k > 500:
            raise EmiError(f"I0({x}) does not converge")
    return total


def diode_rectified_shift(v_pk: float, temp_c: float) -> float:
    """(diode) dV = V_T ln I0(v_pk / V_T): the fall of a current-fed diode's DC voltage under an RF
    voltage of peak v_pk across it, at temp_c degrees C. Positive: the DC voltage falls."""
    v_pk = _finite("v_pk", v_pk, nonnegative=True)
    vt = thermal_voltage(temp_c)
    return vt * math.log(bessel_i0(v_pk / vt))


def kuijk_vbg_shift(v_q1_pk: float, v_q2_pk: float, r2_over_r1: float, temp_c: float) -> float:
    """The Kuijk core's VBG shift in volts (signed) from the RF across Q1 (node VA) and across the
    Q2 bank (node VE2): -(1 + R2/R1) dV1 + (R2/R1) dV2."""
    k = _finite("r2_over_r1", r2_over_r1, positive=True)
    return -(1.0 + k) * diode_rectified_shift(v_q1_pk, temp_c) + k * diode_rectified_shift(v_q2_pk, temp_c)


# cells/hr_bgcore.spice: R2 = 392 um as 8 drawn segments of 49 um (8 head pairs), R1 = 53 um (one),
# all w = 0.5 um; with a sheet of ~260 ohm and 2 x 35 ohm um / w of heads a segment:
# (260 x 784 + 8 x 140) / (260 x 106 + 140) = 7.40.
BG_R2_OVER_R1 = 7.40


# ---------------------------------------------------------------- the measurement of a waveform

@dataclass(frozen=True)
class Shift:
    off: float        # average over the RF-off window
    on: float         # average over the RF-on window
    shift_pct: float  # 100 (on / off - 1)


def _record(t: Sequence[float], y: Sequence[float]) -> tuple[list[float], list[float]]:
    if t is None or y is None:
        raise EmiError("the record is missing")
    t = list(t)
    y = list(y)
    if len(t) != len(y):
        raise EmiError(f"the record's time and value columns differ in length ({len(t)} against {len(y)})")
    if len(t) < 3:
        raise EmiError(f"the record holds {len(t)} points, too few to average")
    t = [_finite("time point", x) for x in t]
    y = [_finite("sample", x) for x in y]
    for a, b in zip(t, t[1:]):
        if not b > a:
            raise EmiError(f"the record's time does not rise: {a} then {b}")
    return t, y


def window_average(t: Sequence[float], y: Sequence[float], start: float, stop: float) -> float:
    """Time average of a waveform sampled at uneven steps (trapezoids), over [start, stop], which must
    lie inside the record; values at the window's edges are interpolated."""
    t, y = _record(t, y)
    start = _finite("window start", start)
    stop = _finite("window stop", stop)
    if not stop > start:
        raise EmiError(f"the window [{start}, {stop}] is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise EmiError(f"the window [{start}, {stop}] leaves the record [{t[0]}, {t[-1]}]")

    def at(x: float) -> float:
        lo, hi = 0, len(t) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= x:
                lo = mid
            else:
                hi = mid
        return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])

    xs = [start] + [x for x in t if start < x < stop] + [stop]
    vs = [at(start)] + [v for x, v in zip(t, y) if start < x < stop] + [at(stop)]
    area = sum((x1 - x0) * (v0 + v1) / 2 for x0, x1, v0, v1 in zip(xs, xs[1:], vs, vs[1:]))
    return area / (stop - start)


def average_shift(t: Sequence[float], y: Sequence[float], off: tuple[float, float],
                  on: tuple[float, float]) -> Shift:
    """The average output shift caused by RF: the mean over the RF-on window against the mean over
    the RF-off window, both after settling, in percent of the RF-off mean (signed: a rise is +)."""
    a_off = window_average(t, y, *off)
    a_on = window_average(t, y, *on)
    if a_off == 0:
        raise EmiError("the RF-off average is zero; no relative shift exists")
    return Shift(a_off, a_on, 100.0 * (a_on / a_off - 1.0))


def whole_periods(window: tuple[float, float], freq: float) -> tuple[float, float]:
    """The window's end part that holds a whole number of RF periods (as many as fit, at least one):
    an average over it holds no part of a period. A window shorter than one period fails."""
    lo, hi = (_finite("window start", window[0]), _finite("window stop", window[1]))
    f = _finite("freq", freq, positive=True)
    n = math.floor((hi - lo) * f * (1 + 1e-9))
    if n < 1:
        raise EmiError(f"the window [{lo}, {hi}] is shorter than one RF period ({1 / f} s)")
    return hi - n / f, hi


def phasor(t: Sequence[float], y: Sequence[float], freq: float, window: tuple[float, float]) -> complex:
    """The RF fundamental of a waveform as a complex peak amplitude (y ~ Re(A e^{j w t})), from
    (2/T) times the integral of y e^{-j w t} over the whole periods at the window's end (trapezoids)."""
    t, y = _record(t, y)
    lo, hi = whole_periods(window, freq)
    if lo < t[0] or hi > t[-1]:
        raise EmiError(f"the window [{lo}, {hi}] leaves the record [{t[0]}, {t[-1]}]")
    w = 2 * math.pi * freq
    inner = [(x, v) for x, v in zip(t, y) if lo < x < hi]
    if len(inner) < 8:
        raise EmiError(f"too few points ({len(inner)}) in [{lo}, {hi}] for a phasor")

    def at(x: float) -> float:  # linear between the samples around x
        k = max(i for i, ti in enumerate(t) if ti <= x) if x < t[-1] else len(t) - 2
        return y[k] + (y[k + 1] - y[k]) * (x - t[k]) / (t[k + 1] - t[k])

    pts = [(lo, at(lo))] + inner + [(hi, at(hi))]
    mean = sum((x1 - x0) * (v0 + v1) / 2 for (x0, v0), (x1, v1) in zip(pts, pts[1:])) / (hi - lo)
    acc = 0j
    for (x0, v0), (x1, v1) in zip(pts, pts[1:]):
        acc += (x1 - x0) * ((v0 - mean) * cmath.exp(-1j * w * x0) + (v1 - mean) * cmath.exp(-1j * w * x1)) / 2
    return 2 * acc / (hi - lo)


def read_wrdata(path: str) -> dict[str, tuple[list[float], list[float]]]:
    """Read an ngspice `wrdata` file whose first line names its columns (`set wr_vecnames`,
    `set wr_singlescale`): the first column is time, the others are vectors. Any line that does not
    parse fails."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise EmiError(f"cannot read the record {path}: {e}") from None
    if len(lines) < 2:
        raise EmiError(f"the record {path} is empty")
    names = lines[0]
    if len(names) < 2:
        raise EmiError(f"the record {path} names no vector beside time")
    cols: list[list[float]] = [[] for _ in names]
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise EmiError(f"line {k} of {path} has {len(row)} fields, not {len(names)}")
        for c, x in zip(cols, row):
            try:
                c.append(float(x))
            except ValueError:
                raise EmiError(f"line {k} of {path} holds {x!r}, not a number") from None
    return {n: (cols[0], c) for n, c in zip(names[1:], cols[1:])}


# ---------------------------------------------------------------- horiref's EA pair as drawn
# cells/hr_ea.spice: four half-width sg13_hv_pmos, W = 10 um, L = 2 um each, in a cross-interleaved
# common centroid; the pair's n-well is tied to the common source (tail node); tail 2.0 uA.
# Kit PSP junction parameters of the hv pMOS (sg13g2_moshv_parm.lib): bottom 0.81 fF/um^2,
# built-in 0.726 V, grading 0.331. Reverse bias of the tail's drain junction VDD - V(tail) = 2.0 V
# at tt.
EA_I_TAIL = 2.0e-6                                   # A
EA_N = 1.35                                          # weak-inversion slope factor, hv pMOS
EA_CJ = junction_cap(0.81e-3, 2.0, 0.726, m=0.331)   # F/m^2, 0.52 fF/um^2
EA_A_SB_PAIR = 0.0           # m^2: the sources sit in their own well, their junctions are shorted (2.15 -> 0)
EA_A_DB_TAIL = 0.76e-12      # m^2: the tail's centre drain as drawn (ad of the tail instance), in the VDD well
EA_C_TAIL_EXTRA = 1.1e-15    # F: tail drain sidewall and gate edge 0.1 fF, tail Cgd (gate on VDD) 1.0 fF
EA_C_GS = 53e-15             # F: each side's gate capacitance to the tail node (weak inversion, overlap incl.)
EA_C_QUIET = 11e-15          # F: the pair's drains to their well (quiet nodes); the well-to-substrate adds more
EA_R0 = 20e6                 # ohm: the tail source's output resistance (~50 nS)
# The tail MT (sg13_hv_pmos W/L 4/4, ng = 2) at 2.0 uA, drain at 1.3 V: g_m,T from an operating
# point of the kit's tt model (a scratch deck, the device fed its current as a diode and copied):
# 11.9 uS at -40 C, 10.3 uS at 27 C, 8.4 uS at 125 C (moderate inversion, IC ~ 20).
EA_GM_TAIL = {-40.0: 11.9e-6, 27.0: 10.3e-6, 125.0: 8.4e-6}

EA_PAIR = Pair(
    i_tail=EA_I_TAIL,
    gm=gm_weak(EA_I_TAIL, EA_N),
    gp=gp_weak(EA_N),
    c_gs=EA_C_GS,
    c_t=tail_capacitance(EA_CJ, EA_A_SB_PAIR, EA_A_DB_TAIL, EA_C_TAIL_EXTRA),
    c_quiet=EA_C_QUIET,
    r0=EA_R0,
    gm_tail=EA_GM_TAIL[27.0],
)


# The same pair with what the C-only extraction of the drawn cell (layout/hr_ea.py) adds: the
# pair's and the tail's junction areas came out as the schematic states them (as 1.9 p, ad 3.4 p
# per half; tail ad 0.76 p), and the wiring adds ~1.0 fF from TAIL to VDD (0.28 fF direct, 0.71 fF
# to IBN, which CB holds to VDD) to C_T, and ~15.9 fF from TAIL to quiet nodes (11.3 fF to the two
# gates' nets INPF/INNF, 4.6 fF to f1/f2). The pair's well-to-substrate capacitance (407 um^2) is
# in neither version: the extraction leaves it out, and it would only add to the quiet side.
EA_C_TAIL_WIRING = 1.0e-15   # F, TAIL to VDD (extraction)
EA_C_QUIET_WIRING = 15.9e-15  # F, TAIL to quiet nodes (extraction)

EA_PAIR_DRAWN = Pair(
    i_tail=EA_I_TAIL,
    gm=gm_weak(EA_I_TAIL, EA_N),
    gp=gp_weak(EA_N),
    c_gs=EA_C_GS,
    c_t=tail_capacitance(EA_CJ, EA_A_SB_PAIR, EA_A_DB_TAIL, EA_C_TAIL_EXTRA + EA_C_TAIL_WIRING),
    c_quiet=EA_C_QUIET + EA_C_QUIET_WIRING,
    r0=EA_R0,
    gm_tail=EA_GM_TAIL[27.0],
)


# ---------------------------------------------------------------- horiref's bandgap amplifier pair
# cells/hr_bgamp.spice: M1/M2 sg13_hv_pmos W/L = 32/8 um (4 fingers), well on the common source,
# tail MPT 1.0 uA with a centre drain (ad = 1.52 um^2). Its offset reaches VBG x(1 + R2/R1) ~ 8.4.
BG_I_TAIL = 1.0e-6
BG_PAIR = Pair(
    i_tail=BG_I_TAIL,
    gm=gm_weak(BG_I_TAIL, EA_N),
    gp=gp_weak(EA_N),
    c_gs=0.25 * 4.97e-3 * 256e-12 + 5.6e-15,     # F: 0.25 Cox W L + overlap, weak inversion
    c_t=tail_capacitance(EA_CJ, 0.0, 1.52e-12, 1.6e-15),
    r0=20e6,
    gm_tail=9.2e-6,
)
# The tail MPT (sg13_hv_pmos W/L 8/4, ng = 2) at 1.0 uA, as EA_GM_TAIL: 10.8, 9.2, 7.5 uS.
BG_GM_TAIL = {-40.0: 10.8e-6, 27.0: 9.2e-6, 125.0: 7.5e-6}


def at_temperature(table: dict[float, float], temp_c: float) -> float:
    """A figure tabulated at a few temperatures, linear between them (held beyond the ends)."""
    temp_c = _finite("temp_c", temp_c)
    pts = sorted(table.items())
    if temp_c <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if temp_c <= t1:
            return v0 + (v1 - v0) * (temp_c - t0) / (t1 - t0)
    return pts[-1][1]


def pair_at(pair: Pair, temp_c: float, gm_tail_table: dict[float, float], n: float = EA_N) -> Pair:
    """The pair at another temperature: its g_m (2.2) and g_p (2.5) at temp_c, its tail's g_m,T
    from the table; the capacitances as at 27 C."""
    import dataclasses
    return dataclasses.replace(pair, gm=gm_weak(pair.i_tail, n, temp_c), gp=gp_weak(n, temp_c),
                               gm_tail=at_temperature(gm_tail_table, temp_c))
