"""Command bench logic_tb: the trim register's self-checking Icarus bench.

Runs two tools and nothing else: iverilog -g2012 compiles rtl/horiref_trim_reg.sv and
benches/logic_tb.sv into $SIGNOFF_DIR (or the folder given as the first argument), and vvp runs
it there, writing logic_tb.log. Echoes the bench's two figures:
  failures         failed checks of all its tests (a figure: exit 0 whatever the count)
  unknown_outputs  x or z bits of trim seen from the first reset on
and copies the first 50 of the bench's FAIL lines to stderr. Exits non-zero when iverilog or vvp
fails, when a figure line is missing, repeated or unparsable, or when the log has an ERROR or FATAL
line other than the bench's own FAIL reports.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "horiref_trim_reg.sv", ROOT / "benches" / "logic_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
ALARM = re.compile(r"\b(ERROR|FATAL)\b", re.IGNORECASE)


class LogError(Exception):
    """The log can't give the figures."""


def parse(text: str) -> dict:
    """The figures of a vvp log of logic_tb; raises LogError when the log can't be trusted."""
    found = {name: [] for name in FIGURES}
    for line in text.splitlines():
        if line.startswith("FAIL at "):
            continue  # the bench's own failure report, counted in failures
        if ALARM.search(line):
            raise LogError(f"unaccounted line: {line.strip()}")
        for name in FIGURES:
            if re.match(rf"\s*{name}\s*=", line):
                m = re.fullmatch(rf"{name} = (\d+)", line.strip())
                if not m:
                    raise LogError(f"unparsable figure line: {line.strip()}")
                found[name].append(int(m.group(1)))
    for name, values in found.items():
        if len(values) != 1:
            raise LogError(f"'{name} = N' printed {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("logic_tb: set SIGNOFF_DIR or give a folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    steps = [("iverilog", ["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)] + [str(s) for s in SOURCES]),
             ("vvp", ["vvp", "-n", str(image)])]
    for tool, command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log = folder / f"logic_tb{'.compile' if tool == 'iverilog' else ''}.log"
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            print(f"logic_tb: {tool} exited with {done.returncode}; see {log}", file=sys.stderr)
            print((done.stdout[-2000:] + done.stderr[-2000:]).rstrip(), file=sys.stderr)
            return 1
    text = (folder / "logic_tb.log").read_text()
    try:
        figures = parse(text)
    except LogError as err:
        print(f"logic_tb: {err}; see {folder / 'logic_tb.log'}", file=sys.stderr)
        return 1
    for line in [l for l in text.splitlines() if l.startswith("FAIL at ")][:50]:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
