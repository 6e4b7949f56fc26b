"""Command bench headroom (R1): Vds - Vdsat of every device that must be saturated.

    python3 benches/headroom_run.py        (signoff runs it: make headroom, make crossings)

The whole circuit at code 16 from a 10 us supply ramp to SIGNOFF_VDD, settled to 70 us (no DC
operating point of the whole circuit is used: benches/trim_run.py says why). At the end of the
transient each device's own operating-point values are read: vds and vdss, the kit's PSP
saturation voltage, both of the device's own polarity (positive for a saturated pMOS too).
Printed: one line `<cell>_<device>_mv = (vds - vdss) in mV` for each device of hr_ea, hr_pass,
hr_dist and hr_bgamp that must be saturated, and `worst_mv`, the smallest of them. Devices left
out, each with its reason, are in SKIP. Needs the schematic netlists (flat names of the
devices): `signoff sim ... --schematic`. Exits non-zero when the run or any read fails.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngbatch  # noqa: E402
from ngspice_dut import NO_OP_FALLBACK  # noqa: E402

# Instance path of each checked leaf in the whole-circuit fixture (benches/dut.inc).
CELLS = {"hr_ea": "xdut.xvi.xea", "hr_pass": "xdut.xvi.xpass", "hr_dist": "xdut.xdi", "hr_bgamp": "xdut.xbg.xamp"}
# Devices not meant to be saturated in steady state.
SKIP = {
    # hr_ea's start-up slew assist is off in steady state (its detector starved, MA4 in triode).
    "hr_ea": {"XMAT", "XMA1", "XMA2", "XMA3", "XMA4", "XMA5", "XMAP", "XMXR", "XMXN", "XMAK"},
    # hr_pass: MA is the weak device in triode whose Vsd sets the pass Vsd.
    "hr_pass": {"XMA"},
    # hr_dist: MK1/MK2, the clamp across RB, are off in use; the drain shields MH0..3 (gate on
    # VDD) are triode switches while the output sits below VDD - Vgs, as with its load.
    "hr_dist": {"XMK1", "XMK2", "XMH0", "XMH1", "XMH2", "XMH3"},
    "hr_bgamp": set(),
}
DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\b", re.I)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"headroom_run: ${name} is not set; signoff runs this bench")
    return value


def devices() -> list[tuple[str, str, str]]:
    """(cell, instance, flat name of the kit's inner device) for every checked device."""
    out = []
    for cell, path in CELLS.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            m = DEVICE.match(line.strip())
            if m and m.group(1).upper() not in SKIP[cell]:
                out.append((cell, m.group(1), f"n.{path}.{m.group(1).lower()}.n{m.group(2).lower()}"))
    if len(out) < 40:
        raise SystemExit(f"headroom_run: only {len(out)} devices found in the cells")
    return out


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = env("SIGNOFF_VDD")
    fixture = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    devs = devices()
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}", fixture,
             f"Vdd vdd 0 PWL(0 0 10u {vdd})", f"Vload vload 0 PWL(0 0 10u {vdd})", "Vddd vddd 0 {vddd}",
             ".control", NO_OP_FALLBACK, "tran 50n 70u"]
    for k, (_, _, flat) in enumerate(devs):
        lines.append(f"let m{k} = 1000*(@{flat}[vds] - @{flat}[vdss])")
        lines.append(f'echo "hr{k} = $&m{k}"')
    lines += [".endc", ".end"]
    log = ngbatch.run(folder, "headroom", "\n".join(lines), "headroom")
    got = {int(m.group(1)): float(m.group(2)) for m in
           (re.match(r"\s*hr(\d+)\s*=\s*([-+0-9.eE]+)\s*$", x) for x in log.splitlines()) if m}
    if len(got) != len(devs):
        missing = [devs[k][1] for k in range(len(devs)) if k not in got]
        raise SystemExit(f"headroom_run: no value for {', '.join(missing)}; see {folder}/headroom.log")
    worst = min(range(len(devs)), key=lambda k: got[k])
    for k, (cell, inst, _) in enumerate(devs):
        print(f"{cell[3:]}_{inst[1:].lower()}_mv = {got[k]:.1f}")
    print(f"worst_device: {devs[worst][0]} {devs[worst][1]}")
    print(f"worst_mv = {got[worst]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
