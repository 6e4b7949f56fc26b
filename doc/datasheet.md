# horiref — datasheet

Trimmed, EMI-hardened 10 µA current reference and bias distribution macro on IHP SG13G2, with its
trim register. Four cascoded NMOS sinks of 10 µA; 2.7–3.6 V; −40 to 125 C; ±5 % after one
trim at 27 C with 300 mV of RF on the supply.

**Where each figure comes from.** *Extracted*: the whole circuit simulated with the four drawn
leaves of the reference core (hr_bgcore, hr_bgamp, hr_ea, hr_trim) as their C-only extracted
netlists and the other five leaves (hr_startup, hr_pass, hr_lshift, hr_dist, hr_ptat) as schematics
with their estimated wire loads. *Schematic*: a block on its schematic netlists. *Model*:
horiref/model.py with parameters from block simulations at the same corner. *Logic*: Icarus and the
kit's stock OpenROAD flow. Unless a row names another run, a figure is from **the CI run of commit
2a1a3fc** (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-25 10:35–10:57 UTC: `SIGNOFF
PASS` for signoff/horiref.toml and signoff/horiref_core.toml). Its circuit is that of the CI runs
of 1c30e5e and 365da99 (the commits since change the benches' handling of ngspice's failure lines,
a test, the pending list's comments and documents only), and every figure that the README gives
from those runs is the same in it. Corners: tt (3.3 V, 27 C), slow (ss with wcs passives, 2.7 V,
−40 C), fast (ff with bcs passives, 3.6 V, 125 C); mismatch rows with fixed-seed samples, as many
as each row says.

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
| output current, untrimmed (code 16) | tt | | 10.008 (+0.079 %) | | µA | extracted, `whole` |
| untrimmed error, worst output, no mismatch | code 16, three corners | −8.89 (slow) | +0.08 (tt) | +10.26 (fast) | % | extracted, `whole` |
| untrimmed spread | tt, 30 samples | −3.74 (mean − 3σ) | mean −0.06, σ 1.23 | +3.61 (mean + 3σ) | % | extracted, `trim_mc` |
| untrimmed spread | tt, 300 samples | −3.87 (mean − 3σ) | σ 1.32 | +4.07 (mean + 3σ) | % | extracted, `make mc300` on c0bd693, the same circuit (doc/records/mc300.txt) |
| trim span, I(31)/I(0) | three corners | 43.12 | | 43.14 | % of I(16) | `trimdac` (hr_vtoi; hr_ea, hr_trim extracted) |
| trim step, I(k+1)/I(k) − 1 | three corners | 1.398 | 1.40 | 1.401 | % | same |
| IOUT0 after the 27 C, 3.3 V trim | 90 samples (30 a corner) | | | 0.72 | % | extracted, `trim_mc` (0.68 / 0.72 / 0.66 % at tt / slow / fast) |
| worst output after the trim | 90 samples | | | 1.10 | % | extracted, `trim_mc` (1.02 / 1.03 / 1.10 %) |
| output matching, IOUTk/IOUT0 − 1 | 90 samples | | | 0.45 | % | extracted, `trim_mc` (D4; 0.44 / 0.43 / 0.45 %) |
| total error after the trim, −40..125 C × 2.7..3.6 V | no mismatch, three corners | | | 1.261 | % | extracted, `total` (0.492 / 1.261 / 0.561 %; the slow part trims to code 22 at −0.69 %) |
| total error after the trim, with mismatch | 10⁵ model parts a corner, 99.73rd percentile | | | 2.09 | % | model (2.09 / 2.09 / 2.08 %) |
| yield to ±5 % total error | 10⁵ model parts a corner | | 100 | | % | model |
| model against transistors, worst total error | three corners | | | 0.001 | pp | model against its own `total` run (0.00015 / 0.00046 / 0.00105 pp) |
| IOUT0 temperature slope, −40..125 C, 3.3 V | after trim, no mismatch | −18.0 | −18.0 (tt) | −16.5 | ppm/K | extracted, `total` (D7; −17.6 at slow) |
| line regulation, 2.7 ↔ 3.6 V | slow, −40 C, 30 samples | | | 0.024 | % | extracted, `linereg` |
| output compliance, 0.8 V → VDD | three corners | | | 0.011 | % | extracted, `rout` (0.0061 / 0.0042 / 0.0108 %) |
| supply current, outputs excluded | tt | | 45.97 | | µA | extracted, `idd` |
| supply current at the trimmed code | 90 samples | 40.5 | | 52.0 | µA | extracted, `trim_mc` |
| output shift under 300 mV RF, 1 / 10 / 100 MHz | three corners, 3.3 V | | | 0.019 | % | extracted, `emi` (table below) |
| settling, 20 µs after a 10 µs supply ramp | 10 samples a corner, three corners | | | 0.565 | % of final | extracted, `startup` (0.156 / 0.565 / 0.056 %) |
| start-up with no ramp (1 ms supply sweep; zero-state op) | three corners, no mismatch | | | 10.30 | % of 10 µA, untrimmed | extracted, `startup_static` (0.14 / 8.81 / 10.30 %) |
| 0.1–10 Hz output noise | three corners | 442 | 499 (tt) | 566 | ppm peak to peak | model, from `.noise` |
| bandgap loop phase margin | three corners | 74.2 | | 76.4 | deg | `stab_bg` (hr_bandgap; hr_bgcore, hr_bgamp extracted; 76.0 / 76.4 / 74.2°) |
| V-to-I loop phase margin, worst of codes 0/16/31 | three corners | 54.7 | | 69.6 | deg | `stab_vi` (hr_vtoi; 61.9 / 54.7 / 69.6°, each at code 0) |

Start-up on fast silicon at −40 C (the project's row startup_static_ff_cold, 15 %): 9.80–11.62 %
in 10 samples (untrimmed; `startup_static` at ff, −40 C), met; the bench counts the bandgap's
equilibria by a loop-broken sweep, which gives a figure in every sample (design note 56).

## Trim procedure

horiref/trim.py, product code; the test equipment supplies `measure(code)` (IOUT0 in A) and
`set(code)` (programs the register). At 27 C and 3.3 V:

1. measure I(16) and I(17); LSB = I(17)/I(16) − 1 (a step of the wrong sign or under a quarter
   of the nominal 1.4 % stops the trim);
2. code = 16 + round(ln(10 µA / I(16)) / ln(1 + LSB)), within 0..31;
3. set the code and measure; up to two corrective steps if the result is outside ±0.8 % (0.2 %
   under the 1 % row, the tester's allowance for its own reading); a part that still misses is
   reported as failed.

The register is loaded as in `trim_mc` (benches/trim_reg.inc): rst_n low, then `ld` high across
one rising edge of clk with the code on d[4:0]; the code reaches the TRIM pins through the
register's outputs. Trim codes found in the CI run: 14–19 (tt), 21–25 (slow), 7–11 (fast);
IOUT0 within 0.72 % of 10 µA after the trim in all 90 samples.

![trim law](plot_trim.png)

The trimmed output over temperature at each corner and supply (bench `total`):

![total error](plot_total.png)

## EMI behaviour

300 mV peak at the VDD pin from 50 Ω through 6.8 nF, DC through a 1 µH choke of Q = 10, at
3.3 V; each output's average over 60–70 µs, with the RF on from 50 µs, against its average over
40–50 µs with the RF off (one transient from the supply ramp), the worst of IOUT0..3. The error
amplifier's input pair is sized with the EMI offset model (Lavarda, *EMI susceptibility of offset
compensated CMOS operational amplifiers*, section 2.1.1; horiref/emi.py) and the bandgap core's
nodes VA and VB carry 2 pF each against common-mode RF (R2).

| corner | 1 MHz | 10 MHz | 100 MHz | pin amplitude |
|---|---|---|---|---|
| tt | 0.0017 % | 0.0024 % | 0.0186 % | 306–309 mV |
| slow | 0.0027 % | 0.0099 % | 0.0088 % | 306–309 mV |
| fast | 0.0081 % | 0.0105 % | 0.0176 % | 306–309 mV |

(extracted, `emi`; limit 1 %, stretch 0.3 %.) These shifts are of the order of the outputs' own
drift between the two halves of the RF-off window (0.002–0.003 % at tt and fast, 0.009 % at
slow), so the run does not split them into terms: VTAP moved −0.0087 to +0.0026 % against
emi.py's core-diode term of −0.0018 to −0.0078 %. The bandgap loop crosses at 81–99 kHz
(`stab_bg`), so 1 MHz and above lie outside its bandwidth.

Over frequency (tt, extracted), from `make emi-sweep` on commit 805254b (doc/records/
emi-sweep-tt.txt), the circuit before the bias gates' RC isolation in hr_ea and hr_bgamp and
the redrawn M7 gate of hr_bgamp (design notes 49 and 63; its 1 MHz point 0.156 % against
0.0017 % above): 0.343 % at 150 kHz, 0.052 % at 300 kHz, 0.156 % at 1 MHz, 0.134 % at 3 MHz,
0.017 % at 10 MHz, 0.0002 % at 30 MHz, 0.006 % at 100 MHz, 0.039 % at 300 MHz and 0.0057 % at
1 GHz (that point run on its own on the same tree: 3 h 15 min wall). The sweep has not been run
on the current circuit.

![EMI shift against frequency](plot_emi.png)

Below 1 MHz the 10 µs window holds fewer than ten RF periods (1.5 at 150 kHz), so the average
there carries part of the output's ripple as well as its rectified shift.

## Noise

0.1–10 Hz output noise 499 ppm peak to peak at tt (442 slow, 566 fast; 6.6 × rms; model from
`.noise` of hr_bandgap, the V-to-I loop and hr_dist). At 0.1 Hz 99.8 % of it is MOS flicker
noise (99.77 % of VTAP's, 99.88 % of the loop's, tt): VTAP 58.9 µV/√Hz at 0.1 Hz against
0.49 µV/√Hz at 10 kHz (tt). Design note 46 traced this flicker noise, on the amplifier of that
time, mostly to hr_bgamp's first stage (its 2 µm/16 µm NMOS mirror and 32 µm/8 µm pMOS pair,
sizes unchanged since); this run does not break it down by device. The rppd resistors' 1/f term
is present and small (0.20 % of VTAP's and 0.12 % of the loop's 0.1 Hz noise; it falls by 304
and 310 from 0.1 Hz to 10 kHz, 316 for pure 1/f). ngspice's devices are silent in transient: no
transient figure above holds noise.

![noise](plot_noise.png)

## Start-up

A start-up circuit kicks the bandgap at power-up and stops once VBG is up (at ff, −40 C it ends the
kick at VDD ≈ 1.42 V, design note 38). After a 10 µs ramp of VDD and the outputs' load supply (VDDD
present, code 16) every output is within 0.565 % of its final value (its 60–70 µs average) 20 µs
after the ramp's end: worst of 10 samples a corner, at slow (0.156 % at tt, 0.056 % at fast;
`startup`). The project's own rows give 0.175–0.557 % in 30 samples at ss, 125 C, 2.7 V
(startup_slow_hot; samples 9, 24 and 26, at 0.510–0.557 %, are over the project's 0.5 % aim) and
0.004–0.009 % in 10 samples at ff, −40 C, 3.6 V (startup_fast_cold), against 1 %. What is left at
30 µs is mostly the slow ~30 kHz mode after the start-up, set by the bandgap amplifier's bias loop
(design notes 82, 85 and 87; open in doc/review.md, R8 and M2): on the schematic the same bench at
slow read 0.35–0.53 % with that loop and 0.007–0.022 % with a beta-multiplier bias in its place (10
samples each; branch h13f, not adopted; design note 88). On older circuits: the same bench at the
seven crossings of the specification's ranges gave at most 0.98 % (ss, 125 C, 2.7 V; schematic,
`make crossings` on 958ef23, doc/records/), and with a 1 ms ramp, which gives the core no
capacitive push, the outputs reached their final value at every corner (`make startup-slow`, commit
feb7126, schematic: settled within 4·10⁻⁷ % 20 µs after the ramp); neither has been run on the
current circuit.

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

