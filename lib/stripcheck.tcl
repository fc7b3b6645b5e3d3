# ------------------------------------------------------------------------------
# stripcheck.tcl     selection and LOAD path of the code-path strip
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::char
package require ocodacsizer::measure
package require ocodacsizer::netlist
package require ocodacsizer::cellcheck
package provide ocodacsizer::stripcheck 1.0

namespace eval ::ocodacsizer::stripcheck {
    namespace export selectionCodes selectionDeck selectionTable selectionFaults loadDeck loadDelay

    # A line is high above, low below these fractions of the supply of
    # the line drivers at the same instant: the filtered branch droops for
    # some of its time constants after a code moves many lines.
    variable highLevel 0.9
    variable lowLevel  0.1

    # selection bench, in s: each code held selectionHold, D moving through
    # selectionEdge, the lines read selectionRead before the next code;
    # greatest step
    variable selectionHold    20e-9
    variable selectionEdge    0.1e-9
    variable selectionRead    1e-9
    variable selectionMaxStep 0.5e-9

    # LOAD bench: LOAD falls at loadFall through an edge of loadEdge, 0 to
    # 100 %; time step, greatest step and stop, all in ns; greatest count
    # of steps
    variable loadFall    5
    variable loadEdge    0.1
    variable loadStep    0.01
    variable loadMaxStep 0.05
    variable loadStop    15
    variable stepLimit   20000
}

# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

# Codes that hold every row once at every leaf position: for row r, leaf
# r and leaf (columns - 1 - r) modulo the column count. With 16 rows
# that is 32 codes, 0 and 255 among them.
proc ::ocodacsizer::stripcheck::selectionCodes {spec} {
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set codes {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach leaf [list [expr {$row % $columns}] [expr {($columns - 1 - $row) % $columns}]] {
            set code [expr {$row * $columns + $leaf}]
            if {$code ni $codes} {
                lappend codes $code
            }
        }
    }
    return [lsort -integer $codes]
}

# Nets that the strip drives into the core, in the order of the deck's
# lines
proc ::ocodacsizer::stripcheck::Lines {spec} {
    return [lrange [::ocodacsizer::netlist::stripPorts $spec] [expr {[dict get $spec bits] + 4}] end]
}

# Transient deck: LOAD high, so the latches are open, and the codes held
# in turn for selectionHold each, D moving through selectionEdge; the line
# voltages are written to file in Lines order, then the supply of the line
# drivers. strip lists the netlists to include, the strip's first; cell is
# the subcircuit with the strip's ports (rdac8_strip or a stand-in),
# supply the node of the line drivers' supply where the deck cannot find
# it in the strip: VDDF of the filtered branch, or VDDA without one.
proc ::ocodacsizer::stripcheck::selectionDeck {spec corner strip codes file {cell ""} {supply ""}} {
    variable selectionHold
    variable selectionEdge
    variable selectionMaxStep
    variable stepLimit
    if {![dict exists $spec corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys [dict get $spec corners]] {, }]"
    }
    foreach path $strip {
        if {![file isfile $path]} {
            error "strip netlist $path not found"
        }
    }
    if {![llength $codes]} {
        error "no codes to select"
    }
    set name [dict get $spec name]
    if {$cell eq ""} {
        set cell ${name}_strip
    }
    set bits [dict get $spec bits]
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code >= (1 << $bits)} {
            error "code '$code' is not a whole number from 0 to [expr {(1 << $bits) - 1}]"
        }
    }
    set setting [dict get $spec corners $corner]
    dict set setting name $corner
    if {$supply eq ""} {
        if {[catch {InnerNet [lindex $strip 0] $cell VDDF} node]} {
            if {![string match "*no transistor on VDDF" $node]} {
                error $node
            }
            set supply vdda
        } else {
            set supply xstrip.$node
        }
    }

    set out [list "* strip_selection  lines of $cell for [llength $codes] codes at $corner"]
    lappend out "* Written by ocodacsizer from [join $strip {, }]."
    lappend out {*}[::ocodacsizer::char::modelLines [dict get $spec kit] $setting]
    lappend out ".temp [dict get $setting temp]"
    lappend out ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd]"
    foreach path $strip {
        lappend out ".include $path"
    }
    lappend out "" "VVDDA vdda 0 {vdd}" "VVCCD vccd 0 {vccd}" "VLOAD load 0 {vccd}"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set points {}
        set previous ""
        set index 0
        foreach code $codes {
            set level [expr {($code >> $bit) & 1 ? "{vccd}" : "0"}]
            set time [expr {$index * $selectionHold}]
            if {$previous eq ""} {
                lappend points 0 $level
            } elseif {$level ne $previous} {
                lappend points [format %g $time] $previous [format %g [expr {$time + $selectionEdge}]] $level
            }
            set previous $level
            incr index
        }
        lappend out {*}[::ocodacsizer::netlist::Card [concat [list VD$bit d$bit 0] [split "PWL([join $points { }])" { }]]]
    }
    set nodes [lmap port [::ocodacsizer::netlist::stripPorts $spec] {
        string map {vss 0} [string tolower $port]
    }]
    lappend out {*}[::ocodacsizer::netlist::Card [concat XSTRIP $nodes $cell]]
    lappend out "" ".control"
    lappend out "stop after $stepLimit"
    lappend out [format "tran %g %g 0 %g" $selectionEdge [expr {[llength $codes] * $selectionHold}] $selectionMaxStep]
    lappend out "set wr_singlescale"
    # control lines take no continuation
    lappend out [join [concat wrdata $file [lmap line [Lines $spec] {string cat "v([string tolower $line])"}] "v($supply)"]]
    lappend out ".endc" ".end" ""
    return [join $out \n]
}

