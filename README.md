# horiref

A trimmed, EMI-hardened 10 µA current reference and bias distribution macro on IHP SG13G2, for
the sensor channel of an automotive IC: a bandgap-derived 0.6 V tap forced across a 5-bit trimmed
rppd string by an error amplifier whose input pair is sized with the EMI-induced offset model
(Lavarda, *EMI susceptibility of offset compensated CMOS operational amplifiers*, section 2.1.1),
copied to four cascoded 10 µA sinks. Supply 2.7–3.6 V, −40..125 C, ±5 % after a 27 C trim with
300 mV of RF on the supply. Transistor level, hand-written SPICE, sg13_hv MOS, npn13G2, rppd and
cap_cmim only.

```
            hr_bandgap                              hr_vtoi
 ┌────────────────────────────────┐   ┌──────────────────────────────────────┐
 │ hr_startup ─KICK─► hr_bgamp    │   │          GATE                        │
 │   ▲VA,VBG          │ ▲  ▲      │   │ hr_ea ─────────► hr_pass ──IMIR──────┼─► hr_dist ─► IOUT[3:0]
 │                 VBG│ │VA│VB    │   │ ▲INN  ▲INP          │ISTR            │   (4 cascoded
 │                    ▼ │  │      │   │ │RC   │RC           ▼                │    NMOS sinks)
 │                 hr_bgcore ─────┼VTAP┘   SENSE◄── hr_trim (rppd string,    │
 │  (6+48 unit npn13G2, 30 copies)│   │                  32-tap NMOS tree)   │
 │    PC ─► hr_ptat ─► IPTAT      │   │                                      │
 └──────────── IBN (EA bias) ─────┘   └──────────────── ▲ T[4:0], TB[4:0] ───┘
                                                         │ (VDD level)
 VDDD, TRIM[4:0] ──────────────────────────────► hr_lshift
```

Pins (top cell `horiref`, cells/horiref.spice): `VDD VSS VDDD TRIM4..TRIM0 IOUT3..IOUT0 IPTAT`.
IPTAT sinks about 10 µA at 27 C that rises with absolute temperature (~3200 ppm/K at 27 C), from
0.8 V to VDD; it is not trimmed (architecture rev 4, Modes; doc/datasheet.md).
VDDD (1.08–1.32 V) feeds only the level shifters; TRIM is the code at VDDD level (16 is
mid-code, the current rises 1.4 % a code); with VDDD absent the macro powers up at code 16.
The code comes from the trim register `horiref_trim_reg` (rtl/horiref_trim_reg.sv, the kit's
standard cells on VDDD: asynchronous active-low reset to 16, `ld` loads `d[4:0]` on the rising
clock edge), which the production trim programs in the whole-circuit bench `trim_mc`. The
datasheet is doc/datasheet.md.

## Results

**State of this tree (issue 12: the review's repairs).** Issue 12's working history reached this
repository as one commit, c04e866 (design note 69: the commits that earlier notes name are not
in it). **The CI run of commit 1be2a2e** (`bash .ci/run`, empty HOME, clean clone, 2026-12-24
12:54–13:23 UTC, 29 min wall on 8 cores) **passed: exit 0, `SIGNOFF PASS` for
signoff/horiref.toml and signoff/horiref_core.toml**. Its figures: total_error 0.765 % (worst,
tt), trimmed_1pct 0.697 %, outputs_1p5pct 1.083 %, emi_shift 0.0107 % (worst), startup 0.253 %,
vi_phase_margin 54.7° (slow, code 0; design note 70), bg_phase_margin 73.1°, model_spread |z|
2.12 (limit 3), startup_slow_hot 0.926 %, startup_fast_cold 0.026 %, supply current 44.8 µA; the
stretch row model_total_error stays missed (3.14–3.38 %, 3.38 % at fast; signoff/pending). Only
the README's results follow 1be2a2e.

**The CI run of commit 9c730a8** (the emi bench's step change, design note 73; `bash .ci/run`,
empty HOME, clean clone, 2026-12-24 15:28–16:05 UTC, 37 min wall) **passed: exit 0, `SIGNOFF
PASS` for both configurations**, with the same figures but emi_shift 0.0196 % (worst; 0.0107 %
with the fixed step). Its run times are no clean measure: two processes of an earlier scratch
run on this machine (a model bench and a trim_mc) were still running during part of it. The emi
bench's nine runs summed 29.7 min there against 45.7 min in the run of 1be2a2e.

**The CI run of commit 79ce28c** (main's head before issue 13 lands; `bash .ci/run`, empty HOME,
clean clone, 2026-12-24 17:22–18:05 UTC, 43 min wall) **passed: exit 0, `SIGNOFF PASS` for both
configurations**. Its run times are no clean measure either: for its first 40 minutes up to eight
single-threaded scratch probes of the bandgap's settling (issue 13) shared the 8 cores with it.

**Issue 13: the core's unit array and IPTAT** (design notes 75–88, doc/review.md rows M1, M2, M4,
R8 and M-lesser). hr_bgcore's Q1 is 6 unit npn13G2, Q2 48 and IPTAT's copies 30, in one 14 × 9
common-centroid array with dummies (drawn, DRC and LVS clean); hr_ptat holds the copies'
collectors near V_BE and gives the IPTAT pin. Its first two CI runs failed (a940158, 507e36a:
design notes 81 and 85). **The CI run of commit 1c30e5e** (`bash .ci/run`, empty HOME, clean clone,
2026-12-25 02:01–02:24 UTC, 23 min wall on 8 cores, alone on the machine) **passed: exit 0, `SIGNOFF PASS` for signoff/horiref.toml and signoff/horiref_core.toml**. Its figures, with the rows of issue 13 (drawn leaves extracted, the rest
schematic):

