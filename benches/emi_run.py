"""Command bench emi: average output shift under 300 mV peak RF at the VDD pin.

Rows emi_shift and emi_shift_stretch, at f_emi = 1, 10 and 100 MHz and 3.3 V (SIGNOFF_F_EMI,
SIGNOFF_VDD). The network of the specification: the generator (50 ohm) feeds the VDD pin through
6.8 nF; the DC supply feeds it through a 1 uH choke whose loss gives Q = 10 at f_emi. VLOAD is the
RF-ridden VDD pin itself (the loads are used so), through its own 0 V ammeter.

No DC operating point of the whole circuit is on the bench's path (R5): one transient from the
supply ramp (0 -> vdd in 10 us through the choke, code 16 from t = 0, no operating point: uic),
settled to 40 us, RF off 40..50 us (the RF-off average; each half is printed, R3), RF on from
50 us, settled 10 us, the RF-on average 60..70 us. Steps: at most TMAX_START (40 ns, 1/25 of the
1 MHz period) throughout; once the RF is on, ngspice's truncation-error control sets shorter
steps at 10 and 100 MHz. The bench counts the time points over the RF-on window's whole periods
and asks for at least MIN_POINTS_PER_PERIOD (25) a period, the density of the fixed step of 1/25
of the RF period that every run took until issue 13; short of it, the transient runs again at
that fixed step (design note 73: 28 points a period at 100 MHz, tt, in half the time). (The
RF-off window was 30..40 us until issue 12: with the bias gates' RC bypass released after the
start-up, the whole circuit settles to 0.01 % only by ~40 us at slow; design note 64.) The
generator is calibrated without an operating point of the macro: its first amplitude comes from
an .ac of the RF network alone, with the macro's pin as C_PIN_EST || R_PIN_EST, aimed at
PIN_TARGET; the pin amplitude is then measured in the transient (peak over the last 20 periods of the RF-on
window), and if it lies outside PIN_OK (300 mV to 4 % over: never less than the specification's
amplitude, and a rectified shift grows with it) the generator is scaled by 0.306 V over it and the
transient runs again (at most twice). The pin amplitude is printed (pin_rf_mv).
benches/emi_post.py then takes the averages from the record with horiref/emi.py and prints the
figure shift_abs_pct (worst of IOUT0..3), the D2/D3/R2 records and emi.py's predictions.
Exits non-zero when a run fails or a figure is missing.

kick_run.py uses circuit(), start() and run() below (its own seeded operating point, D8).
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
from ngspice_dut import NO_OP_FALLBACK  # noqa: E402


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
        ".option rshunt=1e12 itl1=1000 itl2=1000",
    ])


START = f"""
.control
{NO_OP_FALLBACK}
tran 50n 50u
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


# --- the bench itself (R5): one transient from the supply ramp ---
T_ON = 50e-6            # RF on
T_END = 70e-6
TMAX_START = 40e-9      # s, the step cap of every run: 1/25 of the 1 MHz period, the ramp's and start-up's
MIN_POINTS_PER_PERIOD = 25
PIN_TARGET = 0.306      # V, the amplitude at the pin that the generator aims at
PIN_OK = (0.300, 0.312)  # V, the pin amplitude accepted: at least the specification's 300 mV
# The macro's pin to ground as C_PIN_EST in parallel with R_PIN_EST, a first guess for the generator
# only: fitted to the first runs' pin amplitudes of the CI run of commit b32e406 (10 pF alone gave
# 297.4 mV at 10 MHz and 306.1 mV at 100 MHz for 300 mV aimed at; 5.3 pF with 14 kohm gives both
# within 0.1 %), so that one run serves where the fit holds (design note 47).
C_PIN_EST = 5.3e-12     # F
R_PIN_EST = 14e3        # ohm
# Saved: the outputs, the pin, VTAP, both pairs' gates, the core's nodes and (F1, F2) the bias
# diodes' nodes IBN and NP, the tail gates behind their RC (IBNF, NPF), M7's gate P7 and VBG.
SAVE = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)", "v(vdd)", "v(xdut.vtap)", "v(xdut.xvi.xea.inpf)",
        "v(xdut.xvi.xea.innf)", "v(xdut.xbg.va)", "v(xdut.xbg.vb)", "v(xdut.xbg.xcore.ve2)", "v(xdut.ibn)",
        "v(xdut.xvi.xea.ibnf)", "v(xdut.xbg.xamp.np)", "v(xdut.xbg.xamp.npf)", "v(xdut.xbg.xamp.p7)",
        "v(xdut.xbg.vbg)"]
