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

The figures of section 5 are taken with VDDA and VCCD fed through 10 ohm
each and VSS and VREFL held at 0 V at their pins. The code path and the
switch array share the VSS pin, so the feedthrough row needs VSS held at
that pin and VDDA decoupled to it at the block. A resistance of 10 ohm in
the VSS return, or a bond wire with no decoupling, makes the held output
fail the row.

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

5 Figures after extraction
--------------------------

The rows of the specification and the project's own rows are listed
below with their worst figure over the corners (and the 40 samples of the
_mc rows) on the extracted netlists, beside the schematic's and the
sizing's. The extracted figures come from ``signoff run`` in ``.ci/run``
on a clean clone of commit cc6e147, the schematic's from the sign-off runs
on the schematic recorded in signoff/pending before the top cell, and the
predictions from build/rdac8/sizing.tcl of the same build (the DNL and INL
predictions are the 90th percentile of the worst of 40 samples).

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Row
     - Limit
     - Extracted
     - Schematic
     - Sizing
   * - dnl
     - 0.25 LSB
     - 4.3e-5 LSB, sf_hot
     - 2.7e-5 LSB, sf_hot
     -
   * - dnl_mc
     - 0.25 LSB
     - 0.060 LSB, tt
     - 0.055 LSB, tt
     - 0.063 LSB
   * - inl
     - 0.5 LSB
     - 0.0034 LSB, sf_hot
     - 0.0022 LSB, sf_hot
     -
   * - inl_mc
     - 0.5 LSB
     - 0.308 LSB, tt
     - 0.339 LSB, tt
     - 0.400 LSB
   * - psrr
     - 60 dB least
     - 63.7 dB, ss_hot
     - 70.9 dB, sf_hot
     - 71.9 dB, ss_hot
   * - feedthrough
     - 0.5 LSB
     - 0.0258 LSB, ff_cold, nothing on VOUT, supplies as in section 3
     - 0.0052 LSB, ff_cold, nothing on VOUT
     - 0.0055 LSB bounce, ff_cold
   * - settling
     - 2.0 us
     - 0.885 us, ss_hot
     - 0.82 us, ss_hot
     - 0.971 us, ss_hot
   * - iref
     - 20 uA
     - 13.73 uA, ff_cold
     - 13.73 uA, ff_cold
     - 13.73 uA, ff_cold
   * - area (stretch)
     - 30000 um2
     - 51576 um2
     -
     - 48257 um2
   * - noise (stretch)
     - 156 uV
     - 4.21 uV, ss_hot
     - 4.21 uV, ss_hot
     - 4.21 uV, ss_hot
   * - settling_mid (stretch)
     - 2.0 us
     - 0.864 us, ss_hot
     - 0.82 us, ss_hot
     - 0.941 us, ss_hot
   * - path_error, path_error_mirror
     - 0.025 LSB
     - 0.0158 LSB, sf_hot
     - 0.016 LSB, sf_hot
     -
   * - hold_error
     - 0.5 LSB
     - 0.020 LSB, sf_hot
     - 0.0034 LSB, ss_hot
     -
   * - setup_error
     - 0.5 LSB
     - 0.020 LSB, ss_hot
     - 0.013 LSB, ss_hot
     -

The DC rows (dnl to inl_mc and iref) are taken on rdac8_core's extraction,
whose tap voltages at tt agree with the extracted top cell's at every code
(tests/dcrows.test: DNL 1.054e-5 and INL 6.41e-4 LSB on both). The
rejection loses 7 to 8 dB to the wiring of the core, as design review R35
found; ``ocodacsizer postlayout`` on the extracted top cell predicts
64.7 dB at ss_hot through the extracted couplings, against 63.7 dB from the
ripple bench. The same step finds 52.3 fF of wiring on VOUT (a node of
231.7 fF at ff_cold), 0.022 LSB of bounce and no capacitance at all from a
net that toggles while the code is held into VOUT or the selected path,
against a wiring limit of 0.075 fF.

The filtered branch of the line drivers falls, after the settling bench's
code changes, to the least voltages below (vddf_least_v of the settling
bench in the same run), far past the 0.2 of VDDA that the sizing allows
(design review R34). Every row that the droop bears on is met.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - VDDA (V)
     - Least branch voltage (V)
     - Share of VDDA
   * - ss_hot
     - 3.0
     - 1.719
     - 0.57
   * - sf_hot
     - 3.0
     - 1.648
     - 0.55
   * - tt
     - 3.3
     - 1.800
     - 0.55
   * - ff_cold
     - 3.6
     - 1.811
     - 0.50
   * - fs_cold
     - 3.6
     - 1.901
     - 0.53

6 Cost of sign-off
------------------

Each bench's runs on their extracted netlists in the same sign-off run
took the core-seconds below, summed over corners, loads and samples; the
run had six cores (taskset -c 2-7) while a 2-core run of ``.ci/run`` used
the other two.

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 18 32

   * - Bench
     - Runs
     - Core-seconds
     - Longest run (s)
     - Netlist
   * - feedthrough
     - 10
     - 2334
     - 319
     - top cell
   * - settling
     - 5
     - 2033
     - 570
     - top cell
   * - transfer
     - 5
     - 1878
     - 723
     - top cell
   * - transfer_mirror
     - 5
     - 1584
     - 571
     - top cell
   * - loadtiming
     - 5
     - 819
     - 286
     - top cell
   * - ripple
     - 5
     - 321
     - 183
     - top cell
   * - linearity
     - 45
     - 327
     - 17
     - rdac8_core
   * - noise
     - 5
     - 277
     - 159
     - top cell
   * - refcurrent
     - 5
     - 23
     - 5
     - rdac8_core
   * - string_dc
     - 5
     - 12
     - 3
     - rdac8_string

The benches take some 9,600 core-seconds, against about 5,000 on the
schematic, although the 45 linearity runs fell from 1,336 to 327 on the
core's extraction. Every operating point of the transfer sweeps at
ff_cold and fs_cold needs gmin stepping on the extracted top cell, about
45 s each, so the 32 codes run as two benches of 16 side by side.

The stages of ``.ci/run`` on clean clones of commit cc6e147, run side by
side on the same machine, are given below. The 2-core run is past the
60-minute bound, and design review R36 stays in signoff/pending with it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 6 cores (taskset -c 2-7)
     - 2 cores (taskset -c 0,1)
   * - build and extraction
     - 70 s
     - 98 s
   * - tcltests and rules
     - about 500 s
     - about 870 s
   * - sign-off: DRC, LVS, extraction, spec and faults
     - about 2010 s (spec 1894 s, faults 116 s)
     - 5752 s (spec 5528 s, faults 224 s)
   * - tests/dcrows.test
     - 100 s
     - 101 s
   * - whole run
     - 2680 s
     - 6818 s