| row | limit | figure (worst) | where |
|---|---|---|---|
| trimmed_1pct / outputs_1p5pct, 30 samples at each corner | ≤ 1 / ≤ 1.5 % | 0.718 / 1.100 % | slow / fast |
| untrimmed_spread (reported) | — | mean − 3σ −3.74 %, mean + 3σ +3.61 % | tt, 30 samples |
| total_error | ≤ 5 % | 1.261 % | slow |
| line_regulation, 30 samples | ≤ 1 % | 0.024 % | slow |
| output_compliance | ≤ 0.5 % | 0.011 % | fast |
| emi_shift (and the 0.3 % stretch) | ≤ 1 % | 0.0186 % | tt, 100 MHz |
| startup, 10 samples a corner | ≤ 1 % | 0.565 % | slow |
| startup_static | ≤ 15 % | 10.30 % | fast |
| supply_current | ≤ 100 µA | 45.97 µA | tt |
| bg_phase_margin / vi_phase_margin | ≥ 45° | 74.2° / 54.7° | fast / slow |
| model_agreement | ≤ 0.5 pp | 0.0011 pp | fast |
| model_total_error (stretch) | ≤ 3 % | 2.09 % | slow (met; 3.38 % before the array) |
| own rows startup_slow_hot (30) / startup_fast_cold (10) | ≤ 1 % | 0.557 / 0.009 % | ss 125 C / ff −40 C |
| own row startup_static_ff_cold (10) | ≤ 15 % | 11.62 % | ff −40 C |
| own row model_spread (against doc/records/mc300.txt) | ≤ 3 | 0.726 | tt |
| iptat_value (nominal part) / iptat_value_mc (30 samples) | ≤ 20 % | 12.20 % / 11.20 % | fast / tt |
| iptat_slope | 2833–3833 ppm/K | 3195–3290 ppm/K | slow–fast |
| iptat_linearity / iptat_line | ≤ 1 % | 0.234 / 0.109 % | slow / fast |
| iptat_compliance / iptat_isolation | ≤ 0.5 / ≤ 0.05 % | 0.0136 / 0.00007 % | fast |
| iptat_emi | ≤ 1 % | 0.044 % | slow, 100 MHz |

