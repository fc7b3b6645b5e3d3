==========================
sky130A characterisation
==========================

Every coefficient that the sizing uses is measured in ngspice on the kit's
models by ``ocodacsizer characterise`` (``make char``), which writes
build/char/sky130A.tcl. The file is a Tcl dictionary keyed by coefficient,
device, size and corner. It is stamped with the ngspice version, the kit
path and the limits file whose corners it covers.

1 Runs
------

The characterisation makes one run for each locked corner and one mismatch
run for each resistor size, 20 runs in all. A corner run loads the kit's
section of that corner, with the resistor and capacitor files of a low or
high corner swapped in as the sign-off corners define them, and includes
the decks of char/ below. A mismatch run loads the typical mismatch
section with a seed of its own (101 to 115) and holds 1000 equal units, so
one operating point gives the spread of one size.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - Measurement
   * - res_dc.sp
     - res_high_po at drawn widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um and
       lengths of 1, 2 and 4 um. A line fit over length gives the body
       resistance (slope) and the head resistance (intercept).
   * - res_mismatch.sp
     - 1000 units of one size on the mismatch section. The relative spread
       of every size is fitted with separate body and head terms.
   * - switch_ron.sp
     - nfet_g5v0d10v5 and pfet_g5v0d10v5 of 0.5, 1, 2 and 4 um by 0.5 um,
       on-resistance from 1 mV across the switch at taps from 0 V to 1.0 V
       in steps of 0.1 V. A twin at 0 V takes out drain leakage.
   * - switch_qinj.sp
     - Charge that a 1 ns gate edge injects onto a held 100 fF node at taps
       of 0 V, 0.5 V and 1.0 V.
   * - switch_cap.sp
     - Gate capacitance of a closed switch and drain capacitance of an open
       one at every switch width, per um of width, from an AC run at 1 MHz,
       and the gate capacitance of the nfet_01v8 and pfet_01v8 input devices
       closed by VCCD.
   * - mim_cap.sp
     - cap_mim_m3_1 squares of 5, 10 and 20 um side, from an AC run at
       1 MHz with the bottom plate (c1) grounded. A line fit of the square
       root of the capacitance over side gives the area term and the growth
       of each drawn side.
   * - drive.sp
     - Drive currents of the level shifter, of its input inverter and of an
       nfet_g5v0d10v5 in VDDA logic at both temperature ends (-40 C and
       100 C), both VCCD ends (1.6 V and 1.95 V) and both VDDA ends (3.0 V
       and 3.6 V).

The switch decks run twice in each corner run, with the gates at the
corner's VDDA and at 3.3 V. Runs go side by side, up to ``-j`` of them
(the number of cores unless given), each as one ngspice process on one
thread in the folder of its worker. A transient is stopped after 20000
steps, and DC and AC runs have a fixed number of points. A run that
prints an ngspice error, a figure that is no number or no figure where
one is expected stops the tool with the run's name and the line, and the
earlier coefficient file stays as it was.

2 Coefficients at tt
--------------------

The tables below were printed by ``tclsh doc/chartable.tcl`` from the file
that ``make char`` wrote on 2026-12-20 on the working tree on top of commit
787dbe0. The uncommitted changes in that tree do not touch the
characterisation.

Sheet and head resistance are at tt. The body columns give the body
resistance at ss_hot and ff_cold over that at tt, and the spread is that of
one unit of 2 um length.

The resistance and spread of res_high_po at each drawn width are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 16 16 18

   * - Width (um)
     - Sheet (ohm/sq)
     - Head (ohm)
     - Body, ss_hot
     - Body, ff_cold
     - Spread at 2 um (%)
   * - 0.35
     - 348.2
     - 963.3
     - 1.149
     - 0.857
     - 3.16
   * - 0.69
     - 325.0
     - 525.7
     - 1.169
     - 0.841
     - 2.43
   * - 1.41
     - 324.7
     - 277.9
     - 1.179
     - 0.835
     - 1.82
   * - 2.85
     - 324.6
     - 143.2
     - 1.183
     - 0.831
     - 1.27
   * - 5.73
     - 324.6
     - 72.8
     - 1.186
     - 0.830
     - 0.92

The spreads of all 15 sizes are fitted with a body term and a head term.
The kit draws these terms as 2.06 % um and 6.3 % sqrt(um). The fitted head
term comes out lower because it also carries the part of the body that the
line fit puts into the intercept, which is the 0.247 um of extra length.
The fit gives every measured spread within 10 %.

The fitted mismatch terms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Mismatch term
     - Fitted
     - Unit
   * - body, A_body
     - 2.114
     - % um
   * - head, A_head
     - 5.059
     - % sqrt(um)

