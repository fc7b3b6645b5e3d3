===================
rdac8 design review
===================

The rdac8 plan and specification were read for faults, R1 to R9 before
design work began, R10 and R11 in a second reading, R12 against the landed
string and R13 to R15 in a reading of the fixes made for R10 to R12. Each
fault found is kept here with the case in which the plan fails, the change
that removes it and the test or run that will show it removed. So far the
resistor string cell rdac8_string, the characterisation and the sizing
have been built. The string passes DRC, LVS and extraction in sign-off with
the unit that the sizing picks. The covering test of R12 exists, and the
sizing tests cover part of R2, R3 and R6. Everything else that covers a
finding stands as a row of signoff/pending.

1 Findings
----------

The findings are listed in the following table. R8, R9 and R12 carry no
severity grade. The figures of R10, R11 and R13 to R15 are hand calculations
on the plan as written, and nothing was simulated for them. Those of R12
come from its tcltests.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Ripple through the closed switches of every row
     - D[3:0] reaches all 16 trees ungated, so 240 closed switches of about 1.7 fF each couple
       VDDA into taps along the whole string. A linear model gives 43 dB at 100 kHz, code 128
       and ss_hot, against the 60 dB limit. The five-switch estimate had given 67 dB.
     - Serious
     - The leaf lines of each tree are gated with its row select. The prediction sums every
       closed gate, weighted by its transfer resistance.
     - psrr row at every corner and a tcltest of the rejection prediction against an AC run
       of the schematic. The prediction exists (tcltest size-hand-ripple holds it against a
       hand sum). The AC run and the row are not built yet (project:review:R1).
   * - R2 No upper bound on the string resistance
     - The head term of the mismatch model favours a narrow, long unit. The smallest area is
       reached at 0.35 um by 5.3 um (6.3 kohm, 1.6 Mohm in all), which settles at mid-scale in
       about 6 us and rejects ripple by only about 52 dB even with five coupling switches.
     - Serious
     - A resistance window is set first, bounded below by the reference current at ff_cold and
       above by rejection and mid-scale settling at ss_hot. The smallest unit inside it is used.
     - A sizing tcltest whose area-optimal unit lies above the window and must be rejected
       (size-unit-above-window, passing), with the psrr and settling_mid rows, which are not
       built yet (project:review:R2).
   * - R3 Three sigma is the median worst INL of 40 samples
     - The worst INL of a string is the peak of a Brownian bridge. Over 40 samples its median
       is 3.0 and its 90th percentile 3.55 times the mid-scale spread. A unit sized at 3 sigma
       fails inl_mc in about half of all 40-seed sets, and the planned 1.41 um by 2 um unit
       (1.8 % spread) in about 14 %.
     - Serious
     - INL is sized at the 90th percentile of the worst of 40 (about 3.6 times the spread),
       from a Monte Carlo of the string run by the tool. DNL keeps 4.5 sigma.
     - inl_mc row and a tcltest of the predicted DNL spread against a mismatch run of the
       schematic. The factors are computed by the sizing and held by size-mc-inl (3.4 to
       3.8). The row and the mismatch run are not built yet (project:review:R3).
   * - R4 Settling predicted at mid-scale but specified at full scale
     - The planned formula uses R_total/4, while the binding steps end at code 255 (about one
       unit and five switches) or code 0 (five switches). At tt it predicts 0.83 us against
       about 0.23 us simulated, a ratio of 3.6, so the prediction test would fail a correct
       design.
     - Serious
     - Rising, falling and mid-scale steps each get a prediction from the Thevenin resistance
       at the end code and R_on at that tap voltage.
     - settling and settling_mid rows and a tcltest per edge against a transient of the
       schematic. The sizing predicts each edge. The rows and the transients are not built
       yet (project:review:R4).
   * - R5 Latched code undefined in operating-point benches
     - With LOAD low every latch is bistable and an operating point has no history. A
       thick-oxide latch settled the same way for D = 0 and D = 3.3 V, so a ripple bench meant
       for code 128 measured code 0 or 255 (82 or 74 dB at ss_hot) and would pass a failing
       design.
     - Serious
     - Operating-point benches hold LOAD high with the code on D[7:0], and transients start
       with LOAD high. A run is void unless VOUT is within 0.5 LSB of its code.
     - A tcltest that starts a bench on the wrong code and must see the run voided. Not built
       yet (project:review:R5).
   * - R6 Level-shifter corner of the plan is not its worst
     - The kit's sf section makes the g5v0d10v5 NMOS fast and the PMOS slow. The N to P
       strength ratio is 0.61 at the planned sf_cold but 0.32 at fs, -40 C, VCCD 1.6 V and
       VDDA 3.6 V. A pull-down sized for a ratio of 2 at sf_cold keeps only 1.03 at that point,
       and a bit can stick.
     - Serious
     - The corners become fs_cold (fs, -40 C, VDDA 3.6 V, VCCD 1.6 V) and sf_hot (sf, 100 C,
       VDDA 3.0 V, VCCD 1.95 V). The pull-down is sized on the least ratio over
       every process section, temperature and supply in the characterisation dict.
     - Every row at fs_cold and a tcltest of the ratio selection with unequal values in both
       orders. The selection test passes (size-shifter-least). The rows at fs_cold are not
       built yet (project:review:R6).
   * - R7 CI time met only on 8 cores
     - Over 70 ngspice processes at about 8 s of model loading each, 45 linearity runs, the
       transients, extraction and three fault rebuilds take about 76 min on 2 cores, against
       the 60 min limit.
     - Serious
     - The budget is kept in core-minutes, with one characterisation deck per corner and short
       bench windows that set ``minutes``.
     - A 2-core timing under ``taskset -c 0,1`` of every landing that adds simulation time.
       Not built yet (project:review:R7).
   * - R8 Rebuilt-view check compared a file with itself
     - The build wrote into the committed views/ folder, so in the CI checkout a stale LEF was
       overwritten before [[rebuilt]] compared it.
     - Not graded
     - Views are built into build/rdac8/views/ and copied to views/ only on request.
       [[rebuilt]] compares the two.
     - The [[rebuilt]] check of the views in signoff. Not built yet (project:review:R8).
   * - R9 LOAD sense of the Verilog model stated backwards
     - The plan said the model latches while LOAD is high, but the circuit is transparent
       then. On D = 0x80, LOAD low, D = 0xFF such a model is off by half of full scale.
     - Not graded
     - The wording is corrected and the model is tested against the schematic.
     - A tcltest of the model in Icarus against the schematic in ngspice, which the
       load_inverted fault must fail. Not built yet (project:review:R9,
       project:fault:load_inverted).
   * - R10 Feed-through measured only at 2 pF
     - VOUT may drive up to 2 pF, but the feed-through row names no load and the bench used
       2 pF, the kindest case. With 1.1 fF of coupling (inside the 1.2 fF budget of the plan)
       and a 0.2 pF bus, a 3.3 V level-shifter edge gives 1.65 mV (0.42 LSB) at 2 pF but
       14.5 mV (3.7 LSB) into a 50 fF comparator input.
     - Serious
     - The coupling budget is taken from the capacitance of the output bus and selected tree
       alone, and the bench runs with no external load and at 2 pF, printing the greater
       glitch (R14 replaced a first fix at 50 fF, R15 split the budget).
     - feedthrough row at both loads and every corner. Not built yet
       (project:review:R10_feedthrough_load).
   * - R11 No setup or hold time of D[7:0] at the falling edge of LOAD
     - The decimator registers D and LOAD on one clock, so LOAD falls as D changes (0x80 to
       0x7F). LOAD passes its own level shifter and drives eight latches while each D bit drives
       one, so the latches can still be open when the new bits arrive. They then hold 0x7F or
       a mixture such as 0xFF until the next load. The benches drop LOAD before they move the
       bus, so no row sees this.
     - Serious
     - A delay stage on each D bit after its level shifter makes the hold time at the pins
       negative. Own rows at every corner require the old code to stay within 0.5 LSB when D
       moves 0.5 ns before LOAD falls, and the new code to be taken within 0.5 LSB when D
       moves 100 ns before.
     - loadtiming bench with both code transitions on the extracted netlist at every corner.
       Not built yet (project:review:R11_load_setup_hold).
   * - R12 Row order does not turn a gradient into an alternating residue
     - The plan and the string's datasheet said that the order 0, 15, 1, 14, ... leaves a
       residue of alternating sign. At 0.1 % per row pitch it leaves an S-shaped bow of
       0.29 LSB against 0.51 LSB for rows in sequence, because the greatest running sum of row
       offsets is 18 row pitches against 32.
     - Not graded
     - The order stays, because no order with jumpers of at most two row pitches does better,
       and the claim is corrected in the datasheet and in the comment on rowOrder.
     - tcltests strplan-bow-rows-ratio (0.56 within 0.02 of rows in sequence, on the plan's
       own placement), strplan-bow-rows-hand, strplan-bow-columns, strplan-bow-serpentine
       and strplan-bow-best-short (all 2262 short-jumper orders).
   * - R13 The Verilog model cannot state a negative hold
     - D moves from 0x80 to 0x00 0.3 ns before LOAD falls. The circuit keeps 0x80 (0.5 V), but
       a model that follows D while LOAD is high gives 0 V, 128 LSB off. $hold takes no
       negative limit, and Icarus parses timing checks without running them, so a test of
       the model would pass.
     - Serious
     - The model latches a copy of D delayed by the least measured hold margin, states the
       window as one $setuphold with a negative limit, and says in its notes that Icarus does
       not run it.
     - Model-against-schematic tcltest with D leading LOAD by less than the hold margin and by
       more than the setup time. Not built yet (project:review:R13_model_negative_hold).
   * - R14 Feed-through at 50 fF is kinder than no load
     - 0.125 fF of coupling at ff_cold (3.6 V) with a 0.2 pF bus gives 1.80 mV (0.46 LSB) into
       50 fF, which passes, but 2.25 mV (0.58 LSB) with nothing on VOUT, which the port
       allows.
     - Serious
     - The feed-through bench runs with no external load and at 2 pF.
     - feedthrough row at both loads. Not built yet (project:review:R14_feedthrough_no_load).
   * - R15 Feed-through budget left nothing for supply bounce
     - A full bus toggle switches eight level shifters and delay stages at once, about 1.15 mA
       through the bench's 10 ohm VDDA feed if half of their 1.15 pC moves in 0.5 ns. The
       closed switches of the output path couple about 8.5 fF from their gates at VDDA, so a
       20 mV dip gives 0.71 LSB with no load, while the wiring alone was allowed all 0.5 LSB.
     - Serious
     - The budget is split into 0.3 LSB for wiring (about 0.065 fF at 0.2 pF and 3.6 V) and
       0.2 LSB for bounce, the bounce predicted from the measured switching charge. The gate
       drivers of the trees and row switches run from an RC-filtered branch of VDDA where the
       prediction exceeds its share.
     - feedthrough row and a tcltest of the bounce prediction against the bench. The sizing
       predicts the bounce from characterised capacitances. The bench, the measured switching
       charge and the test are not built yet (project:review:R15_supply_bounce).

2 Closing a row
---------------

A finding stays in signoff/pending until the test or run that covers it
exists and passes in CI, and its row is removed from the list then. A finding
covered by more than one test or run, such as R1, leaves only when all of
them pass. For R9 this includes the load_inverted fault, whose own row leaves
at the same time.
