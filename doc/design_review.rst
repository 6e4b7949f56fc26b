Second review of the plan: cases
================================

Cases found by reading the plan and the specification (no simulation was part of that reading),
each checked here by the shortest simulation that shows it. A case that held for the plan stays as
a row of the project's own configuration (``signoff/horiref.toml``) or on the pending list.

Case 1 — the start-up could let go below the diode voltage at -40 C
--------------------------------------------------------------------

*The case.* A start-up that ends its kick on VBG alone (at about 0.8 V) trips near 0.7 V on ff
silicon at -40 C, where the diodes carry almost nothing (VA - VB about 1.2 mV). A bgamp offset of
2 mV of the wrong sign outweighs that, and the bandgap can rest near 0.7 V with the outputs near
6 uA. Start-up was run cold only at ss, and startup_static had no mismatch samples, so no row
could see it.

*Held for the plan:* yes; the plan's hr_startup senses VBG alone.

*What was built.* hr_startup ends the kick on evidence of core current, not on VBG: a
weak-inversion pMOS comparator between VA and VBG trips at VBG - VA of about 0.1 V (the branch
current through R2 is then a quarter of its nominal 2 uA; in normal operation VBG - VA is about
0.4 V). Its port list carries VA for this.

*Runs that show it.* ``benches/bg_startup.sp`` (the bandgap alone) with 10 mismatch samples at a
scratch corner ff, 3.6 V, -40 C: every sample starts (quasi-static sweep, zero-state op and
10 us ramp). In the project's own configuration the row ``startup_static_ff_cold`` runs the whole
circuit's startup_static bench at the fast corner (ff, bcs) moved to -40 C, with 10 mismatch
samples, against the same 15 % window.

*State.* Fixed in the circuit. The row ``startup_static_ff_cold`` stands in ``signoff/pending``:
its 1 ms supply ramp starts every sample, but the zero-state operating point of the whole circuit
does not converge at ff, -40 C: in 5 of 10 samples with the first cut, and in 9 of 10 with the
present cells and the drawn core even with gmin = 1e-10 S, which made the three corners of the
locked row converge. Source stepping dies at VDD of about 1.2 to 1.3 V with NaN iterates, where
the core is still off (doc/design-notes.md, note 30).
