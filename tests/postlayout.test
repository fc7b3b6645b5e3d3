# ------------------------------------------------------------------------------
# postlayout.test     output node, bounce, rejection and coupling after extraction
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::size
package require ocodacsizer::bench
package require ocodacsizer::measure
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
# lines that the code keeps high (LEAFB8, C1B, C3B, SEL8; C2B only to VSS)
# and low (LEAF8, C3), between path nets, and from a net off the path.
set pathCore [file join $cases postlayout_path.spice]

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

test postlayout-held-line-missing {an extraction without one of the lines held high fails} -body {
    # the path of extracted_path.spice is whole, but C2B is missing
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    post recompute $spec [builtSizing] [post readCapacitors [file join $cases extracted_path.spice]] VOUT
} -returnCodes error -result {extracted netlist has no net C2B held high by code 128}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test postlayout-cli {the command writes the recomputed figures of a core in one line} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] -extracted $pathCore -out $folder] code output errors
    source [file join $folder postlayout.tcl]
    file delete -force [file dirname $folder]
    list $code [near [dict get $postlayout wiring] 22.2e-15] [dict get $postlayout level] \
         [string match "postlayout: *rdac8_core: *node * fF at ff_cold*no coupling sum on the core*" $output] \
         [llength [split [string trim $output] \n]]
} -result {0 1 core 1 1}

test postlayout-cli-missing {a missing extracted netlist fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] \
            -extracted [file join $cases absent.spice] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*extracted netlist * not found" [string trim $errors]] $written
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Toggling nets
# ------------------------------------------------------------------------------

