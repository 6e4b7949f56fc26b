"""Command bench logic_flow: the trim register (rtl/horiref_trim_reg.sv) through the stock OpenROAD
flow (ORFS, $FLOW_HOME, platform ihp-sg13g2), then its timing after routing at each corner.

    python3 benches/logic_flow.py [FOLDER]      (default: $SIGNOFF_DIR)

Rows logic_setup_slack, logic_hold_slack, logic_route_violations and logic_derate. It prints

    setup_slack_ns    worst max-delay slack (setup, recovery, outputs) over slow and fast, 5 % derate
    hold_slack_ns     worst min-delay slack (hold, removal, outputs) over slow and fast, 5 % derate
    route_violations  DRC violations left by detailed routing (reports/.../5_route_drc.rpt)
    derate_pct        the derate that the timing applied

Steps, all under FOLDER (HOME too, so an empty HOME serves; nothing is written into $FLOW_HOME):
1. make -f $FLOW_HOME/Makefile route, with DESIGN_CONFIG = flow/horiref_trim_reg/config.mk and
   WORK_HOME = FOLDER/orfs: synthesis (Yosys, read_slang), floorplan, placement, clock tree with
   repair at both corners (POST_CTS hook), global and detailed routing, fill.
2. openroad flow/horiref_trim_reg/report_timing.tcl once per corner, one Liberty per session:
   slow (1.08 V, 125 C, RC + 11 %) and fast (1.32 V, -40 C, RC - 11 %), OpenRCX parasitics, the
   committed SDC with the tree built, set_timing_derate -early 0.95 -late 1.05.

Any failed step, missing report or unparsed value exits non-zero, and no figure is printed.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "horiref_trim_reg"
PLATFORM = "ihp-sg13g2"
FLOW_DIR = ROOT / "flow" / DESIGN
DERATE_PCT = 5
CORES = 2
LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# corner: (Liberty under $PDK_ROOT, RC factor). The platform's OpenRCX rules are nominal; the
# slow corner takes the maximum RC, the fast one the minimum (11 % from nominal).
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
TIMING_KEYS = (
    "derate_pct",
    "setup_slack_ns",
    "hold_slack_ns",
    "setup_slack_underated_ns",
    "hold_slack_underated_ns",
    "setup_path_ends",
    "hold_path_ends",
    "check_setup_clean",
)
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
# A slack this large is OpenSTA's 'no path' (INF), not a slack.
NO_PATH = 1e6


class FlowError(Exception):
    """A step that failed, a report that is missing, or a value that can't be read."""


def number(text: str, what: str) -> float:
    """A finite decimal number, or FlowError."""
    text = text.strip()
    if not NUMBER.match(text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_timing(path: Path, corner: str) -> dict[str, float]:
    """The 'key value' lines that report_timing.tcl writes for one corner."""
    if not path.is_file():
        raise FlowError(f"timing report missing: {path}")
    found: dict[str, str] = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise FlowError(f"{path}: unreadable line '{line}'")
        if parts[0] in found:
            raise FlowError(f"{path}: {parts[0]} twice")
        found[parts[0]] = parts[1]
    if found.get("corner") != corner:
        raise FlowError(f"{path}: corner is {found.get('corner')!r}, not {corner!r}")
    values = {}
    for key in TIMING_KEYS:
        if key not in found:
            raise FlowError(f"{path}: no {key}")
        values[key] = number(found[key], f"{path.name} {key}")
    for key in ("setup_slack_ns", "hold_slack_ns", "setup_slack_underated_ns", "hold_slack_underated_ns"):
        if abs(values[key]) >= NO_PATH:
            raise FlowError(f"{path}: {key} = {found[key]}: no constrained path")
    for key in ("setup_path_ends", "hold_path_ends"):
        if values[key] < 1:
            raise FlowError(f"{path}: {key} = {found[key]}: nothing timed")
    if values["check_setup_clean"] != 1:
        raise FlowError(f"{path}: check_setup found unconstrained or unclocked items (see the timing log)")
    if values["derate_pct"] != DERATE_PCT:
        raise FlowError(f"{path}: derate {found['derate_pct']} %, not {DERATE_PCT} %")
    # The derate must act: with it, each worst slack is smaller than without it.
    for kind in ("setup", "hold"):
        if not values[f"{kind}_slack_ns"] < values[f"{kind}_slack_underated_ns"]:
            raise FlowError(f"{path}: the derate leaves the {kind} slack unchanged or larger")
    return values


def parse_route_drc(report: Path, log: Path) -> int:
    """Violations in detailed routing's DRC report, checked against the count in its log."""
    if not report.is_file():
        raise FlowError(f"route DRC report missing: {report}")
    if not log.is_file():
        raise FlowError(f"detailed route log missing: {log}")
    text = report.read_text()
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError(f"{report}: text but no 'violation type:' entry")
    logged = re.findall(r"Number of violations = (\S+?)\.?$", log.read_text(), re.MULTILINE)
    if not logged:
        raise FlowError(f"{log}: no 'Number of violations' line")
    last = number(logged[-1], f"{log.name} violations")
    if last != count:
        raise FlowError(f"{report}: {count} violations, but the log's last count is {logged[-1]}")
    return count


def collect(results: dict[str, Path], drc_report: Path, route_log: Path) -> dict[str, float]:
    """The bench's four figures from the corners' timing files and the route reports."""
    per_corner = {corner: parse_timing(path, corner) for corner, path in results.items()}
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(per_corner)}, not {sorted(CORNERS)}")
    return {
        "setup_slack_ns": min(v["setup_slack_ns"] for v in per_corner.values()),
        "hold_slack_ns": min(v["hold_slack_ns"] for v in per_corner.values()),
        "route_violations": parse_route_drc(drc_report, route_log),
        "derate_pct": DERATE_PCT,
        "per_corner": per_corner,
    }


