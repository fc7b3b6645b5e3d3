# ------------------------------------------------------------------------------
# core.tcl     Magic script generator for the analog core
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::switches
package require ocodacsizer::netlist
package require ocodacsizer::strplan
package provide ocodacsizer::layout::core 1.0

namespace eval ::ocodacsizer::layout {
    namespace export coreGeometry coreScript coreArea

    # spacing, widths and offsets, um
    variable coreRules {
        metal2Width     0.14
        metal2Space     0.14
        metal4Width     0.33
        metal4Pitch     0.70
        via1Size        0.26
        via1Extra       0.03
        via2Size        0.28
        via2Extra       0.045
        via3Size        0.32
        stackWidth      0.40
        stackHeight     0.64
        channelMargin   0.60
        verticalPitch   0.70
        verticalWidth   0.34
        verticalReach   0.20
        verticalLeast   0.75
        jogLeast        0.70
        portOverlap     0.50
        referenceWidth  0.30
        metal3Space     0.30
        linkWidth       0.60
        linkOverlap     0.10
        outWidth        1.00
        outGap          0.50
        outDepth        0.80
        shieldWidth     0.40
        pinLength       0.50
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Pins of a generated script, read by running its pin lines with the given
# command name in a safe interpreter. Returns a dictionary from the pin name
# to the remaining words.
proc ::ocodacsizer::layout::ScriptPins {text command} {
    set reader [interp create -safe]
    $reader eval {set pins [dict create]}
    $reader eval [list proc $command {args} {
        global pins
        if {[llength $args] == 6} {
            dict set pins [lindex $args 1] [concat [lindex $args 0] [lrange $args 2 end]]
        } else {
            dict set pins [lindex $args 0] [lrange $args 1 end]
        }
    }]
    foreach line [split $text \n] {
        if {[string match "$command *" $line]} {
            $reader eval $line
        }
    }
    set pins [$reader eval {set pins}]
    interp delete $reader
    return $pins
}

proc ::ocodacsizer::layout::Centre {box} {
    lassign $box left bottom right top
    return [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
}

# Places of the string, channel, switch array and capacitor, and the route
# of every tap. All lengths in Magic internal units.
proc ::ocodacsizer::layout::coreGeometry {spec sizing} {
    variable coreRules
    variable grid

    set s [stringGeometry $spec]
    set w [switchesGeometry $spec $sizing]
    set columns [dict get $s plan columns]
    set g [dict create]
    dict for {key value} $coreRules {
        dict set g $key [U $value]
    }
    dict set g pitch [dict get $s pitchY]
    dict set g stairWidth [dict get $w stairWidth]
    dict set g ringWidth [dict get $s ringWidth]
    dict set g guardWidth [dict get $w ringWidth]

    # string, channel and switch array
    set ring [dict get $s ringWidth]
    set stringBox [list [expr {[dict get $s ringLeft] - $ring}] [expr {[dict get $s ringBottom] - $ring}] \
            [expr {[dict get $s ringRight] + $ring}] [expr {[dict get $s ringTop] + $ring}]]
    set channelLeft [lindex $stringBox 2]
    set firstX [expr {$channelLeft + [dict get $g channelMargin]}]
    set switchX [expr {$firstX + ($columns - 1) * [dict get $g verticalPitch] + [dict get $g channelMargin]}]
    set switchOutline [Shift [dict get $w outline] $switchX 0]
    dict set g stringBox $stringBox
    dict set g channelLeft $channelLeft
    dict set g switchX $switchX
    dict set g switchOutline $switchOutline
    dict set g dnwell [Shift [dict get $w dnwell] $switchX 0]
    dict set g switchGuard [Shift [dict get $w guard] $switchX 0]
    dict set g outline [list [lindex $stringBox 0] [expr {min([lindex $stringBox 1], [lindex $switchOutline 1])}] \
            [lindex $switchOutline 2] [expr {max([lindex $stringBox 3], [lindex $switchOutline 3])}]]

    # pins of both cells
    set stringPins [ScriptPins [stringScript $spec] pin]
    set switchPins [dict map {name pin} [ScriptPins [switchesScript $spec $sizing] pinOn] {
        lreplace $pin 1 end {*}[Shift [lrange $pin 1 end] $switchX 0]
    }]
    dict set g stringPins $stringPins
    dict set g switchPins $switchPins

    # Metal 2 tracks run between the jumper stubs and the staircase of the
    # strip, 8 to a row at a pitch just over the least, so each pad at the
    # end of a track sits a little above it, clear of the track below.
    set count [expr {$columns / 2}]
    set width2 [dict get $g metal2Width]
    set half2 [expr {$width2 / 2}]
    set space [dict get $g metal2Space]
    set via2Half [expr {[dict get $g via2Size] / 2}]
    set stairHalf [expr {[dict get $w stairWidth] / 2}]
    set outOffset [expr {max(0, $via2Half + $space + $stairHalf - [dict get $w stairPitch])}]
    set portLow [expr {[dict get $w stairBase] - $stairHalf}]
    set low [expr {[dict get $s head] / 2 + [dict get $s stubHeight] / 2 + $space + $half2}]
    set high [expr {min($portLow, [dict get $w stairBase] + $outOffset - $via2Half) - $space - $half2}]
    set trackPitch [expr {($high - $low) / ($count - 1)}]
    set inOffset [expr {max(0, $via2Half + $space + $half2 - $trackPitch)}]
    if {$trackPitch < $width2 + $space} {
        error [format "the core channel needs %.3f um of metal 2 below the staircase, the row has %.3f um" \
                [expr {(($count - 1) * ($width2 + $space) + $width2) * $grid}] \
                [expr {($high - $low + $width2) * $grid}]]
    }
    if {$high - $trackPitch + $inOffset + $via2Half + $space > $portLow} {
        error "the core channel's metal 2 pads reach the staircase of the switch strips"
    }
    set topStrap [expr {[dict get $s unitHeight] - [dict get $s head] / 2}]
    if {$high + $half2 + $space > $topStrap - $via2Half} {
        error "the core's metal 2 tracks reach the top straps of the string"
    }

    # routes, row by row
    set rows [dict get $s plan rows]
    set routes {}
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {([::ocodacsizer::strplan::placeOfRow $rows $row] + 1) * [dict get $g pitch]}]
        set taps {}
        set leaf 0
        foreach net [::ocodacsizer::netlist::rowTaps $spec $row] {
            lassign [Centre [dict get $stringPins $net]] x y
            lassign [Centre [lrange [dict get $switchPins $net] 1 end]] - portY
            lappend taps [dict create net $net row $row leaf $leaf y0 $y0 x $x y $y \
                    end [expr {$y - $y0 < [dict get $g pitch] / 2 ? "bottom" : "top"}] \
                    stub [expr {$net ne "VREFL" && $leaf == ($row % 2 ? $columns - 1 : 0)}] \
                    layer [lindex [dict get $switchPins $net] 0] portY $portY \
                    outPad [expr {$portY + $outOffset}] \
                    vertical [expr {$firstX + $leaf * [dict get $g verticalPitch]}]]
            incr leaf
        }

        # The channel takes the leaves left to right; with the string's taps
        # in the same order, a pad never meets a track that passes it.
        set xs [lmap tap $taps {dict get $tap x}]
        if {$xs ne [lsort -integer $xs]} {
            error "row $row: the string's taps do not run left to right in leaf order"
        }
        set ends [lmap tap $taps {dict get $tap end}]
        if {[llength [lsearch -all $ends bottom]] != $count} {
            error "row $row: [llength [lsearch -all $ends bottom]] taps on bottom straps, not $count"
        }

        # staircases: the farther left, the higher on metal 2 and the lower
        # on metal 4, so no track crosses another's drop
        set bottom 0
        set top 0
        foreach tap $taps {
            if {[dict get $tap end] eq "bottom"} {
                set track [expr {$y0 + $high - $bottom * $trackPitch}]
                dict set tap inLayer metal2
                dict set tap inPad [expr {$track + $inOffset}]
                incr bottom
            } else {
                set track [expr {$y0 + $topStrap - ($count - 1 - $top) * [dict get $g metal4Pitch]}]
                dict set tap inLayer metal4
                dict set tap inPad $track
                incr top
            }
            dict set tap track $track
            dict set tap jog [expr {[dict get $tap inLayer] eq "metal2" &&
                    [dict get $tap outPad] - [dict get $tap inPad] < [dict get $g jogLeast]}]
            lappend routes $tap
        }
    }
    dict set g routes $routes

    # capacitor in the lower left corner of the deep n-well, clear of the
    # column lines
    variable capShape
    foreach key {capMargin capSpace} {
        dict set g $key [dict get $w $key]
    }
    set capacitor [dict get $sizing outputCap]
    set capWidth [CapBox $capacitor width]
    set capHeight [CapBox $capacitor height]
    lassign [dict get $g dnwell] wellLeft wellBottom - wellTop
    set capLeft [expr {$wellLeft + [dict get $g capMargin]}]
    set capBottom [expr {$wellBottom + [dict get $g capMargin]}]
    set cap [list $capLeft $capBottom [expr {$capLeft + $capWidth}] [expr {$capBottom + $capHeight}]]
    set lineLeft [expr {[tcl::mathfunc::min {*}[dict values [dict get $w lines]]] - [dict get $w busWidth] / 2 + $switchX}]
    if {[lindex $cap 2] + [dict get $g capSpace] > $lineLeft || [lindex $cap 3] > $wellTop} {
        error "the output capacitor does not fit over the first tree level of the switch array"
    }
    dict set g cap $cap
    dict set g capPlate [U [dict get $capShape plate]]
    dict set g voutX [expr {[dict get $w lines VOUT] + $switchX}]

    # bottom plate link below the first row of the channel
    set firstRow [dict get [RouteOf $g VREFL] y0]
    set clear $firstRow
    foreach tap $routes {
        if {[dict get $tap y0] == $firstRow} {
            set clear [expr {min($clear, [dict get $tap inPad] - [dict get $g verticalReach])}]
        }
    }
    set linkY [expr {$capBottom + [dict get $g linkWidth]}]
    if {$linkY + [dict get $g linkWidth] / 2 + [dict get $g metal3Space] > $clear} {
        error "the capacitor's link to VREFL runs into the first row of the channel"
    }
    dict set g linkY $linkY

    # Output bus shields on VREFL: metal 3 on both sides of the bus from the
    # core's bottom edge to past the bus's top end, joined over it, and
    # a strap on the line of the bottom plate's link, across the plate to
    # the left shield, under the first strip and below the column lines.
    set busHalf [expr {[dict get $w busWidth] / 2}]
    set space [dict get $g metal3Space]
    set shieldWidth [dict get $g shieldWidth]
    set voutX [dict get $g voutX]
    set inner [expr {$busHalf + $space}]
    set outer [expr {$inner + $shieldWidth}]
    lassign [dict get $w busSpan] - busTop
    lassign [dict get $w columnSpan] columnBottom
    set coreBottom [lindex [dict get $g outline] 1]
    set shieldTop [expr {$busTop + $space + $shieldWidth}]
    dict set g shields [list \
        [list [expr {$voutX - $outer}] $coreBottom [expr {$voutX - $inner}] $shieldTop] \
        [list [expr {$voutX + $inner}] $coreBottom [expr {$voutX + $outer}] $shieldTop] \
        [list [expr {$voutX - $outer}] [expr {$busTop + $space}] [expr {$voutX + $outer}] $shieldTop]]
    set linkHalf [expr {[dict get $g linkWidth] / 2}]
    set strap [list $capLeft [expr {$linkY - $linkHalf}] \
            [expr {$voutX - $inner}] [expr {$linkY + $linkHalf}]]
    if {[lindex $strap 3] + $space > $columnBottom} {
        error "the shield strap to the capacitor runs into the column lines"
    }
    dict set g strap $strap
    set nearest [expr {$voutX - [tcl::mathfunc::max {*}[lmap {net x} [dict get $w lines] {
        expr {$net eq "VOUT" ? -1e9 : $x + $switchX}
    }]]}]
    if {$nearest - [dict get $w lineWidth] / 2 < $outer + $space} {
        error "the output bus shields leave no room to the nearest column line"
    }
    if {$shieldTop + $space > [lindex $switchOutline 3]} {
        error "the output bus shields run past the switch array's top"
    }
    dict set g busBottom $coreBottom
    dict set g busWidth [dict get $w busWidth]
    dict set g lineWidth [dict get $w lineWidth]
    dict set g lines [dict get $w lines]
    return $g
}

proc ::ocodacsizer::layout::RouteOf {g net} {
    foreach tap [dict get $g routes] {
        if {[dict get $tap net] eq $net} {
            return $tap
        }
    }
    error "no route for $net"
}

proc ::ocodacsizer::layout::Shift {box dx dy} {
    lassign $box left bottom right top
    return [list [expr {$left + $dx}] [expr {$bottom + $dy}] [expr {$right + $dx}] [expr {$top + $dy}]]
}

proc ::ocodacsizer::layout::coreArea {g} {
    variable grid
    lassign [dict get $g outline] left bottom right top
    return [list [expr {($right - $left) * $grid}] [expr {($top - $bottom) * $grid}]]
}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# Rectangle of a net, centred on x y
proc ::ocodacsizer::layout::Wire {net layer x y width height} {
    return "wire $net $layer [Box $x $y $width $height]"
}

proc ::ocodacsizer::layout::Span {net layer left bottom right top} {
    return "wire $net $layer [expr {min($left, $right)}] [expr {min($bottom, $top)}] [expr {max($left, $right)}] [expr {max($bottom, $top)}]"
}

# Script lines of one tap: its drop and track inside the string, its
# vertical in the channel and its run to the port of the switch strip.
proc ::ocodacsizer::layout::TapLines {g tap} {
    set net [dict get $tap net]
    set x [dict get $tap x]
    set y [dict get $tap y]
    set track [dict get $tap track]
    set vertical [dict get $tap vertical]
    set via1 [dict get $g via1Size]
    set via1Long [expr {$via1 + 2 * [dict get $g via1Extra]}]
    set via2 [dict get $g via2Size]
    set via2Long [expr {$via2 + 2 * [dict get $g via2Extra]}]
    set via3 [dict get $g via3Size]
    set width2 [dict get $g metal2Width]
    set width4 [dict get $g metal4Width]
    set half2 [expr {$width2 / 2}]
    set half4 [expr {$width4 / 2}]
    set out {}

    # string side
    if {[dict get $tap inLayer] eq "metal2"} {
        if {![dict get $tap stub]} {
            lappend out [Wire $net via1 $x $y $via1 $via1]
            lappend out [Wire $net metal2 $x $y $via1 $via1Long]
        }
        lappend out [Span $net metal2 [expr {$x - $half2}] $y [expr {$x + $half2}] [expr {$track + $half2}]]
        lappend out [Span $net metal2 [expr {$x - $half2}] [expr {$track - $half2}] $vertical [expr {$track + $half2}]]
    } else {
        lappend out [Wire $net via1 $x $y $via1 $via1]
        lappend out [Wire $net metal2 $x $y $via2Long $via2]
        lappend out [Wire $net via2 $x $y $via2 $via2]
        lappend out [Wire $net metal3 $x $y [dict get $g stackWidth] [dict get $g stackHeight]]
        lappend out [Wire $net via3 $x $y $via3 $via3]
        lappend out [Span $net metal4 [expr {$x - $half4}] [expr {$track - $half4}] [expr {$x + $half4}] [expr {$y + $half4}]]
        lappend out [Span $net metal4 [expr {$x - $half4}] [expr {$track - $half4}] [expr {$vertical + $half4}] [expr {$track + $half4}]]
    }

    # channel; at the foot of the staircase the pads of a metal 2 tap lie
    # too close for two vias, so they are joined on metal 2 instead
    set inPad [dict get $tap inPad]
    set outPad [dict get $tap outPad]
    set reach [dict get $g verticalReach]
    if {[dict get $tap jog]} {
        lappend out [Span $net metal2 [expr {$vertical - $via2Long / 2}] [expr {$inPad - $via2 / 2}] \
                [expr {$vertical + $via2Long / 2}] [expr {$outPad + $via2 / 2}]]
    } else {
        set low [expr {min($inPad, $outPad) - $reach}]
        set high [expr {max($inPad, $outPad) + $reach}]
        set high [expr {max($high, $low + [dict get $g verticalLeast])}]
        lappend out [Span $net metal3 [expr {$vertical - [dict get $g verticalWidth] / 2}] $low \
                [expr {$vertical + [dict get $g verticalWidth] / 2}] $high]
        if {[dict get $tap inLayer] eq "metal2"} {
            lappend out [Wire $net via2 $vertical $inPad $via2 $via2]
            lappend out [Wire $net metal2 $vertical $inPad $via2Long $via2]
        } else {
            lappend out [Wire $net via3 $vertical $inPad $via3 $via3]
        }
        lappend out [Wire $net via2 $vertical $outPad $via2 $via2]
        lappend out [Wire $net metal2 $vertical $outPad $via2Long $via2]
    }

    # run to the port
    set layer [dict get $tap layer]
    set portY [dict get $tap portY]
    set portHalf [expr {[dict get $g stairWidth] / 2}]
    if {$layer eq "metal1"} {
        lappend out [Wire $net via1 $vertical $outPad $via1 $via1]
        lappend out [Wire $net metal1 $vertical $outPad $via1Long $via1]
    }
    set run [list $vertical [expr {$portY - $portHalf}] \
            [expr {[dict get $g switchX] + [dict get $g portOverlap]}] [expr {$portY + $portHalf}]]
    lappend out [Span $net $layer {*}$run]

    # The tap's name goes on its run in the core's own cell, where an
    # extraction that does not match the schematic still finds it.
    if {$net ne "VREFL"} {
        lappend out "netLabel $net $layer [lindex $run 0] [lindex $run 1] [lindex $run 2] [lindex $run 3]"
    }
    return $out
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::coreScript {spec sizing} {
    set g [coreGeometry $spec $sizing]
    set name [dict get $spec name]
    set cell "${name}_core"
    set capacitor [dict get $sizing outputCap]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the analog core"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from $name; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [SwitchesProcs]
    lappend out [CoreProcs]
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "gds readonly true"
    lappend out "gds read ${name}_string.gds"
    lappend out "gds read ${name}_switches.gds"
    lappend out "load $cell -silent"
    lappend out ""

    # subcells
    lappend out "# string and switch array"
    lappend out "subcell XSTR ${name}_string 0 0"
    lappend out "subcell XSW ${name}_switches [dict get $g switchX] 0"
    lappend out "expectCorner XSW {[lrange [dict get $g switchOutline] 0 1]}"
    lappend out ""

    lappend out "# output capacitor"
    lassign [dict get $g cap] capLeft capBottom - capTop
    lappend out "set params \[sky130::[dict get $capacitor model]_defaults\]"
    lappend out "dict set params w [format %g [dict get $capacitor width]]"
    lappend out "dict set params l [format %g [dict get $capacitor length]]"
    lappend out "box $capLeft $capBottom $capLeft $capBottom"
    lappend out "magic::gencell sky130::[dict get $capacitor model] XCOUT {*}\$params"
    lappend out "expectBox XCOUT {[dict get $g cap]}"
    lappend out ""

    # taps
    foreach tap [dict get $g routes] {
        if {[dict get $tap leaf] == 0} {
            lappend out "# row [dict get $tap row]"
        }
        lappend out {*}[TapLines $g $tap]
    }
    lappend out ""

    # bottom plate to VREFL
    lappend out "# bottom plate to VREFL"
    set reference [RouteOf $g VREFL]
    set vertical [dict get $reference vertical]
    set linkY [dict get $g linkY]
    set linkHalf [expr {[dict get $g linkWidth] / 2}]
    set verticalHalf [expr {[dict get $g verticalWidth] / 2}]
    set inPad [dict get $reference inPad]
    lappend out [Span VREFL metal3 [expr {$vertical - $verticalHalf}] [expr {$linkY - $linkHalf}] \
            [expr {$vertical + $verticalHalf}] [expr {$inPad + [dict get $g verticalReach]}]]
    if {[dict get $reference jog]} {
        lappend out [Wire VREFL via2 $vertical $inPad [dict get $g via2Size] [dict get $g via2Size]]
    }
    lappend out [Span VREFL metal3 [expr {$vertical - $verticalHalf}] [expr {$linkY - $linkHalf}] \
            [expr {$capLeft + [dict get $g linkOverlap]}] [expr {$linkY + $linkHalf}]]
    lappend out ""

    # top plate to the output bus
    lappend out "# top plate to VOUT"
    set outHalf [expr {[dict get $g outWidth] / 2}]
    set stubX [expr {$capLeft + [dict get $g capPlate] + $outHalf}]
    set runBottom [expr {$capTop + [dict get $g outGap]}]
    set runTop [expr {$runBottom + [dict get $g linkWidth]}]
    set voutX [dict get $g voutX]
    lappend out [Span VOUT metal4 [expr {$stubX - $outHalf}] [expr {$capTop - [dict get $g capPlate] - [dict get $g outDepth]}] \
            [expr {$stubX + $outHalf}] $runTop]
    lappend out [Span VOUT metal4 [expr {$stubX - $outHalf}] $runBottom [expr {$voutX + $linkHalf}] $runTop]
    lappend out [Wire VOUT via3 $voutX [expr {($runBottom + $runTop) / 2}] [dict get $g via3Size] [dict get $g via3Size]]
    lappend out ""

    # output bus to the bottom edge, between its shields
    lappend out "# output bus to the bottom edge and its shields on VREFL"
    set busHalf [expr {[dict get $g busWidth] / 2}]
    set switchBottom [lindex [dict get $g switchOutline] 1]
    lappend out [Span VOUT metal3 [expr {$voutX - $busHalf}] [dict get $g busBottom] [expr {$voutX + $busHalf}] \
            [expr {$switchBottom + [dict get $g pinLength]}]]
    foreach shield [dict get $g shields] {
        lappend out [Span VREFL metal3 {*}$shield]
    }
    lappend out [Span VREFL metal3 {*}[dict get $g strap]]
    lappend out ""

    # column lines to the top edge
    lappend out "# column lines to the top edge"
    set coreTop [lindex [dict get $g outline] 3]
    set lineHalf [expr {[dict get $g lineWidth] / 2}]
    set pins [dict create]
    dict for {net x} [dict get $g lines] {
        if {$net eq "VOUT"} {
            continue
        }
        set x [expr {$x + [dict get $g switchX]}]
        set switchTop [lindex [dict get $g switchOutline] 3]
        if {$coreTop > $switchTop} {
            lappend out [Span $net metal3 [expr {$x - $lineHalf}] [expr {$switchTop - [dict get $g pinLength]}] [expr {$x + $lineHalf}] $coreTop]
        }
        dict set pins $net [list metal3 [expr {$x - $lineHalf}] [expr {$coreTop - [dict get $g pinLength]}] [expr {$x + $lineHalf}] $coreTop]
    }
    dict set pins VOUT [list metal3 [expr {$voutX - $busHalf}] [dict get $g busBottom] [expr {$voutX + $busHalf}] \
            [expr {[dict get $g busBottom] + [dict get $g pinLength]}]]
    lappend out ""

    # substrate rails between the string's ring and the guard ring
    lappend out "# VSS rails"
    set guardWidth [dict get $g guardWidth]
    lassign [dict get $g switchGuard] guardLeft guardBottom - guardTop
    set railRight [expr {$guardLeft + $guardWidth}]
    set railLeft [expr {[lindex [dict get $g stringBox] 2] - [dict get $g ringWidth]}]
    lappend out [Span VSS metal1 $railLeft $guardBottom $railRight [expr {$guardBottom + $guardWidth}]]
    lappend out [Span VSS metal1 $railLeft [expr {$guardTop - $guardWidth}] $railRight $guardTop]
    lappend out ""

    # references to the left edge, VREFL from the via of its tap
    lappend out "# VREFH and VREFL to the left edge"
    set edge [lindex [dict get $g stringBox] 0]
    set referenceHalf [expr {[dict get $g referenceWidth] / 2}]
    foreach net {VREFH VREFL} {
        lassign [Centre [dict get $g stringPins $net]] x y
        if {$net eq "VREFH"} {
            lappend out [Wire $net via1 $x $y [dict get $g via1Size] [dict get $g via1Size]]
        }
        lappend out [Span $net metal2 $edge [expr {$y - $referenceHalf}] [expr {$x + [dict get $g via1Size] / 2 + [dict get $g via1Extra]}] [expr {$y + $referenceHalf}]]
        dict set pins $net [list metal2 $edge [expr {$y - $referenceHalf}] [expr {$edge + [dict get $g pinLength]}] [expr {$y + $referenceHalf}]]
    }
    lappend out ""

    # pins
    set x [expr {[dict get $g channelLeft] + [dict get $g pinLength]}]
    dict set pins VSS [list metal1 $x $guardBottom [expr {$x + [dict get $g pinLength]}] [expr {$guardBottom + $guardWidth}]]
    lappend out "# pins"
    foreach port [::ocodacsizer::netlist::corePorts $spec] {
        if {![dict exists $pins $port]} {
            dict set pins $port [dict get $g switchPins $port]
        }
        lappend out "pinOn [lindex [dict get $pins $port] 0] $port [lrange [dict get $pins $port] 1 end]"
    }
    lappend out ""

    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}

# Procedures of the core script, after those of the string and switch array
proc ::ocodacsizer::layout::CoreProcs {} {
    return [string trim {
proc subcell {name cellName x y} {
    select clear
    box $x $y $x $y
    getcell $cellName child 0 0 parent $x $y
    identify $name
    select clear
}

proc expectCorner {name expected} {
    select cell $name
    set found [lrange [box values] 0 1]
    select clear
    if {$found ne $expected} {
        error "$name starts at $found, the generator expects $expected"
    }
}

proc wire {net layer left bottom right top} {
    rect $layer $left $bottom $right $top
}

proc netLabel {net layer left bottom right top} {
    box $left $bottom $right $top
    label $net c $layer
}
}]
}
