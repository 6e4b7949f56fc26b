"""The model's second comparison (F4, M3): the population's untrimmed sigma and slope sigma against
whole-circuit mismatch samples, within the bound of horiref/model.py eq. 4 (|z| <= 3).

Fixtures, from two runs at tt on the cells and layouts of commit 889c6b4 (the landed design that
the review read; drawn leaves extracted), made with this branch's benches:
- tests/cases/spread_params.json: model_params.json of the model bench with 100 mismatch seeds
  (signoff sim signoff/horiref.toml model --corner tt);
- tests/cases/spread_record.txt: the record of 100 whole-circuit samples, benches/trim_run.py
  trim_mc_spread (signoff sim sweeps/long.toml trim_mc --corner tt --samples 100), collected by
  `python3 benches/trim_run.py record`.
The unchanged model passes; the planted model faults tests/faults/model_vtap_sigma_half.patch and
model_vtap_sigma_double.patch, applied to a copy, fail; a record of another circuit, one without
its circuit, one with too few samples and a garbled one give no figure.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "spread_params.json"
RECORD = CASES / "spread_record.txt"
SEEDS = 100
sys.path.insert(0, str(ROOT / "benches"))

from horiref import model as M  # noqa: E402


def record_circuit() -> str:
    return re.search(r"circuit ([0-9a-f]{64})", RECORD.read_text()).group(1)


def compare(root: Path, record: Path = RECORD, circuit: str | None = None, minimum: int | None = None):
    """benches/model_run.py's comparison alone, in its own process on the project at root."""
    argv = [sys.executable, str(root / "benches" / "model_run.py"), "spread", str(PARAMS), str(record),
            circuit or record_circuit(), str(SEEDS)] + ([str(minimum)] if minimum else [])
    done = subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=300)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stderr


def test_bound_by_hand():
    # sd(ln r) = sqrt(1/200 + 1/598) = 0.081684 at 100 seeds and 300 samples: exp(-+0.24505)
    assert M.sigma_ratio_sd(100, 300) == pytest.approx(math.sqrt(1 / 200 + 1 / 598), rel=1e-12)
    lo, hi = M.sigma_ratio_bound(100, 300)
    assert lo == pytest.approx(0.78266, abs=1e-5) and hi == pytest.approx(1.27769, abs=1e-5)
    assert M.sigma_ratio_bound(100, 100) == pytest.approx((0.74026, 1.35088), abs=1e-5)
    # half and double the spread lie 8.5 sd outside at 100 and 300
    assert M.sigma_ratio_z(1.0, 2.0, 100, 300) == pytest.approx(-8.4857, abs=1e-3)
    assert M.sigma_ratio_z(2.0, 1.0, 100, 300) == pytest.approx(8.4857, abs=1e-3)
    with pytest.raises(M.ModelError):
        M.sigma_ratio_z(0.0, 1.0, 100, 300)
    with pytest.raises(M.ModelError):
        M.sigma_ratio_sd(100, 2)


def test_spread_hand_case():
    # tests/cases/model_hand.json with sigma(VTAP) 2 % and its drift 1e-5 /K alone: at code 16 and
    # 3.3 V, I = (0.6 (1 + a + b (T - 27)) + 0.0006) / 60 kohm, so sigma(e_u) = 100 x 0.6 x 0.02 /
    # 0.6 = 2.0 % and the slope 1e6 x 0.6 b / 0.6006: sigma 9.990 ppm/K (VTAP is 0.6 V at -40, 27
    # and 125 C at 3.3 V)
    d = __import__("json").loads((CASES / "model_hand.json").read_text())
    d["sigma"].update(vtap_rel=0.02, vtap_drift_rel_per_k=1e-5)
    sp = M.spread(M.from_dict(d), n=200_000, seed=4)
    assert sp.untrimmed_sigma_pct == pytest.approx(2.0, rel=0.01)
    assert sp.slope_sigma_ppm_per_k == pytest.approx(10 * 0.6 / 0.6006, rel=0.01)
    assert sp.untrimmed_mean_pct == pytest.approx(0.1, abs=0.02)
    # without mismatch there is no spread
    assert M.spread(M.load(CASES / "model_hand.json"), n=100, seed=1).untrimmed_sigma_pct == 0.0


def test_unchanged_model_passes():
    code, figures, err = compare(ROOT)
    assert code == 0, err
    assert figures["spread_samples"] == 100 and figures["spread_seeds"] == SEEDS
    assert 0 <= figures["spread_z_abs"] <= M.Z_MAX
    lo, hi = figures["spread_ratio_lo"], figures["spread_ratio_hi"]
    assert lo < figures["spread_untrimmed_ratio"] < hi and lo < figures["spread_slope_ratio"] < hi