Figures from the CI run named at the top, in its whole-circuit benches (IPTAT into the standard
load; the drawn leaves extracted, hr_ptat schematic with its wire loads; no mismatch but the
row that says so): the value, slope, linearity and line from `total` at the corner's process
and passives over its five temperatures (−40, 0, 27, 85, 125 C) and three supplies; compliance
and isolation from `rout` and RF from `emi` at the corner's own supply and temperature; the
samples from `trim_mc`. Limits: architecture rev 4, Modes (the rows iptat_* of
signoff/horiref.toml).

| parameter | conditions | limit (Modes) | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| IPTAT | 27 C, 3.3 V | 10 ± 20 % (8–12) | 10.041 (+0.41 %) | 9.041 (−9.59 %) | 11.220 (+12.20 %) | µA |
| IPTAT, 30 samples | tt, 27 C, 3.3 V | 10 ± 20 % | 8.98–11.12 (σ 0.57, at most +11.20 %) | | | µA |
| IPTAT at −40 / 125 C | 3.3 V | — | 7.83 / 13.19 | 7.08 / 11.82 | 8.72 / 14.79 | µA |
| slope, d ln IPTAT / dT (a quadratic through the five temperatures) | 27 C, 3.3 V | 3333 ± 15 % (2833–3833) | 3254 | 3195 | 3290 | ppm/K |
| linearity: largest deviation from the best straight line | the five temperatures, 3.3 V | ≤ 1 | 0.186 | 0.234 | 0.155 | % of IPTAT(27 C) |
| line, IPTAT(3.6 V) against IPTAT(2.7 V) | worst of the five temperatures | ≤ 1 | 0.102 | 0.098 | 0.109 | % |
| compliance, pin 0.8 V → VDD | the corner's VDD and temperature | ≤ 0.5 | 0.0074 | 0.0048 | 0.0136 | % |
| isolation: IOUT0's change as the IPTAT pin swings 0.8 V → VDD | the corner's VDD and temperature | ≤ 0.05 | 0.00001 | 0.00001 | 0.00007 | % |
| shift under 300 mV RF at the VDD pin, 1 / 10 / 100 MHz | 3.3 V | ≤ 1 | 0.011 / 0.011 / 0.005 | 0.008 / 0.011 / 0.044 | 0.010 / 0.013 / 0.006 | % |
| PC's peak over two 10 µs supply ramps | the corner's VDD and temperature | < 1.6 (vce_max; no row) | 0.974 | 0.960 | 0.919 | V |

