"""The EA pair's rectified offset, transient against the model, from the run folders of `make emi-model`.

    python3 tools/emi_model_table.py build/emi-model

For every emi run folder under FOLDER/spec/emi (corner, f_emi, vdd), prints one line: the
transient's DC shift of INP - INN (ea_vos_tran_mv), horiref/emi.py's signed prediction of it
(ea_vos_model_mv: eq. 2.3 with the tail gate, from the run's own RF phasors) and its two terms,
the RF on the bias nodes (F1, F2) and whether the transient lies within the model's band:

    within  <=>  |tran - model| <= 5 uV,  or  tran / model in [0.5, 2]

A factor of 2 each way is the model's band: its g_m,T is the kit's tt device at the corner's
temperature (the ss and ff models move it by about a fifth), its tail capacitances the drawn
figures of 27 C, and it leaves out the other devices of the amplifier that see the RF (the
folded branch, the assist detector). 5 uV at the EA input is 0.0008 % of VTAP, far below any
output row. A run folder without the figures (a failed or unfinished run) prints as such and
makes the exit status 1; so does a point outside the band. Reads; runs nothing.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
NAME = re.compile(r"^(?P<corner>.+)_f_emi_(?P<f>[0-9.eE+-]+)_vdd_(?P<vdd>[0-9.]+)$")
SHOW = ["vdd_ibn_rf_mv", "vdd_ibnf_rf_mv", "vdd_np_rf_mv", "vdd_npf_rf_mv", "vdd_p7_rf_mv", "vbg_rf_mv",
        "ea_rf_mv", "ea_vos_model_ct_mv", "ea_vos_model_gate_mv", "bg_vos_tran_mv", "bg_vos_model_mv", "shift_abs_pct"]
FLOOR_MV = 0.005
BAND = (0.5, 2.0)


def within(tran: float, model: float) -> bool:
    if abs(tran - model) <= FLOOR_MV:
        return True
    return model != 0 and BAND[0] <= tran / model <= BAND[1]


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[0]) / "spec" / "emi"
    runs = []
    for run in folder.glob("*_f_emi_*_vdd_*"):
        m = NAME.match(run.name)
        if m:
            runs.append((m["corner"], float(m["f"]), m["vdd"], run))
    if not runs:
        print(f"emi_model_table: no emi run folder under {folder}", file=sys.stderr)
        return 1
    bad = 0
    for corner, f, vdd, run in sorted(runs, key=lambda r: (r[0], r[1])):
        log = run / "command.log"
        figs = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}
        if "ea_vos_tran_mv" not in figs or "ea_vos_model_mv" not in figs:
            print(f"emi {corner} f_emi={f:g} vdd={vdd}: no figures (the run failed or did not finish)")
            bad += 1
            continue
        tran, model = float(figs["ea_vos_tran_mv"]), float(figs["ea_vos_model_mv"])
        ok = within(tran, model)
        bad += not ok
        rest = ", ".join(f"{k}={figs[k]}" for k in SHOW if k in figs)
        print(f"emi {corner} f_emi={f:g} vdd={vdd}: ea_vos_tran_mv={tran:.5f}, ea_vos_model_mv={model:.5f}, "
              f"{'within' if ok else 'OUTSIDE'} the model's band, {rest}")
    print(f"{len(runs) - bad} of {len(runs)} points within the model's band")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
