=========================
rdac8 code-path strip
=========================

rdac8_strip holds every cell of rdac8's code path in one block beside the
analog core: the eight bit slices rdac8_bit over the LOAD shifter, the
leaf and column drivers, the row decoder with the filtered branch
rdac8_filter above it, and the 16 row gates. ``ocodacsizer layout`` draws it
from the GDS of those cells (lib/layout/strip.tcl) and ``ocodacsizer
netlist`` writes its subcircuit, so the top schematic rdac8 is rdac8_strip
beside rdac8_core and every bench runs on it unchanged. The strip is drawn
in the core's y frame: its left edge faces the core's right side, and
each select and leaf line leaves at the height at which the core takes
it, so the top cell joins them with straight metal 2 wires.

1 Floorplan
-----------

The strip's columns are listed below from the edge that faces the core,
with their widths in the rdac8 build of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Column
     - Width (um)
     - Contents
   * - jog zone
     - 3.00
     - for each row, three metal 3 verticals that bring the gate's LEAF and LEAFB outputs
       and the select from their heights to the core's, each ending in a metal 2 pin
   * - row gates
     - 8.40
     - 16 rdac8_rowgate at the core's 6.85 um row pitch, in the core's row order, every
       second one upside down; the 0.02 um between neighbours is filled with their rail,
       tap and local interconnect, so the rails of one net merge
   * - channel A
     - 17.05
     - one metal 3 vertical for each select line and for A0 and A0B; the gates' inputs
       reach it on metal 4 from stacks just right of each gate, the select running on over
       the gate to the jog zone, and the decoder's outputs on metal 2
   * - decoder column
     - 47.40
     - rdac8_decoder upside down, its address rows at the top, and rdac8_filter above it
   * - channel B
     - 15.35
     - one metal 3 vertical for each of Q4 to QB7, A0, A0B and the column lines; the
       decoder's inputs reach it on metal 2, the slices' Q and QB on metal 4, the drivers'
       outputs on metal 2; the column lines run on to the strip's top edge, and A0 and A0B
       cross the decoder on metal 4 to channel A
   * - drivers
     - 8.40
     - rdac8_leafdriver beside slice 0 and rdac8_coldriver beside slices 1 to 3, in the
       slices' rows
   * - gap
     - 3.00
     - keeps the drivers' wells 2 um from the slices'; Q on metal 2 and QB on metal 4 jog
       across it on metal 3
   * - slices
     - 38.24
     - rdac8_shifter for LOAD, then rdac8_bit 0 to 7 upward, mirrored so that D, LOAD and
       the thin-oxide input with its VCCD rail sit at the far edge; L and LB run through
       all of them on metal 3 and down to the shifter's outputs
   * - whole strip
     - 140.84
     - 162.70 um tall, from the VSS trunk below the cells to the VDDA trunk above them

