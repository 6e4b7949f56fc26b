# horiref — design notes

Each design failure met while building the first cut and the drawn core, with its cause and its fix. Figures name
the run that showed them (`signoff sim signoff/horiref.toml BENCH --corner C`, or a block bench of
the same name run on its leaves).

## Bandgap (hr_bandgap: hr_startup, hr_bgamp, hr_bgcore)

1. **Systematic offset left the loop out of equilibrium.** The first cut settled at VA − VB = −46 µV
   at tt and 102 µV at fast, 125 C (benches/bandgap.sp), over the 0.1 mV equilibrium bound. Cause:
   the second-stage sink M6 at 3× did not match its real current (channel-length effects in M7 and
   M3C) and the first stage's gain was low. Fix: pair L 4 → 8 µm, mirror L 8 → 16 µm, M6 at 4.75×,
   M7 at 1:17; worst case over −40..125 C now 50 µV.
2. **The quasi-static supply sweep stopped below VDD ≈ 0.3 V** and failed for 9 of 10 mismatch
   samples at tt (benches/bg_startup.sp). Cause: sub-threshold nodes that are nearly floating.
   Fix: `.option rshunt=1e10` (0.1 nA/V per node, under 1e-4 of any branch) in the sweep decks,
   and a check that the sweep reached its last point.
3. **The 10 µs ramp started from the full-VDD operating point** (bg_startup). Cause: a PWL source's
   DC value was used for the transient's operating point. Fix: `alter vdd dc = 0` before `tran`.
4. **The start-up's slow release at the slow corner.** The core comes up about 8 µs after the ramp
   ends at ss, −40 C: the 80 nA start-up bias has to discharge the injector's gate capacitor, which
   held the gate at VDD during the ramp. Not a failure of the row (startup at slow: see the README),
   but the margin is moderate; noted for the next pass.

## V-to-I loop (hr_vtoi: hr_ea, hr_pass, hr_trim)

5. **Phase margin 36° at tt with CG = 5.4 pF** (stab_vi, unity gain 694 kHz). Cause: the unity
   gain sat too close to the pole of the EA's input filter plus the switch tree. Fix: CG 15 pF:
   63° at tt.
6. **Phase margin 49° at slow with a 98 kΩ input filter resistor** (stab_vi). Cause: the on-
   resistance of five tree switches at ss, −40 C adds in series on SENSE and moves the filter pole
   near 1 MHz. Fix: filter resistor 50 kΩ with the same 1 pF: 55° at slow, 71° at fast.
7. **The plan's tilt target was +170 ppm/K.** The drawn string, contact heads included, has a TC
   of R(tap 16 → VSS) of 158.6 ppm/K at 27 C and TC2 0.40 ppm/K² (benches/trim_rt.sp): the heads
   are 2.63 % of each segment. The bandgap's tilt follows the drawn string (D7).

## Level shifters and distribution (hr_lshift, hr_dist)

8. **False operating point at IIN.** A 10 µA fixture into IIN settled with IIN at −1.3e14 V and no
   warning (benches/dist.sp). Cause: rppd was the only DC path from IIN, and its r3_cmc model's
   current saturates, which gives the solver a bogus branch to land on. Fix: a two-diode nMOS clamp
   across RB, a MOS path that is off in use.
9. **Output compliance 1.04 % at fast, 3.6 V** (dist). Cause: impact ionisation in the HV nMOS
   cascode above about 2.6 V of Vds (a lone device reaches 2.3 % of Id at 3.6 V). Fix: a drain
   shield (nMOS, gate on VDD) above each cascode keeps the cascode's Vds ≤ 2.1 V: 0.013 %.
10. **Matching σ 0.31–0.36 % at 576 µm², W/L = 4** (dist, 30 samples). Cause: gm/Id is about 8/V,
    not the 5.5/V estimated. Fix: 800 µm² at W/L = 2: σ 0.20–0.23 %.
11. **Wrong power-up state at fast with a symmetric keeper pair** (lshift, VDDD absent). Cause: a
    0.3 V residue on the node that must end low turned on the other node's keeper. Fix: no keeper
    on the node that must end high.
12. **Limitation kept: VDDD lost while VDD stays up.** The latches keep the last code (a valid code
    on solid rails, not a metastable level) and return to code 16 only on a VDD power-up. A latch
    with zero static current cannot tell a missing VDDD from D = 0; a ratioed leaker would cost
    static current. D10 asks for the power-up case, which passes.

## Whole circuit and benches

13. **The whole circuit's DC operating point does not converge everywhere.** At tt, 0 C, 3.6 V the
    op failed with Newton, gmin and source stepping, for itl1 from 15 to 1000 (a scratch deck of
    the total bench). The level shifters' latch nodes sit at their metastable point (~1.47 V)
    during gmin stepping. Fix: the trim and total-error benches (benches/trim_run.py) measure each
    point as a settled transient from a 10 µs supply ramp (as in use), averaged over 50..60 µs and
    checked against 40..50 µs to 0.02 %, with the loops' equilibrium checked at the end. The op
    decks that do converge at the three corners (rout, linereg, startup_static) keep their op,
    with rshunt = 1e10 and itl1 = itl2 = 1000.