RECORD = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)", "v(vdd)", "v(xdut.vtap)", "ea_d", "bg_d"] + SAVE[8:]


def network_gain(folder: Path, f: float) -> float:
    """|v(pin)| per volt of generator from an .ac of the RF network alone, the macro as C_PIN_EST
    in parallel with R_PIN_EST."""
    text = "\n".join([
        f".param f_emi={f} pi=3.14159265358979",
        "Vsup vsup 0 0",
        "Lch vsup nch 1u",
        "Rch nch vdd {2*pi*f_emi*1u/10}",
        "Vgen g 0 DC 0 AC 1",
        "Rgen g gs 50",
        "Cc gs vdd 6.8n",
        f"Cpin vdd 0 {C_PIN_EST}",
        f"Rpin vdd 0 {R_PIN_EST}",
        ".control", f"ac lin 1 {f} {f}", "let h = mag(v(vdd))", 'echo "gain = $&h"', ".endc", ".end"])
    log = run(folder, "network", text)
    m = re.search(r"^gain = ([-+0-9.eE]+)\s*$", log, re.M)
    if not m or not float(m.group(1)) > 0:
        raise SystemExit(f"emi_run: the network's .ac gave no gain; see {folder}/network.log")
    return float(m.group(1))


def transient(folder: Path, vdd: str, f: float, amp: float, name: str, fixed: bool = False) -> None:
    """The whole circuit from the supply ramp, RF of generator amplitude amp from T_ON; steps of at
    most TMAX_START, or (fixed) of 1/25 of the RF period throughout."""
    text = circuit(f"PWL(0 0 10u {vdd})").replace(
        "Vgen g 0 DC 0 AC 1 SIN(0 0 {f_emi} 12u 0 0)", f"Vgen g 0 DC 0 SIN(0 {amp:.6g} {{f_emi}} {T_ON:g} 0 0)")
    tmax = 1.0 / (25.0 * f) if fixed else TMAX_START
    control = "\n".join([
        ".control", NO_OP_FALLBACK, "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(SAVE),
        f"tran {tmax:.4g} {T_END:g} 0 {tmax:.4g} uic",
        "let ea_d = v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)",
        "let bg_d = v(xdut.xbg.va) - v(xdut.xbg.vb)",
        f"wrdata {name}.txt " + " ".join(RECORD), ".endc", ".end"])
    run(folder, name, text + "\n" + control)


def points_per_period(t, f: float) -> float:
    """Time points a period over the whole RF periods of the RF-on window (emi_post.ON)."""
    import emi_post  # noqa: E402
    from horiref import emi  # noqa: E402
    lo, hi = emi.whole_periods(emi_post.ON, f)
    return sum(1 for x in t if lo <= x <= hi) / ((hi - lo) * f)


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = env("SIGNOFF_VDD")
    f = float(env("SIGNOFF_F_EMI"))
    import emi_post  # noqa: E402  (the record's reader and peak measure)
    amp = PIN_TARGET / network_gain(folder, f)
    # at 1 MHz (and below) the cap is itself 1/25 of the period: the fixed step of the first cut
    fixed = 1.0 / (25.0 * f) >= TMAX_START
    for attempt in range(3):
        name = f"emi_rec_{attempt}"
        transient(folder, vdd, f, amp, name, fixed)
        rec = emi_post.load(folder / f"{name}.txt")
        density = points_per_period(rec["v(vdd)"][0], f)
        print(f"calibration {attempt}: {density:.1f} time points a period over the RF-on window", file=sys.stderr)
        if density < MIN_POINTS_PER_PERIOD and not fixed:
            fixed = True
            name = f"emi_rec_{attempt}_fixed"
            transient(folder, vdd, f, amp, name, fixed)
            rec = emi_post.load(folder / f"{name}.txt")
            density = points_per_period(rec["v(vdd)"][0], f)
        pin = emi_post.peak(*rec["v(vdd)"], emi_post.ON, f)
        print(f"calibration {attempt}: generator {amp:.5g} V gives {1e3 * pin:.2f} mV at the pin", file=sys.stderr)
        if PIN_OK[0] <= pin <= PIN_OK[1]:
            break
        amp *= PIN_TARGET / pin
    else:
        raise SystemExit(f"emi_run: the pin amplitude stays off {PIN_OK} V after three runs")
    (folder / "emi_rec.txt").write_bytes((folder / f"{name}.txt").read_bytes())
    print(f"generator_v = {amp:.6g}")
    print(f"points_per_period = {density:.2f}")
    print(f"fixed_step = {int(fixed)}")
    print(f"calibration_runs = {attempt + 1}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "emi_post.py")], capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
