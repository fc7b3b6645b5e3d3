# ocodacsizer

ocodacsizer is a Tcl sizing tool, run from tclsh, that turns a DAC
specification into a sized, simulated and laid-out block on sky130A. It
writes hand-written SPICE decks with ngspice control scripts, and Magic Tcl
scripts that draw the layout with Magic's own device generators for the kit.

The first block is rdac8, an 8-bit resistor-string DAC that spans 0 V to
1.0 V from the 1.0 V front-end reference of a low-power accelerometer
interface. Its code comes from a 1.8 V sky130_fd_sc_hd bus and its switches
run from the 3.0 V to 3.6 V VDDA rail. This release measures the kit's
device coefficients in ngspice, sizes the whole DAC from them, and writes
the whole schematic of rdac8 from kit devices, with the reference-current,
linearity, transfer, settling, ripple, noise, feed-through and load-timing
benches that sign-off runs on it, and bisects the hold margin of the code
path once for the views (`hold`, build/NAME/hold.tcl). The block is laid out whole. The analog core
`rdac8_core` is laid out from two cells. The resistor string `rdac8_string` is drawn with the unit that the
sizing picks: 256 res_high_po units in 16 interleaved rows of 16, with dummy
units at the row ends, a dummy row above and below, and a VSS substrate
ring. The switch array `rdac8_switches` holds the 16 trees and row switches
in one isolated p-well inside a deep n-well, each tree in a strip at the
height of its string row, with an n-well ring on VDDA and a closed p+ ring
on VSS around it. The core places the switch array beside the string,
wires every tap to its leaf switch across a channel between them, and
draws the 0.2 pF output capacitor over the switch array. The code-path
strip `rdac8_strip` sits beside the core with every select, leaf and
column line at the height or edge where the core takes it, and the top
cell `rdac8` joins the two, runs the shielded output bus to the VOUT pin
and labels every port (doc/rdac8_top.rst). The views, the datasheet and
the next blocks are listed in `signoff/pending`.

## 1 Tools

The following tools must be on the PATH.

| Tool | Version | Use |
|------|---------|-----|
| tclsh | 8.6, with tcltest | the tool and its tests |
| tcllib | 2.0 | installed beside tclsh; this release loads none of its packages |
| ngspice | 45 | characterisation, benches, and the tests of the string and the schematic |
| Magic | 8.3 | layout, run in batch with the kit's magicrc |
| netgen | 1.5 | LVS, called by `signoff` |
| KLayout | 0.30 | DRC with the kit's deck, called by `signoff` |
| signoff | installed on the machine | sign-off: DRC, LVS, extraction and the benches on the extracted netlist or the schematic |
| make, patch | any | build; `signoff` applies the fault patches with patch |
| nproc, stdbuf | coreutils | core count and line-buffered ngspice output of the characterisation |

`PDK_ROOT` must name the folder that holds `sky130A`, with the
sky130_fd_sc_hd library, whose bus drivers feed the block's benches. The
last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

## 2 Use

On a fresh machine, from the project's root:

    make          # characterisation, sizing, netlist, hold margin, layout and benches
    make test     # the above but the hold margin, signoff's extraction of the cells,
                  # the post-layout step, the tcltest suite, the own layout rules,
                  # then signoff run signoff/rdac8.toml and the test of the
                  # DC rows on the core against the top cell (tests/dcrows.test)

`make test` fails when a test fails or when `signoff run` fails. It leaves
out the hold search, whose margin only the views will read.
`bash .ci/run` does the same from a clean build folder, with an empty HOME,
and prints `signoff/pending` at the end.

The tool takes a command and its options:

    tclsh bin/ocodacsizer budget  [-range V] [-bits N] [-bandwidths LIST] [-nyquist LIST]
                                  [-share F] [-jitterbits N] [-dict]
    tclsh bin/ocodacsizer characterise [-spec specs/rdac8.tcl] [-out build/char] [-j N]
    tclsh bin/ocodacsizer size    [-spec specs/rdac8.tcl] [-out build/rdac8]
                                  [-char build/char/sky130A.tcl]
    tclsh bin/ocodacsizer netlist [-spec specs/rdac8.tcl] [-out build/rdac8]
                                  [-sizing build/rdac8/sizing.tcl]
    tclsh bin/ocodacsizer layout  [-spec specs/rdac8.tcl] [-out build/rdac8]
                                  [-sizing build/rdac8/sizing.tcl]
    tclsh bin/ocodacsizer benches [-spec specs/rdac8.tcl] [-out build/rdac8]
                                  [-sizing build/rdac8/sizing.tcl]
    tclsh bin/ocodacsizer hold    [-spec specs/rdac8.tcl] [-out build/rdac8] [-j N]
                                  [-sizing build/rdac8/sizing.tcl] [-netlist FILE] [-corner NAME]
    tclsh bin/ocodacsizer postlayout [-spec specs/rdac8.tcl] [-out build/rdac8]
                                  [-sizing build/rdac8/sizing.tcl] [-extracted build/extracted/rdac8.spice]

