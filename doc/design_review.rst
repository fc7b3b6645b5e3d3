===================
rdac8 design review
===================

The rdac8 plan and specification were read for faults, R1 to R9 before
design work began, R10 and R11 in a second reading, R12 against the landed
string, R13 to R15 in a reading of the fixes made for R10 to R12, and R16
to R21 in a reading of the netlist, bench and layout steps against the
landed sizing. R26 came from the measured cost of the linearity bench while
it was built, R27 to R31 from a review of the strip and top plan, R32 from
a 6-bit specification taken through the layout, R33 from the
break-before-make test of the drawn decoder, R34 from the selection bench
of the drawn strip, and R35 and R36 from a review of the area, CI and
next-release plan. R22 to R25 concern the next release and stand with r2r6
and trimr3 in signoff/pending, and R37 to R39, from the last review, stand
there with the work that they concern. R40 came from runs on the extracted
top cell. Each fault found is kept here with the case in which the plan
fails, the change that removes it and the test or run that shows it
removed. The characterisation, the sizing, the whole schematic of rdac8 and
every bench of the specification are built, and rdac8 is laid out whole:
the analog core, the code-path strip and the top cell pass DRC, LVS and
extraction in sign-off, and every binding row is met on the extracted
netlists. The views and the datasheet are not built yet, so R8, R9 and R13
stand in signoff/pending, with whatever else covers a finding only in part.

1 Findings
----------

