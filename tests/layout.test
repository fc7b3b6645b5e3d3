# ------------------------------------------------------------------------------
# layout.test     tests of the Magic script and GDS output
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::layout
package require ocodacsizer::layout::switches
package require ocodacsizer::layout::core
package require ocodacsizer::output

set layoutSpec [testSpec]

# Reads the place, pin and expectBox lines of a script in a safe interpreter;
# returns {places pins pinOrder unitBox}, places and pins keyed by name.
proc scriptShapes {text} {
    set reader [interp create -safe]
    $reader eval {
        set places [dict create]
        set pins [dict create]
        set pinOrder {}
        set unitBox {}
        proc place {name x y} {
            global places
            dict lappend places $name [list $x $y]
        }
        proc pin {name left bottom right top} {
            global pins pinOrder
            dict set pins $name [list $left $bottom $right $top]
            lappend pinOrder $name
        }
        proc expectBox {name box} {
            set ::unitBox $box
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^(place|pin|expectBox) } $line]} {
            $reader eval $line
        }
    }
    set result [$reader eval {list $places $pins $pinOrder $unitBox}]
    interp delete $reader
    return $result
}

# Returns {ports instances} of a netlist text, instances mapping each name
# to its nodes.
proc netlistInstances {text} {
    set text [regsub -all {\n\+} $text " "]
    set ports {}
    set instances [dict create]
    foreach line [split $text \n] {
        if {[string match ".subckt *" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[string match X* $line]} {
            dict set instances [lindex $line 0] [lrange $line 1 end-2]
        }
    }
    return [list $ports $instances]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

test layout-places {every netlist instance is placed exactly once} -body {
    set script [::ocodacsizer::layout::stringScript $::layoutSpec]
    lassign [scriptShapes $script] places
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports instances
    set wrong {}
    foreach name [dict keys $instances] {
        set cell [string range $name 1 end]
        set count [expr {[dict exists $places $cell] ? [llength [dict get $places $cell]] : 0}]
        if {$cell eq "R0C0"} {
            incr count [regexp {magic::gencell \S+ R0C0 } $script]
        }
        if {$count != 1} {
            lappend wrong $name
        }
    }
    list $wrong [dict size $places] [dict size $instances]
} -result {{} 323 324}

test layout-tap-pins {a tap pin lies between its two units} -body {
    lassign [scriptShapes [::ocodacsizer::layout::stringScript $::layoutSpec]] places pins order unitBox
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports instances
    set halfWidth [expr {[lindex $unitBox 2] / 2.0}]

    # unit centres by tap below
    set centres [dict create]
    dict for {name nodes} $instances {
        set cell [string range $name 1 end]
        if {[dict exists $places $cell]} {
            dict set centres [lindex $nodes 0] [expr {[lindex [dict get $places $cell] 0 0] + $halfWidth}]
        }
    }

    set wrong {}
    for {set k 1} {$k < 256} {incr k} {
        if {$k % 16 == 0} {
            continue
        }
        set below [dict get $centres [expr {$k == 1 ? "VREFL" : "TAP[expr {$k - 1}]"}]]
        set above [dict get $centres TAP$k]
        lassign [dict get $pins TAP$k] left - right
        set pinX [expr {($left + $right) / 2.0}]
        if {$pinX <= min($below, $above) || $pinX >= max($below, $above)} {
            lappend wrong $k
        }
    }
    set wrong
} -result {}

test layout-pin-order {pins follow the port order of the netlist} -body {
    lassign [scriptShapes [::ocodacsizer::layout::stringScript $::layoutSpec]] places pins order
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports
    expr {$order eq $ports ? "same" : $order}
} -result same

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

# One run of the layout command on the test sizing, which the tests of its
# outputs share: {folder code output errors}
proc sharedLayout {} {
    if {![info exists ::sharedLayout]} {
        set folder [scratchDir]
        set ::sharedLayout [concat [list $folder] [runTool layout -sizing $::sizingUnit -out $folder]]
    }
    return $::sharedLayout
}

test layout-gds {the layout command writes a GDS} -body {
    lassign [sharedLayout] folder code output errors
    set gds [file join $folder rdac8_string.gds]
    list $code $errors [file isfile $gds] [expr {[file isfile $gds] && [file size $gds] > 0}] \
            [lsort [glob -nocomplain -tails -directory [file dirname $folder] *.stage*]]
} -result {0 {} 1 1 {}}

test layout-magic-error {a script that stops with an error fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder broken.tcl]
    ::ocodacsizer::output::writeText $script "set status \[catch \{error {unit cell missing}\} message\]\n[::ocodacsizer::layout::ScriptEnd]\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script broken.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {Magic could not draw the layout: unit cell missing}

test layout-magic-unfinished {a script that never reports its end fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder short.tcl]
    ::ocodacsizer::output::writeText $script "quit -noprompt\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script short.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {Magic did not finish the script*}

test layout-magic-no-gds {a script that writes no GDS fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder empty.tcl]
    ::ocodacsizer::output::writeText $script "set status 0\n[::ocodacsizer::layout::ScriptEnd]\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script empty.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {Magic wrote no empty.gds*}

# ------------------------------------------------------------------------------
# Switch array
# ------------------------------------------------------------------------------

set switchSizing [::ocodacsizer::spec::loadSizing $::sizingUnit]

# Reads the device, rect, tapRing and pinOn lines of a switch array script
# in a safe interpreter, the rings drawn by the script's own tapRing;
# returns {devices rects pins}, as lists of {cell name x y}, {layer left
# bottom right top} and {layer name left bottom right top}.
proc switchShapes {text} {
    set reader [interp create -safe]
    $reader eval [::ocodacsizer::layout::SwitchesProcs]
    $reader eval {
        set devices {}
        set rects {}
        set pins {}
        proc device {cellName name x y} {
            lappend ::devices [list $cellName $name $x $y]
        }
        proc rect {layer left bottom right top} {
            lappend ::rects [list $layer $left $bottom $right $top]
        }
        proc pinOn {layer name left bottom right top} {
            lappend ::pins [list $layer $name $left $bottom $right $top]
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^(device|rect|tapRing|pinOn) } $line]} {
            $reader eval $line
        }
    }
    set result [$reader eval {list $devices $rects $pins}]
    interp delete $reader
    return $result
}