The switch figures are for nfet_g5v0d10v5 of 0.5 um length with its gate at
3.3 V. The charge is that injected onto 100 fF at the 0.5 V tap when the
gate falls.

The on-resistance and injected charge of each switch width are as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Width (um)
     - Ron at 0 V (ohm)
     - Ron at 0.5 V (ohm)
     - Ron at 1.0 V (ohm)
     - Charge at 0.5 V (fC)
   * - 0.5
     - 4379
     - 5225
     - 6780
     - -0.96
   * - 1
     - 2197
     - 2623
     - 3417
     - -1.71
   * - 2
     - 1086
     - 1290
     - 1667
     - -2.89
   * - 4
     - 535
     - 634
     - 815
     - -4.76

The capacitances are per um of width of a 4 um switch with the taps at
0.5 V. The NMOS gate is at 3.3 V and the PMOS gate at 0 V. The PMOS is off
at that tap, so its gate capacitance has no channel.

The gate and junction capacitances of both switch devices are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Gate (fF/um)
     - Junction (fF/um)
   * - nfet_g5v0d10v5
     - 1.701
     - 0.331
   * - pfet_g5v0d10v5
     - 0.598
     - 0.295

The drive currents are for devices 1 um wide at tt, with VCCD at 1.6 V and
VDDA at 3.6 V. The level-shifter NMOS has its gate at VCCD and its drain at
VDDA. The level-shifter PMOS has its gate and drain at 0 V and its source
at VDDA. The nfet_01v8 and pfet_01v8 of the input inverter have VCCD across
gate and drain.

The drive current of each device at both temperature ends is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device, W x L (um)
     - -40 C (uA/um)
     - 100 C (uA/um)
   * - nfet_g5v0d10v5, 1x0.5
     - 91.1
     - 78.4
   * - pfet_g5v0d10v5, 1x0.5
     - 208.4
     - 173.0
   * - nfet_01v8, 1x0.15
     - 401.0
     - 333.4
   * - pfet_01v8, 1x0.15
     - 120.0
     - 148.3

Over every process section and every end of temperature, VCCD and VDDA,
the ratio of the level-shifter NMOS current to the PMOS current is least at
fs, -40 C, VCCD of 1.6 V and VDDA of 3.6 V, where it is 0.313. The kit's fs
section makes the g5v0d10v5 NMOS slow and the PMOS fast, so the
level-shifter corner is fs_cold.

3 MIM capacitor
---------------

The capacitance of a square cap_mim_m3_1 of drawn side s is

    C = cmimArea (s + cmimEdge)^2

where cmimEdge is the growth of each drawn side. The model has no
temperature or voltage term, so the three corners on the typical cap files
give the same figures. The table below was printed by ``tclsh
doc/chartable.tcl`` from the file that ``make char`` wrote on the working
tree on top of commit 91d0e71, before it was committed, on 2026-12-20. The
last column is the measured capacitance of the 20 um square.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 20 22

   * - Corner
     - Cap corner
     - Area (fF/um2)
     - Edge (um)
     - 20 um square (fF)
   * - tt
     - typ
     - 2.000
     - 0.150
     - 812.0
   * - ss_hot
     - high
     - 2.230
     - 0.245
     - 914.0
   * - ff_cold
     - low
     - 1.780
     - 0.055
     - 715.9
   * - fs_cold
     - typ
     - 2.000
     - 0.150
     - 812.0
   * - sf_hot
     - typ
     - 2.000
     - 0.150
     - 812.0

4 Cost
------

At commit 49e48a6 on this machine the 20 runs took 48 s of user time and
5 s of system time in all (under one core-minute), 10.2 s of wall time on 8
cores and 29.7 s under ``taskset -c 0,1``, where ``-j`` defaults to the 2
cores left.

5 Checks
--------

tests/char.test holds one point of each kind of coefficient against a
second method.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Coefficient
     - Second method
   * - body and head resistance, corner ratios
     - The kit's sheet resistance, width and length bias and temperature
       coefficients, by hand, at tt, ss_hot and ff_cold.
   * - mismatch spread
     - The kit's mismatch terms by hand for the 2.85 um by 2 um unit, within
       8 %, which allows for the 2.2 % error of a spread of 1000 units.
   * - on-resistance
     - The slope of a DC sweep of the 1 mV source at the middle tap.
   * - injected charge
     - The integral of the current through the switch.
   * - MIM area and edge terms
     - The kit's sw_cap_mim_ca and sw_cap_mim_dw by hand at tt and ff_cold,
       within 1 % on the area term and 0.01 um on the edge.
   * - gate and junction capacitance
     - The charge that a 10 mV ramp moves, in a second run at fs_cold.
   * - drive current
     - A plain operating point at -40 C in the same second run, which also
       shows that changing the temperature inside a run gives the same
       current.
