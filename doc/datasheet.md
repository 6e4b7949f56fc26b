# horiref — datasheet

Trimmed, EMI-hardened 10 µA current reference and bias distribution macro on IHP SG13G2, with its
trim register. Four cascoded NMOS sinks of 10 µA; 2.7–3.6 V; −40 to 125 C; ±5 % after one
trim at 27 C with 300 mV of RF on the supply.

**Where each figure comes from.** *Extracted*: the whole circuit simulated with the four drawn
leaves of the reference core (hr_bgcore, hr_bgamp, hr_ea, hr_trim) as their C-only extracted
netlists and the other four leaves (hr_startup, hr_pass, hr_lshift, hr_dist) as schematics with
their estimated wire loads. *Schematic*: a block on its schematic netlists. *Model*: horiref/model.py
with parameters from block simulations at the same corner. *Logic*: Icarus and the kit's stock
OpenROAD flow. Unless a row names another run, a figure is from **the CI run of commit 9f49068**
(`bash .ci/run` on a clean clone, 2026-12-24: `signoff run signoff/horiref.toml`, SIGNOFF OPEN,
every row met but the project's row startup_static_ff_cold). Corners: tt (3.3 V, 27 C), slow (ss
with wcs passives, 2.7 V, −40 C), fast (ff with bcs passives, 3.6 V, 125 C); mismatch rows with
30 fixed-seed samples at a corner.

## Pins

| pin | type | range | function |
|---|---|---|---|
| VDD | supply | 2.7–3.6 V | analog supply; RF on it is the EMI case below |
| VSS | ground | 0 V | one substrate ground |
| VDDD | supply | 1.08–1.32 V | supply of the trim code: feeds the level shifters' low side (and the trim register) |
| TRIM4..TRIM0 | input | VDDD logic | trim code 0..31, 16 mid-code; the current rises about 1.4 % a code. With VDDD absent the macro runs at code 16 |
| IOUT3..IOUT0 | output | 0.8 V to VDD | four 10 µA sinks |
| IPTAT | output | 0.8 V to VDD | one sink proportional to absolute temperature, about 10 µA at 27 C; not trimmed |

