.. ==============================================================================
.. design_review.rst    Review findings of the CAMSI plan and their cover
.. ==============================================================================

=======================
CAMSI design review
=======================

1 Findings
==========

The plan was read by reviewers who had only the specification and the plan.
Each finding below was worked by hand against the kit's figures. The table
gives the failing case, its severity, the fix and the bench or run that now
covers it. "Not yet" names the part of the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offset against acquisition at slow_cold, low range: with the
       photodiode's 2 pF on G1, units large enough for the offset settle in
       about 110 ns.
     - serious
     - Regulated input: the photodiode enters at M1's drain, the source of
       its cascode, so G1 carries only gate capacitance.
     - acq, offset, stb
   * - 2
     - THD and model agreement: the input pole C/gm1 varies with the level,
       so a fixed-tau model reads 4 dB better than the transistors.
     - serious
     - THD budget with a dynamic line; the model's tau follows the level.
     - thd; model (row model_thd_agreement)
   * - 3
     - Held error: the signed mean over nine levels is the mid-scale error,
       so a gain error of +-0.7% passes.
     - serious
     - The figure is the signed error of the worst level, each level the
       mean of its last two held samples.
     - error; tests/test_worst.py
   * - 4
     - Held error, low range: a 10 Mohm photodiode shunt passes up to 1.1%
       of I, charged to CAMSI.
     - serious
     - 1 Gohm shunt to the photodiode's own supply; errors scored against
       the current that enters IN.
     - error, typ
   * - 5
     - Power-down: an ideal IREF sink drives the opened pin far below VSS.
     - serious
     - The reference is a real switched sink in every bench; a weak PMOS
       holds the pin at VDD in power-down.
     - pd, wake
   * - 6
     - Power-down with light: the photocurrent charges IN above VDD.
     - serious
     - A bypass from IN to G1 keeps M1 a diode in power-down, and PHI stays
       high.
     - pd, wake (IN checked between the rails)
   * - 7
     - Wake at slow_cold: one EN phase hides the worst case.
     - serious
     - Five EN phases across the clock period, worst reported; G3 and G5
       follow G1 in power-down.
     - wake
   * - 8
     - Acquisition measured only on the rising step.
     - serious
     - Steps both ways, the worse reported.
     - acq
   * - 9
     - RGC stability measured at mid-scale only, with an X-dominant pole.
     - serious
     - Amplifier-dominant compensation; stb at dark and full scale in both
       ranges.
     - stb
   * - 10
     - M5's cascode at twice the current sits 80 mV low, a 0.2 to 0.5%
       error.
     - serious
     - Cascodes scaled with their devices, in weak inversion. M1's cascode
       is two thirds as wide, which centres the drain shift over the range.
     - error
   * - 11
     - One VBNC cannot keep every cascode saturated over 25 to 200 uA.
     - serious
     - VBNC, VBPC and the amplifier bias are set per range.
     - cascode_saturation row of signoff/camsi_schematic.toml, after the
       repair of R5 in section 3
   * - 12
     - Injection residual beta dV^2 larger than the limit without dummies.
     - serious
     - Half-width dummies on PHIB; G5 at twice G3's capacitance. Simulation
       showed that G5 also takes a larger share of the switch's channel
       charge than G3, which dummies cannot correct, so the switches are
       1/0.45 (doc/design_notes.md, section 3).
     - error, thd
   * - 13
     - CI time at the plan's rate.
     - serious
     - Budget of 50 CPU-minutes, the THD deck timed at the first landing.
     - The first landing's sign-off took 30.4 CPU-minutes. With the core
       extracted, .ci/run took 12.5 minutes on 8 cores
       (doc/design_notes.md, section 10)
   * - 14
     - Corner crossings listed the wrong case.
     - moderate
     - Crossings are ff 85 C 3.0 V, ss 85 C 3.0 V, ff -40 C 3.6 V and ff
       devices with wcs passives, with ss devices and bcs passives added.
     - ``make crossings`` (crossings/camsi_crossings.toml), outside CI;
       figures in doc/design_notes.md, section 16
   * - 15
     - VXREF window too narrow at 400 uA.
     - moderate
     - VXREF = VDD - 0.95 V in the first cut, replaced by the scheme of
       R5 and R10 in section 3.
     - cascode_saturation
   * - 16
     - Droop start value taken while the mirror still settles.
     - moderate
     - The start value is the first held sample, 100 to 125 ns after the
       edge.
     - droop
   * - 17
     - Power-down current of an ungated input buffer.
     - moderate
     - EN gates CLK at the first gate.
     - pd
   * - 18
     - Power table added up wrong.
     - moderate
     - Corrected to 3.0 mW.
     - power

