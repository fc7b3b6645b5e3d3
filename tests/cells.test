# ------------------------------------------------------------------------------
# cells.test     thin-oxide supply check and bit-slice benches
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::cellcheck

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set corners [dict keys [dict get $spec corners]]
set cases [file join $::projectRoot tests cases]
set schematic [file join $::projectRoot build rdac8 rdac8.spice]

proc check {command args} {
    return [::ocodacsizer::cellcheck::$command {*}$args]
}

# The schematic's bit slice, or a wrapper of its shifter, delay stage and
# latch while the schematic has none
proc schematicSlice {} {
    if {![file isfile $::schematic] || [dict exists [check readNetlist $::schematic] rdac8_bit]} {
        return $::schematic
    }
    return [makeFile [join {
        "* slice_wrapper.spice  bit slice of the schematic's cells"
        ".subckt rdac8_bit D L LB Q QB VCCD VDDA VSS"
        "XS D DS DSB VCCD VDDA VSS rdac8_shifter"
        "XD DS DD VDDA VSS rdac8_delay"
        "XL DD L LB Q QB VDDA VSS rdac8_latch"
        ".ends rdac8_bit"
    } \n] slice_wrapper.spice]
}

# Bit slice under test, and its latch input net: the slice extracted with
# R and C by signoff (make extract writes it), whose latch input keeps the
# name DD; schematicSlice gives the schematic's for a comparison run.
set slicePath  [file join $::projectRoot build extracted rdac8_bit.spice]
set sliceProbe DD

# File of the slice's leaf cells: the schematic when the slice calls cells
# of the block that its own netlist does not define
proc sliceLeaves {path} {
    set cells [check readNetlist $path]
    if {![dict exists $cells rdac8_bit]} {
        return ""
    }
    foreach card [dict get $cells rdac8_bit cards] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} [lindex $card 1]] *=*]
        set model [string tolower [lindex $words end]]
        if {[string match -nocase x* [lindex $words 0]] && [string match rdac8_* $model] && ![dict exists $cells $model]} {
            return $::schematic
        }
    }
    return ""
}

proc ratio {predicted simulated} {
    set value [expr {$predicted / double($simulated)}]
    if {$value >= 0.7 && $value <= 1.4} {
        return inside
    }
    return [format "ratio %.3f (%.4g against %.4g)" $value $predicted $simulated]
}

# ------------------------------------------------------------------------------
# Thin-oxide devices on supplies
# ------------------------------------------------------------------------------

test cells-thin-schematic {the schematic's shifter has no thin-oxide device on VDDA} -body {
    check thinOnSupply $schematic rdac8_shifter VDDA
} -result {}

test cells-thin-extracted {the extracted shifter has its thin-oxide pair on VCCD and VSS and none on VDDA} -body {
    set extracted [file join $::projectRoot build extracted rdac8_shifter.spice]
    list [check thinOnSupply $extracted rdac8_shifter VDDA] \
         [llength [check thinOnSupply $extracted rdac8_shifter {VCCD VSS}]]
} -result {{} 2}

test cells-thin-vdda {a shifter with its input PMOS on VDDA is caught} -body {
    check thinOnSupply [file join $cases shifter_thin_on_vdda.spice] rdac8_shifter VDDA
} -result {{XIP sky130_fd_pr__pfet_01v8 {s VDDA b VDDA}}}

test cells-thin-vccd {the input inverter is the one thin-oxide pair, on VCCD and VSS} -body {
    lmap device [check thinOnSupply $schematic rdac8_shifter {VCCD VSS}] {lindex $device 0}
} -result {XIN XIP}

test cells-thin-pieces {pieces, case, continuations and variants of the model} -setup {
    set path [makeFile [join {
        "* extracted-like cell"
        ".SUBCKT cut IN OUT vdda VSS"
        "X0 OUT IN VDDA__label3xt1 vdda__2 sky130_fd_pr__PFET_01V8_HVT"
        "+ w=1 l=0.15"
        "X1 OUT IN VSS__label0xt4 VSS SKY130_FD_PR__NFET_01V8_LVT w = 0.42 l = 0.15 $ end"
        "x2 a OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        "M3 b a VDDAX VDDAX sky130_fd_pr__pfet_01v8 w=1 l=0.15"
        "X4 c a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"
        "R5 VDDA__label3xt1 vdda__2 1"
        ".ends"
    } \n] thin_pieces.spice]
} -body {
    check thinOnSupply $path CUT vdda
} -cleanup {
    removeFile thin_pieces.spice
} -result {{X0 sky130_fd_pr__PFET_01V8_HVT {s VDDA__label3xt1 b vdda__2}}}

