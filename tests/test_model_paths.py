"""The model bench's seed paths (benches/model_run.py, design note 86): the nominal run's node
voltages as the seeds' nodesets, the decks' placeholders on each path, and the fallback from the
short path to one sweep and then two. Runs no simulator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run as MR  # noqa: E402

# an ascii raw file as ngspice's `write` leaves it: the sweep, two nodes, a device-internal node,
# a branch current and a vector of the control script
RAW = """Title: model_bg: test
Date: Thu Dec 24 23:39:40  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 6
No. Points: 3
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(vtap)\tvoltage
\t2\tv(xdut.xsu.j)\tvoltage
\t3\tv(n.xdut.x40.nsg13_hv_pmos#gp)\tvoltage
\t4\ti(vibn)\tcurrent
\t5\td3\tnotype
Values:
 0\t2.800000000000000e+01
\t6.0e-01
\t3.25e+00
\t3.3e+00
\t2.1e-06
\t0
 1\t-6.000000000000000e+00
\t5.97e-01
\t3.26e+00
\t3.3e+00
\t2.0e-06
\t0
 2\t-4.000000000000000e+01
\t5.9360406523e-01
\t3.27e+00
\t3.3e+00
\t1.9e-06
\t0
"""


def test_nodesets_take_the_nodes_at_the_lowest_temperature(tmp_path):
    (tmp_path / "n.raw").write_text(RAW)
    assert MR.write_nodesets(tmp_path / "n.raw", -40.0, tmp_path / "n.inc") == 2
    lines = [l for l in (tmp_path / "n.inc").read_text().splitlines() if not l.startswith("*")]
    assert lines == [".nodeset v(vtap)=0.5936040652", ".nodeset v(xdut.xsu.j)=3.27"]


def test_nodesets_refuse_a_temperature_not_swept(tmp_path):
    (tmp_path / "n.raw").write_text(RAW)
    with pytest.raises(MR.BenchError, match="no point at 27"):
        MR.write_nodesets(tmp_path / "n.raw", 27.0, tmp_path / "n.inc")
    (tmp_path / "v.raw").write_text(RAW.replace("temp-sweep", "v-sweep"))
    with pytest.raises(MR.BenchError, match="not a .dc temp sweep"):
        MR.write_nodesets(tmp_path / "v.raw", -40.0, tmp_path / "n.inc")


@pytest.mark.parametrize("name", ["model_bg", "model_vi"])
@pytest.mark.parametrize("mode", MR.MODES)
def test_each_path_fills_every_placeholder(monkeypatch, tmp_path, name, mode):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    temps = MR.SEED_TEMPS
    subs = {"$SUPPLIES": "3.3", "$TEMPS": MR.fmt(temps), "$TMIN": "-40", "$TMAX": "125", "$CODES": "16",
            **MR.sweeps(temps, [3.3], mode, tmp_path / "ns.inc")}
    text = MR.deck_text(name, str(tmp_path / "h.spice"), subs)
    short = mode == "jump"
    assert (f".include {tmp_path / 'ns.inc'}" in text) == short
    assert (".param vdd=3.3" in text) == short
    assert ("if 67 > 0" in text) == short and ("if 0 > 0" in text) != short


def test_the_short_path_needs_nodesets_and_one_supply(tmp_path):
    with pytest.raises(MR.BenchError, match="one supply"):
        MR.sweeps(MR.SEED_TEMPS, [3.3], "jump", None)
    with pytest.raises(MR.BenchError, match="one supply"):
        MR.sweeps(MR.SEED_TEMPS, [2.7, 3.3], "jump", tmp_path / "ns.inc")


@pytest.mark.parametrize("name", ["model_bg", "model_vi"])
def test_the_nominal_run_writes_its_nodes_before_the_records(name):
    """A `let` vector in the plot would reach the raw file and the nodesets as a spurious node."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    sweep = text.index("dc temp $DNFROM $TMIN -1")
    write = text.index(f"write {name}_nodes_3.3.raw")
    assert sweep < write < text.index("let d1", sweep)


def test_fallback_from_the_short_path_to_one_sweep_then_two(tmp_path):
    tried = []

    def run_one(mode, fail=("jump",)):
        tried.append(mode)
        if mode in fail:
            raise MR.BenchError(f"{mode} did not converge")
        return mode
    assert MR.run_swept(tmp_path, "t", run_one) == "one" and tried == ["jump", "one"]
    assert (tmp_path / "t.note").read_text() == "jump: jump did not converge\nrun on one\n"
    tried.clear()
    with pytest.raises(MR.BenchError, match="two did not converge"):
        MR.run_swept(tmp_path, "u", lambda m: run_one(m, MR.MODES))
    assert tried == list(MR.MODES)
    assert (tmp_path / "u.note").read_text().count("did not converge") == 3
    assert not (tmp_path / "v.note").exists() and MR.run_swept(tmp_path, "v", lambda m: m) == "jump"
