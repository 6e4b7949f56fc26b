"""Command bench `model`: the error and noise model (horiref/model.py) against the transistors.

signoff runs it once per corner, in the project's root, with SIGNOFF_HEADER (models, seed,
temperature, supply), SIGNOFF_NETLIST (every leaf cell, the drawn ones extracted), SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_TEMP set. At that corner's process it

1. runs the block decks benches/model_bg.sp (VTAP; and IPTAT into its standard load with PC, R1's
   r_dc, a Q1 unit's beta and VA for horiref/model.py eq. 5), model_str.sp (R of every tap), model_vi.sp
   (loop error referred to VTAP, copy ratio) and model_dist.sp (mirror ratios, leakage) at
   -40/0/27/85/125 C x 2.7/3.3/3.6 V (operating points, or .dc temp sweeps from 27 C where an
   operating point from scratch did not converge; the transient-op fallback is off), the bandgap's
   and the loop's node voltages at -40 C and 3.3 V kept as the seeds' nodesets;
2. runs the same decks with mismatch, SEEDS fixed seeds (100) (the header's libraries switched to their
   mismatch sections and its `.option seed` set to each seed), at -40/27/125 C and 3.3 V (the bandgap
   and the loop from those nodesets at -40 C in .dc temp steps up to 27 and 125 C; where that fails,
   one sweep from 125 C down, then the two sweeps: design note 86), and takes each
   sigma (offset at 27 C and drift per K) as the rms over the seeds of the deviation from the
   nominal run (rms about zero: mismatch has zero mean); for IPTAT the seeds give the sigmas of
   VA - VB and of R1 (the unit areas' sigma is the kit's law, in the model) and the transistors' own
   sigma of IPTAT, printed beside the model's;
3. writes the parameters as model_params.json, reads them back with horiref.model.load, trims the
   model part with trim.trim() and takes its worst error over the grid; draws a population of
   1e5 parts (numpy seed 1) for yield_pct and the 99.73rd-percentile total error; IPTAT's figures
   (eq. 5: the nominal value and slope at 27 C, its line, its untrimmed sigma, the 99.73rd
   percentiles of its value and slope errors and its yield against the Modes table's limits) and
   iptat_agree_pct, eq. 5 against the transistors' IPTAT at 3.3 V;
4. runs .noise of the bandgap, the V-to-I loop (at the trimmed code) and the distribution at the
   corner's temperature and supply (benches/model_noise_*.sp, no dut.inc: KLU breaks .noise),
   integrates 0.1-10 Hz and prints noise_pp_ppm, with each block's noise at 0.1 Hz against
   10 kHz and the share of rppd 1/f and MOS flicker noise at 0.1 Hz;
4b. at the record's corner (tt), compares the population's untrimmed sigma and slope sigma with
   the whole-circuit samples of doc/records/mc300.txt (`make mc300`; benches/trim_run.py
   trim_mc_spread) by horiref.model's eq. 4: spread_z_abs is the larger |ln(sigma ratio)| in
   units of its sd from both counts (row model_spread: at most 3). The record must name the
   circuit that this run simulates (benches/trim_run.py circuit_id of this run's netlist and the
   fixture) and hold at least MIN_SAMPLES samples; otherwise no spread figure is printed and the
   reason goes to stderr (command.log): the row model_spread fails as not measured, while the
   bench's other rows are still judged (make model-fault runs on a planted circuit);
5. runs the transistor figure itself: the whole circuit trimmed at 27 C, 3.3 V and run at the 15
   temperature x supply points by `python3 benches/trim_run.py total` (the total bench's command:
   one ngspice process on the whole-circuit fixture benches/dut.inc, its KLU included), and
   prints agree_pp = |model worst - transistor worst|.

Every ngspice run is checked (exit status, any line that says an analysis failed, the number of
records, each loop's equilibrium); a failure exits non-zero with no figure.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim_run  # noqa: E402
from horiref import model as M  # noqa: E402
from horiref import trim  # noqa: E402
from ngspice_dut import FAILED, SimError  # noqa: E402

TEMPS = [-40.0, 0.0, 27.0, 85.0, 125.0]
SUPPLIES = [2.7, 3.3, 3.6]
SEED_TEMPS = [-40.0, 27.0, 125.0]
SEEDS = list(range(1001, 1101))     # 100 fixed mismatch seeds (F4: a sigma from 10 seeds is known to 0.69-1.83x)
RECORD = ROOT / "doc" / "records" / "mc300.txt"   # the whole-circuit samples (make mc300)
MIN_SAMPLES = 100                   # whole-circuit samples that the spread comparison needs (M3)
I_DIST = 10e-6                      # hr_dist's fixture input, A
I_STR = 10e-6                       # the string bench's current, A
EQ_NOM = 1e-4                       # |INP - INN|, |VA - VB| at a nominal operating point, V
EQ_MC = 10e-3                       # the same with mismatch (~8 sigma of either pair's offset)
RSHUNT = ".option rshunt=1e12"      # as benches/dut.inc: 1 pS from every node, as in the whole circuit
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# IPTAT (rev 4): model_bg.sp reads R1 and a Q1 unit's beta from two probes beside the core (a copy of
# R1, a unit npn13G2 at VA), not from devices inside it: the drawn core's extracted netlist names
# its devices by number.
IPTAT_RANGE = (2e-6, 30e-6)         # A: IPTAT on a working operating point (10 uA nominal)
VPC_RANGE = (0.3, 1.6)              # V: PC above a saturated copy and below the kit's vce_max (1.6 V)


class BenchError(RuntimeError):
    """A block run failed or gave no usable record."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model_run: ${name} is not set; signoff runs this bench")
    return value


