"""Post script of the EMI bench: the average output shift, the D2/D3 records and the model.

Reads the record that benches/emi_run.py wrote in $SIGNOFF_DIR (emi_rec.txt: time, the four output
currents, v(vdd), VTAP, the differential voltage at the EA pair's gates and at the bandgap
amplifier's inputs), and prints, with horiref/emi.py:
  shift_abs_pct      worst of IOUT0..3 of |mean(RF on) / mean(RF off) - 1| in %  (the row's figure)
  shift_iout0_pct    IOUT0's signed shift
  vtap_shift_pct     VTAP's signed shift (the bandgap's share, D3)
  ea_rf_mv           peak RF of v(INP) - v(INN) at the EA pair, RF on (D2)
  bg_rf_mv           peak RF of v(VA) - v(VB) at the bandgap amplifier, RF on (D3)
  ea_vos_tran_mv     the EA pair's rectified offset in the transient: mean(INP - INN), on - off
  ea_vos_model_mv    emi.py's bound for the same pair (|cos| = 1) from the measured ea_rf and the
                     pin's RF, with the pair as drawn (horiref.emi.EA_PAIR)
  bg_vos_model_mv    the same for the bandgap amplifier's pair (horiref.emi.BG_PAIR, D3)
Any missing or garbled record fails the run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from horiref import emi  # noqa: E402

OFF = (2e-6, 12e-6)
ON = (22e-6, 32e-6)


def peak(t, y, window, f):
    """Peak RF amplitude, (max - min) / 2 over the last 20 periods of the window (at least 1 us),
    so that the loop's slow settling after RF onset does not count as RF."""
    lo, hi = window
    lo = max(lo, hi - max(20.0 / f, 1e-6))
    values = [v for x, v in zip(t, y) if lo <= x <= hi]
    if len(values) < 10:
        raise emi.EmiError(f"too few points in {window}")
    return (max(values) - min(values)) / 2


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("emi_post: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    rec = emi.read_wrdata(str(Path(folder) / "emi_rec.txt"))
    names = {k.lower(): k for k in rec}
    need = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)", "v(vdd)", "v(xdut.vtap)", "ea_d", "bg_d"]
    missing = [n for n in need if n not in names]
    if missing:
        raise emi.EmiError(f"the record lacks {missing}")
    shifts = []
    for k in range(4):
        t, y = rec[names[f"i(vam{k})"]]
        shifts.append(emi.average_shift(t, y, OFF, ON).shift_pct)
    t, y = rec[names["v(xdut.vtap)"]]
    vtap = emi.average_shift(t, y, OFF, ON)
    f = float(os.environ.get("SIGNOFF_F_EMI", "nan"))
    if not f > 0:
        raise emi.EmiError(f"$SIGNOFF_F_EMI is not a frequency: {os.environ.get('SIGNOFF_F_EMI')!r}")
    t, ea = rec[names["ea_d"]]
    ea_rf = peak(t, ea, ON, f)
    ea_vos = emi.window_average(t, ea, *ON) - emi.window_average(t, ea, *OFF)
    t, bg = rec[names["bg_d"]]
    bg_rf = peak(t, bg, ON, f)
    t, vdd = rec[names["v(vdd)"]]
    pin = peak(t, vdd, ON, f)
    print(f"pin_rf_mv = {1e3 * pin:.3f}")
    print(f"shift_iout0_pct = {shifts[0]:.5f}")
    print(f"vtap_shift_pct = {vtap.shift_pct:.5f}")
    print(f"ea_rf_mv = {1e3 * ea_rf:.5f}")
    print(f"bg_rf_mv = {1e3 * bg_rf:.5f}")
    print(f"ea_vos_tran_mv = {1e3 * ea_vos:.5f}")
    print(f"ea_vos_model_mv = {1e3 * emi.EA_PAIR.offset_bound(f, ea_rf, pin):.5f}")
    print(f"bg_vos_model_mv = {1e3 * emi.BG_PAIR.offset_bound(f, bg_rf, pin):.5f}")
    print(f"shift_abs_pct = {max(abs(s) for s in shifts):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except emi.EmiError as e:
        print(f"emi_post: {e}", file=sys.stderr)
        sys.exit(1)