2 Second review
===============

A second reading of the plan raised four more cases, listed below with
their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two clocked dummies on G5 and one on G3 leave G5 with a net charge of
       the opposite sign, an error of about 11% of I.
     - serious
     - One identical clocked half-width dummy on each of G3 and G5, and a
       tied-off copy of the switch and of the dummy on G5 for capacitance.
       The case held: with G5's second dummy clocked as well, the error
       bench read +4.6% (schematic, `signoff sim` on a copy of the tree,
       tt, low range, 1 um switches), against +0.15% with the fix.
     - error
   * - R2
     - Acquisition scored against the end of the same 125 ns track, which
       may not have settled.
     - serious
     - The acq bench holds CLK high for 1.125 us after each step and takes
       the settled output as the final value. The short-track form was never
       built, so the case was not simulated.
     - acq (89.2 ns at slow_cold, schematic, sign-off run of 2026-12-24)
   * - R3
     - The input loop loses damping in hold, where G1 keeps only M1's gate,
       and the stb bench names no clock state.
     - serious
     - stb measures the input loop with CLK high and with CLK low and
       reports the worst. The case held: 44.7 degrees in hold at tt, low
       range, full scale (schematic, `signoff sim` stb). A 0.5 pF capacitor now joins G1 on PHIB only.
     - stb (worst 59.9 degrees, schematic, sign-off run of 2026-12-24)
   * - R4
     - The two layout rules (LU.b and wide-line spacing) have no check of
       the project's own.
     - serious
     - layout/rules.py measures both on the drawn GDS and fails on a
       violation. It found nine N+ points of the first memory row 22 um
       from a tie, which the kit's deck passed, and substrate-tie strips
       now run between the memory units.
     - ``make layout`` and ``make check``; tests/test_rules.py builds a
       known-bad and a known-good layout for each rule

3 Review of the first landing
=============================

