# ------------------------------------------------------------------------------
# stringdc.test     DC operating point of the schematic string
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set lsb [expr {1.0 / 256}]

# Writes the netlist and a deck into a folder of its own, runs ngspice there on
# one thread and returns the dictionary of printed values.
proc stringOperatingPoint {} {
    set folder [scratchDir]
    lassign [runTool netlist -sizing $::sizingUnit -out $folder] code output errors
    if {$code != 0} {
        error "netlist run failed: $errors"
    }

    # deck
    set nodes {vrefh vrefl}
    for {set tap 1} {$tap < 256} {incr tap} {
        lappend nodes tap$tap
    }
    lappend nodes vss
    set body [list \
        ".include [file join $folder rdac8_string.spice]" \
        "X1 $nodes rdac8_string" \
        "VREFH vrefh 0 1.0" \
        "VREFL vrefl 0 0" \
        "VSS vss 0 0" \
        ".control" \
        "op" \
        "print v(tap1) v(tap77) v(tap128) v(tap255) i(vrefh)" \
        ".endc"]
    set jobs [dict create string_dc [cornerDeck tt "rdac8 string DC operating point" $body]]

    # ngspice on one thread
    try {
        runDecks $jobs logs
    } finally {
        file delete -force $folder
    }
    set log [dict get $logs string_dc]

    # printed values
    set printed [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set values [dict create]
    foreach name {v(tap1) v(tap77) v(tap128) v(tap255) i(vrefh)} {
        if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]} {
            error "ngspice printed no $name"
        }
        dict set values $name [dict get $printed $name]
    }
    return $values
}

# one operating point serves both tests
set values [stringOperatingPoint]

test stringdc-taps {tap voltages lie within 0.02 LSB of k/256 V} -body {
    lmap tap {1 77 128 255} {
        set offset [expr {abs([dict get $::values v(tap$tap)] - $tap / 256.0) / $::lsb}]
        if {$offset < 0.02} {
            continue
        }
        format "tap%d off by %.3f LSB" $tap $offset
    }
} -result {}

test stringdc-resistance {the string measures 300 to 450 ohm a unit} -body {
    set total [expr {1.0 / abs([dict get $::values i(vrefh)])}]
    expr {$total > 256 * 300 && $total < 256 * 450 ? "inside" : [format "%.0f ohm" $total]}
} -result inside

# The sizing's unit resistance is a line fit over three lengths, so the
# 2.85 um by 2.0 um string of the test unit checks it at one point.
test stringdc-sizing-unit {the sizing's string resistance against the simulated string} -body {
    package require ocodacsizer::char
    package require ocodacsizer::size
    set char [::ocodacsizer::char::load [file join $::projectRoot build char sky130A.tcl]]
    set predicted [expr {256 * [::ocodacsizer::size::unitResistance $char 2.85 2.0 tt]}]
    set simulated [expr {1.0 / abs([dict get $::values i(vrefh)])}]
    expr {abs($predicted / $simulated - 1) < 0.005 ? "within 0.5 %" : [format "%.0f against %.0f ohm" $predicted $simulated]}
} -result {within 0.5 %}

cleanupTests
