===================
rdac8 sizing report
===================

``ocodacsizer size`` (``make size``) sizes rdac8 from its specification and
from the coefficients that the characterisation measured
(doc/characterisation.rst), and writes build/rdac8/sizing.tcl. Every size
and every predicted figure is in that file with its equation, its inputs and
the corner at which it is worst. The netlist generator takes every device
of the schematic from it, and the layout generator takes the unit resistor.
Every margin and design entry is a named ``sizing`` entry of
specs/rdac8.tcl, and every limit comes from the locked limits.

1 Method
--------

The sizing takes the tree and row switch widths that the characterisation
measured, smallest first, and for each width searches the unit.

1. The mismatch budget is the dnl_mc and inl_mc rows less the shares left
   to wiring (dnlWiring, inlWiring). DNL is sized at dnlSigmas times the DNL
   spread and INL at the inlPercentile point of the worst absolute INL of a
   set of 40 strings. Both factors come from a Monte Carlo of the string in
   Tcl with a fixed seed, so the largest unit spread allowed follows.
2. For each drawn width of res_high_po the shortest length on the 0.01 um
   grid that meets that spread is found, with the spread taken from the
   fitted body and head terms. Magic's res_high_po generator grows the
   body by half the length each way from its centre on its 0.005 um
   internal grid, so a length between two 0.01 um points would be drawn
   0.005 um longer than the netlist's; tests/sizes.test holds the unit box
   that the string generator expects against the one that Magic draws for
   every drawn width.
3. The resistance window bounds the string. The reference current at every
   corner, times irefFactor, must meet the iref row, which sets the lower
   bound at the lowest-resistance corner. Ripple rejection (with psrrMargin)
   and the rising full-scale and mid-scale settling (times settlingFactor)
   at every corner set the upper bound, since both worsen as the string
   grows.
4. The unit of least area, taken from the layout generator's own geometry,
   whose length lies inside the window is chosen. The first switch width
   whose falling full-scale step also settles in time is kept.

The output node holds a square cap_mim_m3_1 with its top plate on VOUT and
its bottom plate on VREFL. Its side is the least on the 0.01 um grid whose
capacitance at tt reaches outputCap, with C = cmimArea (side + cmimEdge)^2
and both terms measured (doc/characterisation.rst, section 3). At every
corner the node is that capacitor with the corner's own area and edge
terms, plus the junctions of the row switches and of the selected tree
path. The settling and feed-through predictions take the node from there.

Ripple is summed over the 16 closed switches of the selected row at code
128. Each couples half its measured gate capacitance into each of its two
terminals. A node on the selected path passes its current to VOUT through
the Thevenin resistance of the tap and the switches below it, and any other
node through the string's transfer resistance from its own tap. Settling
is ln(step / 0.5 LSB) time constants of the end code's Thevenin resistance
plus five switches at the tap voltage, into the 2 pF load and the output
node, with the logic delay added.

Each level shifter has an input inverter of nfet_01v8 and pfet_01v8 on
VCCD, which drives the second pull-down at a fan-out of at most
``fanout``. Its PMOS is wider than its NMOS by the typical ratio of the
01v8 drive currents. The pull-down is sized on the least ratio of NMOS
current at VCCD to PMOS current at VDDA over all five process sections,
both temperature ends and both supply ends. Each of the two shifter nodes
feeds a VDDA buffer chain and nothing else. The chain is sized for the
shifter of LOAD, whose lines drive a pass device and a feedback clock
device in each of the eight latches.

The latch is a transmission gate into an inverter, with a clocked inverter
as its feedback and a second inverter at its output. The feedback is off
while LOAD is high, so a write never fights a keeper and the latch needs no
ratio between its devices. Every NMOS of the latch is minimumWidth wide and
every PMOS is wider by the VDDA logic ratio.

The row decoder is a NAND4 per row, its NMOS widened by the height of the
stack. Each row select is a NOR2 of the NAND4 output and a copy of it
delayed by ``breakStages`` minimum inverters. A select therefore falls as
soon as its NAND4 output rises, and rises only after the delay, so the rows
break before make on the decoder's own bench, but not in the block where a
row bit falls alone (doc/rdac8_drivers.rst, section 3). ``breakStages``
must be even for the copy to keep the sense of the NAND4. The NOR2 is sized
as an inverter that drives the row line at a fan-out of ``fanout``, with
its PMOS doubled for the series stack.

