"""Command benches trim_mc and total: the production trim (horiref/trim.py) on the simulated part.

    python3 benches/trim_run.py trim_mc          rows trimmed_1pct, outputs_1p5pct, untrimmed_spread
    python3 benches/trim_run.py total            row total_error (and the D7 slope record)
    python3 benches/trim_run.py trim_mc_spread   trim_mc, then IOUT0 at code 16 and 3.3 V at -40 and
                                                 125 C: its slope (make mc300, sweeps/long.toml)
    python3 benches/trim_run.py record FOLDER    the samples of a trim_mc_spread run for the record

signoff runs it once per corner and mismatch sample, in the project's root, with SIGNOFF_HEADER
(models, seed, temperature), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_VDDD set. It writes one deck (header, cells, parents, the whole-circuit
fixture benches/dut.inc, a 10 us supply ramp); the code, the supply and the temperature are
parameters of the deck (alterparam and reset), never an edited device line.
- trim_mc (and `make run`): the production trim programs the part through its trim register. The
  deck's code sources give way to benches/trim_reg.inc, the register's RTL is compiled with Icarus
  beside the deck, and the parameter code drives the register's d inputs; the register, reset to
  16 and loaded by a clock edge as the supply ramps, drives the TRIM pins. ngspice's d_cosim runs
  Icarus once a process, so each transient is a new ngspice process on the same deck: the same
  seed and netlist order draw the same mismatch sample in each (tests/test_samples.py).
- trim_mc_spread (`make mc300`): trim_mc's figures, and the untrimmed slope of IOUT0 at code 16,
  (I(125 C) - I(-40 C)) / (I(27 C) x 165 K), from two more transients at 3.3 V. It writes the
  circuit's identity (`circuit_id`: what the samples ran on) to SIGNOFF_DIR/circuit.sha256.
  `record FOLDER` collects the samples and that identity for doc/records/mc300.txt, which the
  model bench compares with its own population (benches/model_run.py, `read_record`).
- total: the code sources of dut.inc (the register's place is shown by trim_mc; with any XSPICE
  bridge in the deck a transient takes about 40 % more time points, design note 42), in one
  interactive ngspice process, whose sample stays across alterparam and reset; a new process on
  the same deck and seed only for a transient rerun on Sparse 1.3 (design note 43).
- Both keep the part powered between measurements at one temperature (Part, design note 87):
  trim_mc programs its next code through the register, total sets its next code on the code
  sources or ramps the supply; a new temperature starts the part again from the ramp.

Each operating point must be a real one: a transient-op fallback, an ngspice error, or a loop out
of equilibrium (|INP - INN| at the EA pair or |VA - VB| at the bandgap amplifier over the bound
below, VTAP outside 0.45..0.75 V, or the pass gate within 0.2 V of a rail) stops the run with a
non-zero exit, so that no figure is printed. ngspice's transient-op fallback is turned off after
every reset (NO_OP_FALLBACK of benches/ngspice_dut.py, the trim's ngspice adapter), so a failed
operating point is an error.
"""

from __future__ import annotations

import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from horiref.trim import TARGET, check_code, trim  # noqa: E402
from ngspice_dut import FAILED, NgspiceDut, SimError, failures  # noqa: E402

# Nets that show the loops' equilibrium (flat names of the whole-circuit fixture).
EA_INP = "v(xdut.xvi.xea.inpf)"
EA_INN = "v(xdut.xvi.xea.innf)"
BG_VA = "v(xdut.xbg.va)"
BG_VB = "v(xdut.xbg.vb)"
VTAP = "v(xdut.vtap)"
OUTPUTS = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]
IPTAT = "i(vamp)"    # IPTAT's load current (issue 13), read in every settled measurement
# |INP - INN| and |VA - VB|: 0.1 mV in a nominal run; in a mismatch sample each loop settles at its
# pair's own offset (sigma ~1.2 mV EA, ~0.6 mV bandgap amplifier), so 10 mV (~8 sigma) there.
EQ_LIMIT = 10e-3 if os.environ.get("SIGNOFF_SEED") else 1e-4
GATE = "v(xdut.xvi.gate)"
VTAP_RANGE = (0.45, 0.75)