Trim register `horiref_trim_reg` (rtl/horiref_trim_reg.sv; the kit's standard cells on VDDD):

| port | dir | function |
|---|---|---|
| clk | in | register clock (timed at 50 MHz, an assumption of the sensor IC's digital core) |
| rst_n | in | asynchronous active-low reset: trim = 16 |
| ld | in | with ld = 1, d[4:0] is loaded on the rising edge of clk; with ld = 0 the code holds |
| d[4:0] | in | code to load |
| trim[4:0] | out | drives TRIM4..TRIM0 |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 125 | C |
| output voltage (each IOUT) | 0.8 | | VDD | V |
| RF at the VDD pin (50 Ω through 6.8 nF; DC through 1 µH, Q = 10) | | | 300 | mV peak |

Each output's load in every bench: a diode-connected sg13_hv_pmos, W/L = 4 µm/2 µm, to a load
supply at VDD (the plan's standard next-stage load).

## Electrical characteristics

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output current, untrimmed (code 16) | tt | | 10 (−0.20 %) | | µA | extracted, `whole` |
| untrimmed error, worst output, no mismatch | code 16, three corners | −9.1 (slow) | −0.2 (tt) | +9.8 (fast) | % | extracted, `whole` (|error| 9.08 % slow, 9.76 % fast) |
| untrimmed spread | tt, 30 samples | | mean 0.04, σ 1.65 | | % | extracted, `trim_mc` |
| untrimmed spread | tt, 300 samples | −8.1 (mean − 3σ) | | +7.5 (mean + 3σ) | % | extracted, `make mc300` (commit 20ae531; doc/records/mc300.txt) |
| trim span, I(31)/I(0) | three corners | 43.12 | | 43.14 | % of I(16) | `trimdac` (hr_vtoi; hr_ea, hr_trim extracted) |
| trim step, I(k+1)/I(k) − 1 | three corners | 1.398 | 1.40 | 1.401 | % | same |
| IOUT0 after the 27 C, 3.3 V trim | 90 samples (30 a corner) | | | 0.72 | % | extracted, `trim_mc` (0.65 / 0.70 / 0.72 % at tt / slow / fast) |
| worst output after the trim | 90 samples | | | 1.09 | % | extracted, `trim_mc` (1.09 / 0.83 / 1.08 %) |
| output matching, IOUTk/IOUT0 − 1 | 90 samples | | | 0.54 | % | extracted, `trim_mc` (D4) |
| total error after the trim, −40..125 C × 2.7..3.6 V | no mismatch, three corners | | | 1.261 | % | extracted, `total` (at slow; CI run of 1c30e5e) |
| total error after the trim, with mismatch | 10⁵ model parts a corner, 99.73rd percentile | | | 2.94 | % | model (2.86 / 2.74 / 2.94 %) |
| yield to ±5 % total error | 10⁵ model parts a corner | | 100 | | % | model |
| model against transistors, worst total error | three corners | | | 0.001 | pp | model against its own `total` run |
| IOUT0 temperature slope, −40..125 C, 3.3 V | after trim, no mismatch | −24 | −18 (tt) | −5 | ppm/K | extracted, `total` (D7) |
| line regulation, 2.7 ↔ 3.6 V | slow, −40 C, 30 samples | | | 0.029 | % | extracted, `linereg` |
| output compliance, 0.8 V → VDD | three corners | | | 0.015 | % | extracted, `rout` |
| supply current, outputs excluded | tt | | 43.8 | | µA | extracted, `idd` |
| supply current at the trimmed code | 90 samples | 39.2 | | 51.0 | µA | extracted, `trim_mc` |
| output shift under 300 mV RF, 1 / 10 / 100 MHz | three corners, 3.3 V | | | 0.21 | % | extracted, `emi` (table below) |
| settling, 20 µs after a 10 µs supply ramp | 10 samples a corner, three corners | | | 0.565 | % of final | extracted, `startup` (at slow; CI run of 1c30e5e) |
| start-up with no ramp (1 ms supply sweep; zero-state op) | three corners, no mismatch | | | 9.72 | % of 10 µA, untrimmed | extracted, `startup_static` |
| 0.1–10 Hz output noise | three corners | 423 | 470 (tt) | 531 | ppm peak to peak | model, from `.noise` |
| bandgap loop phase margin | three corners | 69.8 | | 74.1 | deg | `stab_bg` (hr_bandgap; hr_bgcore, hr_bgamp extracted) |
| V-to-I loop phase margin, worst of codes 0/16/31 | three corners | 48.2 | | 64.8 | deg | `stab_vi` (hr_vtoi) |

Start-up on fast silicon at −40 C (the project's row startup_static_ff_cold, 15 %): 11.62 %
worst of 10 samples (untrimmed; `startup_static` at ff, −40 C, CI run of 1c30e5e), met; the
bench counts the bandgap's equilibria by a loop-broken sweep, which gives a figure in every
sample (design note 56).

## Trim procedure

horiref/trim.py, product code; the test equipment supplies `measure(code)` (IOUT0 in A) and
`set(code)` (programs the register). At 27 C and 3.3 V:

1. measure I(16) and I(17); LSB = I(17)/I(16) − 1 (a step of the wrong sign or under a quarter
   of the nominal 1.4 % stops the trim);
2. code = 16 + round(ln(10 µA / I(16)) / ln(1 + LSB)), within 0..31;
3. set the code and measure; up to two corrective steps if the result is outside ±1 %; a part
   that still misses is reported as failed.

The register is loaded as in `trim_mc` (benches/trim_reg.inc): rst_n low, then `ld` high across
one rising edge of clk with the code on d[4:0]; the code reaches the TRIM pins through the
register's outputs. Trim codes found in the CI run: 13–19 (tt), 20–25 (slow), 6–11 (fast);
IOUT0 within 0.72 % of 10 µA after the trim in all 90 samples.

![trim law](plot_trim.png)

The trimmed output over temperature at each corner and supply (bench `total`):

![total error](plot_total.png)

## EMI behaviour

300 mV peak at the VDD pin from 50 Ω through 6.8 nF, DC through a 1 µH choke of Q = 10, at
3.3 V; the outputs' average over 10 µs after 10 µs of settling against their average with the RF
off. The error amplifier's input pair is sized with the EMI offset model (Lavarda, *EMI
susceptibility of offset compensated CMOS operational amplifiers*, section 2.1.1; horiref/emi.py)
and the bandgap core's nodes VA and VB carry 2 pF each against common-mode RF (R2).

| corner | 1 MHz | 10 MHz | 100 MHz | pin amplitude |
|---|---|---|---|---|
| tt | 0.156 % | 0.017 % | 0.006 % | 306–309 mV |
| slow | 0.209 % | 0.013 % | 0.005 % | 306–309 mV |
| fast | 0.102 % | 0.022 % | 0.006 % | 306–309 mV |

(extracted, `emi`; limit 1 %, stretch 0.3 %.) At 1 MHz the RF is inside the bandgap loop's
bandwidth and the shift comes from the loop's large-signal response (design note 36); at 10 and
100 MHz VTAP's shift agrees with emi.py's core-diode term within 15 %.

Over frequency (tt, extracted), from `make emi-sweep` on commit 805254b (doc/records/
emi-sweep-tt.txt): 0.343 % at 150 kHz, 0.052 % at 300 kHz, 0.156 % at 1 MHz, 0.134 % at 3 MHz,
0.017 % at 10 MHz, 0.0002 % at 30 MHz, 0.006 % at 100 MHz and 0.039 % at 300 MHz. The 1 GHz
point (1.5 million steps of 40 ps) had not finished its first run after two hours and was
stopped: it has no figure.

![EMI shift against frequency](plot_emi.png)

Below 1 MHz the 10 µs window holds fewer than ten RF periods (1.5 at 150 kHz), so the average
there carries part of the output's ripple as well as its rectified shift.

## Noise

0.1–10 Hz output noise 470 ppm peak to peak at tt (423 slow, 531 fast; 6.6 × rms; model from
`.noise` of hr_bandgap, the V-to-I loop and hr_dist). At 0.1 Hz 99.8 % of it is MOS flicker
noise, most of it in hr_bgamp's first stage (its 2 µm/16 µm NMOS mirror and 32 µm/8 µm pMOS
pair): VTAP 53.6 µV/√Hz at 0.1 Hz against 0.44 µV/√Hz at 10 kHz (tt). The rppd string's 1/f
term is present and small (0.2 % of the 0.1 Hz noise; it falls by 309 from 0.1 Hz to 10 kHz,
316 for pure 1/f). ngspice's devices are silent in transient: no transient figure above holds
noise.

![noise](plot_noise.png)

## Start-up

A start-up circuit kicks the bandgap at power-up and stops once VBG is up (at ff, −40 C it ends
the kick at VDD ≈ 1.42 V, design note 38). After a 10 µs ramp every output is within 0.565 % of
its final value 20 µs after the ramp's end (worst of 10 samples a corner, at slow; `startup`, CI
run of 1c30e5e); the same bench at the seven
crossings of the specification's ranges gives at most 0.98 % (ss, 125 C, 2.7 V; schematic,
`make crossings`, doc/records/). With a 1 ms ramp, which gives the core no capacitive push, the
outputs reach their final value at every corner (`make startup-slow`, commit feb7126, schematic:
settled within 4·10⁻⁷ % 20 µs after the ramp).

