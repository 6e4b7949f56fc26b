"""Command benches linereg and rout: operating points of the whole circuit, seeded from a settled start.

    python3 benches/op_run.py linereg   row line_regulation: IOUT0..3 at 3.6 V against 2.7 V
    python3 benches/op_run.py rout      row output_compliance: IOUT0 held from 0.8 V to the supply;
                                        rows iptat_compliance and iptat_isolation: IPTAT held so

The whole circuit's operating point does not converge from ngspice's own start at every corner and
sample (doc/design-notes.md, notes 13 and 26). So each operating point here is seeded: a start run
ramps the supply 0 -> V in 10 us and runs to 70 us (benches/dut.inc, code 16; linereg's run then
ramps on to its second supply and runs 60 us more, design note 87), its settled node
voltages are written out (wrnodev), and the operating point at V is then solved by Newton with
those as .nodeset, the transient-op fallback off (D11): it converges to a real operating point or
the bench fails. The operating point must then be the state that seeded it (R4): its outputs
IOUT0..3, INP - INN at the EA pair and VA - VB at the bandgap amplifier are compared with their
averages over the start run's last 2 us (within SAME_OUT and SAME_DIFF below), and its rails hold:
VTAP 0.45..0.75 V, the pass gate 0.2 V off both rails. Otherwise no figure. (A fixed bound on
|INP - INN| would reject the EA's physical offset; the comparison with the settled transient
catches an unsettled or fallback state, whatever the offset.)
  linereg: shift_abs_pct = worst of IOUT0..3 of |I(3.6 V) / I(2.7 V) - 1|, in %;
           iptat_shift_abs_pct the same of IPTAT (row iptat_line)
  rout:    change_abs_pct = 100 (max - min) / mean of IOUT0 over a .dc of its voltage 0.8 V -> vdd
           (the load node forced by a bench source; the other outputs keep their standard loads,
           IPTAT's node held at vdd by its own source); then a .dc of IPTAT's node 0.8 V -> vdd
           with IOUT0's at vdd: iptat_change_abs_pct, the same measure of IPTAT (row
           iptat_compliance), and iout0_iso_abs_pct, of IOUT0 (row iptat_isolation)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngbatch  # noqa: E402
from ngspice_dut import NO_OP_FALLBACK, failures  # noqa: E402

# The seeded operating point against the settled start run: outputs within 0.05 %, INP - INN and
# VA - VB within 50 uV (the start run's own settling residue at 68..70 us is ~10x smaller).
SAME_OUT = 5e-4
SAME_DIFF = 50e-6
EA_D = "v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)"
BG_D = "v(xdut.xbg.va) - v(xdut.xbg.vb)"
RAILS = ("if v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75 | v(xdut.xvi.gate) < 0.2 | v(xdut.xvi.gate) > v(vdd) - 0.2\n"
         "  set bad = 1\nend")
STATE = (f"let s_ea = {EA_D}\nlet s_bg = {BG_D}\n"
         "let s_i0 = i(vam0)\nlet s_i1 = i(vam1)\nlet s_i2 = i(vam2)\nlet s_i3 = i(vam3)\nlet s_ip = i(vamp)\n")
KEYS = ("ea", "bg", "i0", "i1", "i2", "i3", "ip")
# a later supply's segment of the start run: after 2.7 -> 3.3 V IOUT0 moved < 0.002 % from 27 us
# after the ramp on (benches/trim_run.py SUPPLY_SEG_US, design note 87); the state is read over its
# last 2 us, 58..60 us after the ramp
SUPPLY_SEG_US = 60
SHOW = "".join(f'echo "{n} = $&{n}"\n' for n in ("s_ea", "s_bg", "s_i0", "s_i1", "s_i2", "s_i3", "s_ip"))


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"op_run: ${name} is not set; signoff runs this bench")
    return value


def circuit(vdd: str, extra: str = "") -> str:
    fixture = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}", fixture,
                      f"Vdd vdd 0 {vdd}", f"Vload vload 0 {vdd}", "Vddd vddd 0 {vddd}",
                      ".option rshunt=1e12 itl1=1000 itl2=1000", extra])


def run(folder: Path, name: str, text: str) -> str:
    return ngbatch.run(folder, name, text, "op_run")


def seeds(folder: Path, *supplies: float) -> list[tuple[str, dict]]:
    """Start the circuit from a 10 us ramp to the first supply and run to 70 us; then, for each
    further supply, ramp to it in 2 us from 1 us after the last stop and run SUPPLY_SEG_US more
    (the part stays powered, as benches/trim_run.py's total; design note 87). At each stop: the
    settled node voltages as .nodeset lines, and the settled state (outputs, INP - INN, VA - VB)
    averaged over the last 2 us."""
    name = "start_" + "_".join(f"{v:g}".replace(".", "v") for v in supplies)
    ends = [70 + SUPPLY_SEG_US * k for k in range(len(supplies))]
    corners = [(0, 0.0), (10, supplies[0])]
    # the seeding transient's steps of at most 200 ns (design notes 44, 87): its flat parts sit at it
    control = [".control", NO_OP_FALLBACK] + [f"stop when time = {e}u" for e in ends[:-1]]
    control.append(f"tran 100n {ends[-1]}u 0 200n")
    for k, (vdd, end) in enumerate(zip(supplies, ends)):
        if k:
            corners += [(ends[k - 1] + 1, supplies[k - 1]), (ends[k - 1] + 3, vdd)]
            pwl = " ".join(f"{c:g}u {v:g}" for c, v in corners)
            control += [f"alter @vdd[pwl] = [ {pwl} ]", f"alter @vload[pwl] = [ {pwl} ]", "resume"]
        control += [f"wrnodev {name}_{k}.ic", STATE.rstrip(), "let t_now = time[length(time)-1]",
                    f'echo "seed{k}_t_now = $&t_now"']
        control += [f"meas tran m_{n} avg s_{n} from={end - 2}u to={end}u" for n in KEYS]
        control += [f'echo "seed{k}_s_{n} = $&m_{n}"' for n in KEYS]
    log = run_stopped(folder, name, circuit(f"PWL(0 0 10u {supplies[0]})") + "\n" + "\n".join(control + [".endc"]),
                      [e * 1e-6 for e in ends[:-1]])
    out = []
    for k, vdd in enumerate(supplies):
        lines = [f".nodeset {m.group(1)}={m.group(2)}" for m in
                 (re.match(r"\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", x) for x in (folder / f"{name}_{k}.ic").read_text().splitlines())
                 if m and "#branch" not in m.group(1)]
        if len(lines) < 50:
            raise SystemExit(f"op_run: the start run at {vdd} V left only {len(lines)} node voltages")
        v = {key[len(f"seed{k}_"):]: x for key, x in values(log).items() if key.startswith(f"seed{k}_")}
        if abs(v.get("t_now", -1.0) - ends[k] * 1e-6) > 1e-12:
            raise SystemExit(f"op_run: the start run stood at {v.get('t_now')} s, not at its stop {ends[k]} us; see {folder}/{name}.log")
        out.append(("\n".join(lines), state(v, f"the start run at {vdd} V")))
    return out


def run_stopped(folder: Path, name: str, text: str, stops: list[float]) -> str:
    """ngbatch.run for a deck whose transient stops and resumes. At a stop ngspice-45 may print
    "doAnalyses: Too many iterations without convergence" where it otherwise prints "doAnalyses:
    pause requested" (benches/trim_run.py, design note 87); that line is taken as the stop only
    right after ngspice's own line that a stop of `stops` is met. Any other failure line stops the
    bench, as in ngbatch.run."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* op_run: {name}\n{text.rstrip()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)  # signoff bounds a run (its minutes)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log.splitlines(), stops)
    if bad:
        raise SystemExit(f"op_run: the {name} run failed: {bad[0]}; see {folder}/{name}.log")
    if done.returncode != 0:
        raise SystemExit(f"op_run: the {name} run failed: {done.returncode}; see {folder}/{name}.log")
    return log


def values(log: str) -> dict:
    out = {}
    for line in log.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def state(v: dict, what: str) -> dict:
    """The state printed by a run (s_ea, s_bg, s_i0..3); a missing value stops the bench."""
    keys = ("s_ea", "s_bg", "s_i0", "s_i1", "s_i2", "s_i3", "s_ip")
    missing = [k for k in keys if k not in v]
    if missing:
        raise SystemExit(f"op_run: {what} printed no {', '.join(missing)}")
    return {k: v[k] for k in keys}


def same_state(op: dict, settled: dict, what: str) -> None:
    """R4: the operating point is the settled state that seeded it, or the bench stops."""
    dev_out = max(abs(op[f"s_i{k}"] / settled[f"s_i{k}"] - 1) for k in range(4))
    dev_ea, dev_bg = abs(op["s_ea"] - settled["s_ea"]), abs(op["s_bg"] - settled["s_bg"])
    print(f"{what}: operating point against the settled start: outputs {100 * dev_out:.4f} %, "
          f"INP-INN {1e6 * dev_ea:.2f} uV, VA-VB {1e6 * dev_bg:.2f} uV", file=sys.stderr)
    if dev_out > SAME_OUT or dev_ea > SAME_DIFF or dev_bg > SAME_DIFF:
        raise SystemExit(f"op_run: {what}: the operating point is not the settled state that seeded it "
                         f"(outputs {100 * dev_out:.4f} %, INP-INN {1e6 * dev_ea:.2f} uV, VA-VB {1e6 * dev_bg:.2f} uV)")


def op_at(folder: Path, vdd: float, seed: tuple[str, dict]) -> list:
    control = (f".control\n{NO_OP_FALLBACK}\nset bad = 0\nop\n{RAILS}\n{STATE}{SHOW}"
               "if $bad = 1\n  echo RAILS FAILED\nend\n.endc")
    name = f"op_{vdd:g}".replace(".", "v")
    nodesets, settled = seed
    log = run(folder, name, circuit(str(vdd), nodesets) + "\n" + control)
    if "RAILS FAILED" in log:
        raise SystemExit(f"op_run: the operating point at {vdd} V is off its rails; see {folder}/{name}.log")
    op = state(values(log), f"the operating point at {vdd} V")
    same_state(op, settled, f"{vdd} V")
    return [op[f"s_i{k}"] for k in range(4)] + [op["s_ip"]]


def linereg(folder: Path) -> None:
    s_high, s_low = seeds(folder, 3.6, 2.7)     # one start run: 3.6 V, then down to 2.7 V
    high, low = op_at(folder, 3.6, s_high), op_at(folder, 2.7, s_low)
    print(f"iout0_2v7_ua = {1e6 * low[0]:.5f}")
    print(f"iptat_2v7_ua = {1e6 * low[4]:.5f}")
    print(f"iptat_shift_abs_pct = {abs(100 * (high[4] / low[4] - 1)):.6f}")
    print(f"shift_abs_pct = {max(abs(100 * (h / l - 1)) for h, l in zip(high[:4], low[:4])):.6f}")


def rout(folder: Path) -> None:
    vdd = float(env("SIGNOFF_VDD"))
    control = (f".control\n{NO_OP_FALLBACK}\nset bad = 0\nop\n{RAILS}\n{STATE}{SHOW}"
               f"dc Vforce 0.8 {vdd} 0.02\n"
               "let imax = maximum(i(vam0))\nlet imin = minimum(i(vam0))\nlet iavg = mean(i(vam0))\n"
               "let change_pct = 100*(imax-imin)/iavg\nprint iavg\nprint change_pct\n"
               f"alter Vforce = 0.8\nop\n{RAILS}\nalter Vforce = {vdd}\n"
               f"dc Vforcep 0.8 {vdd} 0.02\n"
               "let pmax = maximum(i(vamp))\nlet pmin = minimum(i(vamp))\nlet pavg = mean(i(vamp))\n"
               "let p_change_pct = 100*(pmax-pmin)/pavg\n"
               "let qmax = maximum(i(vam0))\nlet qmin = minimum(i(vam0))\nlet qavg = mean(i(vam0))\n"
               "let iso_pct = 100*(qmax-qmin)/qavg\nprint pavg\nprint p_change_pct\nprint iso_pct\n"
               f"alter Vforcep = 0.8\nop\n{RAILS}\nif $bad = 1\n  echo RAILS FAILED\nend\n.endc")
    [(nodesets, settled)] = seeds(folder, vdd)
    log = run(folder, "rout", circuit(str(vdd), nodesets + f"\nVforce ld0 0 {vdd}\nVforcep ldp 0 {vdd}") + "\n" + control)
    if "RAILS FAILED" in log:
        raise SystemExit(f"op_run: an operating point of the sweep is off its rails; see {folder}/rout.log")
    v = values(log)
    # the first operating point (output at vdd, where the start run's load diode held it near
    # vdd - Vsg) is compared with the settled start: its outputs differ only by IOUT0's own
    # compliance, so the comparison takes the other three and the loops' differences
    op = state(v, "the operating point at the supply")
    same_state({**op, "s_i0": settled["s_i0"], "s_ip": settled["s_ip"]}, settled, f"{vdd} V")
    for k in ("iavg", "change_pct", "pavg", "p_change_pct", "iso_pct"):
        if k not in v:
            raise SystemExit(f"op_run: the rout deck printed no {k}; see {folder}/rout.log")
    print(f"iout0_ua = {1e6 * v['iavg']:.5f}")
    print(f"change_abs_pct = {v['change_pct']:.6f}")
    print(f"iptat_ua = {1e6 * v['pavg']:.5f}")
    print(f"iptat_change_abs_pct = {v['p_change_pct']:.6f}")
    print(f"iout0_iso_abs_pct = {v['iso_pct']:.6f}")


def main(argv: list[str]) -> int:
    if argv not in (["linereg"], ["rout"]):
        print("usage: python3 benches/op_run.py linereg|rout", file=sys.stderr)
        return 2
    folder = Path(env("SIGNOFF_DIR"))
    (linereg if argv[0] == "linereg" else rout)(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
