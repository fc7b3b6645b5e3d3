===================
rdac8 sizing report
===================

``ocodacsizer size`` (``make size``) sizes rdac8 from its specification and
from the coefficients that the characterisation measured
(doc/characterisation.rst), and writes build/rdac8/sizing.tcl. Every size
and every predicted figure is in that file with its equation, its inputs and
the corner at which it is worst. The netlist and layout generators take the
unit resistor from it. Every margin and design entry is a named ``sizing``
entry of specs/rdac8.tcl, and every limit comes from the locked limits.

1 Method
--------

The sizing takes the tree and row switch widths that the characterisation
measured, smallest first, and for each width searches the unit.

1. The mismatch budget is the dnl_mc and inl_mc rows less the shares left
   to wiring (dnlWiring, inlWiring). DNL is sized at dnlSigmas times the DNL
   spread and INL at the inlPercentile point of the worst |INL| of a set of
   40 strings. Both factors come from a Monte Carlo of the string in Tcl
   with a fixed seed, so the largest unit spread allowed follows.
2. For each drawn width of res_high_po the shortest length on the 0.005 um
   grid that meets that spread is found, with the spread taken from the
   fitted body and head terms.
3. The resistance window bounds the string. The reference current at every
   corner, times irefFactor, must meet the iref row, which sets the lower
   bound at the lowest-resistance corner. Ripple rejection (with psrrMargin)
   and the rising full-scale and mid-scale settling (times settlingFactor)
   at every corner set the upper bound, since both worsen as the string
   grows.
4. The unit of least area, taken from the layout generator's own geometry,
   whose length lies inside the window is chosen. The first switch width
   whose falling full-scale step also settles in time is kept.

Ripple is summed over the 16 closed switches of the selected row at code
128. Each couples half its measured gate capacitance into each of its two
terminals. A node on the selected path passes its current to VOUT through
the Thevenin resistance of the tap and the switches below it, and any other
node through the string's transfer resistance from its own tap. Settling
is ln(step / 0.5 LSB) time constants of the end code's Thevenin resistance
plus five switches at the tap voltage, into the 2 pF load, the bus
allowance and the junctions of the path, with the logic delay added.

The level-shifter pull-down is sized on the least ratio of NMOS current at
VCCD to PMOS current at VDDA over all five process sections, both
temperature ends and both supply ends. The latch pass devices take the
least and the greatest logic ratio. The decoder is a NAND4 and the leaf
gating a NAND2 per row, their NMOS widened by the height of the stack.
Decoder, gating, address and column drivers are chains of fan-out
``fanout`` from a minimum inverter to their measured gate loads, and every
PMOS of VDDA logic is as much wider than its NMOS as the measured typical
currents ask.

2 Sizes
-------

The tables below were printed by ``tclsh doc/sizetable.tcl`` from the file
that ``make size`` wrote at commit 831f794 on 2026-12-19, from the
characterisation of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Device
     - W by L (um)
     - Note
   * - unit res_high_po
     - 2.85 by 1.69
     - 335.7 ohm at tt, spread 1.39 %
   * - tree and row switches, nfet_g5v0d10v5
     - 0.5 by 0.5
     - 496 in all
   * - level-shifter pull-down, nfet_g5v0d10v5
     - 3.2 by 0.5
     - least ratio 0.313 at fs, -40 C, VCCD 1.6 V, VDDA 3.6 V
   * - level-shifter pull-up, pfet_g5v0d10v5
     - 0.5 by 0.5
     - 
   * - latch pass NMOS
     - 0.48 by 0.5
     - least ratio 1.780 at fs, 100 C, VCCD 1.6 V, VDDA 3.6 V
   * - latch pass PMOS
     - 2.29 by 0.5
     - greatest ratio 2.719 at sf, -40 C, VCCD 1.6 V, VDDA 3 V
   * - latch keepers
     - 0.42 by 0.5
     - 
   * - decoder NAND4, NMOS and PMOS
     - 1.68/0.91 by 0.5
     - 
   * - leaf gating NAND2, NMOS and PMOS
     - 0.84/0.91 by 0.5
     - 
   * - leaf driver, NMOS and PMOS per stage
     - 0.42/0.91
     - 6.8 fF load
   * - column driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.22/2.63, 3.52/7.58
     - 54.4 fF load
   * - row driver, NMOS and PMOS per stage
     - 0.42/0.91
     - 6.8 fF load
   * - address driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.66/3.58
     - 35.1 fF load
   * - leafAddress driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.17/2.52, 3.21/6.91
     - 47.4 fF load

The window below is for the chosen switch width and unit width. The unit of
least area that meets the spread alone is a narrow, long one far above the
window, so it is not picked.

PMOS are 2.151 times the NMOS width in VDDA logic, from the typical drive currents.

3 Predictions
-------------

Each prediction is the worst over the five corners. The limits of dnl and
inl are the rows less their wiring shares, and feedthrough_bounce is held to
its 0.2 LSB share. feedthrough_coupling is the coupling capacitance that the
0.3 LSB wiring share allows between code wiring and the output path with
nothing on VOUT, a budget for the layout rather than a figure to meet.
logic_delay is part of each settling figure.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Resistance window at tt
     - String (kohm)
     - Set by
   * - lower bound
     - 70.6
     - iref at every corner
   * - upper bound
     - 189.5
     - psrr, settling and settling_mid at every corner
   * - chosen unit
     - 85.9
     - 2.85 by 1.69 um, 9322 um2
   * - area-optimal unit without the window
     - 777.8
     - 0.69 by 5.335 um, 6657 um2

4 Limits of the method
----------------------

These parts of the sizing rest on estimates, each to be replaced by a
bench or by extraction once the circuit exists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Estimate
   * - bus and tree wiring
     - busAllowance (0.2 pF) plus the measured junctions of the path. The
       extraction of the top cell replaces it.
   * - logic delay
     - Each stage swings half its supply at its measured drive current.
       It is below 1 ns, against settling of hundreds of ns.
   * - switching charge of the bounce share
     - Taken from the characterised gate capacitance of the level-shifter
       devices, not measured. The feed-through bench will measure it.
   * - string wiring
     - Not in the unit resistance. The extracted string adds 2.8 % to
       3.8 % (doc/rdac8_string.rst).
   * - dnwell junction in the ripple path
     - Left out. The isolated p-well is tied to VSS, so the junction does
       not reach the signal nodes.

None of the predictions has yet been held against an ngspice run of the
whole DAC, which needs its schematic; that comparison stands in
signoff/pending as project:rdac8:predictions.
