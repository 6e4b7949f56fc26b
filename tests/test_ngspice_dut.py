"""The trim's ngspice adapter (benches/ngspice_dut.py) and the product package's boundary.

horiref/ holds the procedure and its measure/set interface only: no module of it imports a
process runner or names ngspice's adapter. The adapter trims a small deck in ngspice whose
current follows the code by a parameter: I = 0.6 V / (60 kohm x 1.014^(16 - code)) x 0.95, so
I16 = 9.5 uA, LSB = 1.4 %, code = 16 + round(ln(10/9.5)/ln 1.014) = 16 + round(3.689) = 20,
I20 = 9.5 uA x 1.014^4 = 10.0423 uA (+0.42 %).
"""

import ast
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

DECK = """* a resistor whose value follows the code
.param code=16
V1 a 0 0.6
R1 a 0 {60k * pow(1.014, 16 - code) / 0.95}
.end
"""


def test_product_package_runs_no_simulator():
    for path in sorted((ROOT / "horiref").glob("*.py")):
        tree = ast.parse(path.read_text())
        names = {a.name.split(".")[0] for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
        names |= {n.module.split(".")[0] for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and n.module}
        assert not names & {"subprocess", "ngspice_dut", "ngbatch"}, (path.name, names)
    from horiref import trim
    assert not hasattr(trim, "NgspiceDut") and not hasattr(trim, "FAILED")


def test_adapter_trims_a_simulated_part(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    import ngspice_dut
    from horiref import trim
    deck = tmp_path / "part.sp"
    deck.write_text(DECK)
    with ngspice_dut.NgspiceDut(str(deck), "-i(v1)", cwd=str(tmp_path)) as dut:
        assert dut.measure(16) == pytest.approx(9.5e-6, rel=1e-6)
        result = trim.trim(dut.measure, dut.set)
        assert dut.code == 20
    assert result.ok and result.code == 20
    assert result.lsb == pytest.approx(0.014, rel=1e-5)
    assert result.current == pytest.approx(9.5e-6 * 1.014 ** 4, rel=1e-6)


def test_adapter_refuses_a_failed_analysis(tmp_path):
    import ngspice_dut
    deck = tmp_path / "part.sp"
    deck.write_text(DECK)
    with ngspice_dut.NgspiceDut(str(deck), "-i(v1)", analysis="tran 1n 1u uic foo", cwd=str(tmp_path)) as dut:
        with pytest.raises(ngspice_dut.SimError):
            dut.measure(16)


def test_a_stop_is_taken_only_after_its_own_condition():
    """failures(): ngspice-45's "Too many iterations" line at a stop passes only right after the
    met condition of an expected stop (design note 87); every other failure line is kept."""
    from ngspice_dut import failures
    stop = ["1 : condition met: stop  when time = 8e-05", "doAnalyses: Too many iterations without convergence"]
    assert failures(stop, [80e-6]) == []
    # the same lines where no stop was expected, or at another time: a failure
    assert failures(stop, []) == [stop[1]]
    assert failures(stop, [110e-6]) == [stop[1]]
    # the line with no stop before it, or after another line: a failure
    assert failures(stop[1:], [80e-6]) == [stop[1]]
    assert failures([stop[0], "", stop[1]], [80e-6]) == [stop[1]]
    # any other failure line right after the stop is kept
    other = [stop[0], "doAnalyses: TRAN:  Timestep too small; time = 8e-05"]
    assert failures(other, [80e-6]) == [other[1]]
    # the register's missing design (design note 89)
    assert failures(["/tmp/x/horiref_trim_reg.vvp: Unable to open input file."], []) != []
