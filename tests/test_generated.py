"""The generated cells are the committed output of their generators."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["hr_trim", "hr_lshift"])
def test_generated_cell_is_committed_output(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / f"gen_{cell}.py"), str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()