The planted faults fail their rows (4 of 4), ptat_cascode_bias_low (hr_ptat's cascode bias
dropped) among them. `make mc300` on c0bd693 (doc/records/mc300.txt): 300 samples, none failed,
trimmed IOUT0 ≤ 0.692 %, worst output 1.340 %, untrimmed σ 1.32 % (2.27 % on main's single-Q1 core);
IPTAT 299 of 300 inside ±20 % (sample 177 at +20.20 %: k = 6 holds the window at 3σ only,
signoff/pending). Open: the slow ~30 kHz mode after the start-up (the amplifier's bias loop,
review rows R8 and M2): the benches measure past it (design note 87); a cure exists on the
schematic on branch h13f (design note 88), not drawn.

Each bench's run time in that run (single-threaded runs; the sum of each run folder's file-time
span): emi 36.6 min (9 runs), trim_mc 35.7 (90), model 19.7 (3), startup 15.8 (70), startup_static 12.2
(13), linereg 8.6 (30), total 4.4 (3), trimdac 4.3, rout 4.2, whole 3.3, kick 2.6, bg_step 1.9,
stab_vi 1.4, idd 1.2, logic_flow 0.8, stab_bg 0.2: 153.5 CPU-min, and the planted faults' runs
4.4: 157.9 CPU-min against the 200 ceiling (266 with the model cut short in the run of 507e36a;
design notes 86 and 87). Its two runs before failed: f8b2186 only on seven rows of signoff/pending
that it met (removed), b185211 on the register's path in a clone with capitals (design note 89).
The CI run of 365da99 (the stop's ngspice line handled in one place, op_run's stop-time check;
clean clone, empty HOME, 2026-12-25 02:35–02:59 UTC, 24 min wall) passed as well: exit 0,
`SIGNOFF PASS` for both configurations, every figure of 1c30e5e's run the same.
The CI run of 2a1a3fc (issue 22, documents only; clean clone, empty HOME, 2026-12-25 10:35–10:57
UTC, 22 min wall) passed as well, with the same figures: exit 0, `SIGNOFF PASS` for both
configurations; bench runs 150.9 CPU-min and the planted faults' 3.3 (the sum of each run folder's
file-time span): trim_mc 38.0, emi 37.1, model 17.3, startup 14.6, startup_static 12.3, linereg
8.0, total 4.3, rout 4.2, trimdac 4.1, whole 3.0, kick 2.6, bg_step 2.4, stab_vi 1.2, idd 1.0,
logic_flow 0.5, stab_bg 0.2. doc/datasheet.md takes its figures, per corner, from that run.
The older runs and tables below are main's before issue 13.


The table below is the CI run of 9f49068, before the repairs; the figures of the repairs follow it.

Each bench's run time in the CI run of 1be2a2e (runs are single-threaded; the sum of each run's
wall time, from its run folder's file times): trim_mc 53.1 min (90 runs), emi 45.7 (9; the
100 MHz runs the longest), model 38.9 (3; 100 seeds a corner), linereg 18.5, startup 12.7 (70
runs with the two own rows), startup_static 8.5, total 6.6 (on Sparse 1.3), trimdac 4.1, kick 1.8,
rout 1.6, whole 1.3, bg_step 1.2, stab_vi 1.2, idd 0.8, logic_flow 0.6, stab_bg 0.1: 196.6 min,
and the planted faults' runs 2.9 min: 199.5 CPU-min against the 200 CPU-min ceiling
(architecture.md, CI budget). Issues 13–15 add rows, so their time must come from savings in
these benches first. The emi bench now caps its step at 40 ns through the start and leaves the
RF-on steps to ngspice's truncation-error control, with a check of at least 25 points a period
(design note 73): its 100 MHz runs take about half their time.

