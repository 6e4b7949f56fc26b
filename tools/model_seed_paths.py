"""The model bench's seed paths side by side (benches/model_run.py, design note 86).

    python3 tools/model_seed_paths.py FOLDER HEADER NETLIST PATHS SEED...

FOLDER: a scratch folder under build/ holding the .spiceinit that loads the kit's OSDI models (as
signoff's runs have them); HEADER: a corner's header as signoff writes it (the bench switches its
libraries to their mismatch sections for each seed); NETLIST: the leaf cells (the cells.spice of
a model run); PATHS: a comma list of the decks' paths, jump, one (the path before note 86: one
sweep from 125 C, the two sweeps where it fails, as the bench runs it) or two. Runs the nominal
bandgap and V-to-I decks (which write the seeds' nodesets), then each seed's two decks on each
path, and prints for each seed and path the ngspice CPU time of each deck, the fallbacks taken,
gmin stepping, and the largest difference from the first path over -40/27/125 C: VTAP and IPTAT
relative, VA - VB in V (bandgap), the loop error in V and the copy ratio relative (V-to-I).
"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run as MR  # noqa: E402


def cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def timed(fn):
    t0 = cpu()
    out = fn()
    return out, cpu() - t0


def on_path(folder: Path, tag: str, path: str, fn):
    """fn(mode) on the path: "one" falls back to "two" as the bench did before note 86."""
    note = folder / f"{tag}.note"
    note.unlink(missing_ok=True)
    if path == "one":
        try:
            return fn("one"), "one"
        except MR.BenchError as e:
            note.write_text(f"one: {e}\n")
            return fn("two"), "two"
    try:
        return fn(path), path
    except MR.BenchError as e:
        note.write_text(f"{path}: {e}\n")
        return None, f"{path} failed"


def gmin(folder: Path, tag: str) -> int:
    log = folder / f"{tag}.log"
    return log.read_text().count("Starting dynamic gmin") if log.is_file() else 0


def main(argv: list[str]) -> int:
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    folder, header, netlist = Path(argv[0]).resolve(), Path(argv[1]).resolve(), Path(argv[2]).resolve()
    paths = argv[3].split(",")
    seeds = [int(s) for s in argv[4:]]
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    ns_bg, ns_vi = folder / "model_bg_nodeset.inc", folder / "model_vi_nodeset.inc"
    if not (ns_bg.is_file() and ns_vi.is_file()):
        (_, t_bg) = timed(lambda: MR.run_bg(folder, str(header), "nom", MR.TEMPS, MR.SUPPLIES, write=True))
        (_, t_vi) = timed(lambda: MR.run_vi(folder, str(header), "nom", MR.TEMPS, MR.SUPPLIES, write=True))
        n_bg = MR.write_nodesets(folder / "model_bg_nodes_3.3.raw", min(MR.SEED_TEMPS), ns_bg)
        n_vi = MR.write_nodesets(folder / "model_vi_nodes_3.3.raw", min(MR.SEED_TEMPS), ns_vi)
        print(f"nominal: bandgap {t_bg:.1f} s, loop {t_vi:.1f} s; nodesets {n_bg} and {n_vi} nodes", flush=True)
    print("seed path bg_cpu_s vi_cpu_s bg_path vi_path gmin d_vtap_rel d_iptat_rel d_vab_v d_vos_v d_copy_rel")
    for seed in seeds:
        mc = folder / f"header_mismatch_{seed}.spice"
        mc.write_text(MR.mismatch_header(header.read_text(), seed))
        first = None
        for path in paths:
            tag = f"s{seed}_{path}"
            b, t_b = timed(lambda: on_path(folder, f"model_bg_{tag}", path, lambda m: MR.run_bg(
                folder, str(mc), tag, MR.SEED_TEMPS, [3.3], MR.EQ_MC, m, ns_bg)))
            v, t_v = timed(lambda: on_path(folder, f"model_vi_{tag}", path, lambda m: MR.run_vi(
                folder, str(mc), tag, MR.SEED_TEMPS, [3.3], 16, MR.EQ_MC, m, ns_vi)))
            g = gmin(folder, f"model_bg_{tag}") + gmin(folder, f"model_vi_{tag}")
            row = f"{seed} {path} {t_b:.2f} {t_v:.2f} {b[1]} {v[1]} {g}"
            if first is None:
                first = (b[0], v[0])
                row += " - - - - -"
            elif b[0] is None or v[0] is None or first[0] is None or first[1] is None:
                row += " failed"
            else:
                (b0, v0), (b1, v1) = first, (b[0], v[0])
                d = [np.abs(b1["vtap"] / b0["vtap"] - 1).max(), np.abs(b1["iptat"] / b0["iptat"] - 1).max(),
                     np.abs(b1["vab"] - b0["vab"]).max(), np.abs(v1["vos"] - v0["vos"]).max(),
                     np.abs(v1["copy"] / v0["copy"] - 1).max()]
                row += " " + " ".join(f"{x:.2e}" for x in d)
            print(row, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
