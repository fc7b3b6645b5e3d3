===================
rdac8 design review
===================

The rdac8 plan and specification were read for faults, R1 to R9 before
design work began and R10 and R11 in a second reading. Each fault found is
kept here with the case in which the plan fails, the change that removes it
and the test or run that will show it removed. So far only the resistor
string cell rdac8_string has been built, with its netlist and layout
generators and their tcltests, and it passes DRC, LVS and extraction in
sign-off. None of the covering tests or runs exists yet, and each of them
stands as a row of signoff/pending.

1 Findings
----------

The findings are listed in the following table. R8 and R9 carry no severity
grade. The figures of R10 and R11 are hand calculations on the plan as
written, and nothing was simulated for them.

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
       of the schematic. Not built yet (project:review:R1).
   * - R2 No upper bound on the string resistance
     - The head term of the mismatch model favours a narrow, long unit. The smallest area is
       reached at 0.35 um by 5.3 um (6.3 kohm, 1.6 Mohm in all), which settles at mid-scale in
       about 6 us and rejects ripple by only about 52 dB even with five coupling switches.
     - Serious
     - A resistance window is set first, bounded below by the reference current at ff_cold and
       above by rejection and mid-scale settling at ss_hot. The smallest unit inside it is used.
     - A sizing tcltest whose area-optimal unit lies above the window and must be rejected,
       with the psrr and settling_mid rows. Not built yet (project:review:R2).
   * - R3 Three sigma is the median worst INL of 40 samples
     - The worst INL of a string is the peak of a Brownian bridge. Over 40 samples its median
       is 3.0 and its 90th percentile 3.55 times the mid-scale spread. A unit sized at 3 sigma
       fails inl_mc in about half of all 40-seed sets, and the planned 1.41 um by 2 um unit
       (1.8 % spread) in about 14 %.
     - Serious
     - INL is sized at the 90th percentile of the worst of 40 (about 3.6 times the spread),
       from a Monte Carlo of the string run by the tool. DNL keeps 4.5 sigma.
     - inl_mc row and a tcltest of the predicted DNL spread against a mismatch run of the
       schematic. Not built yet (project:review:R3).
   * - R4 Settling predicted at mid-scale but specified at full scale
     - The planned formula uses R_total/4, while the binding steps end at code 255 (about one
       unit and five switches) or code 0 (five switches). At tt it predicts 0.83 us against
       about 0.23 us simulated, a ratio of 3.6, so the prediction test would fail a correct
       design.
     - Serious
     - Rising, falling and mid-scale steps each get a prediction from the Thevenin resistance
       at the end code and R_on at that tap voltage.
     - settling and settling_mid rows and a tcltest per edge against a transient of the
       schematic. Not built yet (project:review:R4).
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
       orders. Not built yet (project:review:R6).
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
     - VOUT may drive up to 2 pF, but the feed-through row names no load and the bench uses
       2 pF, the kindest case. With 1.1 fF of coupling (inside the 1.2 fF budget) and a 0.2 pF
       bus, a 3.3 V level-shifter edge gives 1.65 mV (0.42 LSB) at 2 pF but 14.5 mV (3.7 LSB)
       into a 50 fF comparator input. The output time constant of about 10 ns barely lowers
       the peak of a sub-nanosecond edge.
     - Serious
     - The bench also runs without external load and prints the greater glitch. The coupling
       budget and keep-out come from the bus alone (C_c <= 0.5 LSB x C_bus / VDDA, about
       0.12 fF at 0.2 pF and 3.3 V). A 2 um spacing may not reach this, so shields are expected.
     - feedthrough row with both loads. Not built yet
       (project:review:R10_feedthrough_load).
   * - R11 No setup or hold time of D[7:0] at the falling edge of LOAD
     - The decimator registers D and LOAD on one clock, so LOAD falls as D changes (0x80 to
       0x7F). LOAD passes its own level shifter and drives eight latches while each D bit drives
       one, so the latches can still be open when the new bits arrive. They then hold 0x7F or
       a mixture such as 0xFF until the next load. The benches drop LOAD before they move the
       bus, so no row sees this.
     - Serious
     - Setup and hold of D around the falling LOAD edge are specified, measured at every
       corner on the extracted netlist and stated in the datasheet. The Verilog model checks
       them with $setup and $hold.
     - A timing bench on the extracted netlist at every corner. Not built yet
       (project:review:R11_load_setup_hold).

2 Closing a row
---------------

A finding stays in signoff/pending until the test or run that covers it
exists and passes in CI, and its row is removed from the list then. A finding
covered by more than one test or run, such as R1, leaves only when all of
them pass. For R9 this includes the load_inverted fault, whose own row leaves
at the same time.