The two leaf lines of a row are the leaf address lines gated by the row
select, each through a NAND2 whose NMOS is doubled for its stack. The leaf
driver after the NAND2 has an odd number of stages, and the leaf line is
therefore high only when both its address line and the select are. The
leaf, column, address and leaf address drivers are chains of fan-out
``fanout`` from a minimum inverter to their measured gate loads, and every
PMOS of VDDA logic is as much wider than its NMOS as the measured typical
currents ask.

Each D bit passes a delay stage between its level-shifter buffer and its
latch, so that D[7:0] reaches the latch inputs later than LOAD reaches the
latch enables. The stage is ``delayStages`` minimum inverters, each node
loaded by a gate pair, an NMOS with its source on VSS and a PMOS at the
logic ratio with its source on VDDA. The width of the pair is the least on
the 0.01 um grid, from ``minimumWidth`` up, at which every corner keeps
``holdFactor`` times ``holdMargin`` between the D path (pin to latch
input) and the LOAD path (pin to latch enable). The setup time that the
stage adds must stay under ``setupLimit``. Each inverter is taken as its
node swung through half of VDDA at the full current of its NMOS and then of
its PMOS, the mean of the two edges, times ``rampFactor``, because its input
ramps about as slowly as its output and the device gives its full current
over only part of the swing. A level shifter is its falling node, against
the other pull-up, and half of its rising node, through its pull-up alone.
The logic delay of the settling figures uses the same stage delays.

The delay stage is sized on the schematic's paths. For the drawn cells the
sizing file also gives, at every corner, the D and LOAD paths with
``nodeWiring`` added to every node (dPathDrawn, loadPathDrawn). Its 3.05 fF
is the mean wiring capacitance of the D path's nodes in signoff's R-C
extraction of rdac8_bit (doc/rdac8_bit.rst, section 4), and
tests/cells.test holds dPathDrawn against the extracted slice. The LOAD
path's buffer also drives the wiring of L and LB through the slices:
``clockWiring`` a slice, 6.86 fF, the greater of the 54.9 fF on L and
51.3 fF on LB in signoff's capacitance-only extraction of rdac8_strip over
its eight slices. Without it the drawn LOAD path was 0.49 of the extracted
strip's at tt; with it the ratio is 0.84 at tt and 0.81 at ff_cold
(tests/strip.test, design review R19).

The block's area is predicted as the bounding box of rdac8_core and
rdac8_strip as their generators draw them from the sizing, side by side on
the core's y frame with a 2 um gap for the top cell's wires. The figure
leaves out the top cell's column-line tracks above the strip and its
output bus band below the core, which together bring the drawn block to
51576 um2 against the predicted 48257 um2 (doc/rdac8_top.rst). It is a
stretch row, so the sizing reports it against the 30000 um2 row and picks
nothing by it.

The supply bounce of the feed-through is the dip of VDDA through the
bench's ``supplyResistance``, which sits in series with VDDA and VCCD while
VSS is held at 0 V (doc/rdac8_top.rst, section 3), when all eight D bits
toggle at once. Every node of a bit's code path draws from VDDA about half
its capacitance times VDDA an edge, and a group of stages draws its charge
over its own predicted delay. The shifter with its buffers switches as one
group and the delay stages one after another, so the greatest current of a
bit is the larger of the two groups' charge over time, and the dip is eight
times that current through the supply resistance.

The dip reaches the output through every capacitance from VOUT and the
selected path to VDDA and to the lines that the held code keeps high. In
the schematic these are the gates of the five closed switches of the path;
after layout the wiring joins them (``ocodacsizer postlayout``,
doc/rdac8_core.rst, section 4). A charge coupled at place p of the path
(the tap at 0, VOUT at 5, a gate halfway between its two nodes) divides
between the string and the output node by the resistance on each side, so
that w = (Z_tap + p R_on) / (Z_tap + 5 R_on) of it reaches VOUT. Z_tap is
the string at the tap over the pulse: its Thevenin resistance in the
schematic, whose taps hold no capacitance, and after layout the RC ladder
of both halves of the string, sqrt(R_u t / C_u) / 2, with C_u the extracted
capacitance of the tap. The glitch is sum(dip w C) / (C_node + sum(C)).

