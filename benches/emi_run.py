"""Command bench emi: average output shift under 300 mV peak RF at the VDD pin.

Rows emi_shift and emi_shift_stretch, at f_emi = 1, 10 and 100 MHz and 3.3 V (SIGNOFF_F_EMI,
SIGNOFF_VDD). The network of the specification: the generator (50 ohm) feeds the VDD pin through
6.8 nF; the DC supply feeds it through a 1 uH choke whose loss gives Q = 10 at f_emi. VLOAD is the
RF-ridden VDD pin itself (the loads are used so), through its own 0 V ammeter.

Two ngspice runs on the same netlist, sample and corner (SIGNOFF_HEADER, SIGNOFF_NETLIST):
 1. start: the supply ramps 0 -> vdd in 10 us, RF off, run to 40 us; the settled node voltages
    are written out (wrnodev). The whole circuit's operating point does not converge from
    ngspice's own start at every corner (doc/design-notes.md, note 13), so
 2. main: the same circuit at DC, its operating point seeded by .nodeset from run 1 (the fallback
    to a transient operating point is off, so the op either converges or the bench fails).
    Calibration: an .ac of this same circuit at f_emi gives |v(vdd)| per volt of generator; the
    generator is set to 0.3 V over that; the pin amplitude is measured again in the transient and
    printed beside the figure (pin_rf_mv). Timeline: RF off 0..12 us (average 2..12 us), RF on
    from 12 us, settle 10 us, average 22..32 us.
benches/emi_post.py then takes the averages from the record with horiref/emi.py and prints the
figure shift_abs_pct (worst of IOUT0..3), the D2/D3 records and emi.py's prediction.
Exits non-zero when a run fails or a figure is missing.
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
from horiref.trim import NO_OP_FALLBACK  # noqa: E402


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"emi_run: ${name} is not set; signoff runs this bench")
    return value


def circuit(supply: str, fixture: str | None = None) -> str:
    """The whole circuit in the RF network; `fixture` replaces benches/dut.inc's text (a variant)."""
    if fixture is None:
        fixture = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        fixture,
        f".param f_emi={env('SIGNOFF_F_EMI')} pi=3.14159265358979",
        ".csparam fe={f_emi}",
        f"Vsup vsup 0 {supply}",
        "Lch vsup nch 1u",
        "Rch nch vdd {2*pi*f_emi*1u/10}",
        "Vgen g 0 DC 0 AC 1 SIN(0 0 {f_emi} 12u 0 0)",
        "Rgen g gs 50",
        "Cc gs vdd 6.8n",
        "Vload vdd vload 0",
        "Vddd vddd 0 {vddd}",
        ".option rshunt=1e10 itl1=1000 itl2=1000",
    ])


MAIN = f"""
.control
{NO_OP_FALLBACK}
set wr_singlescale
set wr_vecnames
ac lin 1 $&fe $&fe
let h = mag(v(vdd))
let amp = 0.3/h
echo "generator_v = $&amp"
alter @vgen[sin] = [ 0 $&amp $&fe 12u 0 0 ]
save i(vam0) i(vam1) i(vam2) i(vam3) v(vdd) v(xdut.vtap) v(xdut.xvi.xea.inpf) v(xdut.xvi.xea.innf) v(xdut.xbg.va) v(xdut.xbg.vb)
let tmax = 1/(25*fe)
tran $&tmax 32u 0 $&tmax
let ea_d = v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)
let bg_d = v(xdut.xbg.va) - v(xdut.xbg.vb)
wrdata emi_rec.txt i(vam0) i(vam1) i(vam2) i(vam3) v(vdd) v(xdut.vtap) ea_d bg_d
.endc
.end
"""

START = f"""
.control
{NO_OP_FALLBACK}
tran 50n 40u
wrnodev start.ic
.endc
.end
"""


def run(folder: Path, name: str, text: str) -> str:
    return ngbatch.run(folder, name, text, "emi_run")


def start(folder: Path, vdd: str) -> list[str]:
    """Run 1: the settled state after a supply ramp, as .nodeset lines."""
    run(folder, "start", circuit(f"PWL(0 0 10u {vdd})") + START)
    seeds = []
    for line in (folder / "start.ic").read_text().splitlines():
        m = re.match(r"\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", line)
        if m and "#branch" not in m.group(1):
            seeds.append(f".nodeset {m.group(1)}={m.group(2)}")
    if len(seeds) < 50:
        raise SystemExit(f"emi_run: the start run left only {len(seeds)} node voltages")
    return seeds


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = env("SIGNOFF_VDD")
    seeds = start(folder, vdd)
    log = run(folder, "main", circuit(vdd) + "\n" + "\n".join(seeds) + MAIN)
    for line in log.splitlines():
        if line.startswith("generator_v"):
            print(line.strip())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "emi_post.py")], capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
