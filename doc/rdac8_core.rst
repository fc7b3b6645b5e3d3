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
metal 2. The column lines C1 to C3B and the VOUT bus run on metal 3 through
all strips, and each row's LEAF, LEAFB and SEL lines enter on metal 2 from
the right, the side of the code path.

The core places the switch array to the right of the string with an
11.7 um routing channel between them. Taps on the bottom straps of a string
row run on metal 2 and taps on the top straps on metal 4, each family as a
staircase, so that no track crosses another's drop. In the channel every
tap changes layer on a metal 3 vertical of its own and reaches its leaf
port. The tap at each row boundary starts from the jumper stub of the
string. The output capacitor, a cap_mim_m3_1 of 9.85 um by 9.85 um, sits
over the first tree level of rows 0 and 15, inside the deep n-well, with
its bottom plate on VREFL and its top plate on the VOUT bus.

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
     - tree levels 2 to 4, true and complement, shared by all rows
   * - LEAF0 to LEAF15, LEAFB0 to LEAFB15
     - input
     - leaf lines of each row, gated by its select outside the core
   * - SEL0 to SEL15
     - input
     - row switch gates
   * - VOUT
     - output
     - output bus stub at the bottom edge of the switch array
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
     - 8234
     - um2
   * - switch strip, width by height
     - 59.0 by 6.35
     - um
   * - deep n-well
     - 63.20 by 114.94 (7264 um2)
     - um
   * - routing channel
     - 11.7
     - um

The sizing estimates the area of the string alone, its ring outline of
9322 um2 (doc/sizing.rst), and not that of the switches. The whole block is
held to the 30000 um2 stretch row once the code path is drawn.

3 Sign-off
----------

DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes
and R-C extraction pass for rdac8_string, rdac8_switches and rdac8_core.
The own rules script (rules/rdac8_rules.py, ``make rules``) finds one closed
p+ ring around the deep n-well and all 496 switch gates inside it, and the
no_guard_ring fault, which leaves the ring out of the switch array, fails
it. tests/core.test reads the extracted core and finds each of the 256
taps joined to exactly one leaf switch of its own row. The figures below
come from the run of ``.ci/run`` on a clean clone of commit 78df7c4 on
2026-12-20.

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
     - 3581
     - 2287
   * - rdac8_core
     - 821 devices, 59 ports
     - 5686
     - 4752

4 Output node after extraction
------------------------------

``ocodacsizer postlayout`` (``make postlayout``) adds the wiring capacitance
of the extracted VOUT net, 34.9 fF, to the node that the sizing takes from
the netlist (the output capacitor and the switch junctions, which the
extraction keeps as devices). The bounce share and the wiring limit of the
feed-through then follow from that node at ff_cold, the highest VDDA: a
bounce of 0.123 LSB against 0.146 LSB on the schematic's node and the
0.2 LSB share, and a wiring limit of 0.070 fF against 0.058 fF. The node at
every corner is given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Schematic node (fF)
     - Extracted node (fF)
     - Wiring limit (fF)
   * - tt
     - 204.6
     - 239.5
     - 0.085
   * - ss_hot
     - 231.8
     - 266.7
     - 0.104
   * - ff_cold
     - 179.4
     - 214.3
     - 0.070
   * - fs_cold
     - 204.7
     - 239.6
     - 0.078
   * - sf_hot
     - 204.7
     - 239.6
     - 0.094

Of the 34.9 fF, 12.6 fF lies to VSS, 9.6 fF to VREFL, 3.0 fF to the leaf
lines, 2.2 fF to C3B, 1.5 fF to VDDA and 0.8 fF to the select lines; the
rest lies to the taps and inner tree nodes. The wiring limit applies to
nets that toggle while the code is held (the code bus, level shifters,
delay stages and latches), and none of those enters the core. The column,
leaf and select lines stay still while LOAD is low.
