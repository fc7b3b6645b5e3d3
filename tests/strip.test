# ------------------------------------------------------------------------------
# strip.test     code-path strip: layout, selection and LOAD path
# ------------------------------------------------------------------------------
#
# The strip's generator against the core's pins, its own spacing check,
# the selection check and the LOAD-path measure on hand inputs, then the
# benches on signoff's capacitance-only extraction of rdac8_strip (make
# extract writes it): selection at tt over 32 codes, the same with two
# select lines swapped (tests/cases/strip_swapped_sel.spice), and the LOAD
# path at tt and ff_cold against the sizing's prediction for the drawn
# cells (R19).

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::stripcheck
package require ocodacsizer::layout::strip
package require ocodacsizer::measure

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set extracted [file join $::projectRoot build extracted rdac8_strip.spice]
set swapped [file join $::projectRoot tests cases strip_swapped_sel.spice]

proc strip {command args} {
    return [::ocodacsizer::stripcheck::$command {*}$args]
}

# ------------------------------------------------------------------------------
# Selection check on hand tables
# ------------------------------------------------------------------------------

test strip-codes {one code in every row at every leaf position, 0 and 255 among them} -body {
    set codes [strip selectionCodes $spec]
    set rows [lsort -unique [lmap code $codes {expr {$code / 16}}]]
    set leaves [lsort -integer -unique [lmap code $codes {expr {$code % 16}}]]
    list [llength $codes] [expr {0 in $codes && 255 in $codes}] [llength $rows] [llength $leaves]
} -result {32 1 16 16}

# Lines of a clean selection of code at a supply of 3 V, with changes
# {line volts ...}
proc handEntry {code {changes {}}} {
    set entry [dict create SUPPLY 3.0]
    set row [expr {$code / 16}]
    for {set other 0} {$other < 16} {incr other} {
        set on [expr {$other == $row}]
        set sense [expr {($code & 1) ^ ($other % 2)}]
        dict set entry SEL$other [expr {$on ? 3.0 : 0.0}]
        dict set entry LEAF$other [expr {$on && $sense ? 3.0 : 0.0}]
        dict set entry LEAFB$other [expr {$on && !$sense ? 3.0 : 0.0}]
    }
    for {set bit 1} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1}]
        dict set entry C$bit [expr {$level ? 3.0 : 0.0}]
        dict set entry C${bit}B [expr {$level ? 0.0 : 3.0}]
    }
    return [dict merge $entry $changes]
}

test strip-faults-clean {a clean table of two codes has no fault} -body {
    strip selectionFaults $spec [dict create 17 [handEntry 17] 238 [handEntry 238]]
} -result {}

test strip-faults-leaf-sense {odd rows take the complement of bit 0 on LEAF} -body {
    list [dict get [handEntry 17] LEAF1] [dict get [handEntry 17] LEAFB1] [dict get [handEntry 34] LEAF2]
} -result {0.0 3.0 0.0}

test strip-faults-two-selects {a second select line high is caught} -body {
    strip selectionFaults $spec [dict create 17 [handEntry 17 {SEL9 3.0}]]
} -result {{code 17: SEL9 high, not low} {code 17: SEL1 and SEL9 high at once}}

test strip-faults-high-limit {a select line just under 0.9 of its supply is caught, just over passes} -body {
    list [strip selectionFaults $spec [dict create 17 [handEntry 17 {SEL1 2.69}]]] \
         [strip selectionFaults $spec [dict create 17 [handEntry 17 {SEL1 2.71}]]]
} -result {{{code 17: SEL1 at 0.897 of its supply, neither high nor low}} {}}

test strip-faults-low-limit {a leaf line just over 0.1 of its supply is caught, just under passes} -body {
    list [strip selectionFaults $spec [dict create 17 [handEntry 17 {LEAF5 0.31}]]] \
         [strip selectionFaults $spec [dict create 17 [handEntry 17 {LEAF5 0.29}]]]
} -result {{{code 17: LEAF5 at 0.103 of its supply, neither high nor low}} {}}

