# ------------------------------------------------------------------------------
# postlayout.tcl     output node and feed-through limits after extraction
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::size
package require ocodacsizer::netlist
package provide ocodacsizer::postlayout 1.0

namespace eval ::ocodacsizer::postlayout {
    namespace export readCapacitors netCapacitance couplings recompute write
}

# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

# Net of a node of an R-C extraction: a net's other pieces are NET__*
proc ::ocodacsizer::postlayout::Net {node} {
    set cut [string first __ $node]
    return [expr {$cut < 0 ? $node : [string range $node 0 $cut-1]}]
}

# Value of a SPICE number with an optional scale suffix, or "" when the
# word is none
proc ::ocodacsizer::postlayout::Value {word} {
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $word -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    return ""
}

# Capacitors of an extracted netlist, {from to farads} each. Continuation
# lines are joined; a capacitor whose value is no number fails.
proc ::ocodacsizer::postlayout::readCapacitors {path} {
    if {![file isfile $path]} {
        error "extracted netlist $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    if {![llength [lsearch -all -regexp -nocase $cards {^\s*\.subckt\s}]]} {
        error "extracted netlist $path holds no subcircuit"
    }
    set capacitors {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase {c*} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "extracted netlist $path: capacitor '$card' has no value"
        }
        set farads [Value [lindex $words 3]]
        if {$farads eq "" || $farads < 0} {
            error "extracted netlist $path: capacitor [lindex $words 0] has value '[lindex $words 3]', not a capacitance"
        }
        lappend capacitors [list [lindex $words 1] [lindex $words 2] $farads]
    }
    return $capacitors
}

# Wiring capacitance of a net: every capacitor with one end on a piece of
# the net and the other end elsewhere
proc ::ocodacsizer::postlayout::netCapacitance {capacitors net} {
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor from to farads
        set ends [expr {([Net $from] eq $net) + ([Net $to] eq $net)}]
        if {$ends} {
            set found 1
        }
        if {$ends == 1} {
            set total [expr {$total + $farads}]
        }
    }
    if {!$found} {
        error "extracted netlist has no capacitance on net $net"
    }
    return $total
}

# Coupling of a net to each other net, {net farads} by net
proc ::ocodacsizer::postlayout::couplings {capacitors net} {
    set result [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor from to farads
        set pair [list [Net $from] [Net $to]]
        set index [lsearch -exact $pair $net]
        if {$index < 0 || [lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set other [lindex $pair [expr {1 - $index}]]
        dict set result $other [expr {([dict exists $result $other] ? [dict get $result $other] : 0.0) + $farads}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Limits on the extracted node
# ------------------------------------------------------------------------------

# Extracted net of a net of the core, named as the schematic names it from
# the core down (x1/n becomes x1_n, in any case); fails where there is none
proc ::ocodacsizer::postlayout::Extracted {capacitors names} {
    set wanted [string tolower [join $names _]]
    foreach capacitor $capacitors {
        foreach end [lrange $capacitor 0 1] {
            if {[string tolower [Net $end]] eq $wanted} {
                return [Net $end]
            }
        }
    }
    error "extracted netlist has no net [join $names /] of the selected path"
}

# The output node at every corner is the sizing's node (the output
# capacitor and the switch junctions, which the extraction keeps as
# devices) plus the wiring capacitance of the extracted net, and the
# wiring limit follows from that node. The bounce at the held code takes
# every capacitance of the extraction from VOUT and the selected path to
# VDDA and to each line that the code keeps high, with the closed gates of
# the sizing, each at its place on the path, and the string at the tap as
# the RC ladder of its extracted tap capacitance (size::bounce).
proc ::ocodacsizer::postlayout::recompute {spec sizing capacitors net} {
    set entries [::ocodacsizer::size::entries $spec]
    set units [dict get $spec units]
    set lsb [expr {[dict get $spec vrefh] / $units}]
    set wiring [netCapacitance $capacitors $net]
    set prediction [dict get $sizing predictions feedthrough_bounce]
    set inputs [dict get $prediction inputs]
    set supplyCorner [dict get $prediction corner]

    set corners [dict create]
    dict for {corner figures} [dict get $sizing corners] {
        set schematic [dict get $figures bus]
        set node [expr {$schematic + $wiring}]
        set supply [dict get $figures supply]
        dict set corners $corner [dict create schematic $schematic node $node \
                couplingLimit [expr {[dict get $entries feedthroughWiring] * $lsb * $node / $supply}]]
    }
    set node [dict get $corners $supplyCorner node]

    # selected path of the held code and the lines that it keeps high
    set code [expr {$units / 2}]
    set held [::ocodacsizer::netlist::heldPath $spec $code]
    set lineSupply [dict get $inputs lines]
    set supplies [dict create VDDA VDDA]
    foreach line [dict get $held high] {
        dict set supplies [string tolower $line] $lineSupply
    }
    dict set supplies vdda VDDA
    set pathNets [lmap names [dict get $held path] {Extracted $capacitors $names}]
    set count [expr {[llength $pathNets] - 1}]
    if {$count != [dict get $inputs switches]} {
        error "the selected path holds $count switches, the sizing's bounce [dict get $inputs switches]"
    }
    set couplings [::ocodacsizer::size::gateCouplings $count [dict get $inputs gate] $lineSupply]
    set lowered [lmap pathNet $pathNets {string tolower $pathNet}]
    set position 0
    foreach pathNet $pathNets {
        dict for {other farads} [couplings $capacitors $pathNet] {
            set key [string tolower $other]
            if {$key in $lowered || ![dict exists $supplies $key]} {
                continue
            }
            lappend couplings [list $other $farads $position [dict get $supplies $key]]
        }
        incr position
    }

    # string at the tap over the pulse, from its extracted capacitance
    set unit [dict get $sizing corners $supplyCorner unit]
    set tapFarads [netCapacitance $capacitors [lindex $pathNets 0]]
    set tap [::ocodacsizer::size::tapImpedance $unit $tapFarads [dict get $inputs pulse] \
            [::ocodacsizer::size::thevenin $unit $code $units]]
    set path [dict create switches $count ron [dict get $inputs ron] tap $tap]
    set dips [dict create VDDA [dict get $inputs dip] filtered [dict get $inputs filteredDip]]
    set bounce [::ocodacsizer::size::bounce $couplings $node $path $dips $lsb]

    return [dict create net $net wiring $wiring corner $supplyCorner code $code \
            bounce [dict get $bounce value] bounceLimit [dict get $entries feedthroughBounce] \
            shares [dict get $bounce shares] coupled [dict get $bounce farads] \
            path $pathNets tapFarads $tapFarads tapOhms $tap lines $lineSupply \
            couplingLimit [dict get $corners $supplyCorner couplingLimit] \
            couplings [couplings $capacitors $net] corners $corners]
}

proc ::ocodacsizer::postlayout::write {path source figures} {
    set lines {}
    lappend lines "# [string repeat - 78]"
    lappend lines [format "# %-18s output node and feed-through limits after extraction" [file tail $path]]
    lappend lines "# [string repeat - 78]"
    lappend lines "# Generated by ocodacsizer postlayout from $source. Not edited."
    lappend lines ""
    lappend lines "set postlayout \{"
    dict for {key value} $figures {
        lappend lines "    [list $key] [list $value]"
    }
    lappend lines "\}" ""
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}
