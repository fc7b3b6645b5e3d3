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

test postlayout-recompute {the bounce and the wiring limit follow the extracted node} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set sizing [builtSizing]
    set figures [post recompute $spec $sizing [post readCapacitors $core] VOUT]
    set corner [dict get $figures corner]
    set schematic [dict get $sizing corners $corner bus]
    set node [expr {$schematic + 10.25e-15}]
    set inputs [dict get $sizing predictions feedthrough_bounce inputs]
    set bounce [expr {[dict get $inputs dip] * [dict get $inputs pathGates] / ([dict get $inputs pathGates] + $node) / (1.0 / 256)}]
    set limit [expr {0.3 * (1.0 / 256) * $node / [dict get $sizing corners $corner supply]}]
    list [near [dict get $figures corners $corner node] $node] [near [dict get $figures bounce] $bounce] \
         [near [dict get $figures couplingLimit] $limit] \
         [expr {[dict get $figures bounce] < [dict get $sizing predictions feedthrough_bounce value]}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test postlayout-cli {the command writes the recomputed figures} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] -extracted $core -out $folder] code output errors
    source [file join $folder postlayout.tcl]
    file delete -force [file dirname $folder]
    list $code [near [dict get $postlayout wiring] 10.25e-15] [string match "postlayout: *node * fF at ff_cold*" $output]
} -result {0 1 1}

test postlayout-cli-missing {a missing extracted netlist fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] \
            -extracted [file join $cases absent.spice] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*extracted netlist * not found" [string trim $errors]] $written
} -result {1 1 1 0}

cleanupTests