def mismatch_header(text: str, seed: int) -> str:
    """The corner's header with its MOS, resistor, capacitor and HBT libraries switched to their
    mismatch sections (mos_tt -> mos_tt_mismatch) and its `.option seed` set to `seed`, as
    signoff's own mismatch samples read them. (A second `.option seed=N` after the header left the
    draws unchanged here: every seed gave the same sample.)"""
    count = 0

    def swap(m: re.Match) -> str:
        nonlocal count
        count += 1
        section = m.group(2)
        return m.group(1) + (section if section.endswith("_mismatch") else section + "_mismatch")
    out = re.sub(r"(?im)^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+)\s*$", swap, text)
    if count < 5:
        raise BenchError(f"the header names {count} MOS/resistor/capacitor/HBT libraries, expected 5")
    out, n = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", out)
    if n != 1:
        raise BenchError(f"the header sets the seed {n} times, expected once")
    return out


def deck_text(name: str, header: str, subs: dict[str, str]) -> str:
    """benches/NAME.sp with the header and the leaf cells included after its title line."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for key, value in subs.items():
        body = body.replace(key, value)
    left = sorted(set(re.findall(r"\$[A-Z]{3,}", body)))
    if left:
        raise BenchError(f"{name}.sp: placeholders left unfilled: {left}")
    lines = [title, f".include {header}", f".include {env('SIGNOFF_NETLIST')}", RSHUNT, body]
    return "\n".join(lines)


def run(folder: Path, tag: str, text: str) -> str:
    """Run one deck in batch mode; returns its stdout. Any failure raises BenchError."""
    deck = folder / f"{tag}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=1800)
    (folder / f"{tag}.log").write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    bad = [line for line in (done.stdout + "\n" + done.stderr).splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{tag}: {bad[0].strip() if bad else f'ngspice exit {done.returncode}'} "
                         f"(see {folder / (tag + '.log')})")
    return done.stdout


def records(out: str, key: str, nvals: int) -> list[tuple[list[str], list[float]]]:
    """The deck's records: a line `@KEY a b ...` followed by `dN = value` lines (print)."""
    recs, cur = [], None
    for line in out.splitlines():
        line = line.strip()
        m = re.fullmatch(r"@(\w+)((?:\s+\S+)*)", line)
        if m:
            cur = (m.group(1), m.group(2).split(), [])
            recs.append(cur)
            continue
        m = re.fullmatch(rf"d(\d+)\s*=\s*({NUM})", line)
        if m and cur is not None:
            cur[2].append(float(m.group(2)))
    got = [(args, vals) for k, args, vals in recs if k == key]
    for args, vals in got:
        if len(vals) != nvals or not all(math.isfinite(v) for v in vals):
            raise BenchError(f"record @{key} {' '.join(args)}: {len(vals)} values, expected {nvals}")
    if not got:
        raise BenchError(f"no @{key} record in the output")
    return got


def grid(recs, keyfn, temps, supplies, col) -> np.ndarray:
    """(nT, nV) table of column col, indexed by the record's (temperature, supply)."""
    out = np.full((len(temps), len(supplies)), np.nan)
    for args, vals in recs:
        t, v = keyfn(args)
        it = [i for i, x in enumerate(temps) if abs(x - t) < 1e-6]
        iv = [i for i, x in enumerate(supplies) if abs(x - v) < 1e-6]
        if it and iv:
            out[it[0], iv[0]] = vals[col]
    if np.isnan(out).any():
        raise BenchError("a temperature/supply point has no record")
    return out


def fmt(xs) -> str:
    return " ".join(f"{x:g}" for x in xs)


# ----------------------------------------------------------------------------- block runs

JUMP = 67      # K: the seeds' largest .dc temp step, upward from the lowest temperature (design note 86)
MODES = ("jump", "one", "two")


def sweeps(temps, supplies, mode: str, nodesets: Path | None = None, write: bool = False) -> dict[str, str]:
    """The decks' .dc temp sweeps (benches/model_bg.sp, model_vi.sp): "jump", from the nodesets
    (a nominal run's node voltages at the lowest temperature) up from the lowest temperature to each
    other one in steps of at most JUMP K, at one supply set by .param (the mismatch seeds' first
    try); "one", one sweep from the highest temperature down (one operating point from scratch);
    "two", 28 C down and 26 C up (two). write: the nominal run writes its node voltages at 3.3 V
    for the seeds' nodesets."""
    subs = {"$JUMP": "0", "$NODESETS": "* no nodesets", "$NSWRITE": "1" if write else "0",
            "$VDDPARAM": "* the supply by alterparam"}
    if mode == "jump":
        if nodesets is None or len(supplies) != 1:
            raise BenchError("the short path runs one supply from the nominal run's nodesets")
        subs.update({"$JUMP": str(JUMP), "$NODESETS": f".include {nodesets}",
                     "$VDDPARAM": f".param vdd={supplies[0]:g}"})
    if mode == "two":
        return {**subs, "$DNFROM": "28", "$DNLAST": "27", "$UPSWEEP": "1"}
    return {**subs, "$DNFROM": fmt([max(temps)]), "$DNLAST": fmt([max(temps)]), "$UPSWEEP": "0"}


def run_swept(folder, tag, run_one):
    """A seed's deck on the short path, or on one sweep where that failed an analysis or a check,
    or on two where one failed as well; each fallback is noted in TAG.note beside its log."""
    failed = []
    for mode in MODES:
        try:
            result = run_one(mode)
        except BenchError as e:
            failed.append(f"{mode}: {e}")
            (folder / f"{tag}.note").write_text("".join(f"{f}\n" for f in failed))
            if mode == MODES[-1]:
                raise
            continue
        if failed:
            (folder / f"{tag}.note").write_text("".join(f"{f}\n" for f in failed) + f"run on {mode}\n")
        return result
    raise AssertionError("unreachable")


