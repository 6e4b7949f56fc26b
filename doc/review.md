# horiref — review table

The findings of the plan's design review (D1–D11), of its second review (cases, in
`doc/design_review.rst`) and of the review of the first cut (R1–R10), each with the test or run
that shows it and its state. Rows D1–D11 and case 1 keep the figures of the first cut's CI run;
rows R1–R10 name their own runs (commit 958ef23 unless said). "Run" names a
bench of `signoff/horiref.toml` (`signoff sim signoff/horiref.toml BENCH --corner C`, or the CI
run `signoff run signoff/horiref.toml`). The figures of rows D1–D11 and case 1 are from the
schematic, before the core was drawn (the CI run of commit ddcecea unless a bench is named); the CI
runs behind rows R1–R10 simulate the four drawn leaves extracted, and each make target's record
says what it simulated. Rows F1–F5 and M2–M4 (the review of the landed design and of plan rev 4,
issue 12) name their runs; "the CI run" there is the one the README names.

| finding | test or run that shows it | state |
|---|---|---|
| D1 — V-to-I loop sign | `whole` at tt: 9.95 µA on every output (not 0 or 40 µA); `stab_vi`: loop-gain phase at low frequency 178.8° (negative feedback), 99 dB | met |
| D2 — differential RF at the EA inputs | `emi` records `ea_rf_mv`, the peak RF of v(INP) − v(INN) at the pair's gates, beside the shift and emi.py's prediction (`ea_vos_model_mv`) at 1/10/100 MHz; matched RC (rppd + cap_cmim) on both EA inputs, tree gates RC-filtered to VSS | shown, and the plan's ~1 mV is missed below 100 MHz: 16.2–16.6 mV at 1 MHz and 4.0–6.1 mV at 10 MHz (0.14–0.20 mV at 100 MHz); the rectified offset stays ≤ 0.064 mV by the model (≤ 0.38 mV in the transient at 1 MHz, where the loop still follows the RF) and the shift ≤ 0.071 %: open as a plan target, not a row (README, EMI table) |
| D3 — bgamp rectification ×11 onto VBG (reopened by R2) | hr_bgamp's pair sized with the EMI model beside the devices (well on the common source, centre-drain tail, C_T ≈ 2.4 fF against 2 C_gs ≈ 650 fF: V_OS/V_D 0.013 at 10 MHz, 0.016 at 100 MHz; horiref/emi.py BG_PAIR, tests/test_emi.py); `emi` records `bg_rf_mv` (peak RF of v(VA) − v(VB)), `bg_vos_model_mv` and `vtap_shift_pct` | met for the pair (≤ 16 µV by the model); the VTAP shift itself was the core diodes' (R2): shown met by R2's record below |
| D4 — output sinks for 1.5 % matching | `trim_mc` prints `ratio_worst_pct` (IOUTk/IOUT0) for each of 30 samples; `benches/dist.sp` alone, 30 samples: σ(IOUTk/IOUT0) 0.199/0.221/0.232 % (800 µm² per device) | met (outputs_1p5pct met, worst 0.97 % in 30 samples; 1.33 % in the 300-sample record) |
| D5 — idd counted the outputs | `idd`: loads from VLOAD; a fifth standard load on IOUT0 moves idd by 7e-5 % (`idd_fifth_load_delta_pct`) | met |
| D6 — trim span margin | `trimdac` at tt/slow/fast: span 43.12–43.14 %, steps 1.3985–1.4012 % (segments of equal length, equal head share) | met |
| D7 — contact-head TC moves the tilt target | `benches/trim_rt.sp` (hr_trim alone): TC of R(tap 16) 158.6 ppm/K at 27 C, TC2 0.40 ppm/K²; `total` prints `iout0_slope_ppm_per_k` at the trimmed code | shown; the slope at tt is −21 ppm/K (VTAP tilted to +149 ppm/K against the string's 158.6): total error met, the tilt is retuned on the next pass |
| D8 — start-up off-current and RF in the injector | bench `kick` (benches/kick_run.py), the project's row `kick_off_effect`: the whole circuit at ff, 125 C with hr_startup's KICK connected and opened, from the same settled state, at DC and under 300 mV RF at 10 MHz at the pin: worst output difference (limit 0.1 %); the injector's off-current into KICK, 29 fA at fast, 125 C (a scratch op deck; limit 3 nA) | met (figure in the README) |
| D9 — start-up row could not fail with a dead start-up | `startup_static` (quasi-static sweep and zero-state op); planted fault `kick_left_open` (tests/faults/kick_open.patch) | met: with the fault, the 1 ms-ramp part gives 99.99 % at every corner and the row fails (CI run of commit ddcecea); note: the zero-state op alone does not catch it (Newton lands on the working point) |
| D10 — level shifters with VDDD absent or weak | `benches/lshift.sp`: VDD ramp with VDDD = 0 from each latch state, 10 of 10 at tt/slow/fast; toggle ≤ 41 ns at ss, −40 C, 3.6 V, VDDD = 1.08 V; static current < 5 nA | met; limitation kept: VDDD lost while VDD stays up keeps the last valid code (design note 12) |
| D11 — transient-op fallback | every op deck, the trim driver and the seeded op benches (benches/op_run.py: linereg, rout; emi_run.py; kick_run.py) give `optran 1 1 1 0 10u 0` (fallback off); equilibrium checked (0.1 mV nominal, 10 mV in mismatch runs, with rail checks: design note 15); tests/test_benches.py runs a crippled-op copy of `rout` (tests/faults/crippled_op.patch: itl1=2, no gmin or source stepping, no seeding), which prints no figure | met; the equilibrium bound in mismatch runs departs from the plan's 0.1 mV, with its reason; at fast the EA's systematic offset (0.102 mV) tripped the nominal bound in `rout` in that run, mended by R4 (output_compliance has a figure at every corner) |
| Second review, case 1 — start-up lets go at −40 C on ff | hr_startup ends its kick on VBG − VA (~0.1 V), not on VBG; `bg_startup` at ff, 3.6 V, −40 C, 10 samples: all start; own row `startup_static_ff_cold` (fast corner at −40 C, 10 samples), whose quasi-static sweep half starts every sample (10.07..14.52 %, design note 38) | the start is fixed; the own row stays **open** in signoff/pending: its zero-state operating point converges in too few samples. Found at its cause in part (design note 38): source stepping raised VDDD and the code with VDD, and bit 4's latch sat on a fold at VDD ≈ 1.59 V (holding them gave 5 of 10 samples but broke tt's gmin stepping: taken back); the other samples' Newton diverges where the core begins to conduct (VDD ≈ 1.26 V), where the sweep shows no second state. Three recorded attempts (notes 30 and 38) |
| R1 — EA output cascodes in triode at ff, 125 C | `make headroom` (doc/records/headroom.txt): Vds − Vdsat (the kit's PSP vdss) of every device of hr_ea, hr_pass, hr_dist and hr_bgamp that must be saturated, at tt, slow, fast and the seven crossings; bias of design note 27 | met: worst 87.1 mV (hr_dist's input cascode MCD, ff with wcs passives); the EA's worst is MP3, 128.5–188.5 mV; MP6 at fast 338 mV (was −261 mV: 39 mV across it against 0.30 V). output_compliance's pending reason was the EA's offset: removed, the row now has a figure at every corner (R4) |
| R2 — the 100 MHz shift is the core diodes' | CVA/CVB (2 pF) at VA and VB; `emi` prints va_rf_mv, vb_rf_mv, ve2_rf_mv and emi.py's diode term (`vtap_diode_model_pct`, horiref.emi.kuijk_vbg_shift, tests of a known answer at −40 C and 27 C and of garbled input) beside vtap_shift_pct; `stab_bg` rechecked | met: slow, 100 MHz: VA 0.97 mV peak (aim ≤ 2 mV), VTAP −0.0077 % against the model's −0.0083 %; tt: VA 0.22 mV. stab_bg 73.7° at tt (design note 29); every corner in the CI run (README) |
| R3 — code sources started at 0 | benches/dut.inc: the code sources are DC from t = 0; `emi` prints `off_a_iout0_ua`, `off_b_iout0_ua` and `off_drift_pct` (the RF-off window's halves). Since commit 744aeae `trim_mc` programs the code through the trim register (benches/trim_reg.inc): reset to 16 at 0.1..0.3 µs and the code loaded at 0.9 µs, while VDD is still under 0.3 V of its ramp (design note 42) | met: off_drift_pct 0.00008 % at slow, 100 MHz |
| R4 — 0.1 mV equilibrium bound rejected a real offset | benches/op_run.py: each seeded operating point against the averages of its seeding transient (outputs ≤ 0.05 %, INP − INN and VA − VB ≤ 50 µV), rail checks kept; tests/test_benches.py: the crippled-op copy of `rout` prints no figure | met: rout prints a figure at fast (0.015 %); the crippled copy prints none (pytest) |
| R5 — EMI bench stood on a whole-circuit op | benches/emi_run.py: one transient from the supply ramp (uic, no operating point), generator from an .ac of the RF network alone, then scaled on the measured pin amplitude (printed: pin_rf_mv, calibration_runs) | met at the three corners (CI run) and run at the crossings (`make crossings`, doc/records/crossings.txt) |
| R6 — stab_vi at code 16 only | `stab_vi` prints pm_deg_c0, pm_deg_c16, pm_deg_c31; pm_deg is the worst | met: slow 49.1° (code 0), 53.2°, 57.1° |
| R7 — the D5 case could not fail | `idd` run 2 feeds the loads from the VDD pin: idd_loads_on_vdd_rise_ua; own row `idd_excludes_outputs` (≥ 30 µA) | met: tt idd 43.7 µA, rise 39.8 µA (= iload_ua) |
| R8 — bgamp's bias loop left closed | `bg_step`: 0.5 µA into VBG and a 100 mV VDD step; own row `bg_bias_loop_ringing` (overshoot ≤ 25 %) at every corner; the amplifier alone into a weak load (design note 35) | met: overshoot 0.82 % tt, 0.68 % slow, 1.27 % fast; with 210 kΩ to VSS as its only load the bias loop's gain passed unity (core_hr_bgamp's first form): the core's load keeps it under Issue 13: the bias loop is positive feedback (~0.6 of OUT's conductance) and put a doublet at ~5–60 kHz into the bandgap loop, which crossed inside it at 55 kHz: a 28 kHz ring after the start-up with a 6.5 µs decay (design note 82); CC 1.0 → 0.5 pF moved the crossing to 80–100 kHz, above it: stab_bg 74.2–76.4°, bg_step 2.4–3.0 % (drawn, 8c7e3e6); the loop itself is removed on the schematic by a beta-multiplier bias (branch h13f, design note 88: stab_bg 87.4 / 88.4° at tt / slow with no phase dip, bg_step 1.37 / 0.82 %), not yet drawn |
| R9 — figures with no recorded run | `make blocks` (doc/records/blocks.txt: dist 30 samples, trim_rt, lshift, bg_startup 10 samples), `make headroom`, `make crossings`, `make crossings-stab-bg`, `make mc300` (doc/records/mc300.txt: trim_mc at tt, 300 samples, now with the drawn leaves extracted); every make target records its output, failures too | met: `make mc300` on commit 20ae531 (79 min with 5 jobs): all 300 samples meet both rows, trimmed IOUT0 worst 0.70 %, worst output 1.18 %, codes 9–21; the untrimmed error's mean − 3σ is −8.1 % and mean + 3σ +7.5 % |
| R10 — smaller points | rshunt: kept in the op benches (1e-10 S a node, as gmin); the trim-gate RC's 4.7 MHz: kept, the on-switches carry no current and ~1 fF of Cgs into a 30 kΩ tap passes nothing at 1 MHz; VTAP and IBN wire loads: the drawn leaves' nets are extracted, the parents' short nets carry none; lshift.sp now loads each output with the tree's filter (100 kΩ into 0.34 pF); hr_pass's 15 pF: kept (the V-to-I loop's dominant pole and the pass's RF hold) | answered as said |
| Crossings of the specification's ranges | `make crossings` (sweeps/crossings.toml, doc/records/crossings.txt, schematic): whole, startup (10 samples), stab_bg, stab_vi, emi (1 and 100 MHz, 3.3 V), headroom at ss −40 C 3.6 V, ff 125 C 2.7 V, ss with bcs passives, ff with wcs, sf −40 C 2.7 V, fs 125 C 2.7 V, ss 125 C 2.7 V | every block works at every crossing; stab_bg had no operating point at ss, −40 C, 3.6 V in `make crossings`: its bench now has 1 pS rshunt (design note 39) and `make crossings-stab-bg` (doc/records/crossings-stab_bg.txt) gives 70.7–76.4° at all seven; startup 0.98 % at ss, 125 C, 2.7 V (design note 37) |
| F1 — the EA's offset at 1 MHz set by its tail gate, which the EMI model left out (failing case: slow, 1 MHz, 18.5 mV on VDD − IBN, transient −0.56 mV against the printed 0.06 mV; severity: the model could not predict the mechanism that set the offset) | hr_ea's MT/MAT/MPB1/MPB2 and hr_bgamp's MPT gates behind 16 × rppd 0.5/96 µm (body on the VDD well) and a 42 µm cap_cmim to VDD (corner ≤ 94 kHz at every corner, design notes 49–50), each bypassed by a PMOS on BYPB; both leaves redrawn (`signoff run signoff/horiref_core.toml`: DRC 0, LVS match); horiref/emi.py's tail-gate term and signed eq. 2.3 (design note 53), tested against the tanh law with two planted model faults failing (tests/test_emi.py, tests/faults/emi_tail_gate_*.patch); the `emi` record prints VDD − IBN/IBNF/NP/NPF/P7 and VBG's RF; `make emi-model` (doc/records/emi-model.txt) | shown: at 1 MHz VDD − IBNF 1.9–2.2 mV against VDD − IBN 13 mV, VDD − NPF 1.2–1.5 mV against VDD − NP 7–8 mV (`make emi-model`, b03c8b5); every transient EA offset has the model's sign and lies under its magnitude, but only 3 of 9 points lie within the factor-2 band (the C_T term runs 2–7.5× high; design note 67): open for the C_T term |
| F2 — the 1 MHz shift was the drawn amplifier's M7 gate (slow, 1 MHz: extracted 0.209 % against 0.060 % on the schematic; VBG carried 33 mV of RF) | P7 drawn on M7's gate bar, one vertical out, its track between NP and a VDD shield on the OUT side; CP7 0.34 → 3.9 pF (51 µm cap_cmim over the VDD well): P7's couplings OUT 15.3, VSS 12.3, KICK 8.2 fF against 3.9 pF; `stab_bg`, `bg_step` rerun; `emi` at 1 MHz at the three corners and `make crossings` on the drawn core (sweeps/crossings.toml now extracts the drawn leaves); design note 36 corrected (crossover 96–148 kHz, 1 MHz outside it), README and datasheet | met: 1 MHz shift 0.006/0.004/0.011 % at tt/slow/fast (`make emi-model`; was 0.209 % at slow), with the emi bench's RF-off window moved to 40–50 µs (design note 64); the seven crossings at 1 MHz on the drawn core: 0.001–0.030 % (`make crossings-emi` on c04e866, doc/records/crossings-emi.txt, design note 71) |
| F3 — start-up on the edge at ss, 125 C, 2.7 V (0.644 % nominal, 0.98 % in 10 samples; the start-up's bias late when hot) | hr_startup: bias chain 4 × 0.5/25 µm, kick proportional to the comparator's current and scaled for CP7, MKR ending it softly, BYPB timing (design notes 54–55); own rows `startup_slow_hot` (ss, 125 C, 2.7 V, 30 samples) and `startup_fast_cold` (ff, −40 C, 3.6 V, 10 samples), limit 1 % | met for the limits, the 0.5 % aim open at hot: startup_slow_hot 0.19–0.93 % (30 samples), startup_fast_cold 0.001–0.026 %, the locked startup row ≤ 0.25 % at every corner (H4's runs on c324d18; the CI run: README); the drawn core's start-up needed hr_bgamp's tail pre-bias and kick ratio (design note 64); a settled start by 30 µs at slow is open (note 64). In the CI run of 1c30e5e (the unit array): startup_slow_hot 0.175–0.557 % (30 samples; samples 9, 24 and 26 over the 0.5 % aim, 0.510–0.557 %, as read in the CI run of 2a1a3fc, the same circuit), startup_fast_cold 0.004–0.009 %, the locked startup row ≤ 0.565 % (slow, sample 3): the limits met, the aim still open; the slow mode behind it (R8, M2) is gone on the schematic with helper h13f's bias (startup_slow_hot ≤ 0.067 %, design note 88), not drawn |
| F4 — model_agreement could not fail; the population rested on 10 seeds | block σ's from 100 seeds (design note 58); own row `model_spread`: the model's untrimmed σ and slope σ against `make mc300`'s samples, whose record names the circuit it ran on, bound 3 sd of ln r from both counts (design note 59); planted faults halving and doubling σ(VTAP) fail, a stale record gives no figure (tests/test_model_spread.py); `make model-fault` rerun | met: model_spread in the CI run (README) against `make mc300` on b03c8b5 (300 samples, untrimmed σ 2.27 %); the model carries about two thirds of the variance (ratio ~0.82 on 889c6b4's cells, design note 59): open as a finding, inside the bound |
| F5 — startup_static's zero-state operating point could not see a dead start-up, and died with NaN at ff, −40 C | the operating point replaced by a loop-broken DC sweep of VBG counting the equilibria (one with hr_startup; three with KICK open), the 1 ms ramp kept (design note 56); `kick_left_open` still fails startup_static | met: one equilibrium at every corner; startup_static_ff_cold gives a figure in every sample, 7.45–13.02 % (drawn, 11207fa), its pending row removed; kick_left_open fails startup_static (three equilibria) in the CI run |
| M1 — one Q1 instance set the bandgap's spread (91 % of σ(VBG) 2.2 %) and would set IPTAT's (σ 15.6 %) | hr_bgcore rebuilt as k = 6 unit npn13G2 for Q1, 48 for Q2 and 30 copies for IPTAT (collectors on PC, hr_ptat's cascode), one 14 × 9 common-centroid array with a dummy ring, drawn, DRC and LVS clean (design notes 76–77); the model's IPTAT term with the copy-to-Q1 area term, tnf, β loading and Early terms (eq. 5, note 75); rows iptat_value, iptat_value_mc, iptat_slope, iptat_linearity, iptat_line, iptat_compliance, iptat_isolation, iptat_emi; planted fault ptat_cascode_bias_low | partly shown: 100 seeds at tt, schematic: σ(VTAP) 2.47 → 1.13 % (2.2 %/√6 = 0.90 % plus the amplifier's offset, note 77), slope σ 82 → 31 ppm/K, σ(IPTAT) 6.35 % (M1: 6.37 %); the model's population total 2.90 → 2.06 % at tt (note 80); IPTAT's own 99.73rd percentile 21.1 %, 99.59 % inside ±20 % (note 80); `make mc300` on c0bd693: untrimmed σ 1.32 % (2.27 % on the single-Q1 core), IPTAT 299 of 300 inside ±20 % (sample 177 +20.20 %: k = 6 holds the window at 3σ only, k = 8 the open step, signoff/pending); in the CI run of 1c30e5e: model_spread |z| 0.726, iptat_value_mc ≤ 11.2 % (30 samples), the model's population total 2.08–2.09 % (stretch met): met but for IPTAT's 3σ tail |
| M-lesser, IPTAT — the copies' base current on VA; tnf in IPTAT's slope; hr_ptat's bias before VA floats PC | base current: a budget line in hr_bgcore's comments and the model's β term (note 75); tnf: eq. 5 carries NF(T) (slope 3265 against the transistors' 3270 ppm/K, note 75); PC: a two-diode clamp in hr_ptat (1.10–1.11 V with VA at 0, against the model's vce_max 1.6 V) and ptat.sp's pc_max_v over the ramps (1.102 V at tt) | shown at tt on the schematic (helper h13a's runs, notes 78–79); at every corner with the drawn leaves extracted in the CI run of 1c30e5e: iptat_slope 3195–3290 ppm/K, iptat_line ≤ 0.109 %, iptat_compliance ≤ 0.0136 %, PC's peak over the ramps 0.92–0.97 V (ptat bench, note 84) |
| M2 — F1's RCs and F2's CP7 in the start-up path | bypass switches closed by hr_startup from power-up until after the kick; the kick scaled with CP7; the bypass leaves the RF on NPF/IBNF unchanged (1.236/1.917 mV with and without the switches, slow, 1 MHz, H1's scratch run) | met with two additions: hr_bgamp's start-up aids MNS and MP7X/SP7 (design note 64), and the later RF-off window of the emi bench; the trim, op and headroom transients run to 70 µs (design note 65). The slow settling at slow was the bias loop's doublet (R8, design note 82): with CC 0.5 pF IOUT0 moves 0.001–0.009 % between 50–60 and 60–70 µs at ss, 27 C, 3.3 V (four samples, drawn; 0.014–0.024 % before), trim_mc at slow settled in 8 samples; but in the CI run of 507e36a slow sample 19 still moved 0.023 % (the same ring, a larger residue: design note 85). The trim and total benches now read each measurement over 70–80 µs against 60–70 µs (design note 87; trim_mc at slow, 20 samples, all settled, sample 19 trimmed 0.60 %), which measures past the ring but does not cure it; a beta-multiplier bias for the tail and M7 removes the doublet and the ring on the schematic (branch h13f, design note 88: startup at slow 0.35–0.53 → 0.007–0.022 %, startup_slow_hot ≤ 0.36 → ≤ 0.067 %), not drawn and over its current budget at ff, 125 C: **open** |
| M3 — a comparison against CI's 30 trim_mc seeds could not catch a model at half the spread | compared with ≥ 100 samples (mc300), bound from both counts; no 27 C percentile comparison (there was none); design notes 59–60 | met: tests/faults/model_vtap_sigma_half.patch and _double.patch fail (z −8.3, +4.9), the unchanged model passes, a stale record gives no figure (tests/test_model_spread.py) |
| M4 — rev 4's rows overrun CI's 30 min | the README prints the clean-clone CI's wall time and each bench's CPU; this issue's additions: model bench 100 seeds (~+19 CPU-min), two start-up rows, the clean-tree test | shown: the CI run of 1be2a2e took 29 min wall on 8 cores, its benches' runs 196.6 CPU-min and the planted faults' 2.9 (README: each bench's time), 199.5 against the 200 CPU-min ceiling (design note 72); the rev 4 rows of issues 13–15 are not yet in and need savings first; the model bench's seeds start from the nominal run's node voltages and step up in temperature: 25.2 → 10.0 min at tt, 100 of 100 seeds on the short path at each corner (design note 86, branch h13e); the trim and total benches keep the part powered between measurements and linereg seeds both supplies from one start (design note 87): the CI run of 1c30e5e summed 153.5 CPU-min of bench runs and 4.4 of planted faults, 23 min wall: met for issue 13; issues 14–15 still to come |
| Datasheet — figures of an earlier circuit (CI run of 9f49068) | every figure from one current CI run, named | mended, from the CI run of 2a1a3fc: settling 0.071 → 0.565 %, total error 0.76 → 1.261 % (slow) |
