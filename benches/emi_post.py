"""Post script of the EMI bench: the average output shift, the D2/D3 records and the model.

Reads the record that benches/emi_run.py wrote in $SIGNOFF_DIR (emi_rec.txt: time, the four output
currents, v(vdd), VTAP, the differential voltage at the EA pair's gates and at the bandgap
amplifier's inputs, VA, VB and the Q2 bank's node VE2), and prints, with horiref/emi.py:
  off_drift_pct      worst of IOUT0..3 of the RF-off window's second half against its first (R3:
                     the loop has settled before the RF arrives); off_a_iout0_ua, off_b_iout0_ua
                     IOUT0's average over each half
  shift_abs_pct      worst of IOUT0..3 of |mean(RF on) / mean(RF off) - 1| in %  (the row's figure)
  shift_iout0_pct    IOUT0's signed shift
  iptat_shift_abs_pct  IPTAT's |mean(RF on) / mean(RF off) - 1| in % (row iptat_emi), with iptat_off_ua
                     and iptat_off_drift_pct (the RF-off halves)
  vtap_shift_pct     VTAP's signed shift (the bandgap's share, D3)
  ea_rf_mv           peak RF of v(INP) - v(INN) at the EA pair, RF on (D2)
  bg_rf_mv           peak RF of v(VA) - v(VB) at the bandgap amplifier, RF on (D3)
  ea_vos_tran_mv     the EA pair's rectified offset in the transient: mean(INP - INN), on - off
  ea_vos_model_mv    emi.py's signed prediction of the same (eq. 2.3 with the tail gate, -V_OS: the
                     shift the loop makes), from the phasors of INP - INN, VDD and VDD - IBNF (the tail
                     gate MT) at the RF, with the pair as extracted (horiref.emi.EA_PAIR_DRAWN) at
                     $SIGNOFF_TEMP; ea_vos_model_ct_mv and ea_vos_model_gate_mv its two terms (C_T's
                     Y v_CM and the tail gate's g_m,T v_sg,T); ea_vos_ratio = tran / model
  bg_vos_tran_mv, bg_vos_model_mv  the same for the bandgap amplifier's pair (mean(VA - VB); the
                     tail gate MPT on NPF; horiref.emi.BG_PAIR, D3)
  vdd_ibn_rf_mv, vdd_ibnf_rf_mv  peak RF of VDD - IBN (hr_ea's bias diode) and of VDD - IBNF (its
                     tail and bias gates behind the RC, F1)
  vdd_np_rf_mv, vdd_npf_rf_mv    the same for hr_bgamp's tail diode NP and tail gate NPF (F1)
  vdd_p7_rf_mv       peak RF of VDD - P7, hr_bgamp's M7 gate (F2); vbg_rf_mv VBG's peak RF
  va_rf_mv, vb_rf_mv, ve2_rf_mv  peak RF at the core's nodes VA, VB (common mode at the pair) and
                     VE2 (across the Q2 bank), RF on (R2)
  vtap_diode_model_pct  emi.py's prediction of VTAP's shift from the core diodes' rectification
                     of the measured RF at VA (Q1) and VE2 (Q2), at $SIGNOFF_TEMP (R2)
The RF-on averages and phasors take the whole RF periods at the end of the RF-on window
(horiref.emi.whole_periods: at 150 kHz one period of 6.7 us, not the window's 1.5).
Any missing or garbled record fails the run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from horiref import emi  # noqa: E402

OFF = (40e-6, 50e-6)
ON = (60e-6, 70e-6)
NEED = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)", "v(vdd)", "v(xdut.vtap)", "ea_d", "bg_d",
        "v(xdut.xbg.va)", "v(xdut.xbg.vb)", "v(xdut.xbg.xcore.ve2)", "v(xdut.ibn)", "v(xdut.xvi.xea.ibnf)",
        "v(xdut.xbg.xamp.np)", "v(xdut.xbg.xamp.npf)", "v(xdut.xbg.xamp.p7)", "v(xdut.xbg.vbg)", "i(vamp)"]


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
    on = emi.whole_periods(ON, f)
    shifts, drifts = [], []
    half = (OFF[0] + OFF[1]) / 2
    for k in range(4):
        t, y = rec[f"i(vam{k})"]
        shifts.append(emi.average_shift(t, y, OFF, on).shift_pct)
        drift = emi.average_shift(t, y, (OFF[0], half), (half, OFF[1]))
        drifts.append(drift.shift_pct)
        if k == 0:
            off_a, off_b = drift.off, drift.on
    # IPTAT, loaded as an output (issue 13): its own shift and RF-off drift, row iptat_emi
    iptat = emi.average_shift(*rec["i(vamp)"], OFF, on)
    iptat_drift = emi.average_shift(*rec["i(vamp)"], (OFF[0], half), (half, OFF[1]))
    vtap = emi.average_shift(*rec["v(xdut.vtap)"], OFF, on)
    t, vdd = rec["v(vdd)"]

    def across(name):  # VDD minus a node, on the common time axis
        tn, yn = rec[name]
        if tn != t:
            raise emi.EmiError(f"{name} is not on the record's time axis")
        return [a - b for a, b in zip(vdd, yn)]

    t, ea = rec["ea_d"]
    ea_rf = peak(t, ea, ON, f)
    ea_vos = emi.window_average(t, ea, *on) - emi.window_average(t, ea, *OFF)
    t, bg = rec["bg_d"]
    bg_rf = peak(t, bg, ON, f)
    bg_vos = emi.window_average(t, bg, *on) - emi.window_average(t, bg, *OFF)
    pin = peak(*rec["v(vdd)"], ON, f)
    va_rf = peak(*rec["v(xdut.xbg.va)"], ON, f)
    vb_rf = peak(*rec["v(xdut.xbg.vb)"], ON, f)
    ve2_rf = peak(*rec["v(xdut.xbg.xcore.ve2)"], ON, f)
    vbg_shift = emi.kuijk_vbg_shift(va_rf, ve2_rf, emi.BG_R2_OVER_R1, temp)
    sg_ea = across("v(xdut.xvi.xea.ibnf)")
    sg_bg = across("v(xdut.xbg.xamp.npf)")
    # the signed eq. 2.3 with the tail gate, from the phasors over the RF-on window's whole periods
    ph = {k: emi.phasor(t, y, f, on) for k, y in (("ea", ea), ("bg", bg), ("vdd", vdd), ("sg_ea", sg_ea), ("sg_bg", sg_bg))}
    ea_pair = emi.pair_at(emi.EA_PAIR_DRAWN, temp, emi.EA_GM_TAIL)
    bg_pair = emi.pair_at(emi.BG_PAIR, temp, emi.BG_GM_TAIL)
    ea_model = ea_pair.loop_input_shift(f, ph["ea"], ph["vdd"], ph["sg_ea"])
    ea_ct = ea_pair.loop_input_shift(f, ph["ea"], ph["vdd"], 0j)
    bg_model = bg_pair.loop_input_shift(f, ph["bg"], ph["vdd"], ph["sg_bg"])
    print(f"off_a_iout0_ua = {1e6 * off_a:.5f}")
    print(f"off_b_iout0_ua = {1e6 * off_b:.5f}")
    print(f"off_drift_pct = {max(abs(d) for d in drifts):.5f}")
    print(f"va_rf_mv = {1e3 * va_rf:.4f}")
    print(f"vb_rf_mv = {1e3 * vb_rf:.4f}")
    print(f"ve2_rf_mv = {1e3 * ve2_rf:.4f}")
    print(f"vdd_ibn_rf_mv = {1e3 * peak(t, across('v(xdut.ibn)'), ON, f):.4f}")
    print(f"vdd_ibnf_rf_mv = {1e3 * peak(t, sg_ea, ON, f):.4f}")
    print(f"vdd_np_rf_mv = {1e3 * peak(t, across('v(xdut.xbg.xamp.np)'), ON, f):.4f}")
    print(f"vdd_npf_rf_mv = {1e3 * peak(t, sg_bg, ON, f):.4f}")
    print(f"vdd_p7_rf_mv = {1e3 * peak(t, across('v(xdut.xbg.xamp.p7)'), ON, f):.4f}")
    print(f"vbg_rf_mv = {1e3 * peak(*rec['v(xdut.xbg.vbg)'], ON, f):.4f}")
    # VTAP is a fixed fraction of VBG: its relative shift is VBG's
    print(f"vtap_diode_model_pct = {100 * vbg_shift / (vtap.off / VTAP_OVER_VBG):.5f}")
    print(f"pin_rf_mv = {1e3 * pin:.3f}")
    print(f"shift_iout0_pct = {shifts[0]:.5f}")
    print(f"vtap_shift_pct = {vtap.shift_pct:.5f}")
    print(f"ea_rf_mv = {1e3 * ea_rf:.5f}")
    print(f"bg_rf_mv = {1e3 * bg_rf:.5f}")
    print(f"ea_vos_tran_mv = {1e3 * ea_vos:.5f}")
    print(f"ea_vos_model_mv = {1e3 * ea_model:.5f}")
    print(f"ea_vos_model_ct_mv = {1e3 * ea_ct:.5f}")
    print(f"ea_vos_model_gate_mv = {1e3 * (ea_model - ea_ct):.5f}")
    if ea_model == 0:
        raise emi.EmiError("the model's EA offset is zero: no ratio")
    print(f"ea_vos_ratio = {ea_vos / ea_model:.4f}")
    print(f"bg_vos_tran_mv = {1e3 * bg_vos:.5f}")
    print(f"bg_vos_model_mv = {1e3 * bg_model:.5f}")
    print(f"iptat_off_ua = {1e6 * iptat.off:.5f}")
    print(f"iptat_off_drift_pct = {iptat_drift.shift_pct:.5f}")
    print(f"iptat_shift_abs_pct = {abs(iptat.shift_pct):.5f}")
    print(f"shift_abs_pct = {max(abs(s) for s in shifts):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except emi.EmiError as e:
        print(f"emi_post: {e}", file=sys.stderr)
        sys.exit(1)
