"""Production trim of horiref (product code).

The procedure of the specification: at 27 C and 3.3 V measure the output at mid-code (16) and one
step above (17), take the LSB from the two measurements, compute the code, set it and verify it;
at most two corrective steps follow, and a part that still misses is reported as failed.

    LSB  = I(17) / I(16) - 1                                  (ratio step of the string)
    code = 16 + round( ln(I_target / I(16)) / ln(1 + LSB) )

The automatic test equipment talks to it through two functions: `measure(code)`, which applies a
code and returns the output current in amperes, and `set(code)`, which programs the code that the
part keeps. The procedure knows no simulator: the benches give it a simulated part through the
same two functions (benches/ngspice_dut.py, NgspiceDut).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

MID = 16
LO, HI = 0, 31
NOMINAL_LSB = 0.014     # 1.4 % current per code, the string's nominal ratio step
TARGET = 10e-6          # A
# Verify within +-0.8 %, tighter than the row it serves (trimmed_1pct: IOUT0 within 1 % after the
# 27 C trim): the 0.2 % between them is the tester's allowance for its own error in reading 10 uA,
# and 0.8 % stays above half the string's largest step (1.40 % nominal, 0.70 % half; 1.39-1.41 %
# over 300 mismatch samples), so a part on its nearest code is never sent to a correction.
TOLERANCE = 0.008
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


def check_code(code: int) -> int:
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
    return check_code(MID + round(math.log(target / i_mid) / math.log1p(lsb)))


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
