# ------------------------------------------------------------------------------
# string.tcl     Magic script generator for the resistor string
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::strplan
package require ocodacsizer::netlist
package provide ocodacsizer::layout 1.0

namespace eval ::ocodacsizer::layout {
    namespace export stringGeometry stringScript runMagic

    # Magic internal unit with magscale 1 2
    variable grid 0.005

    # res_high_po contact head of the kit generator, um
    variable headLength 2.16
    variable bodyTrim   0.16

    # spacing, widths and offsets, um
    variable rules {
        unitGap       0.48
        rowGap        1.00
        strapHeight   1.00
        strapInset    0.20
        fingerHeight  1.00
        via1Height    1.20
        via1Margin    0.50
        via2Size      1.20
        stubHeight    1.40
        trackWidth    1.40
        trackPitch    2.40
        trackOffset   1.60
        ringGap       1.50
        ringWidth     0.80
        contactWidth  0.40
        pinSize       0.50
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::U {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

# All lengths of the returned dictionary are in Magic internal units.
proc ::ocodacsizer::layout::stringGeometry {spec} {
    variable headLength
    variable bodyTrim
    variable rules

    set plan [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set rows    [dict get $plan rows]
    set columns [dict get $plan columns]

    set g [dict create]
    dict for {key value} $rules {
        dict set g $key [U $value]
    }
    dict set g unitWidth  [U [dict get $spec unit width]]
    dict set g via1Width  [U [expr {max(0.26, [dict get $spec unit width] - [dict get $rules via1Margin])}]]
    dict set g unitHeight [U [expr {[dict get $spec unit length] - $bodyTrim + 2 * $headLength}]]
    dict set g head       [U $headLength]
    dict set g pitchX     [expr {[dict get $g unitWidth] + [dict get $g unitGap]}]
    dict set g pitchY     [expr {[dict get $g unitHeight] + [dict get $g rowGap]}]

    # array edges, dummies included
    dict set g arrayRight [expr {($columns + 2) * [dict get $g pitchX] - [dict get $g unitGap]}]
    dict set g arrayTop   [expr {($rows + 2) * [dict get $g pitchY] - [dict get $g rowGap]}]

    # jumper tracks beside the array
    set trackList [::ocodacsizer::strplan::tracks [dict get $plan jumpers]]
    set count [dict create left 0 right 0]
    foreach jumper [dict get $plan jumpers] track $trackList {
        set side [lindex $jumper 3]
        dict set count $side [expr {max([dict get $count $side], $track + 1)}]
    }
    dict set g trackList $trackList
    foreach side {left right} {
        set extent [expr {[dict get $count $side] == 0 ? 0 :
                [dict get $g trackOffset] + ([dict get $count $side] - 1) * [dict get $g trackPitch]
                + [dict get $g trackWidth] / 2}]
        dict set g ${side}Extent $extent
    }

    # substrate ring, inner edges
    dict set g ringLeft   [expr {-[dict get $g leftExtent] - [dict get $g ringGap]}]
    dict set g ringRight  [expr {[dict get $g arrayRight] + [dict get $g rightExtent] + [dict get $g ringGap]}]
    dict set g ringBottom [expr {-[dict get $g ringGap]}]
    dict set g ringTop    [expr {[dict get $g arrayTop] + [dict get $g ringGap]}]

    dict set g plan $plan
    return $g
}

proc ::ocodacsizer::layout::UnitOrigin {g gridRow gridColumn} {
    return [list [expr {$gridColumn * [dict get $g pitchX]}] [expr {$gridRow * [dict get $g pitchY]}]]
}

# Centre of a unit's head, bottom or top.
proc ::ocodacsizer::layout::HeadCentre {g gridRow gridColumn end} {
    lassign [UnitOrigin $g $gridRow $gridColumn] x y
    set x [expr {$x + [dict get $g unitWidth] / 2}]
    if {$end eq "bottom"} {
        set y [expr {$y + [dict get $g head] / 2}]
    } else {
        set y [expr {$y + [dict get $g unitHeight] - [dict get $g head] / 2}]
    }
    return [list $x $y]
}

proc ::ocodacsizer::layout::Box {x y width height} {
    return [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
            [expr {$x - $width / 2 + $width}] [expr {$y - $height / 2 + $height}]]
}

proc ::ocodacsizer::layout::stringArea {g} {
    set ring [dict get $g ringWidth]
    set width  [expr {[dict get $g ringRight] - [dict get $g ringLeft] + 2 * $ring}]
    set height [expr {[dict get $g ringTop] - [dict get $g ringBottom] + 2 * $ring}]
    variable grid
    return [list [expr {$width * $grid}] [expr {$height * $grid}]]
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::stringScript {spec} {
    set g [stringGeometry $spec]
    set plan [dict get $g plan]
    set rows    [dict get $plan rows]
    set columns [dict get $plan columns]
    set cell "[dict get $spec name]_string"
    set model [dict get $spec unit model]
    set length [format %g [dict get $spec unit length]]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the resistor string"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from [dict get $spec name]; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "load $cell -silent"
    lappend out ""

    # unit device
    lappend out "# unit device"
    lappend out "set params \[sky130::${model}_defaults\]"
    lappend out "dict set params l $length"
    lappend out "dict set params guard 0"
    lappend out "box 0 0 0 0"
    lappend out "magic::gencell sky130::$model R0C0 {*}\$params"
    lappend out "select cell R0C0"
    lappend out "set unitCell \[instance list celldef\]"
    lappend out "expectBox R0C0 {0 0 [dict get $g unitWidth] [dict get $g unitHeight]}"
    lappend out "select clear"
    lappend out ""

    # placement
    lappend out "# units and dummies"
    set places {}
    foreach unit [dict get $plan units] {
        lappend places [lrange $unit 1 2]
    }
    foreach dummy [dict get $plan dummies] {
        lappend places $dummy
    }
    foreach place [lsort -integer -index 1 [lsort -integer -index 0 $places]] {
        lassign $place gridRow gridColumn
        if {$gridRow == 0 && $gridColumn == 0} {
            continue
        }
        lassign [UnitOrigin $g $gridRow $gridColumn] x y
        lappend out "place R${gridRow}C${gridColumn} $x $y"
    }
    lappend out ""

    # joins within rows
    lappend out "# joins within rows"
    set byUnit [dict create]
    foreach unit [dict get $plan units] {
        dict set byUnit [lindex $unit 0] $unit
    }
    set pins [dict create]
    set total [dict get $plan total]
    for {set tap 1} {$tap < $total} {incr tap} {
        set lower [dict get $byUnit [expr {$tap - 1}]]
        set upper [dict get $byUnit $tap]
        lassign $lower - rowA columnA - - risingA
        lassign $upper - rowB columnB
        if {$tap % $columns == 0} {
            continue
        }
        set end [expr {$risingA ? "top" : "bottom"}]
        lassign [HeadCentre $g $rowA $columnA $end] xA y
        lassign [HeadCentre $g $rowB $columnB $end] xB
        set half [expr {[dict get $g unitWidth] / 2 - [dict get $g strapInset]}]
        set left  [expr {min($xA, $xB) - $half}]
        set right [expr {max($xA, $xB) + $half}]
        set halfHeight [expr {[dict get $g strapHeight] / 2}]
        lappend out "rect metal1 $left [expr {$y - $halfHeight}] $right [expr {$y + $halfHeight}]"
        dict set pins TAP$tap [list [expr {($xA + $xB) / 2}] $y]
    }
    lappend out ""

    # row ends and jumpers
    lappend out "# row ends and jumpers"
    foreach unit [dict get $plan units] {
        lassign $unit index gridRow gridColumn fromNet toNet
        set j [expr {$index % $columns}]
        if {$j == 0} {
            dict set pins $fromNet [HeadCentre $g $gridRow $gridColumn bottom]
        }
        if {$index == $total - 1} {
            dict set pins $toNet [HeadCentre $g $gridRow $gridColumn bottom]
        }
    }
    foreach jumper [dict get $plan jumpers] track [dict get $g trackList] {
        lassign $jumper net fromRow toRow side
        if {$side eq "right"} {
            set column $columns
            set trackX [expr {[dict get $g arrayRight] + [dict get $g trackOffset] + $track * [dict get $g trackPitch]}]
        } else {
            set column 1
            set trackX [expr {-[dict get $g trackOffset] - $track * [dict get $g trackPitch]}]
        }
        set ends {}
        foreach gridRow [list $fromRow $toRow] {
            lassign [HeadCentre $g $gridRow $column bottom] x y
            lappend ends $y
            set halfStub [expr {[dict get $g stubHeight] / 2}]
            lappend out "rect via1 {*}[Box $x $y [dict get $g via1Width] [dict get $g via1Height]]"
            lappend out "rect metal2 [expr {min($x, $trackX) - $halfStub}] [expr {$y - $halfStub}] [expr {max($x, $trackX) + $halfStub}] [expr {$y + $halfStub}]"
            lappend out "rect via2 {*}[Box $trackX $y [dict get $g via2Size] [dict get $g via2Size]]"
        }
        set halfTrack [expr {[dict get $g trackWidth] / 2}]
        set low  [expr {min([lindex $ends 0], [lindex $ends 1]) - $halfTrack}]
        set high [expr {max([lindex $ends 0], [lindex $ends 1]) + $halfTrack}]
        lappend out "rect metal3 [expr {$trackX - $halfTrack}] $low [expr {$trackX + $halfTrack}] $high"
    }
    lappend out ""

    # substrate ring
    set ringWidth [dict get $g ringWidth]
    set outerLeft   [expr {[dict get $g ringLeft] - $ringWidth}]
    set outerRight  [expr {[dict get $g ringRight] + $ringWidth}]
    set outerBottom [expr {[dict get $g ringBottom] - $ringWidth}]
    set outerTop    [expr {[dict get $g ringTop] + $ringWidth}]

    # dummies to the ring
    lappend out "# dummies to VSS"
    set halfFinger [expr {[dict get $g fingerHeight] / 2}]
    foreach dummy [dict get $plan dummies] {
        lassign $dummy gridRow gridColumn
        if {$gridRow == 0 || $gridRow == $rows + 1} {
            continue
        }
        foreach end {bottom top} {
            lassign [HeadCentre $g $gridRow $gridColumn $end] x y
            if {$gridColumn == 0} {
                lappend out "rect metal1 $outerLeft [expr {$y - $halfFinger}] $x [expr {$y + $halfFinger}]"
            } else {
                lappend out "rect metal1 $x [expr {$y - $halfFinger}] $outerRight [expr {$y + $halfFinger}]"
            }
        }
    }
    foreach gridRow [list 0 [expr {$rows + 1}]] {
        foreach end {bottom top} {
            lassign [HeadCentre $g $gridRow 0 $end] - y
            lappend out "rect metal1 $outerLeft [expr {$y - $halfFinger}] $outerRight [expr {$y + $halfFinger}]"
        }
    }
    lappend out ""

    lappend out "# substrate ring"
    lappend out "ring $outerLeft $outerBottom $outerRight $outerTop $ringWidth [dict get $g contactWidth]"
    lappend out ""

    # pins in port order
    lappend out "# pins"
    dict set pins VSS [list [expr {$outerLeft + $ringWidth / 2}] [expr {([dict get $g ringBottom] + [dict get $g ringTop]) / 2}]]
    foreach port [::ocodacsizer::netlist::stringPorts $plan] {
        lassign [dict get $pins $port] x y
        lappend out "pin $port {*}[Box $x $y [dict get $g pinSize] [dict get $g pinSize]]"
    }
    lappend out ""

    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}

# Procedures at the head of every generated script.
proc ::ocodacsizer::layout::ScriptProcs {} {
    return [string trim {
proc place {name x y} {
    global unitCell
    select clear
    box $x $y $x $y
    getcell $unitCell
    identify $name
    select clear
}

proc rect {layer left bottom right top} {
    box $left $bottom $right $top
    paint $layer
}

proc expectBox {name expected} {
    select cell $name
    set found [box values]
    if {$found ne $expected} {
        error "$name spans $found, the generator expects $expected"
    }
}

proc ring {left bottom right top width contact} {
    set edges [list \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top] \
        [list $left $bottom [expr {$left + $width}] $top] \
        [list [expr {$right - $width}] $bottom $right $top]]
    set inset [expr {($width - $contact) / 2}]
    foreach edge $edges {
        lassign $edge l b r t
        rect psubdiff $l $b $r $t
        rect locali $l $b $r $t
        rect metal1 $l $b $r $t
        set cut [list [expr {$l + $inset}] [expr {$b + $inset}] [expr {$r - $inset}] [expr {$t - $inset}]]
        rect psubdiffcont {*}$cut
        rect viali {*}$cut
    }
}

proc pin {name left bottom right top} {
    rect metal1 $left $bottom $right $top
    box $left $bottom $right $top
    label $name c metal1
    port make
}
}]
}

proc ::ocodacsizer::layout::ScriptEnd {} {
    return [string trim {
if {$status} {
    puts stderr "LAYOUT FAILED: $message"
    exit 2
}
puts "LAYOUT DONE"
quit -noprompt
}]
}

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

# Runs a generated script in its own folder; the script must print LAYOUT DONE
# and leave the named GDS behind.
proc ::ocodacsizer::layout::runMagic {kit folder script gds} {
    if {[auto_execok magic] eq ""} {
        error "magic not found on PATH"
    }
    set rcfile [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file isfile $rcfile]} {
        error "Magic start-up file $rcfile not found"
    }
    set log [file join $folder magic.log]
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec timeout 900 magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >"$4" 2>&1} \
                sh $folder $rcfile [file tail $script] $log
    } message]
    set text ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set failed [regexp -line {^LAYOUT FAILED: (.*)$} $text -> reason]
    if {$failed} {
        error "Magic could not draw the layout: $reason"
    }
    if {$status} {
        error "Magic stopped: [lindex [split $message \n] 0] (log $log)"
    }
    if {![regexp -line {^LAYOUT DONE$} $text]} {
        error "Magic did not finish the script (log $log)"
    }
    if {![file isfile [file join $folder $gds]]} {
        error "Magic wrote no $gds (log $log)"
    }
}
