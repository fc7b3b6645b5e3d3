# ------------------------------------------------------------------------------
# postlayout.tcl     output node, bounce, rejection and coupling after extraction
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::size
package require ocodacsizer::netlist
package require ocodacsizer::strplan
package provide ocodacsizer::postlayout 1.0

namespace eval ::ocodacsizer::postlayout {
    namespace export readCapacitors readCell netCapacitance couplings toggles \
            recompute write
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

# Name of the first subcircuit of an extracted netlist
proc ::ocodacsizer::postlayout::readCell {path} {
    if {![file isfile $path]} {
        error "extracted netlist $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+(\S+)} $text -> cell]} {
        error "extracted netlist $path holds no subcircuit"
    }
    return $cell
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
# Net names
# ------------------------------------------------------------------------------

# A net as a name to compare: lower case, with the separators of a
# flattened hierarchy written as _
proc ::ocodacsizer::postlayout::Key {name} {
    return [string map {/ _ . _} [string tolower [Net $name]]]
}

# Every net of the capacitors, key -> net as the extraction writes it
proc ::ocodacsizer::postlayout::Index {capacitors} {
    set index [dict create]
    foreach capacitor $capacitors {
        foreach end [lrange $capacitor 0 1] {
            set key [Key $end]
            if {![dict exists $index $key]} {
                dict set index $key [Net $end]
            }
        }
    }
    return $index
}

# Extracted net of a net of the core, named as the schematic names it from
# the core down (x1/n becomes x1_n, in any case), under the first of the
# prefixes that the extraction holds; fails where there is none
proc ::ocodacsizer::postlayout::Find {index names prefixes what} {
    set key [string tolower [join $names _]]
    foreach prefix $prefixes {
        if {[dict exists $index $prefix$key]} {
            return [dict get $index $prefix$key]
        }
    }
    error "extracted netlist has no net [join $names /] $what"
}

# Prefixes of the core's nets: in the top cell the core's own nets sit
# under XCORE, and a port of the core is a net of the top cell, which the
# extraction may name after either instance
proc ::ocodacsizer::postlayout::Prefixes {level role} {
    if {$level eq "core"} {
        return [list ""]
    }
    return [expr {$role eq "inner" ? [list xcore_] : [list "" xcore_ xstrip_]}]
}

# ------------------------------------------------------------------------------
# Nets that toggle while the code is held
# ------------------------------------------------------------------------------

# Rule: less a prefix XSTRIP_, a net toggles while the code is held where it
#   is a code-bus pin D<n> or LOAD,
#   is L or LB, the LOAD shifter's outputs into every latch clock, or
#   lies inside a bit slice XB<n> or the LOAD shifter XSLOAD (the level
#   shifter, delay stage and latch input nets), except the latch outputs
#   Q and QB and the supplies.
# Q and QB hold the code, and the decoder, line drivers, row gates and
# supplies sit still, so none of them counts.
proc ::ocodacsizer::postlayout::toggles {net} {
    set key [Key $net]
    regsub {^xstrip_} $key {} key
    if {[regexp {^(?:d[0-9]+|load|l|lb)$} $key]} {
        return 1
    }
    if {![regexp {^(?:xb[0-9]+|xsload)_(.+)$} $key -> inner]} {
        return 0
    }
    return [expr {![regexp {(?:^|_)(?:q|qb|vdda|vccd|vss|vddf)$} $inner]}]
}

# Toggling nets of an extracted top cell, key -> net. Every pin, L, LB,
# bit slice and the LOAD shifter must hold one, or the extraction is not
# the block's.
proc ::ocodacsizer::postlayout::TogglingNets {index bits} {
    set found [dict create]
    dict for {key net} $index {
        if {[toggles $key]} {
            dict set found $key $net
        }
    }
    set stripped [lmap key [dict keys $found] {regsub {^xstrip_} $key {}}]
    set pins {load l lb}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend pins d$bit
    }
    foreach pin $pins {
        if {$pin ni $stripped} {
            error "extracted top cell has no net [string toupper $pin] of the code path"
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[lsearch -glob $stripped xb${bit}_*] < 0} {
            error "extracted top cell has no net inside bit slice XB$bit"
        }
    }
    if {[lsearch -glob $stripped xsload_*] < 0} {
        error "extracted top cell has no net inside the LOAD shifter XSLOAD"
    }
    return $found
}

# Coupling of each toggling net into the victims (keys), {net farads} by
# net, largest first and equal ones by name
proc ::ocodacsizer::postlayout::Aggressors {capacitors victims toggling} {
    set byNet [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor from to farads
        set first [Key $from]
        set second [Key $to]
        foreach {victim other} [list $first $second $second $first] {
            if {[dict exists $victims $victim] && [dict exists $toggling $other]} {
                set net [dict get $toggling $other]
                dict set byNet $net [expr {([dict exists $byNet $net] ? [dict get $byNet $net] : 0.0) + $farads}]
            }
        }
    }
    set pairs [lsort -index 0 [lmap {net farads} $byNet {list $net $farads}]]
    return [lsort -real -decreasing -index 1 $pairs]
}

# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------

# Nets through which ripple reaches VOUT at the held code, key -> {part
# place}: the path's nets at their place (tap 0, VOUT at the switch count),
# the other nodes of the selected tree and the other taps of the string at
# the tap that each hangs from. The closed switches join every node of the
# selected tree to exactly one tap, and the open ones keep the other trees
# off the string.
proc ::ocodacsizer::postlayout::RippleNets {spec code index pathNets prefix} {
    set columns [dict get $spec columns]
    set units [dict get $spec units]
    set levels [expr {int(round(log($columns) / log(2)))}]
    set row [expr {$code / $columns}]
    set reversed [expr {$row % 2}]
    set within [expr {$code % $columns}]
    set position [expr {$reversed ? $columns - 1 - $within : $within}]

    set nets [dict create]
    set place 0
    foreach pathNet $pathNets {
        dict set nets [Key $pathNet] [list path $place]
        incr place
    }
    for {set level 1} {$level < $levels} {incr level} {
        for {set node 0} {$node < ($columns >> $level)} {incr node} {
            set key [string tolower ${prefix}xsw_xt${row}_n${level}_$node]
            set bottom [expr {($node << $level) | ($position & ((1 << $level) - 1))}]
            set tap [expr {$row * $columns + ($reversed ? $columns - 1 - $bottom : $bottom)}]
            if {[dict exists $index $key] && ![dict exists $nets $key]} {
                dict set nets $key [list tree $tap]
            }
        }
    }
    for {set tap 1} {$tap < $units} {incr tap} {
        set key [string tolower $prefix[::ocodacsizer::strplan::tapNet $units $tap]]
        if {[dict exists $index $key] && ![dict exists $nets $key]} {
            dict set nets $key [list string $tap]
        }
    }
    return $nets
}

# Capacitance from each of the nets to each supply, {part place supply
# farads} by net and supply; sources maps a key to its supply
proc ::ocodacsizer::postlayout::RippleCouplings {capacitors nets sources} {
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor from to farads
        set first [Key $from]
        set second [Key $to]
        foreach {victim other} [list $first $second $second $first] {
            if {[dict exists $nets $victim] && [dict exists $sources $other]} {
                set key [list {*}[dict get $nets $victim] [dict get $sources $other]]
                dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $farads}]
            }
        }
    }
    set coupled {}
    dict for {key farads} $sums {
        lappend coupled [list {*}$key $farads]
    }
    return $coupled
}

