# ------------------------------------------------------------------------------
# netlist.test     tests of the written schematic netlist
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Writes the netlist into a folder of its own and returns {ports names
# instances}, instances mapping each name to its three nodes.
proc writtenNetlist {} {
    set folder [scratchDir]
    lassign [runTool netlist -sizing $::sizingUnit -out $folder] code output errors
    if {$code != 0} {
        error "netlist run failed: $errors"
    }
    set text [ReadFile [file join $folder rdac8_string.spice]]
    file delete -force $folder

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set names {}
    set instances [dict create]
    foreach line $lines {
        if {[string match ".subckt *" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[string match X* $line]} {
            lappend names [lindex $line 0]
            dict set instances [lindex $line 0] [lrange $line 1 3]
        }
    }
    return [list $ports $names $instances]
}

proc tapName {units tap} {
    if {$tap == 0} {
        return VREFL
    }
    if {$tap == $units} {
        return VREFH
    }
    return TAP$tap
}

proc unitInstances {instances} {
    set byEnds [dict create]
    dict for {name nodes} $instances {
        dict set byEnds [lrange $nodes 0 1] $name
    }

    set result [dict create]
    for {set k 0} {$k < 256} {incr k} {
        set ends [list [tapName 256 $k] [tapName 256 [expr {$k + 1}]]]
        if {[dict exists $byEnds $ends]} {
            dict set result $k [dict get $byEnds $ends]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

test netlist-ports {ports run VREFH, VREFL, TAP1 to TAP255, VSS} -body {
    lassign [writtenNetlist] ports
    list [llength $ports] [lrange $ports 0 3] [lrange $ports end-1 end]
} -result {258 {VREFH VREFL TAP1 TAP2} {TAP255 VSS}}

test netlist-counts {256 units and 68 dummies tied to VSS} -body {
    lassign [writtenNetlist] ports names instances
    set units 0
    set dummies 0
    dict for {name nodes} $instances {
        if {$nodes eq {VSS VSS VSS}} {
            incr dummies
        } elseif {[lindex $nodes 2] eq "VSS"} {
            incr units
        }
    }
    list $units $dummies [dict size $instances]
} -result {256 68 324}

test netlist-units {unit k joins tap k to tap k+1} -body {
    lassign [writtenNetlist] ports names instances
    set found [unitInstances $instances]
    set missing {}
    for {set k 0} {$k < 256} {incr k} {
        if {![dict exists $found $k]} {
            lappend missing $k
        }
    }
    set missing
} -result {}

test netlist-names-unique {instance names are unique} -body {
    lassign [writtenNetlist] ports names instances
    set names [lmap name $names {string toupper $name}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {324 324}

test netlist-names-grid {instance names follow XR<row>C<column>} -body {
    lassign [writtenNetlist] ports names instances
    lmap name [dict keys $instances] {
        if {[regexp {^XR([0-9]+)C([0-9]+)$} $name -> row column] && $row <= 17 && $column <= 17} {
            continue
        }
        set name
    }
} -result {}

# ------------------------------------------------------------------------------
# Row direction
# ------------------------------------------------------------------------------

# Grid columns of one row in unit order
proc rowColumns {instances row} {
    set found [unitInstances $instances]
    set columns {}
    for {set j 0} {$j < 16} {incr j} {
        regexp {C([0-9]+)$} [dict get $found [expr {$row * 16 + $j}]] -> column
        lappend columns $column
    }
    return $columns
}

test netlist-row-even {row 0 runs left to right} -body {
    lassign [writtenNetlist] ports names instances
    rowColumns $instances 0
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

test netlist-row-odd {row 1 runs right to left} -body {
    lassign [writtenNetlist] ports names instances
    rowColumns $instances 1
} -result {16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1}

test netlist-row-all {every even row rises and every odd row falls} -body {
    lassign [writtenNetlist] ports names instances
    set wrong {}
    for {set row 0} {$row < 16} {incr row} {
        set columns [rowColumns $instances $row]
        set order [expr {$row % 2 ? "decreasing" : "increasing"}]
        if {$columns ne [lsort -integer -$order $columns]} {
            lappend wrong $row
        }
    }
    set wrong
} -result {}

cleanupTests
