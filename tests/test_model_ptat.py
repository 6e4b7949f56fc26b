"""Tests of IPTAT's model (horiref/model.py eq. 5) and of the bandgap deck's parsing for it
(benches/model_run.py parse_bg), against hand figures and two fixtures in tests/cases/:

- model_bg_out.txt: a hand-written excerpt of benches/model_bg.sp's output for the rev 4 hr_bandgap
  (IPTAT loaded); the cells are not on this branch, so it is not a run of them (its header says so);
- ptat_core_check.sp / .txt: an ideal-loop core of the kit's devices (6 / 48 / 30 unit npn13G2,
  hr_bgcore's resistor sizes, typ libraries) and its records, run by hand: eq. 5 against transistors.

Hand figure (test_iptat_hand_figure): 27 C, R1 = 27 kohm, V_BE = V_PC = 0.65 V, V_os,bg = 0:
    VT = k 300.15 K / q = 25.86493 mV, NF VT = 1.018 VT = 26.33049 mV
    k_e = (1 - 0.65/0.92)^-0.12 = 1.158486, 1 - NF VT k_e / 5.3 V = 0.9942446
    beta -> infinity: dVBE = 26.33049 mV x ln 8 / 0.9942446 = 55.06967 mV,
                      IPTAT = 5 x 55.06967 mV / 27 kohm = 10.19809 uA
    beta = 500:       load = 1 + 6/500 = 1.012, h = ln(1.002/1.012) = -0.00993057
                      dVBE = 26.33049 mV x (2.0794415 - 0.0099306) / 0.9942446 = 54.80680 mV
                      IPTAT = 5 x 54.80680 mV / 27 kohm / 1.012 = 10.02904 uA
    V_PC = 0.85 V:    x (1 + 0.2 / 189) = 10.03965 uA
Area sigma (M1, k = 6): 10 % x sqrt((1 + 1/ln 8)^2 / 6 + (1/ln 8)^2 / 48 + 1/30) = 6.3534 %.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horiref import model as M

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_run as MR  # noqa: E402

TEMPS = [-40.0, 27.0, 125.0]
SUPPLIES = [2.7, 3.3, 3.6]
ZERO_SIGMA = dict(vos_bg_v=0.0, vos_bg_drift_v_per_k=0.0, r1_rel=0.0, r1_drift_rel_per_k=0.0)


def fixture_text() -> str:
    return (CASES / "model_bg_out.txt").read_text()


def fixture_ptat(sigma=None) -> dict:
    """The ptat section that benches/model_run.py builds from the fixture's tables."""
    t = MR.parse_bg(fixture_text(), "fixture", TEMPS, SUPPLIES)
    iv = SUPPLIES.index(3.3)
    return dict(r1_ohm=t["r1"][:, iv].tolist(), beta=t["beta"][:, iv].tolist(), vbe_v=t["va"][:, iv].tolist(),
                vpc_v=t["vpc"][:, iv].tolist(), vos_bg_v=t["vab"][:, iv].tolist(), iptat_a=t["iptat"].tolist(),
                sigma=dict(sigma or ZERO_SIGMA))


def params(sigma=None) -> M.Params:
    d = json.loads((CASES / "model_hand.json").read_text())
    assert d["temps_c"] == TEMPS and d["supplies_v"] == SUPPLIES
    d["ptat"] = fixture_ptat(sigma)
    return M.from_dict(d)


# ---------------------------------------------------------------- eq. 5 by hand

def test_iptat_hand_figure():
    assert M.thermal_voltage(27.0) == pytest.approx(25.86493e-3, rel=1e-6)
    assert M.dqje_dv(0.65) == pytest.approx(1.158486, rel=1e-6)
    assert M.iptat_equation(27.0, 27e3, 1e15, 0.65, 0.65, 0.0) == pytest.approx(10.19809e-6, rel=1e-6)
    assert M.iptat_equation(27.0, 27e3, 500.0, 0.65, 0.65, 0.0) == pytest.approx(10.02904e-6, rel=1e-6)
    assert M.iptat_equation(27.0, 27e3, 500.0, 0.65, 0.85, 0.0) == pytest.approx(10.03965e-6, rel=1e-6)
    # the bandgap amplifier's offset comes off dVBE: 1 mV of VA - VB takes 1/55.07 of IPTAT
    assert M.iptat_equation(27.0, 27e3, 1e15, 0.65, 0.65, 1e-3) == pytest.approx(
        10.19809e-6 * (1 - 1e-3 / 55.06967e-3), rel=1e-6)


