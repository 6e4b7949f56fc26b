"""Error and noise model of horiref (product code).

Each output k sinks the string current, copied by the pass pair and mirrored by the distribution:

    I_str(T, V)  = (VTAP(T, V) + V_os(T, V)) / R_tap(T, code)                        (1)
    I_k(T, V)    = I_str(T, V) * copy(T, V) * mirror_k(T, V) + I_leak,k(T, V)          (2)

    VTAP     the bandgap's tap (hr_bandgap alone): its temperature law, its line term (the
             supply V) and the bandgap amplifier's offset at the loop's equilibrium are in it
    V_os     the V-to-I loop's error referred to VTAP, SENSE - VTAP (hr_ea's offset and finite
             gain, hr_vtoi's leaves alone at code 16), with its line term
    R_tap    R(tap k -> VSS) of the rppd string at each code and temperature (hr_trim alone)
    copy     IMIR / ISTR of the pass pair (hr_pass in the loop), with its line term
    mirror_k (IOUTk - I_leak,k) / IIN of hr_dist into the standard next-stage load at VLOAD = V
             (the load term: each output sits where the load puts it)
    I_leak,k IOUTk with IIN = 0: the output's junction leakage (and the 1 pS rshunt of the
             whole-circuit fixture, which the block benches share)

The parameters are tables on a grid of temperatures (-40..125 C) and supplies (2.7..3.6 V) from
the block benches at one process corner (benches/model_run.py writes them as JSON; `load` reads
them and refuses a missing, non-numeric, non-finite or wrongly signed entry).

Trim. The part is trimmed at 27 C and 3.3 V by horiref/trim.py's own procedure: `ModelPart` gives
trim.trim() its measure(code) (IOUT0 of eq. 2 at 27 C, 3.3 V) and set(code), so the quantisation
and the corrective steps are the production trim's. After the trim each output's error is
100 (I_k / 10 uA - 1) % over the grid; the total error is the worst |error| of the four outputs
over every point (`total_error`).

Yield. A virtual population (`population`, >= 1e5 parts, fixed numpy seed) draws each part's
mismatch from the sigmas measured with mismatch seeds at the same corner:
    VTAP  * (1 + a_bg + b_bg (T - 27 C))           bandgap (amplifier offset x gain, core)
    V_os  + a_ea + b_ea (T - 27 C)                 error amplifier offset and its drift
    copy  * (1 + a_cp + b_cp (T - 27 C))           pass pair
    mirror_k * (1 + a_c + a_k + (b_c + b_k)(T - 27 C))   distribution: common (input device) and each output's own
    R_tap(code) = R_bot (1 + e_bot) + sum_{i >= code} dR_i (1 + e_i)   string segments and bottom
each a and b (and e) normal with zero mean and its own sigma, independent. Each part is trimmed
by `trim_table`, the trim procedure of trim.py written for arrays (tests/test_model.py checks it
against trim.trim() part by part); a part whose trim fails or whose total error exceeds 5 % (the
total-error row) is a loss. The stretch figure is the 99.73rd percentile of the trimmed parts'
total error (a percentile of the population, not an RSS of budget terms).

Spread against whole-circuit samples (F4, M3). The population's untrimmed spread is set by the
block sigmas; `spread` gives two of its figures at the corner, each part at mid-code (16) and
3.3 V as drawn by `population` (same seed, same order):
    untrimmed error  e_u = 100 (IOUT0(27 C) / 10 uA - 1) %
    slope            s   = (IOUT0(125 C) - IOUT0(-40 C)) / (IOUT0(27 C) x 165 K), ppm/K
and their standard deviations. They are compared with the same figures of n whole-circuit
mismatch samples at the same corner (benches/trim_run.py trim_mc_spread, `make mc300`) by the
ratio r = sigma_model / sigma_samples. The model's sigmas rest on the block sigmas from m seeds
(each an rms about zero, m degrees of freedom; their sum has at least m), the samples' sigma on
n - 1, so for normal draws
    sd(ln r) = sqrt(1 / (2 m) + 1 / (2 (n - 1)))                                           (4)
and the comparison holds while |ln r| <= 3 sd(ln r) (`sigma_ratio_z`, `sigma_ratio_bound`):
0.78..1.28 for m = 100, n = 300; 0.74..1.35 for m = n = 100. A model with half or double the
true spread (|ln r| = 0.69) lies 8.5 sd outside at 100 and 300.

IPTAT (rev 4). hr_bgcore's array holds Q1 as K = 6 unit npn13G2, Q2 as N2 = 48 and IPTAT's copies
as NC = 30 (base on VA, emitter on VSS, collectors on PC, held near V_BE by hr_ptat's HV NMOS
cascode). Both branches carry I_R1 (equal R2a, R2b; VA = VB + V_os,bg); the copies sit at Q1's V_BE:
    NF(T)    = nf (1 + tnf (T - 27 C))                               kit's forward ideality
    rho      = ln(N2 (1 + e_2) / (K (1 + e_1)))     (ln 8)           Q2 bank against Q1 bank
    A        = (1 + e_c) / (1 + e_1)                                  the copies' area against Q1's
    h        = ln[(1 + 1/beta) / (1 + (1 + 5 A)/beta)]               the copies' base current on VA
    dVBE     = NF VT (rho + h) / (1 - NF VT k_e / ver)                reverse Early (ver) of the pair
    I_R1     = (dVBE - V_os,bg) / R1(T)
    IPTAT    = 5 A I_R1 / (1 + (1 + 5 A)/beta) * (1 + (V_PC - V_BE)/vef) * line(T, V)      (5)
    e_1, e_2, e_c  the mean area error of Q1's K, Q2's N2 and the copies' NC units (the kit's 10 %
             per instance: sigma 10 %/sqrt(units)); k_e = dq_je/dV_BE, the kit's normalised
             base-emitter depletion charge's slope (pe, me, fc); beta = Ic/Ib of a Q1 unit
    R1(T), beta(T), V_BE = VA, V_PC, V_os,bg = VA - VB at 3.3 V and the line term
    line(T, V) = IPTAT(T, V) / IPTAT(T, 3.3 V) from the bandgap deck (hr_bandgap with IPTAT loaded,
    benches/model_bg.sp); the mismatch of V_os,bg and R1 from its seeds. Left out: R2a/R2b mismatch
    and V_os,bg / R2 (I_R1 taken for both branches), Q2's beta at its lower density in h (3e-4 in
    the log), the cascode's leakage. IPTAT is not trimmed: its figures are the value at 27 C, 3.3 V
    against 10 uA +-20 %, and its slope d ln IPTAT / dT at 27 C against 3333 ppm/K +-15 % (the
    Modes table); `iptat_population` gives their yield and 99.73rd percentiles.

Noise. 0.1-10 Hz output noise from .noise of three blocks (ngspice's own integral):
    i_n^2 = (v_n,bg / R_tap * copy * mirror_0)^2 + (i_n,vi * mirror_0)^2 + i_n,dist^2         (3)
v_n,bg the bandgap's VTAP noise, i_n,vi the loop's IMIR noise with a noiseless VTAP, i_n,dist
hr_dist's IOUT0 noise with a noiseless IIN; peak to peak = 6.6 x rms, in ppm of 10 uA.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path
from typing import Sequence

import numpy as np

from horiref import trim as _trim

TARGET = _trim.TARGET           # 10 uA
T_TRIM = 27.0                   # C, the production trim's temperature
V_TRIM = 3.3                    # V, its supply
N_CODES = 32
N_OUT = 4
LIMIT_PCT = 5.0                 # total error after trim, the specification's row
PP_PER_RMS = 6.6                # peak to peak of Gaussian noise, 99.9 % of the time
PERCENTILE = 99.73              # the population figure (3 sigma of a normal distribution)
SLOPE_TEMPS = (-40.0, 125.0)    # C, the ends of the slope (eq. 4's figures)
Z_MAX = 3.0                     # the spread comparison's bound, in sd(ln r) of eq. 4


class ModelError(ValueError):
    """A parameter file that the model cannot use."""


# ----------------------------------------------------------------------------- parameters

@dataclass(frozen=True)
class Sigmas:
    """Mismatch sigmas at one corner (zero-mean normal; relative values are fractions, not %)."""
    vtap_rel: float                  # VTAP at 27 C
    vtap_drift_rel_per_k: float      # its slope over temperature
    vos_ea_v: float                  # loop offset referred to VTAP, V
    vos_ea_drift_v_per_k: float      # V/K
    copy_rel: float                  # IMIR/ISTR
    copy_drift_rel_per_k: float
    mirror_common_rel: float         # IOUTk/IIN, part shared by the four outputs
    mirror_common_drift_rel_per_k: float
    mirror_each_rel: float           # IOUTk/IIN, each output's own part
    mirror_each_drift_rel_per_k: float
    segment_rel: float               # each string segment dR_i (tap i -> tap i+1)
    bottom_rel: float                # the string's bottom R(tap 31 -> VSS)


@dataclass(frozen=True)
class Params:
    temps_c: np.ndarray       # (nT,) increasing, holds 27
    supplies_v: np.ndarray    # (nV,) increasing, holds 3.3
    vtap_v: np.ndarray        # (nT, nV) > 0
    vos_ea_v: np.ndarray      # (nT, nV) either sign
    r_tap_ohm: np.ndarray     # (32, nT) > 0, falling with code
    copy: np.ndarray          # (nT, nV) > 0
    mirror: np.ndarray        # (4, nT, nV) > 0
    leak_a: np.ndarray        # (4, nT, nV) >= 0 (to the solver's floor)
    sigma: Sigmas
    ptat: "PtatParams | None" = None     # IPTAT's parameters (rev 4 cells); None in a file before them

    @property
    def i_trim(self) -> tuple[int, int]:
        return _index(self.temps_c, T_TRIM, "temps_c"), _index(self.supplies_v, V_TRIM, "supplies_v")


LEAK_FLOOR = -1e-15     # A: a leakage below -1 fA is a wrong sign, not solver noise


def _index(grid: np.ndarray, value: float, name: str) -> int:
    hits = np.flatnonzero(np.abs(grid - value) < 1e-9)
    if len(hits) != 1:
        raise ModelError(f"{name} must hold {value} once, got {list(grid)}")
    return int(hits[0])


def _number(name: str, x) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ModelError(f"{name}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise ModelError(f"{name}: not finite ({x!r})")
    return x


def _array(name: str, x, shape: tuple[int, ...]) -> np.ndarray:
    """A nested list of numbers of exactly this shape."""
    def walk(v, depth, path):
        if depth == len(shape):
            return _number(path, v)
        if not isinstance(v, list) or len(v) != shape[depth]:
            raise ModelError(f"{path}: expected a list of {shape[depth]} (shape {shape}), got {v!r:.60}")
        return [walk(e, depth + 1, f"{path}[{i}]") for i, e in enumerate(v)]
    return np.array(walk(x, 0, name), dtype=float)


KEYS = ("temps_c", "supplies_v", "vtap_v", "vos_ea_v", "r_tap_ohm", "copy", "mirror", "leak_a", "sigma")
OPTIONAL_KEYS = ("ptat",)       # a parameter file of the cells before rev 4 has no IPTAT


def from_dict(d: dict) -> Params:
    """Parameters from the bench's dictionary; every key present, nothing else, each value checked."""
    if not isinstance(d, dict):
        raise ModelError("the parameter file must hold one object")
    missing = [k for k in KEYS if k not in d]
    extra = [k for k in d if k not in KEYS + OPTIONAL_KEYS]
    if missing or extra:
        raise ModelError(f"parameter keys: missing {missing}, unknown {extra}")
    if not isinstance(d["temps_c"], list) or not isinstance(d["supplies_v"], list):
        raise ModelError("temps_c and supplies_v must be lists")
    nt, nv = len(d["temps_c"]), len(d["supplies_v"])
    temps = _array("temps_c", d["temps_c"], (nt,))
    supplies = _array("supplies_v", d["supplies_v"], (nv,))
    if nt < 2 or nv < 1 or np.any(np.diff(temps) <= 0) or np.any(np.diff(supplies) <= 0):
        raise ModelError("temps_c (two or more) and supplies_v must be strictly increasing")
    if np.any(supplies <= 0):
        raise ModelError("supplies_v must be positive")
    p = dict(temps_c=temps, supplies_v=supplies,
             vtap_v=_array("vtap_v", d["vtap_v"], (nt, nv)),
             vos_ea_v=_array("vos_ea_v", d["vos_ea_v"], (nt, nv)),
             r_tap_ohm=_array("r_tap_ohm", d["r_tap_ohm"], (N_CODES, nt)),
             copy=_array("copy", d["copy"], (nt, nv)),
             mirror=_array("mirror", d["mirror"], (N_OUT, nt, nv)),
             leak_a=_array("leak_a", d["leak_a"], (N_OUT, nt, nv)))
    for name in ("vtap_v", "r_tap_ohm", "copy", "mirror"):
        if np.any(p[name] <= 0):
            raise ModelError(f"{name} must be positive everywhere")
    if np.any(np.diff(p["r_tap_ohm"], axis=0) >= 0):
        raise ModelError("r_tap_ohm must fall with code at every temperature (tap 0 = TOP)")
    if np.any(p["leak_a"] < LEAK_FLOOR):
        raise ModelError("leak_a: an output's leakage flows into the sink (>= 0)")
    s = d["sigma"]
    names = [f.name for f in fields(Sigmas)]
    if not isinstance(s, dict) or sorted(s) != sorted(names):
        raise ModelError(f"sigma must hold exactly {names}")
    sig = {}
    for k in names:
        sig[k] = _number(f"sigma.{k}", s[k])
        if sig[k] < 0:
            raise ModelError(f"sigma.{k} must not be negative")
    ptat = _ptat_from_dict(d["ptat"], nt, nv) if "ptat" in d else None
    params = Params(**p, sigma=Sigmas(**sig), ptat=ptat)
    params.i_trim   # raises unless 27 C and 3.3 V are on the grid
    return params


