"""Tests of tools/emi_model_table.py (the record of `make emi-model`): the band, and a run without
figures failing."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import emi_model_table as T  # noqa: E402


def test_band():
    assert T.within(0.16, 0.147)
    assert T.within(0.003, -0.001)            # both under the 5 uV floor
    assert not T.within(-0.15, 0.147)         # a sign flip
    assert not T.within(0.30, 0.147) and T.within(0.29, 0.147)
    assert not T.within(0.07, 0.147) and T.within(0.074, 0.147)


def run_table(tmp_path, logs):
    for name, text in logs.items():
        d = tmp_path / "spec" / "emi" / name
        d.mkdir(parents=True)
        if text is not None:
            (d / "command.log").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "emi_model_table.py"), str(tmp_path)],
                          capture_output=True, text=True)


def test_table_passes_and_fails(tmp_path):
    good = "ea_vos_tran_mv = 0.1\nea_vos_model_mv = 0.12\nshift_abs_pct = 0.01\n"
    done = run_table(tmp_path / "a", {"tt_f_emi_1000000.0_vdd_3.3": good})
    assert done.returncode == 0 and "1 of 1 points within" in done.stdout
    done = run_table(tmp_path / "b", {"tt_f_emi_1000000.0_vdd_3.3": good,
                                      "slow_f_emi_3000000.0_vdd_3.3": "calibration 0: ...\n",
                                      "fast_f_emi_1e7_vdd_3.3": None})
    assert done.returncode == 1
    assert done.stdout.count("no figures") == 2
    done = run_table(tmp_path / "c", {"tt_f_emi_1000000.0_vdd_3.3": good.replace("0.12", "-0.12")})
    assert done.returncode == 1 and "OUTSIDE" in done.stdout
    assert run_table(tmp_path / "d", {}).returncode == 1
