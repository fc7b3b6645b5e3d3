=========================
rdac8_string datasheet
=========================

rdac8_string is the resistor string of rdac8. It holds 256 equal
res_high_po units in series between VREFH and VREFL, so tap k lies at k/256
of VREFH. The units are folded into 16 rows of 16 over p-substrate. Each row
has a dummy unit at both ends, and a dummy row lies above and below the
array. Every dummy has both ends and its body on VSS. A closed p+ substrate
ring on VSS surrounds the array.

The rows are placed in the order 0, 15, 1, 14, 2, 13 and so on from the
bottom. A linear gradient from row to row still gives an S-shaped bow in the
INL, but a smaller one than rows in sequence. The greatest running sum of
row offsets is 18 row pitches against 32, so at 0.1 % per row pitch the bow
is 0.29 LSB against 0.51 LSB, 0.57 times as large (tcltest
strplan-bow-rows-ratio). No order whose jumpers span at most two row pitches
does better. A gradient from column to column bows each row by the same
amount in either order (0.039 LSB at 0.1 % per column pitch). Even rows run left to right
and odd rows right to left. Within a row the units alternate upward and
downward and are joined by metal 1 straps across their contact heads, so
every row enters and leaves at the bottom of its end units. Consecutive rows
are joined by jumpers that run on metal 3 beside the array, with metal 2
stubs over the end dummies. The resistance of a jumper is counted in the
unit that it follows.

The netlist and the layout are written by ``ocodacsizer netlist`` and
``ocodacsizer layout`` from one plan of the specification, so the unit at
grid position R<row>C<column> of the layout is the instance XR<row>C<column>
of the netlist.

1 Ports
-------

The cell has the following ports. Every port is labelled on metal 1 in the
top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VREFH
     - input
     - top of the string, 1.0 V
   * - VREFL
     - input
     - bottom of the string and tap 0, 0 V
   * - TAP1 to TAP255
     - output
     - taps 1 to 255, labelled on the strap or row entry that joins units k-1 and k
   * - VSS
     - ground
     - substrate ring, dummies and the body of every unit

2 Unit and array
----------------

The unit and the array have the following sizes. The unit is the one that
the sizing picks (doc/sizing.rst) and that build/rdac8/sizing.tcl hands to
the netlist and layout generators.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Unit
   * - unit device
     - sky130_fd_pr__res_high_po_2p85
     -
   * - unit drawn width by length
     - 2.85 by 1.69
     - um
   * - unit outline with contact heads
     - 2.85 by 5.85
     - um
   * - unit pitch, across and along
     - 3.33 by 6.85
     - um
   * - sites, dummies included
     - 18 by 18
     -
   * - substrate ring outline
     - 73.46 by 126.90
     - um
   * - jumper tracks, left and right
     - 2 and 2
     -

3 Figures after extraction
--------------------------

The string is signed off on its own with ``signoff run signoff/rdac8.toml``.
DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes
and R-C extraction pass. The DC bench string_dc then runs on the extracted
netlist at every corner. It drives VREFH with 1.0 V and compares the string
with a string of plain kit units in the same deck, so the wiring resistance
is the difference of the two. The figures below come from the run of
``.ci/run`` on a clean clone of commit da83073 on 2026-12-19, with the unit
of 2.85 um by 1.69 um that the sizing picked.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Current (uA)
     - String (kohm)
     - Wiring (ohm)
     - Wiring (%)
     - Step error (LSB)
     - Tap error (LSB)
   * - tt
     - 11.27
     - 88.72
     - 2776
     - 3.23
     - 0.0078
     - 0.0079
   * - ss_hot
     - 9.74
     - 102.64
     - 2776
     - 2.78
     - 0.0068
     - 0.0068
   * - ff_cold
     - 13.23
     - 75.60
     - 2776
     - 3.81
     - 0.0092
     - 0.0092
   * - fs_cold
     - 11.48
     - 87.11
     - 2776
     - 3.29
     - 0.0080
     - 0.0080
   * - sf_hot
     - 10.97
     - 91.18
     - 2776
     - 3.14
     - 0.0076
     - 0.0077

Step error is the greatest error of a tap step against VREFH/256, and tap
error the greatest error of a tap against k/256 of VREFH. The project's own
rows hold them to 0.05 LSB and 0.1 LSB, a share of the 0.25 LSB DNL and
0.5 LSB INL rows of the specification that leaves the rest to mismatch of
the units. Note that Magic's extraction gives the wiring the same resistance
at every corner. Most of it, about 5.3 ohm at each end of a unit, lies between
the unit's body and its metal 1 strap. It is the same for every unit, so it
moves the string resistance but hardly the steps. The greatest step errors
lie at the 15 steps that carry a row jumper (taps 15 to 16, 31 to 32 and so
on), as an operating point at tt of the netlist that ``signoff extract``
wrote at commit 49e48a6, whose layout is that of da83073, shows.

The area of the cell as LVS reports it is 9372 um2, and its wiring
capacitance from extraction is 486 fF. The sizing predicted 13.73 uA at
ff_cold from the kit units alone, and the extracted string draws 13.23 uA
there with 3.8 % of wiring added.

4 Limits of this release
------------------------

The taps end on their straps inside the array. Their routing to the row
trees comes with the trees. Mismatch of the units is not simulated here,
because the linearity bench with its 40 samples needs the whole DAC. Every
such item stands in signoff/pending.