def to_dict(p: Params) -> dict:
    d = {k: getattr(p, k).tolist() for k in KEYS if k != "sigma"}
    d["sigma"] = {f.name: getattr(p.sigma, f.name) for f in fields(Sigmas)}
    if p.ptat is not None:
        d["ptat"] = {k: getattr(p.ptat, k).tolist() for k in PTAT_KEYS if k != "sigma"}
        d["ptat"]["sigma"] = {f.name: getattr(p.ptat.sigma, f.name) for f in fields(PtatSigmas)}
    return d


def load(path: str | Path) -> Params:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ModelError(f"cannot read the parameter file {path}: {e}") from None
    try:
        d = json.loads(text, parse_constant=lambda c: (_ for _ in ()).throw(ModelError(f"{c} in {path}")))
    except json.JSONDecodeError as e:
        raise ModelError(f"{path} is not JSON: {e}") from None
    return from_dict(d)


def save(p: Params, path: str | Path) -> None:
    Path(path).write_text(json.dumps(to_dict(p), indent=1))


# ----------------------------------------------------------------------------- the equations

def string_current(p: Params, code: int) -> np.ndarray:
    """Eq. 1, (nT, nV): I_str = (VTAP + V_os) / R_tap(T, code)."""
    return (p.vtap_v + p.vos_ea_v) / p.r_tap_ohm[code][:, None]