| row | limit | figure (worst) | where | state |
|---|---|---|---|---|
| function_typical: untrimmed worst output error at code 16 | ≤ 3 % | 0.20 % | tt | met |
| function_corners | ≤ 15 % | 9.76 % | fast | met |
| trim_span | ≥ 40 % | 43.12 % | slow | met |
| trim_step_max / trim_step_min | ≤ 1.8 / ≥ 0.8 % | 1.401 / 1.398 % | tt / slow | met |
| trimmed_1pct: IOUT0 after a 27 C trim, 30 samples at each corner | ≤ 1 % | 0.65 / 0.70 / 0.72 % | tt / slow / fast | met |
| outputs_1p5pct: worst output after the trim, 30 samples at each corner | ≤ 1.5 % | 1.09 / 0.83 / 1.08 % | tt / slow / fast | met |
| untrimmed_spread (reported) | — | mean 0.04 %, σ 1.65 % | tt, 30 samples | reported |
| total_error: after the trim, −40..125 C × 2.7..3.6 V (extracted core) | ≤ 5 % | 0.76 % | tt | met |
| line_regulation, 30 samples | ≤ 1 % | 0.029 % | slow | met |
| output_compliance 0.8 V → VDD | ≤ 0.5 % | 0.015 % | fast | met (a figure at every corner: R4) |
| emi_shift: 300 mV at the pin, 1/10/100 MHz (extracted core) | ≤ 1 % | 0.209 % | slow, 1 MHz | met |
| emi_shift_stretch | ≤ 0.3 % | 0.209 % | slow, 1 MHz | met (stretch) |
| startup: 20 µs after a 10 µs ramp, 10 samples | ≤ 1 % | 0.071 % | slow | met |
| startup_static | ≤ 15 % | 9.72 % | fast | met |
| supply_current (outputs excluded) | ≤ 100 µA | 43.8 µA | tt | met |
| bg_phase_margin | ≥ 45° | 69.8° | fast | met |
| vi_phase_margin: worst of codes 0, 16, 31 (R6) | ≥ 45° | 48.2° | slow | met |
| model_agreement: model against transistors, worst total error | ≤ 0.5 pp | 0.0009 pp | slow | met |
| model_total_error: 99.73rd percentile of 10⁵ model parts (stretch) | ≤ 3 % | 2.94 % | fast | met (stretch) |
| model_yield / model_noise (reported) | — | 100 % / 423–531 ppm p-p (0.1–10 Hz) | every corner | reported |
| logic_failures / logic_unknown_after_reset (Icarus) | 0 / 0 | 0 / 0 | — | met |
| logic_setup_slack / logic_hold_slack (stock OpenROAD flow, slow and fast, 5 % derate) | ≥ 0 ns | 12.12 / 0.115 ns | — | met |
| logic_route_violations / logic_derate | 0 / ≥ 5 % | 0 / 5 % | — | met |
| own row startup_static_ff_cold (second review, case 1) | ≤ 15 % | no figure in 9 of 10 samples (its quasi-static sweep: 10.07..14.52 % in all 10, design note 38) | fast at −40 C | **open** (signoff/pending, design notes 30 and 38) |
| own row kick_off_effect (D8) | ≤ 0.1 % | 0.0000 % | fast, 10 MHz | met |
| own row bg_bias_loop_ringing (R8) | ≤ 25 % | 3.76 % | tt | met |
| own row idd_excludes_outputs (R7) | ≥ 30 µA | 39.9 µA | tt | met |

The same run's trim codes at the typical part are 16 (tt), 23 (slow) and 9 (fast), and over the
30 samples 13–19, 20–25 and 6–11; the trimmed IOUT0's slope over −40..125 C at 3.3 V is −18, −5 and
−24 ppm/K (D7's record, bench total); the worst IOUTk/IOUT0 ratio error over the 90 trimmed
samples is 0.54 % (D4).

**The repairs of issue 12, with their runs** (drawn leaves extracted unless said; design notes
49–68, doc/review.md rows F1–F5 and M2–M4):

- F1, F2 — EMI at 1, 3 and 10 MHz, `make emi-model` on b03c8b5 (doc/records/emi-model.txt): output
  shift 0.0004–0.013 % at tt, slow and fast (0.209 % at slow, 1 MHz before); VDD − IBNF 1.4–2.2 mV
  against VDD − IBN 13–26 mV, VDD − NPF 1.0–1.5 mV against VDD − NP 8–16 mV, VDD − P7 2.7–3.1 mV,
  VBG 8.7–15.5 mV of RF (tt); at the seven crossings, 1 MHz, `make crossings-emi` on c04e866
  (doc/records/crossings-emi.txt): 0.001–0.030 % (design note 71); the EA pair's offset has the signed model's sign and lies under its
  magnitude at all 9 points, within its factor-2 band at 3 (design note 67). The bandgap loop's
  crossover is about 100–150 kHz, so 1 MHz lies outside it (design note 36 corrected). The emi
  bench averages the RF-off state over 40–50 µs and the RF-on state over 60–70 µs (design note 64).
- F3 — start-up, drawn (H4's runs on c324d18): the locked row ≤ 0.25 % at tt, slow and fast
  (10 samples), own rows startup_slow_hot 0.19–0.93 % (30 samples, aim 0.5 % open) and
  startup_fast_cold 0.001–0.026 % (10).
- F4 — the model's block σ's from 100 seeds; own row model_spread against `make mc300` on b03c8b5
  (doc/records/mc300.txt: 300 samples, untrimmed σ 2.27 %, trimmed IOUT0 ≤ 0.693 %, worst output
  1.172 %, codes 12–20).
- F5 — startup_static counts the bandgap's equilibria by a loop-broken sweep: one at every corner,
  three with kick_left_open; startup_static_ff_cold 7.45–13.02 % (10 samples), its pending row gone.
- Loose ends: stab_vi ≥ 54.7° at every code and corner (hr_pass's CG ~19.8 pF; the 55° aim missed
  by 0.3° at slow, code 0: design note 70), the trim's verify at ±0.8 %, `make run` on a fresh clone (tested in
  `make test`), the emi sweep's 1 GHz point: 0.0057 % (doc/records/emi-sweep-tt.txt, 805254b).

Before the repairs: EMI bench (benches/emi_run.py and emi_post.py, with horiref/emi.py), same run, worst output shift,
the RF at the pin and at the core's node VA (R2), the VTAP shift against emi.py's core-diode term,
and the EA pair's RF with its rectified offset, transient against the model (schematic areas /
extracted tail capacitances):