The findings are listed in the following table. R8, R9, R12 and R19 to R21
carry no severity grade. The failing cases of R10, R11, R13 to R16 and R18
are hand calculations on the plan as written. The figures of R12 come from
its tcltests, the failing case of R17 from a transient at tt of the sized
devices with the keeper always on, and the times of R26 from a sweep of
every code in signoff, on one core a run. The figures in the last column of
R1, R2, R10, R11 and R14 to R16 come from ``signoff run signoff/rdac8.toml``
on the schematic of commit 65965af, and the ratios from the decks of
tests/predict.test run on that build; their figures on the extracted top
cell, and those of R27 to R36, come from the sign-off run and the
post-layout step named in each row. The failing cases of R28, R35 and R36
are the review's own figures. The loss of the old code without the
delay stages comes from the loadtiming bench on the schematic of commit
761bf18 at tt and ss_hot.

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
       of the schematic. tcltest size-hand-ripple holds the prediction against a hand sum,
       and predict-ripple-gain holds its gain at 100 kHz against the ripple bench at ss_hot
       (ratio 1.007; 1.003 to 1.014 at the other corners but sf_hot, 0.790). The psrr row
       is met on the schematic (least 70.9 dB, sf_hot) and on the extracted top cell (least
       63.7 dB, ss_hot, in the sign-off of ``.ci/run`` on a clean clone of commit cc6e147).
   * - R2 No upper bound on the string resistance
     - The head term of the mismatch model favours a narrow, long unit. The smallest area is
       reached at 0.35 um by 5.3 um (6.3 kohm, 1.6 Mohm in all), which settles at mid-scale in
       about 6 us and rejects ripple by only about 52 dB even with five coupling switches.
     - Serious
     - A resistance window is set first, bounded below by the reference current at ff_cold and
       above by rejection and mid-scale settling at ss_hot. The smallest unit inside it is used.
     - A sizing tcltest whose area-optimal unit lies above the window and must be rejected
       (size-unit-above-window, passing), with the psrr and settling_mid rows, both met on
       the schematic. On the extracted top cell psrr reads 63.7 dB and settling_mid 0.864 us
       at ss_hot (the sign-off of ``.ci/run`` on a clean clone of commit cc6e147).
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
       3.8). predict-dnl-sigma holds the predicted spread against the 255 steps of 40
       copies of the schematic's string, each with its own mismatch draw, in one run at tt,
       and the inl_mc row is met on the schematic over 40 samples.
   * - R4 Settling predicted at mid-scale but specified at full scale
     - The planned formula uses R_total/4, while the binding steps end at code 255 (about one
       unit and five switches) or code 0 (five switches). At tt it predicts 0.83 us against
       about 0.23 us simulated, a ratio of 3.6, so the prediction test would fail a correct
       design.
     - Serious
     - Rising, falling and mid-scale steps each get a prediction from the Thevenin resistance
       at the end code and R_on at that tap voltage.
     - settling and settling_mid rows, met on the schematic at every corner, and
       predict-settling-tt and predict-settling-ss_hot, which hold the rising, falling and
       mid-scale predictions against the settling bench within 0.7 to 1.4.
   * - R5 Latched code undefined in operating-point benches
     - With LOAD low every latch is bistable and an operating point has no history. A
       thick-oxide latch settled the same way for D = 0 and D = 3.3 V, so a ripple bench meant
       for code 128 measured code 0 or 255 (82 or 74 dB at ss_hot) and would pass a failing
       design.
     - Serious
     - Operating-point benches hold LOAD high with the code on D[7:0], and transients start
       with LOAD high. A run is void unless VOUT is within 0.5 LSB of its code.
     - tcltest refcurrent-wrong-code, which runs the reference-current bench on the schematic
       at tt with LOAD held low and sees the run voided, and refcurrent-offset-inside and
       refcurrent-offset-past, which hold the void at 0.49 and 0.51 LSB of either sign on a
       stand-in of the block. Each later bench carries the same check.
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
       orders. The selection test passes (size-shifter-least). At fs_cold the latch is written
       both ways through its shifter (schematic-latch-write-fs_cold), the schematic takes codes
       0, 1, 128, 254 and 255 (schematic-codes-fs_cold), and every row of the specification
       is met on the schematic at fs_cold.
   * - R7 CI time met only on 8 cores
     - Over 70 ngspice processes at about 8 s of model loading each, 45 linearity runs, the
       transients, extraction and three fault rebuilds take about 76 min on 2 cores, against
       the 60 min limit.
     - Serious
     - The budget is kept in core-minutes, with one characterisation deck per corner and short
       bench windows that set ``minutes``.
     - A 2-core timing under ``taskset -c 0,1`` of every landing that adds simulation time.
       The run with the extracted top cell stands with R36 (project:review:R7).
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
     - feedthrough row at both loads and every corner. Met on the schematic: 0.112 LSB at
       ff_cold with nothing on VOUT, 0.0095 LSB at 2 pF. Met on the extracted top cell:
       0.0258 LSB at ff_cold with nothing on VOUT, 0.0029 LSB at 2 pF (the sign-off of ``.ci/run`` on a clean clone of commit cc6e147).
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
       The bench and the own rows hold_error and setup_error exist and are met on the
       schematic (greatest 0.0045 and 0.014 LSB, ss_hot). Without the delay stages the old
       code was lost at tt and ss_hot (about 1.0 LSB). On the extracted top cell the greatest
       are 0.020 LSB (hold_error, sf_hot) and 0.020 LSB (setup_error, ss_hot) (the sign-off of ``.ci/run`` on a clean clone of commit cc6e147).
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
     - feedthrough row at both loads, met on the schematic with nothing on VOUT as well as at
       2 pF, and on the extracted top cell (R10).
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
       predicts the bounce from the peak supply current of a bit's code path.
       predict-bounce-share holds it (0.146 LSB) against the bench at ff_cold with nothing on
       VOUT, run with and without its supply resistors (0.112 LSB, of which the run without
       the resistors leaves nothing), and the predicted dip (24.2 mV) against the bench's
       (30.4 mV). The bounce stays under its 0.2 LSB share, so the gate drivers stay on
       VDDA. ``ocodacsizer postlayout`` recomputes it on the extracted rdac8_core (0.123 LSB
       at ff_cold) and on the extracted top cell (0.022 LSB with the drivers on the filtered
       branch), and the feedthrough row is met on the extracted top cell (R10).
   * - R16 The 0.2 pF bus allowance exists in no view
     - The sizing predicted the no-load feed-through against a 0.2 pF output node, but the
       schematic holds kit devices only, about 6.5 fF on that node. The 8.23 mV supply dip then
       couples through the 4.34 fF of closed path gates as about 0.84 LSB, and after layout a
       shielded bus of some 50 fF still leaves 0.17 LSB of bounce and a wiring limit of
       0.016 fF.
     - Serious
     - A real 0.2 pF cap_mim_m3_1 from the output node to VREFL is drawn in the schematic and
       will be drawn in the layout. The sizing takes the node from the netlist's own elements
       (the capacitor and the switch junctions), and from the extracted core once it is drawn.
     - feedthrough row at no load and 2 pF and the bounce prediction against the bench. The
       capacitor is in the schematic, top plate on VOUT (netlist-block-capacitor), and the
       sizing's node at tt lies within 10 % of what an AC run of the schematic sees
       (schematic-node-tt). The feedthrough row is met on the schematic at both loads and the
       bounce prediction is held on the netlist's node (R15). The capacitor is drawn in
       rdac8_core, and ``ocodacsizer postlayout`` adds the 34.9 fF of extracted VOUT wiring
       (node 214.3 fF at ff_cold, bounce 0.123 LSB, wiring limit 0.070 fF;
       doc/rdac8_core.rst). On the extracted top cell the output bus of the top cell adds its
       part: 52.3 fF of VOUT wiring, node 231.7 fF at ff_cold, wiring limit 0.075 fF, and the
       feedthrough row is met (R10).
   * - R17 The latch keeper beats the level-shifter pull-up
     - The shifter's output is held high only by its 0.5 um pfet_g5v0d10v5, and a 0.42 um
       keeper nfet holding a 0 sinks more than it sources, so the write fails. A transient
       at tt left the latch node at 0.45 V and pulled the shifter's output down to 0.95 V, and
       a linearity sweep that climbs from code 0 would stay at code 0.
     - Serious
     - The latch feedback is a clocked inverter that is off while LOAD is high, so no write is
       a ratio fight, and a VDDA buffer follows each level shifter, so its weak node drives
       nothing else.
     - tcltests schematic-latch-write and schematic-latch-hold at every corner, which write
       0 to 1 and 1 to 0 through the shifters and buffers and hold with LOAD low, and the
       transfer bench, whose sweep takes its 32 codes, every row and leaf position twice,
       within 0.5 LSB of their values at every corner. The write test runs again on
       signoff's R-C extraction of the drawn bit slice rdac8_bit at every corner
       (tcltests cells-slice-write, doc/rdac8_bit.rst).
   * - R18 Settling read against the value at the end of a short window
     - A design with a 400 ns time constant settles in 2.49 us and fails the row, but in a
       2 us window it is still 1.72 LSB short at the end, so a bench that takes the end of
       the window as the final value reports 1.90 us and passes.
     - Serious
     - The final value of each step comes from an operating point of the end code in the
       same run, and the step is void unless VOUT at the end of its window lies within
       0.1 LSB of it.
     - tcltest measure-settle-slow (a 400 ns time constant in a 2 us window is void) and
       measure-settle-end-band (the end of a window just inside and just past 0.1 LSB).
   * - R19 Hold-margin prediction held as a difference
     - The margin is a difference of two delays, so ordinary errors of 15 % on each
       (2.5 ns and 1.5 ns) move a 1.0 ns margin to 1.6 ns and fail a ratio test of 0.7 to
       1.4 on a correct circuit.
     - Not graded
     - The pin-to-latch-input and pin-to-latch-enable delays are each held against the bench,
       and the margin only as a row.
     - Delay tcltests predict-paths-tt and predict-paths-ff_cold against the first event of
       the loadtiming bench. D path ratios 1.023 (tt) and 1.008 (ff_cold), LOAD path 0.780
       and 0.781. The margin is held only by the hold_error row. On the extracted bit
       slice the D path is held against the sizing's path with the nodeWiring allowance at
       tt and ss_hot (tcltests cells-slice-dpath, doc/rdac8_bit.rst, section 4). On the
       capacitance-only extraction of rdac8_strip, pin LOAD to the latch enables against the
       sizing's drawn LOAD path (tcltests strip-loadpath-tt and strip-loadpath-ff_cold): the
       prediction was 0.49 (tt) and 0.48 (ff_cold) of the bench, since L and LB carry
       54.9 fF and 51.3 fF of wiring through the slices. The sizing entry clockWiring
       (6.86 fF a slice) now adds it, and the ratios are 0.84 and 0.81
       (doc/rdac8_strip.rst, section 5).
   * - R20 Hold-margin bisection at every corner
     - A bisection at every corner brings back the search that the review of R15 removed, 60
       transients of the whole block against 20.
     - Not graded
     - The rows keep four fixed-lead transients per corner, and the tool bisects once, on the
       schematic at the corner of least predicted margin, for the Verilog model.
     - The loadtiming bench, four fixed-lead events per corner, and ``ocodacsizer hold``,
       which bisects at ff_cold in 8 runs to 0.05 ns (1.10 ns kept, 1.15 ns lost, against a
       predicted 1.00 ns). tests/hold.test holds the bisection to a margin just inside and
       just outside its bracket and stops it at a failing run.
   * - R21 Feed-through LOAD pulse loads the toggled code
     - A LOAD pulse with D unchanged after the toggles loads 0x00 or 0xFF, so the glitch reads
       about 128 LSB on any design.
     - Not graded
     - D returns to 0x80 and VOUT settles before the pulse.
     - feedthrough bench, which returns D to 0x80 and waits 0.6 us before its LOAD pulse
       (tcltest feedthrough-return). The pulse reloads 0x80 and is part of the glitch that
       the row reads.
   * - R26 A DC sweep of every code is too slow for 45 runs
     - signoff runs ngspice in HSPICE compatibility, in which a DC sweep solves every point
       from its initial state. On the whole schematic a point takes 55 to 69 Newton
       iterations, because the inner nodes of the 15 unselected trees and of stacked gates
       float, so a sweep of 256 codes took 380 s at tt and 855 s at sf_hot. The linearity
       rows need 45 runs (five corners and 40 samples), over 5 core-hours against 60 minutes
       of CI on two cores.
     - Serious
     - The linearity bench reads every tap of the string in one operating point at code 128,
       which takes about 10 s. At DC the selected path carries only leakage, so each tap is
       the output of its code but for that leakage. A transfer bench sweeps 32 codes at
       every corner, every row and every leaf position twice, and holds the distance of
       VOUT from its own tap to an own budget of 0.025 LSB.
     - Own row path_error on the transfer bench at every corner. It read 0.016 LSB at sf_hot
       (code 0) and below 0.001 LSB at the other corners in signoff on the schematic of the
       working tree on 2026-12-20.
   * - R27 The core's wiring doubles the supply bounce on VOUT
     - The ff_cold feed-through bench with nothing on VOUT and the capacitance-only extraction
       of rdac8_core in place of the schematic core gave 0.230 LSB against 0.112 LSB on the
       schematic, and 0.0001 LSB with ideal supplies, so all of it was bounce (the decks of
       tests/bounce.test, uncut, on the core of commit 9f9f172). The post-layout
       step had predicted 0.123 LSB, because it counted only the 4.3 fF of closed gates, while
       VOUT and the selected path carried 9.3 fF more to VDDA and to lines held high at code
       128 (2.5 fF to C3B, 3.0 fF to LEAFB8, 1.7 fF to VDDA, 1.5 fF to C1B).
     - Serious
     - The bounce sums every capacitance from VOUT and the selected path to VDDA and to each
       line that the held code keeps high, in the sizing (the closed gates) and in ``ocodacsizer
       postlayout`` (the extraction), and names each net with its share. A charge coupled at a
       place on the path divides between the string and the output node by the resistance on
       each side, the string at the tap taken as its RC ladder over the pulse. The column, leaf
       and select drivers run from an RC-filtered branch of VDDA (rdac8_filter: a res_high_po
       of 0.35 by 15.08 um and a 24.13 um square cap_mim_m3_1, 14.3 ns at ff_cold), which the
       specification turns on by its sizing entry filteredSupply with this figure as the
       written reason, and whose recovery joins the settling figure. The core's output line is
       shielded (R29), which takes its coupling to C3B from 2.2 fF to 0.14 fF.
     - tests/bounce.test: the post-layout prediction on the capacitance-only extraction of
       rdac8_core against the ff_cold feed-through bench with that extraction in place of the
       schematic core, within 0.7 to 1.4, with the drivers on the branch and on VDDA
       (doc/rdac8_core.rst, section 4, gives the figures). tcltests size-bounce-hand,
       size-bounce-prediction and postlayout-bounce-hand hold the sums against hand sums.
       The feedthrough row on the extracted top cell, with the strip's and the top cell's
       wiring, reads 0.0258 LSB at ff_cold with nothing on VOUT (the sign-off of ``.ci/run`` on a clean clone of commit cc6e147), and ``ocodacsizer
       postlayout`` on it predicts 0.022 LSB of bounce.
   * - R29 The rules script fails a legal top cell
     - Rule 2 took every thick-oxide NMOS gate as a switch, so the 454 gates of the code
       path, outside the deep n-well by design, would fail it. Rule 3 could not hold as
       written, because inside the core VOUT was a 0.6 um metal 3 line 115 um long with no
       shield, C3B 3.95 um away and 64 metal 2 pieces under it. Rule 4 gave no distance for
       "beside": at 2.1 um, 21.7 aF/um of metal 2 sidewall over 50 um gives 1.04 fF, 15 times
       the 0.070 fF limit.
     - Serious
     - Rule 2 holds the gates inside the switch array cell (the one cell named ``*_switches``).
       The core's VOUT line gets metal 3 shields on VREFL on both sides from the core's
       bottom edge past its top end, joined over it, and rule 3 runs on rdac8_core. Rule 4
       asks for a shield wherever a code net runs within 10 um for more than 3 um, and the
       post-layout step sums the extracted coupling into VOUT and the selected path against
       the wiring limit; both come with the top cell.
     - tests/rules.test: rule 2 passes thick-oxide gates outside the deep n-well and outside
       the switch array cell and fails one switch of the array one grid step out; rule 3
       fails a shield with a one-step gap, a shield on VSS, a shield on one side only and
       another net between line and shield, and passes a closed VREFL shield. ``make rules``
       on rdac8_core: "rule 3 output_shield: pass (2 edges of VOUT metal 3 over 237.5 um
       shielded on VREFL)". Rule 4 has its cases at 1.99 and 2.0 um and over 4 and 2.9 um
       of parallel run with and without a shield. ``make rules`` on the top cell: rule 3
       "2 edges of VOUT metal 3 over 237.5 um and 2 of metal 2 over 8.74 um shielded on
       VREFL", rule 4 "144 code nets 2 um clear of rdac8_string, rdac8_switches and VOUT",
       the nearest about 31 um away. The coupling sum of ``ocodacsizer postlayout`` on the
       extracted top cell finds no capacitance from a toggling net into VOUT or the selected
       path (0 fF against the 0.075 fF limit), tested against hand sums on a stand-in
       netlist (tests/postlayout.test).
   * - R30 Shields on VSS carry the code path's return current
     - VOUT had 12.6 fF of wiring to VSS and 2.7 fF of row-switch junction to the VSS p-well,
       7.1 % of the 214 fF node. A full toggle returns about 2.4 mA peak through VSS, so
       6.1 ohm of VSS wiring shared by the strip and the core would use up what the row leaves
       after R27, and about 1.8 ohm once the planned shields and plane (some 50 fF) sat on VSS.
     - Serious
     - The shields and the metal 1 plane are tied to VREFL, and the strip's VSS and VDDA reach
       their pins on wires of their own.
     - Rule 3 refuses a shield on any net but VREFL (rules-shield-vss). In the core the
       shields join the output capacitor's bottom plate, and the extracted VOUT net now
       carries 35.1 fF to VREFL and 7.1 fF to VSS (``make postlayout``, which names each net
       of the bounce). In the top cell the metal 2 shields and the metal 1 plane of the output
       bus sit on VREFL (rule 3 on the top cell, one VREFL net), and core and strip reach the
       VDDA and VSS pins on wires of their own (tcltest top-supplies-apart, LVS of rdac8).
   * - R31 The column lines leave the core behind the output bus
     - The core took C1 to C3B as metal 3 stubs on its bottom edge (x 112.4 to 135.7 um),
       beside the VOUT stub at x 140.16 um, so all six would run under the core and cross the
       output bus, three of them at VDDA at code 128. The leaf and select pins come at a
       6.85 um pitch, not 6.35 um.
     - Moderate
     - The column lines start at the first switch strip and take their ports at the core's
       top edge; the output bus reaches the core's bottom edge between its shields. The strip
       takes the 6.85 um pitch.
     - LVS of rdac8_switches and rdac8_core in signoff, and tcltest layout-core-edges (column
       ports on the top edge, the bus on the bottom edge). rdac8_strip takes every select and
       leaf line at the height of the core's pin (tcltest strip-pins-rows) and the column
       lines at its top edge (strip-pins-edges); the top cell joins them with one metal 2 wire
       a line at equal heights (tcltests top-gap-wires to top-gap-order, LVS of rdac8).
   * - R32 Unit lengths between two 0.01 um grid points drawn longer than sized
     - The sizing searched unit lengths on a 0.005 um grid. Magic's res_high_po generator grows
       the body by half the length each way from its centre on its 0.005 um internal grid, so
       a length such as 2.495 um is drawn 2.5 um long, and the string generator's box check
       stopped the 6-bit case ("R0C0 spans 0 0 70 1332, the generator expects 0 0 70 1331").
       Had the check been absent, the drawn units would differ from the netlist's by 0.005 um.
     - Moderate
     - The sizing and the sizing file's check take unit lengths on the 0.01 um grid only.
       rdac8's unit (2.85 by 1.69 um) is unchanged.
     - tcltest sizes-unit-box: the box that the string generator expects against the one
       that Magic draws for every drawn width at 0.5, 2.49 and 100 um; spec.test
       sizing-length-halfgrid refuses 2.495 um.
   * - R33 The select lines make before they break at 0.5 V
     - The decoder's break-before-make chain of 4 least inverters delays a row's select
       only a little longer than its NOR2 takes to pull the old select down. A rising select
       crosses 0.5 V early in its swing and a falling one late, so at ff_cold the new select
       rose through 0.5 V 0.06 ns before the old one fell through it on the schematic's
       decoder and 0.22 ns before on the capacitance-only extraction of the drawn decoder
       (tests/decoder.test, steps from row 0 to 1 and from 7 to 8 and back).
     - Serious
     - specs/rdac8.tcl sets breakStages to 8. The sizing holds no prediction of the margin;
       the entry is set from the decoder's bench.
     - tests/decoder.test on the schematic and on signoff's extraction of rdac8_decoder at
       ff_cold and ss_hot: no two select lines above 0.5 V at one instant, and the least
       margin of the steps (doc/rdac8_drivers.rst, section 3). A prediction of the margin in
       the sizing is not built (project:review:R33).

   * - R34 The filtered branch droops past its sized share after a code change
     - The sizing takes the filter's capacitor so that the charge of one code change pulls
       the branch down by filterDroop (0.2) of VDDA. In the strip's selection bench at tt
       (tests/strip.test, each code held 20 ns), the branch falls to 2.489 V, 0.75 of VDDA,
       3.2 ns after the change from 0x78 to 0x87 on the schematic, and reads 2.216 V, 0.67
       of VDDA, 19 ns after a change on signoff's capacitance-only extraction of rdac8_strip,
       without the core's gates on the lines. The drawn wiring of the cells on the branch
       (1.13 pF in the decoder alone) switches charge that the sizing does not count.
     - Moderate
     - The selection check reads every line against the branch's voltage at the same
       instant. The filter is not resized: on the extracted top cell the branch falls to
       1.719 V (0.57 of VDDA) at ss_hot and 1.811 V (0.50 of VDDA) at ff_cold after the
       settling bench's code changes, and every row that the droop bears on is still met.
       The sizing's charge estimate still leaves out the drawn wiring.
     - The settling bench prints the branch's least voltage (vddf_least_v), and the rows on
       the extracted top cell in the sign-off of ``.ci/run`` on a clean clone of commit cc6e147: settling 0.885 us (ss_hot), feedthrough 0.0258 LSB
       (ff_cold, nothing on VOUT), hold_error 0.020 LSB (sf_hot).
   * - R28 R-C extraction of the top cell cannot run in CI
     - One linearity operating point took 635 s on the R-C extracted core (4752 resistors up
       to 707 Mohm, 20832 capacitors, 3025 nodes), 21 s with capacitance only and 6.7 s on
       the schematic, so the 45 linearity runs of the _mc rows would take about 7.9
       core-hours, and the strip adds to it.
     - Serious
     - The top cell is extracted with capacitance only. The string's wiring resistance, the
       only wiring resistance that bears on DNL and INL at DC, is held by the own rows of
       rdac8_string, extracted with R-C.
     - signoff/rdac8.toml gives rdac8 parasitics "c", and the string's own rows are met
       (step error 0.0092 LSB and tap error 0.0092 LSB at ff_cold, the sign-off of ``.ci/run`` on a clean clone of commit cc6e147). Each bench's time on
       its extracted netlist is in doc/rdac8_top.rst, section 6.
   * - R35 Rejection after layout falls about 8 dB below its prediction
     - signoff's ripple deck at 100 kHz with the capacitance-only extraction of rdac8_core
       gave 63.7 dB at ss_hot and 64.2 dB at sf_hot, against 71.9 and 70.9 dB on the
       schematic; the strip adds nothing. The sizing predicted 71.9 dB from closed gates
       alone, 0.39 of the extracted gain, and would let the window's upper-bound unit
       (2.85 by 5.24 um) sit near 57.8 dB after layout.
     - Serious
     - ``ocodacsizer postlayout`` takes the rejection through every coupling of the bounce
       (lines held high and VDDA wiring on VOUT, the selected path, the other nodes of the
       selected tree and the other taps, each through the string's transfer resistance) and
       the closed gates. The sizing's window and the trade front are to take the drawn
       coupling of each topology; that part is not built.
     - tests/postlayout.test holds the post-layout rejection (64.7 dB) against an AC run of
       the extracted core at ss_hot (63.7 dB), gain ratio 0.896; the psrr row on the
       extracted top cell reads 63.7 dB at ss_hot (the sign-off of ``.ci/run`` on a clean clone of commit cc6e147). The sizing's window with the drawn
       coupling and the case that refuses the 2.85 by 5.24 um unit are not built
       (project:review:R35).
   * - R36 The 2-core CI passes 60 minutes with the extracted top cell
     - The bench stage took 1,701 s on 2 cores at 3699bd1, half operating points and half
       transients. At the measured factors of the extracted netlists (1.5 and 2.8) it would
       become about 3,650 s, and with tests, build and faults the run would near 62 minutes
       before the top cell's own checks.
     - Serious
     - The DC rows run on rdac8_core's extraction, whose DC solution is the top cell's, with
       the core's lines at the rails of the held code; one operating point of it takes 7 to
       11 s on one core against 137 s on the extracted top cell. The transfer sweep, whose
       every point needs gmin stepping at the cold corners of the extracted top cell, is
       split into two benches of 16 codes that run side by side.
     - tests/dcrows.test holds the core's DNL and INL against the top cell's at tt. The
       2-core time of .ci/run on a clean clone stands in signoff/pending
       (project:review:R36) with doc/rdac8_top.rst, section 6.
   * - R40 The documents claimed more than the block holds
     - Break before make holds on the decoder's bench only, and the feedthrough row holds
       with VSS at its pin.
     - Moderate
     - Both conditions are stated.
     - doc/rdac8_drivers.rst and doc/rdac8_top.rst, section 3.

2 Closing a row
---------------

A finding stays in signoff/pending until the test or run that covers it
exists and passes in CI, and its row is removed from the list then. A finding
covered by more than one test or run, such as R1, leaves only when all of
them pass. For R9 this includes the load_inverted fault, whose own row leaves
at the same time.
