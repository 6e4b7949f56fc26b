"""Tests of the project's own benches (not of signoff's checks).

D11: an op-based bench must fail, not print a figure, when its operating point fails. The planted
patch tests/faults/crippled_op.patch cripples the output-compliance bench's operating point (two
Newton iterations, no gmin or source stepping, the transient-op fallback off); the bench is run on
a copy at the typical corner and must print no figure, while the clean bench prints one.
Both runs simulate the whole circuit with ngspice (about 15 s together).
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"change_abs_pct=\s*[-+0-9.eE]+")


def copy_project(tmp_path):
    dest = tmp_path / "horiref"
    for part in ("cells", "benches", "signoff", "tests", "horiref"):
        shutil.copytree(ROOT / part, dest / part, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def sim(project, bench="rout"):
    done = subprocess.run(["signoff", "sim", "signoff/horiref.toml", bench, "--corner", "tt", "--schematic"],
                          cwd=project, capture_output=True, text=True, timeout=900)
    return done.stdout + done.stderr


def test_crippled_operating_point_prints_no_figure(tmp_path):
    project = copy_project(tmp_path)
    clean = sim(project)
    assert FIGURE.search(clean), clean[-2000:]
    patch = (project / "tests" / "faults" / "crippled_op.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=project, text=True, check=True, capture_output=True)
    crippled = sim(project)
    assert not FIGURE.search(crippled), crippled[-2000:]
    assert "operating point could not be simulated" in crippled


def test_trim_bench_puts_the_register_in_place_of_the_code_sources(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import trim_run
    from ngspice_dut import FAILED
    fixture = (ROOT / "benches" / "dut.inc").read_text()
    text = trim_run.with_register(fixture, tmp_path / "reg.vvp")
    assert "Vc4 " not in text and "Rc0 c0 trim0 2k" in text
    # the compiled register by its file name alone (the deck runs beside it): ngspice lowercases
    # the deck, so an absolute path with capitals named no file (design note 89)
    assert 'sim_args=["reg.vvp"]' in text and str(tmp_path) not in text
    assert FAILED.search("/tmp/ci13b.dgxn/x/horiref_trim_reg.vvp: Unable to open input file.")
    assert "Xdut vdd 0 vddd trim4 trim3 trim2 trim1 trim0" in text     # the macro stays
    # a fixture without the block of code sources can't take the register: the bench stops
    broken = fixture.replace("Vc4 c4 0", "Vc4 c4 1")
    try:
        trim_run.with_register(broken, tmp_path / "reg.vvp")
    except SystemExit as e:
        assert "no block of code sources" in str(e)
    else:
        raise AssertionError("with_register accepted a fixture without its code sources")
    # the register's RTL compiles
    assert trim_run.compile_register(tmp_path).is_file()