def test_iptat_area_terms_by_hand():
    # e_c moves IPTAT 1:1; e_1 by (1 + 1/rho) to first order, e_2 by 1/rho (rho = ln 8 + h; beta
    # large, so h -> 0; the ver denominator scales dVBE and not the log's share)
    base = M.iptat_equation(27.0, 27e3, 1e15, 0.65, 0.65, 0.0)
    rel = lambda **e: M.iptat_equation(27.0, 27e3, 1e15, 0.65, 0.65, 0.0, **e) / base - 1  # noqa: E731
    assert rel(e_c=1e-4) == pytest.approx(1e-4, rel=1e-3)
    assert rel(e_1=1e-4) == pytest.approx(-(1 + 1 / math.log(8)) * 1e-4, rel=1e-3)
    assert rel(e_2=1e-4) == pytest.approx(1e-4 / math.log(8), rel=1e-3)
    assert M.iptat_area_sigma_rel() == pytest.approx(0.063534, abs=1e-6)


def test_nf_of_t_and_slope():
    # NF(T) = 1.018 (1 + 1.5e-4 (T - 27)); the slope of a pure PTAT law is 1/T_K = 3331.67 ppm/K
    assert M.nf_of_t([-40.0, 27.0, 125.0]) == pytest.approx([1.018 * (1 - 0.01005), 1.018, 1.018 * 1.0147])
    t = np.array([-40.0, 0.0, 27.0, 85.0, 125.0])
    assert M.log_slope_ppm(t, 3e-8 * (t + 273.15)) == pytest.approx(1e6 / 300.15, rel=1e-9)
    # times a resistor's 1/(1 + 150 ppm/K (T - 27)) law: 3331.67 - 150 at 27 C (to its curvature)
    i = 3e-8 * (t + 273.15) / (1 + 150e-6 * (t - 27))
    assert M.log_slope_ppm(t, i) == pytest.approx(1e6 / 300.15 - 150, abs=0.5)


def _card(lib: Path, subckt: str) -> str:
    text = lib.read_text(encoding="latin-1")
    start = text.index(f".subckt {subckt} ")
    return text[start:text.index(".ends", start)]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="no kit ($PDK_ROOT) on this machine")
def test_kit_constants_match_the_card():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    card = _card(models / "sg13g2_hbt_mod.lib", "npn13G2")
    value = lambda name: float(re.search(rf"^\+\s*{name}\s*=\s*'?([-+.\deE]+)", card, re.M).group(1))  # noqa: E731
    assert (value("nf"), value("tnf"), value("tnom")) == (M.NF, M.TNF, M.T_NOM)
    assert (value("ver"), value("vef")) == (M.VER, M.VEF)
    assert (value("pe"), value("me"), value("fc"), value("aje")) == (M.PE, M.ME, M.FC, -0.5)
    mm = _card(models / "sg13g2_hbt_mod_mismatch.lib", "npn13G2")
    assert re.search(r"qarea='agauss\(1, 0\.1, ", mm) and M.AREA_SIGMA == 0.10


# ---------------------------------------------------------------- eq. 5 against the kit's devices