`size` reads the specification and the coefficient file and writes
build/NAME/sizing.tcl with every chosen size and every predicted figure,
each with its equation and inputs (doc/sizing.rst). The margins and design
entries of the sizing are the `sizing` entries of the specification.

`netlist` writes build/NAME/NAME.spice, the schematic of the whole block
from kit devices only, and build/NAME/NAME_string.spice, the string alone.
`benches` writes into build/NAME/bench/ the benches that signoff runs, in
the form of its decks. They are listed below.

| Bench | Analysis | Figures |
|-------|----------|---------|
| string_dc | operating point of the string alone | step and tap error, string current, wiring |
| refcurrent | operating points of rdac8_core at codes 0, 128 and 255, its lines at the rails of each code | iref_ua |
| linearity | operating point of rdac8_core at code 128, every tap of the string read, tap 0 from VREFL's net | dnl_lsb, inl_lsb and their codes |
| transfer | DC sweep of 32 codes, every row and leaf position twice | path_error_lsb, the greatest distance of VOUT from its tap |
| settling | transient of steps 0, 255, 0, 128, 0, each from a LOAD pulse | settle_us, settle_mid_us |
| ripple | AC on the VDDA source at code 128, 1 Hz to 100 kHz | psrr_db, the least rejection |
| noise | AC current into VOUT at code 128, 1 Hz to 12.8 kHz | vn_uv, from 4kT Re(Z_out) |
| feedthrough | transient at code 128 with LOAD low, D toggling 0x00 and 0xFF, then a LOAD pulse at 0x80; VOUT loaded with {cload}; VDDA and VCCD through 10 ohm, VSS and VREFL at 0 V | glitch_lsb |
| loadtiming | transient, D from 0x80 to 0x7F and back 0.5 ns and 100 ns before LOAD falls | hold_error_lsb, setup_error_lsb |