The first landing was read and simulated at the three corners and at four
crossings. The findings below were repaired in the landing that drew the
core. Figures marked extracted come from the sign-off runs of that landing
(``make check``, core extracted, 2026-12-24), figures marked schematic from
``signoff sim`` runs named in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - Held error at fast_hot, high range, a gain error growing to -0.44%
       at full scale, and -0.49% at ff, 85 C, 3.0 V. M6's and M7's
       cascodes and the sink cascode sat up to 0.22 V below Vdsat,
       because VBPC came from a diode at a fixed current, VXREF from a
       46/2 diode whose Vsg tracks Vt rather than Vdsat, and the sink
       cascode shared VBNC.
     - serious
     - The mirror cascodes (now 160/0.4) get VBPM from a short diode at I,
       switched in width with the range. VXREF is VBPM lifted by a
       weak-inversion follower in its own well, so X sits just below where
       M7's cascode leaves saturation. The sinks get VBNS from a 5/5
       diode near 1.3 V at every corner. Worst margin 96 mV (schematic configuration of the sign-off), held
       error -0.155% at worst (extracted) and -0.149% at ff, 85 C, 3.0 V
       (schematic, ``make crossings``).
     - cascode_saturation row of signoff/camsi_schematic.toml (tt,
       slow_cold, fast_hot and ff, 85 C, 3.0 V); held_error
   * - R6
     - Power-down 301 to 369 nA at 85 C, almost all of it the weak PMOS
       that held IREF at VDD against the reference's shunt.
     - serious (stretch)
     - IREF is held at VSS by an NMOS in power-down. powerdown_stretch 16.9 nA at worst and wake_lo 434.5 ns
       (extracted).
     - powerdown_stretch; wake_lo
   * - R7
     - Offset sigma 1.40% against 1.5%, with 30 samples estimating sigma
       only to about 13%.
     - moderate
     - Shares measured by group (doc/design_notes.md, section 14): memory
       55%, mirror 33%, legs and sinks 12%. The memory is bound by
       acquisition, so each mirror unit got a PMOS in deep triode in its
       source, and VBPM follows its drop. Offset sigma 1.00% at tt (extracted, 30 samples), 1.09% at
       slow_cold and 0.93% at fast_hot (``make mc``), acquisition 90.6 ns
       at slow_cold (extracted).
     - offset_sigma_lo; acquisition_lo
   * - R8
     - After the layout key, typ's device probes and stb's injection into
       G1 would not exist, and a failed measure could leave stb's initial
       1000 degrees.
     - serious
     - Every net a bench probes is labelled in the GDS (G1, G3, G5, D3,
       D5, D6, S6, S7, GH, PGH, NGH, R6A to R7B). Each measure in a loop
       is removed before it runs, so a failed one stops the run. The Vds
       and Vdsat printout moved to benches/saturation.sp, which only
       signoff/camsi_schematic.toml runs, with the core on its schematic.
     - stb and typ on the extracted core; cascode_saturation
   * - R9
     - Holding X at M6's gate with uncascoded M6/M7 puts X near 1.4 V at
       slow_cold, full scale, high range.
     - serious
     - Not taken. The mirror stays cascoded.
     - cascode_saturation (pass device and amplifier headroom)
   * - R10
     - A 46/2 VXREF diode leaves about 0.8 V at ff, 85 C, while M7 and its
       cascode need about 0.78 V of Vdsat at 400 uA.
     - serious
     - As R5: VXREF follows VBPM, which follows the mirror's Vdsat and the
       cascode's Vt.
     - cascode_saturation
   * - R11
     - A one-row core with single M1 and M3 has no common centroid, and
       G5's strap past M1 couples G1 to G5 more than to G3.
     - serious
     - M1 and M3 are two units and M5 four, in one row (dummy M5 M1 M3 M5
       M5 M3 M1 M5 dummy) with the cascodes above in the same order. G1,
       G3 and G5 run between VSS shields, G3 over half G5's length.
       C(G1,G5) - C(G1,G3) = 0.15 fF, C(G5)/C(G3) of the wiring 1.999
       (``make layout``), droop_lo -0.112% at worst (extracted).
     - layout/coupling.py in ``make layout``; droop_lo extracted
   * - R12
     - A model whose delay is only C(G1) dVgs1/dI reads about 4 dB away
       from the transistors.
     - serious
     - The model's delay is fitted from the held phase of a small tone at
       five levels on the transistors, so the switches' delay and the
       clock's are in it. With the delay held at its mid-scale value the
       model reads -64.97 dBc against -62.66 dBc on the transistors with
       the core extracted at tt, and with the fitted delay -62.32 dBc
       (model bench in the sign-off run ``make check`` of 2026-12-24).
     - model (row model_thd_agreement, figures thd_delta_db and
       thd_static_only_dbc)

4 Review of the bias and mirror change
======================================

The repairs of R5 and R7 changed the plan's bias scheme and the mirror, so
one fresh reviewer read the specification, the plan and the proposed
change, and worked its cases by hand. The proposal then still carried 8/6
memory units, which the schematic runs had already shown to cost THD at
slow_cold (-49.0 dBc, doc/design_notes.md, section 14) and which were
dropped before the layout was signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 8/6 memory units at 200 uA sit at the edge of saturation at ff,
       85 C, high range, full scale, with VBNC unchanged.
     - moderate
     - The memory stays 14/5 with the old VBNC.
     - cascode_saturation; thd_hi
   * - F2
     - With VBNS near 1.3 V the sink stack cannot reach the plan's 0.5 V
       lower compliance of OUT.
     - moderate
     - The README states the compliance that the sink stack and the pass
       device really need, measured at every corner: 0.85 to 1.60 V.
     - cascode_saturation (sink cascode and pass device margins)
   * - F3
     - X near OUT + 0.3 V at ff, 85 C, 3.0 V, high range, with OUT at
       1.6 V.
     - moderate
     - No change. The measured pass-device margin sets the upper end of
       the OUT compliance in the README.
     - cascode_saturation
   * - F4
     - By hand, the degeneration gives gm R of about 0.12 in the low range
       and would hardly lower the offset.
     - moderate
     - Simulation disagrees: the same 30 samples read 1.44% without it and
       1.19% with it (schematic). The triode devices also divide the
       mirror's length mismatch, which the hand estimate leaves out.
     - offset_sigma_lo

5 Findings of the model and fault work
======================================

