# ------------------------------------------------------------------------------
# strplan.tcl     placement and connectivity of the resistor string
# ------------------------------------------------------------------------------
#
# The netlist and the layout generators both read this plan, so a unit
# placed at one grid position in the layout is the unit named for that
# position in the netlist.

package require Tcl 8.6
package provide ocodacsizer::strplan 1.0

namespace eval ::ocodacsizer::strplan {
    namespace export rowOrder placeOfRow rowAtPlace tapNet plan
}

# ------------------------------------------------------------------------------
# Row order
# ------------------------------------------------------------------------------

# Places hold rows 0, n-1, 1, n-2, ... from the bottom. A linear gradient
# across the rows still bows the INL, but the greatest running sum of row
# offsets falls from n^2/8 row pitches in sequence to about 0.56 of that
# (18 against 32 at 16 rows). No order with jumpers of at most two row
# pitches does better.
proc ::ocodacsizer::strplan::rowOrder {rows} {
    if {![string is entier -strict $rows] || $rows < 2 || $rows % 2} {
        error "row count '$rows' must be an even whole number of 2 or more"
    }
    set order {}
    for {set i 0} {$i < $rows / 2} {incr i} {
        lappend order $i [expr {$rows - 1 - $i}]
    }
    return $order
}

proc ::ocodacsizer::strplan::rowAtPlace {rows place} {
    if {![string is entier -strict $place] || $place < 0 || $place >= $rows} {
        error "place '$place' outside 0 to [expr {$rows - 1}]"
    }
    return [lindex [rowOrder $rows] $place]
}

proc ::ocodacsizer::strplan::placeOfRow {rows row} {
    if {![string is entier -strict $row] || $row < 0 || $row >= $rows} {
        error "row '$row' outside 0 to [expr {$rows - 1}]"
    }
    return [lsearch -exact -integer [rowOrder $rows] $row]
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Tap 0 is VREFL and the top of the last unit is VREFH.
proc ::ocodacsizer::strplan::tapNet {units tap} {
    if {$tap == 0} {
        return VREFL
    }
    if {$tap == $units} {
        return VREFH
    }
    return TAP$tap
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# Returns the plan of a string with the given rows and columns of units, its
# rows placed in rowOrder unless another order is given from the bottom.
# Grid rows run 0 to rows+1 and grid columns 0 to columns+1, the outer ones
# holding dummies. Even rows run left to right, odd rows right to left, and
# within a row the units alternate upward and downward, so every row enters
# and leaves at the bottom of its end units.
#
#   units    list of {unit gridRow gridColumn fromNet toNet rising}
#   dummies  list of {gridRow gridColumn}
#   jumpers  list of {net fromGridRow toGridRow side}
proc ::ocodacsizer::strplan::plan {rows columns {order ""}} {
    if {![string is entier -strict $columns] || $columns < 2 || $columns % 2} {
        error "column count '$columns' must be an even whole number of 2 or more"
    }
    set interleaved [rowOrder $rows]
    if {$order eq ""} {
        set order $interleaved
    } elseif {[lsort -dictionary $order] ne [lsort -integer $interleaved]} {
        error "row order '$order' is not an order of rows 0 to [expr {$rows - 1}]"
    }
    set total [expr {$rows * $columns}]

    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        set gridRow [expr {[lsearch -exact -integer $order $row] + 1}]
        for {set j 0} {$j < $columns} {incr j} {
            set unit [expr {$row * $columns + $j}]
            if {$row % 2 == 0} {
                set gridColumn [expr {$j + 1}]
            } else {
                set gridColumn [expr {$columns - $j}]
            }
            lappend units [list $unit $gridRow $gridColumn \
                    [tapNet $total $unit] [tapNet $total [expr {$unit + 1}]] \
                    [expr {$j % 2 == 0}]]
        }
    }

    set dummies {}
    for {set gridRow 0} {$gridRow <= $rows + 1} {incr gridRow} {
        for {set gridColumn 0} {$gridColumn <= $columns + 1} {incr gridColumn} {
            if {$gridRow == 0 || $gridRow == $rows + 1 || $gridColumn == 0 || $gridColumn == $columns + 1} {
                lappend dummies [list $gridRow $gridColumn]
            }
        }
    }

    set jumpers {}
    for {set row 0} {$row < $rows - 1} {incr row} {
        set side [expr {$row % 2 == 0 ? "right" : "left"}]
        lappend jumpers [list [tapNet $total [expr {($row + 1) * $columns}]] \
                [expr {[lsearch -exact -integer $order $row] + 1}] \
                [expr {[lsearch -exact -integer $order [expr {$row + 1}]] + 1}] \
                $side]
    }

    return [dict create rows $rows columns $columns total $total \
            units $units dummies $dummies jumpers $jumpers]
}

# Greedy interval colouring: each jumper gets the lowest track on its side
# that no overlapping jumper uses. Returns a list of track numbers in the
# order of the jumpers.
proc ::ocodacsizer::strplan::tracks {jumpers} {
    set result {}
    set taken {}
    foreach jumper $jumpers {
        lassign $jumper net from to side
        set low  [expr {min($from, $to)}]
        set high [expr {max($from, $to)}]
        set track 0
        while 1 {
            set clash 0
            foreach used $taken {
                lassign $used usedSide usedTrack usedLow usedHigh
                if {$usedSide eq $side && $usedTrack == $track && $low <= $usedHigh && $usedLow <= $high} {
                    set clash 1
                    break
                }
            }
            if {!$clash} {
                break
            }
            incr track
        }
        lappend taken [list $side $track $low $high]
        lappend result $track
    }
    return $result
}