Every bench of the block holds LOAD high on a known code first and is void
unless VOUT lies within 0.5 LSB of that code. Where the line drivers run
from the filtered branch, every block bench starts that branch at the
supply with a `.nodeset`: solved from nothing, 28 of the 32 operating
points of the transfer sweep at fs_cold needed gmin stepping and the sweep
took 5.5 minutes on one core, against 2.7 minutes with it. Every bench but refcurrent
and transfer writes its voltages into its run folder, and
`tclsh lib/measure.tcl MODE`, its post script, prints the figures from
them. `layout` writes the Magic scripts of the string, the switch array
and the core, of the code-input cells of one bit (level shifter, delay
stage, latch and the bit slice that abuts them, doc/rdac8_bit.rst) and of
the line drivers (column and leaf drivers, the row gate, the row decoder
and the filtered branch's resistor and capacitor, doc/rdac8_drivers.rst),
and of the strip that joins all of the code path beside the core
(rdac8_strip, doc/rdac8_strip.rst) and of the top cell (rdac8,
doc/rdac8_top.rst), and runs them to GDS. A device of the code-input
cells under the kit's least width or length stops it with one line before
anything is written. `postlayout` reads the extracted top cell (by default
build/extracted/rdac8.spice, which `signoff extract` writes; `-extracted
PATH` names another, and an extracted rdac8_core is read the same way
without the code path) and recomputes on it the output node, the bounce
of the feed-through, the rejection at the top of the ripple band and the
wiring limit, into build/NAME/postlayout.tcl. The bounce and the rejection
sum every extracted capacitance from VOUT and the selected path of
mid-scale to VDDA and to the lines that the code keeps high, with the
closed gates. The coupling sum adds every capacitance into VOUT and the
selected path from a net that toggles while the code is held (the code
bus, LOAD, the latch enables and every inner net of the bit slices and the
LOAD shifter), names each aggressor, largest first, and reports the sum
as within or over the wiring limit. Where the sizing entry
`filteredSupply` is 1, the column drivers, the decoder and the row gates
run from an RC-filtered branch of VDDA (the cell NAME_filter of the
netlist, doc/sizing.rst).

A specification may ask for any even bit count from 4 to 10. Every code
that a bench or the hold search uses (mid-scale, the code below it, full
scale) follows from the bit count, and the linearity, settling,
feedthrough and loadtiming decks write the code count into codes.txt, from
which their post scripts take the LSB. tests/sizes.test takes
tests/cases/rdac6.tcl and tests/cases/rdac4.tcl (specs/rdac8.tcl with
another name and bit count, on rdac8's limits) through `size`, `netlist`,
`benches` and `layout` to GDS and runs the 6-bit linearity bench at tt;
tests/cases/rdac10.tcl stops in `size` with one line, since no switch
width and unit meet the mismatch spread inside the resistance window of
rdac8's rows. The Makefile's build targets take the block's name from
`NAME` (default rdac8); its sign-off, extraction and rules targets are
rdac8's.

These three commands read the sizing file given by `-sizing`, by default
build/NAME/sizing.tcl for the specification named NAME, independent of
`-out`. `netlist` takes every device size from it, and `layout` and
`benches` the width and length of the unit resistor.

`hold` bisects, on the schematic at the corner of least predicted hold
margin, the greatest time by which D[7:0] may move from 0x80 to 0x7F and
back before LOAD falls and still leave the old code in the latches. It
searches 0 to 3.2 ns to 0.05 ns: the two ends first, then rounds that cut
the bracket into as many parts as it runs transients at once (`-j N`, by
default the cores that nproc counts), so it reaches the margin of the
serial bisection in fewer rounds, and writes build/NAME/hold.tcl for the
views. A margin outside that bracket, a missing netlist or prediction, or
a run that fails stops it with one line and exit code 1.

`make extract` runs `signoff extract` on rdac8_core, rdac8_shifter,
rdac8_bit, rdac8_decoder, rdac8_strip and the top cell rdac8 into
build/extracted/, which tests/core.test, tests/cells.test,
tests/bounce.test, tests/decoder.test, tests/strip.test and the post-layout
step read: the taps of the core, the thin-oxide devices of the shifter, the
write test and D-path delay of the bit slice at every corner, the
feed-through bench at ff_cold with the core's extraction (capacitance only)
in place of its schematic, the decoder's break before make on its own bench
at ff_cold and ss_hot, and the strip's selection of 32 codes at tt and its
LOAD path at tt and ff_cold. tests/dcrows.test runs after sign-off and
holds the linearity bench at tt on the extracted core against the same
bench on the extracted top cell. tests/probe_cost.tcl, which make and CI do
not run, times one linearity operating point and the ff_cold feed-through
run on the top schematic with the extracted strip and core against the
schematic.

`make rules` runs `$PYTHON_EXE rules/rdac8_rules.py build/rdac8/rdac8.gds rdac8`,
which checks the four layout rules of the block: a closed p+ guard ring
surrounds the deep n-well; the deep n-well covers every gate of the switch
array cell; the output line VOUT has shields on VREFL on both sides over
its whole route, on metal 3 inside the core and on metal 2 in the top
cell; and no net of the code bus, the level shifters, the delay stages or
the latches comes within 2 um of the string, the switch array or the
output bus, nor runs beside them within 10 um for more than 3 um without a
VREFL shield between. It prints each rule with its verdict and exits
non-zero on a failure, and with a one-line reason on a missing or
unreadable file or a layout without the layers it checks. Given the cell
rdac8_core it checks the first three rules alone. `make test` runs it,
and the no_guard_ring fault must fail it.

`characterise` measures every device coefficient of the kit in ngspice at
the locked corners and writes build/char/KIT.tcl (doc/characterisation.rst).
It runs up to N ngspice processes at once, one thread each, N being the
number of cores unless `-j` gives it, and prints a line as each run ends.

`budget` prints the reference noise and jitter budget of the interface
(doc/budget.rst), from inputs that default to the interface's, as a table or
with `-dict` as a Tcl dictionary in SI units. A budget input out of its range
stops the tool with one line on stderr and exit code 1.

A specification that is missing, cannot be read, or names a kit that is not
under `PDK_ROOT` stops the tool with one line on stderr and exit code 1, and
so does a sizing file that lacks an entry of the block (the latch or the
output capacitor, say) or holds a size that is no number. The
outputs are written to a stage folder first, so a failed run leaves the
earlier outputs as they were.

## 3 Layout of the project

The folders hold the following.

| Path | Contents |
|------|----------|
| bin/ocodacsizer | command-line entry |
| lib/ | Tcl packages: budget, char, spicerun, size, toml, spec, strplan, netlist, bench, measure, hold, postlayout, cellcheck, stripcheck, output; lib/layout/ holds the layout generators: string.tcl, switches.tcl and core.tcl, one file a cell, gates.tcl (rows of CMOS gates from the kit's device generators), bit.tcl (the code-input cells of one bit), drivers.tcl (the line drivers), filter.tcl (the filtered branch), strip.tcl (the code-path strip) and top.tcl (the top cell) |
| char/ | characterisation decks (SPICE with ngspice control scripts) |
| rules/ | rdac8_rules.py, the own layout rules on the GDS of the top cell (KLayout Python, run with `$PYTHON_EXE`) |
| specs/ | DAC specifications as Tcl dictionaries |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | the reference budget, the characterisation, the sizing report, the datasheets of the string, the analog core, the code-input cells, the line drivers and decoder, the code-path strip and the top cell, the design review table and the generators of their tables |
| tests/ | tcltest suite, including schematic.test and predict.test on the built schematic in ngspice, cases/, faults/ |
| build/ | everything generated; never committed |

The locked limits are copied in with `make lock`, which runs
`rsync -rl --exclude pending` from the shared lock folder. The copy is
never edited.