| corner | f | pin RF | shift | VA RF | VTAP shift / diode model | EA pair RF | EA offset: transient / model / model drawn | generator runs |
|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 309 mV | 0.156 % | 2.17 mV | -0.1010 / -0.0168 % | 15.75 mV | -0.414 / 0.062 / 0.064 mV | 1 |
| tt | 10 MHz | 306 mV | 0.017 % | 1.31 mV | -0.0113 / -0.0115 % | 3.97 mV | -0.029 / 0.032 / 0.049 mV | 1 |
| tt | 100 MHz | 306 mV | 0.006 % | 1.04 mV | -0.0067 / -0.0074 % | 0.29 mV | 0.032 / 0.013 / 0.020 mV | 1 |
| slow | 1 MHz | 309 mV | 0.209 % | 2.19 mV | -0.1231 / -0.0237 % | 14.94 mV | -0.563 / 0.059 / 0.060 mV | 1 |
| slow | 10 MHz | 306 mV | 0.013 % | 1.16 mV | -0.0112 / -0.0118 % | 3.20 mV | -0.017 / 0.026 / 0.040 mV | 1 |
| slow | 100 MHz | 306 mV | 0.0045 % | 0.97 mV | -0.0077 / -0.0084 % | 0.26 mV | 0.035 / 0.011 / 0.017 mV | 1 |
| fast | 1 MHz | 309 mV | 0.102 % | 2.16 mV | -0.0777 / -0.0116 % | 15.82 mV | -0.265 / 0.062 / 0.064 mV | 1 |
| fast | 10 MHz | 306 mV | 0.022 % | 1.46 mV | -0.0105 / -0.0107 % | 4.79 mV | -0.038 / 0.039 / 0.060 mV | 1 |
| fast | 100 MHz | 306 mV | 0.006 % | 1.12 mV | -0.0056 / -0.0065 % | 0.33 mV | 0.026 / 0.014 / 0.022 mV | 1 |

At 1 MHz the RF is inside the bandgap loop's bandwidth and the VTAP shift (−0.08 to −0.12 %) is
several times the core-diode term: there the loop's own large-signal response sets the mean
(design note 36); the output shift stays within the 0.3 % stretch. At 10 and 100 MHz VTAP's shift
agrees with the diode term within 15 %.

The drawn core (signoff/horiref_core.toml, same run, `SIGNOFF PASS`): zero DRC errors, LVS match
and C-only extraction of each leaf, one row on each leaf alone, and the planted layout fault
`trim_serpentine_parity` (tests/faults/trim_serpentine.patch) failing LVS. Areas (reported, gating
nothing): hr_bgcore 9,255 µm², hr_bgamp 10,386 µm², hr_ea 10,697 µm², hr_trim 13,198 µm².
Views, drawn from the GDS by layout/views.py (`make views`):

| hr_bgcore | hr_bgamp | hr_ea | hr_trim |
|---|---|---|---|
| ![hr_bgcore](doc/layout_hr_bgcore.png) | ![hr_bgamp](doc/layout_hr_bgamp.png) | ![hr_ea](doc/layout_hr_ea.png) | ![hr_trim](doc/layout_hr_trim.png) |