def test_equation_against_the_core_check():
    recs = MR.records((CASES / "ptat_core_check.txt").read_text(), "core", 5)
    rows = sorted((float(a[0]), *v) for a, v in recs)
    t, i, r1, beta, va, vab = (np.array(c) for c in zip(*rows))
    assert list(t) == [-40.0, 0.0, 27.0, 85.0, 125.0]
    model = M.iptat_equation(t, r1, beta, va, 0.85, vab)
    assert np.max(np.abs(model / i - 1)) < 0.001                      # 0.080 % at -40 C
    assert M.log_slope_ppm(t, model) == pytest.approx(M.log_slope_ppm(t, i), abs=10)     # 3265 / 3270
    # the terms are needed: 5 VT ln 8 / R1 alone misses by up to 2.2 %, with nf(T) alone by 1.1 %
    plain = 5 * M.thermal_voltage(t) * math.log(8) / r1
    assert np.max(np.abs(plain / i - 1)) > 0.02
    assert np.max(np.abs(M.nf_of_t(t) * plain / i - 1)) > 0.01


# ---------------------------------------------------------------- the bench's parsing and figures

def test_fixture_parses_and_agrees():
    t = MR.parse_bg(fixture_text(), "fixture", TEMPS, SUPPLIES)
    assert t["iptat"][1, 1] == 1.005874e-05 and t["vpc"][1, 1] == 0.85 and t["r1"][2, 1] == 2.759285e+04
    p = params()
    assert M.iptat_line(p)[:, 0] == pytest.approx([1 - 0.0012] * 3, rel=1e-6)
    assert M.iptat_agreement_pct(p) < 0.1
    f = M.iptat_population(p, n=20_000, seed=3)
    assert f.iptat_27c_a == pytest.approx(M.iptat_equation(27.0, 2.705411e4, 637.3199, 0.636484, 0.85,
                                                           1.040598e-5), rel=1e-12)
    assert f.line_pct == pytest.approx(100 * (1.0006 / 0.9988 - 1), rel=1e-3)     # 7 digits in the file
    lines = MR.iptat_lines(p, f, M.iptat_agreement_pct(p))
    names = [ln.split(" = ")[0] for ln in lines]
    for name in ("iptat_27c_ua", "iptat_slope_ppm_per_k", "iptat_3sigma_pct", "iptat_total_err_abs_pct",
                 "iptat_yield_pct", "iptat_agree_pct", "p_vpc_27c_v", "p_beta_125c"):
        assert name in names
    assert all(math.isfinite(float(ln.split(" = ")[1])) for ln in lines)


@pytest.mark.parametrize("edit,reason", [
    (lambda s: s.replace("d7 = 2.705411e+04\n", "", 1), "values, expected 9"),       # a figure missing
    (lambda s: s.replace("@bg 125 3.6", "@bg 120 3.6"), "no record"),                   # a point missing
    (lambda s: s.replace("d6 = 8.500000e-01", "d6 = 1.700000e+00", 1), "vce_max"),     # PC too high
    (lambda s: s.replace("d5 = 1.005874e-05", "d5 = 1.005874e-09", 1), "IPTAT"),       # no IPTAT
    (lambda s: s.replace("d8 = 6.373199e+02", "d8 = 0.000000e+00", 1), "XQB"),         # not a beta
])
def test_fixture_faults_fail_plainly(edit, reason):
    with pytest.raises(MR.BenchError, match=reason):
        MR.parse_bg(edit(fixture_text()), "fixture", TEMPS, SUPPLIES)


def test_deck_reads_r1_and_beta_from_probes():
    """The drawn core's extracted netlist names its devices by number (CI run of a940158: the
    model bench stopped on @n.xdut.xcore.xr1.nr1), so the deck reads no device inside the core."""
    text = (ROOT / "benches" / "model_bg.sp").read_text()
    assert "bypb iptat hr_bandgap" in text and "XLP iptat iptat ipts ipts sg13_hv_pmos w=4u l=2u" in text
    assert "@n.xdut" not in text and "@q.xdut" not in text and "$RESDEV" not in text
    assert text.count("let d7 = 1 / i(vprm)[n]") == 3 and text.count("let d8 = i(vqbc)[n] / i(vqbb)[n]") == 3


# ---------------------------------------------------------------- the parameter file

