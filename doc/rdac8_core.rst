====================
rdac8_core datasheet
====================

rdac8_core is the analog core of rdac8. It holds the resistor string
rdac8_string, the switch array rdac8_switches beside it, the 256 wires
that join every tap to its leaf switch, and the 0.2 pF output capacitor.
The top cell of rdac8 drives its column, leaf and select lines from the
code path and takes VOUT from its bus stub.

The switch array holds the 16 four-level trees of nfet_g5v0d10v5 switches
(30 each) and the 16 row switches, 496 devices of 0.5 um by 0.5 um, in one
isolated p-well tied to VSS inside one deep n-well. The deep n-well is tied
to VDDA through its n-well ring, and a closed p+ guard ring on VSS
surrounds it. Each tree lies in a strip at the height of its string row,
so its 16 leaf wires are short and alike. The leaf ports of a strip form a
staircase at its left edge, even leaves on metal 1 and odd leaves on
metal 2. The column lines C1 to C3B run on metal 3 from the first strip up
through all strips to the array's top edge, the VOUT bus on metal 3 from
the array's bottom edge up to the last strip, and each row's LEAF, LEAFB
and SEL lines enter on metal 2 from the right, the side of the code path.

The core places the switch array to the right of the string with an
11.7 um routing channel between them. Taps on the bottom straps of a string
row run on metal 2 and taps on the top straps on metal 4, each family as a
staircase, so that no track crosses another's drop. In the channel every
tap changes layer on a metal 3 vertical of its own and reaches its leaf
port. The tap at each row boundary starts from the jumper stub of the
string. The output capacitor, a cap_mim_m3_1 of 9.85 um by 9.85 um, sits
over the first tree level of rows 0 and 15, inside the deep n-well, with
its bottom plate on VREFL and its top plate on the VOUT bus.

The core carries the VOUT bus on to its own bottom edge, and two metal 3
shields on VREFL, 0.4 um wide at 0.3 um from the bus, run on both sides of
it from that edge to past the bus's top end, where a bar joins them over
it. A metal 3 strap below the first strip joins the left shield to the
capacitor's bottom plate and its link to VREFL, so the shields carry no
current of the code path (design review R29 and R30). The column lines
leave at the core's top edge, so no column line runs beside the bus below
the strips or crosses it at the bottom edge (R31).

``ocodacsizer netlist`` writes build/rdac8/rdac8_core.spice and
``ocodacsizer layout`` writes build/rdac8/rdac8_core.gds, both from the
sizing file. The string and the switch array enter the core as unchanged
subcells.

1 Ports
-------

The cell has the following ports, each labelled on metal in its top cell.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - VREFH, VREFL
     - input
     - ends of the string, 1.0 V and 0 V; VREFL also takes the capacitor's bottom plate
   * - C1, C1B, C2, C2B, C3, C3B
     - input
     - tree levels 2 to 4, true and complement, shared by all rows; metal 3 at the top edge
   * - LEAF0 to LEAF15, LEAFB0 to LEAFB15
     - input
     - leaf lines of each row, gated by its select outside the core
   * - SEL0 to SEL15
     - input
     - row switch gates
   * - VOUT
     - output
     - output bus stub on metal 3 at the core's bottom edge, between its VREFL shields
   * - VSS
     - ground
     - substrate ring of the string, guard ring and isolated p-well
   * - VDDA
     - supply
     - n-well ring of the deep n-well

2 Floorplan
-----------

The cells have the following sizes, from the layout generators and the
area figures of signoff's LVS.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Unit
   * - rdac8_core outline
     - 153.76 by 126.90
     - um
   * - rdac8_core area (signoff)
     - 19566
     - um2
   * - rdac8_string area (signoff)
     - 9372
     - um2
   * - rdac8_switches area (signoff)
     - 8255
     - um2
   * - switch strip, width by pitch
     - 59.0 by 6.85
     - um
   * - deep n-well
     - 63.20 by 114.94 (7264 um2)
     - um
   * - routing channel
     - 11.7
     - um

The sizing estimates the area of the string alone, its ring outline of
9322 um2 (doc/sizing.rst), and not that of the switches. The whole block is
held to the 30000 um2 stretch row (doc/rdac8_top.rst).

3 Sign-off
----------

DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes
and extraction pass for rdac8_string, rdac8_switches and rdac8_core. The
string and the switch array are extracted with R-C, and the core with
capacitance only, as the top cell is (design review R28). The own
rules script (rules/rdac8_rules.py, given the cell rdac8_core) finds one closed p+
ring around the deep n-well, all 496 gates of the switch array inside it,
and VREFL shields on both sides of the 118.75 um VOUT line, and the
no_guard_ring fault, which leaves the ring out of the switch array, fails
it. tests/core.test reads the extracted core and finds each of the 256
taps joined to exactly one leaf switch of its own row. The figures below
come from ``signoff run signoff/rdac8.toml`` on the build of the working
tree of 2026-12-20 that drew the shields; the string's come from the run
of ``.ci/run`` on a clean clone of commit 78df7c4, and its layout has not
changed since.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - LVS
     - Wiring capacitance (fF)
     - Wiring resistors
   * - rdac8_string
     - 324 devices, 258 ports
     - 485.8
     - 2450
   * - rdac8_switches
     - 496 devices, 313 ports
     - 3582
     - 2270
   * - rdac8_core
     - 821 devices, 59 ports
     - 5726
     - none (capacitance only)

4 Output node after extraction
------------------------------

``ocodacsizer postlayout -extracted build/extracted/rdac8_core.spice``
adds the wiring capacitance of the extracted VOUT net, 50.9 fF, to the node that the sizing takes from
the netlist (the output capacitor and the switch junctions, which the
extraction keeps as devices). The wiring limit of the feed-through then
follows from that node. The node at every corner is given below, from the
build of the working tree of 2026-12-20 that drew the shields, with signoff's
capacitance-only extraction of the core.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Schematic node (fF)
     - Extracted node (fF)
     - Wiring limit (fF)
   * - tt
     - 204.6
     - 255.6
     - 0.091
   * - ss_hot
     - 231.8
     - 282.8
     - 0.110
   * - ff_cold
     - 179.4
     - 230.3
     - 0.075
   * - fs_cold
     - 204.7
     - 255.7
     - 0.083
   * - sf_hot
     - 204.7
     - 255.6
     - 0.100

Of the 50.9 fF, 35.1 fF lies to VREFL (the shields and the capacitor's
bottom plate), 7.1 fF to VSS, 0.5 fF to VDDA, 0.14 fF to C3B and less to
each other line; the rest lies to the taps and inner tree nodes. Before the
shields the same net carried 34.9 fF, of it 12.6 fF to VSS, 9.6 fF to
VREFL, 2.2 fF to C3B and 1.5 fF to VDDA. The wiring limit applies to nets
that toggle while the code is held (the code bus, level shifters, delay
stages and latches), and none of those enters the core.

The bounce at ff_cold, the highest VDDA, takes every capacitance of the
extraction from VOUT and the selected path of code 128 (tap 128, the tree
nodes of leaf 0 in row 8, the row's root and VOUT) to VDDA and to the lines
that the code keeps high, with the five closed gates of the sizing (doc/sizing.rst,
section 1). The string at tap 128 holds 24.0 fF of wiring, so over the
0.71 ns pulse it is a ladder of 1.45 kohm, not its 18.2 kohm Thevenin
resistance. The shares printed by ``make postlayout`` are listed below,
with the line drivers on the filtered branch; the capacitance reaching VOUT
is each coupling times its share of the path.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Supply
     - Coupling (fF)
     - Reaching VOUT (fF)
     - Bounce (LSB)
   * - closed gates
     - filtered
     - 4.34
     - 2.34
     - 0.0030
   * - LEAFB8
     - filtered
     - 2.97
     - 1.08
     - 0.0014
   * - VDDA
     - VDDA
     - 0.76
     - 0.61
     - 0.0156
   * - C1B
     - filtered
     - 1.51
     - 0.75
     - 0.0010
   * - C2B
     - filtered
     - 0.45
     - 0.28
     - 0.0004
   * - C3B
     - filtered
     - 0.43
     - 0.37
     - 0.0005
   * - SEL8
     - filtered
     - 0.10
     - 0.09
     - 0.0001

tests/bounce.test runs the ff_cold feed-through bench with nothing on VOUT
and this extraction in place of the schematic core, cut 0.05 us after the
first fall from 0xFF to 0x00, and holds the post-layout bounce against the
bench's glitch less that of a run with ideal supplies. Its figures in the
run of ``tclsh tests/all.tcl`` on the build of the working tree that also
drew the decoder (the core's extraction unchanged) are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Line drivers
     - Predicted (LSB)
     - Bench (LSB)
     - Ratio
   * - on the filtered branch
     - 0.0219
     - 0.0212
     - 1.03
   * - on VDDA
     - 0.1418
     - 0.1434
     - 0.99
   * - ideal supplies
     -
     - 0.00001
     -

Without the shields and with the drivers on VDDA the uncut bench gave
0.230 LSB on the extraction of the core of commit 9f9f172, against
0.234 LSB from the post-layout step of this build on the same extraction
(design review R27). The
feedthrough row is held on the extracted top cell, whose strip and output
bus add their own wiring to the path (doc/rdac8_top.rst).