test strip-faults-column {a column line against its bit is caught} -body {
    strip selectionFaults $spec [dict create 17 [handEntry 17 {C3 3.0 C3B 0.0}]]
} -result {{code 17: C3 high, not low} {code 17: C3B low, not high}}

test strip-faults-missing {a line with no value fails} -body {
    strip selectionFaults $spec [dict create 17 [dict remove [handEntry 17] C2]]
} -result {{code 17: no value for C2}}

test strip-faults-garbled {a line that is no number fails} -body {
    strip selectionFaults $spec [dict create 17 [handEntry 17 {LEAFB4 high}]]
} -result {{code 17: LEAFB4 reads 'high', not a number}}

test strip-faults-supply {a code with no supply value fails} -body {
    strip selectionFaults $spec [dict create 17 [dict remove [handEntry 17] SUPPLY]]
} -returnCodes error -result {code 17: no value for the line drivers' supply}

test strip-faults-empty {an empty table fails} -body {
    strip selectionFaults $spec {}
} -returnCodes error -result {the selection table is empty}

# rows of a selection run: every line at volts, times in seconds
proc handRows {stop volts {columns 55}} {
    set rows {}
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + 5e-9}]} {
        lappend rows [concat $time [lrepeat $columns $volts]]
    }
    return $rows
}

test strip-table-read {each code is read 1 ns before the end of its 20 ns hold} -body {
    set rows [handRows 40e-9 1.5]
    lset rows 7 1 2.5
    lset rows 8 1 3.5
    set table [strip selectionTable $spec $rows {0 17}]
    list [dict get $table 0 SEL0] [format %.3f [dict get $table 17 SEL0]] [dict get $table 17 SUPPLY]
} -result {1.5 3.300 1.5}

test strip-table-short {a run that stops before the last read fails} -body {
    strip selectionTable $spec [handRows 30e-9 1.5] {0 17}
} -returnCodes error -match glob -result {the selection run stops at 3e-*8 s, before the read of code 17 *}

test strip-table-columns {a row with a line missing fails} -body {
    strip selectionTable $spec [handRows 40e-9 1.5 54] {0 17}
} -returnCodes error -result {a selection row holds 54 values, not 55}

test strip-table-garbled {a row with a value that is no number fails} -body {
    set rows [handRows 40e-9 1.5]
    lset rows 2 7 x
    strip selectionTable $spec $rows {0 17}
} -returnCodes error -result {a selection row reads 'x', not a number}

test strip-table-empty {a run with no rows fails} -body {
    strip selectionTable $spec {} {0}
} -returnCodes error -result {the selection run wrote no rows}

test strip-deck-code {a code outside the bit count fails} -body {
    strip selectionDeck $spec tt [list $swapped] {0 256} sel.txt rdac8_strip_swapped vdda
} -returnCodes error -result {code '256' is not a whole number from 0 to 255}

test strip-deck-missing {a strip netlist that is not there fails} -body {
    strip selectionDeck $spec tt /nowhere/strip.spice {0} sel.txt
} -returnCodes error -result {strip netlist /nowhere/strip.spice not found}

# ------------------------------------------------------------------------------
# LOAD path and inner nets on hand inputs
# ------------------------------------------------------------------------------

# LOAD falls through 0.9 V at 5.0 ns, L through 1.65 V at 5.3 ns and LB
# rises through it at 5.5 ns: the mean is 0.4 ns by hand.
test strip-load-hand {LOAD-path delay against a hand figure} -body {
    set rows {
        {0      1.8 3.3 0.0}
        {4.9e-9 1.8 3.3 0.0}
        {5.1e-9 0.0 3.3 0.0}
        {5.2e-9 0.0 3.3 0.0}
        {5.4e-9 0.0 0.0 1.1}
        {5.6e-9 0.0 0.0 2.2}
        {8e-9   0.0 0.0 3.3}
    }
    format %.3f [expr {[strip loadDelay $rows 1.8 3.3] * 1e9}]
} -result 0.400

