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

# Runs the bench on a string netlist; returns the printed figures.
proc runBench {spec netlistText} {
    set folder [scratchDir]
    ::ocodacsizer::output::writeText [file join $folder string.spice] $netlistText
    set deck [::ocodacsizer::bench::stringDcDeck $spec]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [regsub {\n} $deck "\n.lib $lib tt\n.include string.spice\n"]
    ::ocodacsizer::output::writeText [file join $folder deck.sp] $deck
    set status [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1} sh $folder} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    file delete -force $folder
    if {$status || [dict size $figures] < 5} {
        error "bench run failed: [lindex [split $output \n] end]"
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

cleanupTests