![start-up](plot_startup.png)

## PTAT output (IPTAT)

IPTAT is a sink proportional to absolute temperature, about 10 µA at 27 C, for a pin at 0.8 V to
VDD. It is the collector current of 30 unit copies of Q1 in hr_bgcore's npn13G2 array (Q1 is 6
units, Q2 48: base on VA, emitter on VSS), so 5 × I(Q1) = 5 VT ln 8 / R1 to first order, with
R1's TC and the kit's tnf, base-current and Early terms in the slope (horiref/model.py eq. 5).
hr_ptat only holds the copies' VCE and takes the swing: its HV NMOS cascode MC (8 µm/2 µm) holds
their collectors' node PC near V_BE, as Q1's own collector, from a diode replica biased with
about 1 µA from VDD through 1.5 MΩ; the drain shield MS (gate on VDD, as hr_dist's) keeps MC's
drain under ~1.9 V; a two-diode clamp holds PC below the HBT model's vce_max of 1.6 V while the
bias is up before VA. IPTAT is **not trimmed**: the 27 C trim sets the IOUT branch only.

Figures from `signoff sim sweeps/crossings.toml ptat --corner tt,slow,fast -j 2` (benches/ptat.sp,
IPTAT into the standard load; hr_bgcore and hr_bgamp extracted, hr_startup and hr_ptat
schematic; no mismatch) on the tree of commit 86baa9e, 2026-12-24. The value, slope, linearity
and line are at 27 C (the sweep −40..125 C) with the corner's process and passives; compliance
and PC's peak at the corner's own supply and temperature. Limits: architecture rev 4, Modes
(the rows iptat_* of signoff/horiref.toml judge the same quantities in the whole-circuit
benches: whole, trim_mc, total, rout, emi).

| parameter | conditions | limit (Modes) | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| IPTAT | 27 C, 3.3 V | 10 ± 20 % (8–12) | 10.041 (+0.41 %) | 9.041 (−9.59 %) | 11.22 (+12.2 %) | µA |
| IPTAT at −40 / 125 C | 3.3 V | — | 7.83 / 13.19 | 7.08 / 11.82 | 8.72 / 14.79 | µA |
| slope, d ln IPTAT / dT | 27 C, 3.3 V | 3333 ± 15 % (2833–3833) | 3254 | 3192 | 3292 | ppm/K |
| linearity: largest deviation from the best straight line | −40..125 C, 3.3 V | ≤ 1 | 0.244 | 0.311 | 0.201 | % of IPTAT(27 C) |
| line, IPTAT(3.6 V) against IPTAT(2.7 V) | 27 C | ≤ 1 | 0.078 | 0.079 | 0.080 | % |
| compliance, pin 0.8 V → VDD | the corner's VDD and temperature | ≤ 0.5 | 0.0074 | 0.0047 | 0.0136 | % |
| PC's peak over two 10 µs supply ramps | the corner's VDD and temperature | < 1.6 (vce_max; no row) | 0.974 | 0.960 | 0.919 | V |

The slope is 1–4 % under 1/300 K (3333 ppm/K) at every corner; design note 75 gives its terms
(R1's TC, the kit's tnf, the copies' base current as β falls with temperature). The curves:

![IPTAT over temperature](plot_iptat.png)

**Spread.** The nominal part moves −9.6 % (slow) to +12.2 % (fast) with the corners (R1's rppd
sheet at wcs and bcs is the cause that signoff/horiref.toml's rows give; these runs do not
separate it from the devices' corners). On top of that comes mismatch, untrimmed: σ 6.35 % of
IPTAT(27 C) at tt from 100 seeds (design note 77: schematic, tt, 3.3 V, the model's bandgap
seeds 1001–1100; seeds from −16.7 to +20.1 %, one of 100 0.09 % over the window), the unit
areas' share alone 6.37 % by hand (15.6 %/√6). That spread is the main part of the ±20 %
window: its 3σ is 19 %. The model's 10⁵ parts at tt put 99.59 % inside ±20 % (99.73rd
percentile 21.1 %; design note 80, `signoff sim signoff/horiref.toml model --corner tt
--schematic` on 87fe68f). So the window holds mismatch samples at tt only, and the Modes rows
judge the nominal part at every corner and the mismatch samples at tt (iptat_value_mc); at slow
and fast the corner's shift and the same σ together do not fit in ±20 %. The drawn core's own 300 samples at tt
(`make mc300` on 3219f94, doc/records/mc300.txt, drawn leaves extracted) put IPTAT between
8.42 and 12.02 µA, σ 0.64 µA (6.3 %): one sample of 300 lies outside the window (+20.20 %, the
next +19.10 %), as the model's 99.58 % inside foresees; the 30 samples of CI's iptat_value_mc
are all inside.

Not from these runs: IPTAT under 300 mV of RF at the VDD pin moved at most 0.012 % at slow,
1 / 10 / 100 MHz (row iptat_emi; design note 82, `signoff sim signoff/horiref.toml emi --corner
slow` on that note's tree, hr_bgamp's CC 0.5 pF of commit 8c7e3e6, drawn leaves extracted).
The other rows (iptat_isolation and the whole-circuit iptat_* rows) have no run on this tree
yet.

## Area

Reported, gating nothing (the drawn leaves, `signoff run signoff/horiref_core.toml` in the same
CI run, SIGNOFF PASS: zero DRC errors, LVS match): hr_bgcore 9,255 µm², hr_bgamp 10,386 µm²,
hr_ea 10,697 µm², hr_trim 13,198 µm². hr_startup, hr_pass, hr_lshift and hr_dist are not drawn
yet. The trim register, routed by the stock flow: die 68.6 µm × 68.6 µm at 30 % core
utilisation, 0 routing violations; setup slack 12.12 ns and hold slack 0.115 ns over its slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) corners with a 5 % derate (`logic_flow`).

Layout views: doc/layout_hr_bgcore.png, doc/layout_hr_bgamp.png, doc/layout_hr_ea.png,
doc/layout_hr_trim.png (`make views`).

## Plots

The curves are drawn by doc/plots.py (`make plots RUN=<run folder>`) from the run folder of the
CI run of commit 9f49068 (total, trimdac, model), a `signoff sim sweeps/long.toml startup_wave`
run at the three corners, a `signoff sim sweeps/crossings.toml ptat` run at the three corners
(plot_iptat.png: the run of commit 86baa9e above) and the emi-sweep record.