def currents(p: Params, code: int) -> np.ndarray:
    """Eq. 2, (4, nT, nV): I_k = I_str * copy * mirror_k + I_leak,k."""
    return string_current(p, code)[None] * p.copy[None] * p.mirror + p.leak_a


def error_pct(i) -> np.ndarray:
    return 100.0 * (np.asarray(i) / TARGET - 1.0)


class ModelPart:
    """The nominal part for trim.trim(): measure(code) is IOUT0 at 27 C and 3.3 V."""

    def __init__(self, p: Params):
        self.p = p
        self.code = None
        self.measured: list[int] = []

    def measure(self, code: int) -> float:
        _trim.check_code(code)
        self.measured.append(code)
        it, iv = self.p.i_trim
        return float(currents(self.p, code)[0, it, iv])

    def set(self, code: int) -> None:
        self.code = _trim.check_code(code)


def worst(errors_pct: np.ndarray) -> tuple[float, tuple[int, ...]]:
    """The largest |error| and its index (output, temperature, supply) in an array of errors."""
    a = np.abs(np.asarray(errors_pct, dtype=float))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError("no finite errors to take the worst of")
    idx = np.unravel_index(int(np.argmax(a)), a.shape)
    return float(a[idx]), tuple(int(i) for i in idx)


@dataclass
class TotalError:
    trim: _trim.TrimResult
    errors_pct: np.ndarray      # (4, nT, nV) after the trim
    worst_pct: float
    where: tuple                # (output, temperature C, supply V)