# VDDA to VOUT at the band edge at every corner: the closed gates as the
# sizing takes them (size::rippleGain), and each coupling through the
# string's transfer resistance from its tap, or Z_tap + p R_on on the
# path. The filtered branch passes ripple to the gates and lines through
# its pole, as in size::Corner.
#   gain = 2 pi f (sum(C_g/2 (T_child + T_parent)) + sum(C T)) on VDDA, each
#          term on the branch over sqrt(1 + (2 pi f tau)^2)
proc ::ocodacsizer::postlayout::Rejection {spec sizing entries code coupled lineSupply} {
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set units [dict get $spec units]
    set frequency [lindex [dict get $entries rippleBand] 1]
    set omega [expr {2 * acos(-1) * $frequency}]

    set corners [dict create]
    dict for {corner figures} [dict get $sizing corners] {
        set unit [dict get $figures unit]
        set ron [dict get $figures ronHalf]
        set tap [::ocodacsizer::size::thevenin $unit $code $units]
        set pole 1.0
        if {$lineSupply eq "filtered"} {
            set pole [expr {1 / sqrt(1 + ($omega * [dict get $sizing gateFilter corners $corner tau]) ** 2)}]
        }
        set gates [lindex [::ocodacsizer::size::rippleGain $unit $ron [dict get $figures gate] $code $rows $columns $frequency] 2]
        set parts [dict create gates [expr {$omega * $pole * $gates}] path 0.0 tree 0.0 string 0.0]
        foreach coupling $coupled {
            lassign $coupling part place supply farads
            set ohms [expr {$part eq "path" ? $tap + $place * $ron : [::ocodacsizer::size::transfer $unit $place $code $units]}]
            set gain [expr {$omega * $ohms * $farads * ($supply eq "VDDA" ? 1.0 : $pole)}]
            dict set parts $part [expr {[dict get $parts $part] + $gain}]
        }
        set gain [::tcl::mathop::+ {*}[dict values $parts]]
        dict set corners $corner [dict create gain $gain psrr [expr {-20 * log10($gain)}] \
                schematic [dict get $figures psrr] parts $parts]
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Limits on the extracted node
# ------------------------------------------------------------------------------

# The output node at every corner is the sizing's node (the output
# capacitor and the switch junctions, which the extraction keeps as
# devices) plus the wiring capacitance of the extracted net, and the
# wiring limit follows from that node. The bounce at the held code takes
# every capacitance of the extraction from VOUT and the selected path to
# VDDA and to each line that the code keeps high, with the closed gates of
# the sizing, each at its place on the path, and the string at the tap as
# the RC ladder of its extracted tap capacitance (size::bounce). The
# rejection at the band edge takes the same lines and VDDA on the path,
# and also on the other nodes of the selected tree and on the string's
# other taps, whose current reaches VOUT through the string (Rejection).
# On the top cell (level top) the core's nets sit under XCORE, the filtered
# branch VDDF of the strip counts as a line held high, and every net that
# toggles while the code is held is summed into VOUT and the selected path
# against the wiring limit.
proc ::ocodacsizer::postlayout::recompute {spec sizing capacitors net {level core}} {
    if {$level ni {core top}} {
        error "level '$level' is not core or top"
    }
    set entries [::ocodacsizer::size::entries $spec]
    set units [dict get $spec units]
    set lsb [expr {[dict get $spec vrefh] / $units}]
    set index [Index $capacitors]
    set net [Find $index [list $net] [Prefixes $level port] "for the output"]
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
    set couplingLimit [dict get $corners $supplyCorner couplingLimit]

    # selected path of the held code and the lines that it keeps high
    set code [expr {$units / 2}]
    set held [::ocodacsizer::netlist::heldPath $spec $code]
    set pathNets {}
    foreach names [dict get $held path] {
        lappend pathNets [expr {$names eq "VOUT" ? $net
                : [Find $index $names [Prefixes $level inner] "of the selected path"]}]
    }
    set lineSupply [dict get $inputs lines]
    set supplies [dict create [Key [Find $index VDDA [Prefixes $level port] "for the supply"]] VDDA]
    foreach line [dict get $held high] {
        dict set supplies [Key [Find $index [list $line] [Prefixes $level port] "held high by code $code"]] $lineSupply
    }
    if {$level eq "top" && [dict exists $index xstrip_vddf]} {
        dict set supplies xstrip_vddf $lineSupply
    }

    # bounce
    set count [expr {[llength $pathNets] - 1}]
    if {$count != [dict get $inputs switches]} {
        error "the selected path holds $count switches, the sizing's bounce [dict get $inputs switches]"
    }
    set couplings [::ocodacsizer::size::gateCouplings $count [dict get $inputs gate] $lineSupply]
    set lowered [lmap pathNet $pathNets {Key $pathNet}]
    set position 0
    foreach pathNet $pathNets {
        dict for {other farads} [couplings $capacitors $pathNet] {
            set key [Key $other]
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

    # rejection at the band edge
    set rippleNets [RippleNets $spec $code $index $pathNets [lindex [Prefixes $level inner] 0]]
    set coupled [RippleCouplings $capacitors $rippleNets $supplies]
    set ripple [Rejection $spec $sizing $entries $code $coupled $lineSupply]
    lassign [::ocodacsizer::size::pick least [lmap {corner figures} $ripple {list $corner [dict get $figures psrr]}]] \
            rejectionCorner rejection

    set figures [dict create level $level net $net wiring $wiring corner $supplyCorner code $code \
            bounce [dict get $bounce value] bounceLimit [dict get $entries feedthroughBounce] \
            shares [dict get $bounce shares] coupled [dict get $bounce farads] \
            path $pathNets tapFarads $tapFarads tapOhms $tap lines $lineSupply \
            rejection $rejection rejectionCorner $rejectionCorner \
            rejectionLimit [dict get $sizing predictions psrr limit] ripple $ripple \
            couplingLimit $couplingLimit \
            couplings [couplings $capacitors $net] corners $corners]

    # coupling sum of the toggling nets
    if {$level eq "top"} {
        set toggling [TogglingNets $index [dict get $spec bits]]
        set victims [dict create]
        foreach key $lowered {
            dict set victims $key 1
        }
        set aggressors [Aggressors $capacitors $victims $toggling]
        set sum [::tcl::mathop::+ 0.0 {*}[lmap pair $aggressors {lindex $pair 1}]]
        dict set figures toggling [dict size $toggling]
        dict set figures aggressors $aggressors
        dict set figures couplingSum $sum
        dict set figures couplingVerdict [expr {$sum > $couplingLimit ? "over" : "within"}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Output file
# ------------------------------------------------------------------------------

proc ::ocodacsizer::postlayout::write {path source figures} {
    set lines {}
    lappend lines "# [string repeat - 78]"
    lappend lines [format "# %-18s output node, bounce, rejection and coupling after extraction" [file tail $path]]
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
