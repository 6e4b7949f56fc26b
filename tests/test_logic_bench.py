"""Tests of benches/logic_tb.py's reading of the vvp log (no simulation is run).

The logs in tests/cases/logic_*.log are written in the format of benches/logic_tb.sv: a log with
known counts gives them; a log cut off before the figure lines, a garbled count, a repeated
figure line or a FATAL line must raise, so that the command bench exits non-zero.
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("logic_tb", ROOT / "benches" / "logic_tb.py")
logic_tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_tb)


def case(name):
    return (CASES / name).read_text()


def test_known_counts():
    assert logic_tb.parse(case("logic_counts.log")) == {"failures": 3, "unknown_outputs": 10}


def test_figure_lines_missing_fail():
    with pytest.raises(logic_tb.LogError, match="printed 0 times"):
        logic_tb.parse(case("logic_missing.log"))


def test_garbled_count_fails():
    with pytest.raises(logic_tb.LogError, match="unparsable"):
        logic_tb.parse(case("logic_garbled.log"))


def test_fatal_line_fails():
    with pytest.raises(logic_tb.LogError, match="unaccounted line: FATAL"):
        logic_tb.parse(case("logic_fatal.log"))


def test_repeated_figure_line_fails():
    text = case("logic_counts.log") + "failures = 0\n"
    with pytest.raises(logic_tb.LogError, match="printed 2 times"):
        logic_tb.parse(text)