# A measurement's transient runs to 80 us with its step capped at 200 ns (issue 13, design note 87).
# 60 us until issue 12: with the bias gates' RC bypass released after the start-up, IOUT0 at ss,
# 27 C, 3.3 V overshoots to +0.28 % at 35 us and settles by ~55 us, so 40..50 against 50..60 us
# moved 0.057 % and the run stopped (design note 65); 70 us until issue 13: the bandgap loop's
# slow mode after the start-up (design notes 82, 85, 87; ~30 kHz, each half period ~13x smaller)
# leaves its second lobe on 50..60 us, and slow sample 19 moved 0.023 % between 50..60 and 60..70 us.
# windows() below: a measurement's average over its last 10 us (70..80 us from the ramp), checked
# against the 10 us before, and the loops' equilibrium over its last 1 us
# trim_mc programs each later code through the register while the part stays powered, as the
# tester does (issue 13, design note 87): the transient stops at the end of each measurement
# (STOPS_US), the register's d inputs (Vd4..Vd0 of benches/trim_reg.inc) are set to the next code,
# its load edge 0.9 us after the stop loads it, and the run resumes; a later code's outputs are
# averaged over its segment's last 10 us and checked against the 10 us before (the V-to-I loop
# settles a code step within the segment's first 10 us: design note 87). More codes than stops,
# or another supply or temperature, start the part again from the ramp. total keeps one transient
# a code (its code sources have no register).
STOPS_US = (80, 110, 140, 170, 200)
D_SOURCES = ("vd4", "vd3", "vd2", "vd1", "vd0")   # the register's d[4:0] at VDDD (trim_reg.inc)
# total (code sources, no register) goes on the same way: a code set on its sources Vc4..Vc0
# (benches/dut.inc) and read CODE_SEG_US later, or the supply (VDD with VLOAD) ramped in 2 us from
# 1 us after the stop and read SUPPLY_SEG_US later: after 2.7 -> 3.3 V IOUT0 moved -0.017 % over
# 17..27 us and < 0.002 % from 27 us on (slow, sample 2, a scratch copy of the deck; design note 87)
C_SOURCES = ("vc4", "vc3", "vc2", "vc1", "vc0")
CODE_SEG_US = 30
SUPPLY_SEG_US = 60
TOTAL_TSTOP_US = 1000       # beyond any sequence of total's segments at one temperature

SETTLED = 2e-4              # 0.02 %: the outputs may move no more than this between the two windows
# IPTAT's own bound: 0.1 %, a tenth of its tightest rows (iptat_line, iptat_linearity: 1 %). At
# 0.02 % 28 of 30 slow samples stopped in the CI run of a940158: IPTAT moved 0.031 % between the
# windows (9.2977 -> 9.3007 uA, slow, sample 1) while the IOUTs met 0.02 %; IPTAT carries the
# core's slow settling at ~2.4x the bandgap's relative size (its gain from dVBE).
IPTAT_SETTLED = 1e-3


def windows(end_us: int) -> tuple[tuple[str, str], tuple[str, str], tuple[str, str]]:
    """The windows of a measurement whose segment ends at end_us: the 10 us before its average (the
    settling check), its average, and its last 1 us (the loops' equilibrium)."""
    return ((f"{end_us - 20}u", f"{end_us - 10}u"), (f"{end_us - 10}u", f"{end_us}u"),
            (f"{end_us - 1}u", f"{end_us}u"))


TEMPS = [-40.0, 0.0, 27.0, 85.0, 125.0]
SUPPLIES = [2.7, 3.3, 3.6]


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_run: ${name} is not set; signoff runs this bench")
    return value


CODE_SOURCES = re.compile(r"^Vc4 c4 0 .*?^Rc0 c0 trim0 2k\n", re.M | re.S)