test cells-thin-hierarchy {calls of the netlist's own cells are followed} -body {
    set slice [makeFile [join {
        ".subckt rdac8_bit D L LB Q QB VCCD VDDA VSS"
        "XS D DS DSB VDDA VDDA VSS inner"
        ".ends rdac8_bit"
        ".subckt inner IN OUT OUTB VCCD VDDA VSS"
        "XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        "XIP INB IN vccd Vccd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15"
        ".ends inner"
    } \n] thin_hierarchy.spice]
    check thinOnSupply $slice rdac8_bit VDDA
} -cleanup {
    removeFile thin_hierarchy.spice
} -result {{XS.XIP sky130_fd_pr__pfet_01v8 {s VDDA b VDDA}}}

test cells-thin-missing-file {a missing netlist fails} -body {
    check thinOnSupply [file join $cases absent.spice] rdac8_shifter VDDA
} -returnCodes error -match glob -result {netlist */absent.spice not found}

test cells-thin-missing-cell {a netlist without the cell fails} -body {
    check thinOnSupply [file join $cases shifter_thin_on_vdda.spice] rdac8_latch VDDA
} -returnCodes error -match glob -result {netlist * defines no subcircuit rdac8_latch}

test cells-thin-none {a cell with no thin-oxide device fails} -body {
    check thinOnSupply $schematic rdac8_delay VDDA
} -returnCodes error -match glob -result {subcircuit rdac8_delay of * holds no nfet_01v8 or pfet_01v8 device}

test cells-thin-garbled-nodes {a thin-oxide device with a node missing fails} -setup {
    set path [makeFile [join {
        ".subckt cut IN OUT VCCD VSS"
        "XIP OUT IN VCCD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15"
        ".ends cut"
    } \n] thin_garbled.spice]
} -body {
    check thinOnSupply $path cut VDDA
} -cleanup {
    removeFile thin_garbled.spice
} -returnCodes error -match glob -result {netlist * line 2: cannot read *, 3 nodes where a transistor has 4}

test cells-thin-garbled-parameter {a parameter with no value fails} -setup {
    set path [makeFile [join {
        ".subckt cut IN OUT VCCD VSS"
        "XIN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42"
        "+ l="
        ".ends cut"
    } \n] thin_garbled.spice]
} -body {
    check thinOnSupply $path cut VDDA
} -cleanup {
    removeFile thin_garbled.spice
} -returnCodes error -match glob -result {netlist * line 2: cannot read parameter 'l=' of *}

test cells-thin-garbled-order {a model among the nodes fails} -setup {
    set path [makeFile [join {
        ".subckt cut IN OUT VCCD VSS"
        "XIN OUT sky130_fd_pr__nfet_01v8 IN VSS VSS w=0.42 l=0.15"
        ".ends cut"
    } \n] thin_garbled.spice]
} -body {
    check thinOnSupply $path cut VDDA
} -cleanup {
    removeFile thin_garbled.spice
} -returnCodes error -match glob -result {netlist * line 2: cannot read *, model sky130_fd_pr__nfet_01v8 among the nodes}

# ------------------------------------------------------------------------------
# Instances by port name
# ------------------------------------------------------------------------------

# Stand-in of an extracted slice: ports in the layout's order, pieces of
# nets, the latch input in two pieces
set extractedLike [makeFile [join {
    "* extracted_like.spice  bit slice in the layout's port order"
    ".subckt rdac8_bit VSS Q QB VDDA D L LB VCCD"
    "X0 DD__a_10_20t1 L M VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"
    "X1 dd__label5xt0 D VCCD VCCD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15"
    "R0 DD__a_10_20t1 dd__label5xt0 2.1"
    "C0 DS__1 VSS 1f"
    ".ends rdac8_bit"
} \n] extracted_like.spice]

test cells-instance-order {an instance takes the port order of its .subckt line} -body {
    check instance XBIT $extractedLike rdac8_bit {D d L l LB lb Q q QB qb VCCD vccd VDDA vdda VSS 0}
} -result {XBIT 0 q qb vdda d l lb vccd rdac8_bit}

