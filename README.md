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

Every figure is from the **schematic** (no layout is drawn yet; the rows the specification marks
"extracted" are judged on the schematic until it is) and from the CI run
`signoff run signoff/horiref.toml` of the commit that carries this table (2026-12-23), at the
corners tt (3.3 V, 27 C), slow (ss, 2.7 V, −40 C, wcs) and fast (ff, 3.6 V, 125 C, bcs).

| row | limit | figure (worst) | where | state |
|---|---|---|---|---|
| function_typical: untrimmed worst output error at code 16 | ≤ 3 % | 0.48 % | tt | met |
| function_corners | ≤ 15 % | 9.41 % | fast | met |
| trim_span | ≥ 40 % | 43.12 % | slow | met |
| trim_step_max / trim_step_min | ≤ 1.8 / ≥ 0.8 % | 1.401 / 1.399 % | all | met |
| trimmed_1pct: IOUT0 after a 27 C trim, 30 samples | ≤ 1 % | 0.68 % | tt | met |
| outputs_1p5pct: worst output after trim, 30 samples | ≤ 1.5 % | 0.77 % | tt | met |
| untrimmed_spread (reported) | — | 3σ −7.96 % / +6.59 % | tt, 30 samples | reported |
| total_error: after trim, −40..125 C, 2.7..3.6 V | ≤ 5 % | 1.06 % | tt | met (schematic) |
| line_regulation, 30 samples | ≤ 1 % | 0.032 % | slow | met |
| output_compliance 0.8 V → VDD | ≤ 0.5 % | 0.015 % | fast | met |
| emi_shift: 300 mV at the pin, 1/10/100 MHz | ≤ 1 % | see below | all | see below |
| startup: 20 µs after a 10 µs ramp, 10 samples | ≤ 1 % | 100 % (not started by 30 µs) | slow | **missed**, in signoff/pending |
| startup_static | ≤ 15 % | 9.46 % | fast | met |
| supply_current (outputs excluded) | ≤ 100 µA | 42.5 µA | tt | met |
| bg_phase_margin | ≥ 45° | 75.3° | fast | met |
| vi_phase_margin | ≥ 45° | 55.1° | slow | met |
| model_*, logic_* | | not built yet | | in signoff/pending |

EMI (benches/emi_run.py, with horiref/emi.py's measurement and model): the figure is filled in
by the final CI run below.

Project rows (signoff/horiref.toml): `startup_static_ff_cold` (second review, case 1) and
`kick_off_effect` (D8: KICK connected against opened at ff/125 C, DC and 10 MHz RF).

The design review's findings and their runs are in doc/review.md, the design failures met on the
way in doc/design-notes.md, the second review's cases in doc/design_review.rst. What is not met
or not built stands in `signoff/pending`, which CI prints.

## Use

The project needs the machine's tools: **signoff** (the sign-off command: it supplies the kit's
model headers at each corner and judges every row; only a run whose last line is
`SIGNOFF PASS` is signed off — today's last line is `SIGNOFF OPEN` or `SIGNOFF FAIL` while rows
stand pending), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and GNU make.

    make run     # the whole circuit at tt: the production trim (horiref/trim.py) on one
                 # simulated part; prints the trim code, the four trimmed outputs and the
                 # supply current
    make test    # the tests: product-code tests (pytest), `signoff run` on each
                 # configuration in signoff/, and the pending list

One bench at one corner while designing: `make whole CORNER=slow` (any bench name of
signoff/horiref.toml). Longer sweeps outside CI, each recording its output in doc/records/,
failures too: `make emi-sweep` (150 kHz–1 GHz), `make mc300` (300-sample trim Monte Carlo),
`make startup-slow` (slow supply ramp).

## Layout of the repository

- `cells/` — one subcircuit a file: leaves hr_startup, hr_bgamp, hr_bgcore, hr_ea, hr_pass,
  hr_trim, hr_lshift, hr_dist; parents hr_bandgap, hr_vtoi and the top horiref (instances and
  nets only). hr_trim and hr_lshift are generated by `tools/gen_hr_trim.py` and
  `tools/gen_hr_lshift.py` (tests/test_generated.py checks the committed output).
- `benches/` — plain ngspice decks, and command benches where a procedure is needed
  (trim_run.py: the production trim per sample and the total error; emi_run.py: the EMI bench;
  kick_run.py: D8). `benches/dut.inc` is the whole-circuit fixture: the code pins driven at VDDD
  level through 2 kΩ with 10 ns edges, each output into the standard next-stage load.
- `horiref/` — product code: `trim.py` (the production trim against measure(code)/set(code), with
  an ngspice implementation), `emi.py` (the EMI offset model, eqs. 2.1–2.18, and the average-shift
  measurement).
- `signoff/` — `horiref.toml` (kind models), `horiref.limits.toml` (the locked rows, an equal copy
  of the lock), `pending`.
- `tests/` — product-code tests; `tests/faults/` planted faults (patches applied to a copy).

CI (`.ci/run`) installs the Python packages the tests import and runs `make test`.