def with_register(fixture: str, vvp: Path) -> str:
    """dut.inc's text with its code sources and their resistors (Vc4 .. Rc0) replaced by the trim
    register's fixture (benches/trim_reg.inc), whose d_cosim runs `vvp`, named by its file name
    alone: the deck runs in vvp's folder, and ngspice lowercases the deck's text, so that an
    absolute path with capitals (a clone in /tmp/ci13b.Dgxn) named no file and the register
    never ran (CI run of b185211, design note 89)."""
    register = (ROOT / "benches" / "trim_reg.inc").read_text().replace("$VVP", vvp.name)
    text, n = CODE_SOURCES.subn(lambda _: register, fixture)
    if n != 1:
        raise SystemExit("trim_run: benches/dut.inc has no block of code sources Vc4 .. Rc0 to replace")
    return text


def compile_register(folder: Path) -> Path:
    """Icarus compiles rtl/horiref_trim_reg.sv into folder/horiref_trim_reg.vvp for d_cosim."""
    vvp = folder / "horiref_trim_reg.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "horiref_trim_reg.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise SystemExit(f"trim_run: iverilog failed on rtl/horiref_trim_reg.sv: {done.stdout}{done.stderr}")
    return vvp


def write_deck(folder: Path, register: bool) -> Path:
    fixture = (ROOT / "benches" / "dut.inc").read_text().replace("$ROOT", str(ROOT))
    if register:
        fixture = with_register(fixture, compile_register(folder))
    deck = folder / "trim_run.sp"
    deck.write_text("\n".join([
        "* trim_run: the whole circuit from a 10 us supply ramp, for the production trim",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        fixture,
        f".param vsup={env('SIGNOFF_VDD')}",
        "Vdd vdd 0 PWL(0 0 10u {vsup})",
        "Vload vload 0 PWL(0 0 10u {vsup})",
        "Vddd vddd 0 {vddd}",
        ".end",
        "",
    ]))
    return deck


