# ------------------------------------------------------------------------------
# top.test     top cell: gap wiring, pins and area
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::layout::top

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set builtGds [file join $::projectRoot build rdac8 rdac8.gds]

proc builtTop {} {
    if {![info exists ::builtTop]} {
        set sizing [builtSizing]
        set spec [::ocodacsizer::spec::withUnit $::spec [dict get $sizing unit] built]
        set ::builtTop [list $spec $sizing [::ocodacsizer::layout::topGeometry $spec $sizing]]
    }
    return $::builtTop
}

proc um {units} {
    return [expr {$units * 0.005}]
}

# ------------------------------------------------------------------------------
# Gap wiring on hand pins
# ------------------------------------------------------------------------------

set handCore  {SEL0 {metal2 100 10 200 38} LEAF0 {metal2 100 50 200 78}}
set handStrip {SEL0 {metal2 600 10 700 38} LEAF0 {metal2 600 50 700 78}}

test top-gap-wires {one metal 2 wire a line, from the core's pin to the strip's} -body {
    ::ocodacsizer::layout::GapWires {SEL0 LEAF0} $handCore $handStrip
} -result {{SEL0 metal2 100 10 700 38} {LEAF0 metal2 100 50 700 78}}

test top-gap-high {a strip pin one grid step high fails} -body {
    ::ocodacsizer::layout::GapWires {SEL0 LEAF0} $handCore [dict replace $handStrip LEAF0 {metal2 600 51 700 79}]
} -returnCodes error -result {LEAF0 leaves the core at 0.250 to 0.390 um and enters the strip at 0.255 to 0.395 um}

test top-gap-low {a core pin one grid step high fails the same way} -body {
    ::ocodacsizer::layout::GapWires {SEL0 LEAF0} [dict replace $handCore SEL0 {metal2 100 11 200 39}] $handStrip
} -returnCodes error -result {SEL0 leaves the core at 0.055 to 0.195 um and enters the strip at 0.050 to 0.190 um}

test top-gap-missing {a line that the strip lacks fails} -body {
    ::ocodacsizer::layout::GapWires {SEL0 SEL1} $handCore $handStrip
} -returnCodes error -result {the core has no pin SEL1}

test top-gap-order {a strip pin left of the core's fails} -body {
    ::ocodacsizer::layout::GapWires {SEL0} $handCore [dict replace $handStrip SEL0 {metal2 50 10 90 38}]
} -returnCodes error -result {SEL0: the strip's pin does not lie to the right of the core's}

# ------------------------------------------------------------------------------
# Geometry of the built sizing
# ------------------------------------------------------------------------------

test top-pins-edges {every port on its edge of the block} -body {
    lassign [builtTop] spec sizing g
    lassign [dict get $g outline] left bottom right top
    set found {}
    foreach port [::ocodacsizer::netlist::blockPorts $spec] {
        lassign [dict get $g pins $port] layer l b r t
        set edges {}
        if {$l == $left} {lappend edges left}
        if {$r == $right} {lappend edges right}
        if {$b == $bottom} {lappend edges bottom}
        if {$t == $top} {lappend edges top}
        lappend found $port $edges
    }
    set found
} -result {VDDA top VCCD top VSS bottom VREFH left VREFL left D7 right D6 right D5 right D4 right D3 right D2 right D1 right D0 right LOAD right VOUT bottom}

test top-bus-shielded {the output bus runs between two VREFL shields over a VREFL plane from the core to the edge} -body {
    lassign [builtTop] spec sizing g
    lassign [dict get $g bus] busLeft busBottom busRight busTop
    set sides {}
    foreach shape [dict get $g shapes] {
        lassign $shape net layer l b r t
        if {$net ne "VREFL" || $b > $busBottom || $t < $busTop} {
            continue
        }
        if {$layer eq "metal2" && $r < $busLeft} {lappend sides left}
        if {$layer eq "metal2" && $l > $busRight} {lappend sides right}
        if {$layer eq "metal1" && $l < $busLeft && $r > $busRight} {lappend sides under}
    }
    list [expr {$busBottom == [lindex [dict get $g outline] 1]}] [expr {$busTop > [lindex [dict get $g core] 1]}] [lsort $sides]
} -result {1 1 {left right under}}

# Groups of touching shapes of one net, without the shapes given
proc touchingGroups {shapes net skip} {
    set boxes {}
    foreach shape $shapes {
        lassign $shape shapeNet layer l b r t
        if {$shapeNet eq $net && [list $l $b $r $t] ni $skip} {
            lappend boxes [list $l $b $r $t]
        }
    }
    set group [lmap box $boxes {set box}]
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lset group $i $i
    }
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] al ab ar at
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $boxes $j] bl bb br bt
                if {$bl <= $ar && $al <= $br && $bb <= $at && $ab <= $bt} {
                    set low [expr {min([lindex $group $i], [lindex $group $j])}]
                    if {[lindex $group $i] != $low || [lindex $group $j] != $low} {
                        lset group $i $low
                        lset group $j $low
                        set changed 1
                    }
                }
            }
        }
    }
    return [llength [lsort -unique $group]]
}

test top-supplies-apart {core and strip reach VDDA and VSS on wires that meet only in the pin} -body {
    lassign [builtTop] spec sizing g
    set result {}
    foreach net {VDDA VSS} {
        set pin [lrange [dict get $g pins $net] 1 4]
        set bar {}
        foreach shape [dict get $g shapes] {
            lassign $shape shapeNet layer l b r t
            if {$shapeNet eq $net && $l <= [lindex $pin 0] && $r >= [lindex $pin 2]
                    && $b <= [lindex $pin 1] && $t >= [lindex $pin 3]} {
                lappend bar [list $l $b $r $t]
            }
        }
        lappend result $net [llength $bar] [touchingGroups [dict get $g shapes] $net {}] \
                [touchingGroups [dict get $g shapes] $net $bar]
    }
    set result
} -result {VDDA 1 1 2 VSS 1 1 2}

# Hand sum of the block: the two cells, the gap column, and the bands
# below and above each cell up to the block's edges
test top-area-hand-sum {block area is its cells, the gap and the bands, and Magic's bounding box agrees} -body {
    lassign [builtTop] spec sizing g
    lassign [lmap v [dict get $g outline] {um $v}] left bottom right top
    lassign [lmap v [dict get $g core] {um $v}] coreLeft coreBottom coreRight coreTop
    lassign [lmap v [dict get $g strip] {um $v}] stripLeft stripBottom stripRight stripTop
    set coreWidth [expr {$coreRight - $coreLeft}]
    set stripWidth [expr {$stripRight - $stripLeft}]
    set height [expr {$top - $bottom}]
    set cells [expr {$coreWidth * ($coreTop - $coreBottom) + $stripWidth * ($stripTop - $stripBottom)}]
    set gap [expr {($stripLeft - $coreRight) * $height}]
    set below [expr {$coreWidth * ($coreBottom - $bottom) + $stripWidth * ($stripBottom - $bottom)}]
    set above [expr {$coreWidth * ($top - $coreTop) + $stripWidth * ($top - $stripTop)}]
    set sum [expr {$cells + $gap + $below + $above}]
    set outline [expr {($right - $left) * $height}]
    if {![file isfile $::builtGds]} {
        error "$::builtGds not found (make layout writes it)"
    }
    set bbox [exec $::env(PYTHON_EXE) -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell("rdac8").dbbox()
print(box.width() * box.height())
} $::builtGds]
    list [expr {abs($sum - $outline) < 0.01}] [expr {abs($bbox / $outline - 1) < 0.005}] \
            [expr {$cells / $outline < 0.9}]
} -result {1 1 1}