def write_nodesets(raw: Path, temp: float, out: Path) -> int:
    """`.nodeset v(NODE)=V` for every node of a nominal run's raw file (model_*_nodes_3.3.raw, its
    down sweep) at temperature temp, into out; device-internal nodes (named with '#') are left out,
    as a .nodeset cannot name them. Returns the number of nodes; BenchError if temp is not swept."""
    names, data = read_raw(raw)
    if not names or names[0] != "temp-sweep":
        raise BenchError(f"{raw.name}: not a .dc temp sweep")
    rows = [i for i, t in enumerate(data[:, 0]) if abs(t - temp) < 1e-9]
    if not rows:
        raise BenchError(f"{raw.name}: no point at {temp:g} C")
    lines = []
    for name, value in zip(names, data[rows[0]]):
        m = re.fullmatch(r"v\(([^#()]+)\)", name)
        if m:
            lines.append(f".nodeset v({m.group(1)})={value:.10g}")
    if not lines:
        raise BenchError(f"{raw.name}: no node voltages")
    out.write_text("* nominal node voltages at %g C (benches/model_run.py, from %s)\n" % (temp, raw.name)
                   + "\n".join(lines) + "\n")
    return len(lines)


BG_COLUMNS = ("vtap", "vbg", "vab", "ibn", "iptat", "vpc", "r1", "beta", "va")


def run_bg(folder, header, tag, temps, supplies, eq=EQ_NOM, mode="two", nodesets=None, write=False):
    out = run(folder, f"model_bg_{tag}", deck_text("model_bg", header, {
        "$SUPPLIES": fmt(supplies), "$TEMPS": fmt(temps), "$TMIN": fmt([min(temps)]),
        "$TMAX": fmt([max(temps)]), **sweeps(temps, supplies, mode, nodesets, write)}))
    return parse_bg(out, tag, temps, supplies, eq)


def parse_bg(out: str, tag, temps, supplies, eq=EQ_NOM) -> dict:
    """The bandgap deck's records as (nT, nV) tables, BG_COLUMNS; a missing value, point or figure
    out of its window raises BenchError (tests/test_model_ptat.py reads tests/cases/model_bg_out.txt)."""
    recs = records(out, "bg", len(BG_COLUMNS))
    key = lambda a: (float(a[0]), float(a[1]))  # noqa: E731
    t = {name: grid(recs, key, temps, supplies, c) for c, name in enumerate(BG_COLUMNS)}
    vtap, vab = t["vtap"], t["vab"]
    if np.abs(vab).max() > eq or not (0.45 < vtap.min() and vtap.max() < 0.75):
        raise BenchError(f"bandgap ({tag}) off equilibrium: max |VA-VB| = {np.abs(vab).max():.3g} V, "
                         f"VTAP {vtap.min():.4f}..{vtap.max():.4f} V")
    ip, pc = t["iptat"], t["vpc"]
    if ip.min() < IPTAT_RANGE[0] or ip.max() > IPTAT_RANGE[1]:
        raise BenchError(f"bandgap ({tag}): IPTAT {ip.min():.4g}..{ip.max():.4g} A, outside "
                         f"{IPTAT_RANGE[0]:g}..{IPTAT_RANGE[1]:g} A")
    if pc.min() < VPC_RANGE[0] or pc.max() > VPC_RANGE[1]:
        raise BenchError(f"bandgap ({tag}): PC at {pc.min():.3f}..{pc.max():.3f} V, outside "
                         f"{VPC_RANGE[0]}..{VPC_RANGE[1]} V (the copies' vce_max is 1.6 V)")
    if t["r1"].min() <= 0 or t["beta"].min() <= 1:
        raise BenchError(f"bandgap ({tag}): R1 {t['r1'].min():.4g} ohm, beta {t['beta'].min():.4g}: "
                         f"not a resistor and a transistor (the probes XPR, XQB of benches/model_bg.sp)")
    return t


def run_str(folder, header, tag, temps):
    out = run(folder, f"model_str_{tag}", deck_text("model_str", header, {"$TEMPS": fmt(temps)}))
    recs = records(out, "str", 33)
    table = np.full((len(temps), 33), np.nan)
    for args, vals in recs:
        it = [i for i, x in enumerate(temps) if abs(x - float(args[0])) < 1e-6]
        if it:
            table[it[0]] = vals
    if np.isnan(table).any():
        raise BenchError(f"string ({tag}): a temperature has no record")
    r = table[:, :32].T / I_STR                 # (32, nT)
    if np.any(np.diff(r, axis=0) >= 0) or np.any(r <= 0):
        raise BenchError(f"string ({tag}): R(tap) does not fall with code")
    return dict(r=r, tree_v=table[:, 32] - table[:, 16])


def run_vi(folder, header, tag, temps, supplies, code=16, eq=EQ_NOM, mode="two", nodesets=None, write=False):
    if mode == "jump" and code != 16:
        raise BenchError("the V-to-I deck's short path runs its own code, 16")
    out = run(folder, f"model_vi_{tag}", deck_text("model_vi", header, {
        "$SUPPLIES": fmt(supplies), "$TEMPS": fmt(temps), "$TMIN": fmt([min(temps)]),
        "$TMAX": fmt([max(temps)]), "$CODES": str(code), **sweeps(temps, supplies, mode, nodesets, write)}))
    recs = records(out, "vi", 5)
    key = lambda a: (float(a[1]), float(a[2]))  # noqa: E731
    istr, imir, vos, vin, vg = (grid(recs, key, temps, supplies, c) for c in range(5))
    vdd = np.array(supplies)[None, :]
    if np.abs(vin).max() > eq or np.any(vg < 0.2) or np.any(vg > vdd - 0.2) or istr.min() < 1e-6:
        raise BenchError(f"V-to-I loop ({tag}) off equilibrium: max |INP-INN| = {np.abs(vin).max():.3g} V, "
                         f"GATE {vg.min():.3f}..{vg.max():.3f} V, ISTR min {istr.min():.3g} A")
    return dict(istr=istr, imir=imir, vos=vos, vin=vin, copy=imir / istr)


