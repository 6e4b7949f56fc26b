"""The trim's ngspice adapter, for the benches (not product code).

NgspiceDut gives the production trim (horiref/trim.py) its `measure(code)` and `set(code)` on a
simulated part: one interactive ngspice process that keeps its mismatch sample across `alterparam`
and `reset`. FAILED and NO_OP_FALLBACK serve every bench that runs ngspice.

    python3 benches/ngspice_dut.py DECK PROBE     trim a simulated part and print the result
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from horiref.trim import check_code, trim  # noqa: E402


# ngspice-45 falls back to a transient operating point when Newton, gmin and source stepping fail;
# `optran` with a zero final time (its fourth argument) turns that fallback off and keeps the
# three ordinary methods (its first three arguments), so a failed operating point is an error.
NO_OP_FALLBACK = "optran 1 1 1 0 10u 0"
# "unable to open input file": Icarus under d_cosim when its compiled design is not found (the
# register then drives nothing; design note 89)
FAILED = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|could not be simulated|transient op|"
                    r"timestep too small|too many iterations|unable to open input file")


# At a `stop when time = T` ngspice-45 may print "doAnalyses: Too many iterations without
# convergence" where it otherwise prints "doAnalyses: pause requested", and the run then resumes
# normally (slow, sample 2 of trim_mc: code 17's IOUT0 over its segment equalled a fresh
# transient's; design note 87). failures() takes that line as the stop only right after ngspice's
# own line that a stop at one of the expected times is met.
STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time = (\S+)\s*$")
ITERLIM = "doAnalyses: Too many iterations without convergence"


def failures(lines: list[str], stops: list[float]) -> list[str]:
    """The lines of an ngspice output that say a run failed (FAILED), but for the stop's line
    above when it follows the met condition of a stop at one of `stops` (s)."""
    bad = []
    for i, line in enumerate(lines):
        if not FAILED.search(line):
            continue
        met = STOP_MET.match(lines[i - 1]) if i > 0 else None
        if ITERLIM in line and met and any(abs(float(met.group(1)) - s) < 1e-12 for s in stops):
            continue
        bad.append(line)
    return bad


class SimError(RuntimeError):
    """ngspice failed or printed no usable figure."""


class NgspiceDut:
    """A simulated part: one interactive ngspice process on a deck that sets the code with
    `.param code=16` (the TRIM sources follow it through their bits). The transient-op fallback is
    turned off at the start. measure(code) runs the commands that `code_commands(code)` gives (by
    default `alterparam code=N` and `reset`; a bench may instead alter the code sources, so that
    each operating point starts from the last), then the analysis, and reads the probe; any line of
    ngspice's that says the analysis failed raises SimError. set(code) records the code kept.

    The deck must define the parameter `code` and end its netlist with `.end`, without a .control
    block; `analysis` is the analysis command (default `op`) and `probe` the expression to print."""

    def __init__(self, deck: str, probe: str, analysis: str = "op", ngspice: str = "ngspice",
                 cwd: str | None = None, log: str | None = None, extra: list[str] | None = None,
                 code_commands: Callable[[int], list[str]] | None = None):
        self.probe = probe
        self.analysis = analysis
        self.code_commands = code_commands or self.reparse
        self.code = None
        self.log = open(log, "a") if log else None
        self._argv, self._cwd, self._extra = [ngspice, "-p", deck], cwd, list(extra or [])
        self._start()

    def _start(self) -> None:
        self.proc = subprocess.Popen(self._argv, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, cwd=self._cwd, bufsize=1)
        self._n = 0
        self._run(NO_OP_FALLBACK)
        for line in self._extra:
            self._run(line)

    def restart(self) -> None:
        """End this ngspice process and start a new one on the same deck (same seed, same netlist
        order: the same mismatch sample), for a deck whose parts run only once a process
        (ngspice's d_cosim with Icarus)."""
        self._stop()
        self._start()

    @staticmethod
    def reparse(code: int) -> list[str]:
        """Set the deck's parameter `code` and rebuild the circuit (the mismatch sample stays)."""
        return [f"alterparam code={code}", "reset", NO_OP_FALLBACK]

    def _run(self, command: str) -> list[str]:
        """Send one command and read its output up to a unique echoed marker."""
        self._n += 1
        marker = f"@@done{self._n}@@"
        try:
            self.proc.stdin.write(f"{command}\necho {marker}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"ngspice has exited before `{command}`") from None
        out = []
        for line in self.proc.stdout:
            if self.log:
                self.log.write(line)
            if line.strip() == marker:
                return out
            out.append(line)
        raise SimError(f"ngspice ended during `{command}`: {''.join(out[-5:])}")

    def value(self, expression: str) -> float:
        out = self._run(f"print {expression}")
        for line in out:
            m = re.match(r"\s*\S+\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                return float(m.group(1))
        raise SimError(f"no value for {expression}: {''.join(out[-5:])}")

    def simulate(self, code: int) -> list[str]:
        check_code(code)
        for command in self.code_commands(code):
            self._run(command)
        out = self._run(self.analysis)
        bad = [line for line in out if FAILED.search(line)]
        if bad:
            raise SimError(f"code {code}: {bad[0].strip()}")
        return out

    def measure(self, code: int) -> float:
        self.simulate(code)
        return self.value(self.probe)

    def set(self, code: int) -> None:
        self.code = check_code(code)

    def _stop(self) -> None:
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, ValueError):
            pass
        try:
            self.proc.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.proc.kill()

    def close(self) -> None:
        self._stop()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def main(argv: list[str] | None = None) -> int:
    """`python3 benches/ngspice_dut.py DECK PROBE`: trim a simulated part and print the result."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 benches/ngspice_dut.py DECK PROBE", file=sys.stderr)
        return 2
    with NgspiceDut(argv[0], argv[1], cwd=os.path.dirname(os.path.abspath(argv[0]))) as dut:
        result = trim(dut.measure, dut.set)
    print(f"trim_code = {result.code}")
    print(f"trimmed_err_pct = {result.error_pct:.4f}")
    print(f"lsb_pct = {100 * result.lsb:.4f}")
    if not result.ok:
        print(f"trim failed: {result.message}", file=sys.stderr)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