test postlayout-toggles-counted {the pins, L, LB and the nets inside a bit slice or the LOAD shifter toggle} -body {
    lmap net {D3 d0 LOAD load xstrip_l xstrip_LB lb xstrip_xb3_xs_x xstrip_xb7_xd_n2 xstrip_xb0_dd
              xstrip_xb0_dsb xstrip_xb2_xl_m xstrip/xb5/xs/bt_1 xb4_xl_bn xstrip_xsload_y xsload_inb} {post toggles $net}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test postlayout-toggles-held {latch outputs, decoder, drivers, row gates, supplies and the core's nets are held} -body {
    lmap net {xstrip_q3 xstrip_qb3 q0 xstrip_xb3_xl_q xstrip_xb3_qb xstrip_xdec_nd8 xstrip_xdec_a5b xstrip_xc1_dt_1
              xstrip_xa0_dc_1 xstrip_a0b xstrip_xg8_nleafb xstrip_vddf xstrip_xb3_vdda VDDA VCCD VSS
              vout sel8 c1b leafb8 xcore_tap128 xcore_xsw_xt8_n1_0 xcore_d3 xstrip_load2 xstrip_lbx dd} {post toggles $net}
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test postlayout-toggles-strip {the rule on the extracted strip counts 14 nets a slice, 5 in the LOAD shifter and the 11 pins and clocks} -body {
    # a slice: the shifter's INB, X, Y, BT_1 and BC_1, DS and DSB, the
    # delay's N1 to N3, DD, and the latch's M, BP and BN
    set path [file join $::projectRoot build extracted rdac8_strip.spice]
    set nets [dict create]
    foreach capacitor [post readCapacitors $path] {
        foreach end [lrange $capacitor 0 1] {
            if {[post toggles $end]} {
                dict set nets [string tolower $end] 1
            }
        }
    }
    set keys [dict keys $nets]
    list [dict size $nets] [llength [lsearch -all -glob $keys xb3_*]] [llength [lsearch -all -glob $keys xsload_*]] \
         [llength [lsearch -all -regexp $keys {^q|^xdec|^xg|^xa|^xc|^vddf|^sel|^leaf}]]
} -result {128 14 5 0}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# The stand-in top cell couples d3 (0.020 fF), xstrip_xb3_xd_n2 (0.012 fF
# into the leaf node and 0.003 fF into VOUT) and xstrip_l (0.004 fF into
# the root) into the path, LB only into a node off the path, and the held
# nets q3, a decoder node and a0b into the path.
set topCell [file join $cases postlayout_top.spice]

proc topFigures {capacitors} {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    return [post recompute $spec [builtSizing] $capacitors VOUT top]
}

# The stand-in's capacitors with a new value for the one from one net to another
proc withValue {capacitors from to farads} {
    set position 0
    foreach capacitor $capacitors {
        if {[lrange $capacitor 0 1] eq [list $from $to]} {
            return [lreplace $capacitors $position $position [list $from $to $farads]]
        }
        incr position
    }
    error "the stand-in has no capacitor from $from to $to"
}

# The stand-in's capacitors without those on a net that matches pattern
proc without {capacitors pattern} {
    return [lmap capacitor $capacitors {
        if {[string match $pattern [lindex $capacitor 0]] || [string match $pattern [lindex $capacitor 1]]} {
            continue
        }
        set capacitor
    }]
}

test postlayout-top-path {the path is found under XCORE and the output at the top} -body {
    set figures [topFigures [post readCapacitors $topCell]]
    list [dict get $figures level] [dict get $figures path] [near [dict get $figures wiring] 22.593e-15]
} -result {top {xcore_tap128 xcore_xsw_xt8_n1_0 xcore_xsw_xt8_n2_0 xcore_xsw_xt8_n3_0 xcore_xsw_root8 vout} 1}

test postlayout-coupling-hand {the coupling sum against a hand sum, each aggressor with its farads} -body {
    # 0.020 + (0.012 + 0.003) + 0.004 fF; LB couples off the path, and q3,
    # the decoder node and a0b are held
    set figures [topFigures [post readCapacitors $topCell]]
    set values [lmap pair [dict get $figures aggressors] hand {0.020e-15 0.015e-15 0.004e-15} {
        near [lindex $pair 1] $hand
    }]
    list [near [dict get $figures couplingSum] 0.039e-15] [lmap pair [dict get $figures aggressors] {lindex $pair 0}] \
         $values [dict get $figures toggling]
} -result {1 {d3 xstrip_xb3_xd_n2 xstrip_l} {1 1 1} 20}

test postlayout-coupling-order {the largest of two unequal aggressors is named the same in either order of the capacitors} -body {
    set capacitors [post readCapacitors $topCell]
    set forward [topFigures $capacitors]
    set backward [topFigures [lreverse $capacitors]]
    # d3 below the delay-stage node: the largest changes with the values
    set swapped [withValue $capacitors d3 vout 0.01e-15]
    set swappedForward [topFigures $swapped]
    set swappedBackward [topFigures [lreverse $swapped]]
    lmap figures [list $forward $backward $swappedForward $swappedBackward] {lindex [dict get $figures aggressors] 0 0}
} -result {d3 d3 xstrip_xb3_xd_n2 xstrip_xb3_xd_n2}

test postlayout-coupling-limit {a sum 1 % past the wiring limit is over, 1 % under it within} -body {
    set capacitors [post readCapacitors $topCell]
    set sizing [builtSizing]
    # the limit at ff_cold from the node by hand: L couples into the root,
    # so its value leaves the node alone
    set node [expr {[dict get $sizing corners ff_cold bus] + 22.593e-15}]
    set limit [expr {0.3 * (1.0 / 256) * $node / 3.6}]
    set verdicts {}
    foreach factor {1.01 0.99} {
        set figures [topFigures [withValue $capacitors xstrip_l xcore_xsw_root8 [expr {$factor * $limit - 0.035e-15}]]]
        lappend verdicts [dict get $figures couplingVerdict] [near [dict get $figures couplingSum] [expr {$factor * $limit}]]
    }
    list [near [dict get $figures couplingLimit] $limit] {*}$verdicts
} -result {1 over 1 within 1}

test postlayout-rejection-hand {the rejection on the stand-in against a hand sum at ss_hot} -body {
    # the closed gates as the sizing gives them (filtered), VDDA on VOUT, on
    # the tap and on tap 200; LEAFB8, C1B, SEL8, C3B and VDDF through the
    # filter's pole on the path, and C1B on the node of row 8 that hangs
    # from tap 130
    set sizing [builtSizing]
    set figures [topFigures [post readCapacitors $topCell]]
    set unit [dict get $sizing corners ss_hot unit]
    set ron [dict get $sizing corners ss_hot ronHalf]
    set omega [expr {2 * acos(-1) * 100e3}]
    set pole [expr {1 / sqrt(1 + ($omega * [dict get $sizing gateFilter corners ss_hot tau]) ** 2)}]
    set tap [expr {64 * $unit}]
    set direct [expr {1e-15 * ($tap + 5 * $ron) + 0.1e-15 * $tap + 0.6e-15 * $unit * 128 * 56 / 256}]
    set lines [expr {2e-15 * ($tap + $ron) + 1e-15 * ($tap + 2 * $ron) + 0.2e-15 * ($tap + 4 * $ron)
                     + 0.8e-15 * ($tap + 5 * $ron) + 0.4e-15 * $unit * 128 * 126 / 256}]
    set hand [expr {[dict get $sizing corners ss_hot gain] + $omega * ($direct + $pole * $lines)}]
    set gain [dict get $figures ripple ss_hot gain]
    list [expr {abs($gain / $hand - 1) < 1e-3}] [expr {abs([dict get $figures ripple ss_hot psrr] + 20 * log10($hand)) < 0.01}]
} -result {1 1}

test postlayout-top-vddf {the strip's filtered branch counts in the bounce as a line held high} -body {
    set figures [topFigures [post readCapacitors $topCell]]
    list [dict get $figures shares xstrip_vddf supply] [near [dict get $figures shares xstrip_vddf farads] 0.3e-15]
} -result {filtered 1}

test postlayout-top-missing-pin {a top cell without a code-bus pin fails} -body {
    topFigures [without [post readCapacitors $topCell] d5]
} -returnCodes error -result {extracted top cell has no net D5 of the code path}

test postlayout-top-missing-clock {a top cell without LB fails} -body {
    topFigures [without [post readCapacitors $topCell] xstrip_lb]
} -returnCodes error -result {extracted top cell has no net LB of the code path}

test postlayout-top-missing-slice {a top cell without the nets of a bit slice fails} -body {
    topFigures [without [post readCapacitors $topCell] xstrip_xb5_*]
} -returnCodes error -result {extracted top cell has no net inside bit slice XB5}

test postlayout-top-missing-shifter {a top cell without the nets of the LOAD shifter fails} -body {
    topFigures [without [post readCapacitors $topCell] xstrip_xsload_*]
} -returnCodes error -result {extracted top cell has no net inside the LOAD shifter XSLOAD}

test postlayout-top-missing-path {a top cell without the core's path under XCORE fails} -body {
    topFigures [without [post readCapacitors $topCell] xcore_xsw_xt8_n2_0]
} -returnCodes error -result {extracted netlist has no net XSW/XT8/N2_0 of the selected path}

test postlayout-top-garbled {a coupling of no value fails} -body {
    post readCapacitors [file join $cases postlayout_top_garbled.spice]
} -returnCodes error -match glob -result {*capacitor C1 has value '0.02e-15x', not a capacitance}

# The capacitors of the extracted core and strip joined as a flat top cell:
# ports keep their names, in lower case, and every other net goes under its
# instance. No wiring joins the two, so the core's figures must come back.
proc joinedTop {path} {
    set lines [list "* joined extractions of rdac8_core and rdac8_strip" \
            ".subckt rdac8 VDDA VCCD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 LOAD VOUT"]
    foreach {instance cell} {xcore rdac8_core xstrip rdac8_strip} {
        set text [string map [list "\n+" " "] [ReadFile [file join $::projectRoot build extracted $cell.spice]]]
        set ports {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $line -> words]} {
                set ports [string tolower $words]
            } elseif {[regexp -nocase {^\s*c(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name from to value]} {
                set ends [lmap end [list $from $to] {
                    expr {[string tolower $end] in $ports ? [string tolower $end] : "${instance}_$end"}
                }]
                lappend lines "C${instance}_$name [join $ends] $value"
            }
        }
    }
    lappend lines ".ends rdac8" ""
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

test postlayout-top-joined {the core and strip extractions joined give the core's figures and every toggling net} -body {
    set folder [scratchDir]
    set path [file join $folder rdac8.spice]
    joinedTop $path
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set top [post recompute $spec [builtSizing] [post readCapacitors $path] VOUT top]
    set core [post recompute $spec [builtSizing] \
            [post readCapacitors [file join $::projectRoot build extracted rdac8_core.spice]] VOUT]
    file delete -force $folder
    list [near [dict get $top wiring] [dict get $core wiring]] [near [dict get $top bounce] [dict get $core bounce]] \
         [near [dict get $top ripple ss_hot gain] [dict get $core ripple ss_hot gain]] \
         [dict get $top toggling] [dict get $top aggressors] [dict get $top couplingVerdict]
} -result {1 1 1 128 {} within}

test postlayout-cli-top {the command prints one summary line and the aggressors, largest first} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] -extracted $topCell -out $folder] code output errors
    source [file join $folder postlayout.tcl]
    file delete -force [file dirname $folder]
    set lines [split [string trim $output] \n]
    list $code [llength $lines] [string match "postlayout: *rdac8: *rejection * dB at ss_hot*coupling 0.0390 fF from 3 aggressors, within*" [lindex $lines 0]] \
         [lmap line [lrange $lines 1 end] {lindex $line 1}] [near [dict get $postlayout couplingSum] 0.039e-15]
} -result {0 4 1 {d3 xstrip_xb3_xd_n2 xstrip_l} 1}