def run_dist(folder, header, tag, temps, supplies, currents=(I_DIST, 0.0)):
    out = run(folder, f"model_dist_{tag}", deck_text("model_dist", header, {
        "$SUPPLIES": fmt(supplies), "$TEMPS": fmt(temps),
        "$CURRENTS": " ".join(f"{c:.6g}" for c in currents)}))
    recs = records(out, "dist", 5)
    res = {}
    for current in currents:
        sub = [(a, v) for a, v in recs if abs(float(a[0]) - current) <= 1e-12]
        key = lambda a: (float(a[1]), float(a[2]))  # noqa: E731
        res[current] = np.stack([grid(sub, key, temps, supplies, c) for c in range(4)])   # (4, nT, nV)
        if current > 0:
            v_in = grid(sub, key, temps, supplies, 4)
            if v_in.min() < 0.3 or np.any(v_in > np.array(supplies)[None, :]):
                raise BenchError(f"distribution ({tag}): IIN at {v_in.min():.3f}..{v_in.max():.3f} V")
    # a sane operating point: each output within a factor of 1.5 of its input (a 1:1 mirror whose
    # op settled on a wrong branch is far outside), the input node between 0.3 V and the supply
    on = res[currents[0]]
    if on.min() < currents[0] / 1.5 or on.max() > 1.5 * currents[0]:
        raise BenchError(f"distribution ({tag}): outputs {on.min():.4g}..{on.max():.4g} A for {currents[0]:g} A in")
    return res


# ----------------------------------------------------------------------------- noise

def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """An ascii raw file (ngspice `write` with filetype ascii): names and values (points x vars)."""
    lines = path.read_text().splitlines()
    npts = next(int(l.split(":")[1]) for l in lines if l.startswith("No. Points:"))
    start = lines.index("Variables:") + 1
    stop = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    names = [l.split("\t")[2] for l in lines[start:stop]]
    tok = " ".join(lines[stop + 1:]).split()
    n = len(names)
    if len(tok) != npts * (n + 1):
        raise BenchError(f"{path.name}: {len(tok)} numbers for {npts} points of {n} vectors")
    data = np.array(tok, dtype=float).reshape(npts, n + 1)[:, 1:]
    return names, data


def run_noise(folder, name, header, subs) -> dict:
    out = run(folder, name, deck_text(name, header, {**subs, "$TAG": "nom"}))
    total = re.findall(rf"^onoise_total\s*=\s*({NUM})\s*$", out, re.M)
    if len(total) != 1:
        raise BenchError(f"{name}: no integrated noise")
    names, data = read_raw(folder / f"{name}_nom.raw")
    col = {n: i for i, n in enumerate(names)}
    if "frequency" not in col or "onoise_spectrum" not in col:
        raise BenchError(f"{name}: the raw file has no spectrum")
    f = data[:, col["frequency"]]
    spec = data[:, col["onoise_spectrum"]]
    lo, hi = int(np.argmin(abs(f - 0.1))), int(np.argmin(abs(f - 1e4)))
    if abs(f[lo] - 0.1) > 1e-6 or abs(f[hi] - 1e4) > 1e-2:
        raise BenchError(f"{name}: no 0.1 Hz or 10 kHz point")
    rppd = [i for n, i in col.items() if n.startswith("onoise_n.") and "1/f" in n]
    mos = [i for n, i in col.items() if n.startswith("onoise_n.") and n.endswith("_flicker")]
    if not rppd:
        raise BenchError(f"{name}: no rppd 1/f noise term in the spectrum")
    if not mos:
        raise BenchError(f"{name}: no MOS flicker term in the spectrum")
    # duplicated names (two flicker terms of a PSP device) are kept apart: sum over every column
    def power(at: int, pick) -> float:
        return float(sum(data[at, i] ** 2 for i, n in enumerate(names) if n.startswith("onoise_n.") and pick(n)))
    is_rppd = lambda n: "1/f" in n  # noqa: E731
    is_mos = lambda n: n.endswith("_flicker")  # noqa: E731
    res = dict(rms=float(total[0]), at_0p1=float(spec[lo]), at_10k=float(spec[hi]),
               rppd_share=power(lo, is_rppd) / spec[lo] ** 2, mos_share=power(lo, is_mos) / spec[lo] ** 2,
               rppd_0p1=math.sqrt(power(lo, is_rppd)), mos_0p1=math.sqrt(power(lo, is_mos)))
    # a 1/f term falls by sqrt(1e5) = 316 in amplitude from 0.1 Hz to 10 kHz
    res["rppd_slope"] = res["rppd_0p1"] / math.sqrt(power(hi, is_rppd))
    res["mos_slope"] = res["mos_0p1"] / math.sqrt(power(hi, is_mos))
    return res


# ----------------------------------------------------------------------------- spread against samples