The column drivers, the decoder and the row gates, whose outputs are the
core's column, select and leaf lines, run from an RC-filtered branch of
VDDA where the entry ``filteredSupply`` is 1. The sizing cannot see the
layout, so specs/rdac8.tcl sets it with the post-layout figure of design
review R27 as its written reason. The branch is a res_high_po of the least
characterised width from VDDA and a square cap_mim_m3_1 to VSS, both kit
devices, in the cell rdac8_filter of the netlist. The capacitor holds the
charge that the line drivers switch on a code change (all column lines, a
select line and a leaf line, with their driver chains) to ``filterDroop``
of VDDA. The code path dips VDDA in pulses of Q / I_peak, 0.71 ns at
ff_cold, and the branch passes the area of a pulse over its time constant,
so tau is the pulse over ``filterRatio`` at the corner of the bounce. While
the drooped branch recovers, the switch gates settle with it, so
tau ln(2 units droop) joins the logic delay of every settling figure, 68 ns
at ff_cold to 110 ns at ss_hot. At 100 kHz the branch passes the ripple
almost whole, and the rejection prediction takes its pole. With
``filteredSupply`` 0 and a bounce over ``feedthroughBounce`` the sizing
stops and names the entry.

In the sizing of section 2 the bounce at ff_cold is 0.111 LSB with the
drivers on VDDA and 0.0055 LSB on the branch. tests/predict.test holds the
second against the schematic's bench (predict-bounce-share), and
tests/bounce.test holds the post-layout figure against the bench on the
extracted core, both with and without the branch.

2 Sizes
-------

The tables below were printed by ``tclsh doc/sizetable.tcl`` from
build/rdac8/sizing.tcl as ``make size`` wrote it on 2026-12-20 from the
sources of commit 65965af. They were printed again once the unit lengths
moved to the 0.01 um grid (R32 of doc/design_review.rst), and only the
resistance window table changed: its lower bound and the area-optimal unit.
They were printed a third time from the build of the working tree of
2026-12-20 that put the line drivers on the filtered branch (R27): the
filter's two devices joined the first table, the logic delay and the
settling figures grew by the branch's recovery, and the bounce fell to
0.0055 LSB. They were printed a fourth time from the build of the working
tree of 2026-12-20 that drew rdac8_strip: the select delay shows the 8
stages of R33, the predictions gained the area, and the path table the
drawn D and LOAD paths with clockWiring.

The chosen devices are listed below. A pair of widths gives the NMOS and
the PMOS of a gate, and a driver lists its stages from the input.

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
   * - level-shifter input, nfet_01v8 and pfet_01v8
     - 0.42/1.13 by 0.15
     - 5.4 fF load, PMOS 2.67 times NMOS
   * - level-shifter pull-down, nfet_g5v0d10v5
     - 3.2 by 0.5
     - least ratio 0.313 at fs, -40 C, VCCD 1.6 V, VDDA 3.6 V
   * - level-shifter pull-up, pfet_g5v0d10v5
     - 0.5 by 0.5
     - 
   * - level-shifter buffer, NMOS and PMOS per stage
     - 0.42/0.91, 1.2/2.59
     - 18.1 fF load
   * - latch pass gate, NMOS and PMOS
     - 0.42/0.91 by 0.5
     - 
   * - latch forward inverter, NMOS and PMOS
     - 0.42/0.91 by 0.5
     - 
   * - latch clocked feedback, NMOS and PMOS
     - 0.42/0.91 by 0.5
     - 
   * - latch output inverter, NMOS and PMOS
     - 0.42/0.91 by 0.5
     - 
   * - D delay stage, NMOS and PMOS per stage
     - 0.42/0.91 by 0.5
     - 4 stages
   * - D delay load pair, NMOS and PMOS per stage
     - 3.73/8.03 by 0.5
     - gates on each stage node, sources on VSS and VDDA
   * - decoder NAND4, NMOS and PMOS
     - 1.68/0.91 by 0.5
     - 
   * - leaf gating NAND2, NMOS and PMOS
     - 0.84/0.91 by 0.5
     - 
   * - select delay, NMOS and PMOS per stage
     - 0.42/0.91 by 0.5
     - 8 stages
   * - row select NOR2, NMOS and PMOS
     - 0.42/1.82 by 0.5
     - 6.8 fF load
   * - leaf driver, NMOS and PMOS per stage
     - 0.42/0.91
     - 6.8 fF load
   * - column driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.22/2.63, 3.52/7.58
     - 54.4 fF load
   * - address driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.66/3.58
     - 35.1 fF load
   * - leafAddress driver, NMOS and PMOS per stage
     - 0.42/0.91, 1.17/2.52, 3.21/6.91
     - 47.4 fF load
   * - output capacitor, cap_mim_m3_1
     - 9.85 by 9.85
     - 200.0 fF at tt, target 200.0 fF
   * - filter resistor, res_high_po_0p35
     - 0.35 by 15.08
     - 15.97 kohm at tt, VDDA to the line drivers
   * - filter capacitor, cap_mim_m3_1
     - 24.13 by 24.13
     - 1179 fF at tt, 235.8 fF switched, tau 14.3 ns at ff_cold