test postlayout-cli-garbled {a garbled top cell fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] \
            -extracted [file join $cases postlayout_top_garbled.spice] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*not a capacitance" [string trim $errors]] $written
} -result {1 1 1 0}

test postlayout-cli-cell {an extraction of another cell fails with one line} -body {
    set folder [scratchDir]
    set path [file join $folder other.spice]
    set channel [open $path w]
    puts $channel ".subckt rdac8_strip VDDA VSS\nC0 VDDA VSS 1e-15\n.ends rdac8_strip"
    close $channel
    lassign [runTool postlayout -sizing [file join $::projectRoot build rdac8 sizing.tcl] -extracted $path \
            -out [file join $folder out]] code output errors
    set written [file exists [file join $folder out]]
    file delete -force $folder
    list $code [llength [split [string trim $errors] \n]] [string match "*holds rdac8_strip, not rdac8 or rdac8_core" [string trim $errors]] $written
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Rejection against an AC run of the extracted core
# ------------------------------------------------------------------------------

# The ripple bench at ss_hot on the block netlist with the extracted core
# (capacitance only, make extract) in place of the schematic core, as in
# tests/bounce.test. Design review R35 gives 63.7 dB for this run against
# 71.9 dB on the schematic.
set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set extractedCore [file join $::projectRoot build extracted rdac8_core.spice]
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set runFolder [scratchDir]

proc withoutCore {text} {
    set start [string first ".subckt rdac8_core " $text]
    set end [string first ".ends rdac8_core" $text $start]
    if {$start < 0 || $end < 0} {
        error "the block netlist holds no subcircuit rdac8_core"
    }
    return [string replace $text $start [expr {$end + [string length ".ends rdac8_core"] - 1}] \
            "* rdac8_core: the extracted core is included instead"]
}

if {[catch {
    if {![file isfile $extractedCore]} {
        error "$extractedCore not found (make extract writes it)"
    }
    set block [file join $runFolder block.spice]
    set channel [open $block w]
    puts -nonewline $channel [withoutCore [ReadFile [builtNetlist]]]
    close $channel
    set deck [::ocodacsizer::bench::rippleDeck $spec]
    set body [lrange [split [string trimright $deck \n] \n] 1 end-1]
    set body [concat [lmap path [list $block $extractedCore $kitCells] {set path ".include $path"}] $body]
    runDecksIn $runFolder [dict create ripple [cornerDeck ss_hot "ripple bench on the extracted core" $body]]
} message]} {
    puts "postlayout.test: $message"
}

test postlayout-rejection-extracted {the rejection on the extracted core against its AC run at ss_hot, 0.7 to 1.4 of the gain} -body {
    set found [glob -nocomplain -directory $runFolder */ripple.txt]
    if {[llength $found] != 1} {
        error "no single ripple.txt was written ([llength $found] found)"
    }
    set last [lindex [::ocodacsizer::measure::readColumns [lindex $found 0] 2] end]
    set figures [post recompute $spec [builtSizing] [post readCapacitors $extractedCore] VOUT]
    set ratio [expr {[dict get $figures ripple ss_hot gain] / [lindex $last 1]}]
    puts [format "postlayout.test: rejection at ss_hot predicted %.2f dB, AC run %.2f dB, gain ratio %.3f" \
            [dict get $figures ripple ss_hot psrr] [expr {-20 * log10([lindex $last 1])}] $ratio]
    list [expr {abs([lindex $last 0] - 100e3) < 1}] [expr {$ratio >= 0.7 && $ratio <= 1.4}]
} -result {1 1}

file delete -force $runFolder

cleanupTests