def spread_check(p: M.Params, record_text: str, circuit: str, corner: str, n_seeds: int,
                 min_samples: int = MIN_SAMPLES) -> list[tuple[str, float]]:
    """The population's untrimmed sigma and slope sigma against the record's whole-circuit samples
    (horiref.model eq. 4). Raises BenchError, with the reason, for a record that cannot serve: made
    on another circuit or corner, too few samples, garbled."""
    try:
        rec_corner, rec_circuit, values = trim_run.read_record(record_text)
    except trim_run.RecordError as e:
        raise BenchError(f"the samples' record cannot serve: {e}") from None
    if rec_circuit != circuit:
        raise BenchError(f"the samples' record was made on circuit {rec_circuit[:12]}, this run simulates "
                         f"{circuit[:12]}: the record is stale; rerun make mc300 on these cells")
    if rec_corner != corner:
        raise BenchError(f"the samples' record is of corner {rec_corner}, not {corner}")
    u = np.array(values["untrimmed_err_pct"])
    k = np.array(values["untrimmed_slope_ppm_per_k"])
    if len(u) < min_samples:
        raise BenchError(f"the samples' record holds {len(u)} samples, the comparison needs {min_samples}")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(k))):
        raise BenchError("the samples' record holds a non-finite figure")
    sp = M.spread(p, n=100_000, seed=1)
    su, sk = float(np.std(u, ddof=1)), float(np.std(k, ddof=1))
    zu = M.sigma_ratio_z(sp.untrimmed_sigma_pct, su, n_seeds, len(u))
    zk = M.sigma_ratio_z(sp.slope_sigma_ppm_per_k, sk, n_seeds, len(k))
    lo, hi = M.sigma_ratio_bound(n_seeds, len(u))
    return [("spread_z_abs", max(abs(zu), abs(zk))),
            ("spread_untrimmed_ratio", sp.untrimmed_sigma_pct / su), ("spread_slope_ratio", sp.slope_sigma_ppm_per_k / sk),
            ("spread_ratio_lo", lo), ("spread_ratio_hi", hi),
            ("spread_untrimmed_z", zu), ("spread_slope_z", zk),
            ("spread_untrimmed_sigma_pct", sp.untrimmed_sigma_pct), ("spread_untrimmed_sigma_samples_pct", su),
            ("spread_slope_sigma_ppm_per_k", sp.slope_sigma_ppm_per_k), ("spread_slope_sigma_samples_ppm_per_k", sk),
            ("spread_untrimmed_mean_pct", sp.untrimmed_mean_pct), ("spread_untrimmed_mean_samples_pct", float(u.mean())),
            ("spread_slope_mean_ppm_per_k", sp.slope_mean_ppm_per_k), ("spread_slope_mean_samples_ppm_per_k", float(k.mean())),
            ("spread_samples", len(u)), ("spread_seeds", n_seeds)]


def spread_main(argv: list[str]) -> int:
    """`python3 benches/model_run.py spread PARAMS RECORD CIRCUIT SEEDS [MIN]`: the comparison alone,
    on a parameter file and a record (tests/test_model_spread.py runs it on planted model faults)."""
    params, record_path, circuit, seeds = argv[:4]
    minimum = int(argv[4]) if len(argv) > 4 else MIN_SAMPLES
    for name, value in spread_check(M.load(params), Path(record_path).read_text(), circuit, "tt", int(seeds), minimum):
        print(f"{name} = {value:.5f}")
    return 0


# ----------------------------------------------------------------------------- the transistors

def transistor_total(folder: Path) -> tuple[float, str]:
    """The transistor figure: `python3 benches/trim_run.py total` (the total bench's own command)
    at this corner, in this folder (it writes trim_run.sp and ngspice.log there); a non-zero exit
    or a printout without its total error is a failure. Returns the worst total error and the
    printout."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_run.py"), "total"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True,
                          timeout=3600)
    (folder / "trim_run_total.log").write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the transistor run (trim_run.py total) exited with {done.returncode}: "
                         f"{done.stderr.strip()[-300:]}")
    m = re.findall(rf"^total_err_abs_pct = ({NUM})$", done.stdout, re.M)
    if len(m) != 1:
        raise BenchError("the transistor run printed no total error")
    return float(m[0]), done.stdout


# ----------------------------------------------------------------------------- IPTAT's figures

def iptat_lines(p: M.Params, f: M.PtatFigures, agree_pct: float, a_seeds=None, b_seeds=None) -> list[str]:
    """IPTAT's printed figures (horiref/model.py eq. 5): the model's unless named _seeds or p_."""
    q = p.ptat
    out = []
    pr = lambda name, value, fm=".5f": out.append(f"{name} = {value:{fm}}")  # noqa: E731
    pr("iptat_27c_ua", 1e6 * f.iptat_27c_a, ".4f")
    pr("iptat_slope_ppm_per_k", f.slope_ppm_per_k, ".1f")
    pr("iptat_line_pct", f.line_pct)
    pr("iptat_sigma_pct", f.sigma_pct, ".4f")
    pr("iptat_3sigma_pct", 3 * f.sigma_pct, ".4f")
    pr("iptat_area_sigma_pct", 100 * M.iptat_area_sigma_rel(), ".4f")
    pr("iptat_total_err_abs_pct", f.value_p_pct, ".4f")
    pr("iptat_slope_err_abs_pct", f.slope_p_pct, ".4f")
    pr("iptat_yield_pct", f.yield_pct, ".4f")
    pr("iptat_agree_pct", agree_pct, ".4f")
    if a_seeds is not None:
        pr("iptat_sigma_seeds_pct", 100 * M.rms(a_seeds), ".4f")
        pr("iptat_slope_sigma_seeds_ppm_per_k", 1e6 * M.rms(b_seeds), ".2f")
    pr("iptat_slope_sigma_ppm_per_k", float(np.std(f.slope_part_ppm)), ".2f")
    iv = p.i_trim[1]
    for it, t in enumerate(p.temps_c):
        tt = f"{'m' if t < 0 else ''}{abs(int(t))}c"
        pr(f"p_iptat_{tt}_3v3_ua", 1e6 * q.iptat_a[it, iv], ".5f")
        pr(f"p_vpc_{tt}_v", q.vpc_v[it], ".4f")
        pr(f"p_va_{tt}_v", q.vbe_v[it], ".4f")
        pr(f"p_r1_{tt}_kohm", q.r1_ohm[it] / 1e3, ".5f")
        pr(f"p_beta_{tt}", q.beta[it], ".2f")
    s = q.sigma
    pr("p_sigma_vos_bg_drift_nv_per_k", 1e9 * s.vos_bg_drift_v_per_k, ".2f")
    pr("p_sigma_r1_pct", 100 * s.r1_rel, ".5f")
    pr("p_sigma_r1_drift_ppm_per_k", 1e6 * s.r1_drift_rel_per_k, ".4f")
    return out


def iptat_main(argv: list[str]) -> int:
    """`python3 benches/model_run.py iptat PARAMS`: IPTAT's figures alone from a parameter file."""
    p = M.load(argv[0])
    for line in iptat_lines(p, M.iptat_population(p, n=100_000, seed=1), M.iptat_agreement_pct(p)):
        print(line)
    return 0


