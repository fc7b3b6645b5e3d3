# ------------------------------------------------------------------------------
# bench.tcl     ngspice benches of the resistor string
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::strplan
package require ocodacsizer::netlist
package provide ocodacsizer::bench 1.0

namespace eval ::ocodacsizer::bench {
    namespace export stringDcDeck
}

# DC bench of the string alone, in the form that signoff runs: the cell by
# name, VREFH from {vrefh}, figures printed as name = number. A string of
# plain kit units beside it gives the resistance without wiring at the same
# corner, so the wiring resistance is the difference of the two.
proc ::ocodacsizer::bench::stringDcDeck {spec} {
    set plan  [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set total [dict get $plan total]
    set model [dict get $spec unit model]
    set length [format %g [dict get $spec unit length]]
    set cell "[dict get $spec name]_string"

    set out {}
    lappend out "* string_dc.sp  DC bench of $cell"
    lappend out "* Written by ocodacsizer benches from [dict get $spec name]."
    lappend out ""
    lappend out ".param vrefh = [dict get $spec vrefh]"
    lappend out "VREFH vrefh 0 {vrefh}"
    lappend out "VREF  vref  0 {vrefh}"
    lappend out ""

    # device under test
    lappend out "* string under test"
    set text "XDUT"
    foreach port [::ocodacsizer::netlist::stringPorts $plan] {
        switch -- $port {
            VREFH   {set net vrefh}
            VREFL   {set net 0}
            VSS     {set net 0}
            default {set net [string tolower $port]}
        }
        if {[string length "$text $net"] > 78} {
            lappend out $text
            set text "+"
        }
        append text " $net"
    }
    lappend out "$text $cell"
    lappend out ""

    # reference string
    lappend out "* plain string of kit units"
    for {set unit 0} {$unit < $total} {incr unit} {
        set from [expr {$unit == 0 ? "0" : "ref$unit"}]
        set to   [expr {$unit == $total - 1 ? "vref" : "ref[expr {$unit + 1}]"}]
        lappend out "XREF$unit $from $to 0 $model l=$length"
    }
    lappend out ""

    # figures
    lappend out ".control"
    lappend out "set num_threads = 1"
    lappend out "op"
    lappend out "let lsb = v(vrefh) / $total"
    lappend out "let taps = vector([expr {$total + 1}])"
    lappend out "let taps\[0\] = 0"
    for {set tap 1} {$tap < $total} {incr tap} {
        lappend out "let taps\[$tap\] = v(tap$tap)"
    }
    lappend out "let taps\[$total\] = v(vrefh)"
    lappend out "let steps = taps\[1,$total\] - taps\[0,[expr {$total - 1}]\]"
    lappend out "let step_error = abs(steps / lsb - 1)"
    lappend out "let ideal = vector([expr {$total + 1}]) * lsb"
    lappend out "let tap_error = abs(taps - ideal) / lsb"
    lappend out "let r_string = v(vrefh) / -i(VREFH)"
    lappend out "let r_plain  = v(vref) / -i(VREF)"
    lappend out "let iref_ua = -i(VREFH) * 1e6"
    lappend out "let r_string_kohm = r_string / 1e3"
    lappend out "let wiring_ohm = r_string - r_plain"
    lappend out "let wiring_pct = 100 * wiring_ohm / r_plain"
    lappend out "let step_error_lsb = vecmax(step_error)"
    lappend out "let tap_error_lsb = vecmax(tap_error)"
    lappend out "echo \"iref_ua = \$&iref_ua\""
    lappend out "echo \"r_string_kohm = \$&r_string_kohm\""
    lappend out "echo \"wiring_ohm = \$&wiring_ohm\""
    lappend out "echo \"wiring_pct = \$&wiring_pct\""
    lappend out "echo \"step_error_lsb = \$&step_error_lsb\""
    lappend out "echo \"tap_error_lsb = \$&tap_error_lsb\""
    lappend out ".endc"
    lappend out ".end"
    lappend out ""
    return [join $out \n]
}
