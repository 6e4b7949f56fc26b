"""Post script of the EMI bench: the average output shift, the D2/D3 records and the model.

Reads the record that benches/emi_run.py wrote in $SIGNOFF_DIR (emi_rec.txt: time, the four output
currents, v(vdd), VTAP, the differential voltage at the EA pair's gates and at the bandgap
amplifier's inputs, VA, VB and the Q2 bank's node VE2), and prints, with horiref/emi.py:
  off_drift_pct      worst of IOUT0..3 of the RF-off window's second half against its first (R3:
                     the loop has settled before the RF arrives); off_a_iout0_ua, off_b_iout0_ua
                     IOUT0's average over each half
  shift_abs_pct      worst of IOUT0..3 of |mean(RF on) / mean(RF off) - 1| in %  (the row's figure)
  shift_iout0_pct    IOUT0's signed shift
  vtap_shift_pct     VTAP's signed shift (the bandgap's share, D3)
  ea_rf_mv           peak RF of v(INP) - v(INN) at the EA pair, RF on (D2)
  bg_rf_mv           peak RF of v(VA) - v(VB) at the bandgap amplifier, RF on (D3)
  ea_vos_tran_mv     the EA pair's rectified offset in the transient: mean(INP - INN), on - off
  ea_vos_model_mv    emi.py's bound for the same pair (|cos| = 1) from the measured ea_rf and the
                     pin's RF, with the pair as the schematic states it (horiref.emi.EA_PAIR)
  ea_vos_model_drawn_mv  the same with the extracted tail capacitances (horiref.emi.EA_PAIR_DRAWN)
  bg_vos_model_mv    the same for the bandgap amplifier's pair (horiref.emi.BG_PAIR, D3)
  va_rf_mv, vb_rf_mv, ve2_rf_mv  peak RF at the core's nodes VA, VB (common mode at the pair) and
                     VE2 (across the Q2 bank), RF on (R2)
  vtap_diode_model_pct  emi.py's prediction of VTAP's shift from the core diodes' rectification
                     of the measured RF at VA (Q1) and VE2 (Q2), at $SIGNOFF_TEMP (R2)
Any missing or garbled record fails the run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from horiref import emi  # noqa: E402

OFF = (30e-6, 40e-6)
ON = (50e-6, 60e-6)
NEED = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)", "v(vdd)", "v(xdut.vtap)", "ea_d", "bg_d",
        "v(xdut.xbg.va)", "v(xdut.xbg.vb)", "v(xdut.xbg.xcore.ve2)"]


def load(path) -> dict:
    """The record as {lower-case vector name: (t, y)}; a missing vector fails."""
    rec = emi.read_wrdata(str(path))
    low = {k.lower(): v for k, v in rec.items()}
    missing = [n for n in NEED if n not in low]
    if missing:
        raise emi.EmiError(f"the record lacks {missing}")
    return low


# VTAP / VBG of the core's divider as drawn (cells/hr_bgcore.spice: RDB 17 of 31 equal units)
VTAP_OVER_VBG = 17.0 / 31.0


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
    rec = load(Path(folder) / "emi_rec.txt")
    f = float(os.environ.get("SIGNOFF_F_EMI", "nan"))
    if not f > 0:
        raise emi.EmiError(f"$SIGNOFF_F_EMI is not a frequency: {os.environ.get('SIGNOFF_F_EMI')!r}")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -273.15 < temp < 1000:
        raise emi.EmiError(f"$SIGNOFF_TEMP is not a temperature: {os.environ.get('SIGNOFF_TEMP')!r}")
    shifts, drifts = [], []
    half = (OFF[0] + OFF[1]) / 2
    for k in range(4):
        t, y = rec[f"i(vam{k})"]
        shifts.append(emi.average_shift(t, y, OFF, ON).shift_pct)
        drift = emi.average_shift(t, y, (OFF[0], half), (half, OFF[1]))
        drifts.append(drift.shift_pct)
        if k == 0:
            off_a, off_b = drift.off, drift.on
    vtap = emi.average_shift(*rec["v(xdut.vtap)"], OFF, ON)
    t, ea = rec["ea_d"]
    ea_rf = peak(t, ea, ON, f)
    ea_vos = emi.window_average(t, ea, *ON) - emi.window_average(t, ea, *OFF)
    bg_rf = peak(*rec["bg_d"], ON, f)
    pin = peak(*rec["v(vdd)"], ON, f)
    va_rf = peak(*rec["v(xdut.xbg.va)"], ON, f)
    vb_rf = peak(*rec["v(xdut.xbg.vb)"], ON, f)
    ve2_rf = peak(*rec["v(xdut.xbg.xcore.ve2)"], ON, f)
    vbg_shift = emi.kuijk_vbg_shift(va_rf, ve2_rf, emi.BG_R2_OVER_R1, temp)
    print(f"off_a_iout0_ua = {1e6 * off_a:.5f}")
    print(f"off_b_iout0_ua = {1e6 * off_b:.5f}")
    print(f"off_drift_pct = {max(abs(d) for d in drifts):.5f}")
    print(f"va_rf_mv = {1e3 * va_rf:.4f}")
    print(f"vb_rf_mv = {1e3 * vb_rf:.4f}")
    print(f"ve2_rf_mv = {1e3 * ve2_rf:.4f}")
    # VTAP is a fixed fraction of VBG: its relative shift is VBG's
    print(f"vtap_diode_model_pct = {100 * vbg_shift / (vtap.off / VTAP_OVER_VBG):.5f}")
    print(f"pin_rf_mv = {1e3 * pin:.3f}")
    print(f"shift_iout0_pct = {shifts[0]:.5f}")
    print(f"vtap_shift_pct = {vtap.shift_pct:.5f}")
    print(f"ea_rf_mv = {1e3 * ea_rf:.5f}")
    print(f"bg_rf_mv = {1e3 * bg_rf:.5f}")
    print(f"ea_vos_tran_mv = {1e3 * ea_vos:.5f}")
    print(f"ea_vos_model_mv = {1e3 * emi.EA_PAIR.offset_bound(f, ea_rf, pin):.5f}")
    print(f"ea_vos_model_drawn_mv = {1e3 * emi.EA_PAIR_DRAWN.offset_bound(f, ea_rf, pin):.5f}")
    print(f"bg_vos_model_mv = {1e3 * emi.BG_PAIR.offset_bound(f, bg_rf, pin):.5f}")
    print(f"shift_abs_pct = {max(abs(s) for s in shifts):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except emi.EmiError as e:
        print(f"emi_post: {e}", file=sys.stderr)
        sys.exit(1)