proc rectsOf {rects layer} {
    return [lmap rect $rects {expr {[lindex $rect 0] eq $layer ? [lrange $rect 1 end] : [continue]}}]
}

proc overlaps {one other} {
    lassign $one left bottom right top
    lassign $other otherLeft otherBottom otherRight otherTop
    return [expr {$left < $otherRight && $otherLeft < $right && $bottom < $otherTop && $otherBottom < $top}]
}

# Whether rectangles ring the box inner. The free space is flooded from the
# box over a grid of all their edges; space that meets only at a corner
# still joins, so pieces that touch only at corners leave the ring open.
proc ringClosed {ring inner} {
    set xs [list [expr {[lindex $inner 0] - 1}]]
    set ys [list [expr {[lindex $inner 1] - 1}]]
    foreach box [concat $ring [list $inner]] {
        lassign $box left bottom right top
        lappend xs $left $right [expr {$left - 1}] [expr {$right + 1}]
        lappend ys $bottom $top [expr {$bottom - 1}] [expr {$top + 1}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set covered [dict create]
    set start ""
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach box $ring {
                lassign $box left bottom right top
                if {$x > $left && $x < $right && $y > $bottom && $y < $top} {
                    dict set covered $i,$j 1
                }
            }
            lassign $inner left bottom right top
            if {$start eq "" && $x > $left && $x < $right && $y > $bottom && $y < $top} {
                set start [list $i $j]
            }
        }
    }
    set seen [dict create [join $start ,] 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                set next "[expr {$i + $di}],[expr {$j + $dj}]"
                if {![dict exists $covered $next] && ![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend queue [split $next ,]
                }
            }
        }
    }
    return 1
}

set switchScript [::ocodacsizer::layout::switchesScript $layoutSpec $switchSizing]
lassign [switchShapes $switchScript] switchDevices switchRects switchPins

test layout-switches-count {496 switches, 16 of them row switches, each placed once} -body {
    set names [lsort -unique [lmap device $::switchDevices {lindex $device 1}]]
    list [llength $::switchDevices] [llength $names] \
            [llength [lsearch -all -index 0 $::switchDevices switchCell]] \
            [llength [lsearch -all -index 0 $::switchDevices rowCell]]
} -result {496 496 480 16}

test layout-switches-dnwell {one deep n-well holds every switch} -body {
    set wells [rectsOf $::switchRects dnwell]
    lassign [lindex $wells 0] left bottom right top
    set outside {}
    foreach device $::switchDevices {
        lassign $device - name x y
        if {$x <= $left || $x >= $right || $y <= $bottom || $y >= $top} {
            lappend outside $name
        }
    }
    list [llength $wells] $outside
} -result {1 {}}