# {code {line volts ...} ...} from the rows that a selection deck wrote,
# each code read selectionRead before the end of its hold, the line
# drivers' supply as SUPPLY. The rows must reach the last read and hold a
# number for every line.
proc ::ocodacsizer::stripcheck::selectionTable {spec rows codes} {
    variable selectionHold
    variable selectionRead
    set lines [concat [Lines $spec] SUPPLY]
    if {![llength $rows]} {
        error "the selection run wrote no rows"
    }
    foreach row $rows {
        if {[llength $row] != [llength $lines] + 1} {
            error "a selection row holds [expr {[llength $row] - 1}] values, not [llength $lines]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "a selection row reads '$value', not a number"
            }
        }
    }
    set times [lmap row $rows {lindex $row 0}]
    set table [dict create]
    set index 0
    foreach code $codes {
        set at [expr {($index + 1) * $selectionHold - $selectionRead}]
        if {$at > [lindex $times end]} {
            error "the selection run stops at [lindex $times end] s, before the read of code $code at $at s"
        }
        set entry [dict create]
        set column 1
        foreach line $lines {
            dict set entry $line [::ocodacsizer::measure::interpolate $times [lmap row $rows {lindex $row $column}] $at]
            incr column
        }
        dict set table $code $entry
        incr index
    }
    return $table
}

# Faults of a selection table: for each code, exactly one select line high
# and the rest low, the leaf lines of that row following bit 0 (in the
# sense of the row, odd rows reversed) and those of every other row low,
# and each column line k following bit k. Returns one line a fault.
proc ::ocodacsizer::stripcheck::selectionFaults {spec table} {
    variable highLevel
    variable lowLevel
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set levels [::ocodacsizer::netlist::Levels $columns]
    set faults {}
    if {![dict size $table]} {
        error "the selection table is empty"
    }
    dict for {code entry} $table {
        if {![dict exists $entry SUPPLY]} {
            error "code $code: no value for the line drivers' supply"
        }
        set supply [dict get $entry SUPPLY]
        if {![string is double -strict $supply] || $supply <= 0} {
            error "code $code: the line drivers' supply reads '$supply', not a voltage above 0"
        }
        set row [expr {$code / $columns}]
        set leaf [expr {$code & 1}]
        set expected [dict create]
        for {set other 0} {$other < $rows} {incr other} {
            set on [expr {$other == $row}]
            dict set expected SEL$other $on
            set sense [expr {$leaf ^ ($other % 2)}]
            dict set expected LEAF$other [expr {$on && $sense}]
            dict set expected LEAFB$other [expr {$on && !$sense}]
        }
        for {set bit 1} {$bit < $levels} {incr bit} {
            dict set expected C$bit [expr {($code >> $bit) & 1}]
            dict set expected C${bit}B [expr {!(($code >> $bit) & 1)}]
        }
        set high {}
        dict for {line level} $expected {
            if {![dict exists $entry $line]} {
                lappend faults "code $code: no value for $line"
                continue
            }
            set value [dict get $entry $line]
            if {![string is double -strict $value]} {
                lappend faults "code $code: $line reads '$value', not a number"
                continue
            }
            if {$value > $highLevel * $supply} {
                set read 1
            } elseif {$value < $lowLevel * $supply} {
                set read 0
            } else {
                lappend faults [format "code %d: %s at %.3f of its supply, neither high nor low" $code $line [expr {$value / $supply}]]
                continue
            }
            if {$read && [string match SEL* $line]} {
                lappend high $line
            }
            if {$read != $level} {
                lappend faults "code $code: $line [expr {$read ? "high" : "low"}], not [expr {$level ? "high" : "low"}]"
            }
        }
        if {[llength $high] > 1} {
            lappend faults "code $code: [join $high { and }] high at once"
        }
    }
    return $faults
}