PMOS are 2.151 times the NMOS width in VDDA logic, from the typical drive currents.

The window below is for the chosen switch width and unit width. The unit of
least area that meets the spread alone is a narrow, long one far above the
window, so it is not picked.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Resistance window at tt
     - String (kohm)
     - Set by
   * - lower bound
     - 70.8
     - iref at every corner
   * - upper bound
     - 189.5
     - psrr, settling and settling_mid at every corner
   * - chosen unit
     - 85.9
     - 2.85 by 1.69 um, 9322 um2
   * - area-optimal unit without the window
     - 778.4
     - 0.69 by 5.340 um, 6660 um2

3 Predictions
-------------

Each prediction is the worst over the five corners. The limits of dnl and
inl are the rows less their wiring shares, and feedthrough_bounce is held to
its 0.2 LSB share. The feed-through figures are taken at the highest VDDA
with nothing on VOUT, where the node is the output capacitor and the
junctions alone. feedthrough_coupling is the coupling capacitance that the
0.3 LSB wiring share allows between code wiring and the output path, a
budget for the layout rather than a figure to meet. logic_delay is part of
each settling figure. hold_margin is the least over the corners and is held
to ``holdMargin``, while the sizing itself asks ``holdFactor`` times that.
d_path and load_path are the greatest delays from the pins to the latch
inputs and to the latch enables, and setup_added, the delay stage alone, is
held to ``setupLimit``.

The predictions of the run named in section 2 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 14 22

   * - Prediction
     - Value
     - Limit
     - Unit
     - Worst corner
   * - iref
     - 13.73
     - 20
     - uA
     - ff_cold
   * - psrr
     - 71.86
     - 60
     - dB
     - ss_hot
   * - settling_rise
     - 0.9709
     - 2
     - us
     - ss_hot
   * - settling_fall
     - 0.5693
     - 2
     - us
     - ss_hot
   * - settling_mid
     - 0.9407
     - 2
     - us
     - ss_hot
   * - logic_delay
     - 0.1105
     - 
     - us
     - ss_hot
   * - noise
     - 4.207
     - 156
     - uV
     - ss_hot
   * - dnl
     - 0.06276
     - 0.2
     - LSB
     - tt
   * - inl
     - 0.3997
     - 0.4
     - LSB
     - tt
   * - feedthrough_bounce
     - 0.005526
     - 0.2
     - LSB
     - ff_cold
   * - feedthrough_coupling
     - 0.05839
     - 
     - fF
     - ff_cold
   * - hold_margin
     - 1.003
     - 0.5
     - ns
     - ff_cold
   * - setup_added
     - 1.767
     - 100
     - ns
     - ss_hot
   * - d_path
     - 2.056
     - 
     - ns
     - ss_hot
   * - load_path
     - 0.3993
     - 
     - ns
     - ss_hot
   * - area (stretch)
     - 48260.0
     - 30000.0
     - um2
     - 