test cells-instance-unconnected {a port with no connection fails} -body {
    check instance XBIT $extractedLike rdac8_bit {D d L l LB lb Q q QB qb VDDA vdda VSS 0}
} -returnCodes error -match glob -result {port VCCD of rdac8_bit in * has no connection}

test cells-instance-extra {a connection to no port fails} -body {
    check instance XBIT $extractedLike rdac8_bit {D d L l LB lb Q q QB qb VCCD vccd VDDA vdda VSS 0 LOAD load}
} -returnCodes error -match glob -result {rdac8_bit in * has no port LOAD}

test cells-net-exact {a net is found by its own name in any case} -body {
    check netNamed $schematic rdac8_latch m
} -result M

test cells-net-piece {a net of one piece is found by that piece} -body {
    check netNamed $extractedLike rdac8_bit DS
} -result DS__1

test cells-net-pieces {a net of several pieces and no exact name fails} -body {
    check netNamed $extractedLike rdac8_bit DD
} -returnCodes error -match glob -result {subcircuit rdac8_bit of * has no net DD but 2 pieces of it (DD__a_10_20t1, dd__label5xt0), so the piece must be named}

test cells-net-absent {an absent net fails} -body {
    check netNamed $extractedLike rdac8_bit DQ
} -returnCodes error -match glob -result {subcircuit rdac8_bit of * has no net DQ}

test cells-deck-extracted {the bench instances the slice by port name and probes the named piece} -body {
    set deck [check sliceDeck $spec tt $extractedLike "" $schematic dd__label5xt0]
    set lines [split $deck \n]
    list [lsearch -inline $lines XBIT*] [lsearch -inline $lines XLOAD*] [lsearch -inline $lines wrdata*]
} -result {{XBIT 0 q qb vdda d l lb vccd rdac8_bit} {XLOAD load l lb vccd vdda 0 bench_load_shifter} {wrdata slice.txt v(d) v(xbit.dd__label5xt0) v(q)}}

test cells-deck-leaves {a slice that calls cells it does not define takes them from a second file} -setup {
    set path [makeFile [join {
        ".subckt rdac8_bit D L LB Q QB VCCD VDDA VSS"
        "XS D DS DSB VCCD VDDA VSS rdac8_shifter"
        "XD DS DD VDDA VSS rdac8_delay"
        "XL DD L LB Q QB VDDA VSS rdac8_latch"
        ".ends rdac8_bit"
    } \n] slice_wrapper.spice]
    set leaves [makeFile [join {
        ".subckt rdac8_shifter IN OUT OUTB VCCD VDDA VSS"
        ".ends rdac8_shifter"
        ".subckt rdac8_delay IN OUT VDDA VSS"
        ".ends rdac8_delay"
        ".subckt rdac8_latch D L LB Q QB VDDA VSS"
        ".ends rdac8_latch"
    } \n] slice_leaves.spice]
} -body {
    set lines [split [check sliceDeck $spec tt $path $leaves $schematic DD] \n]
    list [expr {[sliceLeaves $path] eq $schematic}] [sliceLeaves $extractedLike] \
            [expr {".include $path" in $lines}] [expr {".include $leaves" in $lines}] [lsearch -inline $lines XBIT*]
} -cleanup {
    removeFile slice_wrapper.spice
    removeFile slice_leaves.spice
} -result {1 {} 1 1 {XBIT d l lb q qb vccd vdda 0 rdac8_bit}}

test cells-deck-twice {a cell defined in the slice's netlist and in its leaves fails the bench} -body {
    check sliceDeck $spec tt $schematic $schematic $schematic DD
} -returnCodes error -match glob -result {* and * both define rdac8_string, *rdac8_bit*}

test cells-deck-absent {a slice netlist that is not there fails the bench} -body {
    check sliceDeck $spec tt [file join $::projectRoot build extracted absent_bit.spice] "" $schematic DD
} -returnCodes error -match glob -result {netlist */absent_bit.spice not found}

test cells-deck-no-slice {a netlist without the slice fails the bench} -body {
    check sliceDeck $spec tt [file join $cases shifter_thin_on_vdda.spice] "" $schematic DD
} -returnCodes error -match glob -result {netlist * defines no subcircuit rdac8_bit}

# ------------------------------------------------------------------------------
# Measurements by hand
# ------------------------------------------------------------------------------