Records outside CI (doc/records/, each stamped with its commit; the cells of commit 958ef23, which are today's):
`make headroom` — the smallest Vds − Vdsat of the devices that must be saturated is 87 mV (hr_dist's
input cascode, ff with wcs passives) over the three corners and seven crossings (R1). `make
crossings` — at the seven crossings (ss −40 C 3.6 V; ff 125 C 2.7 V; ss with bcs passives; ff with
wcs; sf −40 C and fs 125 C at 2.7 V; ss 125 C 2.7 V; schematic): whole 0.46–10.2 % untrimmed,
startup ≤ 0.98 % (ss, 125 C, 2.7 V: the closest to its 1 % limit), stab_vi ≥ 50.1°, stab_bg
70.7–76.4° at six of them and no figure at ss, −40 C, 3.6 V, where its bench found no operating
point; with 1 pS rshunt in the bench, `make crossings-stab-bg` gives 70.7–76.4° at all seven
(design note 39). EMI ≤ 0.058 % at 1 MHz and ≤ 0.016 % at 100 MHz. `make blocks` — D4:
σ(IOUT1/IOUT0) 0.199 % (hr_dist alone, 30 samples); D7: mean TC of R(tap 16) 171.5 ppm/K
(158.6 ppm/K at 27 C); D10: toggle ≤ 29 ns at ss, −40 C, 3.6 V, power-up to code 16 with VDDD
absent; case 1: the bandgap alone starts from its zero state in 10 of 10 samples at ff, −40 C.
`make mc300` (commit 20ae531, the drawn leaves extracted): trim_mc at tt, 300 samples, all meet
both rows — trimmed IOUT0 at most 0.70 %, worst output 1.18 %, codes 9–21, untrimmed mean ± 3σ from −8.1 % to +7.5 %.
`make emi-sweep` (commit 805254b, tt, extracted; doc/records/emi-sweep-tt.txt): worst output shift
0.343 % at 150 kHz (where the 10 µs window holds 1.5 RF periods), 0.0002–0.16 % from 300 kHz to
300 MHz; the 1 GHz point was stopped unfinished after two hours (no figure).

Project rows (signoff/horiref.toml): `startup_static_ff_cold` (the second review's case 1),
`kick_off_effect` (D8), `bg_bias_loop_ringing` (R8) and `idd_excludes_outputs` (R7). The planted
faults fail their rows in the same run: `kick_left_open` (tests/faults/kick_open.patch) fails
startup_static, `dist_mirror_width` (hr_dist's mirror 2 drawn 44 µm for 40 µm) fails
function_typical and moves the model (at tt its total error 2.86 → 12.21 %, yield 100 → 0 %: `make
model-fault`, doc/records/model-fault.txt), and `trim_reg_sync_reset` (the register's reset made
synchronous) fails logic_failures. The
design reviews' findings and their runs are in doc/review.md, the design failures met on the way
in doc/design-notes.md, the second review's cases in doc/design_review.rst. What is not met or not
built stands in `signoff/pending`, which CI prints.

## Use

The project needs the machine's tools: **signoff** (the sign-off command: it supplies the kit's
model headers at each corner and judges every row; only a run whose last line is
`SIGNOFF PASS` is signed off — the last line of each configuration in the CI run of 1c30e5e is
`SIGNOFF PASS`; the parts not built yet stand in signoff/pending), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (its Python module too), Magic and
netgen (for the sign-off's DRC, LVS and extraction), Python 3 and GNU make.

    make run     # the whole circuit at tt: the production trim (horiref/trim.py) on one
                 # simulated part; prints the trim code, the four trimmed outputs and the
                 # supply current
    make test    # the tests: product-code tests (pytest), `signoff run` on each
                 # configuration in signoff/, and the pending list
    make plots   # the datasheet's curves (doc/plot_*.png) from a sign-off run folder
                 # (RUN=...), a start-up waveform run, a ptat bench run (IPTAT(T) at
                 # the three corners) and the emi-sweep record; needs
                 # matplotlib (requirements-doc.txt)

One bench at one corner while designing: `make whole CORNER=slow` (any bench name of
signoff/horiref.toml). `make layout` draws the reference core (build/layout/*.gds, generated, never
committed); `make views` redraws the PNG views in doc/. Longer runs outside CI, each recording its
output in doc/records/, failures too: `make headroom` (Vds − Vdsat of every device that must be
saturated, at the three corners and the crossings), `make crossings` (whole, startup, stab_bg,
stab_vi, emi and headroom at the seven crossings of the specification's ranges,
sweeps/crossings.toml; `make crossings-stab-bg` runs stab_bg alone there, `make crossings-emi` the emi bench at 1 MHz), `make blocks` (the block benches the docs cite), `make emi-sweep`
(150 kHz–1 GHz), `make emi-model` (the EA pair's rectified offset, transient against
horiref/emi.py's signed model with the tail gate, at 1, 3 and 10 MHz at the three corners), `make mc300` (300-sample trim Monte Carlo), `make startup-slow` (slow supply
ramp), `make model-fault` (the model at tt without and with the planted fault
dist_mirror_width); the last four run with the drawn leaves extracted (sweeps/long.toml).
The trim register's bench and flow run in CI with the rest; alone: `signoff sim
signoff/horiref.toml logic_tb logic_flow` (Icarus; the kit's stock OpenROAD flow).

## Layout of the repository

- `cells/` — one subcircuit a file: leaves hr_startup, hr_bgamp, hr_bgcore, hr_ea, hr_pass,
  hr_trim, hr_lshift, hr_dist; parents hr_bandgap, hr_vtoi and the top horiref (instances and
  nets only). hr_trim and hr_lshift are generated by `tools/gen_hr_trim.py` and
  `tools/gen_hr_lshift.py` (tests/test_generated.py checks the committed output).
- `benches/` — plain ngspice decks, and command benches where a procedure is needed
  (trim_run.py: the production trim per sample and the total error; op_run.py: line regulation and
  output compliance at seeded operating points; emi_run.py: the EMI bench; kick_run.py: D8;
  model_run.py: the model's block runs and its own whole-circuit trim; logic_tb.py and
  logic_flow.py: the trim register's Icarus bench and its OpenROAD flow; ngspice_dut.py: the trim's
  ngspice adapter). `benches/dut.inc` is
  the whole-circuit fixture (KLU and a 1 pS rshunt, design note 41): the code pins driven at VDDD
  level through 2 kΩ, each output into the standard next-stage load; in `trim_mc` the trim
  register (benches/trim_reg.inc, Icarus under d_cosim) drives the code pins instead.
- `rtl/` — `horiref_trim_reg.sv`, the trim register (SystemVerilog); `flow/horiref_trim_reg/` —
  its configuration, constraints and hooks for the kit's stock OpenROAD flow.
- `horiref/` — product code: `trim.py` (the production trim against measure(code)/set(code); its
  ngspice adapter NgspiceDut is a bench's, benches/ngspice_dut.py), `emi.py` (the EMI offset model,
  eqs. 2.1–2.18 with the tail gate's term, and the average-shift measurement), `model.py` (the model of errors and 0.1–10 Hz noise: its equations, the trim of a
  model part by trim.py, a 10⁵-part population).
- `doc/` — datasheet.md, review.md, design-notes.md, records/ (the make targets' outputs),
  plots.py (the datasheet's curves, plot_*.png) and the layout views.
- `layout/` — `core.py` (klayout.db with the kit's PCells) calls one drawing file a leaf:
  `hr_bgcore.py`, `hr_bgamp.py`, `hr_ea.py`, `hr_trim.py`; `common.py` (layers and small helpers);
  `views.py` (the PNG views in doc/).
- `signoff/` — `horiref.toml` (kind models: every locked row, with the drawn leaves extracted),
  `horiref_core.toml` (kind analog: DRC, LVS and C-only extraction of the four drawn leaves, one
  row on each leaf alone, the planted layout fault), `horiref.limits.toml` (the locked rows, an
  equal copy of the lock), `pending`.
- `sweeps/` — `long.toml` and `crossings.toml`: configurations of the make targets outside CI.
- `tools/` — the generators of hr_trim and hr_lshift, and the readers of two records
  (emi_sweep_collect.py, emi_model_table.py).
- `tests/` — product-code tests; `tests/faults/` planted faults (patches applied to a copy):
  kick_open.patch and dist_mirror_width.patch (circuits; the second moves the model's figures),
  model_vtap_sigma_half/double.patch, model_iptat_ln6.patch, model_iptat_copy_area_dropped.patch
  and emi_tail_gate_double/sign.patch (the model, IPTAT's eq. 5 and the EMI model, each failing
  its test),
  trim_serpentine.patch (the layout), trim_reg_sync_reset.patch (the logic), crippled_op.patch (a
  bench, D11).

CI (`.ci/run`) checks the machine's tools, installs the Python packages the tests import and runs
`make test`.