class Part(NgspiceDut):
    """The simulated part. Each run starts it from a 10 us supply ramp (as in use) and runs it to a
    stop at 80 us; the outputs are averaged over 70..80 us and must agree with 60..70 us within
    SETTLED, and the loops must be in equilibrium at the end, or the run stops (no figure). The
    part then stays powered for the next measurement at the same temperature (design note 87):
    trim_mc programs the next code through the register (STOPS_US); total sets the next code on
    its code sources (a segment of CODE_SEG_US) or moves the supply by a 2 us ramp (SUPPLY_SEG_US),
    and each segment is read over its own last 10 us against the 10 us before. A code already
    settled at the same supply and temperature is read back, not run again.
    The whole circuit's DC operating point is not used: Newton with gmin and source stepping does
    not converge at every supply and temperature (the level shifters' latches sit at their
    metastable point during gmin stepping; doc/design-notes.md), and the transient-op fallback is
    off (D11). A measurement is therefore a settled transient, checked to be settled."""

    def __init__(self, deck: Path, log: Path, register: bool):
        self.register = register
        self.vsup = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.vddd = float(env("SIGNOFF_VDDD"))
        # (code, supply, temperature) -> (outputs, supply current): one part, one mismatch sample,
        # so a repeated measurement at the same code and conditions gives the same currents; the
        # trim's own measurements of codes already settled are read from here, not run again.
        self.settled: dict[tuple[int, float, float], tuple[list[float], float, float]] = {}
        self.on_sparse = False
        # total runs every transient on Sparse 1.3: in the CI run of commit d5a75fd its KLU transient
        # at slow (code 23, 2.7 V, -40 C) stopped with "timestep too small" in Q1 at 3 us, and the
        # bench's rerun on Sparse, though it gave a figure, left a failed simulation in its output,
        # so the run gave no value (design note 68). trim_mc keeps KLU with the rerun of note 43.
        self.always_sparse = not register
        # The transient that stands at a stop: its temperature (None: none), the stop (us), the
        # code and supply there, the supply's PWL corners so far (us, V), and trim_mc's place in
        # STOPS_US.
        self.running: float | None = None
        self.t_end, self.code_now, self.vsup_now, self.pwl, self.seg = 0, None, None, [], 0
        self.tstop = STOPS_US[-1] if register else TOTAL_TSTOP_US
        # Steps of at most 200 ns: past the start-up (about 20 us) the outputs are flat and the
        # step sits at its cap; 100 ns against 50 ns gave IOUT0 over 50..60 us the same to seven
        # digits with a quarter fewer time points (design note 44), and 200 ns against 100 ns the
        # same to 3e-7 with 25 % less CPU (a scratch whole-circuit transient, slow, 27 C, 3.3 V,
        # sample 19, drawn: design note 87).
        super().__init__(str(deck), OUTPUTS[0], analysis=f"tran 100n {self.tstop}u 0 200n", cwd=str(deck.parent),
                         log=str(log), code_commands=self.commands)

    def commands(self, code: int) -> list[str]:
        """Code and supply are deck parameters, set before the reset; the temperature is set after
        it (a reset restores the header's .temp), and so is a change of solver; then the stops."""
        stops = STOPS_US[:-1] if self.register else STOPS_US[:1]
        return ([f"alterparam vsup={self.vsup}", *self.reparse(code), f"option temp = {self.temp}"]
                + (["option sparse"] if self.on_sparse else [])
                + [f"stop when time = {s}u" for s in stops])

    def at(self, vsup: float, temp: float) -> None:
        """Supply and temperature of the next measurements."""
        self.vsup, self.temp = vsup, temp

    def meas(self, name: str, what: str, window: tuple[str, str]) -> float:
        self._run(f"let w_{name} = {what}")
        out = self._run(f"meas tran {name} avg w_{name} from={window[0]} to={window[1]}")
        if any(FAILED.search(line) or "failed" in line.lower() for line in out):
            raise SimError(f"meas {name} of {what} failed: {''.join(out[-3:])}")
        return self.value(name)

    def can_go_on(self, code: int) -> bool:
        """Whether the next measurement continues the standing transient: the same temperature,
        and for trim_mc the same supply with a stop left, for total a change of code or of supply
        (not both)."""
        if self.running != self.temp:
            return False
        if self.register:
            return self.vsup == self.vsup_now and self.seg + 1 < len(STOPS_US)
        return (code != self.code_now) != (self.vsup != self.vsup_now)

    def simulate(self, code: int):
        if self.can_go_on(code):
            try:
                out = self.go_on(code)
            except SimError as e:
                if "timestep too small" not in str(e).lower():
                    raise
                print(f"trim_run: code {code} at {self.vsup} V, {self.temp} C, continued from "
                      f"{self.t_end} us: {e}; run again from the ramp", file=sys.stderr)
                out = self.from_ramp(code)
        else:
            out = self.from_ramp(code)
        _, _, last = windows(self.t_end)
        ea = abs(self.meas("eq_ea", f"{EA_INP}-{EA_INN}", last))
        bg = abs(self.meas("eq_bg", f"{BG_VA}-{BG_VB}", last))
        vtap = self.meas("vtap", VTAP, last)
        gate = self.meas("gate", GATE, last)
        if (ea > EQ_LIMIT or bg > EQ_LIMIT or not VTAP_RANGE[0] <= vtap <= VTAP_RANGE[1]
                or not 0.2 <= gate <= self.vsup - 0.2):
            raise SimError(f"code {code} at {self.vsup} V, {self.temp} C: loops out of equilibrium "
                           f"(|INP-INN| = {ea:.3g} V, |VA-VB| = {bg:.3g} V, VTAP = {vtap:.4f} V, GATE = {gate:.3f} V)")
        return out

    def check_stop(self, out: list[str], code: int, end_us: int) -> None:
        """A run must stand at end_us with no failure. At a stop ngspice-45 may print
        "doAnalyses: Too many iterations without convergence" where it otherwise prints
        "doAnalyses: pause requested" (slow, sample 2: the run resumed, and code 17's IOUT0 over its
        segment equalled a fresh transient's; design note 87): that line alone is taken as the
        stop, and only right after ngspice's own line that the stop at end_us is met. Any other
        failure line, or a run that does not stand at end_us, raises SimError."""
        stops = [end_us * 1e-6] if end_us < self.tstop else []
        bad = failures(out, stops)
        if bad:
            self.running = None
            raise SimError(f"code {code}: {bad[0].strip()}")
        now = self.value("time[length(time)-1]")
        if abs(now - end_us * 1e-6) > 1e-12:
            self.running = None
            raise SimError(f"code {code}: the transient stands at {now:.6e} s, not at its stop {end_us} us")

    def go_on(self, code: int) -> list[str]:
        """The next measurement in the standing transient: program `code` (through the register, or
        on the code sources), or ramp the supply to self.vsup, and run to the segment's stop."""
        check_code(code)
        if self.register or code != self.code_now:
            sources = D_SOURCES if self.register else C_SOURCES
            for k, source in zip((4, 3, 2, 1, 0), sources):
                self._run(f"alter {source} dc = {((code >> k) & 1) * self.vddd:g}")
            end = STOPS_US[self.seg + 1] if self.register else self.t_end + CODE_SEG_US
        else:
            self.pwl += [(self.t_end + 1, self.vsup_now), (self.t_end + 3, self.vsup)]
            corners = " ".join(f"{t:g}u {v:g}" for t, v in self.pwl)
            for source in ("vdd", "vload"):
                self._run(f"alter @{source}[pwl] = [ {corners} ]")
            end = self.t_end + SUPPLY_SEG_US
        if not self.register:
            self._run(f"stop when time = {end}u")
        out = self._run("resume")
        self.check_stop(out, code, end)
        self.t_end, self.code_now, self.vsup_now = end, code, self.vsup
        self.seg += 1
        return out

    def run_fresh(self, code: int) -> list[str]:
        """A run from the ramp: the code, supply and temperature, the stops, the analysis."""
        check_code(code)
        for command in self.commands(code):
            self._run(command)
        out = self._run(self.analysis)
        self.check_stop(out, code, STOPS_US[0])
        return out

    def from_ramp(self, code: int) -> list[str]:
        """Start the part from the supply ramp at `code` and run to the first stop."""
        self.running, self.seg = None, 0
        self.on_sparse = self.always_sparse
        if self.register:
            self.restart()  # d_cosim runs Icarus once a process: a new process for each start
        try:
            out = self.run_fresh(code)
        except SimError as e:
            # KLU (the fixture's solver) keeps the pivot order of its first factorisation, and a
            # transient can then stop with "timestep too small" where Sparse 1.3, which re-pivots,
            # goes on (design note 43): the same transient is run once more on Sparse 1.3.
            if "timestep too small" not in str(e).lower():
                raise
            print(f"trim_run: code {code} at {self.vsup} V, {self.temp} C: {e}; run again on Sparse 1.3",
                  file=sys.stderr)
            self.on_sparse = True
            self.restart()  # also where the process could go on: the register restarts with it
            out = self.run_fresh(code)
        self.running, self.t_end, self.code_now, self.vsup_now = self.temp, STOPS_US[0], code, self.vsup
        self.pwl = [(0, 0.0), (10, self.vsup)]
        return out

    def outputs(self, code: int) -> list[float]:
        return self.settle(code)[0]

    def idd(self, code: int) -> float:
        """Supply current into VDD at this code (the loads run from VLOAD), A."""
        return self.settle(code)[1]

    def iptat(self, code: int) -> float:
        """IPTAT's sink current at this code and conditions (untrimmed: the code does not set it), A."""
        return self.settle(code)[2]

    def settle(self, code: int) -> tuple[list[float], float, float]:
        key = (code, self.vsup, self.temp)
        if key not in self.settled:
            self.settled[key] = self._settle(code)
        return self.settled[key]

    def _settle(self, code: int) -> tuple[list[float], float, float]:
        self.simulate(code)
        earlier, final, _ = windows(self.t_end)
        result = []
        for k, probe in enumerate(OUTPUTS):
            late = self.meas(f"late{k}", probe, final)
            early = self.meas(f"early{k}", probe, earlier)
            if not late > 0 or abs(early / late - 1) > SETTLED:
                raise SimError(f"code {code} at {self.vsup} V, {self.temp} C: IOUT{k} not settled "
                               f"({early:.6e} A at {earlier[0]}..{earlier[1]}, {late:.6e} A at {final[0]}..{final[1]})")
            result.append(late)
        iptat = self.meas("iptat", IPTAT, final)
        if not iptat > 0 or abs(self.meas("iptat_e", IPTAT, earlier) / iptat - 1) > IPTAT_SETTLED:
            raise SimError(f"code {code} at {self.vsup} V, {self.temp} C: IPTAT not settled or not sinking ({iptat:.6e} A)")
        return result, -self.meas("idd", "i(vdd)", final), iptat

    def measure(self, code: int) -> float:
        return self.outputs(code)[0]