def total_error(p: Params) -> TotalError:
    """Trim the nominal part by trim.trim() at 27 C, 3.3 V, then its error over the grid."""
    part = ModelPart(p)
    result = _trim.trim(part.measure, part.set)
    if not result.ok:
        raise ModelError(f"the model part does not trim: {result.message}")
    errors = error_pct(currents(p, result.code))
    w, (k, it, iv) = worst(errors)
    return TotalError(result, errors, w, (k, float(p.temps_c[it]), float(p.supplies_v[iv])))


# ----------------------------------------------------------------------------- trim on arrays

def trim_table(i_code: np.ndarray, target: float = TARGET, tolerance: float = _trim.TOLERANCE,
               nominal_lsb: float = _trim.NOMINAL_LSB,
               max_corrections: int = _trim.MAX_CORRECTIONS) -> tuple[np.ndarray, np.ndarray]:
    """trim.trim() for many parts at once. i_code: (n, 32), each part's IOUT0 at every code (27 C,
    3.3 V). Returns (code, ok): the code each part ends at, and whether it passed the verify step.
    A part for which trim.trim() raises TrimError (a step of the wrong sign or under a quarter of the nominal,
    a first code outside 0..31) ends with ok False and code 16."""
    i = np.asarray(i_code, dtype=float)
    if i.ndim != 2 or i.shape[1] != N_CODES or not np.all(np.isfinite(i)) or np.any(i <= 0):
        raise ModelError("trim_table needs positive finite currents, shape (n, 32)")
    n = i.shape[0]
    rows = np.arange(n)
    i16, i17 = i[:, _trim.MID], i[:, _trim.MID + 1]
    lsb = i17 / i16 - 1.0
    bad = ~(lsb > 0) | (lsb < nominal_lsb / 4)
    ln_step = np.log1p(np.where(bad, nominal_lsb, lsb))
    code = _trim.MID + np.rint(np.log(target / i16) / ln_step).astype(np.int64)
    bad |= (code < _trim.LO) | (code > _trim.HI)
    code = np.where(bad, _trim.MID, code)
    current = i[rows, code]
    active = ~bad
    for _ in range(max_corrections):
        need = active & ~(np.abs(current / target - 1.0) <= tolerance)
        step = np.rint(np.log(target / current) / ln_step).astype(np.int64)
        step = np.where(step == 0, np.where(current < target, 1, -1), step)
        new = code + step
        leaves = need & ((new < _trim.LO) | (new > _trim.HI))
        move = need & ~leaves
        code = np.where(move, new, code)
        current = i[rows, code]
        active &= ~leaves
        bad |= leaves
    ok = ~bad & (np.abs(current / target - 1.0) <= tolerance)
    return code, ok


# ----------------------------------------------------------------------------- population

@dataclass
class Population:
    n: int
    seed: int
    code: np.ndarray            # (n,)
    ok: np.ndarray              # (n,) the trim passed its verify step (within 1 %)
    worst_pct: np.ndarray       # (n,) total error of each part
    yield_pct: float
    p_pct: float                # 99.73rd percentile of the trimmed parts' total error


def _draws(rng: np.random.Generator, s: Sigmas, n: int) -> dict:
    g = rng.standard_normal
    return dict(a_bg=s.vtap_rel * g(n), b_bg=s.vtap_drift_rel_per_k * g(n),
                a_ea=s.vos_ea_v * g(n), b_ea=s.vos_ea_drift_v_per_k * g(n),
                a_cp=s.copy_rel * g(n), b_cp=s.copy_drift_rel_per_k * g(n),
                a_mc=s.mirror_common_rel * g(n), b_mc=s.mirror_common_drift_rel_per_k * g(n),
                a_mk=s.mirror_each_rel * g((n, N_OUT)), b_mk=s.mirror_each_drift_rel_per_k * g((n, N_OUT)),
                e_seg=s.segment_rel * g((n, N_CODES - 1)), e_bot=s.bottom_rel * g(n))


def _string(p: Params, it: int, dr: dict) -> np.ndarray:
    """(n, 32): each part's R(tap k -> VSS) at temperature index it."""
    r = p.r_tap_ohm[:, it]
    seg = (r[:-1] - r[1:])[None, :] * (1.0 + dr["e_seg"])          # (n, 31)
    bottom = r[-1] * (1.0 + dr["e_bot"])                           # (n,)
    above = np.cumsum(seg[:, ::-1], axis=1)[:, ::-1]               # sum_{i >= k} dR_i, k = 0..30
    return np.concatenate([above, np.zeros((len(bottom), 1))], axis=1) + bottom[:, None]


