# ------------------------------------------------------------------------------
# postlayout.test     output node and limits after extraction
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::postlayout

set cases [file join $::projectRoot tests cases]
set core [file join $cases extracted_core.spice]

proc post {command args} {
    return [::ocodacsizer::postlayout::$command {*}$args]
}

proc near {value target} {
    expr {abs($value - $target) <= 1e-6 * abs($target)}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test postlayout-read {capacitors are read with continuation lines and scale suffixes} -body {
    set capacitors [post readCapacitors $core]
    lassign [lindex $capacitors 2] from to farads
    list [llength $capacitors] $from $to [near $farads 0.05e-15] [lindex $capacitors 3]
} -result {6 VOUT__label3xt0 C1 1 {VOUT SEL0 2e-16}}

test postlayout-missing {a missing extracted netlist fails} -body {
    post readCapacitors [file join $cases absent.spice]
} -returnCodes error -match glob -result {extracted netlist * not found}

test postlayout-garbled {a capacitor of no value fails} -body {
    post readCapacitors [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {*capacitor Cw1 has value 'four', not a capacitance}

test postlayout-not-netlist {a file with no subcircuit fails} -body {
    post readCapacitors [file join $cases sizing_unit.tcl]
} -returnCodes error -match glob -result {extracted netlist * holds no subcircuit}

# ------------------------------------------------------------------------------
# Node
# ------------------------------------------------------------------------------

test postlayout-node-hand {the node is every capacitor from a piece of VOUT to another net, by hand} -body {
    # 4 + 6 + 0.05 + 0.2 fF; the 9 fF between two pieces of VOUT is inside the net
    near [post netCapacitance [post readCapacitors $core] VOUT] 10.25e-15
} -result 1

test postlayout-node-absent {a net with no capacitance fails} -body {
    post netCapacitance [post readCapacitors $core] VOUTX
} -returnCodes error -result {extracted netlist has no capacitance on net VOUTX}

test postlayout-couplings {couplings are summed by net, the net's own pieces left out} -body {
    set couplings [post couplings [post readCapacitors $core] VOUT]
    list [lsort [dict keys $couplings]] [near [dict get $couplings VSS] 10e-15] [near [dict get $couplings C1] 5e-17]
} -result {{C1 SEL0 VSS} 1 1}

# The stand-in holds the selected path of code 128 (tap128, the tree nodes
# of leaf 0 in row 8, the row's root and VOUT) with couplings to VDDA, to
# lines that the code keeps high (LEAFB8, C1B, C3B, SEL8) and low (LEAF8,
# C3), between path nets, and from a net off the path.
set pathCore [file join $cases extracted_path.spice]

test postlayout-recompute {the node and the wiring limit follow the extracted node} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set sizing [builtSizing]
    set figures [post recompute $spec $sizing [post readCapacitors $pathCore] VOUT]
    set corner [dict get $figures corner]
    set node [expr {[dict get $sizing corners $corner bus] + 22.2e-15}]
    set limit [expr {0.3 * (1.0 / 256) * $node / [dict get $sizing corners $corner supply]}]
    list $corner [near [dict get $figures corners $corner node] $node] [near [dict get $figures couplingLimit] $limit]
} -result {ff_cold 1 1}

test postlayout-bounce-hand {the bounce on the stand-in against a hand sum of its couplings and the closed gates} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set sizing [builtSizing]
    set inputs [dict get $sizing predictions feedthrough_bounce inputs]
    set figures [post recompute $spec $sizing [post readCapacitors $pathCore] VOUT]
    set node [expr {[dict get $sizing corners ff_cold bus] + 22.2e-15}]
    set unit [dict get $sizing corners ff_cold unit]
    set tap [expr {min(64.0 * $unit, sqrt($unit * [dict get $inputs pulse] / 10.1e-15) / 2)}]
    set ron [dict get $inputs ron]
    set gate [dict get $inputs gate]
    set lineDip [dict get $inputs filteredDip]
    # {farads position dip}: VDDA on VOUT and on the tap, C3B on VOUT,
    # SEL8 on the root, C1B on level 2, LEAFB8 on level 1, five gates
    set couplings [list [list 1e-15 5 [dict get $inputs dip]] [list 0.1e-15 0 [dict get $inputs dip]] \
            [list 0.5e-15 5 $lineDip] [list 0.2e-15 4 $lineDip] [list 1e-15 2 $lineDip] [list 2e-15 1 $lineDip]]
    foreach position {0.5 1.5 2.5 3.5 4.5} {
        lappend couplings [list $gate $position $lineDip]
    }
    set sum 0.0
    set total 0.0
    foreach coupling $couplings {
        lassign $coupling farads position dip
        set sum [expr {$sum + $dip * ($tap + $position * $ron) / ($tap + 5 * $ron) * $farads}]
        set total [expr {$total + $farads}]
    }
    set hand [expr {$sum / ($node + $total) * 256}]
    list [expr {abs([dict get $figures bounce] / $hand - 1) < 1e-6}] [lsort [dict keys [dict get $figures shares]]] \
         [near [dict get $figures tapFarads] 10.1e-15] [dict get $figures path]
} -result {1 {C1B C3B LEAFB8 SEL8 VDDA gates} 1 {tap128 xsw_xt8_n1_0 xsw_xt8_n2_0 xsw_xt8_n3_0 xsw_root8 VOUT}}

test postlayout-bounce-line-order {a share of unequal couplings is the same whichever capacitor comes first} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set capacitors [post readCapacitors $pathCore]
    set forward [post recompute $spec [builtSizing] $capacitors VOUT]
    set backward [post recompute $spec [builtSizing] [lreverse $capacitors] VOUT]
    list [near [dict get $forward bounce] [dict get $backward bounce]] \
         [near [dict get $forward shares VDDA farads] 1.1e-15]
} -result {1 1}

test postlayout-bounce-no-path {an extraction without the selected path's nets fails} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    post recompute $spec [builtSizing] [post readCapacitors $core] VOUT
} -returnCodes error -result {extracted netlist has no net TAP128 of the selected path}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test postlayout-cli {the command writes the recomputed figures} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] -extracted $pathCore -out $folder] code output errors
    source [file join $folder postlayout.tcl]
    file delete -force [file dirname $folder]
    list $code [near [dict get $postlayout wiring] 22.2e-15] [string match "postlayout: *node * fF at ff_cold*" $output] \
         [llength [lsearch -all [split $output \n] "postlayout:   *LSB"]]
} -result {0 1 1 6}

test postlayout-cli-missing {a missing extracted netlist fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] \
            -extracted [file join $cases absent.spice] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*extracted netlist * not found" [string trim $errors]] $written
} -result {1 1 1 0}

cleanupTests