These came from building the model bench and the planted faults. They did
not change the architecture, so no fresh review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The non-overlap gap of camsi_clk has no row. With each phase
       waiting on the other's unloaded request node and the delay lines
       left out, the gap closes to -0.09 to +0.12 ns (clk_tb on the
       schematic at the three corners, scratch runs of 2026-12-24), and the held error
       moves by less than 0.004% (core extracted), so no row
       fails.
     - minor
     - None yet. The logic fault inverts the range select instead, which
       function_typ catches. A row on clk_tb's gap_hold and gap_track (for
       example at least 1 ns at every corner) would guard the gap.
     - clk_tb by hand only (doc/design_notes.md, section 22)
   * - M2
     - The track-phase .noise of the extracted core integrated over the
       whole sweep reads 0.69% of I, because the output density stays near
       7 pA/rtHz up to 10 GHz (model bench, `sim` model at tt on
       2026-12-24).
     - moderate
     - The estimate integrates to 1/(4 tau) and adds kT/C of G3 and G5
       from charge steps on the gates (doc/design_notes.md, section 20).
     - model (noise_sigma_na, labelled an estimate)

6 Review of the landed design, track loop
=========================================

The landed design was run in CI on a clean clone, its held-out cases were
run with the core extracted, and a fresh clone was tried as a new user
would. R13 to R17, R20 and R21 below are the findings of that review that
the track-loop work carries; the rest go with the drawing of the other
blocks. "Sign-off run" below is ``make check`` of 2026-12-24 after this
work, and the every-corner rows are those of
signoff/camsi_every_corner.toml in it. Figures are in the README and in
doc/design_notes.md, sections 23 to 32.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Acquisition to 0.1%, low range, core extracted: 98.9 ns at tt,
       107.9 ns at fast_hot, 104.3 to 111.8 ns at the 85 C crossings,
       117.7 to 132.2 ns with a 5 pF photodiode; low-range THD -51.7 to
       -53.4 dBc. tau(G1) = C(G1)/gm1 with eight units of gate and two of
       gm, in strong inversion.
     - serious
     - Confirmed on the transistors (loop bench, notes section 23):
       tau(G1) 12.4 ns dark and 8.6 ns full at tt with 2 pF. Charge sharing
       of G3 and G5 with G1 adds an 86 mV step at each track start. An NMOS
       follower now drives G1 from a new node H in the low range (notes
       section 25). The 2 pF acquisition is met at every corner; 5 pF at
       slow_hot_low and thd_lo stay open (signoff/pending).
     - acquisition_every_corner, acquisition_10pf, thd_lo; ``make loop``
   * - R14
     - Wake 504.5 ns at tt and fast_hot, low range: VBP settles with a
       time constant near 40 ns at 85 C.
     - serious
     - The 640 um^2 of leg gates (768 um^2 of sink gates on VBN) against
       the 25 uA diode set it, three quarters of it on idle units. Their
       gates move to VBP2 and VBN2, which carry the bias in the high range
       only (notes section 24).
     - wake_every_corner
   * - R15
     - CI runs ``signoff run`` on every configuration in signoff/, but the
       crossings configuration is run by hand only.
     - moderate
     - It moved to crossings/camsi_crossings.toml, which ``make crossings``
       runs; the Makefile signs off every configuration in signoff/.
     - ``make crossings`` (notes section 16)
   * - R16
     - On a fresh clone ``make typ RANGE=hi`` stops for want of the GDS
       and ``make layout`` for want of gdstk; the Makefile and .ci/run name
       a machine path for KLayout's Python.
     - serious
     - The Makefile makes .venv from requirements.txt and draws the GDS
       as a file dependency; PYTHON_EXE and PDK_ROOT come from the
       environment and a missing one stops with its name; the README's
       first commands are ``make typ RANGE=hi`` and ``make check``.
     - clean clone: ``make typ RANGE=hi``, then .ci/run (notes section 32)
   * - R17
     - No row guards the non-overlap gap of camsi_clk (the project's M1).
     - minor
     - Row clock_gap, at least 1 ns at the five corners on camsi_clk with
       the switches' gate load; planted fault
       tests/faults/phi_waits_on_phib_request.patch, which it catches.
     - clock_gap and its fault
   * - R20
     - The input loop's poles sum to gm(MC1)/C(IN) whatever current gain
       drives G1; 100 ns at 10 pF needs a booster gain near 6 flat to about
       400 MHz.
     - serious
     - The follower (current gain into G1) serves the 2 pF rows; a booster
       on MC1 was tried and dropped for its slow tail (notes section 26).
       5 pF gates, 10 pF is a stretch row; stability gates at 0.5 and
       10 pF. The proposal went to a fresh reviewer (section 7).
     - acquisition_every_corner, acquisition_10pf,
       input_pm_every_photodiode
   * - R21
     - Rows at tt, slow_cold and fast_hot alone miss the worst corners,
       ss and ff at 85 C and 3.0 V, and the crossing runs are schematic.
     - serious
     - slow_hot_low and fast_hot_low are corners of
       signoff/camsi_every_corner.toml, with the core extracted. The other
       blocks are still on their schematics until they are drawn.
     - every row of signoff/camsi_every_corner.toml

7 Review of the track-loop proposal
===================================

The follower and booster proposal, with its three-pole hand model, went to
one fresh reviewer who had only the specification, the plan and the
proposal, and who worked its cases by hand before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Wake: the new nodes H and the booster's internal nodes start from no
       defined level when EN rises.
     - serious
     - The booster was dropped; H is joined to G1 in power-down, so it
       wakes from G1's level.
     - wake_every_corner
   * - T2
     - Power-down: with the follower's sink off, H floats.
     - serious
     - A 2/0.45 switch on ENB joins H to G1 in power-down.
     - powerdown rows of signoff/camsi.toml
   * - T3
     - thd_lo: the loop's crossover is still gm1 over a capacitance, so
       the level-dependent delay and its HD2 remain.
     - serious
     - No fix in this topology; the row stays open with its best figure
       (notes section 28).
     - thd_lo (pending)
   * - T4
     - 5 pF acquisition: with a real booster, about 115 ns by hand.
     - serious
     - The booster was dropped; 5 pF stays open at slow_hot_low,
       102.7 ns (notes section 29).
     - acquisition_every_corner (pending)
   * - T5
     - An AC-coupled booster leaves a tail set by its coupling network.
     - moderate
     - Seen on the transistors (346 ns at 5 pF); the booster was dropped.
     - notes section 26
   * - T6
     - 10 pF phase margin at full scale near 44 degrees.
     - serious
     - Met in the low range; in the high range, where the landed loop
       stays, the row is open (notes section 27).
     - input_pm_every_photodiode (pending)
   * - T7
     - High range: the compensation capacitor's plate floats when R_Z is
       off, and its charge returns at the next change of range.
     - moderate
     - A switch ties CT to VSS in the high range, and the 0.2 pF on H has
       its bottom plate opened in the high range.
     - thd_hi, input_pm_every_photodiode (high range)
   * - T8
     - A change of range charges the idle units' gates onto VBP and VBN;
       recovery of 300 to 400 ns by hand.
     - moderate
     - None in the circuit. The specification asks for no change of range
       in operation; the README and the datasheet say that RANGE is set
       while EN is low and that no bench covers a change with EN high.
     - not covered
   * - T9
     - H runs past G3 and G5 and could couple to them unequally.
     - minor
     - The coupling check of the extracted core (layout/coupling.py) prints
       C(H,G5) - C(H,G3) and fails beyond the bound it holds
       C(G1,G5) - C(G1,G3) to; 0.001 fF on the drawn core.
     - ``make layout`` and ``make check`` (tests/test_coupling.py)

8 Findings of the track-loop work
=================================

These came from building and running the change. None altered the
architecture again, so no fresh review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With MC1's drain at H, near 2 V, its drain-induced barrier lowering
       lifts IN above D3, and the held error of the low range read -0.327%
       at slow_cold (core extracted).
     - moderate
     - MC1 units 47/0.6 centre the error: -0.201% to +0.186% over both
       ranges and three corners (notes section 30).
     - held_error, core_held_error
   * - L2
     - The saturation bench counted units that the range leaves without
       current; xmpc2 read 11 mV at fast_cold_high in the low range.
     - minor
     - A probe under 100 nA at both levels is listed as off; the
       follower's sink is probed (notes section 32).
     - cascode_saturation
   * - L3
     - The planted hold-load fault no longer fails acquisition_lo: 66.5 ns
       against 54.2 ns clean at slow_cold (make check of 2026-12-25).
     - minor
     - Kept as a listed miss in signoff/pending; the follower has its own
       planted fault, caught by function_typ (notes section 34).
     - faults of signoff/camsi.toml
   * - L4
     - The extracted 30-sample offset reads 1.44%, above the 1.2% that
       this work holds, because the new devices change every device's
       draw; the schematic reads 1.22% before and after.
     - moderate
     - None adopted: three attempts (mirror degeneration doubled, memory
       units 17/6, both) read 1.179%, 1.103% and 1.061% on the schematic
       against 1.220%; the larger units take thd_hi at fast_hot to -60.02
       dBc on the schematic. Noted in signoff/pending (notes section 33).
     - offset_sigma_lo
   * - L5
     - .ci/run took 32.9 minutes on 8 cores with camsi_every_corner added,
       past the 30 minutes aimed at: every long deck stepped at 0.5 ns or
       less, and the three THD runs of camsi_every_corner started last.
     - minor
     - Steps of at most 1 ns in the THD, wake, error and model decks and
       0.5 ns in acq, compared at tt with the old steps; rows of
       camsi_every_corner listed longest run first (notes section 35).
     - .ci/run of 2026-12-25 on a clean clone, 23.6 minutes

9 Review of the track-loop landing
==================================

A review of the track-loop landing (the CI run of commit 49484d8, core
extracted, the other blocks on their schematics) found R23 to R27, and one fresh reviewer of the plan for the regulated input
found R28 to R31 before it was filed. "Sign-off run" below is ``make
check`` of 2026-12-25 on commit fdd5d8e, core extracted, other blocks on
their schematics; figures are in the README and in doc/design_notes.md,
sections 36 to 39.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - doc/camsi_core_layout.png showed the core before the follower, and
       the datasheet said ``make layout`` had plotted it on the day of the
       run: ``make layout`` never ran layout/plot.py, and the caption's
       date was the file's time on the checkout.
     - serious
     - ``make layout`` plots the GDS it has just drawn and stamps the
       picture with the commit whose GDS it plotted; the datasheet's
       caption reads that stamp. The committed picture was made again from
       commit f402885.
     - ``make layout``; tests/test_stamp.py; the datasheet stops on a picture without a stamp
   * - R24
     - hold_load_on_track_phase moved acquisition_lo only from 54.2 to
       66.5 ns, so ``signoff run signoff/camsi.toml`` ended OPEN.
     - serious
     - The listed miss stays in signoff/pending. The same patch is planted
       in signoff/camsi_every_corner.toml against
       input_pm_every_photodiode (notes section 39).
     - faults of signoff/camsi.toml and signoff/camsi_every_corner.toml
   * - R25
     - One 30-sample offset sigma moves by about 13% with the draw, and
       every change of the extracted netlist deals new draws: 1.44% on
       the fixed seed, 1.27% pooled over seeds 1 to 4.
     - serious
     - The margin is held on the expected sigma fitted from each device's
       own draws, with each matched group's share, the booster's included
       (``make offset_fit``, notes section 36); seeds 1 to 4 stand beside
       it.
     - offset_sigma_lo; ``make offset_fit``
   * - R26
     - thd_lo -50.81 dBc at fast_hot, 5 pF acquisition 102.7 ns at ss,
       85 C, 3.0 V, high-range phase margin 42.2 degrees at 10 pF; all three
       hang on gm(MC1)/C(IN).
     - serious
     - A DC-coupled booster MB drives MC1's gate in the low range, its
       replica sets VBNC, and C_H is 0.55 pF (notes section 37); VBNH is
       decoupled so VBNC is an AC ground for MC1 in the high range (notes
       section 38).
     - thd_lo, acquisition_every_corner, acquisition_10pf,
       input_pm_every_photodiode
   * - R27
     - After a step from full scale to dark in hold the output first moves
       the wrong way by about 15 uA for about 20 ns at the track start.
     - moderate
     - Sized with the booster on the acq bench: a peak of 15.5 to 16.1 uA
       (62% to 64% of I) that is back within 1% of I 11 to 15 ns after the
       track starts at the five corners (core extracted, sign-off run;
       notes sections 37 and 39). It is the charge that G3 and G5 share with G1,
       which the faster loop removes sooner; no row judges it.
     - acq bench records (notes section 39)
   * - R28
     - A DC-coupled booster sets IN at its own Vgs, about 0.3 V away from
       D3 over the corners; in the high range IN near 0.6 V at ff, 85 C
       sits under M1's Vdsat at 2I plus 50 mV.
     - serious
     - A replica of MB and one MC1 unit sets VBNC, so D3 follows IN; the
       in_level bench prints IN - D3 at dark and full scale. It reads -3 to
       -69 mV over the five corners (schematic, 2026-12-25), not within the
       5 mV asked for (reviewer's B2); the held error
       it moves stays within 0.25%. The booster is off in the high range.
     - held_error, in_level bench, cascode_saturation
   * - R29
     - With C_H near 0.7 pF the loop crosses near 50 to 60 MHz, and a
       booster of gain 2 with its pole at 50 MHz costs 14 to 18 degrees at
       10 pF.
     - serious
     - The built booster has a gain of 7 to 15 with its pole at 39 to
       59 MHz (stb, schematic, five corners, 2026-12-25), so the
       photodiode's pair sits near 69 MHz with a damping of 0.48 at tt by
       hand; the booster's own loop is injected in the stb
       bench (notes section 37).
     - input_pm_every_photodiode; stb's booster_pm_deg
   * - R30
     - A high-range acquisition row cannot catch the hold-load slip and
       would add 6 to 11 minutes to CI.
     - serious
     - No acquisition_hi row; the slip is planted against the stability
       row.
     - fault of signoff/camsi_every_corner.toml
   * - R31
     - A pooled 120-sample sigma still has a 6.5% standard error, so a
       verdict on it flips with the netlist.
     - serious
     - As R25; the expected sigma is the figure held.
     - ``make offset_fit``

10 Review of the regulated-input proposal
=========================================

The booster proposal, with its hand model (notes section 37), went to one
fresh reviewer who had only the specification, the plan and the proposal,
before it was built. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Resizing MC1 to match the booster's level would move the held
       error, which the 47/0.6 units centre (notes section 30).
     - moderate
     - MC1 stays 47/0.6: a 40/0.45 cut read -0.255% held error at tt in
       the high range.
     - held_error
   * - B2
     - A replica of MB and one MC1 unit does not copy MC1's drain at H nor
       the memory's drain current, so IN - D3 within 5 mV at five corners
       is out of reach.
     - serious
     - Accepted: IN - D3 reads -3 to -69 mV (schematic, five corners) and
       is printed by the in_level bench; the held error, about 0.004% of I per mV, is the figure held
       and stays within 0.25%.
     - held_error; in_level bench
   * - B3
     - RL joins GB to VBNC; a DC current in it would shift GB and the
       gain.
     - minor
     - With the replica, GB rests within 2 mV of VBNC at tt (in_level,
       schematic), so RL carries no DC current.
     - in_level bench (gb_vbnc_mv)
   * - B4
     - RL is a triode device, whose resistance and so the booster's gain
       and pole move about three times over the corners.
     - moderate
     - Measured: gain 16.9 to 23.3 dB, pole 39 to 59 MHz, booster phase
       margin at least 46.7 degrees at the five corners, schematic.
     - stb's booster_pm_deg
   * - B5
     - In the high range MC1's gate VBNC sits behind a diode and a switch
       and follows IN through MC1's Cgs, which the proposal did not model.
     - serious
     - Seen on the schematic: 33 degrees at 10 pF at tt. About 1 pF on
       VBNH, joined to VBNC in the high range only, gives 50.4 to 52.8
       degrees at the five corners on the schematic (notes section 38).
     - input_pm_every_photodiode
   * - B6
     - In power-down the replica's nodes VBNR and INR and the booster's
       output float.
     - serious
     - Clamps on ENB (xcbnr, xcinr, xgbd) and on RHI (xcbnh) hold them at
       VSS; VBB is pulled to VDD.
     - powerdown rows of signoff/camsi.toml
   * - B7
     - MB's noise reaches the input as s C(IN) vn: about 9 nA rms with
       2 pF and 47 nA with 10 pF to 50 MHz by hand.
     - minor
     - The low range's .noise, with the booster, is printed by the model
       fit beside the high range's (notes section 37).
     - model bench

11 Findings of the regulated-input work
=======================================

These came from building and running the booster. Neither altered the
architecture, so no fresh review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L6
     - The inverted range select no longer fails function_typ: on the low
       range's settings the booster carries 100 uA to within 1.57% at tt,
       under the row's 2% (core extracted, ``make check`` of 2026-12-25 on
       commit fdd5d8e), and 1.68% at fast_hot on the schematic.
     - moderate
     - Kept against function_typ as a listed miss; the same patch is
       planted in signoff/camsi_schematic.toml against cascode_saturation,
       which it fails with M7 at -79 mV (notes section 39).
     - faults of signoff/camsi.toml and signoff/camsi_schematic.toml
   * - L7
     - The hold-load slip planted against input_pm_every_photodiode takes
       the high range's 10 pF margin to 46.2 degrees at worst, above the
       row's 45 (core extracted, ``make check`` of 2026-12-25).
     - minor
     - A listed miss in signoff/pending, with its figures (notes section
       39); no design change.
     - fault of signoff/camsi_every_corner.toml

12 Findings carried by the drawn blocks
=======================================

R18, R19 and R22 were found by the fresh reviewer of the track-loop plan
(section 6) and are closed by the drawing of camsi_bias, camsi_out,
camsi_clk and camsi_wake. L8 and L9 came from building and running the
drawn blocks; neither altered the architecture, so no fresh review was
held. "Sign-off run" below is ``make check`` of
2026-12-25 with all five blocks drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A camsi_bias row in volts passes the wake miss, where 4 mV on VBP
       moves the held sample by 2.4%, and on the block alone VBP loses the
       core's gate load.
     - serious
     - Row bias_settle_255ns in current: a leg unit and a sink unit,
       loaded by every core and camsi_out gate on the bias nets and the
       core's extracted wiring, within 0.25% of their settled current
       255 ns after EN. The first drawn block read 2.17% to 3.71% in the
       high range; a kick on NSD and a shorter kick bring it to 0.153% at
       worst (fast_hot), and without the VBP kick it reads 5.12% at tt
       (scratch copy; design notes, section 40).
     - bias_settle of signoff/camsi_bias.toml, sign-off run
   * - R19
     - A camsi_out row comparing OUT's current with X's holds by
       Kirchhoff's law whatever the amplifier does.
     - serious
     - Row out_x_band on V(X) - VXREF within 45 mV, the regulated
       cascode's 0.05% of I over the held sample's 0.0011% of I a mV, at
       OUT of 0.85 and 1.6 V, dark and full scale, both ranges, X fed from
       a cascoded replica of M6/M7 and MC3. It reads 4.58 mV at worst
       (fast_hot), and +888.6 mV with the input pair swapped (scratch copy).
       A tail ten times weaker does not move X's level and passes this
       row; the loop's speed is judged by rgc_phase_margin and
       acquisition_lo of signoff/camsi.toml, where no such fault is planted
       (design notes, section 41).
     - out_band of signoff/camsi_out.toml, sign-off run
   * - R22
     - The inverted range select patched only camsi_wake's schematic, so
       once the block was drawn its patched netlist would never be
       simulated, and ``make gds`` drew only the core.
     - serious
     - Both faults on the drawn small blocks (range_select_inverted and
       phi_waits_on_phib_request) patch the drawing's size table too and
       rebuild with build = "make gds", which now draws every block. Each
       was applied, drawn and matched in LVS on a clean copy. They are
       planted against wake_edges and clock_gap of the blocks' own
       configurations, which catch them (wake_edges 99.5 ns, clock_gap
       -0.02 to 0.03 ns over the three corners, sign-off run), and stay
       where they were before.
     - faults of signoff/camsi_wake.toml, camsi_clk.toml, camsi.toml and
       camsi_every_corner.toml, sign-off run
   * - L8
     - The first drawing of camsi_out ran LEFT, RIGHT and MIRROR across
       the block's width, 30 to 37 fF each, and with every block extracted
       rgc_phase_margin fell from 61.9 to 50.95 degrees at fast_hot, high
       range (scratch runs of the stb bench, 2026-12-25).
     - moderate
     - The amplifier is drawn with its two diffusion channels facing each
       other and the loads over the output mirror, 4 to 10 fF a net;
       62.5 degrees at worst (design notes, section 41).
     - rgc_phase_margin of signoff/camsi.toml, sign-off run
   * - L9
     - Splitting VBPM's 2.4/0.4 diode into three 0.8/0.4 units beside
       xmbm2, for matching, lowers M7's saturation margin at ff, 85 C,
       3.0 V from 96.2 to 82.7 mV (scratch run with one 2.4/0.4 device).
     - minor
     - Kept; the row's 50 mV holds (design notes, section 42).
     - cascode_saturation of signoff/camsi_schematic.toml, sign-off run
   * - D1
     - Datasheet and README read the three corners as the whole range,
       and the THD stretch goal as met; it fails at ss, 3.0 V, 85 C.
     - minor
     - Reworded.
     - None; the crossings take THD in the low range only.