def err_pct(i: float) -> float:
    return 100.0 * (i / TARGET - 1.0)


def run_trim_mc(part: Part) -> None:
    i16 = part.outputs(16)
    result = trim(part.measure, part.set)
    outs = part.outputs(result.code)
    print(f"untrimmed_err_pct = {err_pct(i16[0]):.5f}")
    print(f"trim_code = {result.code}")
    print(f"lsb_pct = {100 * result.lsb:.5f}")
    print(f"trimmed_err_abs_pct = {abs(err_pct(outs[0])):.5f}")
    print(f"outputs_err_abs_pct = {max(abs(err_pct(i)) for i in outs):.5f}")
    for k, i in enumerate(outs):
        print(f"iout{k}_trimmed_ua = {i * 1e6:.6f}")
    # the macro's supply current at the trimmed code (the loads run from VLOAD), from the transient
    print(f"idd_trimmed_ua = {1e6 * part.idd(result.code):.4f}")
    # D4: the distribution's mismatch, IOUTk / IOUT0 - 1 for k = 1..3
    print(f"ratio_worst_pct = {max(abs(100 * (i / outs[0] - 1)) for i in outs[1:]):.5f}")
    # IPTAT (issue 13, row iptat_value): not trimmed; its error from 10 uA at the trim's conditions
    iptat = part.iptat(result.code)
    print(f"iptat_ua = {1e6 * iptat:.5f}")
    print(f"iptat_err_abs_pct = {abs(100 * (iptat / IPTAT_TARGET - 1)):.5f}")
    if not result.ok:
        print(f"trim_run: {result.message}", file=sys.stderr)