PC's peak is from the ptat bench (benches/ptat.sp; `signoff sim sweeps/crossings.toml ptat
--corner tt,slow,fast -j 2` on the tree of commit 86baa9e, 2026-12-24; hr_bgcore and hr_bgamp
extracted, hr_startup and hr_ptat schematic), as are the curves below: a 1 K sweep, −40..125 C,
on the current cells but for hr_ptat's estimated wire loads (added since). That run read the same
IPTAT at 27 C and slopes within 3 ppm/K of the table's, and from its 1 K sweep a linearity of
0.244 / 0.311 / 0.201 %.

The slope is 1–4 % under 1/300 K (3333 ppm/K) at every corner; design note 75 gives its terms
(R1's TC, the kit's tnf, the copies' base current as β falls with temperature). The curves:

![IPTAT over temperature](plot_iptat.png)

**Spread.** The nominal part moves −9.6 % (slow) to +12.2 % (fast) with the corners (R1's rppd
sheet at wcs and bcs is the cause that signoff/horiref.toml's rows give; these runs do not separate
it from the devices' corners). On top of that comes mismatch, untrimmed: σ 6.36 % of IPTAT(27 C) at
tt from the model bench's 100 seeds (the bandgap with its drawn leaves extracted); the unit areas
alone give 6.35 % (horiref/model.py; 15.6 %/√6 = 6.37 % by hand). That spread is the main
part of the ±20 % window: its 3σ is 19 %. The model's 10⁵ parts at tt put 99.58 % inside ±20 %
(99.73rd percentile 21.2 %, σ 6.56 %). So the window holds mismatch samples at tt only, and the
Modes rows judge the nominal part at every corner and the mismatch samples at tt (iptat_value_mc);
at slow and fast the corner's shift and the same σ together do not fit in ±20 %. The drawn core's
own 300 samples at tt (`make mc300` on c0bd693, the same circuit, doc/records/mc300.txt) put IPTAT
between 8.42 and 12.02 µA, σ 0.64 µA (6.3 %): one sample of 300 lies outside the window (+20.20 %,
the next +19.10 %), as the model's 99.58 % inside foresees; the 30 samples of CI's iptat_value_mc
are all inside.

## Area

Reported, gating nothing (the drawn leaves, `signoff run signoff/horiref_core.toml` in the same
CI run, SIGNOFF PASS: zero DRC errors, LVS match): hr_bgcore 17,966 µm², hr_bgamp 15,245 µm²,
hr_ea 16,546 µm², hr_trim 13,198 µm². hr_startup, hr_pass, hr_lshift, hr_dist and hr_ptat are not
drawn yet. The trim register, routed by the stock flow: die 68.6 µm × 68.6 µm at 30 % core
utilisation, 0 routing violations; setup slack 12.12 ns and hold slack 0.115 ns over its slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) corners with a 5 % derate (`logic_flow`).

Layout views: doc/layout_hr_bgcore.png, doc/layout_hr_bgamp.png, doc/layout_hr_ea.png,
doc/layout_hr_trim.png (`make views` on the tree of 2a1a3fc).

## Plots

The curves are drawn by doc/plots.py (`make plots RUN=<run folder>`). plot_total.png,
plot_trim.png and plot_noise.png are from the run folder of the CI run named at the top (total,
trimdac, model); plot_iptat.png from the ptat run of commit 86baa9e above; plot_emi.png from the
emi-sweep record of 805254b (EMI behaviour). plot_startup.png, drawn in commit d5b5e7b, is
from a `signoff sim sweeps/long.toml startup_wave` run at the three corners on the circuit of the
CI run of 9f49068, before the bias gates' RC isolation, the start-up bypass and the unit array,
and has not been drawn again: on that circuit the start-up row read 0.071 %, against 0.565 % now
(Start-up above).