def _part_currents(p: Params, dr: dict, it: int, iv: int, r_code: np.ndarray) -> np.ndarray:
    """(n, 4) at one grid point, eq. 1 and 2 with each part's draws; r_code (n,) or (n, m)."""
    dt = p.temps_c[it] - T_TRIM
    vtap = p.vtap_v[it, iv] * (1.0 + dr["a_bg"] + dr["b_bg"] * dt)
    vos = p.vos_ea_v[it, iv] + dr["a_ea"] + dr["b_ea"] * dt
    copy = p.copy[it, iv] * (1.0 + dr["a_cp"] + dr["b_cp"] * dt)
    mirror = p.mirror[:, it, iv][None, :] * (1.0 + dr["a_mc"][:, None] + dr["a_mk"]
                                             + (dr["b_mc"][:, None] + dr["b_mk"]) * dt)
    i_str = (vtap + vos) / r_code
    return i_str[:, None] * copy[:, None] * mirror + p.leak_a[:, it, iv][None, :]


def population(p: Params, n: int = 100_000, seed: int = 1) -> Population:
    if n < 1:
        raise ModelError("the population needs at least one part")
    rng = np.random.default_rng(seed)
    dr = _draws(rng, p.sigma, n)
    i_code = _trim_view(p, dr)
    code, ok = trim_table(i_code)
    rows = np.arange(n)
    worst_pct = np.zeros(n)
    for it in range(len(p.temps_c)):
        r_code = _string(p, it, dr)[rows, code]
        for iv in range(len(p.supplies_v)):
            e = np.abs(error_pct(_part_currents(p, dr, it, iv, r_code))).max(axis=1)
            worst_pct = np.maximum(worst_pct, e)
    good = ok & (worst_pct <= LIMIT_PCT)
    trimmed = worst_pct[ok]
    p_pct = float(np.percentile(trimmed, PERCENTILE)) if trimmed.size else float("inf")
    return Population(n, seed, code, ok, worst_pct, 100.0 * float(good.mean()), p_pct)


def _trim_view(p: Params, dr: dict) -> np.ndarray:
    """(n, 32): each part's IOUT0 at every code, 27 C and 3.3 V (what the trim measures)."""
    it0, iv0 = p.i_trim
    r27 = _string(p, it0, dr)
    out = np.empty((r27.shape[0], N_CODES))
    for c in range(N_CODES):
        out[:, c] = _part_currents(p, dr, it0, iv0, r27[:, c])[:, 0]
    return out


def part_currents_at_trim(p: Params, n: int, seed: int) -> np.ndarray:
    """(n, 32): the population's IOUT0 at every code, 27 C and 3.3 V, drawn as population() draws
    them (same seed, same order); for the check of trim_table against trim.trim()."""
    return _trim_view(p, _draws(np.random.default_rng(seed), p.sigma, n))


# ----------------------------------------------------------------------------- spread against samples

@dataclass
class Spread:
    n: int
    untrimmed_sigma_pct: float          # sigma of IOUT0's error at code 16, 27 C, 3.3 V
    slope_sigma_ppm_per_k: float        # sigma of IOUT0's slope at code 16, 3.3 V, -40..125 C
    untrimmed_mean_pct: float
    slope_mean_ppm_per_k: float


def spread(p: Params, n: int = 100_000, seed: int = 1) -> Spread:
    """The population's untrimmed error and slope at mid-code and 3.3 V (eq. 4's figures)."""
    if n < 2:
        raise ModelError("the spread needs at least two parts")
    dr = _draws(np.random.default_rng(seed), p.sigma, n)
    it27, iv = p.i_trim
    lo, hi = (_index(p.temps_c, t, "temps_c") for t in SLOPE_TEMPS)
    i0 = {it: _part_currents(p, dr, it, iv, _string(p, it, dr)[:, _trim.MID])[:, 0] for it in (lo, it27, hi)}
    e_u = error_pct(i0[it27])
    slope = 1e6 * (i0[hi] - i0[lo]) / (i0[it27] * (SLOPE_TEMPS[1] - SLOPE_TEMPS[0]))
    return Spread(n, float(np.std(e_u)), float(np.std(slope)), float(np.mean(e_u)), float(np.mean(slope)))


def sigma_ratio_sd(n_model: int, n_samples: int) -> float:
    """Eq. 4: sd of ln(sigma_model / sigma_samples) for m seeds and n samples."""
    if n_model < 2 or n_samples < 3:
        raise ModelError(f"a sigma ratio needs two or more seeds and three or more samples, got {n_model} and {n_samples}")
    return math.sqrt(1.0 / (2 * n_model) + 1.0 / (2 * (n_samples - 1)))


def sigma_ratio_bound(n_model: int, n_samples: int, z: float = Z_MAX) -> tuple[float, float]:
    """The ratios that the comparison accepts: exp(-+ z sd(ln r))."""
    sd = sigma_ratio_sd(n_model, n_samples)
    return math.exp(-z * sd), math.exp(z * sd)


def sigma_ratio_z(model_sigma: float, sample_sigma: float, n_model: int, n_samples: int) -> float:
    """ln(sigma_model / sigma_samples) in units of eq. 4's sd; the comparison holds for |z| <= Z_MAX."""
    for name, x in (("model_sigma", model_sigma), ("sample_sigma", sample_sigma)):
        if not (math.isfinite(x) and x > 0):
            raise ModelError(f"{name} must be a positive sigma, got {x!r}")
    return math.log(model_sigma / sample_sigma) / sigma_ratio_sd(n_model, n_samples)


