===============
rdac8 top cell
===============

The top cell rdac8 places the analog core rdac8_core and the code-path
strip rdac8_strip side by side on the core's y frame, 2 um apart, and adds
only wiring: the select and leaf lines across the gap, the column lines
over the top, the shielded output bus to the VOUT pin, the supply risers
and a pin for every port. ``ocodacsizer layout`` draws it after its two
cells (lib/layout/top.tcl), and the top schematic rdac8 is the same two
subcircuits, XSTRIP and XCORE, so every bench of the block runs on the
extracted top cell unchanged.

1 Floorplan
-----------

The block is 296.6 um wide and 173.5 um tall in the generator's outline,
and 297.06 by 173.63 um in the GDS, whose bounding box takes in the pin
metal that stands past the cells' outlines. Its parts are listed below
with their sizes in the rdac8 build of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Part
     - Size (um)
     - Contents
   * - rdac8_core
     - 153.76 by 126.90
     - the string, the switch array in its deep n-well and the 0.2 pF output capacitor
       (doc/rdac8_core.rst); its left edge is the block's
   * - gap
     - 2.00 wide
     - one metal 2 wire a select or leaf line, from the core's pin to the strip's at exactly
       the same height, and the core's VDDA riser on metal 3
   * - rdac8_strip
     - 140.84 by 162.70
     - every cell of the code path (doc/rdac8_strip.rst); its far edge is the block's
   * - column tracks
     - 7.50 tall, above the strip
     - C1 to C3B rise on metal 3 from the strip's top edge, cross on metal 4, one track
       each at a 0.85 um pitch, and drop on metal 3 to the core's top edge over empty ground
       above the core; the VDDA bar on metal 3 closes the block's top
   * - output band
     - 4.00 tall, below the core
     - the output bus, its shields and plane, and the VSS bar

The strip stands 35.1 um taller than the core, so 153.76 by 42.6 um above
the core holds nothing but the column lines. The hand sum of tcltest
top-area-hand-sum (cells, gap and bands) gives the generator's outline,
and Magic's bounding box lies within 0.5 % of it.

2 Ports
-------

Every port of the block is labelled on metal in the top cell, at the
edges listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Layer
     - Place
   * - VREFH, VREFL
     - metal 2
     - left edge, on the core's reference pins
   * - D7 to D0, LOAD
     - metal 2
     - right edge, on the strip's pins
   * - VDDA
     - metal 3
     - top edge, a bar from the core's riser to the strip's
   * - VCCD
     - metal 3
     - top edge, the strip's VCCD strap carried up past the column tracks
   * - VSS
     - metal 4
     - bottom edge, a bar from the core's riser to the strip's
   * - VOUT
     - metal 2
     - bottom edge, the end of the output bus below the core's bus stub

3 Output bus and supplies
-------------------------

The output bus leaves the core's metal 3 stub through a via 2 at the
core's bottom edge and runs 4.37 um on metal 2, 0.6 um wide, down to the
VOUT pin. Metal 2 shields 0.4 um wide run on both sides, 0.3 um from the
bus, over a metal 1 plane that spans all three. The shields join the
core's metal 3 shields through vias at the core's edge and the plane
through four via 1 each, so shields and plane sit on VREFL, never on VSS
(design review R30).

Core and strip reach each supply pin on wires of their own. The core's
VDDA leaves the n-well ring of its switch array on metal 2 at the ring's
pin and rises on metal 3 in the gap to the VDDA bar; the strip's VDDA
rises on metal 3 from its VDDA trunk. The core's VSS drops on metal 1 from
the right side of the switch array's guard ring to the VSS bar; the
strip's VSS drops on metal 4 from its VSS trunk. tcltest
top-supplies-apart holds that each net falls into two pieces once its pin
bar is taken away.

4 Sign-off
----------

``signoff run signoff/rdac8.toml`` judges the top cell with the cells
that it places. The top cell is extracted with capacitance only (design
review R28). The DC rows (dnl, dnl_mc, inl, inl_mc and iref) run on
rdac8_core's extraction, with its select, leaf and column lines at the
rails of the held code, and every other row on the extracted top cell at
every corner (design review R36). tests/dcrows.test runs the linearity
bench at tt on both extractions after sign-off and holds their DNL and INL
equal within 1e-4 LSB.

The own layout rules (``make rules``) run on the top cell: the guard ring,
the deep n-well over the switch array's gates, VREFL shields on both sides
of VOUT from the row switches to the pin (237.5 um on metal 3 in the core
and 4.37 um on metal 2 in the top cell), and the 2 um and 10 um distances
of every code-bus, level-shifter, delay-stage and latch net from the
string, the switch array and the output bus. The nearest such net lies
about 31 um from them.