def run(step: str, cmd: list[str], log: Path, env: dict[str, str], cwd: Path) -> None:
    """Run a tool with its output in log; FlowError on a non-zero exit."""
    started = time.monotonic()
    with log.open("w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    took = time.monotonic() - started
    print(f"# {step}: exit {proc.returncode} in {took:.0f} s (log {log.name})")
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise FlowError(f"{' '.join(cmd)} exited {proc.returncode}; the end of {log}:\n{tail}")


def main(argv: list[str]) -> int:
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise FlowError("no folder: give one or set SIGNOFF_DIR")
    out = Path(folder).resolve()
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise FlowError(f"{var} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    pdk_root = Path(os.environ["PDK_ROOT"])
    if out == flow_home or flow_home in out.parents:
        raise FlowError(f"{out} is inside FLOW_HOME")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    work = out / "orfs"
    home = out / "home"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), WORK_HOME=str(work), FLOW_HOME=str(flow_home),
               DESIGN_CONFIG=str(FLOW_DIR / "config.mk"), NUM_CORES=str(CORES))
    started = time.monotonic()

    make = ["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "route"]
    run("ORFS make route", make, out / "flow.log", env, work)

    results_dir = work / "results" / PLATFORM / DESIGN / "base"
    reports_dir = work / "reports" / PLATFORM / DESIGN / "base"
    logs_dir = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results_dir / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"routed database missing: {odb}")

    results = {}
    for corner, (lib, rc) in CORNERS.items():
        result = out / f"timing_{corner}.txt"
        result.unlink(missing_ok=True)
        tenv = dict(env, HR_CORNER=corner, HR_LIB=str(pdk_root / LIB_DIR / lib), HR_ODB=str(odb),
                    HR_SDC=str(FLOW_DIR / "constraint.sdc"),
                    HR_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                    HR_RC_FACTOR=str(rc), HR_DERATE_PCT=str(DERATE_PCT),
                    HR_SPEF=str(out / f"{DESIGN}_{corner}.spef"), HR_RESULT=str(result))
        run(f"timing at {corner}", ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
             str(FLOW_DIR / "report_timing.tcl")], out / f"timing_{corner}.log", tenv, out)
        results[corner] = result

    figures = collect(results, reports_dir / "5_route_drc.rpt", logs_dir / "5_2_route.log")
    for corner, v in figures["per_corner"].items():
        print(f"# {corner}: setup {v['setup_slack_ns']:.3f} ns, hold {v['hold_slack_ns']:.3f} ns "
              f"(without derate {v['setup_slack_underated_ns']:.3f}, {v['hold_slack_underated_ns']:.3f})")
    print(f"# run time {time.monotonic() - started:.0f} s")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as err:
        print(f"logic_flow: {err}", file=sys.stderr)
        sys.exit(1)