# ----------------------------------------------------------------------------- sigmas from seeds

def offset_and_drift(temps_c: Sequence[float], dev: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Least-squares line a + b (T - 27 C) through each row of dev (seeds x temperatures)."""
    t = np.asarray(temps_c, dtype=float) - T_TRIM
    dev = np.atleast_2d(np.asarray(dev, dtype=float))
    if dev.shape[1] != len(t) or len(t) < 2 or not np.all(np.isfinite(dev)):
        raise ModelError("offset_and_drift needs finite deviations at two or more temperatures")
    a_mat = np.stack([np.ones_like(t), t], axis=1)
    coef, *_ = np.linalg.lstsq(a_mat, dev.T, rcond=None)
    return coef[0], coef[1]


def rms(x) -> float:
    """Root mean square about zero: mismatch has zero mean, so the seeds' own mean is not removed."""
    x = np.asarray(x, dtype=float).ravel()
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ModelError("rms of nothing or of a non-finite value")
    return float(np.sqrt(np.mean(x * x)))


def split_common(dev: np.ndarray) -> tuple[float, float]:
    """Sigmas of a part shared by m items and of each item's own part, from dev (seeds x m):
    sum_k (x_k - mean)^2 has expectation (m - 1) sigma_each^2, and mean^2 has sigma_common^2 +
    sigma_each^2 / m."""
    dev = np.asarray(dev, dtype=float)
    s, m = dev.shape
    if s < 1 or m < 2:
        raise ModelError("split_common needs at least one seed and two items")
    mean = dev.mean(axis=1)
    each2 = float(((dev - mean[:, None]) ** 2).sum() / (s * (m - 1)))
    common2 = max(0.0, float(np.mean(mean ** 2)) - each2 / m)
    return math.sqrt(common2), math.sqrt(each2)


# ----------------------------------------------------------------------------- IPTAT (eq. 5)

# The array (cells/hr_bgcore.spice, rev 4): unit npn13G2 instances, each with its own mismatch.
K_Q1 = 6                        # Q1: k unit instances (architecture rev 4, k >= 6 for IPTAT's +-20 %)
N_Q2 = 48                       # Q2: 8k
N_COPY = 30                     # IPTAT's copies: 5k, collectors on PC
# The kit's npn13G2 (VBIC, $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib,
# model npn13G2_NX_vbic; tests/test_model_ptat.py reads them back from the card where it is present)
NF = 1.018                      # nf, forward ideality at tnom
TNF = 1.5e-4                    # tnf, /K: NF(T) = nf (1 + tnf (T - tnom))
T_NOM = 27.0                    # tnom, C
VER = 5.3                       # ver, V: reverse Early voltage (q1 = 1 + q_je/ver + q_jc/vef)
VEF = 189.0                     # vef, V: forward Early voltage
PE, ME, FC = 0.92, 0.12, 0.80   # pe, me, fc: the base-emitter depletion charge q_je(V)
# sg13g2_hbt_mod_mismatch.lib: every instance's area = agauss(1, 0.1, 1), whatever its Nx
AREA_SIGMA = 0.10
K_BOLTZMANN = 1.380649e-23
Q_E = 1.602176634e-19
ZERO_C = 273.15
# The Modes table (architecture rev 4): iptat_value and iptat_slope
IPTAT_TARGET = 10e-6            # A at 27 C, 3.3 V
IPTAT_TOL = 0.20                # +-20 %
SLOPE_TARGET_PPM = 3333.0       # ppm/K at 27 C
SLOPE_TOL = 0.15                # +-15 %


@dataclass(frozen=True)
class PtatSigmas:
    """Measured mismatch sigmas of IPTAT's inputs besides the unit areas (the kit's law, AREA_SIGMA)."""
    vos_bg_v: float                  # VA - VB at 27 C, V (the bandgap amplifier's offset)
    vos_bg_drift_v_per_k: float
    r1_rel: float                    # R1 at 27 C, relative
    r1_drift_rel_per_k: float


@dataclass(frozen=True)
class PtatParams:
    r1_ohm: np.ndarray        # (nT,) R1(T) in the core (the rppd's r_dc), 3.3 V
    beta: np.ndarray          # (nT,) Ic/Ib of a Q1 unit at its working point, 3.3 V
    vbe_v: np.ndarray         # (nT,) VA (Q1's V_BE), 3.3 V
    vpc_v: np.ndarray         # (nT,) PC (the copies' collectors), 3.3 V
    vos_bg_v: np.ndarray      # (nT,) VA - VB, 3.3 V
    iptat_a: np.ndarray       # (nT, nV) the transistors' IPTAT into the standard load: the line term
    sigma: PtatSigmas


PTAT_KEYS = ("r1_ohm", "beta", "vbe_v", "vpc_v", "vos_bg_v", "iptat_a", "sigma")


def _ptat_from_dict(d, nt: int, nv: int) -> PtatParams:
    if not isinstance(d, dict):
        raise ModelError("ptat must be an object")
    missing = [k for k in PTAT_KEYS if k not in d]
    extra = [k for k in d if k not in PTAT_KEYS]
    if missing or extra:
        raise ModelError(f"ptat keys: missing {missing}, unknown {extra}")
    q = {k: _array(f"ptat.{k}", d[k], (nt,)) for k in ("r1_ohm", "beta", "vbe_v", "vpc_v", "vos_bg_v")}
    q["iptat_a"] = _array("ptat.iptat_a", d["iptat_a"], (nt, nv))
    for k in ("r1_ohm", "iptat_a", "vpc_v"):
        if np.any(q[k] <= 0):
            raise ModelError(f"ptat.{k} must be positive everywhere")
    if np.any(q["beta"] <= 1):
        raise ModelError("ptat.beta must exceed 1 everywhere")
    if np.any(q["vbe_v"] <= 0.2) or np.any(q["vbe_v"] >= 1.0):
        raise ModelError("ptat.vbe_v must lie between 0.2 and 1.0 V (a forward-biased V_BE)")
    s = d["sigma"]
    names = [f.name for f in fields(PtatSigmas)]
    if not isinstance(s, dict) or sorted(s) != sorted(names):
        raise ModelError(f"ptat.sigma must hold exactly {names}")
    sig = {k: _number(f"ptat.sigma.{k}", s[k]) for k in names}
    if any(v < 0 for v in sig.values()):
        raise ModelError("ptat.sigma: a sigma must not be negative")
    return PtatParams(**q, sigma=PtatSigmas(**sig))


def _ptat(p: Params) -> PtatParams:
    if p.ptat is None:
        raise ModelError("no IPTAT parameters (ptat) in this parameter file: cells before rev 4")
    return p.ptat


def thermal_voltage(temp_c) -> np.ndarray:
    return K_BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_C) / Q_E


