====================================
rdac8 line-driver and decoder cells
====================================

The line-driver cells turn the latched code into the lines that enter the
analog core. rdac8_coldriver drives one pair of column lines (C1 and C1B to
C3 and C3B) from a latch's Q and QB, rdac8_leafdriver drives the leaf
address lines A0 and A0B from bit 0, rdac8_rowgate gates a row's leaf lines
LEAF and LEAFB with its select line, and rdac8_decoder drives the 16 select
lines SEL0 to SEL15 from bits 4 to 7. rdac8_filter is the RC-filtered
branch of VDDA from which the column drivers, the row gates and the decoder
run. ``ocodacsizer layout`` draws each from the sizing file with the gate
generator of lib/layout/gates.tcl (lib/layout/drivers.tcl), in the row
style of the code-input cells (doc/rdac8_bit.rst, section 2), the decoder
as a stack of such rows (lib/layout/drivers.tcl) and the filter from the
kit's resistor and capacitor generators (lib/layout/filter.tcl), and
``ocodacsizer netlist`` writes the matching subcircuits into
build/rdac8/rdac8.spice. The column drivers, the row gates and the decoder
take their supply port from the filtered branch in the block
(doc/sizing.rst, section 1); the cells name that port VDDA.

1 Ports
-------

The cells have the following ports, each labelled on metal in its top cell.
The lines that enter the core leave on the left edge, and the inputs enter
on the right, so that the cells face the core with their left edges.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Cell
     - Port
     - Function
   * - rdac8_coldriver, rdac8_leafdriver
     - Q, QB
     - latched bit and its complement, metal 2 at the right edge
   * - rdac8_coldriver, rdac8_leafdriver
     - T, C
     - true and complement line, metal 2 at the left edge
   * - rdac8_rowgate
     - SEL, A0, A0B
     - row select and leaf address lines, metal 2 at the right edge
   * - rdac8_rowgate
     - LEAF, LEAFB
     - leaf lines of the row, metal 2 at the left edge
   * - rdac8_coldriver, rdac8_leafdriver, rdac8_rowgate
     - VDDA, VSS
     - metal 1 rails along the top and bottom edges, with their taps
   * - rdac8_decoder
     - Q4, QB4 to Q7, QB7
     - latched row bits, metal 2 at the right edge of the two address rows
   * - rdac8_decoder
     - SEL0 to SEL15
     - select lines, metal 2 at the left edge of the pair rows
   * - rdac8_decoder
     - VDDA, VSS
     - metal 3 straps at the right edge, joined to every rail
   * - rdac8_filter
     - VDDA, VDDF, VSS
     - VDDA on metal 2 at the bottom edge, the branch VDDF on metal 4 at the top edge, VSS on the metal 1 substrate ring

2 Sizes
-------

Each driver is two chains of the sizing's stages, the true line from QB
where the chain inverts and from Q where it does not. The row gate is two
NAND2 of the gating size, each followed by the leaf driver's one inverting
stage.

The decoder is a stack of ten rows of the same style, every second one
upside down so that neighbours share a rail. The two rows at the bottom
hold the address drivers of bits 4 and 5 and of bits 6 and 7, whose true
and complement outputs A4 to A7B run up through the whole stack as metal 3
lines right of the gates. Each of the eight rows above serves two rows of
the core: for each of them the NAND4 of its four address lines, the
delay chain of ``breakStages`` least inverters (8, design
review R33) and the NOR2 of the NAND4 and its delayed copy, which drives
SEL. Two metal 3 straps beyond the address lines join every VSS and every
VDDA rail. The filter is the res_high_po of the sizing inside a p+ ring on
VSS, beside the cap_mim_m3_1 whose top plate is the branch.

The sizes below are those of the layout command and of signoff's LVS and
extraction on the build of the working tree of 2026-12-20 with 8 break
stages; the decoder and the filter are extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Width by height (um)
     - LVS area (um2)
     - Wiring (fF)
   * - rdac8_coldriver
     - 8.40 by 15.76
     - 150.58
     - 28.7
   * - rdac8_leafdriver
     - 8.40 by 14.78
     - 141.51
     - 27.3
   * - rdac8_rowgate
     - 8.40 by 6.83
     - 69.36
     - 17.6
   * - rdac8_decoder
     - 47.40 by 101.16
     - 4898.85
     - 1132
   * - rdac8_filter
     - 29.20 by 24.53
     - 726.67
     - 57.1

The row gate is 6.83 um tall, under the 6.85 um pitch of the switch strips
of the core, so that each of the 16 can face its own row (design review
R31); tcltest gates-rowgate-pitch holds it there. The decoder is 101.16 um
tall against the core's 127 um, and its select lines leave at the heights
of its pair rows, not at those of the core's rows.

3 Sign-off and break before make
--------------------------------

DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes
and extraction pass for the five cells in ``signoff run
signoff/rdac8.toml``. tcltests gates-driver-ports (ports in the netlist's
order), gates-line-parity (the true line's source by the chain's length),
gates-rowgate-even (a leaf chain that keeps the sense fails),
gates-decoder-rows and gates-decoder-nand (the lines each row taps),
gates-decoder-lines (one x for each address line), gates-decoder-pins and
gates-filter-pins (ports labelled in order) and gates-filter-direct (no
filter cell without the branch) hold the generators.

tests/decoder.test drives the decoder's schematic and its extraction at
ff_cold and ss_hot through the rows 0, 1, 0, 7, 8, 7, each held 20 ns,
with Q and QB of the row bits moving together in 0.2 ns and each select
line loaded by the sizing's select load. No two select lines lie above
0.5 V at one instant, and the least margin of the steps, from the old
line's fall through 0.5 V to the new line's rise through it, is given
below from the run of ``tclsh tests/all.tcl`` on the same build. With
4 break stages the margin was negative on both (R33).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Extracted (ns)
     - Schematic (ns)
   * - ff_cold
     - 0.090
     - 0.123
   * - ss_hot
     - 0.403
     - 0.261

The bench loads each select with the sizing's select load and moves Q and
QB together. In the block the select lines carry their drawn wiring and
the latch's QB leads its Q, so where a row bit falls alone (0x10, 0x40 or
0x80 to 0x00) the new select rises before the old one falls and two rows
conduct for a moment. The break-before-make margin fails there; no row of
the specification depends on it.

4 Open items
------------

The strip rdac8_strip places these cells beside the core
(doc/rdac8_strip.rst). The sizing holds no prediction of the
break-before-make margin (project:review:R33).