# ------------------------------------------------------------------------------
# LOAD path
# ------------------------------------------------------------------------------

# Transient deck: LOAD falls with D at 0, and the latch enables L and LB
# of the strip are written with LOAD. probes names the nets of L and LB
# inside the strip's netlist.
proc ::ocodacsizer::stripcheck::loadDeck {spec corner strip file} {
    variable loadFall
    variable loadEdge
    variable loadStep
    variable loadMaxStep
    variable loadStop
    variable stepLimit
    if {![dict exists $spec corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys [dict get $spec corners]] {, }]"
    }
    if {![file isfile $strip]} {
        error "strip netlist $strip not found"
    }
    set name [dict get $spec name]
    set setting [dict get $spec corners $corner]
    dict set setting name $corner
    set probes [lmap net {L LB} {InnerNet $strip ${name}_strip $net}]
    set start [expr {$loadFall - $loadEdge / 2}]
    set end [expr {$loadFall + $loadEdge / 2}]

    set out [list "* strip_load  LOAD pin to latch enables of ${name}_strip at $corner"]
    lappend out "* Written by ocodacsizer from $strip."
    lappend out {*}[::ocodacsizer::char::modelLines [dict get $spec kit] $setting]
    lappend out ".temp [dict get $setting temp]"
    lappend out ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd]"
    lappend out ".include $strip" ""
    lappend out "VVDDA vdda 0 {vdd}" "VVCCD vccd 0 {vccd}"
    lappend out [format "VLOAD load 0 PWL(0 {vccd} %gn {vccd} %gn 0)" $start $end]
    set nodes [lmap port [::ocodacsizer::netlist::stripPorts $spec] {
        string map {vss 0} [string tolower $port]
    }]
    set nodes [lmap node $nodes {expr {[string match {d[0-9]*} $node] ? 0 : $node}}]
    lappend out {*}[::ocodacsizer::netlist::Card [concat XSTRIP $nodes ${name}_strip]]
    lappend out "" ".control"
    lappend out "stop after $stepLimit"
    lappend out [format "tran %gn %gn 0 %gn" $loadStep $loadStop $loadMaxStep]
    lappend out "set wr_singlescale"
    lappend out "wrdata $file v(load) v(xstrip.[lindex $probes 0]) v(xstrip.[lindex $probes 1])"
    lappend out ".endc" ".end" ""
    return [join $out \n]
}

# Node of a net inside the strip's netlist: the net itself where
# it keeps its name, else the piece of it (an R-C extraction splits it)
# that meets the most transistor terminals, the first by name among equals
proc ::ocodacsizer::stripcheck::InnerNet {strip cell net} {
    set definition [::ocodacsizer::cellcheck::Cell [::ocodacsizer::cellcheck::readNetlist $strip] $strip $cell]
    set count [dict create]
    foreach card [dict get $definition cards] {
        set device [::ocodacsizer::cellcheck::Device $strip $card]
        if {$device eq ""} {
            continue
        }
        foreach node [lindex $device 1] {
            if {[::ocodacsizer::cellcheck::netBase $node] eq [string tolower $net]} {
                dict incr count [string tolower $node]
            }
        }
    }
    if {[dict exists $count [string tolower $net]]} {
        return [string tolower $net]
    }
    if {![dict size $count]} {
        error "subcircuit $cell of $strip has no transistor on $net"
    }
    set best ""
    foreach node [lsort [dict keys $count]] {
        if {$best eq "" || [dict get $count $node] > [dict get $count $best]} {
            set best $node
        }
    }
    return $best
}

# LOAD pin to latch enables: the mean of LOAD falling through half VCCD to
# L falling and to LB rising through half VDDA, seconds
proc ::ocodacsizer::stripcheck::loadDelay {rows vccd vdda} {
    return [::ocodacsizer::cellcheck::pathDelay $rows $vccd $vdda {1 2 fall fall 1 3 rise fall}]
}