def nf_of_t(temp_c) -> np.ndarray:
    """The kit's forward ideality at T: nf (1 + tnf (T - tnom))."""
    return NF * (1.0 + TNF * (np.asarray(temp_c, dtype=float) - T_NOM))


def dqje_dv(vbe) -> np.ndarray:
    """Slope of the kit's normalised base-emitter depletion charge at V_BE: (1 - V/pe)^-me below
    fc pe, its linear extension above (VBIC with aje < 0, as the card sets)."""
    v = np.asarray(vbe, dtype=float)
    below = (1.0 - np.minimum(v, FC * PE) / PE) ** (-ME)
    above = (1.0 - FC) ** (-1.0 - ME) * (1.0 - FC * (1.0 + ME) + ME * v / PE)
    return np.where(v <= FC * PE, below, above)


def iptat_equation(temp_c, r1_ohm, beta, vbe_v, vpc_v, vos_bg_v, e_1=0.0, e_2=0.0, e_c=0.0):
    """Eq. 5 at 3.3 V (line term 1): IPTAT in A. Every argument broadcasts (numpy)."""
    t = np.asarray(temp_c, dtype=float)
    vt_n = nf_of_t(t) * thermal_voltage(t)
    rho = np.log(N_Q2 * (1.0 + np.asarray(e_2)) / (K_Q1 * (1.0 + np.asarray(e_1))))
    area = (1.0 + np.asarray(e_c)) / (1.0 + np.asarray(e_1))
    gain = N_COPY / K_Q1                                        # 5
    beta = np.asarray(beta, dtype=float)
    load = 1.0 + (1.0 + gain * area) / beta                     # Q1's branch: Ic (1 + (1 + 5A)/beta)
    h = np.log((1.0 + 1.0 / beta) / load)                       # Q1's Ic against Q2's
    dvbe = vt_n * (rho + h) / (1.0 - vt_n * dqje_dv(vbe_v) / VER)
    i_r1 = (dvbe - np.asarray(vos_bg_v)) / np.asarray(r1_ohm)
    early = 1.0 + (np.asarray(vpc_v) - np.asarray(vbe_v)) / VEF
    return gain * area * i_r1 / load * early


def iptat_nominal(p: Params) -> np.ndarray:
    """(nT, nV): eq. 5 for the nominal part, with the bench's line term."""
    q = _ptat(p)
    i33 = iptat_equation(p.temps_c, q.r1_ohm, q.beta, q.vbe_v, q.vpc_v, q.vos_bg_v)
    return i33[:, None] * iptat_line(p)


def iptat_line(p: Params) -> np.ndarray:
    """(nT, nV): line(T, V) = IPTAT(T, V) / IPTAT(T, 3.3 V) of the transistors."""
    q = _ptat(p)
    _, iv = p.i_trim
    return q.iptat_a / q.iptat_a[:, iv:iv + 1]


def iptat_agreement_pct(p: Params) -> float:
    """The largest |eq. 5 / transistors - 1| over temperature at 3.3 V, %."""
    q = _ptat(p)
    _, iv = p.i_trim
    return float(100.0 * np.max(np.abs(iptat_nominal(p)[:, iv] / q.iptat_a[:, iv] - 1.0)))


def log_slope_ppm(temps_c, i, at_c: float = T_TRIM) -> np.ndarray:
    """d ln I / dT at at_c, ppm/K, for each row of i (..., nT): 1/T_K exactly, plus the slope at at_c
    of a least-squares quadratic (a line for two temperatures) through ln(I / T_K), the smooth rest
    (NF(T), R1(T), beta(T))."""
    t = np.asarray(temps_c, dtype=float)
    y = np.log(np.asarray(i, dtype=float) / (t + ZERO_C))
    deg = min(2, len(t) - 1)
    x = t - at_c
    basis = np.stack([x ** j for j in range(deg + 1)], axis=1)            # (nT, deg+1)
    coef, *_ = np.linalg.lstsq(basis, np.moveaxis(y, -1, 0).reshape(len(t), -1), rcond=None)
    slope = coef[1].reshape(y.shape[:-1])
    return 1e6 * (slope + 1.0 / (at_c + ZERO_C))


