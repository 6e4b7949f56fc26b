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


def from_dict(d: dict) -> Params:
    """Parameters from the bench's dictionary; every key present, nothing else, each value checked."""
    if not isinstance(d, dict):
        raise ModelError("the parameter file must hold one object")
    missing = [k for k in KEYS if k not in d]
    extra = [k for k in d if k not in KEYS]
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
    params = Params(**p, sigma=Sigmas(**sig))
    params.i_trim   # raises unless 27 C and 3.3 V are on the grid
    return params


def to_dict(p: Params) -> dict:
    d = {k: getattr(p, k).tolist() for k in KEYS if k != "sigma"}
    d["sigma"] = {f.name: getattr(p.sigma, f.name) for f in fields(Sigmas)}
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