@pytest.mark.parametrize("fault", ["model_vtap_sigma_half", "model_vtap_sigma_double"])
def test_planted_model_fault_fails(tmp_path, fault):
    copy = tmp_path / "proj"
    for part in ("horiref", "benches", "cells", "rtl", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=copy, text=True, check=True, capture_output=True)
    code, figures, err = compare(copy)
    assert code == 0, err
    assert figures["spread_z_abs"] > M.Z_MAX
    ratio = figures["spread_untrimmed_ratio"]
    assert (ratio < figures["spread_ratio_lo"]) if "half" in fault else (ratio > figures["spread_ratio_hi"])


def test_stale_record_fails():
    other = "0" * 64
    code, figures, err = compare(ROOT, circuit=other)
    assert code != 0 and "spread_z_abs" not in figures
    assert "stale" in err and "make mc300" in err


def test_record_without_its_circuit_fails(tmp_path):
    # the record of make mc300 as it was before the samples carried their circuit (20ae531)
    old = tmp_path / "mc300.txt"
    old.write_text("# Record of `make mc300` ...\ntrim_mc tt temp=27 vdd=3.3 mismatch: untrimmed_err_pct="
                   "-7.3392..10.833(sigma 2.6)\n")
    code, figures, err = compare(ROOT, record=old)
    assert code != 0 and "spread_z_abs" not in figures and "head line" in err


def test_too_few_or_garbled_samples_fail(tmp_path):
    text = RECORD.read_text()
    lines = text.splitlines()
    samples = [l for l in lines if l.startswith("sample ")]
    head = next(l for l in lines if l.startswith("# samples of"))
    short = tmp_path / "short.txt"
    short.write_text("\n".join([re.sub(r"samples \d+", f"samples {len(samples) - 1}", head)] + samples[:-1]) + "\n")
    code, figures, err = compare(ROOT, record=short)
    assert code != 0 and "needs 100" in err
    # the same short record passes a comparison that asks for fewer (the machinery, not the rule)
    assert compare(ROOT, record=short, minimum=50)[0] == 0
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(text + samples[0] + "\n")
    code, figures, err = compare(ROOT, record=repeated)
    assert code != 0 and "repeated" in err
    miscounted = tmp_path / "miscounted.txt"
    miscounted.write_text(text.replace(samples[5] + "\n", ""))
    code, figures, err = compare(ROOT, record=miscounted)
    assert code != 0 and "counts" in err


def test_circuit_id_follows_the_circuit(tmp_path):
    import trim_run
    root = tmp_path / "proj"
    for part in ("cells", "benches", "rtl"):
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench trim_mc\n.subckt a 1 2\nR1 1 2 1k\n.ends a\n")
    first = trim_run.circuit_id(netlist, root)
    netlist.write_text("* The cells of bench model\n.subckt a 1 2\nR1 1 2 1k\n.ends a\n")
    assert trim_run.circuit_id(netlist, root) == first            # the bench's title is no circuit
    netlist.write_text("* The cells of bench model\n.subckt a 1 2\nR1 1 2 1.1k\n.ends a\n")
    assert trim_run.circuit_id(netlist, root) != first            # a device value is
    netlist.write_text("* The cells of bench trim_mc\n.subckt a 1 2\nR1 1 2 1k\n.ends a\n")
    fixture = root / "benches" / "dut.inc"
    fixture.write_text(fixture.read_text() + "* a comment in the fixture\n")
    assert trim_run.circuit_id(netlist, root) != first            # so is any change to the parents or fixture


def test_record_of_samples_is_collected(tmp_path):
    import trim_run
    out = tmp_path / "run"
    for n, (u, k) in enumerate([(-0.5, 12.0), (1.25, -30.5), (None, None)], start=1):
        f = out / "spec" / "trim_mc" / f"tt_temp_27_vdd_3.3_sample_{n}"
        f.mkdir(parents=True)
        (f / "circuit.sha256").write_text("a" * 64 + "\n")
        if u is not None:
            (f / "command.log").write_text(f"untrimmed_err_pct = {u}\ntrim_code = 16\nuntrimmed_slope_ppm_per_k = {k}\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_run.py"), "record", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    corner, circuit, values = trim_run.read_record(done.stdout)
    assert corner == "tt" and circuit == "a" * 64
    assert values == {"untrimmed_err_pct": [-0.5, 1.25], "untrimmed_slope_ppm_per_k": [12.0, -30.5]}
    assert "failed 1" in done.stdout and "# failed samples (no figure): 3" in done.stdout
    # samples of two circuits make no record
    (out / "spec" / "trim_mc" / "tt_temp_27_vdd_3.3_sample_2" / "circuit.sha256").write_text("b" * 64 + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_run.py"), "record", str(out)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "2 circuits" in done.stderr


def test_fixture_sigmas_are_the_runs():
    # the fixtures hold what the runs printed: 100 samples, and the model's sigma(VTAP) near M1's
    # 2.2 % estimate (one Q1 instance)
    corner, circuit, values = __import__("trim_run").read_record(RECORD.read_text())
    assert corner == "tt" and len(values["untrimmed_err_pct"]) == 100
    p = M.load(PARAMS)
    assert 0.01 < p.sigma.vtap_rel < 0.04
    assert np.std(values["untrimmed_err_pct"], ddof=1) > 1.0
