"""Command bench kick (D8): the start-up injector, connected and opened, at DC and under RF.

The off start-up circuit must not move the output: its injector is disconnected from KICK by a
series switch whose gate is held to VDD at RF, and its off-current is at most 3 nA at ff, 125 C.
This bench runs the whole circuit twice from the same settled state (the start run of
benches/emi_run.py, .nodeset from it): once as drawn, once with hr_startup's KICK output opened
(the parent hr_bandgap's XSU instance on a dangling net). Each run takes the DC operating point and
then a transient in the EMI network of the specification with 300 mV peak at the VDD pin at
f_emi (SIGNOFF_F_EMI), RF on from 12 us, averaged over 22..32 us. Figures:
  dc_delta_pct     worst of IOUT0..3 of |I(opened) / I(connected) - 1| at DC, %
  rf_delta_pct     the same for the RF-on averages, %
  kick_delta_pct   the larger of the two (the project's row kick_off_effect: < 0.1 %)
Exits non-zero when a run fails.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import emi_run  # noqa: E402
from horiref import emi  # noqa: E402

OUTS = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]
ON = (22e-6, 32e-6)

CONTROL = f"""
.control
{emi_run.NO_OP_FALLBACK}
set wr_singlescale
set wr_vecnames
op
let dc0 = i(vam0)
let dc1 = i(vam1)
let dc2 = i(vam2)
let dc3 = i(vam3)
print dc0
print dc1
print dc2
print dc3
ac lin 1 $&fe $&fe
let h = mag(v(vdd))
let amp = 0.3/h
alter @vgen[sin] = [ 0 $&amp $&fe 12u 0 0 ]
save {' '.join(OUTS)}
let tmax = 1/(25*fe)
tran $&tmax 32u 0 $&tmax
wrdata REC {' '.join(OUTS)}
.endc
.end
"""


def fixture(opened: bool) -> str:
    text = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    if not opened:
        return text
    bandgap = (ROOT / "cells" / "hr_bandgap.spice").read_text()
    line = next(x for x in bandgap.splitlines() if x.split()[:1] == ["XSU"])
    parts = line.split()
    if parts[5] != "KICK":
        raise SystemExit(f"kick_run: hr_bandgap's XSU line is not VDD VSS VBG VA KICK ...: {line}")
    bandgap = bandgap.replace(line, " ".join(parts[:5] + ["KICK_OPENED"] + parts[6:]))
    include = f".include {ROOT}/cells/hr_bandgap.spice"
    if include not in text:
        raise SystemExit("kick_run: benches/dut.inc no longer includes cells/hr_bandgap.spice")
    return text.replace(include, bandgap)


def main() -> int:
    folder = Path(emi_run.env("SIGNOFF_DIR"))
    vdd = emi_run.env("SIGNOFF_VDD")
    seeds = emi_run.start(folder, vdd)
    dc, rf = {}, {}
    for opened in (False, True):
        name = "opened" if opened else "connected"
        log = emi_run.run(folder, name, emi_run.circuit(vdd, fixture(opened)) + "\n" + "\n".join(seeds)
                          + CONTROL.replace("REC", f"{name}_rec.txt"))
        values = dict(line.replace(" ", "").split("=") for line in log.splitlines()
                      if line.startswith("dc") and "=" in line)
        dc[name] = [float(values[f"dc{k}"]) for k in range(4)]
        rec = emi.read_wrdata(str(folder / f"{name}_rec.txt"))
        keys = {k.lower(): k for k in rec}
        rf[name] = [emi.window_average(*rec[keys[o]], *ON) for o in OUTS]
    dc_delta = max(abs(100 * (a / b - 1)) for a, b in zip(dc["opened"], dc["connected"]))
    rf_delta = max(abs(100 * (a / b - 1)) for a, b in zip(rf["opened"], rf["connected"]))
    print(f"iout0_dc_ua = {1e6 * dc['connected'][0]:.5f}")
    print(f"dc_delta_pct = {dc_delta:.6f}")
    print(f"rf_delta_pct = {rf_delta:.6f}")
    print(f"kick_delta_pct = {max(dc_delta, rf_delta):.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except emi.EmiError as e:
        print(f"kick_run: {e}", file=sys.stderr)
        sys.exit(1)
