# ------------------------------------------------------------------------------
# strplan.test     tests of the string placement plan
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::strplan

proc strplan {command args} {
    return [::ocodacsizer::strplan::$command {*}$args]
}

# ------------------------------------------------------------------------------
# Row order
# ------------------------------------------------------------------------------

test strplan-row-order {rows interleave from both ends} -body {
    strplan rowOrder 16
} -result {0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8}

test strplan-row-inverse {rowAtPlace and placeOfRow are inverse} -body {
    set wrong {}
    for {set i 0} {$i < 16} {incr i} {
        set row [strplan rowAtPlace 16 $i]
        if {[strplan placeOfRow 16 $row] != $i || [strplan rowAtPlace 16 [strplan placeOfRow 16 $i]] != $i} {
            lappend wrong $i
        }
    }
    set wrong
} -result {}

test strplan-count-odd {an odd row count is refused} -body {
    strplan rowOrder 15
} -returnCodes error -match glob -result {*row count '15'*}

test strplan-count-zero {a zero row count is refused} -body {
    strplan rowOrder 0
} -returnCodes error -match glob -result {*row count '0'*}

test strplan-count-word {a row count that is no number is refused} -body {
    strplan rowOrder sixteen
} -returnCodes error -match glob -result {*row count 'sixteen'*}

test strplan-count-fraction {a fractional row count is refused} -body {
    strplan rowOrder 16.0
} -returnCodes error -match glob -result {*row count '16.0'*}

test strplan-columns-odd {an odd column count is refused} -body {
    strplan plan 16 15
} -returnCodes error -match glob -result {*column count '15'*}

test strplan-place-outside {a place past the last row is refused} -body {
    strplan rowAtPlace 16 16
} -returnCodes error -match glob -result {*place '16' outside 0 to 15*}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

test strplan-plan-counts {units, dummies and jumpers of a 16 by 16 string} -body {
    set result [strplan plan 16 16]
    list [llength [dict get $result units]] [llength [dict get $result dummies]] \
            [llength [dict get $result jumpers]]
} -result [list 256 [expr {(16 + 2) * (16 + 2) - 256}] 15]

test strplan-plan-taps {tap k lies between unit k-1 and unit k} -body {
    set units [lsort -integer -index 0 [dict get [strplan plan 16 16] units]]
    set wrong {}
    for {set k 1} {$k < 256} {incr k} {
        set below [lindex $units [expr {$k - 1}] 4]
        set above [lindex $units $k 3]
        if {$below ne "TAP$k" || $above ne "TAP$k"} {
            lappend wrong $k
        }
    }
    list [lindex $units 0 3] [lindex $units end 4] $wrong
} -result {VREFL VREFH {}}

test strplan-plan-rows {even rows run rightward, odd rows leftward} -body {
    set units [lsort -integer -index 0 [dict get [strplan plan 16 16] units]]
    lmap row {0 1 14 15} {
        lmap j {0 1 15} {lindex $units [expr {$row * 16 + $j}] 2}
    }
} -result {{1 2 16} {16 15 1} {1 2 16} {16 15 1}}

# ------------------------------------------------------------------------------
# Jumper tracks
# ------------------------------------------------------------------------------

test strplan-tracks-wide-first {a short jumper inside a long one moves out} -body {
    strplan tracks {{TAP16 1 9 right} {TAP48 3 5 right}}
} -result {0 1}

test strplan-tracks-wide-last {a long jumper over a short one moves out} -body {
    strplan tracks {{TAP48 3 5 right} {TAP16 9 1 right}}
} -result {0 1}

test strplan-tracks-disjoint {jumpers apart share track 0} -body {
    strplan tracks {{TAP16 1 3 right} {TAP48 5 7 right} {TAP80 9 12 right}}
} -result {0 0 0}

test strplan-tracks-sides {overlapping jumpers on both sides share track 0} -body {
    strplan tracks {{TAP16 1 9 right} {TAP32 3 5 left}}
} -result {0 0}

test strplan-tracks-plan {no two overlapping jumpers of the plan share a track} -body {
    set jumpers [dict get [strplan plan 16 16] jumpers]
    set trackList [strplan tracks $jumpers]
    set clashes {}
    foreach a $jumpers trackA $trackList {
        foreach b $jumpers trackB $trackList {
            lassign $a netA fromA toA sideA
            lassign $b netB fromB toB sideB
            if {$netA ne $netB && $sideA eq $sideB && $trackA == $trackB
                    && min($fromA, $toA) <= max($fromB, $toB) && min($fromB, $toB) <= max($fromA, $toA)} {
                lappend clashes $netA
            }
        }
    }
    set clashes
} -result {}

test strplan-order-given {a given order places row r at its place} -body {
    set units [dict get [strplan plan 4 2 {0 1 2 3}] units]
    lmap unit [lsort -integer -index 0 $units] {lindex $unit 1}
} -result {1 1 2 2 3 3 4 4}

test strplan-order-missing-row {an order that repeats a row is refused} -body {
    strplan plan 4 2 {0 1 1 3}
} -returnCodes error -match glob -result {*row order '0 1 1 3'*}

test strplan-order-short {an order with too few rows is refused} -body {
    strplan plan 4 2 {0 1 2}
} -returnCodes error -match glob -result {*row order '0 1 2'*}

