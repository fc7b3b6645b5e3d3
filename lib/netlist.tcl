# ------------------------------------------------------------------------------
# netlist.tcl     schematic netlist of the resistor string
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::strplan
package provide ocodacsizer::netlist 1.0

namespace eval ::ocodacsizer::netlist {
    namespace export stringPorts stringNetlist
}

proc ::ocodacsizer::netlist::stringPorts {plan} {
    set ports {VREFH VREFL}
    for {set tap 1} {$tap < [dict get $plan total]} {incr tap} {
        lappend ports TAP$tap
    }
    lappend ports VSS
    return $ports
}

# Instance names carry the grid position, XR<gridRow>C<gridColumn>, the same
# position at which the layout places the unit.
proc ::ocodacsizer::netlist::stringNetlist {spec} {
    set plan  [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set model [dict get $spec unit model]
    set length [format %g [dict get $spec unit length]]
    set cell "[dict get $spec name]_string"

    set lines {}
    lappend lines "* $cell.spice  resistor string of [dict get $spec name]"
    lappend lines "* Written by ocodacsizer netlist from [dict get $spec name] (unit [dict get $spec unit width] um by $length um)."
    lappend lines ""

    set header ".subckt $cell"
    set text $header
    foreach port [stringPorts $plan] {
        if {[string length "$text $port"] > 78} {
            lappend lines $text
            set text "+"
        }
        append text " $port"
    }
    lappend lines $text

    lappend lines "* units"
    foreach unit [lsort -integer -index 0 [dict get $plan units]] {
        lassign $unit index gridRow gridColumn fromNet toNet
        lappend lines [format "XR%dC%d %s %s VSS %s l=%s" $gridRow $gridColumn $fromNet $toNet $model $length]
    }

    lappend lines "* dummies"
    foreach dummy [dict get $plan dummies] {
        lassign $dummy gridRow gridColumn
        lappend lines [format "XR%dC%d VSS VSS VSS %s l=%s" $gridRow $gridColumn $model $length]
    }

    lappend lines ".ends $cell"
    lappend lines ""
    return [join $lines \n]
}