The supplies run on metal 3 straps over each column, with a via stack on
every rail of the strap's net, down to a metal 4 VSS trunk under the cells
and up to two metal 4 trunks above them, one for the filtered branch VDDF
(the row gates, the decoder, the column drivers and the filter's output)
and one for VDDA (the slices, the shifter, the leaf driver and the filter's
input). VCCD runs on one strap over the slices' thin-oxide inputs to the
top edge. The generator checks the spacing of its own wiring on metal 2,
3 and 4 before it writes the script (stripCheck), and tries the orders of
each jog zone's verticals until one keeps it.

2 Ports
-------

The strip has the following ports, in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Port
     - Place
   * - D7 to D0, LOAD
     - metal 2 at the far edge, on the slices' D pins and the shifter's input
   * - VCCD
     - metal 3 at the top edge, on the slices' VCCD strap
   * - VDDA, VSS
     - metal 4 at the far edge, on the VDDA and VSS trunks, apart from the core's own
   * - SEL0 to SEL15, LEAF0 to LEAF15, LEAFB0 to LEAFB15
     - metal 2 at the edge facing the core, 0.14 um tall at the core's pin heights
   * - C1, C1B to C3, C3B
     - metal 3 at the top edge, toward the core's top edge

3 Sign-off
----------

``signoff run signoff/rdac8.toml`` judges the strip with the cells that it
places. Its run of DRC, LVS and extraction on the build of 2026-12-20
passed all three for all 13 cells, with rdac8_strip.area_um2 = 22827 in
LVS and rdac8_strip.wiring_fF = 2700.4 in the extraction. The strip is
extracted with capacitance only: its R-C extraction holds 18560 wiring resistors and
17869 capacitors, and one DC operating point of the selection bench on it
ran past 11 minutes without an answer, so the R-C extraction is not signed
off (signoff/pending, project:rdac8:strip_rc).

4 Selection
-----------

tests/strip.test runs signoff's extraction of the strip at tt with LOAD
high and 32 codes held 20 ns each: for every row the codes at leaf r and
leaf 15 - r, so every row and every leaf position is held once, 0 and 255
among them. 1 ns before the end of each hold exactly one select line must
be above 0.9 of the line drivers' supply at that instant and the rest
below 0.1 of it; the leaf lines of that row follow bit 0 (odd rows the
complement on LEAF, since they run right to left) and those of every
other row stay low; C1 to C3 follow bits 1 to 3 and their complements the
inverse. The check reads each line against the supply of the drivers, not
against VDDA, because the filtered branch droops after a code change
(section 5). tests/cases/strip_swapped_sel.spice wraps the strip with SEL3
and SEL4 crossed, and the same check must fail it.

The runs of tests/strip.test on the build of 2026-12-20 gave the results
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - extracted strip, 32 codes, tt
     - no fault; the least branch voltage at a read was 2.216 V
   * - strip with SEL3 and SEL4 swapped, the 4 codes of rows 3 and 4
     - faults, among them "code 51: SEL4 high, not low"

5 LOAD path and the filtered branch
-----------------------------------

The LOAD path runs from pin LOAD through the shifter and its buffer to the
latch enables L and LB of all eight slices. tests/strip.test drops LOAD at
5 ns and takes the mean of LOAD falling through half VCCD to L falling and
to LB rising through half VDDA, on the extracted strip, against the
sizing's path for the drawn cells (design review R19), which now adds
clockWiring for every slice to the buffer's load. The figures below come
from the runs of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Extracted (ns)
     - Predicted (ns)
     - Ratio
     - Ratio without clockWiring
   * - tt
     - 0.883
     - 0.744
     - 0.84
     - 0.49
   * - ff_cold
     - 0.672
     - 0.543
     - 0.81
     - 0.48

The filtered branch droops after a code change past the 0.2 of VDDA that
the sizing allows (design review R34). On the schematic at tt it fell to
2.489 V, 0.75 of VDDA, 3.2 ns after the change from 0x78 to 0x87, and on
the extracted strip it read 2.216 V, 0.67 of VDDA, 19 ns after a change,
without the core's gates on the lines. The drawn wiring of the decoder and
the drivers switches charge that the sizing's estimate does not count.

6 Cost of the extracted top
---------------------------

tests/probe_cost.tcl times one linearity operating point at tt and the
ff_cold feed-through transient with nothing on VOUT, one run at a time on
one core, on the schematic and on the top schematic that holds the
capacitance-only extractions of rdac8_strip and rdac8_core. The figures
below come from its run of 2026-12-20 on one core of a machine whose other
cores were busy.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Run
     - Schematic (s)
     - Extracted (s)
     - Figure, schematic and extracted
   * - linearity operating point, tt
     - 101.3
     - 152.8
     - VOUT 0.499997 V on both
   * - feed-through, ff_cold, nothing on VOUT
     - 196.2
     - 548.0
     - glitch 0.00518 LSB and 0.02556 LSB

The extracted top takes 1.5 times the schematic's time for an operating
point and 2.8 times for the feed-through transient. The signoff spec stage
runs 45 linearity runs, 10 feed-through runs and the other benches at
every corner, so the same shares on the extracted top would roughly
double the stage's time, which on 2 cores is already about 35 minutes;
the top cell's sign-off on the extraction must hold the count of runs
down (design review R28). The feed-through glitch on the extracted top,
0.0256 LSB, is five times the schematic's but within the 0.5 LSB row.

7 Area
------

The sizing predicts the block's bounding box from the core and the strip as
their generators draw them, 2 um apart on one y frame (doc/sizing.rst,
section 1). The figures of the 2026-12-20 build are below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Size (um)
     - Area (um2)
   * - rdac8_core, outline
     - 153.76 by 126.90
     - 19512
   * - rdac8_strip, outline
     - 140.84 by 162.70
     - 22915
   * - core plus strip, LVS areas of signoff
     - 
     - 42393
   * - block, predicted bounding box
     - 296.60 by 162.70
     - 48257
   * - stretch row area
     - 
     - at most 30000

The predicted box is 1.61 times the stretch row, which stays unmet
(signoff/pending, project:rdac8:stretch:area). The strip's height comes from
its column of nine rows of slices and shifter, 25 um above the core's top;
the decoder column leaves about 39 um by 25 um beside the filter empty.
