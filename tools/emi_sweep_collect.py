"""Collect the finished runs of a stopped `make emi-sweep` (build/emi-sweep) into its record.

    python3 tools/emi_sweep_collect.py build/emi-sweep tt

`make emi-sweep` prints its figures only when every run has ended; a sweep stopped before that
(its 1 GHz runs take hours) leaves them in the run folders. This prints, for each run folder of
the corner, one line in the form signoff prints (`emi tt f_emi=...: name=value, ...`) with the
figures of its command.log, or says that the run did not finish. Reads; runs nothing.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, corner = Path(argv[0]) / "spec" / "emi", argv[1]
    runs = sorted(folder.glob(f"{corner}_f_emi_*_vdd_*"), key=lambda p: float(p.name.split("_")[3]))
    if not runs:
        print(f"emi_sweep_collect: no run folder of {corner} under {folder}", file=sys.stderr)
        return 1
    for run in runs:
        f = run.name.split("_")[3]
        log = run / "command.log"
        text = log.read_text() if log.is_file() else ""
        figures = FIGURE.findall(text)
        calib = re.findall(r"^calibration \d+: .*$", text, re.M)
        if any(name == "shift_abs_pct" for name, _ in figures):
            print(f"emi {corner} f_emi={f}: " + ", ".join(f"{n}={v}" for n, v in figures))
        else:
            print(f"emi {corner} f_emi={f}: did not finish (stopped); calibration runs ended: "
                  + ("; ".join(calib) if calib else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