test layout-switches-ring {the p+ guard ring is closed around the deep n-well} -body {
    set well [lindex [rectsOf $::switchRects dnwell] 0]
    set ring [lmap box [rectsOf $::switchRects mvpsubdiff] {expr {[overlaps $box $well] ? [continue] : $box}}]
    list [llength $ring] [ringClosed $ring $well]
} -result {4 1}

test layout-switches-ring-open {a guard ring without its left side is open} -body {
    set well [lindex [rectsOf $::switchRects dnwell] 0]
    set ring [lmap box [rectsOf $::switchRects mvpsubdiff] {expr {[overlaps $box $well] ? [continue] : $box}}]
    set left [lindex [lsort -integer -index 2 $ring] 0]
    ringClosed [lsearch -all -inline -not -exact $ring $left] $well
} -result 0

test layout-switches-ports {every port is labelled once on metal, in port order} -body {
    set names [lmap pin $::switchPins {lindex $pin 1}]
    set layers [lsort -unique [lmap pin $::switchPins {lindex $pin 0}]]
    list [expr {$names eq [::ocodacsizer::netlist::switchesPorts $::layoutSpec] ? "same" : $names}] $layers
} -result {same {metal1 metal2 metal3}}

test layout-switches-reversed {odd rows take their taps in reverse order from the left} -body {
    set rows [dict create]
    foreach pin $::switchPins {
        lassign $pin layer name left bottom
        set tap 0
        if {$name eq "VREFL" || [regexp {^TAP(\d+)$} $name -> tap]} {
            dict lappend rows [expr {$tap / 16}] [list $bottom $layer $tap]
        }
    }
    set wrong {}
    set first {}
    dict for {row entries} $rows {
        set order [lmap entry [lsort -index 0 -integer [lsort -index 1 $entries]] {lindex $entry 2}]
        set expected {}
        for {set j 0} {$j < 16} {incr j} {
            lappend expected [expr {16 * $row + ($row % 2 ? 15 - $j : $j)}]
        }
        if {$order ne $expected} {
            lappend wrong $row
        }
        lappend first [lindex $order 0]
    }
    list [dict size $rows] $wrong [lrange $first 0 3]
} -result {16 {} {0 31 32 63}}

test layout-switches-rows {each tree lies at the height of its row in the string} -body {
    set pitch [dict get [::ocodacsizer::layout::stringGeometry $::layoutSpec] pitchY]
    set wrong {}
    foreach device $::switchDevices {
        lassign $device - name x y
        regexp {^R(\d+)} $name -> row
        set bottom [expr {([::ocodacsizer::strplan::placeOfRow 16 $row] + 1) * $pitch}]
        if {$y <= $bottom || $y >= $bottom + $pitch} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test layout-switches-short-pitch {rows too short for a strip fail with one line} -body {
    set spec [::ocodacsizer::spec::withUnit $::layoutSpec {width 2.85 length 0.5} short]
    ::ocodacsizer::layout::switchesScript $spec $::switchSizing
} -returnCodes error -result {the switch strip needs 6.350 um of height, more than the row pitch of 5.660 um}

test layout-switches-short-switch {a switch shorter than the kit allows fails the layout command} -body {
    set folder [scratchDir]
    set sizing [file join $folder sizing.tcl]
    set text [ReadFile $::sizingUnit]
    ::ocodacsizer::output::writeText $sizing [string map {"switch       {width 0.5 length 0.5}" "switch       {width 0.5 length 0.3}"} $text]
    lassign [runTool layout -sizing $sizing -out [file join $folder out]] code output errors
    list $code $errors [file exists [file join $folder out]] [glob -nocomplain -tails -directory $folder *.stage*]
} -cleanup {
    file delete -force $folder
} -result {1 {ocodacsizer: error: switch length '0.3' is below the kit's least 0.5 um
} 0 {}}

test layout-switches-gds {the layout command writes the switch array's GDS and script} -body {
    lassign [sharedLayout] folder code output errors
    set gds [file join $folder rdac8_switches.gds]
    list $code $errors [expr {[file isfile $gds] && [file size $gds] > 0}] \
            [file isfile [file join $folder rdac8_switches.tcl]] [regexp {rdac8_switches.gds \(} $output]
} -result {0 {} 1 1 1}

# ------------------------------------------------------------------------------
# Analog core
# ------------------------------------------------------------------------------

# Reads the subcell, gencell, expectBox, wire and pinOn lines of a core
# script in a safe interpreter; returns {subcells generated boxes wires
# pins}: subcells as {name cell x y}, generated as {generator name}, boxes
# and wires keyed by instance and net, wires as {layer left bottom right
# top} and pins as {layer name left bottom right top}.
proc coreShapes {text} {
    set reader [interp create -safe]
    $reader eval {
        set subcells {}
        set generated {}
        set boxes [dict create]
        set wires [dict create]
        set pins {}
        proc subcell {name cell x y} {
            lappend ::subcells [list $name $cell $x $y]
        }
        proc expectBox {name box} {
            dict set ::boxes $name $box
        }
        proc wire {net layer left bottom right top} {
            dict lappend ::wires $net [list $layer $left $bottom $right $top]
        }
        proc pinOn {layer name left bottom right top} {
            lappend ::pins [list $layer $name $left $bottom $right $top]
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^(subcell|expectBox|wire|pinOn) } $line]} {
            $reader eval $line
        } elseif {[regexp {^magic::gencell (\S+) (\S+) } $line -> generator name]} {
            $reader eval [list lappend generated [list $generator $name]]
        }
    }
    set result [$reader eval {list $subcells $generated $boxes $wires $pins}]
    interp delete $reader
    return $result
}

# Whether two rectangles of a route join: the same layer, or a via and
# a metal on either side of it, overlapping or touching
proc joined {one other} {
    set below {via1 metal1 via2 metal2 via3 metal3}
    set above {via1 metal2 via2 metal3 via3 metal4}
    lassign $one layer left bottom right top
    lassign $other otherLayer otherLeft otherBottom otherRight otherTop
    if {$left > $otherRight || $otherLeft > $right || $bottom > $otherTop || $otherBottom > $top} {
        return 0
    }
    if {$layer eq $otherLayer} {
        return 1
    }
    foreach {via metal} [concat $below $above] {
        if {($layer eq $via && $otherLayer eq $metal) || ($otherLayer eq $via && $layer eq $metal)} {
            return 1
        }
    }
    return 0
}

# Number of separate pieces in a list of route rectangles
proc pieces {rects} {
    set count [llength $rects]
    set piece {}
    for {set i 0} {$i < $count} {incr i} {
        lappend piece $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[lindex $piece $i] != [lindex $piece $j] && [joined [lindex $rects $i] [lindex $rects $j]]} {
                set from [lindex $piece $j]
                set to [lindex $piece $i]
                set piece [lmap value $piece {expr {$value == $from ? $to : $value}}]
            }
        }
    }
    return [llength [lsort -unique $piece]]
}

