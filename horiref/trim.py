"""Production trim of horiref (product code).

The procedure of the specification: at 27 C and 3.3 V measure the output at mid-code (16) and one
step above (17), take the LSB from the two measurements, compute the code, set it and verify it;
at most two corrective steps follow, and a part that still misses is reported as failed.

    LSB  = I(17) / I(16) - 1                                  (ratio step of the string)
    code = 16 + round( ln(I_target / I(16)) / ln(1 + LSB) )

The automatic test equipment talks to it through two functions: `measure(code)`, which applies a
code and returns the output current in amperes, and `set(code)`, which programs the code that the
part keeps. `NgspiceDut` gives both for the benches, on one ngspice process that keeps its mismatch
sample across `alterparam` and `reset`.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from typing import Callable

MID = 16
LO, HI = 0, 31
NOMINAL_LSB = 0.014     # 1.4 % current per code, the string's nominal ratio step
TARGET = 10e-6          # A
TOLERANCE = 0.01        # verify within +-1 %
MAX_CORRECTIONS = 2


class TrimError(ValueError):
    """Input that cannot give a trim code; no code has been set."""


@dataclass
class TrimResult:
    ok: bool                    # verified within the tolerance
    code: int                   # the code set last
    current: float              # the current measured at that code, A
    lsb: float                  # measured ratio step
    history: list = field(default_factory=list)   # (action, code, current) in order
    message: str = ""

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.current / TARGET - 1.0)


def _current(name: str, value) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: the measurement is not a number ({value!r})") from None
    if not math.isfinite(x):
        raise TrimError(f"{name}: the measurement is not finite ({value!r})")
    if x <= 0:
        raise TrimError(f"{name}: the measurement must be a positive current, got {x!r}")
    return x


def _check_code(code: int) -> int:
    if not LO <= code <= HI:
        raise TrimError(f"code {code} leaves the range {LO}..{HI}; no code was set")
    return code


def lsb_from(i_mid: float, i_up: float, nominal: float = NOMINAL_LSB) -> float:
    """The measured ratio step I(17)/I(16) - 1. Current rises with code, so the step must be positive,
    and a step below a quarter of the nominal is no working string."""
    i_mid = _current(f"I({MID})", i_mid)
    i_up = _current(f"I({MID + 1})", i_up)
    lsb = i_up / i_mid - 1.0
    if lsb <= 0:
        raise TrimError(f"the step I({MID + 1})/I({MID}) - 1 = {lsb:.4%} has the wrong sign: the current must rise with code")
    if lsb < nominal / 4:
        raise TrimError(f"the step {lsb:.4%} is below a quarter of the nominal {nominal:.2%}")
    return lsb


def code_from(i_mid: float, lsb: float, target: float = TARGET) -> int:
    """code = 16 + round(ln(target / I(16)) / ln(1 + LSB)); a code outside 0..31 is an error."""
    i_mid = _current(f"I({MID})", i_mid)
    if not (math.isfinite(lsb) and lsb > 0):
        raise TrimError(f"the step {lsb!r} is not a positive number")
    return _check_code(MID + round(math.log(target / i_mid) / math.log1p(lsb)))


def trim(measure: Callable[[int], float], set: Callable[[int], None], target: float = TARGET,
         tolerance: float = TOLERANCE, nominal_lsb: float = NOMINAL_LSB,
         max_corrections: int = MAX_CORRECTIONS) -> TrimResult:
    """Run the production trim. Raises TrimError on bad input before any code is set; returns a
    TrimResult whose `ok` says whether the part verified within the tolerance."""
    history = []
    i16 = _current(f"I({MID})", measure(MID))
    history.append(("measure", MID, i16))
    i17 = _current(f"I({MID + 1})", measure(MID + 1))
    history.append(("measure", MID + 1, i17))
    lsb = lsb_from(i16, i17, nominal_lsb)
    code = code_from(i16, lsb, target)
    set(code)
    history.append(("set", code, None))
    current = _current(f"I({code})", measure(code))
    history.append(("verify", code, current))
    for _ in range(max_corrections):
        if abs(current / target - 1.0) <= tolerance:
            break
        step = round(math.log(target / current) / math.log1p(lsb))
        if step == 0:
            step = 1 if current < target else -1
        new = code + step
        if not LO <= new <= HI:
            return TrimResult(False, code, current, lsb, history,
                              f"the correction to code {new} leaves the range {LO}..{HI}")
        code = new
        set(code)
        history.append(("set", code, None))
        current = _current(f"I({code})", measure(code))
        history.append(("verify", code, current))
    ok = abs(current / target - 1.0) <= tolerance
    return TrimResult(ok, code, current, lsb, history,
                      "" if ok else f"code {code} gives {current:.4e} A, outside +-{tolerance:.1%} after {max_corrections} corrections")


# ---------------------------------------------------------------- ngspice, for the benches

# ngspice-45 falls back to a transient operating point when Newton, gmin and source stepping fail;
# `optran` with a zero final time (its fourth argument) turns that fallback off and keeps the
# three ordinary methods (its first three arguments), so a failed operating point is an error.
NO_OP_FALLBACK = "optran 1 1 1 0 10u 0"
FAILED = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|could not be simulated|transient op|"
                    r"timestep too small|too many iterations")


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
        _check_code(code)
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
        self.code = _check_code(code)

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
    """`python3 -m horiref.trim DECK PROBE`: trim a simulated part and print the result."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m horiref.trim DECK PROBE", file=sys.stderr)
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