test strip-load-no-fall {a LOAD that never falls fails} -body {
    strip loadDelay {{0 1.8 3.3 0.0} {1e-9 1.8 3.3 0.0}} 1.8 3.3
} -returnCodes error -match glob -result {column 1 never crosses half VCCD*}

# The piece of a split net that meets the most transistor terminals, the
# same in both orders of the cards
foreach {name first second} {
    forward {M1 lb__a_1 g 0 0 nfet_g5v0d10v5 w=1 l=0.5} {M2 lb__a_2 lb__a_2 0 0 nfet_g5v0d10v5 w=1 l=0.5}
    reverse {M2 lb__a_2 lb__a_2 0 0 nfet_g5v0d10v5 w=1 l=0.5} {M1 lb__a_1 g 0 0 nfet_g5v0d10v5 w=1 l=0.5}
} {
    test strip-inner-$name "the piece of LB with most terminals, cards in $name order" -body {
        set path [makeFile [join [list ".subckt rdac8_strip a" $first $second "R1 lb__a_1 lb__a_2 1" ".ends rdac8_strip"] \n] inner_$name.spice]
        strip InnerNet $path rdac8_strip LB
    } -result lb__a_2
}

test strip-inner-none {a net on no transistor fails} -body {
    set path [makeFile [join {".subckt rdac8_strip a" "M1 a g 0 0 nfet_g5v0d10v5 w=1 l=0.5" ".ends rdac8_strip"} \n] inner_none.spice]
    strip InnerNet $path rdac8_strip L
} -returnCodes error -match glob -result {*has no transistor on L}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

set built [builtSizing]
set builtSpec [::ocodacsizer::spec::withUnit $spec [dict get $built unit] build/rdac8/sizing.tcl]
set geometry [::ocodacsizer::layout::stripGeometry $builtSpec $built]
set corePins [::ocodacsizer::layout::ScriptPins [::ocodacsizer::layout::coreScript $builtSpec $built] pinOn]

test strip-pins-rows {every select and leaf pin leaves the edge facing the core at the core's height} -body {
    set wrong {}
    foreach line {SEL LEAF LEAFB} {
        for {set row 0} {$row < 16} {incr row} {
            lassign [dict get $geometry pins $line$row] layer left bottom right top
            lassign [dict get $corePins $line$row] coreLayer - coreBottom - coreTop
            if {$layer ne "metal2" || $coreLayer ne "metal2" || $left != 0 || $bottom != $coreBottom || $top != $coreTop} {
                lappend wrong $line$row
            }
        }
    }
    set wrong
} -result {}

test strip-pins-edges {column lines and VCCD at the top edge, D and LOAD at the far edge} -body {
    lassign [dict get $geometry outline] - - right top
    set result {}
    foreach net {C1 C1B C2 C2B C3 C3B VCCD} {
        lappend result [expr {[lindex [dict get $geometry pins $net] 4] == $top}]
    }
    foreach net {D0 D7 LOAD VDDA VSS} {
        lappend result [expr {[lindex [dict get $geometry pins $net] 3] == $right}]
    }
    lsort -unique $result
} -result 1

test strip-check-clean {the strip's own wiring keeps its spacing} -body {
    ::ocodacsizer::layout::stripCheck $geometry [dict get $geometry shapes]
} -result {}

# Two metal 3 shapes of different nets 0.2 um apart, under the 0.3 um of
# metal 3, and a third 0.3 um off, in both orders
foreach {name shapes} {
    forward {{A metal3 0 0 100 100} {B metal3 140 0 240 100} {C metal3 300 0 400 100}}
    reverse {{C metal3 300 0 400 100} {B metal3 140 0 240 100} {A metal3 0 0 100 100}}
} {
    test strip-check-$name "a planted metal 3 gap is found, shapes in $name order" -body {
        lmap clash [::ocodacsizer::layout::stripCheck $geometry $shapes] {
            list [lindex $clash 0] [lsort [list [lindex $clash 1] [lindex $clash 3]]] [lindex $clash 5]
        }
    } -result {{metal3 {A B} 40}}
}

