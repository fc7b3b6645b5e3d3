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

cleanupTests