# Rows of time, D, probe and Q: D and the probe ramp linearly
test cells-path-hand {path delay from half VCCD to half VDDA, both edges, mean} -body {
    set rows {
        {0      0   0   0}
        {1e-9   0   0   0}
        {2e-9   1.8 0   0}
        {3e-9   1.8 3.3 0}
        {10e-9  1.8 3.3 0}
        {11e-9  0   3.3 0}
        {14e-9  0   0   0}
    }
    # rise: D at 1.5 ns, probe at 2.5 ns; fall: D at 10.5 ns, probe at 12.5 ns
    format %.4g [check slicePath $rows 1.8 3.3]
} -result 1.5e-09

test cells-path-none {a node that never crosses fails} -body {
    check pathDelay {{0 0 0} {1e-9 1.8 0} {2e-9 1.8 1}} 1.8 3.3 {1 2 rise rise}
} -returnCodes error -result {column 2 never crosses half VDDA (rise) after column 1}

# Q high from 15 to 40 ns and from 85 to 135 ns, low elsewhere, as the
# bench wants it, but at faultLevel at 70 ns inside the hold0 window
proc handRows {faultLevel} {
    set rows {}
    for {set ns 0} {$ns <= 150} {incr ns} {
        set high [expr {($ns >= 15 && $ns < 40) || ($ns >= 85 && $ns < 135)}]
        set q [expr {$ns == 70 ? $faultLevel : 3.3 * $high}]
        lappend rows [list [expr {$ns * 1e-9}] 0 0 $q]
    }
    return $rows
}

test cells-faults-clean {Q at the rails passes every read and window} -body {
    check sliceFaults [handRows 0.0] 3.3
} -result {}

test cells-faults-window {a glitch inside a hold window is caught} -body {
    check sliceFaults [handRows 0.5] 3.3
} -result {{hold0 from 52 to 80 ns: Q at 0.152 of VDDA, not below 0.10}}

test cells-faults-read {a read on the wrong side of VDDA/2 is caught} -body {
    set rows [lmap row [handRows 0.0] {
        expr {abs([lindex $row 0] - 98e-9) < 1e-12 ? [lreplace $row 3 3 1.2] : $row}
    }]
    check sliceFaults $rows 3.3
} -result {{load1 at 98 ns: Q at 0.364 of VDDA, not above 0.90}}

# ------------------------------------------------------------------------------
# Bit-slice runs
# ------------------------------------------------------------------------------

set runFolder [scratchDir]
set runError ""
if {[catch {
    set jobs [dict create]
    foreach corner $corners {
        dict set jobs slice_$corner [check sliceDeck $spec $corner $slicePath [sliceLeaves $slicePath] \
                $schematic $sliceProbe slice_$corner.txt]
    }
    runDecksIn $runFolder $jobs
} message]} {
    set runError $message
    puts "cells.test: $runError"
}

# Rows of slice_CORNER.txt; a run that did not write them fails with the
# reason, so a slice that is not there cannot pass
proc sliceRows {corner} {
    if {$::runError ne ""} {
        error "no slice runs: $::runError"
    }
    set found [glob -nocomplain -directory $::runFolder */slice_$corner.txt]
    if {[llength $found] != 1} {
        error "no single slice_$corner.txt was written ([llength $found] found)"
    }
    return [::ocodacsizer::measure::readColumns [lindex $found 0] 4]
}

# R17: Q written 0 to 1 and 1 to 0 with LOAD high, held through toggles of
# D with LOAD low, loaded again, through the whole slice
foreach corner $corners {
    test cells-slice-write-$corner "slice written, held and loaded again at $corner" -body {
        check sliceFaults [sliceRows $corner] [dict get $spec corners $corner vdd]
    } -result {}
}

# R19: D pin to latch input against the sizing's per-corner prediction for
# the drawn cells, whose nodes carry the nodeWiring allowance
foreach corner {tt ss_hot} {
    test cells-slice-dpath-$corner "slice D path against the sizing's prediction at $corner" -body {
        set setting [dict get $spec corners $corner]
        set delay [check slicePath [sliceRows $corner] [dict get $setting params vccd] [dict get $setting vdd]]
        ratio [dict get [builtSizing] corners $corner dPathDrawn] $delay
    } -result inside
}

file delete -force $runFolder
cleanupTests