test strip-check-same-net {shapes of one net may touch} -body {
    ::ocodacsizer::layout::stripCheck $geometry {{A metal2 0 0 100 28} {A metal2 100 0 200 28}}
} -result {}

# The block's box by hand from the core's and the strip's outlines
test strip-area-hand {the block area prediction against a hand sum} -body {
    lassign [dict get [::ocodacsizer::layout::coreGeometry $builtSpec $built] outline] cl cb cr ct
    lassign [dict get $geometry outline] sl sb sr st
    set hand [expr {(($cr - $cl) + 400 + ($sr - $sl)) * 0.005 * (max($ct, $st) - min($cb, $sb)) * 0.005}]
    set predicted [dict get $built predictions area value]
    list [expr {abs($predicted - $hand) < 1.0}] [expr {$predicted > [dict get $built predictions area limit]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Benches on the extracted strip
# ------------------------------------------------------------------------------

set codes [strip selectionCodes $spec]
set runFolder [scratchDir]
set runError ""
if {[catch {
    if {![file isfile $extracted]} {
        error "$extracted not found (make extract writes it)"
    }
    set jobs [dict create]
    dict set jobs selection [strip selectionDeck $spec tt [list $extracted] $codes selection.txt]
    set inner [strip InnerNet $extracted rdac8_strip VDDF]
    set rowCodes [lmap code $codes {expr {$code / 16 in {3 4} ? $code : [continue]}}]
    dict set jobs swapped [strip selectionDeck $spec tt [list $extracted $swapped] $rowCodes swapped.txt \
            rdac8_strip_swapped xstrip.x1.$inner]
    foreach corner {tt ff_cold} {
        dict set jobs load_$corner [strip loadDeck $spec $corner $extracted load_$corner.txt]
    }
    runDecksIn $runFolder $jobs
} message]} {
    set runError $message
    puts "strip.test: $runError"
}

proc written {name columns} {
    if {$::runError ne ""} {
        error "no strip runs: $::runError"
    }
    set found [glob -nocomplain -directory $::runFolder */$name]
    if {[llength $found] != 1} {
        error "no single $name was written ([llength $found] found)"
    }
    return [::ocodacsizer::measure::readColumns [lindex $found 0] $columns]
}

test strip-selection-extracted {one select high, its row's leaf lines on bit 0 and the column lines on bits 1 to 3, 32 codes} -body {
    set table [strip selectionTable $spec [written selection.txt 56] $codes]
    set least [tcl::mathfunc::min {*}[lmap {code entry} $table {dict get $entry SUPPLY}]]
    puts [format "strip.test: selection at tt, 32 codes, least supply of the line drivers at a read %.3f V" $least]
    strip selectionFaults $spec $table
} -result {}

test strip-selection-swapped {the strip with select lines 3 and 4 swapped fails} -body {
    set faults [strip selectionFaults $spec [strip selectionTable $spec [written swapped.txt 56] $rowCodes]]
    list [expr {[llength $faults] > 0}] [expr {"code 51: SEL4 high, not low" in $faults}]
} -result {1 1}

proc ratio {predicted simulated} {
    set value [expr {$predicted / double($simulated)}]
    if {$value >= 0.7 && $value <= 1.4} {
        return inside
    }
    return [format "outside (%.3f)" $value]
}

# R19: pin LOAD to the latch enables against the sizing's prediction for
# the drawn cells
foreach corner {tt ff_cold} {
    test strip-loadpath-$corner "LOAD path of the extracted strip against the sizing at $corner" -body {
        set setting [dict get $spec corners $corner]
        set delay [strip loadDelay [written load_$corner.txt 4] [dict get $setting params vccd] [dict get $setting vdd]]
        set predicted [dict get [builtSizing] corners $corner loadPathDrawn]
        puts [format "strip.test: LOAD path at %s, extracted %.3f ns, predicted %.3f ns" $corner [expr {$delay * 1e9}] [expr {$predicted * 1e9}]]
        ratio $predicted $delay
    } -result inside
}

file delete -force $runFolder
cleanupTests