The delays of the code path at every corner are given below. The hold
margin is the D path less the LOAD path, and the delay stage alone is the
setup time that it adds.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - D path (ns)
     - LOAD path (ns)
     - Hold margin (ns)
     - Delay stage (ns)
     - Drawn D path (ns)
     - Drawn LOAD path (ns)
   * - tt
     - 1.680
     - 0.307
     - 1.373
     - 1.463
     - 2.005
     - 0.744
   * - ss_hot
     - 2.056
     - 0.399
     - 1.657
     - 1.767
     - 2.475
     - 0.957
   * - ff_cold
     - 1.230
     - 0.227
     - 1.003
     - 1.066
     - 1.465
     - 0.543
   * - fs_cold
     - 1.378
     - 0.306
     - 1.071
     - 1.141
     - 1.677
     - 0.694
   * - sf_hot
     - 1.876
     - 0.343
     - 1.533
     - 1.633
     - 2.239
     - 0.832

The factors of the Monte Carlo of the string are given below.

Monte Carlo factors: DNL 1.001, INL 3.588 (median 2.981) from 200 sets of 40 strings, seed 1.

4 Limits of the method
----------------------

These parts of the sizing rest on estimates. Each is to be replaced by a
bench on the schematic or by the extraction of the layout.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Estimate
   * - junctions on the output node
     - One junction for each row switch and three for each tree level, at
       the junction capacitance measured on an open switch. The count
       follows from the structure of the trees and rows, not from an
       extracted netlist. tests/schematic.test holds the node at tt within
       10 % of the node that an AC run of the schematic sees, and the
       post-layout step replaces it by the extracted top cell's.
   * - wiring of the output bus and the trees
     - Not counted in the sizing. The post-layout step adds the extracted
       wiring of the top cell (52.3 fF on VOUT, doc/rdac8_top.rst).
   * - stage delays of the code path
     - Each inverter swings its node through half its supply at the full
       current of its NMOS and then of its PMOS, times ``rampFactor``
       (1.3). Against the first event of the loadtiming bench the D path
       reads 0.89 to 1.02 of the schematic and the LOAD path only 0.72 to
       0.78 at the five corners, because the shifter's rising node also
       carries the gate-drain overlap of its wide pull-down, which swings
       the other way and is not characterised. The predicted hold margin is
       therefore about 0.07 ns high at ff_cold. The bisection on the
       schematic found 1.10 ns there against a predicted 1.00 ns, because
       the latch still closes after its enables cross half of VDDA. The
       logic delay of the settling figures, at most 0.95 ns (ss_hot), uses
       the same stage delays and leaves out the decoder and the
       delay chain of the row select.
   * - supply bounce
     - The charge of a bit's edge is half the capacitance of each of its
       nodes times VDDA. Against a transient of one bit's shifter, buffer,
       delay stage and latch at ff_cold it gives 216 fC against 220 fC and
       a peak current of 0.30 mA against 0.36 to 0.40 mA, so the dip is
       predicted at 24.2 mV against the bench's 30.4 mV. The dip's shape
       is not modelled: the lines lag VDDA by some 0.1 ns through their
       drivers, and the branch is taken to pass the whole area of a pulse
       at once. The share of the coupled charge that reaches VOUT
       stands for the path as resistors between the string and a node
       that holds still over the pulse. With these the bounce reads
       0.111 LSB with the drivers on VDDA against the schematic bench's
       0.112 LSB at ff_cold (a run of the feed-through deck on the
       schematic of commit 9f9f172).
   * - string wiring
     - Not in the unit resistance. The extracted string adds 2.8 % to
       3.8 % (doc/rdac8_string.rst).
   * - dnwell junction in the ripple path
     - Left out. The isolated p-well is tied to VSS, so the junction does
       not reach the signal nodes.

The schematic of the whole DAC, build/rdac8/rdac8.spice, is written from
this file, and signoff runs every bench of the specification on it.
tests/predict.test holds the DNL spread, the settling figures, the gain of
the ripple path at 100 kHz, the bounce share and its dip, and the D-path
and LOAD-path delays against ngspice runs of that schematic, each within a
ratio of 0.7 to 1.4. The one-bit transient named above is a run of its own
at ff_cold on the build of commit 65965af and is not a test.