# ----------------------------------------------------------------------------- main

def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    temp_c, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    # 1. nominal block runs
    bg = run_bg(folder, header, "nom", TEMPS, SUPPLIES, write=True)
    st = run_str(folder, header, "nom", TEMPS)
    vi = run_vi(folder, header, "nom", TEMPS, SUPPLIES, write=True)
    ns_bg, ns_vi = folder / "model_bg_nodeset.inc", folder / "model_vi_nodeset.inc"
    write_nodesets(folder / "model_bg_nodes_3.3.raw", min(SEED_TEMPS), ns_bg)
    write_nodesets(folder / "model_vi_nodes_3.3.raw", min(SEED_TEMPS), ns_vi)
    di = run_dist(folder, header, "nom", TEMPS, SUPPLIES)
    leak = di[0.0]
    mirror = (di[I_DIST] - leak) / I_DIST

    # 2. mismatch seeds at 3.3 V
    it_s = [TEMPS.index(t) for t in SEED_TEMPS]
    iv33 = SUPPLIES.index(3.3)
    d_bg, d_ea, d_cp, d_m, d_seg, d_bot, vab27, vin27 = [], [], [], [], [], [], [], []
    d_ipt, d_r1, d_vab = [], [], []         # IPTAT (relative), R1 (relative), VA - VB (V)
    for seed in SEEDS:
        tag = f"s{seed}"
        mc_header = folder / f"header_mismatch_{seed}.spice"
        mc_header.write_text(mismatch_header(Path(header).read_text(), seed))
        b = run_swept(folder, f"model_bg_{tag}",
                      lambda mode: run_bg(folder, str(mc_header), tag, SEED_TEMPS, [3.3], EQ_MC, mode, ns_bg))
        d_bg.append(b["vtap"][:, 0] / bg["vtap"][it_s, iv33] - 1)
        vab27.append(b["vab"][SEED_TEMPS.index(27.0), 0])
        d_ipt.append(b["iptat"][:, 0] / bg["iptat"][it_s, iv33] - 1)
        d_r1.append(b["r1"][:, 0] / bg["r1"][it_s, iv33] - 1)
        d_vab.append(b["vab"][:, 0] - bg["vab"][it_s, iv33])
        v = run_swept(folder, f"model_vi_{tag}",
                      lambda mode: run_vi(folder, str(mc_header), tag, SEED_TEMPS, [3.3], 16, EQ_MC, mode, ns_vi))
        d_ea.append(v["vos"][:, 0] - vi["vos"][it_s, iv33])
        d_cp.append(v["copy"][:, 0] / vi["copy"][it_s, iv33] - 1)
        vin27.append(v["vin"][SEED_TEMPS.index(27.0), 0])
        d = run_dist(folder, str(mc_header), tag, SEED_TEMPS, [3.3], (I_DIST,))[I_DIST][:, :, 0]
        d_m.append((d - leak[:, it_s, iv33]) / I_DIST / mirror[:, it_s, iv33] - 1)     # (4, nTs)
        s = run_str(folder, str(mc_header), tag, [27.0])["r"][:, 0]
        r27 = st["r"][:, TEMPS.index(27.0)]
        d_seg.append((s[:-1] - s[1:]) / (r27[:-1] - r27[1:]) - 1)
        d_bot.append(s[-1] / r27[-1] - 1)
    a_bg, b_bg = M.offset_and_drift(SEED_TEMPS, np.array(d_bg))
    a_ea, b_ea = M.offset_and_drift(SEED_TEMPS, np.array(d_ea))
    a_cp, b_cp = M.offset_and_drift(SEED_TEMPS, np.array(d_cp))
    dm = np.array(d_m)                                                   # (seeds, 4, nTs)
    a_m, b_m = M.offset_and_drift(SEED_TEMPS, dm.reshape(-1, len(SEED_TEMPS)))
    mc_a, me_a = M.split_common(a_m.reshape(len(SEEDS), 4))
    mc_b, me_b = M.split_common(b_m.reshape(len(SEEDS), 4))
    sigma = M.Sigmas(vtap_rel=M.rms(a_bg), vtap_drift_rel_per_k=M.rms(b_bg),
                     vos_ea_v=M.rms(a_ea), vos_ea_drift_v_per_k=M.rms(b_ea),
                     copy_rel=M.rms(a_cp), copy_drift_rel_per_k=M.rms(b_cp),
                     mirror_common_rel=mc_a, mirror_common_drift_rel_per_k=mc_b,
                     mirror_each_rel=me_a, mirror_each_drift_rel_per_k=me_b,
                     segment_rel=M.rms(d_seg), bottom_rel=M.rms(d_bot))

    a_os, b_os = M.offset_and_drift(SEED_TEMPS, np.array(d_vab))
    a_r1, b_r1 = M.offset_and_drift(SEED_TEMPS, np.array(d_r1))
    a_ipt, b_ipt = M.offset_and_drift(SEED_TEMPS, np.array(d_ipt))      # the transistors' own, printed
    ptat = M.PtatParams(r1_ohm=bg["r1"][:, iv33], beta=bg["beta"][:, iv33], vbe_v=bg["va"][:, iv33],
                        vpc_v=bg["vpc"][:, iv33], vos_bg_v=bg["vab"][:, iv33], iptat_a=bg["iptat"],
                        sigma=M.PtatSigmas(vos_bg_v=M.rms(a_os), vos_bg_drift_v_per_k=M.rms(b_os),
                                           r1_rel=M.rms(a_r1), r1_drift_rel_per_k=M.rms(b_r1)))

    # 3. the model: parameters written, read back, trimmed, population
    params_path = folder / "model_params.json"
    M.save(M.Params(temps_c=np.array(TEMPS), supplies_v=np.array(SUPPLIES), vtap_v=bg["vtap"],
                    vos_ea_v=vi["vos"], r_tap_ohm=st["r"], copy=vi["copy"], mirror=mirror, leak_a=leak,
                    sigma=sigma, ptat=ptat), params_path)
    p = M.load(params_path)
    tot = M.total_error(p)
    pop = M.population(p, n=100_000, seed=1)
    ipt = M.iptat_population(p, n=100_000, seed=1)
    ipt_agree = M.iptat_agreement_pct(p)
    # the array trim against trim.trim() on the first 200 parts of the same population
    check = M.part_currents_at_trim(p, 200, 1)
    code_v, ok_v = M.trim_table(check)
    for j, row in enumerate(check):
        try:
            r = trim.trim(lambda c, row=row: float(row[c]), lambda c: None)
            code_j, ok_j = r.code, r.ok
        except trim.TrimError:
            code_j, ok_j = trim.MID, False
        if code_j != code_v[j] or ok_j != bool(ok_v[j]):
            raise BenchError(f"trim_table differs from trim.trim() on part {j}: {code_v[j]} against {code_j}")

    # 4. noise at the corner's temperature and supply, at the trimmed code
    code = tot.trim.code
    nb = run_noise(folder, "model_noise_bg", header, {})
    nv = run_noise(folder, "model_noise_vi", header, {"$CODE": str(code)})
    nd = run_noise(folder, "model_noise_dist", header, {})
    it_c = np.interp(temp_c, p.temps_c, np.arange(len(p.temps_c)))
    iv_c = np.interp(vdd, p.supplies_v, np.arange(len(p.supplies_v)))

    def at(table2d):    # bilinear on index axes
        rows = np.array([np.interp(iv_c, np.arange(table2d.shape[1]), r) for r in table2d])
        return float(np.interp(it_c, np.arange(len(rows)), rows))
    r_c = float(np.interp(it_c, np.arange(len(p.temps_c)), p.r_tap_ohm[code]))
    i_rms = M.noise_rms_a(nb["rms"], nv["rms"], nd["rms"], r_c, at(p.copy), at(p.mirror[0]))

    # 4b. the spread against the whole-circuit samples, at the record's corner
    spread, spread_fail = [], None
    if env("SIGNOFF_CORNER") == "tt":
        try:
            record_text = RECORD.read_text() if RECORD.is_file() else ""
            if not record_text:
                raise BenchError(f"no record of whole-circuit samples at {RECORD.relative_to(ROOT)} (make mc300)")
            spread = spread_check(p, record_text, trim_run.circuit_id(env("SIGNOFF_NETLIST")), "tt", len(SEEDS))
        except BenchError as e:
            spread_fail = str(e)

    # 5. the transistors
    tr_worst, tr_text = transistor_total(folder)

    # ---- figures (model unless named tr_)
    out = []
    pr = lambda name, value, f=".5f": out.append(f"{name} = {value:{f}}")  # noqa: E731
    pr("agree_pp", abs(tot.worst_pct - tr_worst))
    pr("model_worst_pct", tot.worst_pct)
    pr("transistor_worst_pct", tr_worst)
    pr("total_err_abs_pct", pop.p_pct)
    pr("yield_pct", pop.yield_pct, ".4f")
    pr("noise_pp_ppm", M.noise_pp_ppm(i_rms), ".3f")
    pr("model_trim_code", tot.trim.code, "d")
    pr("model_trimmed_err_pct", tot.trim.error_pct)
    k, t_w, v_w = tot.where
    pr("model_worst_output", k, "d")
    pr("model_worst_temp_c", t_w, ".1f")
    pr("model_worst_vdd_v", v_w, ".2f")
    for it, t in enumerate(TEMPS):
        for iv, v in enumerate(SUPPLIES):
            tg = f"{'m' if t < 0 else ''}{abs(int(t))}c_{str(v).replace('.', 'v')}"
            pr(f"model_err_{tg}_pct", float(np.abs(tot.errors_pct[:, it, iv]).max()))
    for line in tr_text.splitlines():
        m = re.fullmatch(rf"(\w+) = ({NUM})", line.strip())
        if m:
            out.append(f"tr_{m.group(1)} = {m.group(2)}")
    for name, value in spread:
        pr(name, value, "d" if isinstance(value, int) else ".5f")
    out.extend(iptat_lines(p, ipt, ipt_agree, a_ipt, b_ipt))
    pr("pop_parts", pop.n, "d")
    pr("pop_trim_fail_pct", 100 * (1 - pop.ok.mean()), ".4f")
    pr("pop_median_err_pct", float(np.median(pop.worst_pct[pop.ok])))
    # parameters
    for it, t in enumerate(TEMPS):
        tt = f"{'m' if t < 0 else ''}{abs(int(t))}c"
        for iv, v in enumerate(SUPPLIES):
            tg = f"{tt}_{str(v).replace('.', 'v')}"
            pr(f"p_vtap_{tg}_v", p.vtap_v[it, iv], ".7f")
            pr(f"p_vos_ea_{tg}_uv", 1e6 * p.vos_ea_v[it, iv], ".3f")
            pr(f"p_copy_{tg}_ppm", 1e6 * (p.copy[it, iv] - 1), ".2f")
            pr(f"p_mirror0_{tg}_ppm", 1e6 * (p.mirror[0, it, iv] - 1), ".2f")
            pr(f"p_vos_bg_{tg}_uv", 1e6 * bg["vab"][it, iv], ".3f")
        pr(f"p_r16_{tt}_kohm", p.r_tap_ohm[16, it] / 1e3, ".5f")
        pr(f"p_r_code_{tt}_kohm", p.r_tap_ohm[code, it] / 1e3, ".5f")
        pr(f"p_tree_{tt}_uv", 1e6 * st["tree_v"][it], ".3f")
        pr(f"p_leak_max_{tt}_pa", 1e12 * p.leak_a[:, it, :].max(), ".4f")
    r27 = p.r_tap_ohm[:, TEMPS.index(27.0)]
    pr("p_lsb16_pct", 100 * (r27[16] / r27[17] - 1), ".4f")
    it27 = TEMPS.index(27.0)
    pr("p_line_vtap_27c_pct_per_v", 100 * (p.vtap_v[it27, 2] / p.vtap_v[it27, 0] - 1) / 0.9, ".5f")
    pr("p_line_copy_27c_pct_per_v", 100 * (p.copy[it27, 2] / p.copy[it27, 0] - 1) / 0.9, ".5f")
    pr("p_load_mirror0_27c_pct_per_v", 100 * (p.mirror[0, it27, 2] / p.mirror[0, it27, 0] - 1) / 0.9, ".5f")
    s = p.sigma
    pr("p_sigma_vtap_pct", 100 * s.vtap_rel, ".5f")
    pr("p_sigma_vtap_drift_ppm_per_k", 1e6 * s.vtap_drift_rel_per_k, ".4f")
    pr("p_sigma_vos_ea_uv", 1e6 * s.vos_ea_v, ".2f")
    pr("p_sigma_vos_ea_drift_nv_per_k", 1e9 * s.vos_ea_drift_v_per_k, ".2f")
    pr("p_sigma_copy_pct", 100 * s.copy_rel, ".5f")
    pr("p_sigma_copy_drift_ppm_per_k", 1e6 * s.copy_drift_rel_per_k, ".4f")
    pr("p_sigma_mirror_common_pct", 100 * s.mirror_common_rel, ".5f")
    pr("p_sigma_mirror_each_pct", 100 * s.mirror_each_rel, ".5f")
    pr("p_sigma_mirror_common_drift_ppm_per_k", 1e6 * s.mirror_common_drift_rel_per_k, ".4f")
    pr("p_sigma_mirror_each_drift_ppm_per_k", 1e6 * s.mirror_each_drift_rel_per_k, ".4f")
    pr("p_sigma_segment_pct", 100 * s.segment_rel, ".5f")
    pr("p_sigma_bottom_pct", 100 * s.bottom_rel, ".5f")
    pr("p_sigma_vos_bg_uv", 1e6 * M.rms(vab27), ".2f")
    pr("p_sigma_ea_inp_inn_uv", 1e6 * M.rms(vin27), ".2f")
    pr("p_seeds", len(SEEDS), "d")
    # noise
    for tag, n, unit, scale in (("bg", nb, "nv", 1e9), ("vi", nv, "pa", 1e12), ("dist", nd, "pa", 1e12)):
        pr(f"noise_{tag}_0p1hz_{unit}_rthz", scale * n["at_0p1"], ".4f")
        pr(f"noise_{tag}_10khz_{unit}_rthz", scale * n["at_10k"], ".4f")
        pr(f"noise_{tag}_0p1hz_over_10khz", n["at_0p1"] / n["at_10k"], ".3f")
        pr(f"noise_{tag}_0p1hz_rppd_flicker_share_pct", 100 * n["rppd_share"], ".3f")
        pr(f"noise_{tag}_0p1hz_mos_flicker_share_pct", 100 * n["mos_share"], ".3f")
        pr(f"noise_{tag}_rppd_flicker_0p1hz_{unit}_rthz", scale * n["rppd_0p1"], ".4f")
        pr(f"noise_{tag}_rppd_flicker_0p1hz_over_10khz", n["rppd_slope"], ".2f")
        pr(f"noise_{tag}_mos_flicker_0p1hz_{unit}_rthz", scale * n["mos_0p1"], ".4f")
        pr(f"noise_{tag}_mos_flicker_0p1hz_over_10khz", n["mos_slope"], ".2f")
    pr("noise_bg_vtap_uv_rms", 1e6 * nb["rms"], ".4f")
    pr("noise_vi_imir_pa_rms", 1e12 * nv["rms"], ".4f")
    pr("noise_dist_iout0_pa_rms", 1e12 * nd["rms"], ".4f")
    pr("noise_iout_pa_rms", 1e12 * i_rms, ".4f")
    print("\n".join(out))
    if spread_fail:
        print(f"model_run: no spread figure (row model_spread fails): {spread_fail}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "spread":
            sys.exit(spread_main(sys.argv[2:]))
        if len(sys.argv) > 1 and sys.argv[1] == "iptat":
            sys.exit(iptat_main(sys.argv[2:]))
        sys.exit(main())
    except (BenchError, SimError, M.ModelError, trim.TrimError) as e:
        print(f"model_run: failed: {e}", file=sys.stderr)
        sys.exit(1)
