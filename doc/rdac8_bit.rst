======================
rdac8 code-input cells
======================

The code-input cells turn one bit of the 1.8 V code bus into a latched
VDDA-level bit: rdac8_shifter (level shifter and its two buffers),
rdac8_delay (the delay stage of each D bit) and rdac8_latch (the clocked
latch). rdac8_bit abuts the three in one row, and eight such slices form
the bit column of the code path. The LOAD input uses a ninth rdac8_shifter
of its own. ``ocodacsizer layout`` draws every cell from the sizing file,
and ``ocodacsizer netlist`` writes the matching subcircuits, rdac8_bit
among them, into build/rdac8/rdac8.spice, whose top cell instantiates one
rdac8_bit per bit.

1 Ports
-------

rdac8_bit has the following ports, each labelled on metal in its top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - D
     - input
     - code bit at VCCD levels, metal 2 at the left edge
   * - L, LB
     - input
     - latch enable and its complement from the LOAD shifter, metal 3 lines through the whole row height, so that stacked slices join them
   * - Q, QB
     - output
     - latched bit and its complement at VDDA levels, metal 2 at the right edge
   * - VCCD
     - supply
     - metal 1 rail over the shifter's input inverter only
   * - VDDA
     - supply
     - metal 1 rail along the top edge, with the n-well taps
   * - VSS
     - ground
     - metal 1 rail along the bottom edge, with the substrate taps

2 Row style
-----------

lib/layout/gates.tcl draws every cell as one row of gates with Magic's kit
device generators; no standard cell of any kit is copied or read. Each
column holds an nfet_g5v0d10v5 below, a pfet_g5v0d10v5 above, or both; the
two share one poly line and so one input, and gates whose devices take
different inputs (the transmission gate, the clock pair of the clocked
inverter) use a column for each device. The NMOS tops and PMOS bottoms face
a band of metal 2 routing tracks between them, so that signal wiring stays
short and only supply verticals run to the rails. A net's track is the
lowest one on which it overlaps no other net and lies two tracks below
every PMOS net that shares a column edge with one of its NMOS terminals.
Every input is contacted on its poly line at its own track. The rails run
along the bottom (VSS) and top (VDDA) edges with their taps, and the n-well
runs 0.33 um past the cell's outer edges, so cells abut side by side.

The shifter's input inverter is nfet_01v8 and pfet_01v8 in an n-well of
its own on VCCD, 3 um from the next column, so that its well lies 2 um from
the VDDA well (the kit's HV-to-LV well spacing) and outside every thick-oxide
area. All cells of a bit share one row, whose height follows from the
widest NMOS (the 3.73 um load of the delay stage), the widest PMOS (its
8.03 um load) and the seven tracks that the shifter needs. The data passes
from cell to cell on track 0.

3 Floorplan
-----------

The cells have the following sizes, rails included, from the layout
generator and the areas of signoff's LVS in the run named in section 4.
The sizing estimates no area for these cells.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Cell
     - Width by height (um)
     - Area in LVS (um2)
     - Devices
   * - rdac8_shifter
     - 15.60 by 17.26
     - 288.94
     - 2 of 01v8, 4 of the pair, 8 of the buffers
   * - rdac8_delay
     - 11.20 by 17.26
     - 214.22
     - 4 inverters and 4 load pairs
   * - rdac8_latch
     - 11.44 by 17.26
     - 215.02
     - 10
   * - rdac8_bit
     - 38.24 by 17.26
     - 691.25
     - 40

4 Sign-off and figures
----------------------

DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes
and R-C extraction pass for all four cells in ``signoff run
signoff/rdac8.toml`` (``make test`` on the working tree of 2026-12-20 that
added them; the figures of section 4 come from the same build). tests/gates.test extracts an inverter,
a NAND4 and a clocked inverter drawn by the gate generator and finds the
devices and widths requested, and tests/cells.test reads the extracted
rdac8_shifter and finds its two 01v8 devices on VCCD and VSS and none on a
VDDA net. Signoff's 'original' item, which compares cells with the kit's
cells, does not run for an analog configuration.

The write test of R17 runs on signoff's R-C extraction of rdac8_bit at
every corner (tests/cells.test): with LOAD high Q takes 0 to 1 and 1 to 0
through the shifter and delay stage, with LOAD low it holds through three
toggles of D, and it loads again. Every read lies at a rail at all five
corners. The D path runs from D crossing half VCCD to the latch input DD
crossing half VDDA, the mean of both edges. The table below gives it on the
schematic and on the extraction, against the sizing's D path without wiring
(dPath) and with 3.05 fF of nodeWiring on every node (dPathDrawn); R19 holds
the extracted figure at tt and ss_hot within a ratio of 0.7 to 1.4.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Schematic (ns)
     - Extracted (ns)
     - dPath (ns)
     - dPathDrawn (ns)
     - dPath / schematic
     - dPathDrawn / extracted
   * - tt
     - 1.668
     - 2.300
     - 1.680
     - 2.005
     - 1.007
     - 0.872
   * - ss_hot
     - 2.331
     - 3.234
     - 2.056
     - 2.475
     - 0.882
     - 0.765
   * - ff_cold
     - 1.251
     - 1.721
     - 1.230
     - 1.465
     - 0.983
     - 0.851
   * - fs_cold
     - 1.451
     - 2.055
     - 1.378
     - 1.677
     - 0.949
     - 0.816
   * - sf_hot
     - 2.019
     - 2.748
     - 1.876
     - 2.239
     - 0.929
     - 0.815

The extraction adds 0.6 to 6.3 fF of wiring to each signal net of the
slice; the figures below are the sums of each net's extracted capacitors to
every other net. The D path's ten nodes carry 2.0 to 4.0 fF, 3.05 fF on
average, which ``nodeWiring`` takes. L and LB carry the most, 6.3 fF and
5.8 fF, since they run through the whole row height on metal 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Wiring (fF)
     - Path
   * - D, INB, X, Y
     - 2.03, 2.43, 3.72, 3.97
     - pin and shifter
   * - BT_1, DS
     - 2.00, 2.45
     - shifter buffer and its output
   * - N1, N2, N3, DD
     - 3.40, 3.40, 3.38, 3.69
     - delay stage and latch input
   * - M, QB, Q
     - 4.83, 4.30, 1.40
     - latch
   * - L, LB
     - 6.29, 5.77
     - latch enables
   * - BC_1, DSB, BN, BP
     - 2.17, 1.56, 1.55, 0.56
     - complement buffer and latch feedback stack

5 Open items
------------

The slices are stacked into the bit column of rdac8_strip
(doc/rdac8_strip.rst), where L and LB run through all eight, and the hold
margin on the drawn block is held by the loadtiming rows on the extracted
top cell. The strip is extracted with capacitance only; its R-C
extraction is not signed off (signoff/pending, project:rdac8:strip_rc).
