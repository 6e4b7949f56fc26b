"""Command benches linereg and rout: operating points of the whole circuit, seeded from a settled start.

    python3 benches/op_run.py linereg   row line_regulation: IOUT0..3 at 3.6 V against 2.7 V
    python3 benches/op_run.py rout      row output_compliance: IOUT0 held from 0.8 V to the supply

The whole circuit's operating point does not converge from ngspice's own start at every corner and
sample (doc/design-notes.md, notes 13 and 26). So each operating point here is seeded: a start run
ramps the supply 0 -> V in 10 us and runs to 40 us (benches/dut.inc, code 16), its settled node
voltages are written out (wrnodev), and the operating point at V is then solved by Newton with
those as .nodeset, the transient-op fallback off (D11): it converges to a real operating point or
the bench fails. Each operating point's loops must be in equilibrium: VTAP 0.45..0.75 V, the pass
gate 0.2 V off both rails, |INP - INN| and |VA - VB| under 0.1 mV in a nominal run or 10 mV in a
mismatch sample (each loop then settles at its pair's own offset; note 15). Otherwise no figure.
  linereg: shift_abs_pct = worst of IOUT0..3 of |I(3.6 V) / I(2.7 V) - 1|, in %
  rout:    change_abs_pct = 100 (max - min) / mean of IOUT0 over a .dc of its voltage 0.8 V -> vdd
           (the load node forced by a bench source; the other outputs keep their standard loads)
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngbatch  # noqa: E402
from horiref.trim import NO_OP_FALLBACK  # noqa: E402

EQ = 10e-3 if os.environ.get("SIGNOFF_SEED") else 1e-4
CHECK = (f"if abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)) > {EQ} | abs(v(xdut.xbg.va) - v(xdut.xbg.vb)) > {EQ}"
         " | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75 | v(xdut.xvi.gate) < 0.2 | v(xdut.xvi.gate) > v(vdd) - 0.2\n"
         "  set bad = 1\nend")


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"op_run: ${name} is not set; signoff runs this bench")
    return value


def circuit(vdd: str, extra: str = "") -> str:
    fixture = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}", fixture,
                      f"Vdd vdd 0 {vdd}", f"Vload vload 0 {vdd}", "Vddd vddd 0 {vddd}",
                      ".option rshunt=1e10 itl1=1000 itl2=1000", extra])


def run(folder: Path, name: str, text: str) -> str:
    return ngbatch.run(folder, name, text, "op_run")


def seeds(folder: Path, vdd: float) -> str:
    """Start the circuit from a 10 us ramp to vdd; its settled node voltages as .nodeset lines."""
    name = f"start_{vdd:g}".replace(".", "v")
    run(folder, name, circuit(f"PWL(0 0 10u {vdd})") + f"\n.control\n{NO_OP_FALLBACK}\ntran 50n 40u\nwrnodev {name}.ic\n.endc")
    lines = [f".nodeset {m.group(1)}={m.group(2)}" for m in
             (re.match(r"\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", x) for x in (folder / f"{name}.ic").read_text().splitlines())
             if m and "#branch" not in m.group(1)]
    if len(lines) < 50:
        raise SystemExit(f"op_run: the start run at {vdd} V left only {len(lines)} node voltages")
    return "\n".join(lines)


def values(log: str) -> dict:
    out = {}
    for line in log.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def op_at(folder: Path, vdd: float) -> dict:
    control = (f".control\n{NO_OP_FALLBACK}\nset bad = 0\nop\n{CHECK}\n"
               "let i0 = i(vam0)\nlet i1 = i(vam1)\nlet i2 = i(vam2)\nlet i3 = i(vam3)\n"
               "print i0\nprint i1\nprint i2\nprint i3\nif $bad = 1\n  echo EQUILIBRIUM FAILED\nend\n.endc")
    name = f"op_{vdd:g}".replace(".", "v")
    log = run(folder, name, circuit(str(vdd), seeds(folder, vdd)) + "\n" + control)
    if "EQUILIBRIUM FAILED" in log:
        raise SystemExit(f"op_run: the operating point at {vdd} V is out of equilibrium; see {folder}/{name}.log")
    v = values(log)
    return [v[f"i{k}"] for k in range(4)]


def linereg(folder: Path) -> None:
    high, low = op_at(folder, 3.6), op_at(folder, 2.7)
    print(f"iout0_2v7_ua = {1e6 * low[0]:.5f}")
    print(f"shift_abs_pct = {max(abs(100 * (h / l - 1)) for h, l in zip(high, low)):.6f}")


def rout(folder: Path) -> None:
    vdd = float(env("SIGNOFF_VDD"))
    control = (f".control\n{NO_OP_FALLBACK}\nset bad = 0\nop\n{CHECK}\n"
               f"dc Vforce 0.8 {vdd} 0.02\n"
               "let imax = maximum(i(vam0))\nlet imin = minimum(i(vam0))\nlet iavg = mean(i(vam0))\n"
               "let change_pct = 100*(imax-imin)/iavg\nprint iavg\nprint change_pct\n"
               f"alter Vforce = 0.8\nop\n{CHECK}\nif $bad = 1\n  echo EQUILIBRIUM FAILED\nend\n.endc")
    log = run(folder, "rout", circuit(str(vdd), seeds(folder, vdd) + f"\nVforce ld0 0 {vdd}") + "\n" + control)
    if "EQUILIBRIUM FAILED" in log:
        raise SystemExit(f"op_run: an operating point of the sweep is out of equilibrium; see {folder}/rout.log")
    v = values(log)
    print(f"iout0_ua = {1e6 * v['iavg']:.5f}")
    print(f"change_abs_pct = {v['change_pct']:.6f}")


def main(argv: list[str]) -> int:
    if argv not in (["linereg"], ["rout"]):
        print("usage: python3 benches/op_run.py linereg|rout", file=sys.stderr)
        return 2
    folder = Path(env("SIGNOFF_DIR"))
    (linereg if argv[0] == "linereg" else rout)(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