proc inside {point box} {
    lassign $point x y
    lassign $box left bottom right top
    return [expr {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top}]
}

set coreScriptText [::ocodacsizer::layout::coreScript $layoutSpec $switchSizing]
lassign [coreShapes $coreScriptText] coreSubcells coreGenerated coreBoxes coreWires corePins

test layout-core-subcells {the core holds one string, one switch array and one generated capacitor} -body {
    list [lmap subcell $::coreSubcells {lrange $subcell 0 1}] $::coreGenerated
} -result {{{XSTR rdac8_string} {XSW rdac8_switches}} {{sky130::sky130_fd_pr__cap_mim_m3_1 XCOUT}}}

test layout-core-taps {every tap is wired once, from its place in the string to its port on the switch array} -body {
    set stringPins [::ocodacsizer::layout::ScriptPins [::ocodacsizer::layout::stringScript $::layoutSpec] pin]
    set switchPins [::ocodacsizer::layout::ScriptPins $::switchScript pinOn]
    set switchX [lindex [lsearch -inline -index 0 $::coreSubcells XSW] 2]
    set units [dict get $::layoutSpec units]
    set wrong {}
    for {set tap 0} {$tap < $units} {incr tap} {
        set net [::ocodacsizer::strplan::tapNet $units $tap]
        set rects [expr {[dict exists $::coreWires $net] ? [dict get $::coreWires $net] : {}}]
        set from [::ocodacsizer::layout::Centre [dict get $stringPins $net]]
        set port [dict get $switchPins $net]
        set portBox [::ocodacsizer::layout::Shift [lrange $port 1 end] $switchX 0]
        set atString [llength [lmap rect $rects {expr {[inside $from [lrange $rect 1 end]] ? 1 : [continue]}}]]
        set atSwitch [llength [lmap rect $rects {
            expr {[lindex $rect 0] eq [lindex $port 0] && [overlaps [lrange $rect 1 end] $portBox] ? 1 : [continue]}
        }]]
        if {![llength $rects] || [pieces $rects] != 1 || !$atString || !$atSwitch} {
            lappend wrong $net
        }
    }
    set others [lsort [lmap net [dict keys $::coreWires] {expr {[regexp {^TAP\d+$} $net] ? [continue] : $net}}]]
    list $wrong $others
} -result {{} {C1 C1B C2 C2B C3 C3B VOUT VREFH VREFL VSS}}

