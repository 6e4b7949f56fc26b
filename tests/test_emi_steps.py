"""benches/emi_run.py's step check (design note 73): time points a period over the RF-on window's
whole periods, on grids whose answer is known."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import emi_run  # noqa: E402


def grid(step: float, end: float = 70e-6) -> list[float]:
    return [k * step for k in range(int(round(end / step)) + 1)]


@pytest.mark.parametrize("f,per_period", [(1e8, 25), (1e8, 50), (1e7, 25), (1e7, 12)])
def test_uniform_grid_gives_its_density(f, per_period):
    got = emi_run.points_per_period(grid(1.0 / (f * per_period)), f)
    assert got == pytest.approx(per_period, rel=2e-3)


def test_coarse_before_the_rf_does_not_count():
    # 40 ns before 50 us and 1/30 of a 100 MHz period after it: only the RF-on window counts
    f = 1e8
    t = [k * 40e-9 for k in range(1250)] + [50e-6 + k / (30 * f) for k in range(60000 + 1)]
    assert emi_run.points_per_period(t, f) == pytest.approx(30, rel=2e-3)


def test_a_grid_below_the_bound_reads_below_it():
    assert emi_run.points_per_period(grid(1.0 / (1e8 * 20)), 1e8) < emi_run.MIN_POINTS_PER_PERIOD