def iptat_area_sigma_rel() -> float:
    """IPTAT's relative sigma from the unit areas alone, to first order (beta and ver terms aside):
    d ln IPTAT = e_c - (1 + 1/ln 8) e_1 + e_2 / ln 8 (M1's figure, 6.35 % for k = 6)."""
    rho = math.log(N_Q2 / K_Q1)
    return AREA_SIGMA * math.sqrt((1 + 1 / rho) ** 2 / K_Q1 + (1 / rho) ** 2 / N_Q2 + 1 / N_COPY)


@dataclass
class PtatFigures:
    iptat_27c_a: float              # the nominal part at 27 C, 3.3 V
    slope_ppm_per_k: float          # its d ln IPTAT / dT at 27 C, 3.3 V
    line_pct: float                 # the largest |IPTAT(3.6 V) / IPTAT(2.7 V) - 1| over temperature
    n: int
    seed: int
    value_err_pct: np.ndarray       # (n,) each part's 100 (IPTAT(27 C) / 10 uA - 1)
    slope_part_ppm: np.ndarray      # (n,) each part's slope at 27 C
    sigma_pct: float                # sigma of the value error (untrimmed)
    value_p_pct: float              # 99.73rd percentile of |value error|
    slope_p_pct: float              # 99.73rd percentile of |slope / 3333 ppm/K - 1|
    yield_pct: float                # both within the Modes table's limits


def _ptat_draws(rng: np.random.Generator, s: PtatSigmas, n: int) -> dict:
    g = rng.standard_normal
    return dict(e_1=AREA_SIGMA / math.sqrt(K_Q1) * g(n), e_2=AREA_SIGMA / math.sqrt(N_Q2) * g(n),
                e_c=AREA_SIGMA / math.sqrt(N_COPY) * g(n),
                a_os=s.vos_bg_v * g(n), b_os=s.vos_bg_drift_v_per_k * g(n),
                a_r1=s.r1_rel * g(n), b_r1=s.r1_drift_rel_per_k * g(n))


def iptat_population(p: Params, n: int = 100_000, seed: int = 1) -> PtatFigures:
    """IPTAT's figures: the nominal part, and a population drawn from the unit areas (the kit's law)
    and the measured sigmas of V_os,bg and R1, each part at 3.3 V over the grid's temperatures (its
    own numpy stream, so the IOUT population is unchanged)."""
    if n < 2:
        raise ModelError("the IPTAT population needs at least two parts")
    q = _ptat(p)
    it, iv = p.i_trim
    nom = iptat_nominal(p)
    line = iptat_line(p)
    line_pct = float(100.0 * np.max(np.abs(line[:, -1] / line[:, 0] - 1.0)))
    dr = _ptat_draws(np.random.default_rng([seed, 5]), q.sigma, n)
    dt = (p.temps_c - T_TRIM)[None, :]                                    # (1, nT)
    col = lambda x: np.asarray(x)[:, None]                                # noqa: E731
    i = iptat_equation(p.temps_c[None, :], q.r1_ohm[None, :] * (1.0 + col(dr["a_r1"]) + col(dr["b_r1"]) * dt),
                       q.beta[None, :], q.vbe_v[None, :], q.vpc_v[None, :],
                       q.vos_bg_v[None, :] + col(dr["a_os"]) + col(dr["b_os"]) * dt,
                       col(dr["e_1"]), col(dr["e_2"]), col(dr["e_c"]))    # (n, nT) at 3.3 V
    value = 100.0 * (i[:, it] / IPTAT_TARGET - 1.0)
    slope = log_slope_ppm(p.temps_c, i)
    slope_dev = np.abs(slope / SLOPE_TARGET_PPM - 1.0)
    good = (np.abs(value) <= 100 * IPTAT_TOL) & (slope_dev <= SLOPE_TOL)
    return PtatFigures(float(nom[it, iv]), float(log_slope_ppm(p.temps_c, nom[:, iv])), line_pct, n, seed,
                       value, slope, float(np.std(value)), float(np.percentile(np.abs(value), PERCENTILE)),
                       float(100.0 * np.percentile(slope_dev, PERCENTILE)), 100.0 * float(good.mean()))


# ----------------------------------------------------------------------------- noise

def noise_rms_a(v_bg_rms: float, i_vi_rms: float, i_dist_rms: float, r_tap: float, copy: float,
                mirror0: float) -> float:
    """Eq. 3: the output's rms noise current, A, from the three blocks' integrated noise."""
    for name, x in (("v_bg_rms", v_bg_rms), ("i_vi_rms", i_vi_rms), ("i_dist_rms", i_dist_rms)):
        if not (math.isfinite(x) and x >= 0):
            raise ModelError(f"{name} must be a finite rms value, got {x!r}")
    for name, x in (("r_tap", r_tap), ("copy", copy), ("mirror0", mirror0)):
        if not (math.isfinite(x) and x > 0):
            raise ModelError(f"{name} must be positive, got {x!r}")
    return math.sqrt((v_bg_rms / r_tap * copy * mirror0) ** 2 + (i_vi_rms * mirror0) ** 2 + i_dist_rms ** 2)


def noise_pp_ppm(i_rms: float) -> float:
    """Peak to peak (6.6 x rms) in ppm of 10 uA."""
    return PP_PER_RMS * i_rms / TARGET * 1e6
