"""One batch ngspice run of a generated deck, for the command benches (emi, kick, linereg, rout)."""

import subprocess
from pathlib import Path

from ngspice_dut import FAILED


def run(folder: Path, name: str, text: str, bench: str) -> str:
    """Write `text` as folder/NAME.sp (a title line is added, and .end if missing), run ngspice on
    it in batch mode, keep its log as folder/NAME.log, and stop the bench on any line that says the
    analysis failed. Returns the log."""
    deck = folder / f"{name}.sp"
    body = text if text.rstrip().lower().endswith(".end") else text.rstrip() + "\n.end\n"
    deck.write_text(f"* {bench}: {name}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)  # signoff bounds a run (its minutes)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"{bench}: the {name} run failed: {bad[0] if bad else done.returncode}; see {folder}/{name}.log")
    return log