def test_round_trip_and_optional(tmp_path):
    p = params(dict(ZERO_SIGMA, r1_rel=0.003))
    M.save(p, tmp_path / "p.json")
    q = M.load(tmp_path / "p.json")
    assert np.array_equal(q.ptat.iptat_a, p.ptat.iptat_a) and q.ptat.sigma == p.ptat.sigma
    old = M.load(CASES / "model_hand.json")              # a file of the cells before rev 4
    assert old.ptat is None
    with pytest.raises(M.ModelError, match="rev 4"):
        M.iptat_population(old)


@pytest.mark.parametrize("edit", [
    lambda q: q.pop("beta"), lambda q: q.update(spare=1), lambda q: q["r1_ohm"].__setitem__(0, -1.0),
    lambda q: q["beta"].__setitem__(1, 0.5), lambda q: q["vbe_v"].__setitem__(2, 1.2),
    lambda q: q["iptat_a"].__setitem__(0, [1e-5, 1e-5]), lambda q: q["sigma"].pop("r1_rel"),
    lambda q: q["sigma"].__setitem__("vos_bg_v", -1e-3), lambda q: q["vpc_v"].__setitem__(0, "0.8"),
])
def test_bad_ptat_sections_fail(edit):
    d = json.loads((CASES / "model_hand.json").read_text())
    d["ptat"] = fixture_ptat()
    edit(d["ptat"])
    with pytest.raises(M.ModelError):
        M.from_dict(d)


# ---------------------------------------------------------------- the population

def test_population_area_sigma_and_yield():
    # areas alone: sigma 6.35 % (the first-order figure; the beta terms move it by ~1 % of itself);
    # the areas move the slope only through the beta terms' weight (2.7 ppm/K here), far inside its
    # +-15 %, so the yield is the value window alone: P(|m + 6.35 Z| <= 20), m the nominal's error
    p = params()
    f = M.iptat_population(p, n=200_000, seed=1)
    assert f.sigma_pct == pytest.approx(100 * M.iptat_area_sigma_rel() * f.iptat_27c_a / 10e-6, rel=0.01)
    assert np.std(f.slope_part_ppm) < 5.0
    m, s = 100 * (f.iptat_27c_a / 10e-6 - 1), f.sigma_pct
    phi = lambda z: 0.5 * math.erfc(-z / math.sqrt(2))  # noqa: E731
    assert f.yield_pct == pytest.approx(100 * np.mean(np.abs(f.value_err_pct) <= 20), abs=1e-9)
    # near the normal figure (99.82 %): eq. 5 is not linear in the areas (1/(1 + e_1) and the log),
    # so 3.1 sigma out its tails are heavier (99.62 % of 2e5 parts)
    assert f.yield_pct == pytest.approx(100 * (phi((20 - m) / s) - phi((-20 - m) / s)), abs=0.4)
    assert f.value_p_pct > 3 * s * 0.9
    # the amplifier's offset moves the slope: 1 mV on dVBE = 55 mV -> 1.8 % of ~3270 ppm/K, ~60 ppm/K
    g = M.iptat_population(params(dict(ZERO_SIGMA, vos_bg_v=1e-3)), n=50_000, seed=1)
    assert 45 < np.std(g.slope_part_ppm) < 75
    # repeatable, and the IOUT population's stream is its own
    assert np.array_equal(M.iptat_population(p, n=1000, seed=4).value_err_pct,
                          M.iptat_population(p, n=1000, seed=4).value_err_pct)


# ---------------------------------------------------------------- planted model faults

@pytest.mark.parametrize("fault,catches", [("model_iptat_ln6", "test_iptat_hand_figure"),
                                           ("model_iptat_copy_area_dropped", "test_iptat_area_terms_by_hand")])
def test_planted_iptat_fault_fails(tmp_path, fault, catches):
    copy = tmp_path / "proj"
    for part in ("horiref", "benches", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pytest.ini", copy / "pytest.ini")
    patch = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=copy, text=True, check=True, capture_output=True)
    run = lambda: subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",  # noqa: E731
                                  f"tests/test_model_ptat.py::{catches}"], cwd=copy, capture_output=True,
                                 text=True, timeout=300, env={**os.environ, "PYTHONPATH": str(copy)})
    done = run()
    assert done.returncode == 1 and "1 failed" in done.stdout, done.stdout[-2000:]
