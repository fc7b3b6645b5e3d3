# ------------------------------------------------------------------------------
# bench.test     figures of the string DC bench against hand values
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::bench

set spec [testSpec]

# Inserts an ideal series resistor into the units named in extras (unit ohms ...).
proc stringWithExtras {spec extras} {
    set lines {}
    foreach line [split [::ocodacsizer::netlist::stringNetlist $spec] \n] {
        foreach {unit ohms} $extras {
            set from [expr {$unit == 0 ? "VREFL" : "TAP$unit"}]
            set to "TAP[expr {$unit + 1}]"
            if {[regexp "^(X\\S+) $from $to (.*)$" $line -> name rest]} {
                set line "$name $from extra$unit $rest\nRX$unit extra$unit $to $ohms"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Bench text as the body of a corner deck: its title and .end taken off,
# the includes put first.
proc benchBody {deck includes} {
    set lines [lrange [split [string trimright $deck \n] \n] 1 end]
    if {[lindex $lines end] ne ".end"} {
        error "bench does not end in .end"
    }
    return [concat [lmap path $includes {set path ".include $path"}] [lrange $lines 0 end-1]]
}

# Runs the bench on a string netlist at tt; returns the printed figures.
proc runBench {spec netlistText} {
    set folder [scratchDir]
    set path [file join $folder string.spice]
    ::ocodacsizer::output::writeText $path $netlistText
    try {
        set body [benchBody [::ocodacsizer::bench::stringDcDeck $spec] [list $path]]
        set figures [dict get [runDecks [dict create string_dc [cornerDeck tt "string DC bench" $body]]] string_dc]
    } on error {message} {
        error "bench run failed: $message"
    } finally {
        file delete -force $folder
    }
    if {[dict size $figures] < 5} {
        error "bench run failed: only [dict keys $figures] printed"
    }
    return $figures
}

# Step error of a unit with extra ohms, from the divider equation
proc handStepError {figures units extras unit} {
    set added 0.0
    foreach {index ohms} $extras {
        set added [expr {$added + $ohms}]
    }
    set total [expr {1000.0 * [dict get $figures r_string_kohm]}]
    set plainUnit [expr {($total - $added) / $units}]
    set mine 0.0
    if {[dict exists $extras $unit]} {
        set mine [dict get $extras $unit]
    }
    return [expr {($plainUnit + $mine) / ($total / $units) - 1}]
}

package require ocodacsizer::output

test bench-1 {plain string: no step error, no wiring} -body {
    set figures [runBench $spec [::ocodacsizer::netlist::stringNetlist $spec]]
    list [expr {[dict get $figures step_error_lsb] < 1e-6}] \
         [expr {abs([dict get $figures wiring_ohm]) < 1e-3}] \
         [expr {abs([dict get $figures iref_ua] - 1e3 / [dict get $figures r_string_kohm]) < 1e-3}]
} -result {1 1 1}

test bench-2 {worst step is the larger extra, smaller one first} -body {
    set extras {50 8.0 200 20.0}
    set figures [runBench $spec [stringWithExtras $spec $extras]]
    set hand [handStepError $figures 256 $extras 200]
    list [expr {abs([dict get $figures step_error_lsb] - $hand) < 0.01 * $hand}] \
         [expr {abs([dict get $figures wiring_ohm] - 28.0) < 0.01}]
} -result {1 1}

test bench-3 {worst step is the larger extra, larger one first} -body {
    set extras {50 20.0 200 8.0}
    set figures [runBench $spec [stringWithExtras $spec $extras]]
    set hand [handStepError $figures 256 $extras 50]
    list [expr {abs([dict get $figures step_error_lsb] - $hand) < 0.01 * $hand}] \
         [expr {abs([dict get $figures wiring_ohm] - 28.0) < 0.01}]
} -result {1 1}

test bench-4 {a string short of one tap fails the run} -body {
    set text [::ocodacsizer::netlist::stringNetlist $spec]
    set text [string map {" TAP255 VSS\n" " VSS\n"} $text]
    runBench $spec $text
} -returnCodes error -match glob -result {bench run failed*}

# ------------------------------------------------------------------------------
# Reference-current bench
# ------------------------------------------------------------------------------

set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set stub [file join $::projectRoot tests cases rdac8_stub.spice]
set refcurrent [::ocodacsizer::bench::refcurrentDeck $spec]

# The bench on the stand-in of rdac8 at tt, with its parameters
proc stubDeck {offset slope} {
    set body [concat [list ".param stub_offset=$offset stub_iref=10u stub_slope=$slope"] \
            [benchBody $::refcurrent [list $::stub $::kitCells]]]
    return [cornerDeck tt "refcurrent bench on the stand-in" $body]
}

# the bench on the built schematic, as written and with LOAD held low
set loadLow [string map {"VLOAD busload 0 {vccd}" "VLOAD busload 0 0"} $refcurrent]
set jobs [dict create \
    offset_inside_high [stubDeck 0.49 0] offset_past_high [stubDeck 0.51 0] \
    offset_inside_low [stubDeck -0.49 0] offset_past_low [stubDeck -0.51 0] \
    rising [stubDeck 0 0.5] falling [stubDeck 0 -0.5]]
if {![catch {builtNetlist} netlist]} {
    dict set jobs schematic [cornerDeck tt "refcurrent bench" [benchBody $refcurrent [list $netlist $kitCells]]]
    dict set jobs load_low [cornerDeck tt "refcurrent bench, LOAD low" [benchBody $loadLow [list $netlist $kitCells]]]
}
if {[catch {runDecks $jobs refLogs} refFigures]} {
    puts "bench.test: $refFigures"
    set refFigures {}
    set refLogs {}
}

# {iref void} of a run: its figure or "", and whether it printed the void line
proc refRun {run} {
    if {![dict exists $::refLogs $run]} {
        error "run $run did not end"
    }
    set iref ""
    if {[dict exists $::refFigures $run iref_ua]} {
        set iref [format %.4g [dict get $::refFigures $run iref_ua]]
    }
    return [list $iref [string match "*refcurrent: void, VOUT lies*" [dict get $::refLogs $run]]]
}

test refcurrent-offset-inside {VOUT 0.49 LSB above or below its code leaves the run valid} -body {
    list [refRun offset_inside_high] [refRun offset_inside_low]
} -result {{10 0} {10 0}}

test refcurrent-offset-past {VOUT 0.51 LSB above or below its code voids the run} -body {
    list [refRun offset_past_high] [refRun offset_past_low]
} -result {{{} 1} {{} 1}}

test refcurrent-greatest {iref is the greatest current, whether it rises or falls with the code} -body {
    list [refRun rising] [refRun falling]
} -result {{15 0} {10 0}}

test refcurrent-codes {the bench prints VOUT at codes 0, 128 and 255 of the stand-in} -body {
    lmap name {vout_code0 vout_code128 vout_code255} {
        format %.5f [dict get $refFigures rising $name]
    }
} -result {0.00000 0.50000 0.99609}

# R5: with LOAD low the latches keep whatever code the operating point
# found, so the bench does not see its codes.
test refcurrent-wrong-code {the bench on the schematic with LOAD low voids its run} -body {
    refRun load_low
} -result {{} 1}

test refcurrent-hand {iref of the schematic at tt against VREFH over 256 units by hand, within 2 %} -body {
    package require ocodacsizer::char
    set char [::ocodacsizer::char::load [file join $::projectRoot build char sky130A.tcl]]
    set unit [dict get [builtSizing] unit]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set ohms [expr {[::ocodacsizer::char::value $char rsheet res_high_po $width tt] * $length / $width
            + [::ocodacsizer::char::value $char rhead res_high_po $width tt]}]
    set hand [expr {1e6 * [dict get $spec vrefh] / (256 * $ohms)}]
    lassign [refRun schematic] iref void
    expr {$iref ne "" && abs($iref / $hand - 1) < 0.02 ? "within 2 %" : [format "%s uA against %.4g uA" $iref $hand]}
} -result {within 2 %}

cleanupTests