14. **ngspice's transient-op fallback (D11).** `.option noopiter gminsteps=0 srcsteps=0`, `set
    nooptran`, `option nooptran` and `optran 0 0 0 …` all left it on (scratch decks). What turns it
    off in this ngspice-45 is the control command `optran 1 1 1 0 10u 0`: its first flag non-zero
    keeps the direct Newton attempt, the next two keep gmin and source stepping, and a zero final
    time deselects the transient op. Every op deck and horiref/trim.py's ngspice driver give it;
    the crippled-op fault then fails its bench (tests/faults/crippled_op.patch).
15. **D11's 0.1 mV equilibrium bound cannot hold in a mismatch sample.** Each loop settles at its
    pair's own offset: σ ≈ 1.2 mV at the EA (worst of 30 samples 3.56 mV, benches/vtoi.sp) and
    ≈ 0.6 mV at the bandgap amplifier. The nominal op benches (rout, startup_static) keep 0.1 mV;
    the mismatch benches (linereg, trim_mc) use 10 mV (~8σ, far inside the pairs' linear range)
    together with the rail checks (VTAP 0.45..0.75 V, the pass gate 0.2 V off both rails), so an
    unsettled or railed loop still fails.
16. **Temperature in one ngspice process.** `.option temp={ptemp}` with `alterparam` and `reset`
    did not move the temperature under the sign-off header's `.temp` (total bench, every point gave
    the 27 C figure). Fix: `option temp = T` as a command after each reset.
17. **A control-mode vector dies with its plot.** idd, linereg and startup_static lost their first
    figures after the next analysis (a new plot); they are now kept in `set` variables.
18. **The quasi-static .dc sweep stopped short in mismatch samples at ff, −40 C**, and the
    zero-state op of some samples landed on a root that draws amperes (startup_static at a scratch
    corner ff, 3.6 V, −40 C, 10 samples: 4 sweeps stopped short, 3 ops at ~3e7 % error). Cause:
    the .dc continuation of the whole circuit from 0 V meets the same convergence trouble as note
    13, and Newton from an all-zero nodeset can reach a root of the models' extrapolation. Fix: the
    quasi-static sweep is a 1 ms supply ramp (3.6 nA of displacement current per pF, three orders
    under the core's branch currents: no capacitive help), and a zero-state solution that draws
    over 1 mA from VDD gives no figure (so the row fails rather than pass on it).
19. **The whole circuit started too late at the slow corner** (startup row: every one of 10
    samples at ss, 2.7 V, −40 C still at ~0 µA 20 µs after the ramp; the outputs settled at
    ~34 µs). Cause, from `.meas … when` probes of a scratch copy of the startup deck: the start-up's
    ~80 nA bias switched the injector on only at 14.6 µs and the 0.5 µA kick brought VBG to 0.9 V at
    18.7 µs; then the V-to-I loop slewed: the pass gate starts at VDD (its 15 pF CG to VDD holds it
    there through the ramp) and the EA's folding sink (1.45 µA at slow) needed ~9 µs to pull it
    ~1 V down. Fix: hr_startup's bias reaches the injector at 2× and the kick is 5× (2.5 µA),
    VBG = 0.9 V at 14.5 µs; hr_ea has a slew assist — a small detector pair on the filtered inputs
    that pulls the pass gate down with up to 8 µA only while SENSE is more than n·VT·ln 8 below
    VTAP, ended by a 1/16 replica of the pass device once the gate nears its operating point; its
    off-current into OUT is 0.16 nA at fast, 125 C. The startup row then met at tt, slow and fast
    with 10 samples each (worst 0.012 % at slow).
20. **Re-kick at slow** (first try of the faster start-up). The 0.5 µA kick released at
    VBG − VA ≈ 75 mV; as the bgamp's bias came up, VBG − VA dipped to 47 mV, the injector fired
    again and VBG went to 1.31 V, decaying until ~30 µs. Fix: the 5× kick brings the core up in one
    kick (no re-kick in 30 samples of the startup bench).
21. **Hysteresis in the start-up comparator broke the quasi-static sweep.** Switching its mirror
    from 4× to 1× after release stopped the (then .dc) sweep at VDD ≈ 1.4 V in 5 of 10 samples at
    ff, −40 C: the fold of a hysteretic comparator leaves the continuation no path. Fix: no
    hysteresis; the stronger kick does not need it.
22. **The slew assist alone overshot** (pass gate to 1.06 V against 1.55 V at slow, ~2.8× the
    current): the pass cascode bias, held at VDD by its bypass and discharged only by its 0.6 µA
    branch, kept the cascodes off for 1–2 µs, so SENSE read zero and the assist kept pulling. Fix:
    a replica of the pass device ends the assist on the gate's own level.
23. **Moving hr_pass's cascode-gate bypass from VDD to GATE hurt EMI.** It made the cascode bias
    follow the gate (faster start), but the EMI shift at fast, 10 MHz rose from 0.028 % to 0.138 %
    (the EA's mean input shift −0.09 → −0.69 mV) and stab_vi lost ~2°. Reverted: the bypass stays
    to VDD.
24. **Open: start-up overshoot.** On the way up the outputs peak at ~1.5× (slow) and 1.7× (tt) for
    ~1 µs: the bgamp's VBG overshoots (VTAP 20–30 % high at 14–19 µs) while N1 charges M6's
    ~1.5 pF gate from the first-stage current. Not a failure of any row; noted for hr_bgamp's
    next pass.
25. **Open: the zero-state operating point at ff, −40 C does not converge** (startup_static at
    a scratch corner ff, 3.6 V, −40 C, bcs: nominal and 4 of 10 samples, with the first-cut and the
    present start-up alike), so the project's row startup_static_ff_cold prints no figure there
    and stands in signoff/pending; the 1 ms-ramp part of the same bench starts every sample
    (8.9..14.6 % untrimmed, the centring of VTAP, not the start-up).
26. **Op benches moved to seeded operating points.** With the slew assist in hr_ea, linereg's op
    (Newton with gmin and source stepping, from ngspice's own start) failed in 21 of 30 samples at
    slow (CI run of commit 5961d31). Fix: benches/op_run.py starts the circuit from a 10 µs ramp,
    writes the settled node voltages (wrnodev) and seeds the operating point with them as .nodeset:
    Newton then converges to the real operating point, with the fallback off. The same run showed
    the EA's systematic offset at fast (0.102 mV with the assist, under 0.1 mV without; scratch
    variants removing each part of the assist gave 0.086–0.102 mV) tripping rout's nominal
    equilibrium bound: open, in signoff/pending.

## Review of the first cut, and the drawn core

27. **The EA's output cascodes in triode at ff, 125 C (R1).** A scratch deck of the whole circuit
    at fast read MP6 at Vds = 39 mV against its PSP vdss of 0.30 V (MP5: 154 against 203 mV). Cause:
    the cascode bias was a strong-inversion pMOS diode (1/20 um) whose Vsg grew to 2.2 V hot, so
    the mirror took ~1 V and the cascodes nothing. Fix: a Sooch-type bias, VCPE = VDD − I·RCB −
    Vsg(MPCB) with MPCB a copy of the cascodes at their current, so the mirror's Vsd is I·RCB; I is
    mirrored from hr_bgamp's RB current, an rppd of the same width, so I·RCB is free of the sheet
    resistance and grows with temperature as Vdsat does. MP3/MP4 went from 2/8 to 8/8 um (Vdsat
    0.51 → 0.29 V at fast), MP5/MP6 from 4/1 to 16/1 um. Run: `make headroom`
    (doc/records/headroom.txt).
28. **A first RCB of 10 × 96 um (0.85 RB) left MP5 69 mV above Vdsat at fast** (same scratch
    deck: MP3 0.64 V of Vsd for 0.29 V of Vdsat). Fix: 8 segments (0.68 RB): MP3 222, MP5 198,
    MP6 338 mV above Vdsat at fast (headroom bench, `signoff sim sweeps/crossings.toml headroom
    --corner fast --schematic`).
29. **The bandgap's 100 MHz shift was the core diodes' rectification (R2).** Supply RF reached VA
    and VB as common mode through the amplifier's tail and its pair's ~0.3 pF Cgs a side, and Q1
    rectified it (v²/4V_T, ×8.4 onto VBG). Fix: CVA and CVB, 2 pF cap_cmim from VA and VB to VSS.
    Runs: emi at slow, 100 MHz (`signoff sim signoff/horiref.toml emi --corner slow --at
    f_emi=1e8`, commit 958ef23's cells): VA 0.97 mV peak (the review read ~4.5 mV), VTAP shift
    −0.0077 % against −0.180 % before, and emi.py's diode term predicts −0.0083 %; stab_bg at tt
    73.7° (75.3° before).
30. **The whole circuit's zero-state operating point failed at tt on the extracted core**
    (startup_static, the first run with the drawn leaves). Source stepping died at VDD ≈ 1.23 V
    (1.27 V at ff, −40 C) with NaN iterates, at a point where the core is still off (VA = VBG ≈
    0.44 V) and its junctions carry only gmin. Scratch decks of that run, each changed in one way:
    the schematic hr_bgcore in place of the extracted one converged; the extracted one with its
    parasitic capacitors and floating nets removed, and with selft = 0 on its npn13G2, did not
    (the same devices in another order); srcsteps = 100, gminsteps = 100, rshunt = 1e8, no
    nodeset, and code 15 (the latches' own power-up state, to rule them out) all failed at
    ff, −40 C; gmin = 1e-10 converged at tt. Cause: a near-singular Jacobian on the dead branch,
    where the result turns on the device order. Fix for the locked row: gmin = 1e-10 S in
    startup_static (rshunt is already 1e-10 S a node): tt 0.23 %, slow 9.11 %, fast 9.72 %, each
    the same as its 1 ms ramp. Not fixed: the project's row startup_static_ff_cold still fails in
    9 of 10 samples at ff, −40 C (signoff/pending).
31. **The EMI bench's step.** The bench now runs one transient from the supply ramp (R5), 60 µs at
    a fixed step of 1/25 of the RF period: 150,000 points and ~8 min at 100 MHz. A scratch run
    with the step left to ngspice's error control (tmax 20 ns) took 4.4 min but read a shift of
    0.0226 % against 0.0083 % with the fixed step (tt, 100 MHz): the fixed step was kept.
32. **The extracted npn13G2 carry no selft = 0.** Magic's netlist gives `npn13g2 nx=1`, so the
    extracted core simulates with the model's default self-heating (selft = 1), which the
    schematic turns off (it stalled the first cut's operating points). It did not stop any run of
    this session; at 2 µA the self-heating is nil.
33. **Layout: SENSE picked up 5.8 fF from the bit-4 gate bus** (hr_trim's first drawing, in the
    extraction). Fix: SENSE moved away, with a grounded Metal3 shield between; the remaining
    coupling from gate lines into SENSE is 0.3 fF.
34. **Layout: R1 beside R2b broke Sal.d/Sal.e** (hr_bgcore's first drawing: R1 is 4 µm longer
    than its neighbours, and its salicide block came too close to their contact heads). Fix:
    1 µm more space on both sides of R1.
35. **The bandgap amplifier's self-bias loop can exceed unity gain against a weak load**
    (core_hr_bgamp, schematic, tt, in its first form): with 210 kΩ to VSS as OUT's load, the
    loop OUT → RB → MB → tail → M1 → M3C → M7 → OUT gave a negative slope (−75.6 dB). With the
    core's own resistors as the load the sign is right at every corner, and bg_step shows the
    whole bandgap settling without ringing (R8). Fix of the bench: the core's resistors as its
    load; the cell is unchanged, and the finding stands beside R8 in the review table.
36. **Open: the 1 MHz EMI shift grew with CVA/CVB** (CI run of commit 958ef23, emi at slow, 1 MHz:
    output 0.20 %, VTAP −0.118 %, against 0.071 % and −0.008 % in the first cut). [Corrected by
    the review of the landed design, F2: the loop's crossover is 96–148 kHz, so 1 MHz lies
    outside it, not inside as first written; the shift was the drawn amplifier's M7 gate P7,
    coupled to OUT and KICK and held by only 0.34 pF: note 63.] The differential RF at VA − VB rose
    from 0.42 to 3.0 mV with equal 2 pF on nodes of unequal impedance (VA ~12 kΩ, VB ~25 kΩ), and
    the core-diode term explains only −0.023 %. Within the 0.3 % stretch; the next pass sizes CVB
    against CVA for equal RF at the pair (stab_bg rechecks).
37. **Start-up settles close to its limit at ss, 125 C, 2.7 V** (`make crossings`, 10 samples:
    0.98 % against 1 %, 20 µs after the ramp). Met; the slow corner of the specification (−40 C)
    reads ~0.01 %. Noted for hr_startup's next pass.
38. **The zero-state operating point at ff, −40 C, traced further** (startup_static, this
    session's scratch decks, each one change to the nominal or a failing sample's deck of
    `signoff sim signoff/horiref.toml startup_static --corner fast --at temp=-40 --samples 10`).
    Two things stop it, one after the other:
    - *Bit 4's level-shifter latch.* With the core's npn13G2 given selft = 0 (to take the
      thermal-node overflow out), source stepping passed the core's turn-on and stopped at
      VDD ≈ 1.59 V with the core already on (VTAP 0.590 V): source stepping scales VDDD and the
      code sources with VDD, and at VDDD ≈ 0.58 V bit 4's latch sat on its other branch
      (A4 1.21 V, B4 0.22 V) until the pull-down on D4 could flip it — a fold, which a continuation
      cannot pass. Code 15 converged in the same deck. Holding VDDD and the code out of the
      stepping (behavioural sources, which ngspice does not scale) made the nominal converge at
      ff, −40 C (10.213 %, equal to its 1 ms sweep) and 5 of 10 samples (10.35..11.03 %), but the
      typical corner's gmin stepping then overflowed to NaN, and ngspice carried the NaN into
      source stepping, which failed from its first step: the change was taken back (commit
      20ae531), and the locked row stays as the last CI ran it.
    - *Where the core begins to conduct.* The other five samples stop at VDD ≈ 1.26 V with NaN
      iterates, with or without the npn13G2's self-heating (selft = 0 in the deck did not help
      three of those five). The same sample's 1 ms sweep (a scratch deck, sample 1) shows no
      second state there: VBG rises with VDD from 0.06 V at 1.20 V to 0.30 V at 1.25 V and
      0.59 V at 1.30 V while the injector is on, and the comparator ends the kick at VDD ≈ 1.42 V.
      So it is not a fold of the circuit: Newton diverges inside a source step where the core's
      junctions begin to conduct at −40 C, and ngspice's smaller steps do not recover from the
      NaN. Tried on sample 1, each without a figure: KLU, pivtol 1e-15 with pivrel 1e-2,
      gmin 1e-9, itl6 = 500, noopiter with gminsteps = 0; rshunt = 1e9 converged but moved the
      op 0.3 % from its sweep (1 nS on the core's high-impedance nodes), so it is no
      measurement. The ngspice message "temperature limiting function received NaN" comes from
      a thermal node's limiter and was printed in runs that converged too.
    Open: the row stays in signoff/pending with these three recorded attempts (note 30's gmin, the
    held code, the solver options). Its quasi-static sweep gives a figure in every sample
    (10.07..14.52 % over its 10 samples in `signoff sim signoff/horiref.toml startup_static --corner
    fast --at temp=-40 --samples 10` on commit e06b724, under the 15 % limit).
39. **stab_bg had no operating point at ss, −40 C, 3.6 V** (`make crossings`, the crossing
    ss_cold_3v6). The bench (the bandgap alone, with no rshunt) met a singular matrix in true gmin
    stepping (node xamp.rb6: at the zero start its nodes carry only femtoamperes) and source
    stepping failed at VDD ≈ 12 µV. First fix, rshunt = 1e10 as in the whole-circuit benches:
    74.2° there, but at ss, 125 C, 2.7 V the operating point then sat at |VA − VB| = 0.116 mV,
    over the bench's 0.1 mV equilibrium bound, and gave no figure (`make crossings-stab-bg`, its
    first run). It also turned the loop gain's phase at 1 Hz from about −1° to −176..−179°
    at ss_cold_3v6, ss_bcs and sf_cold_2v7 (the margin at crossover moved by 0.1° at most): a node of the bandgap amplifier
    sits above 10 GΩ at DC, where 100 pS is no small load. Fix kept: rshunt = 1e12 (1 pS a node): 74.25° and 75.10° at those two crossings
    (scratch runs of the crossing decks); `make crossings-stab-bg`
    (doc/records/crossings-stab_bg.txt) records all seven.
40. **CI time** (79.3 min for commit 958ef23). Per-bench CPU of the CI run of commit 9dcaa3b
    (53.9 min wall, 394 CPU-min on 8 cores; from its run folders' file times): startup 124 min
    (30 runs of 200 µs at a 20 ns step, up to 9 min each at slow), trim_mc 116 min (90 runs),
    emi 52 min (the 100 MHz runs 15 min each), total 40 min (3 runs of 17 settled transients),
    startup_static 27 min, the rest 25 min. Fixes, neither of which changes what a bench
    measures: trim_run.py reads back a code already settled at the same supply and temperature
    (the trim measured code 16 twice and verified the final code twice: 5 transients a sample
    became 3, and 2 when the code stays 16; trim_mc at tt gave the same figures to the last digit
    in 1.0 min against 2.1 min); the startup bench runs to 100 µs at a 50 ns step cap, with its
    final value over 80..100 µs as in whole (slow, samples 1..4: settle error 0.0126..0.0198 %
    against 0.0127..0.0200 % before, in 2.2 min for the four against up to 7.5 min each).
    The CI run of commit e0ab664 then took 44.8 min (315 CPU-min in the benches: trim_mc 123,
    emi 55, total 44, startup 36, startup_static 28). Still over the ~30 min that the specification aims at:
    trim_mc's 90 samples are the bulk, and emi at 100 MHz and total (15–17 min each, one run a
    corner) started after trim_mc's samples in both runs, though listed first among the benches.
    Open.
41. **The solver was most of CI's time.** A 60 µs trim transient at tt (1,449 accepted points)
    took 29.8 s, 17.0 s of it in Sparse 1.3's matrix factorisation: the extracted core's C-only
    parasitics (about 1,900 capacitors in the leaves' netlist) fill its LU factors. The same
    run with `.option klu` took 8.2 s, with IOUT0 over 50..60 µs the same to seven digits
    (9.954422 µA; scratch runs of the trim_mc deck of the CI run of commit 8ac9f58, tt,
    sample 1). KLU alone then stopped on a singular matrix at the ramp's first point (VDD = 0,
    every device off, the EA's cascode bias node xea.vbn with no DC path): total at tt failed
    at −40 C, and whole and startup at slow fell back to ngspice's transient op, which Sparse
    1.3 had never needed. rshunt = 1e12 (1 pS a node, as in stab_bg, note 39) mends it. A
    global KLU with 1 pS in the signoff header made trimdac's operating point fail at tt (a block
    bench at full supply, where Sparse 1.3 converges), so both options live in benches/dut.inc,
    the whole-circuit fixture, and the block benches keep Sparse 1.3 as before; decks that set
    their own rshunt after the fixture (emi, startup_static, op_run: 1e10) keep theirs. With
    `signoff sim ... --corner C` on the present cells (one bench at one corner, scratch out
    folders): every row gives the figure of the CI run of commit 8ac9f58 within 0.0005 pp (the
    1 pS: whole at tt 0.20322 against 0.20280 %, total at tt 0.76467 against 0.76414 %,
    trim_mc sample 1 0.4562 against 0.45578 %) or to its last digit (startup_static, stab_vi,
    bg_step, emi, kick, rout, linereg), and no run used the transient-op fallback. Run times
    there: total at tt 2.9 min against 14.7 min, trim_mc 21 s a sample against about 60 s,
    but emi at 100 MHz 13.3 min against 18.2 min: its 150,000 fixed steps are spent in the
    devices' evaluation (32 of 43 s in a 4 µs slice), not in the factorisation.
    startup_static_ff_cold with KLU throughout: 10 of 10 samples found no zero-state operating
    point (sample 4, 10.66 % with Sparse 1.3, failed too); so the bench's quasi-static sweep runs
    on KLU and its zero-state operating point on Sparse 1.3 as before (`option sparse` before
    `op`): fast then gives 9.7194 % and the same 9 of 10 misses as the CI run of 8ac9f58, in
    4.9 min on 6 cores for the 11 runs.
    The CI run of commit b32e406 (clean clone, empty HOME, alone on the machine) then took
    29.7 min: the benches' CPU fell from 323 to 183 min (from the run folders' file times: emi 56,
    trim_mc 48, startup_static 31, linereg 21, total 8.5), and the spec check took 26.1 min, its
    tail the three emi runs at 100 MHz (about 16 min each, started at 10 min, after trim_mc,
    total, linereg and rout in the limits file's order). It ended SIGNOFF FAIL on one trim_mc
    sample (note 43).
42. **The trim register under d_cosim runs once a process.** The trim benches (trim_mc, total)
    now program every code through horiref_trim_reg (rtl/horiref_trim_reg.sv, Icarus under
    ngspice's d_cosim; benches/trim_reg.inc). In one interactive ngspice process the first
    transient loaded code 20 (IOUT0 10.525 µA at tt, sample 1, as with the code sources), but
    after `alterparam code=12` and `reset`, or after `alter` of the d sources with no reset, the
    register's outputs stayed low: the next transients ran at code 0 (7.961 µA) with no error
    printed (scratch decks of the trim_mc deck of tt, sample 1). Run in a new process, the same
    `alterparam code=12` and `reset` before the first transient loaded code 12 (9.414 µA, reset
    to 16 seen at 0.4 µs). Fix: trim_run.py starts a new ngspice process for each transient
    (NgspiceDut.restart), on the same deck and seed; tests/test_samples.py shows that processes
    on the same deck and seed, with the code changed by alterparam and reset, draw the same
    mismatch sample to the printed digit, and another seed another. Cost: any XSPICE bridge in
    the deck, even a lone dac_bridge with its input undriven, raised that transient from 1,472
    to about 2,000 accepted time points (172 to 365 rejected), most of them in the start-up at
    12..20 µs, with IOUT0 the same to seven digits; ngspice's code-model options convlimit,
    convstep and noopalter changed nothing. So the register stands in trim_mc, the production
    trim of the rows that judge it, and total keeps dut.inc's code sources in one process.
43. **KLU stopped one trim transient** (CI run of commit b32e406: trim_mc, tt, sample 5, code 15:
    "timestep too small" at 13.3 µs in the bandgap's npn13G2, so rows trimmed_1pct and
    outputs_1p5pct had no figure there). The same deck ran through on Sparse 1.3 (IOUT0
    9.945220 µA) and on KLU without the 1 pS rshunt (9.945264 µA): KLU keeps the pivot order of
    its first factorisation, and a start-up that moves the matrix far from it can leave Newton
    without a step. Fix: trim_run.py runs a transient that stops with "timestep too small" once
    more on Sparse 1.3 (`option sparse` after the reset), and says so on stderr; any other
    failure, or a second one, still stops the bench with no figure.
44. **The trim and line-regulation transients at a 100 ns step cap.** Past the start-up (about
    20 µs) the outputs of a trim transient are flat and its steps sit at their cap. `tran 100n 60u`
    against `tran 50n 60u` (trim_mc deck of tt, sample 1, code 20, with the register): IOUT0
    over 50..60 µs 10.52542 µA in both, 1,636 against 2,112 accepted time points (952 against
    1,472 with the code sources). `signoff sim` at the cap of 100 ns: trim_mc at tt, samples
    1..3, and linereg at slow, samples 1..3, gave the figures of the 50 ns runs to their last
    digit. op_run.py's seeding transients (40 µs) take the same cap.
45. **The trim register's flow** (benches/logic_flow.py, flow/horiref_trim_reg/). Three stops on
    the way: the platform's power grid failed on the tiny core (PDN-0185: 33.12 µm is too narrow
    for TopMetal1 straps at a 75.6 µm pitch), fixed by the block's own pdn.tcl with the same ring
    and rails and TopMetal1 straps at 16 µm; `reset_timing_derate` does not exist in this
    OpenROAD, `unset_timing_derate` does; and openroad died (signal 11 in sta::Path::minMax) when
    `sta::worst_slack_cmd` ran after `find_timing_paths`, whose next search frees the path ends:
    the script takes the worst slack first. Routed with 0 violations; with the 5 % derate, setup
    slack 12.12 ns (slow) and hold slack 0.115 ns (fast), in 53 s (`signoff sim ... logic_flow`).
46. **The model's block runs** (benches/model_run.py). Three things met while building it, in
    scratch runs of `signoff sim ... model --corner C` on the cells of commit 957d3c6:
    an `.option seed=N` placed after signoff's header left every seed with the same draw, so
    the bench writes a header of its own for each of its ten seeds (1001..1010: the same
    libraries, their `_mismatch` sections, its own seed line); the bandgap alone found no fresh
    operating point at tt, 85 C, 3.6 V and at fast, 27 C, 3.6 V, so model_bg.sp steps the
    temperature from 28 C down and from 26 C up, each point starting from the last (itl1 = itl2
    = 1000, in that deck only: in the loop's deck the same limits made it seven times slower);
    and hr_dist's `.dc temp` from 27 C stopped near −17 C at tt while its fresh operating points
    converged, so model_dist.sp takes operating points. What the model shows (the same runs):
    agreement with the transistors within 0.001 pp at all three corners; the population's
    99.73rd percentile at 2.74..2.94 % against the 3 % stretch, most of it the bandgap's own
    mismatch (σ(VTAP) 1.93 % and σ of its slope 65.6 ppm/K, 0.64 % a σ at 125 C after a 27 C
    trim); and 0.1..10 Hz noise of 420..530 ppm peak to peak, 99.8 % of it MOS flicker at
    0.1 Hz, mostly from hr_bgamp's first-stage NMOS mirror (2 µm/16 µm) and pMOS pair
    (32 µm/8 µm; first written 8 µm/8 µm): VTAP 53.6 µV/√Hz at 0.1 Hz at tt. Open: no noise limit binds (model_noise is
    reported); larger first-stage devices in hr_bgamp are the lever if a user needs less.
47. **The EMI generator's first guess.** With the macro's pin taken as 10 pF, the first runs of the
    CI run of commit b32e406 gave 303.2 mV at 1 MHz, 297.4 mV at 10 MHz and 306.1 mV at 100 MHz
    for 300 mV aimed at (the same at every corner within 0.2 mV): every 10 MHz run fell under
    the 300 mV floor and ran twice, and at 1 GHz a 10 pF guess would have been some 20 % off
    (make emi-sweep: up to three runs of 1.5 million steps). Fix: the pin as 5.3 pF in parallel
    with 14 kΩ (fitted to the 10 and 100 MHz ratios, which it meets within 0.1 %) and the first
    amplitude aimed at 306 mV, the middle of the accepted 300..312 mV: at tt one run each at
    1 MHz (309.3 mV, shift 0.156 % against 0.150 % at 303 mV) and 10 MHz (305.9 mV), in
    `signoff sim signoff/horiref.toml emi --corner tt --at f_emi=1e6,1e7`.
48. **make emi-sweep at 1 GHz does not end in a session.** Run on commit 805254b at tt with three
    jobs: eight frequencies from 150 kHz to 300 MHz finished (300 MHz needed a second run: the
    first guess gave 332.5 mV at the pin, the fit of note 47 holds to 100 MHz only); the 1 GHz
    run had not finished its first transient (1.5 million steps of 40 ps) after two hours and
    was stopped. `make emi-sweep-collect` keeps the finished runs' figures in the record. Open:
    the 1 GHz point (a shorter settling before the RF, or a run of its own overnight).

## Review of the landed design (F1–F5) and of plan rev 4 (M2–M4): issue 12

Figures below name their runs; "scratch" runs are copies of a bench's own deck in a helper's run
folder, not kept.

49. **The bias gates' filter resistors had their body on VSS** (F1). The first cut fed MPT's gate
    (hr_bgamp) and MT/MAT/MPB1/MPB2's (hr_ea) through 16 rppd segments of 0.5 µm × 96 µm
    (~0.79 MΩ) into a cap_cmim to VDD. The kit's rppd carries its own area and edge capacitance
    to its body terminal, ~0.15 pF for the 16 segments; on VSS it divided VDD's RF against the
    filter cap, and NPF and IBNF kept 9.8 and 10.2 mV of 1 MHz at slow (drawn; scratch copies
    of the emi deck on commit 4f537cc) against 18.6 and 21.9 mV on the diodes' own nodes NP and
    IBN. Fix: both resistors drawn over the VDD well (the kit's LVS takes rppd's third terminal
    from the well under it), body on VDD in the schematic: 1.2 and 1.9 mV (392d3c3). The filter
    caps have their VDD plate towards the wiring below.
50. **The 38 µm filter caps put the corner over 100 kHz at bcs** (110–114 kHz in a scratch .ac of
    the RC at fast and at bcs −40 C). Fix: CNPF and CIBF 42 µm × 42 µm (~2.7 pF): 75 kHz tt,
    63 kHz slow, 91 kHz fast, 94 kHz worst (9b2aad3). The bypass switches leak 1.7 and 2.0 µV
    across the resistors at ff, 125 C, 3.6 V.
51. **core_hr_bgamp found no DC solution with the filter** (every corner, schematic): its nodeset
    now sits at the sweep's first point (1.12 V): gain 77.7–83.0 dB, offset −0.105..+0.017 mV.
52. **The benches' rshunt bled the filters.** `.option rshunt=1e10` in emi_run.py and op_run.py
    (and bg_startup.sp, startup_static.sp) draws 0.24 nA from each of the 16 nodes of each
    resistor: NPF and IBNF sat 5.3–5.6 mV below NP and IBN (0.1 mV at 1e12), about a fifth of the
    tail current at slow, and stepped by 5 mV when the bypass opened. Fix: 1e12 (1 pS a node, as
    benches/dut.inc) in emi_run.py and op_run.py; the two start-up decks keep 1e10 for their DC
    continuation, where a fifth of the amplifier's tail does not move the figure they judge.
53. **The EMI model left out the tail gate** (F1). horiref/emi.py now adds g_m,T·v_sg,T, divided at
    the tail node as C_T's current is, to Y·v_CM, and gives eq. 2.3 signed from the phasors of
    V_D, V_CM and v_sg,T (the loop moves the DC input by −V_OS, free of n since g_p/g_m = 1/I_T).
    g_m,T is the kit's tt device at its current: 11.9/10.3/8.4 µS for MT at 2.0 µA and
    10.8/9.2/7.5 µS for MPT at 1.0 µA at −40/27/125 C (a scratch operating point). Tested against
    the tanh law worked in the time domain at five phases (tests/test_emi.py), with two planted
    model faults (the term doubled, its sign flipped) failing that test. The EMI record prints
    the signed model beside the transient for both pairs, and VDD − IBN, VDD − IBNF, VDD − NP,
    VDD − NPF, VDD − P7 and VBG's RF; its RF-on averages take whole RF periods. On the review's
    case (slow, 1 MHz, 15 mV at the gates, 18.5 mV on VDD − IBN) the term gives −0.82 mV at 0°
    and +0.70 mV at 180°, where the review measured −0.56 mV (extracted) and the old printed
    bound was 0.06 mV.
54. **The start-up's own bias was late when hot** (F3; H2's startup deck with probes, schematic):
    the 4 × 0.5 µm/100 µm chain (gate at VSS) filled ~1 pF of its own gate charge from ~0.1 µA,
    so NN rose only after 14 µs at ss, 125 C. Fix: L = 25 µm, 4× the current and a quarter of
    the charge: the kick starts at 9.8 µs there. The start-up's static current rises from 0.64 to
    1.45 µA at tt (over the first cut's 1 µA; the macro's supply_current row is not near its
    limit).
55. **F1's RCs and F2's CP7 broke the start-up** (M2; commit dc3b123, schematic): startup read
    10.1 % at tt, 15.6 % at slow and 99.999 % at ss, 125 C. With CP7 at 3.9 pF a 1 µA kick moved P7
    at 0.1 V/µs, half of it lost through M1 while the tail was off, and BYPB followed VDD through
    its cap so the bypass stayed open until the bias came. Fix (H2, a6dd010, aa429ce): a kick
    proportional to the comparator's current (up to 6.9–10 µA) scaled for CP7, the comparator at
    n·VT·ln 64, MKR ending the kick with Y falling through ~30 fF so the fading kick holds for
    ~0.5 µs (a hard cut let VBG fall from 1.1 to 0.85 V and creep back over ~15 µs: 7.6 % at ss,
    125 C), and BYPB held low from power-up, released 11–21 µs after the kick (released after
    3–6 µs, the RC entered the amplifier's self-bias loop while it settled: 3.66 % at ss, −40 C in
    10 samples; never released, 0.48 %).
56. **startup_static counts equilibria** (F5). The zero-state operating point (a DC copy of the
    sweep, NaN in 9 of 10 samples at ff, −40 C) is replaced by a loop-broken DC sweep: VBG forced
    0 → 1.3 V in 5 mV steps by a stiff source (1 Ω), the sign changes of its current counted with
    a 10 nA dead band; any count but one gives 100 %. The forcing source opens the loop (the
    amplifier's output net of the core's draw), so no port of hr_bandgap was cut. One equilibrium
    at 1.085–1.105 V in every case; with kick_left_open three (the zero state at 0.055–0.085 V, the
    amplifier's own threshold, and the working point), so the planted fault fails the row. The
    1 ms ramp stays as the second part.
57. **The V-to-I loop's phase margin** (the review's loose end: 48.2° at slow): hr_pass's CG from
    15 pF to 115 µm × 115 µm (~19.8 pF, 13,225 µm²): stab_vi 55.8/59.6/63.2° at slow for codes
    0/16/31, 63.2° at tt and 70.7° at fast (code 0; schematic, H2's runs).
58. **The model's block σ's from 100 seeds** (F4). With ten seeds each block σ was known to
    0.69–1.83×. benches/model_run.py now takes seeds 1001–1100; the seeds' bandgap and loop decks
    take one `.dc temp` sweep from 125 C down (one operating point from scratch, not two) and
    fall back to two sweeps by themselves where it fails (2 of 100 seeds at tt, 3 at slow; the
    two ways agree to 2.5 nV on VTAP). On the cells of 889c6b4 at tt, extracted: σ(VTAP) 2.18 %
    (M1's hand figure for one Q1 instance 2.2 %), slope 68.7 ppm/K, EA offset 1.77 mV, copy
    0.18 %, mirror common/each 0.14/0.15 %, segment 0.35 %; the population's 99.73rd percentile
    2.90 % tt, 2.78 % slow, 2.97 % fast. Cost: ~9 CPU-min a corner (2.4 before).
59. **The model's spread against whole-circuit samples** (F4, M3). agree_pp cannot fail (the model
    recombines its own transistor run). The row model_spread sets the population's untrimmed σ of
    IOUT0 (code 16, 27 C, 3.3 V) and its slope σ (−40..125 C) against the record of `make mc300`,
    samples that share no run with the model, as r = σ_model/σ_samples. With m = 100 seeds (each
    block σ an rms about zero, m degrees of freedom; a sum of such terms has at least m) and n
    samples, sd(ln r) = √(1/2m + 1/2(n−1)); the row holds |ln r| ≤ 3 sd: 0.78–1.28 at m = 100,
    n = 300 (0.74–1.35 at n = 100); a correct model fails in ~0.3 % of draws, a model at half or
    twice the truth lies 8.5 sd out. The record names the circuit it ran on (sha256 of the leaf
    netlists without comments, the parents, the fixture, the register's RTL): a record of another
    circuit, of none, or of fewer than 100 samples gives no figure and the row fails. Planted
    faults halving and doubling σ(VTAP) fail (tests/test_model_spread.py: z −8.3, +4.9). On
    889c6b4's cells (100 samples): ratios 0.827 (σ) and 0.822 (slope), z −1.89/−1.96: the model
    carries about two thirds of the whole circuit's variance; the first place to look is what
    the block benches leave out (the bandgap bench's stand-in for hr_ea's IBN diode, the loop
    bench's ideal VTAP).
60. **What 30 samples can and cannot show** (issue 12, part 4). Seeds 1–30 read σ 1.65 % where
    1–300 read 2.60 % (889c6b4, tt): with 29 s²/σ² ~ χ²(29), P(s ≤ 0.635σ) = 0.0018, about 1 in
    560. They can show that those 30 fixed parts meet each row, repeatably, so that a change that
    moves all parts fails them; with all 30 passing, the failing fraction is below 9.5 % at 95 %
    confidence. They cannot show a yield (99.73 % at 95 % needs 1108 passing parts), cannot pin σ
    (0.74–1.26× at 95 %), and a row met by all 30 is met at about 2σ (the largest of 30 normal
    draws). The trimmed rows' margins and the model's population rest on the 100-seed σ's and
    their check against mc300's samples.
61. **The trim's verify bound.** The verify was ±1 %, the trimmed_1pct row itself, leaving nothing
    for the tester's own error. Now ±0.8 %: 0.2 % for the tester, and above half the string's
    largest step (1.40 % nominal; 1.388–1.414 % over 100 samples), so a verify never rejects a part
    that a step could not mend. A part between 0.8 and 1 % is corrected once
    (tests/test_trim.py). Over 100 samples (889c6b4, tt) the trimmed error read 0.0027–0.6945 %,
    so no sample moved. outputs_1p5pct is not the verify's row (it reads IOUT0 only).
62. **`make run` failed on a fresh clone** (build/layout/hr_bgamp.gds missing): `run` now depends
    on `layout`; tests/test_clean_tree.py clones the committed tree into a temporary folder with
    an empty HOME and runs `make run` (33 s on 889c6b4's tree), run by `make clean-tree` in `make
    test`. The trim's ngspice adapter (NgspiceDut, SimError, NO_OP_FALLBACK) moved from
    horiref/trim.py to benches/ngspice_dut.py; horiref/ keeps the procedure and its measure/set
    interface (`python3 benches/ngspice_dut.py DECK PROBE` replaces `python3 -m horiref.trim`).
63. **The 1 MHz shift was the drawn amplifier's M7 gate** (F2). The drawing of 889c6b4 put 20 fF
    from OUT, 9 fF from KICK and 7.5 fF from VSS on P7, held to VDD by only 0.34 pF against MP7D's
    ~54 kΩ at −40 C (corner ~9 MHz): P7 carried 12 mV of 1 MHz and VBG 33 mV, which the core and
    the amplifier rectified (extracted 0.209 % at slow against 0.060 % on the schematic). Fix:
    P7 drawn on M7's gate bar, leaving by one vertical right of the pair, its track between NP
    and a VDD shield on the OUT side; CP7 raised to 51 µm × 51 µm (~3.9 pF) over the VDD well
    (extracted: OUT 15.3, VSS 12.3, KICK 8.2 fF on P7). It costs the bandgap loop 3.4° and
    3.7 points of bg_step overshoot against 0.34 pF (slow; stab_bg 73.1–75.3°, bg_step 2.3–3.4 %
    extracted). At slow, 1 MHz: VDD − P7 11.9 → 2.9 mV, VBG 32.9 → 8.0 mV of RF (H1's scratch
    copies of the emi deck on 889c6b4 and 3c21d4e). 1.9 pF gave the same settled shift with 14 mV
    on VBG; 3.9 pF was kept.
64. **The drawn core started late and rang** (M2, F3; commit 3db05f0, drawn): the startup row at
    slow read 0.27–8.11 % in 10 samples (6 over 1 %), startup_slow_hot up to 1.68 %, and the emi
    bench's RF-off window (then 30–40 µs) drifted 0.46 % at slow. A probe of the nominal slow
    start-up: during the kick M7 mirrored it 17:1 while P7 (3.9 pF) sat 0.11 V below its working
    level, so VBG shot to 1.79 V at 11 µs; the tail was still off (NP at 2.44 V), so the first
    stage could not hold N1, which fell to 0.35 V and took ~15 µs to return: VBG +12 % at 20 µs.
    Fix (H4, c324d18): in hr_bgamp, MNS (0.5/20 µm, gate KON = hr_startup's Y) sinks ~1 µA from NP
    through the ramp and the kick, so the tail and pair run before VBG rises; MP7X (4× MP7D)
    through SP7 (2/1 µm, gate KONB) beside MP7D while kicking, so M7 mirrors the kick at 17/5
    (VBG's first peak 1.39 V); both are off in operation (KON at 0 V, KONB at VDD). hr_startup
    exports Y and its inverse. Sizes from scratch copies of the drawn start-up decks: a 1/5 µm
    sink made the comparator re-trip (5.5 %), 0.5/40 µm gave 5.4 % and 0.5/10 µm 2.7 % at 125 C;
    a 2×, 6× and 8× diode gave 0.89 %, 1.04 % (seed 24) and 1.49 % at 125 C: the chosen pair is a
    point, not a plateau. After (drawn, H4's runs): startup at slow 0.0025–0.20 %, tt 0.13–0.25 %,
    fast 0.04–0.11 % (10 samples each), startup_fast_cold 0.001–0.026 %, startup_slow_hot
    0.19–0.93 % (30 samples; 10 over the 0.5 % aim). Left: after the kick the bandgap still
    approaches slowly (at ss, −40 C, 3.3 V: −4.2 % at 14 µs, +0.26 % at 28–30 µs, settled by
    ~38 µs), mostly because SNP opens while the amplifier's self-bias loop (R8) settles (SNP held
    closed: the 30–40 µs drift 0.167 → 0.051 %), the rest N1's large effective capacitance (M6's
    gate and CC) charged by tens of nA. So the emi bench's RF-off window moved from 30–40 µs to
    40–50 µs (RF on at 50 µs, RF-on average 60–70 µs; ~17 % more steps a run): at 1 MHz the drift
    fell to 0.001/0.023/0.001 % and the shift to 0.006/0.004/0.011 % at tt/slow/fast (scratch
    copy of the bench on h4 with main, 08:30 UTC). A settled start by 30 µs at slow, and the
    hot row's 0.5 % aim, stay open: the lever is hr_bgamp's second stage (M7 no longer following
    the tail, a smaller N1), not tried in this issue.
65. **The trim transients stopped unsettled at slow** (commit 11207fa, `signoff sim ... trim_mc
    --corner slow --samples 2`: "IOUT0 not settled", 9.2198 µA over 40–50 µs against 9.2146 µA
    over 50–60 µs, 0.057 % against the bench's 0.02 %). A probe of the same deck to 120 µs: IOUT0
    overshoots to 9.241 µA at 35 µs, while BYPB finishes releasing the bypass, and settles to
    9.2157 µA by ~55 µs. Fix: the trim bench's transients run to 70 µs and average 60–70 µs
    against 50–60 µs (0.008 % apart on that probe); op_run.py's and headroom_run.py's seeding
    transients likewise run to 70 µs (op_run averages 68–70 µs). The same two samples then met
    trimmed_1pct (0.19–0.23 %) and outputs_1p5pct (0.28–0.65 %), and rout at slow 0.004 %. Cost:
    one sixth more steps in every trim transient (trim_mc, total, the model's own trim). The
    cause is note 64's slow mode; the lever is the same.
66. **Two start-up repairs were built side by side** (H4 in hr_bgamp, H5 in hr_startup, each alone
    from commit 3db05f0) and one was kept. H5 sank the start-up's bias current from NP through a
    new port while Y was high (and slowed the bypass release to 1/12 of MSP): startup at slow
    0.16–0.55 %, startup_slow_hot 0.044–0.87 %, and the emi RF-off drift 0.016/0.037/0.021 %
    at slow, tt and fast; but with KICK open the NP sink alone
    started the core, so the planted fault kick_left_open no longer failed startup_static, and a
    larger sink lost the hot corner (2×: 1.31 %, 6×: 2.9 % at ss, 125 C, sample 2). H4's repair
    (note 64) kept the fault failing (three equilibria) and read 0.20 % at slow: kept. H5's
    branch stays unmerged; its figures are its own runs (drawn, commit 4a0de3d).
67. **The EA's rectified offset against the signed model** (`make emi-model` on b03c8b5, drawn,
    doc/records/emi-model.txt; the bench's later windows of note 64). At 1, 3 and 10 MHz at tt,
    slow and fast every transient offset has the model's sign and lies under its magnitude
    (−0.069..+0.017 mV against −0.117..+0.054 mV), but only 3 of 9 points lie within the
    factor-of-2 band that tools/emi_model_table.py sets (slow 1 and 3 MHz, tt 3 MHz): the model
    runs 2–3× high at 1 MHz at tt and fast and 3–7.5× high at 10 MHz, where its C_T term
    (Y·v_CM) is nearly all of it. With the tail gate filtered (F1) the gate term fell from
    ~0.8 mV to 0.04–0.06 mV at 1 MHz, and the output shift is 0.0004–0.013 % at every point. The
    six points outside the band stay listed as misses in the record; open: the C_T term's
    figures (EA_C_TAIL_EXTRA and EA_C_TAIL_WIRING in horiref/emi.py, taken from the drawing before
    issue 12) against the redrawn hr_ea.
68. **The CI run of d5a75fd: total without a value at slow, and the model's stretch missed.** (1)
    total's KLU transient at slow (code 23, 2.7 V, −40 C) stopped with "timestep too small" in Q1
    at 3 µs; the bench reran it on Sparse 1.3 (note 43) and printed a figure (0.568 %), but the
    failed simulation stood in its output and signoff gave the run no value. Fix: total runs every
    transient on Sparse 1.3 (about four times its KLU time, note 41); trim_mc keeps KLU and the
    rerun. (2) model_total_error, the 99.73rd percentile of the model's population, read
    3.14–3.38 % against its 3 % stretch (3.38 % at fast; 2.74–2.94 % with ten seeds): the 100-seed
    σ's are larger (note 58), and the model still carries only about two thirds of the
    whole circuit's variance (note 59), so the true figure is higher still. It is a stretch row:
    written in signoff/pending as a comment, with this figure.
69. **The working history of issue 12 was folded into one commit.** The commits that notes 49–68,
    the README, doc/review.md, signoff/pending, cell comments and the records doc/records/mc300.txt
    and doc/records/emi-model.txt name for issue 12's runs (dc3b123, 392d3c3, 4f537cc, 9b2aad3,
    8d9ab17, a6dd010, aa429ce, 3c21d4e, 3db05f0, c324d18, 4a0de3d, 11207fa, b03c8b5, d5a75fd,
    22a99ea) were made in a working tree whose history reached this repository as one commit,
    c04e866 (the same files); those hashes are not in it. Each figure keeps the name of the run
    that made it. mc300's record names the circuit it ran on by its sha256 (the leaf netlist
    without comments and the parents), and the CI row model_spread refuses a record of another
    circuit, so a CI pass on this tree shows that record to be of these cells. The CI run of this
    issue's last commit (README) reproduces the signed-off figures on this tree.
70. **vi_phase_margin at slow, code 0: 54.7°, the 55° aim missed by 0.3°** (CI run of d5a75fd,
    hr_ea drawn; 55.8° on the schematic, note 57). The loop's second pole is the EA's mirror
    (MP3..MP6 with their cascodes) and the first is CG against the EA's output resistance, so a
    larger CG (about 120 µm × 120 µm, ~21.6 pF, +9 %) would buy the 0.3° at some speed of the
    loop's settling. Not taken in this issue: any change to a cell changes the circuit's sha256
    and so voids mc300's record (note 69), whose rerun costs about 70 min on 8 cores; issue 13
    changes hr_bgcore and reruns mc300, so CG (or the EA's mirror pole) moves with it. The
    specification's row (vi_phase_margin ≥ 45°) is met with 9.7° to spare.
71. **The 1 MHz EMI at the seven crossings, drawn** (`make crossings-emi` on c04e866,
    doc/records/crossings-emi.txt): output shift 0.001–0.030 % (worst at ss_hot_2v7, ss and 125 C,
    run at 3.3 V as the emi row is: −0.030 %, where the RF-off halves still drift 0.060 %:
    the slow mode of note 64); VDD − IBNF 1.9–2.5 mV against VDD − IBN 12.6–14.4 mV, VDD − NPF
    1.3–1.7 mV against VDD − NP 7.8–9.2 mV, VBG 7.8–10.0 mV of RF. Every crossing is under the
    issue's 0.1 % goal; with the three corners (note 67) the drawn core's 1 MHz shift is at most
    0.030 % over the ten cases.
72. **CI's benches at the ceiling** (CI run of 1be2a2e, README): 196.6 CPU-min of bench runs and
    2.9 of planted faults, 199.5 against architecture.md's 200. total on Sparse 1.3 took 6.6 min,
    not the four times KLU's 7.3 min that note 68 expected from note 41 (no reason found; the
    figure is the run's). Issues 13–15 add HBT units to every whole-circuit run and new rows,
    so they must first take time out of the long benches (emi's 100 MHz runs step at 1/25 of
    the RF period through the 50 µs before the RF starts; trim_mc; model).
73. **The emi bench's step: a cap through the start, truncation-error control under RF** (M4,
    issue 13). Every emi run stepped at 1/25 of the RF period from t = 0, so at 100 MHz the 50 µs
    before the RF took 0.4 ns steps (13.5 min a run at tt in the CI run of 1be2a2e, the longest
    runs of CI). A scratch copy of that run's deck with a 40 ns cap throughout (1/25 of the 1 MHz
    period, which the 1 MHz runs have always used through the same ramp and start-up) took
    6.5 min on the same machine under load: ngspice's truncation-error control set 28 points a
    period over the RF-on window (median step 0.34 ns, longest 0.55 ns), the RF-off halves read the
    same to five digits (9.97929 / 9.97904 µA), the RF amplitudes at every node within 0.3 %, and
    the output shift 0.0196 % against the fixed step's 0.0097 %: the figure's numerical
    uncertainty at 100 MHz is about 0.01 pp, 1 % of the limit. benches/emi_run.py now caps every
    run at 40 ns, counts the time points over the RF-on window's whole periods, prints it
    (points_per_period), and below 25 a period runs the transient again at the fixed 1/25 of the
    period (fixed_step = 1). At 1 MHz and below the step is the fixed one, as before.
74. **Issue 13's first landing failed and was taken back to a branch** (the CI run of a940158 on
    the unit array and IPTAT; branch i13, whose own notes, 75–81 since it landed, record its runs). Cause: with Q1 as six units, Q2 as 48 and 30 IPTAT copies the
    whole circuit settles later at slow: 7 of 30 trim_mc samples at slow, 27 C, 3.3 V moved
    +0.024 % between 50–60 and 60–70 µs against the bench's 0.02 %, and total at slow gave no
    value; the model bench read device paths inside the core that the extracted array names by
    number. Main keeps the cells of issue 12. Fix (open, issue 13): the settling at its cause
    (note 64's lever, hr_bgamp's second stage), the model's probes beside the core (on i13),
    then the landing with its CI. Also this session: doc/records/crossings-emi.txt, cited by
    note 71, was left out of its commit and is now committed; the emi bench's step check has a
    test with known answers (tests/test_emi_steps.py).
75. **IPTAT's model: 5 VT ln 8 / R1 alone misses by up to 2.2 %** (h13c, horiref/model.py eq. 5).
    An ideal-loop core of the kit's devices (tests/cases/ptat_core_check.sp: 6 / 48 / 30 unit
    npn13G2, hr_bgcore's rppd sizes, PC at 0.85 V, typ libraries; run by hand, not the project's
    cells) carries 7.83 / 10.06 / 13.21 µA at −40 / 27 / 125 C, slope 3270 ppm/K at 27 C. The
    plain law reads −0.4 to −2.2 % low (3168 ppm/K); with the kit's tnf alone +0.3 to +1.1 %. Cause:
    three terms the plain law leaves out, each from the card: NF(T) = nf (1 + tnf ΔT) (+0.6 % at
    27 C), the copies' base current taken from Q1's branch, 6/β on Q1's collector and 5/β in the
    log (−1.2 % at β 637, 27 C; β falls from 1105 to 419 over −40..125 C at Q1's 0.33 µA a unit,
    so it takes ~60 ppm/K off the slope), and the pair's reverse Early effect (ver = 5.3 V: ΔVBE
    needs ΔVBE·k_e/ver more, +0.58 %). Fix: eq. 5 carries all three and the copies' forward Early
    term (vef): within 0.08 % of the transistors at every temperature, slope 3265 against 3270
    ppm/K. The unit areas alone give σ 6.35 % (M1's figure): 3σ 19.3 %, but eq. 5 is not linear
    in them (1/(1 + e_1), the log), so the 99.73rd percentile of |IPTAT(27 C)/10 µA − 1| is 20.9 %
    and 99.64 % of 10⁵ parts meet ±20 % (the hand fixture tests/cases/model_bg_out.txt, nominal
    10.054 µA; no measured σ of VA − VB yet: with 1 mV assumed, 21.7 % and 99.52 %, slope σ
    68 ppm/K). So k = 6 holds the window at 3σ only to first order; the measured σ of VA − VB and
    of R1 from the 100 seeds, once the cells land, decide it.
76. **hr_bgcore's HBT array, drawn: the first LVS found 17 unit bases open** (layout branch h13b,
    `signoff extract signoff/horiref_core.toml hr_bgcore`). Cause: the drawing's loop over unit
    rows laid each row's VA and VE2 tracks in the channel above the row, but a unit's base stub
    runs down to the channel below it; every base of the bottom unit row and those of units whose
    row's tracks ended short of them floated. Fix: a row's base tracks lie at its centre + TRK −
    the row pitch (layout/hr_bgcore.py, TRK). Then LVS matched (134 devices, 6 ports; the 42
    dummies, all terminals on VSS, dropped). On the same run VA coupled 68 fF to VE2 through
    their adjacent tracks; a second VSS track between VE2 and VA cut that to 10 fF (VA's wiring
    126 → 144 fF in all, the rest now to VSS; signoff run --only drc,lvs,pex, build/h13b/so4).
    VA's wiring (144 fF) is now 8× VB's (17 fF), against CVA = CVB = 2 pF: a 6 % imbalance of
    the amplifier's two input loads, on top of the copies' own junction capacitance on VA.
    The dummies, first drawn as whole npn13G2 with all four terminals on VSS, passed LVS (netgen
    drops shorted devices) but stayed in the extracted netlist: 126 HBTs. A dc sweep of the core
    alone (extracted, tt, 27 C, VA = VB found by sweeping VBG, PC held at 0.75 V; a plain deck in
    build/h13b/sim, not a signoff bench) took 101 s with them and 8.2 s without, the figures the
    same. Fix: the dummy is the unit's shapes without its emitter window (EmWind), its bars
    shorted on Metal1 (with 0.05 um round the contact bars, CntB.h1, which the kit's deck waives
    inside a device only): 84 HBTs extracted, the sweep 8.9 s, DRC clean, LVS 134 devices
    (build/h13b/so6).
77. **The unit array's gain, from 100 seeds** (M1; helper h13a, schematic, tt, 3.3 V; the model's
    bandgap seeds 1001–1100 as benches/model_run.py draws them, model_bg.sp at −40/27/125 C with
    IPTAT recorded, run by a scratch copy of its run_bg in build/run/mc). Before (cells of
    9d7d176, one Q1 unit): σ(VTAP) 2.47 %, slope σ 82.0 ppm/K (note 58's 2.18 % and 68.7 ppm/K
    were the extracted core of 889c6b4). After (k = 6, l2 = 443.2u): σ(VTAP) 1.13 %, slope σ
    30.9 ppm/K: 2.2× and 2.7× less. The √6 = 2.45 of M1 is not all there because the array is
    no longer nearly all of it: the seeds' VA − VB at 27 C is 0.72 mV rms (hr_bgamp's pair; the
    first measured figure that note 75 asked for), ×(1 + R2/R1) ≈ 9.4 onto VBG = 0.62 %, and the
    array's hand figure VT·10 %·√(9.26²/6 + 8.26²/48)/VBG = 0.94 %: RSS 1.13 %, as measured. The
    amplifier's offset is now ~30 % of σ(VTAP)²; the next step on σ is its pair, not more units.
    IPTAT(27 C): σ 6.35 % (M1's 15.6 %/√6 = 6.37 %), slope σ 43.1 ppm/K; the seeds range
    −16.7..+20.1 %: seed 1099 lies 0.09 % over the +20 % window (one in 100, ~3.2σ), as note 75's
    model foresaw (99.64 % inside).
78. **The bandgap's operating point failed with hr_ptat's first draft** (bandgap deck with the
    IPTAT load, tt, schematic, l2 = 437u; build/run/tune/a): Newton, gmin and source stepping
    all stopped with VBG at 66 nV, the zero state (the .dc temp sweep of the same deck then
    converged). The draft had MB2 at 1u/2u, the PC clamp and the rhigh bias resistor. Each of:
    the clamp removed, the bias resistor in rppd, the clamp at 1u/2u, or MB2 at 4u/2u (the final
    size, chosen for PC, note in hr_ptat) converged; the cause was not isolated. With the final
    cell the op converges at tt in bandgap, ptat, stab_bg, bg_step and in all 100 seeds (each on
    its single sweep from 125 C). The slow and fast corners were not run.
    bg_startup at tt, 10 samples (`signoff sim sweeps/crossings.toml bg_startup --schematic`): the
    supply sweep (a) stopped at VDD 1.27 V in samples 5, 7, 10 and their zero-state op (b) failed
    (build/run/bgs_tt). Cause: the zero-state nodeset did not name hr_ptat's nodes, which sit
    where the bias stack turns on (~1.3 V). Fix: the nodeset names them (every node of the block
    at 0 V, as the deck says): (a) 10 of 10, (c) the ramp 10 of 10 (−1.39..+1.71 %), (b) 9 of 10,
    sample 8's zero-state op failing (build/run/bgs_tt2). The cells of 9d7d176 on the same bench
    and seeds: (a) stopped at 1.33–1.34 V in samples 4 and 5 (build/run/bgs_base); the tt
    samples of this bench were not recorded before (make blocks runs it at fast, −40 C).
79. **ptat.sp read IPTAT 37 % high over temperature after its transients** (tt, schematic,
    build/run/ptat_tt): the .dc temp sweep that followed the two ramps gave 13.7 µA at 27 C
    against 10.04 µA from the operating point just before it and from the same sweep without
    the ramps (slope 1333 ppm/K, linearity 41 %). Cause not traced (state that ngspice keeps
    from the transient into the next .dc). Fix: `reset` before the 27 C part; the deck's
    figures then agree with the bandgap deck's and the tuning runs (10.042 µA, 3254 ppm/K).
80. **k = 6 leaves IPTAT's ±20 % window a tail** (M1; `signoff sim signoff/horiref.toml model
    --corner tt --schematic` on the tree of 87fe68f). The model's population (eq. 5, the 100 seeds'
    σ's: σ(VA − VB) 0.72 mV, σ(R1) 0.38 %) gives IPTAT 10.045 µA at 27 C, σ 6.55 % (the seeds'
    own 6.35 %; M1's hand figure 15.6 %/√6 = 6.37 %), slope 3257 ppm/K with σ 49 ppm/K, and its
    99.73rd percentile of |IPTAT/10 µA − 1| at 21.1 %: 99.59 % of 10⁵ parts inside ±20 %. h13a's
    seeds put one of 100 (seed 1099) at +20.09 %. The same population's IOUT total error fell from
    2.90 % to 2.06 % (σ(VTAP) 2.18 → 1.13 %, slope σ 68.7 → 30.9 ppm/K; note 77): the stretch row
    model_total_error is met at tt there. Open in issue 13: k = 8 (σ ~5.5 %, 14 × 8 = 112 units,
    the drawn array 16 × 9) or a smaller share of the amplifier's offset in IPTAT, argued against
    the array's area and every bench's run time; the rows judge the samples as they come.
81. **With the unit array the whole circuit settles later at slow, and the CI run of a940158
    failed** (clean-clone `.ci/run`, SIGNOFF FAIL, not landed on main). (1) trim_mc at slow,
    27 C, 3.3 V: 7 of 30 samples stopped on "IOUT0 not settled" (sample 2: 9.07132 µA over
    50–60 µs, 9.07354 µA over 60–70 µs, +0.024 % against the bench's 0.02 %), 21 more on IPTAT's
    own settle check at 0.02 % (sample 1: +0.031 %; that bound is now 0.1 %, a tenth of IPTAT's
    tightest rows), and total at slow likewise: trimmed_1pct, outputs_1p5pct, total_error and
    the IPTAT rows from total gave no value at slow. The slow mode of note 64 (the amplifier's
    self-bias loop with RNP/CNPF once BYPB opens, and N1's large capacitance) now lasts past
    60 µs at slow; the array adds 36 unit junctions and ~144 fF of wiring on VA and 48 units on
    VE2 (note 76), not yet measured against the loop. (2) The model bench read R1 and β from
    device paths inside the core, which the extracted array names by number: it now reads them
    from two probes beside the core (not yet run on the drawn core). (3) The benches' CPU: 171.4
    CPU-min with the model stopped early; with the model's ~40 and the slow trims complete,
    ~220 CPU-min against the 200 ceiling (trim_mc 63.6 against 53.1, startup 18.1 against 12.7:
    the 84 HBTs cost every whole-circuit run ~20 %). Met in that run: startup_slow_hot 0.43 %
    (the 0.5 % aim), startup_fast_cold 0.034 %, emi_shift 0.025 %, iptat_value 12.2 % (fast),
    iptat_value_mc 13.1 % (30 samples, tt), iptat_compliance 0.014 %, iptat_isolation 0.00007 %,
    iptat_emi 0.016 %, the planted fault ptat_cascode_bias_low failing iptat_value. Next: the
    settling at its cause (hr_bgamp's second stage, note 64's lever), then mc300, then CI time.
82. **The slow mode after the start-up was the bias loop's doublet, with the bandgap loop
    crossing inside it** (M2, R8; issue 13). A whole-circuit probe (a scratch deck like
    startup_wave, writing VBG, VA, VB, NP, NPF, N1, P7, BYPB, VTAP, PC and IOUT0 to 150 µs; ss,
    two samples) found the same ring on main's cells and on the unit array: IOUT0 and VBG swing
    at ~28 kHz with a 6.5 µs decay (VBG +4.3 mV at 32 µs, −0.27 mV at 50 µs, +17 µV at 68 µs:
    16× a half period) from the kick on, through BYPB's release (schematic). IOUT0 moved between
    50–60 and 60–70 µs 0.014–0.024 % on the unit array at 27 C, 3.3 V, and at −40 C, 2.7 V
    0.011–0.018 % on the array against 0.010–0.016 % on main's cells, while the trim bench allows
    0.02 %: the array only nudged a margin that was already thin. Cause, from scratch copies of stab_bg at ss, 27 C, 3.3 V: the loop's phase fell
    to −117° at 25 kHz and came back to −98° at 100 kHz, a pole-zero doublet between ~5 and
    ~60 kHz, and the loop crossed at 55 kHz, inside it. The doublet is the amplifier's bias loop
    (R8): VBG → RB → IB → the tail → M1's half → M3C → MP7D → M7, 17 × half the tail into OUT, is
    positive feedback worth ~0.6 of the output node's conductance (the loop gain below the
    doublet fell 7.5 dB with it broken), slowed by RNP/CNPF and NP's and P7's capacitors. With
    IB fed from a fixed 1.09 V source instead of VBG the phase stayed at −86° to 60 kHz and the
    margin read 94°; with BYPB held low (RNP shorted) the doublet stayed (63°), so it is not
    RNP/CNPF alone. Fix: the bandgap loop crosses above the doublet's zero, where its phase has
    recovered: CC 1.0 → 0.5 pF (26u → 18u square, drawn at the same right edge so that N1's tab
    stays clear of the OUT track: the first redraw at the old corner shorted N1 to OUT, LVS found
    it). After, drawn: stab_bg 76.0 / 76.4 / 74.2° at tt / slow / fast (crossing 95 / 81 / 99 kHz;
    was 75.5 / 75.8 / 73.7° on the schematic with 1 pF), bg_step 2.4–3.0 %; the probe at ss, 27 C,
    3.3 V, four samples: 0.001–0.009 % between the two windows; trim_mc at slow, 8 samples, all
    settled (trimmed 0.06–0.64 %, outputs 0.17–0.74 %); startup_slow_hot 0.17–0.56 % in 30
    samples (sample 24 over the 0.5 % aim; 0.19–0.93 % on main's cells, 0.43 % worst in the CI
    run of a940158); emi at slow, 1 / 10 / 100 MHz: shift 0.003 / 0.010 / 0.009 %, iptat_emi up
    to 0.012 %, the RF-off drift 0.009 % (all `signoff sim signoff/horiref.toml ... --corner slow`
    on this tree, drawn leaves extracted). On the schematic 0.7 pF left 0.006–0.014 % between the
    windows and 2 pF rang longer. The bias loop itself stays (it is what makes the tail track
    the core over corners); removing it would need a bias for M7 that does not follow VBG.
83. **The unit array's cost in CI, and three savings** (M4; issue 13; (2) stands, (3) was taken back). The CI run of a940158 put
    the benches near 220 CPU-min against the 200 ceiling, and its model bench did not finish a
    corner in its 30 minutes. Cause of the model's time: each of the 100 seeds of model_bg.sp
    (the bandgap with the drawn array, 84 npn13G2 whose self-heating the extraction leaves on,
    signoff/pending hbt_selft_extracted) took 15.0 s on Sparse 1.3, 8.9 s of it the operating
    point at 125 C through gmin stepping ("The temperature limiting function received NaN") and
    the rest the 166-point .dc temp sweep (seed 1010, tt, drawn; deck run by hand from the
    bench's folder); main's core took a few seconds. Savings: (1) KLU in model_bg.sp: 6.9 s, every
    figure the same within 2e-7 relative; the whole model bench at tt then took 25 min wall on a
    machine loaded with make mc300 (7 processes) and printed total_err_abs_pct 2.09 %,
    agree_pp 0.0006, IPTAT 10.044 µA and σ 6.56 % (its seeds' 6.36 %), yield 99.58 %;
    `benches/model_run.py spread` of its parameters against the new mc300 record: |z| 0.73
    (σ ratio 0.96, slope σ ratio 0.94). The bench's time-out was set to 20 min, under signoff's
    default of 30 (a misreading of `patience`; now 60 min, note 85).
    (2) startup.sp runs to 70 µs and takes its final value over 60–70 µs (was 100 µs, 80–100 µs):
    with the loop above its doublet (note 82) IOUT0 over 60–70 µs lies within 0.0015 % of its
    value at 140–150 µs (the probe of note 82, drawn, four samples; 0.0023 % in slow sample 19,
    note 85), against the rows' 0.5 % aim and 1 % limit; not probed at the start-up rows' own
    ss 125 C and ff −40 C. (3) op_run's seeding transient to 50 µs (was 70 µs): taken back after the CI
    run of 507e36a, where rout's operating point at slow failed from those seeds (note 85). No figure's definition changed; the
    trim benches' 50–70 µs windows stay (their settle check is the one note 82 was about).
84. **ptat.sp gave no figure at slow with the drawn leaves extracted** (helper h13d, `signoff sim
    sweeps/crossings.toml ptat --corner tt,slow,fast -j 2` on the tree of 3219f94 with the
    wrdata line added; hr_bgcore and hr_bgamp extracted, hr_startup and hr_ptat schematic):
    tt and fast printed every figure; at slow (ss, wcs, 2.7 V, −40 C) the compliance sweep
    (`dc vpin`) and the 27 C temperature sweep each stopped on a point where Newton (default
    itl2 = 50), dynamic gmin, true gmin and source stepping all failed (the sweep at −17 C, after
    23 points), and signoff took the run as failed. The same deck on the schematic at slow
    (`--schematic`) printed every figure (IPTAT 9.0417 µA, 3192 ppm/K). Cause not traced
    further: each operating point of the extracted netlist warns of a singular matrix at
    nodes between the split rppd segments of hr_bgcore's and hr_bgamp's resistors, and each
    sweep point at slow went through gmin stepping before the one that failed. Fix: Newton's
    limits raised to 1000 as in model_bg.sp (`.option itl1=1000 itl2=1000`; no device or
    source changed). Then all three corners give every figure (on 86baa9e: slow IPTAT 9.0412 µA,
    3192 ppm/K; tt and fast as before to the printed digits but for the fifth: tt slope 3254.1 →
    3254.2 ppm/K, compliance 0.0073932 → 0.0073921 %). The price is time: tt took 3.8 min, fast 2.5 and
    slow 11.0 (run folder file times) against about 70 s for all three with the defaults, the
    extractions included (a machine loaded by other runs, so no clean measure); ptat is no CI bench (sweeps/crossings.toml, `make plots`). The failed
    run's folder was overwritten by the rerun; its figures above are from its printed output.
85. **The CI run of 507e36a failed (SIGNOFF FAIL; issue 13 stays on branch i13)** (clean-clone
    `.ci/run`, 2026-12-24 20:29–21:13 UTC, 44 min wall). (1) trim_mc at slow, 27 C, 3.3 V, sample
    19: "IOUT0 not settled", 9.127208 µA over 50–60 µs against 9.129337 µA over 60–70 µs
    (+0.023 % against the bench's 0.02 %), so trimmed_1pct and outputs_1p5pct lack one of 90
    values; the other 29 slow samples settled. CC 0.5 pF (note 82) cut the ring that the probe
    saw in its four samples to 0.001–0.009 %, but not in every sample: a second slow part of
    the settling is left. The probe of note 82 on samples 1–19 (slow, 27 C, 3.3 V, drawn, on
    7452705's cells) reproduces it: 18 samples move 0.0004–0.009 % between the two windows,
    sample 19 0.0235 %, and its waveform is the same ~30 kHz ring with a larger residue (VBG
    +6.7 mV at 30 µs, −0.49 mV at 46 µs, +37 µV at 64 µs: ×14 a half period). So the doublet's
    mode is still there; the smaller CC only cut its residue in most samples. The cure is the
    bias loop itself: M7's share must stop following VBG's self-bias through the slow RNP/CNPF
    and P7 path (hr_bgamp's second stage, note 64's lever), which redraws hr_bgamp.
    (2) rout at slow: the operating point seeded from op_run's shortened 50 µs transient failed
    (Newton, gmin and source stepping; singular-matrix warnings at hr_trim's n2_6 and at a device
    of hr_ea), so output_compliance, iptat_compliance and iptat_isolation lack their slow value:
    the 70 µs seeding transient is restored. (3) The model bench stopped at all three corners on
    the 20 min time-out set in note 83 (tt had 97 of its 100 seeds done): now 60 min. (4) The
    benches' CPU (sum of each run folder's file-time span): trim_mc 89.1, model 59.9 (cut at
    3 × 20 min), emi 38.9, startup 17.0, linereg 14.1, startup_static 12.8, total 10.9, rout 5.7,
    trimdac 5.1, whole 4.0, kick 3.0, bg_step 2.2, stab_vi 1.4, idd 1.1, logic_flow 0.8: 266
    CPU-min against the 200 ceiling with the model incomplete (main's cells: 199.5 in the CI run
    of 1be2a2e, trim_mc 53.1 there). The unit array costs far more than note 81's ~20 %: trim_mc
    +68 %. The HBTs' self-heating (left on by the extraction, signoff/pending
    hbt_selft_extracted) is not that cost: the probe's 150 µs transient (slow sample 1, 27 C,
    3.3 V, drawn) took 23.0 s as extracted and 23.6 s with selft=0 added to the 84 HBT lines of a
    scratch copy, both through gmin stepping at the start, IOUT0 0.0026 % apart (the pending
    row's estimate: ~0.004 %). Where the time goes is not yet measured. Next: the cost at its cause — fewer, larger Q2 instances (48 → 12 of Nx = 4
    would raise the array's share of σ(VTAP) by ~13 %, Q2 being 9 % of the array's variance) and
    the copies likewise, weighed against IPTAT's σ — then the slow sample's settling, then the
    landing. Met in the same run: every other row at every corner (emi_shift_stretch worst
    0.0185 % at tt, 100 MHz; untrimmed_spread ±3.7 % at 3σ of 30 samples), the planted faults
    (4 of 4). The second configuration (horiref_core) was not reached: `make signoff` stops at
    the first configuration that fails.
86. **The model bench's seeds spent their time in the temperature sweep's path, not in the
    circuit** (M4; issue 13; helper h13e). The model bench took 25.2 min a corner (reference run:
    `signoff sim signoff/horiref.toml model --corner tt` on 74a8557, drawn leaves extracted, its run
    folder's file times), 20.2 of them in the 100 mismatch seeds, ~9 s of each seed's ~12 s in
    model_bg.sp. Where (seed 1011, tt, drawn, the run's deck by hand, one process, build/h13e/probe):
    its one `.dc temp 125 -40 -1` cost 8608 Newton iterations and 11.9 s. Sweeps over sub-ranges
    put 2216 iterations in the first point (gmin stepping from scratch), 20–110 per 5 K down to
    75 C, ~4900 over 75–65 C and 4 a point below. Over 95–69 C BYPB (held to VDD by a 0.5 µS
    PMOS) wandered 3.292–3.316 V from point to point with 4.8 nA of KCL left at the node (the
    PMOS's current, no other device above 1 pA) until Newton failed at 67 C ("singular matrix"
    at hr_ptat's VCAS) and gmin stepping started again: a false convergence of the KLU factors
    reused along the sweep, for on Sparse 1.3 the same sweep held BYPB at 3.29998 V and took 4
    iterations at every point (its first point then 6177). Each point also costs ~25–30 ms outside
    Newton, the temperature update (the V-to-I deck, without HBTs, ~1 ms), so 165 points cost
    ~4 s however well they converge. Operating points from nodesets are chaotic: seed 1011 at
    125 C from the nominal 125 C solution took 4278 iterations and 23 s (gmin stepping), from the
    nominal 27 C one 40. Steps from a converged point: up 55–98 K in ~12–21 iterations; down 11 and
    17 K (11 of 11 seeds) and up 165 K (7 of 8) into gmin stepping, 25–55 s a seed; down 4 and 6 K
    (25 of 25) not. Fix (benches/model_bg.sp, model_vi.sp, model_run.py): the nominal run writes
    its node voltages at 3.3 V on its down sweep, and each seed starts from those at −40 C as
    nodesets and steps up, −40 → 27 C and −40 → 15 → 70 → 125 C (6 points), at reltol 1e-6 (each
    jump ends on a Newton step within reltol: at 1e-4 the V-to-I deck's loop error came 1.4 µV
    off), with its one supply as `.param vdd` instead of alterparam and a re-parse (0.3 s bandgap,
    0.5 s loop). Where that path fails an analysis or a check the deck runs as before (one sweep
    from 125 C, then two), noted beside the log; the transient-op fallback stays off. After
    (`tools/model_seed_paths.py`, build/h13e/final_{tt,slow,fast}, drawn, this machine shared with
    two other helpers): 100 of 100 seeds at each corner on the short path, none through gmin
    stepping, a seed's bandgap 0.83–1.57 s CPU (mean 1.15–1.18) and loop 0.77–1.42 s (mean
    1.06–1.09) against 6.2–13.6 s and 1.5–3.7 s on the path before (seeds 1001–1012). Records against the path before, seeds 1001–1012, worst
    of −40/27/125 C: tt VTAP 2.0e-8, IPTAT 7.8e-8 relative, VA − VB 1.5 nV, loop error 0.19 µV,
    copy ratio 1.6e-9; fast 1.0e-8, 3.6e-8, 0.9 nV, 0.19 µV, 1.1e-9; slow 1.8e-8, 6.7e-8, 1.1 nV,
    0.19 µV, 1.8e-9 but for seeds 1003 (VTAP 8.0e-6, IPTAT 5.0e-5) and 1008 (5.0e-7, 4.0e-6),
    where the path before is the one that is off: against the same deck on Sparse at reltol 1e-8
    the path before is 8.0e-6 and 5.0e-5 (1003), the short path 8.9e-9 and 1.7e-8 (its VBG 9 µV
    off along the KLU sweep, within reltol 1e-4). At tt all 100 seeds against the reference run's
    own logs: VTAP 2.0e-8, IPTAT 7.8e-8, VA − VB 1.5 nV, loop error 0.30 µV (the 1 K sweep's own
    error: 0.001–0.30 µV against reltol 1e-8 in 6 seeds, the short path's < 1 nV). The whole bench
    at tt (`signoff sim signoff/horiref.toml model --corner tt -j 1 --out build/h13e/model_tt` on
    a3aa0fb, drawn, the same shared machine; run folder's file times): 10.0 min against 25.2 —
    nominal runs 63.5 s (58.3), seeds 313 s (1210: 3.13 s a seed against 12.10), noise 9.2 s
    (7.3), transistor run 216 s (235); no seed fell back or went through gmin stepping. Every
    figure as the reference run printed it but total_err_abs_pct 2.09143 → 2.09142 %,
    pop_median_err_pct 0.88293 → 0.88291 %, p_sigma_vos_ea_uv 1642.06 → 1642.12,
    p_sigma_vos_ea_drift_nv_per_k 1183.64 → 1183.11 and p_sigma_ea_inp_inn_uv 1656.04 → 1656.11
    (the loop's 1 K sweep's own error, above); model_spread now prints (|z| 0.725; the reference
    run's mc300 record was of the older format and gave none). Not run: the whole bench at slow
    and fast (their seeds only, above). Left as they were: the nominal runs (six sweeps from
    scratch, ~1 min a corner), the string and distribution decks (~1 s a seed, mostly parsing;
    the distribution deck's re-parse 0.16 s) and the transistor run (trim_run.py total, ~3.6 min).
87. **Issue 13's CI cost at its cause, and the slow mode measured past** (M4, M2; issue 13). Where
    a whole-circuit transient's time goes (scratch copies of the probe deck of note 82 cut to
    the trim bench's `tran 100n 70u`, slow, 27 C, 3.3 V, sample 19, one process each, four at a
    time): as extracted 12.1 s (1,025 accepted points); hr_bgcore's schematic in place of its
    extraction 14.1 s; the same with the 84 unit HBTs lumped into 10 instances (timing only)
    8.8 s; every leaf schematic 9.3 s. So the unit array's HBTs are ~37 % of a whole-circuit
    transient, and the extraction's capacitors are not the cost. The step cap, not the array,
    is the bench's lever: 200 ns (was 100 ns) gave IOUT0 over 60–70 µs the same to 2e-7 with 25 %
    less CPU (9.1 s; 400 ns and 1 µs took more rejected steps for little gain). Changes, none
    to a cell or a figure's definition:
    (1) benches/trim_run.py: each measurement's step cap 200 ns; op_run.py's seeding transient
    the same. (2) The trim benches measure over 70–80 µs against 60–70 µs (was 60–70 against
    50–70): the slow mode after the start-up (note 85; slow sample 19: IOUT0 +0.62 % at 32 µs,
    −0.045 % at 48 µs, +0.0035 % at 66 µs, ~30 kHz, each half period ~13× smaller) leaves its
    second lobe on 50–60 µs. trim_mc at slow, 20 samples, on this tree before (3): all settled,
    sample 19 trimmed 0.60 % (`signoff sim signoff/horiref.toml trim_mc --corner slow
    --samples 20`, drawn leaves extracted). (3) trim_mc programs its later codes through the
    register while the part stays powered, as the tester does: the transient stops at 80 µs
    (code 16 measured), the register's d inputs are altered to code 17, its load edge at 80.9 µs
    (benches/trim_reg.inc gains load edges at 80.9, 110.9, 140.9 and 170.9 µs) loads it, and the
    run resumes to 110 µs, and so on for the trimmed code and its corrections. Code 17 after 16
    settles within 10 µs of its load edge: slow sample 2's IOUT0 over 90–100 and 100–110 µs
    9.284896 / 9.284897 µA, against 9.284895 µA from a fresh transient at code 17 (70–80 µs). A
    sample costs one start and two or three 30 µs segments instead of three or four starts:
    32–36 s against 48–55 s a sample (slow, three samples at a time beside other runs; figures
    the same to 1e-4 pp: trimmed 0.31730 / 0.47653 / 0.23570 % against 0.31730 / 0.47654 /
    0.23580 %). One ngspice behaviour met on the way: at a `stop when time = 80u` of slow
    sample 2 ngspice-45 printed "doAnalyses: Too many iterations without convergence" in place
    of "pause requested", and the run then resumed normally (the comparison above is that
    sample); trim_run.py takes that line as the stop only right after ngspice's "condition met"
    line for the same time and with the transient standing there, and any other failure line
    still stops the bench. (4) total goes on the same way at each temperature: the code on its
    code sources (30 µs segments), the supply (VDD with VLOAD) by a 2 µs ramp from 1 µs after
    the stop (60 µs segments: after 2.7 → 3.3 V IOUT0 moved −0.017 % over 17–27 µs after the ramp
    and < 0.002 % from 27 µs on; slow, sample 2, a scratch copy of the deck), 27 C first so that
    the trim's powered part goes on to 2.7 and 3.6 V: 5 starts a corner instead of 17. total at
    slow: 124 s against 225 s (`signoff sim ... total --corner slow`, bf052f8 against 808e0f3,
    other runs beside both), every figure the same within 1e-4 pp (err_85c_3v3 0.90827 →
    0.90832 %, iptat_line 0.09823 → 0.09831 %); ngspice's line above came at 3 of its 17 stops.
    The model bench's transistor run is this same command. (5) op_run.py's linereg seeds both of
    its supplies from one start run (3.6 V to 70 µs, then a 2 µs ramp to 2.7 V and 60 µs more):
    linereg at slow, two samples, the same figures (0.01299 and 0.022118 %), 15–17 s a sample
    (41–42 s before, with more runs beside it); rout keeps its one start. trim_mc side by side at
    tt, three samples each, started together (74a8557 against 808e0f3): 47–70 s against 34–39 s a
    sample, the same figures. trim_reg.inc is one of the files that name the circuit
    (circuit_id), so make mc300 was run again (doc/records/mc300.txt).
88. **The bias loop replaced by a beta multiplier: found on the schematic, not adopted in issue 13**
    (helper h13f, R8, M2; branch h13f, commit 15ce323: cells/hr_bgamp.spice there, not on i13;
    schematic only, not drawn). Cause of the slow mode (notes 82, 85): the tail, and with it M7 (17 × M1's half),
    followed VBG through RB → MB → MBP → NP, a positive loop worth 0.97–0.998 of OUT's
    conductance at DC (stab_bg's gain at 1 Hz on the schematic: 77.5 dB at ss, 27 C, 3.3 V and
    102.9 dB at tt; 48.0 and 47.8 dB with the loop gone) and slowed by RNP/CNPF and P7. Fix (cells/hr_bgamp.spice of commit 15ce323): the tail's diode NP is fed by a beta
    multiplier, MBA (20/2) and MBK (8 × MBA, 160/2) with RBM (150 µm rppd, ~77 kΩ) and MPA (1 ×
    MPB): in weak inversion I·RBM = VT ln 8, the core's law for I(R1), so the tail and M7 track
    the core over temperature and the resistor corner without VBG; MBP is gone, RB → MB → MBI
    still sets IBN (2.0 µA, unchanged). MBS (2/2, a tenth of MB) ties the multiplier to VBG
    (0.10 of NP's 1.0 µA), so that it has no zero state with VBG up: without it three of seven
    RBM lengths found no DC operating point in a scratch stab_bg copy at ss, −40 C, 2.7 V. MPS
    (PMOS 0.5/5 from VDD into MBA's diode, gate KONB) starts the multiplier from power-up until
    the kick ends and replaces MNS; KON is no longer used inside the cell (port kept). Runs
    (`signoff sim ... --schematic`, before = the cells of ff000a5, after = commit 15ce323; the
    probe is /work/i13/build/probe/probe.sp as a deck bench in a scratch configuration):
    stab_bg tt / slow 76.85° at 100 kHz / 77.14° at 85 kHz → 87.35° at 112 kHz / 88.42° at
    93 kHz; the loop's phase over 1–300 kHz had its minimum −126.5° at 20–22 kHz (the doublet),
    now it stays within −92° to 100 kHz and falls only above the crossing (−112° / −117° at
    282 kHz). bg_step (bg_bias_loop_ringing) 2.88 / 3.88 % → 1.37 / 0.82 %; its VDD step's final
    VBG shift 35 / 46 µV → 15 / 8 µV. Probe at ss, 27 C, 3.3 V, nominal and samples 1–19: IOUT0
    over 30–40 µs +0.02…+0.17 % from its 140–150 µs value (the ~30 kHz ring, VBG +4.2 mV at
    25 µs, −0.19 mV at 41 µs nominal) → +0.003…+0.004 % (one slow approach, no ring); 50–60 against
    60–70 µs −0.0026…+0.0003 % → +0.0001 % in every sample; 60–70 against 140–150 µs ≤ 0.0008 % →
    < 0.00005 %; σ(IOUT0) over the 19 samples 1.12 → 1.13 %. startup at slow 0.35–0.53 % →
    0.007–0.022 % (10 samples); startup_slow_hot 0.047–0.36 % → 0.0011–0.067 % (30 samples);
    whole at tt 0.082 → 0.076 %; idd at tt 45.97 → 46.70 µA; startup_static one equilibrium at
    tt / slow / fast before and after (the amplifier's drive at VBG = 0: 41 / 47 / 33 →
    27 / 29 / 22 µA). emi at slow, 1 MHz: emi_shift 0.0130 → 0.0144 %, the RF-off drift
    0.0088 → 0.0004 %, iptat_emi 0.016 → 0.048 %; VDD − NP carries 16.1 mV of RF (5.1 before),
    NPF 1.05 mV (0.39). Operating point (scratch stab_bg copies, tt / ss / ff × −40 / 27 / 125 C
    at each corner's VDD): VA − VB −24…+13 µV (−33…+59 before), M6 4.5–5.6 × M4's current
    (3.7–7.4 before); over 27 points of VDD 2.7 / 3.3 / 3.6 V × temperature × corner one
    operating point failed (ff, 3.3 V, −40 C), as one did before (tt, 2.7 V, −40 C). The
    amplifier's own current at tt 6.3 → 7.0 µA (MPA's 1 µA; ≤ 8 µA), 8.9 → 10.4 µA at ff, 125 C.
    Failed on the way (each schematic, scratch decks): MNS left on NP beside the multiplier (its
    5.6–7.4 µA at full gate drive added to the multiplier's): at ff, 125 C, 3.6 V the tail ran
    at 10 µA against the kick's 5.3 µA; KICK rose to 1.40 V, 40 mV under TAIL, M1 went into
    triode, M2 held N1 high and VBG stayed at 0.68 V with the kick on (bg_step at fast); a
    latch-free kick needs the tail under the kick. A weak start-up instead (4 × 0.5/25 PMOS from
    VDD through an NMOS switch on KON into NBM, ~0.2–0.5 µA): the multiplier came up slowly
    through NP's 3.1 pF and the startup row at slow read 3.98–9.22 % (10 samples), 0.52–1.22 %
    at 125 C; MPS at 0.5/20: N1 back to its level only by 30 µs at ss, −40 C (sample 7); MNS at
    0.5/60 on NP: two re-kicks. The brief's other ideas, in scratch stab_bg copies at ss, 27 C,
    3.3 V on the cells before: MBP's gate filtered slow (10 MΩ, 10 pF, ideal parts): no dip
    above 1 kHz (89.7°), but the whole circuit then relaxed with re-kicks every ~6 µs in the
    probe (the tail's bias came too late after each kick); filtered fast (1 MΩ, 0.1 pF): no
    change (76.6°, −128° at 18 kHz); the loop made fast instead (RNP shorted, CNPF and CP7
    5 µm squares): 57.4° at 164 kHz, the doublet moved up into the crossing; M7's diode fed from
    an NB mirror (an 8/2 NMOS from NB into P7, M3C cut to a quarter): the operating point found
    was the latched kick (VBG 0.07 V). Open: the drawn hr_bgamp (layout/hr_bgamp.py) is still
    the old circuit, so every bench with the drawn leaves extracted runs without this fix until
    it is redrawn (MBA, MBK, RBM, MPA, CNBM, MBS, MPS in; MBP, MNS out; KON's pin); the new
    sample draws differ (devices added before others in the netlist), so doc/records/mc300.txt
    is of another circuit; not run here: trim_mc, total, linereg, rout, kick, model, emi at 10
    and 100 MHz, and anything drawn.
    Why not adopted here: the drawn hr_bgamp would have to be redrawn, and mc300, the model and
    CI rerun on it; and the cut is not finished: the amplifier's own current at ff, 125 C is
    10.4 µA against its 8 µA budget, VDD − NP carries three times the RF, iptat_emi at slow,
    1 MHz triples. The benches measure past the slow mode instead (note 87); the cure stays open
    in doc/review.md (R8, M2).
89. **The register never ran in a clone whose path had capitals** (issue 13; CI run of b185211).
    trim_mc's deck named the compiled register by its absolute path in d_cosim's `sim_args`, and
    ngspice lowercases a deck's text: in the clean clone /tmp/ci13b.Dgxn Icarus was asked for
    /tmp/ci13b.dgxn/..., printed "Unable to open input file", and the register drove nothing, so
    every code read as the power-up code 16 and the trim stopped on its own check ("the step
    I(17)/I(16) − 1 = 0.0000 % has the wrong sign") in all 90 samples. The clone of the run
    before (/tmp/ci13.0zzx) and every working tree here had lowercase paths, which is why it had
    not shown. Fix: the deck names the file alone (it runs in the file's folder), and
    ngspice_dut.FAILED now treats Icarus's "unable to open input file" as a failed run
    (tests/test_benches.py); trim_mc at tt, two samples, in a clone at /tmp/CapTest: trimmed
    0.59 / 0.61 %, no such line.
