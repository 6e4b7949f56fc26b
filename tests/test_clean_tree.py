"""`make run` from a clean tree, as a new user runs it (issue 12, part 7).

A fresh `git clone` of the committed tree (HEAD of this repository; uncommitted changes are not in
it) into a temporary folder, an empty HOME, no KLAYOUT_PATH or PYTHONPATH from the caller, and
`make run`: the Makefile must build the layout before the whole-circuit run extracts it (a clone
has no build/), and the run must trim the nominal part (its figure trimmed_err_abs_pct within
trimmed_1pct's 1 %). It draws the layout, extracts it and simulates the whole circuit at tt
(35 s on this machine, the tree of 889c6b4 with this Makefile), so it is kept out of the quick product-code tests (pytest.ini deselects the
marker clean_tree) and runs by `make clean-tree`, which `make test` runs.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
pytestmark = pytest.mark.clean_tree


def test_make_run_on_a_fresh_clone(tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    clone = tmp_path / "horiref"
    subprocess.run(["git", "clone", "--quiet", "--no-checkout", str(ROOT), str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "checkout", "--quiet", head], check=True)
    assert not (clone / "build").exists()
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in os.environ.items()
           if k not in ("KLAYOUT_PATH", "PYTHONPATH", "MAKEFLAGS", "MFLAGS") and not k.startswith("SIGNOFF_")}
    env["HOME"] = str(home)
    done = subprocess.run(["make", "run"], cwd=clone, env=env, capture_output=True, text=True, timeout=3600)
    out = done.stdout + done.stderr
    assert done.returncode == 0, out[-3000:]
    assert (clone / "build" / "layout" / "hr_bgamp.gds").is_file(), out[-3000:]
    trimmed = re.findall(r"trim_mc tt: .*\btrimmed_err_abs_pct=([0-9.]+)", out)
    assert len(trimmed) == 1 and float(trimmed[0]) <= 1.0, out[-3000:]
    assert "can't be extracted" not in out and "exited with" not in out, out[-3000:]