test layout-core-edges {the column lines end at the core's top edge and the output bus at its bottom edge (R31)} -body {
    set g [::ocodacsizer::layout::coreGeometry $::layoutSpec $::switchSizing]
    lassign [dict get $g outline] - bottom - top
    set wrong {}
    foreach pin $::corePins {
        lassign $pin layer name - low - high
        if {[regexp {^C[0-9]B?$} $name] && ($layer ne "metal3" || $high != $top)} {
            lappend wrong $name
        }
        if {$name eq "VOUT" && ($layer ne "metal3" || $low != $bottom)} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test layout-core-shields {VREFL metal 3 runs on both sides of the output bus from the bottom edge past its top end, joined over it} -body {
    set g [::ocodacsizer::layout::coreGeometry $::layoutSpec $::switchSizing]
    set x [dict get $g voutX]
    set busHalf [expr {[dict get $g busWidth] / 2}]
    set space [dict get $g metal3Space]
    lassign [dict get [::ocodacsizer::layout::switchesGeometry $::layoutSpec $::switchSizing] busSpan] - busTop
    set shields [lmap rect [dict get $::coreWires VREFL] {expr {[lindex $rect 0] eq "metal3" ? [lrange $rect 1 end] : [continue]}}]
    set left [lsearch -inline -exact $shields [list [expr {$x - $busHalf - $space - [dict get $g shieldWidth]}] \
            [dict get $g busBottom] [expr {$x - $busHalf - $space}] [expr {$busTop + $space + [dict get $g shieldWidth]}]]]
    set right [lsearch -inline -exact $shields [list [expr {$x + $busHalf + $space}] [dict get $g busBottom] \
            [expr {$x + $busHalf + $space + [dict get $g shieldWidth]}] [expr {$busTop + $space + [dict get $g shieldWidth]}]]]
    set over [llength [lmap rect $shields {
        lassign $rect l b r t
        expr {$l <= $x - $busHalf - $space && $r >= $x + $busHalf + $space && $b == $busTop + $space ? 1 : [continue]}
    }]]
    list [llength $left] [llength $right] $over
} -result {4 4 1}

test layout-core-ports {every port of the core is labelled once on metal, in port order} -body {
    set names [lmap pin $::corePins {lindex $pin 1}]
    set layers [lsort -unique [lmap pin $::corePins {lindex $pin 0}]]
    list [expr {$names eq [::ocodacsizer::netlist::corePorts $::layoutSpec] ? "same" : $names}] $layers
} -result {same {metal1 metal2 metal3}}

test layout-core-capacitor {the output capacitor lies over the switch array, inside its deep n-well} -body {
    lassign [lsearch -inline -index 0 $::coreSubcells XSW] - - x y
    set well [::ocodacsizer::layout::Shift [dict get [::ocodacsizer::layout::switchesGeometry $::layoutSpec $::switchSizing] dnwell] $x $y]
    lassign [dict get $::coreBoxes XCOUT] left bottom right top
    lassign $well wellLeft wellBottom wellRight wellTop
    list [expr {$left > $wellLeft && $bottom > $wellBottom && $right < $wellRight && $top < $wellTop}] \
            [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}]
} -result {1 11.71 10.25}

test layout-core-short-pitch {rows too short for the core's metal 2 tracks fail with one line} -body {
    set spec [::ocodacsizer::spec::withUnit $::layoutSpec {width 2.85 length 1.4} short]
    ::ocodacsizer::layout::coreScript $spec $::switchSizing
} -returnCodes error -match glob -result {the core channel needs * um of metal 2 below the staircase, the row has * um}

test layout-core-gds {the layout command writes the core's GDS and script} -body {
    lassign [sharedLayout] folder code output errors
    set gds [file join $folder rdac8_core.gds]
    list $code $errors [expr {[file isfile $gds] && [file size $gds] > 0}] \
            [file isfile [file join $folder rdac8_core.tcl]] [regexp {rdac8_core.gds \(} $output]
} -result {0 {} 1 1 1}

# The string generator moved into lib/layout/ unchanged. Its outline at the
# test unit (2.85 um by 2 um) is the one that the generator gave before the
# move, at commit 761bf18.
test layout-string-outline-kept {the string keeps its outline after the move to lib/layout/} -body {
    lassign [::ocodacsizer::layout::stringArea [::ocodacsizer::layout::stringGeometry [testSpec]]] width height
    list [format %.2f $width] [format %.2f $height]
} -result {73.46 132.48}

if {[info exists ::sharedLayout]} {
    file delete -force [lindex $::sharedLayout 0]
}
cleanupTests