def run_total(part: Part) -> None:
    part.at(3.3, 27.0)
    result = trim(part.measure, part.set)
    print(f"trim_code = {result.code}")
    print(f"trimmed_err_pct = {err_pct(result.current):.5f}")
    worst = 0.0
    at_33 = {}
    ptat = {}   # (temp, supply) -> IPTAT
    # 27 C first: the part that the trim left powered at 27 C, 3.3 V goes on to 2.7 and 3.6 V
    for temp in sorted(TEMPS, key=lambda t: t != 27.0):
        for vsup in SUPPLIES:
            part.at(vsup, temp)
            outs = part.outputs(result.code)
            ptat[(temp, vsup)] = part.iptat(result.code)
            e = max(abs(err_pct(i)) for i in outs)
            worst = max(worst, e)
            if vsup == 3.3:
                at_33[temp] = outs[0]
            tag = f"{'m' if temp < 0 else ''}{abs(int(temp))}c_{str(vsup).replace('.', 'v')}"
            print(f"err_{tag}_pct = {e:.5f}")
    slope = (at_33[125.0] - at_33[-40.0]) / (at_33[27.0] * 165.0) * 1e6
    print(f"iout0_slope_ppm_per_k = {slope:.3f}")
    print(f"total_err_abs_pct = {worst:.5f}")
    iptat_figures(ptat)


IPTAT_TARGET = 10e-6   # A at 27 C (architecture, Modes: 10 uA +-20 %)