test strplan-order-word {an order holding a word is refused} -body {
    strplan plan 4 2 {0 1 two 3}
} -returnCodes error -match glob -result {*row order '0 1 two 3'*}

# ------------------------------------------------------------------------------
# Gradient bow
# ------------------------------------------------------------------------------

# Greatest |INL| in LSB, against the line through codes 0 and 255, of the
# plan's units with a linear gradient over one grid axis (1 rows, 2 columns).
# Each unit is 1 + gradient * (position - mean position) in layout order.
proc gradientBow {plan axis gradient} {
    set positions [lmap unit [lsort -integer -index 0 [dict get $plan units]] {
        lindex $unit $axis
    }]
    set mean [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
    set taps {0.0}
    set voltage 0.0
    foreach position $positions {
        set voltage [expr {$voltage + 1.0 + $gradient * ($position - $mean)}]
        lappend taps $voltage
    }
    set last [expr {[llength $positions] - 1}]
    set step [expr {[lindex $taps $last] / $last}]
    set worst 0.0
    for {set code 0} {$code <= $last} {incr code} {
        set inl [expr {abs([lindex $taps $code] / $step - $code)}]
        set worst [expr {max($worst, $inl)}]
    }
    return $worst
}

set sequence {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set planInterleaved [strplan plan 16 16]
set planSequence    [strplan plan 16 16 $sequence]

test strplan-bow-rows-ratio {interleaved rows bow 0.56 times as much as rows in sequence} -body {
    set ratio [expr {[gradientBow $planInterleaved 1 0.001] / [gradientBow $planSequence 1 0.001]}]
    expr {abs($ratio - 0.56) <= 0.02 ? "0.56" : $ratio}
} -result 0.56

# Rows in sequence bow by 16 units times the running sum of row offsets,
# -7.5 - 6.5 - ... - 0.5 = -32 row pitches, and the interleaved order by 18.
test strplan-bow-rows-hand {bows of 0.1 % per row pitch agree with the running sums} -body {
    set figures {}
    foreach plan [list $planSequence $planInterleaved] pitches {32 18} {
        set hand [expr {16 * $pitches * 0.001}]
        set bow [gradientBow $plan 1 0.001]
        lappend figures [expr {abs($bow / $hand - 1) < 0.02 ? "near" : [format "%.4f against %.4f" $bow $hand]}]
    }
    set figures
} -result {near near}

test strplan-bow-columns {a column gradient bows the same in both orders} -body {
    set bowInterleaved [gradientBow $planInterleaved 2 0.001]
    set bowSequence    [gradientBow $planSequence 2 0.001]
    list [expr {abs($bowInterleaved - $bowSequence) < 1e-12}] [expr {$bowInterleaved > 0.03 && $bowInterleaved < 0.045}]
} -result {1 1}

# Every row sums to zero under a column gradient, so the serpentine leaves the
# bow inside a row alone. It moves the endpoint line, through the column of
# unit 255, by about a fifth.
test strplan-bow-serpentine {rows all run one way move the column-gradient bow} -body {
    set units {}
    foreach unit [dict get $planInterleaved units] {
        lassign $unit index gridRow gridColumn
        lset unit 2 [expr {$index % 16 + 1}]
        lappend units $unit
    }
    set oneWay [dict replace $planInterleaved units $units]
    set ratio [expr {[gradientBow $oneWay 2 0.001] / [gradientBow $planInterleaved 2 0.001]}]
    expr {abs($ratio - 1) > 0.1 ? "moved" : $ratio}
} -result moved

# Greatest running sum of row offsets, in row pitches, of rows placed at
# the given places.
proc runningSum {places} {
    set mean [expr {([llength $places] - 1) / 2.0}]
    set sum 0.0
    set worst 0.0
    foreach place $places {
        set sum [expr {$sum + $place - $mean}]
        set worst [expr {max($worst, abs($sum))}]
    }
    return $worst
}

# Depth-first walk over every order whose consecutive rows lie at most two
# places apart; returns {orders least}.
proc shortJumperOrders {rows path used} {
    if {[llength $path] == $rows} {
        return [list 1 [runningSum $path]]
    }
    set count 0
    set least Inf
    foreach step {-2 -1 1 2} {
        set place [expr {[lindex $path end] + $step}]
        if {$place < 0 || $place >= $rows || [dict exists $used $place]} {
            continue
        }
        lassign [shortJumperOrders $rows [linsert $path end $place] [dict replace $used $place 1]] orders sum
        incr count $orders
        set least [expr {min($least, $sum)}]
    }
    return [list $count $least]
}

test strplan-bow-best-short {no order with jumpers of at most two pitches beats the interleaved one} -body {
    set count 0
    set least Inf
    for {set start 0} {$start < 16} {incr start} {
        lassign [shortJumperOrders 16 [list $start] [dict create $start 1]] orders sum
        incr count $orders
        set least [expr {min($least, $sum)}]
    }
    set places [lmap row $sequence {strplan placeOfRow 16 $row}]
    list $count $least [runningSum $places] [runningSum $sequence]
} -result {2262 18.0 18.0 32.0}

cleanupTests
