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
 │                 (npn13G2 1:8)  │   │                  32-tap NMOS tree)   │
 └──────────── IBN (EA bias) ─────┘   └──────────────── ▲ T[4:0], TB[4:0] ───┘
                                                         │ (VDD level)
 VDDD, TRIM[4:0] ──────────────────────────────► hr_lshift
```

Pins (top cell `horiref`, cells/horiref.spice): `VDD VSS VDDD TRIM4..TRIM0 IOUT3..IOUT0`.
VDDD (1.08–1.32 V) feeds only the level shifters; TRIM is the code at VDDD level (16 is
mid-code, the current rises 1.4 % a code); with VDDD absent the macro powers up at code 16.

## Results

Every figure below is from the **schematic** (no layout is drawn yet; the rows that the
specification marks "extracted" are judged on the schematic until it is), from one CI run:
`bash .ci/run` in a clean clone of commit ddcecea on 2026-12-23 (its `signoff run
signoff/horiref.toml` ended `SIGNOFF OPEN`; the whole CI took 12.9 min wall on 8 cores). Corners:
tt (3.3 V, 27 C), slow (ss, 2.7 V, −40 C, wcs) and fast (ff, 3.6 V, 125 C, bcs).

| row | limit | figure (worst) | where | state |
|---|---|---|---|---|
| function_typical: untrimmed worst output error at code 16 | ≤ 3 % | 0.48 % | tt | met |
| function_corners | ≤ 15 % | 9.41 % | fast | met |
| trim_span | ≥ 40 % | 43.12 % | slow | met |
| trim_step_max / trim_step_min | ≤ 1.8 / ≥ 0.8 % | 1.401 / 1.399 % | tt / slow | met |
| trimmed_1pct: IOUT0 after a 27 C trim, 30 samples | ≤ 1 % | 0.68 % | tt | met |
| outputs_1p5pct: worst output after the trim, 30 samples | ≤ 1.5 % | 0.97 % | tt | met |
| untrimmed_spread (reported) | — | 3σ −7.99 % / +6.69 % | tt, 30 samples | reported |
| total_error: after the trim, −40..125 C × 2.7..3.6 V | ≤ 5 % | 1.06 % | tt | met |
| line_regulation, 30 samples | ≤ 1 % | 0.033 % | slow | met |
| output_compliance 0.8 V → VDD | ≤ 0.5 % | 0.010 % tt, 0.007 % slow; no figure at fast | fast | **open** (signoff/pending: the equilibrium check trips on the EA's 0.102 mV systematic offset at ff, 125 C) |
| emi_shift: 300 mV at the pin, 1/10/100 MHz | ≤ 1 % | 0.180 % | slow, 100 MHz | met |
| emi_shift_stretch | ≤ 0.3 % | 0.180 % | slow, 100 MHz | met (stretch) |
| startup: 20 µs after a 10 µs ramp, 10 samples | ≤ 1 % | 0.012 % | slow | met |
| startup_static | ≤ 15 % | 9.47 % | fast | met |
| supply_current (outputs excluded) | ≤ 100 µA | 43.7 µA | tt | met |
| bg_phase_margin | ≥ 45° | 75.3° | fast | met |
| vi_phase_margin | ≥ 45° | 55.1° | slow | met |
| model_*, logic_* | | not built yet | | signoff/pending |
| own row startup_static_ff_cold (second review, case 1) | ≤ 15 % | no figure in 5 of 10 samples | fast at −40 C | **open** (signoff/pending) |
| own row kick_off_effect (D8) | ≤ 0.1 % | 0.0005 % | fast, 10 MHz | met |

The same run's trim codes are 16 (tt), 23 (slow) and 9 (fast); the trimmed IOUT0's slope over
−40..125 C at 3.3 V is −21, −8 and −28 ppm/K (D7's record, bench total).

EMI bench (benches/emi_run.py, the averages and the model from horiref/emi.py), same run, worst
output shift in %, with the measured RF at the pin and at the two amplifiers' inputs (D2, D3):

| corner | f | pin RF | shift | VTAP shift | EA pair RF | EA offset: transient / model | bgamp RF | bgamp model |
|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 303 mV | 0.049 % | −0.006 % | 16.6 mV | −0.31 / 0.064 mV | 0.47 mV | 0.004 mV |
| tt | 10 MHz | 301 mV | 0.027 % | −0.011 % | 5.0 mV | −0.059 / 0.040 mV | 1.01 mV | 0.014 mV |
| tt | 100 MHz | 300 mV | 0.110 % | −0.113 % | 0.17 mV | −0.013 / 0.007 mV | 0.36 mV | 0.006 mV |
| slow | 1 / 10 / 100 MHz | 303 / 301 / 300 mV | 0.071 / 0.028 / 0.180 % | −0.008 / −0.015 / −0.180 % | 16.2 / 4.0 / 0.14 mV | −0.38 / −0.045 / −0.009 vs 0.062 / 0.032 / 0.006 mV | 0.42 / 0.94 / 0.37 mV | 0.003 / 0.013 / 0.006 mV |
| fast | 1 / 10 / 100 MHz | 303 / 301 / 300 mV | 0.025 / 0.028 / 0.065 % | −0.005 / −0.008 / −0.067 % | 16.2 / 6.1 / 0.20 mV | −0.24 / −0.087 / −0.029 vs 0.063 / 0.048 / 0.009 mV | 0.48 / 1.05 / 0.34 mV | 0.004 / 0.014 / 0.005 mV |

The model column is emi.py's bound (|cos| = 1) for the pair as drawn, from the measured RF at its
gates and at the pin. At 10 and 100 MHz the transient's own rectified offset at the EA pair lies
within 1.5–3× of the model; at 1 MHz it is ~5× the model and of the other sign: there the RF at
the pair (16 mV, over the plan's ~1 mV) is inside the loop's bandwidth, and the loop's own
response, not the pair's rectification, sets the mean. At 100 MHz the shift is the bandgap's
(VTAP), within its 0.2 % allocation.

The 300-sample trim Monte Carlo (`make mc300`, doc/records/mc300.txt, cells of commit a3414e9,
before the start-up change): all 300 samples met, trimmed IOUT0 ≤ 0.70 %, worst output 1.33 %.
The slow-ramp start-up (`make startup-slow`, doc/records/startup-slow.txt, 1 ms ramp): every
corner within 4e-7 % of its final value 20 µs after the ramp. The full EMI sweep
(`make emi-sweep`, 150 kHz–1 GHz) has not been run yet.

Project rows (signoff/horiref.toml): `startup_static_ff_cold` (the second review's case 1) and
`kick_off_effect` (D8: KICK connected against opened at ff/125 C, at DC and under 10 MHz RF).
The planted fault `kick_left_open` (tests/faults/kick_open.patch) fails startup_static in the same
run. The design review's findings and their runs are in doc/review.md, the design failures met on
the way in doc/design-notes.md, the second review's cases in doc/design_review.rst. What is not
met or not built stands in `signoff/pending`, which CI prints.

## Use

The project needs the machine's tools: **signoff** (the sign-off command: it supplies the kit's
model headers at each corner and judges every row; only a run whose last line is
`SIGNOFF PASS` is signed off — today's last line is `SIGNOFF OPEN`: rows and parts stand
pending), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and GNU make.

    make run     # the whole circuit at tt: the production trim (horiref/trim.py) on one
                 # simulated part; prints the trim code, the four trimmed outputs and the
                 # supply current
    make test    # the tests: product-code tests (pytest), `signoff run` on each
                 # configuration in signoff/, and the pending list

One bench at one corner while designing: `make whole CORNER=slow` (any bench name of
signoff/horiref.toml). `make layout` draws the reference core (build/layout/*.gds, generated, never
committed); `make views` redraws the PNG views in doc/. Longer runs outside CI, each recording its
output in doc/records/, failures too: `make headroom` (Vds − Vdsat of every device that must be
saturated, at the three corners and the crossings), `make crossings` (whole, startup, stab_bg,
stab_vi, emi and headroom at the seven crossings of the specification's ranges,
sweeps/crossings.toml), `make blocks` (the block benches the docs cite), `make emi-sweep`
(150 kHz–1 GHz), `make mc300` (300-sample trim Monte Carlo), `make startup-slow` (slow supply
ramp).

## Layout of the repository

- `cells/` — one subcircuit a file: leaves hr_startup, hr_bgamp, hr_bgcore, hr_ea, hr_pass,
  hr_trim, hr_lshift, hr_dist; parents hr_bandgap, hr_vtoi and the top horiref (instances and
  nets only). hr_trim and hr_lshift are generated by `tools/gen_hr_trim.py` and
  `tools/gen_hr_lshift.py` (tests/test_generated.py checks the committed output).
- `benches/` — plain ngspice decks, and command benches where a procedure is needed
  (trim_run.py: the production trim per sample and the total error; op_run.py: line regulation and
  output compliance at seeded operating points; emi_run.py: the EMI bench; kick_run.py: D8). `benches/dut.inc` is the whole-circuit fixture: the code pins driven at VDDD
  level through 2 kΩ with 10 ns edges, each output into the standard next-stage load.
- `horiref/` — product code: `trim.py` (the production trim against measure(code)/set(code), with
  an ngspice implementation), `emi.py` (the EMI offset model, eqs. 2.1–2.18, and the average-shift
  measurement).
- `layout/` — `core.py` (klayout.db with the kit's PCells) calls one drawing file a leaf:
  `hr_bgcore.py`, `hr_bgamp.py`, `hr_ea.py`, `hr_trim.py`; `common.py` (layers and small helpers);
  `views.py` (the PNG views in doc/).
- `signoff/` — `horiref.toml` (kind models: every locked row, with the drawn leaves extracted),
  `horiref_core.toml` (kind analog: DRC, LVS and C-only extraction of the four drawn leaves, one
  row on each leaf alone, the planted layout fault), `horiref.limits.toml` (the locked rows, an
  equal copy of the lock), `pending`.
- `sweeps/` — `long.toml` and `crossings.toml`: configurations of the make targets outside CI.
- `tests/` — product-code tests; `tests/faults/` planted faults (patches applied to a copy):
  kick_open.patch (a circuit), trim_serpentine.patch (the layout), crippled_op.patch (a bench, D11).

CI (`.ci/run`) installs the Python packages the tests import and runs `make test`.