def iptat_figures(ptat: dict) -> None:
    """IPTAT over temperature and supply from total's settled runs (rows iptat_slope,
    iptat_linearity, iptat_line): at 3.3 V, the slope d ln IPTAT / dT at 27 C from a quadratic
    through the five temperatures (least squares), and the largest deviation from the best
    straight line over -40..125 C in % of IPTAT(27 C); the worst |IPTAT(3.6 V) / IPTAT(2.7 V) - 1|
    over the five temperatures."""
    temps = sorted({t for t, _ in ptat})
    y = [ptat[(t, 3.3)] for t in temps]
    i27 = ptat[(27.0, 3.3)]
    for t, i in zip(temps, y):
        print(f"iptat_{'m' if t < 0 else ''}{abs(int(t))}c_ua = {1e6 * i:.5f}")
    a2, a1, _ = polyfit(temps, y, 2)
    print(f"iptat_slope_ppm_per_k = {1e6 * (2 * a2 * 27.0 + a1) / i27:.2f}")
    b1, b0 = polyfit(temps, y, 1)
    print(f"iptat_linearity_pct = {max(abs(i - (b1 * t + b0)) for t, i in zip(temps, y)) / i27 * 100:.5f}")
    print(f"iptat_line_abs_pct = {max(abs(100 * (ptat[(t, 3.6)] / ptat[(t, 2.7)] - 1)) for t in temps):.5f}")


def polyfit(x: list[float], y: list[float], deg: int) -> list[float]:
    """Least-squares polynomial coefficients, highest power first (normal equations; deg <= 2)."""
    n = deg + 1
    a = [[sum(xi ** (2 * deg - r - c) for xi in x) for c in range(n)] for r in range(n)]
    b = [sum(yi * xi ** (deg - r) for xi, yi in zip(x, y)) for r in range(n)]
    for i in range(n):                      # Gauss-Jordan with partial pivoting
        p = max(range(i, n), key=lambda r: abs(a[r][i]))
        a[i], a[p], b[i], b[p] = a[p], a[i], b[p], b[i]
        for r in range(n):
            if r != i:
                f = a[r][i] / a[i][i]
                a[r] = [arc - f * aic for arc, aic in zip(a[r], a[i])]
                b[r] -= f * b[i]
    return [b[i] / a[i][i] for i in range(n)]


SLOPE_TEMPS = (-40.0, 125.0)


def run_trim_mc_spread(part: Part) -> None:
    """trim_mc, then IOUT0 at code 16 and 3.3 V at the slope's two temperatures."""
    run_trim_mc(part)
    part.at(3.3, 27.0)
    i27 = part.outputs(16)[0]       # the untrimmed measurement itself at 3.3 V, read back
    ends = []
    for temp in SLOPE_TEMPS:
        part.at(3.3, temp)
        ends.append(part.outputs(16)[0])
    slope = 1e6 * (ends[1] - ends[0]) / (i27 * (SLOPE_TEMPS[1] - SLOPE_TEMPS[0]))
    print(f"untrimmed_slope_ppm_per_k = {slope:.4f}")


# ---------------------------------------------------------------- what the samples ran on

# Files that the whole-circuit fixture reads beside $SIGNOFF_NETLIST (the parents and the fixture).
CIRCUIT_FILES = ["cells/horiref.spice", "cells/hr_bandgap.spice", "cells/hr_vtoi.spice", "benches/dut.inc",
                 "benches/trim_reg.inc", "rtl/horiref_trim_reg.sv"]


def circuit_id(netlist: str | Path, root: Path = ROOT) -> str:
    """sha256 of what a whole-circuit run simulates: signoff's leaf netlist (schematic or extracted,
    its comment lines left out: they name the bench) and the files of CIRCUIT_FILES."""
    h = hashlib.sha256()
    text = Path(netlist).read_text()
    h.update("\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*")).encode())
    for name in CIRCUIT_FILES:
        h.update(f"\n== {name}\n".encode())
        h.update((root / name).read_bytes())
    return h.hexdigest()


RECORD_HEAD = "# samples of trim_mc_spread:"
SAMPLE_FIGURES = ("untrimmed_err_pct", "untrimmed_slope_ppm_per_k")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def record(out: Path) -> int:
    """Print the samples of a trim_mc_spread run (signoff sim ... --out OUT) for the record: a head
    line with the corner, the count and the circuit's identity, then one line a sample. A sample
    with no figure is listed as failed; samples that ran on different circuits stop the record."""
    folders = sorted((out / "spec" / "trim_mc").glob("*_sample_*"), key=lambda f: int(f.name.rsplit("_", 1)[1]))
    if not folders:
        print(f"trim_run record: no sample folders under {out}/spec/trim_mc", file=sys.stderr)
        return 1
    corners = {f.name.split("_temp_")[0] for f in folders}
    ids, lines, failed = set(), [], []
    for f in folders:
        n = int(f.name.rsplit("_", 1)[1])
        log = (f / "command.log").read_text() if (f / "command.log").is_file() else ""
        vals = [re.findall(rf"^{name} = ({NUM})$", log, re.M) for name in SAMPLE_FIGURES]
        sid = (f / "circuit.sha256").read_text().strip() if (f / "circuit.sha256").is_file() else ""
        if sid:
            ids.add(sid)
        if all(len(v) == 1 for v in vals) and sid:
            lines.append(f"sample {n} " + " ".join(f"{name}={v[0]}" for name, v in zip(SAMPLE_FIGURES, vals)))
        else:
            failed.append(n)
    if len(ids) != 1 or len(corners) != 1:
        print(f"trim_run record: the samples ran on {len(ids)} circuits at corners {sorted(corners)}", file=sys.stderr)
        return 1
    print(f"{RECORD_HEAD} corner {corners.pop()} samples {len(lines)} failed {len(failed)} circuit {ids.pop()}")
    if failed:
        print(f"# failed samples (no figure): {' '.join(map(str, failed))}")
    print("\n".join(lines))
    return 0


class RecordError(ValueError):
    """A record of samples that cannot serve the comparison."""


def read_record(text: str) -> tuple[str, str, dict[str, list[float]]]:
    """(corner, circuit identity, each figure's samples) from a record that `record` wrote."""
    heads = [l for l in text.splitlines() if l.startswith(RECORD_HEAD)]
    if len(heads) != 1:
        raise RecordError(f"the record holds {len(heads)} head lines '{RECORD_HEAD} ...', expected one "
                          "(a record made before the samples carried their circuit)")
    m = re.fullmatch(rf"{re.escape(RECORD_HEAD)} corner (\w+) samples (\d+) failed (\d+) circuit ([0-9a-f]{{64}})", heads[0])
    if not m:
        raise RecordError(f"garbled head line: {heads[0]!r}")
    corner, count, circuit = m.group(1), int(m.group(2)), m.group(4)
    pat = re.compile(r"sample (\d+) " + " ".join(rf"{name}=({NUM})" for name in SAMPLE_FIGURES))
    seen, values = set(), {name: [] for name in SAMPLE_FIGURES}
    for line in text.splitlines():
        if not line.startswith("sample "):
            continue
        s = pat.fullmatch(line)
        if not s or int(s.group(1)) in seen:
            raise RecordError(f"garbled or repeated sample line: {line!r}")
        seen.add(int(s.group(1)))
        for k, name in enumerate(SAMPLE_FIGURES):
            values[name].append(float(s.group(k + 2)))
    if len(seen) != count:
        raise RecordError(f"the head line counts {count} samples, the record lists {len(seen)}")
    return corner, circuit, values


def main(argv: list[str]) -> int:
    if len(argv) == 2 and argv[0] == "record":
        return record(Path(argv[1]))
    if len(argv) != 1 or argv[0] not in ("trim_mc", "total", "trim_mc_spread"):
        print("usage: python3 benches/trim_run.py trim_mc|total|trim_mc_spread|record FOLDER", file=sys.stderr)
        return 2
    folder = Path(env("SIGNOFF_DIR"))
    register = argv[0] != "total"       # the production trim programs the part through its register
    deck = write_deck(folder, register)
    if argv[0] == "trim_mc_spread":
        (folder / "circuit.sha256").write_text(circuit_id(env("SIGNOFF_NETLIST")) + "\n")
    run = {"trim_mc": run_trim_mc, "total": run_total, "trim_mc_spread": run_trim_mc_spread}[argv[0]]
    try:
        with Part(deck, folder / "ngspice.log", register) as part:
            run(part)
    except SimError as e:
        print(f"trim_run: simulation failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
