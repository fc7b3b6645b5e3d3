# ------------------------------------------------------------------------------
# switches.tcl     Magic script generator for the switch array
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::netlist
package require ocodacsizer::strplan
package provide ocodacsizer::layout::switches 1.0

namespace eval ::ocodacsizer::layout {
    namespace export switchesGeometry switchesScript switchesArea

    # least drawn sizes of the thick-oxide switch, um
    variable switchMinimum {width 0.42 length 0.5}

    # spacing, widths and offsets, um
    variable switchRules {
        deviceGap     0.32
        tapGap        0.31
        tapEvery      8
        tapWidth      0.80
        stubWidth     0.26
        via1Size      0.26
        via1Extra     0.03
        via2Size      0.28
        via2Extra     0.045
        trackWidth    0.14
        metalSpace    0.14
        lowerPitch    0.34
        upperPitch    0.35
        upperBase     0.35
        stairPitch    0.30
        stairWidth    0.15
        rowTrackGap   0.34
        edgeMargin    0.07
        lineWidth     0.40
        lineOffset    0.35
        busWidth      0.60
        barHeight     0.50
        wellMargin    0.50
        dnwellInside  1.60
        nwellOutside  0.40
        ntapInset     0.20
        ntapWidth     0.80
        ringGap       1.00
        ringWidth     0.80
        contactWidth  0.40
        pinLength     0.50
        pinMargin     0.50
        capMargin     0.80
        capSpace      1.40
    }

    # cap_mim_m3_1 from Magic's generator, um: the bottom plate runs past
    # the capm by 0.2 on three sides and by 1.66 on the right, where its
    # metal 4 contact strip stands, and the top plate starts 0.395 inside
    # the cell. The core places the output capacitor over the first tree
    # level, capMargin inside the deep n-well and capSpace clear of the
    # first column line.
    variable capShape {
        left    0.20
        right   1.66
        bottom  0.20
        top     0.20
        plate   0.395
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Pads of a switch drawn by the kit generator without a guard ring and turned
# by 90 degrees, so its channel runs vertically: one diffusion pad above the
# gate, one below, and a gate contact on each side. Lengths in internal
# units from the device centre. The offsets are those of the generator's
# drawing; the script checks the box of the first device of each size.
proc ::ocodacsizer::layout::SwitchShape {width length} {
    variable switchMinimum
    foreach {what value} [list width $width length $length] {
        if {![string is double -strict $value] || $value < [dict get $switchMinimum $what]} {
            error "switch $what '$value' is below the kit's least [dict get $switchMinimum $what] um"
        }
    }
    return [dict create \
            width      $width \
            length     $length \
            halfX      [U [expr {$width / 2 + 0.44}]] \
            halfY      [U [expr {$length / 2 + 0.29}]] \
            padInner   [U [expr {$length / 2 + 0.03}]] \
            gateInner  [U [expr {$width / 2 + 0.16}]] \
            gateHalf   [U [expr {$length / 2 - 0.02}]]]
}

# Places of the tap columns and switches of a strip, left to right: a tap
# column, the levels of the tree in turn with a tap column between levels
# and inside long ones, the row switch and a closing tap column.
proc ::ocodacsizer::layout::StripItems {levels} {
    variable switchRules
    set every [dict get $switchRules tapEvery]
    set items [list tap]
    for {set level 1} {$level <= $levels} {incr level} {
        if {$level > 1} {
            lappend items [list tap $level]
        }
        set count [expr {1 << ($levels - $level + 1)}]
        for {set index 0} {$index < $count} {incr index} {
            if {$index > 0 && $index % $every == 0} {
                lappend items tap
            }
            lappend items [list switch $level $index]
        }
    }
    lappend items rowswitch tap
    return $items
}

# All lengths of the returned dictionary are in Magic internal units.
proc ::ocodacsizer::layout::switchesGeometry {spec sizing} {
    variable switchRules
    foreach entry {switch rowSwitch} {
        if {![dict exists $sizing $entry width] || ![dict exists $sizing $entry length]} {
            error "the sizing has no $entry width and length"
        }
    }
    set string [stringGeometry $spec]
    set plan [dict get $string plan]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set levels [::ocodacsizer::netlist::Levels $columns]

    set g [dict create]
    dict for {key value} $switchRules {
        dict set g $key [expr {$key eq "tapEvery" ? $value : [U $value]}]
    }
    set switch    [SwitchShape [dict get $sizing switch width] [dict get $sizing switch length]]
    set rowSwitch [SwitchShape [dict get $sizing rowSwitch width] [dict get $sizing rowSwitch length]]
    dict set g switch $switch
    dict set g rowSwitch $rowSwitch
    dict set g levels $levels
    dict set g rows $rows
    dict set g columns $columns
    dict set g pitch [dict get $string pitchY]
    dict set g plan $plan
    dict set g spec $spec

    # places along a strip, the first tap column at 0
    set halfX [expr {max([dict get $switch halfX], [dict get $rowSwitch halfX])}]
    set devicePitch [expr {2 * $halfX + [dict get $g deviceGap]}]
    set tapPitch [expr {$halfX + [dict get $g tapGap] + [dict get $g tapWidth] / 2}]
    set places {}
    set x 0
    set previous ""
    foreach item [StripItems $levels] {
        set kind [lindex $item 0]
        if {$previous ne ""} {
            incr x [expr {$kind eq "tap" || $previous eq "tap" ? $tapPitch : $devicePitch}]
        }
        lappend places [concat $item $x]
        set previous $kind
    }
    # The first tree level is widened where the output capacitor over it
    # would reach the first column line; only short strips need it.
    set tapHalf [expr {[dict get $g tapWidth] / 2}]
    set capRoom 0
    if {[dict exists $sizing outputCap width]} {
        set capRight [expr {-$tapHalf - [dict get $g wellMargin] - [dict get $g dnwellInside] \
                + [dict get $g capMargin] + [CapBox [dict get $sizing outputCap] width]}]
        set firstLine ""
        foreach place $places {
            if {[lindex $place 0] eq "tap" && [llength $place] == 3} {
                set firstLine [lindex $place end]
                break
            }
        }
        if {$firstLine eq ""} {
            error "the switch strip has no column line"
        }
        set lineLeft [expr {$firstLine - [dict get $g lineOffset] - [dict get $g busWidth] / 2}]
        set short [expr {$capRight + [dict get $g capSpace] - $lineLeft}]
        if {$short > 0} {
            set capRoom [expr {2 * (($short + 1) / 2)}]
            set widened {}
            set moving 0
            foreach place $places {
                if {[lindex $place 0] eq "tap" && [llength $place] == 3} {
                    set moving 1
                }
                lappend widened [expr {$moving ? [lreplace $place end end [expr {[lindex $place end] + $capRoom}]] : $place}]
            }
            set places $widened
        }
    }
    dict set g capRoom $capRoom
    dict set g devicePitch $devicePitch
    dict set g places $places

    # rings outward from the isolated p-well
    set lastTap [lindex $places end end]
    set isoLeft  [expr {-$tapHalf - [dict get $g wellMargin]}]
    set isoRight [expr {$lastTap + $tapHalf + [dict get $g wellMargin]}]
    set pitch [dict get $g pitch]
    set barBottom [expr {$pitch - [dict get $g edgeMargin] - [dict get $g barHeight]}]
    set barTop    [expr {($rows + 1) * $pitch + [dict get $g edgeMargin] + [dict get $g barHeight]}]
    set isoBottom [expr {$barBottom - [dict get $g wellMargin]}]
    set isoTop    [expr {$barTop + [dict get $g wellMargin]}]
    set iso [list $isoLeft $isoBottom $isoRight $isoTop]
    set dnwell [Grow $iso [dict get $g dnwellInside]]
    set nwell [Grow $dnwell [dict get $g nwellOutside]]
    set ntap [Grow $dnwell [expr {-[dict get $g ntapInset]}]]
    set guard [Grow $nwell [expr {[dict get $g ringGap] + [dict get $g ringWidth]}]]
    set outline [Grow $guard [dict get $g pinMargin]]

    # cell origin at the left edge; rows keep the string's heights
    set shift [expr {-[lindex $outline 0]}]
    dict set g places [lmap place $places {lreplace $place end end [expr {[lindex $place end] + $shift}]}]
    foreach name {iso dnwell nwell ntap guard outline} {
        set box [set $name]
        dict set g $name [list [expr {[lindex $box 0] + $shift}] [lindex $box 1] \
                [expr {[lindex $box 2] + $shift}] [lindex $box 3]]
    }
    dict set g barBottom $barBottom
    dict set g barTop $barTop

    # vertical lines: column lines over the tap column that opens their
    # level, the output bus over the row switches
    set lines [dict create]
    foreach place [dict get $g places] {
        if {[lindex $place 0] eq "tap" && [llength $place] == 3} {
            set bit [expr {[lindex $place 1] - 1}]
            set x [lindex $place end]
            dict set lines C$bit [expr {$x - [dict get $g lineOffset]}]
            dict set lines C${bit}B [expr {$x + [dict get $g lineOffset]}]
        } elseif {[lindex $place 0] eq "rowswitch"} {
            dict set lines VOUT [lindex $place end]
        }
    }
    dict set g lines $lines

    # The column lines start at the first strip and leave at the top edge,
    # so none runs beside the output bus below the strips; the bus leaves
    # at the bottom edge.
    set linesTop [expr {($rows + 1) * $pitch}]
    dict set g columnSpan [list $pitch [lindex [dict get $g outline] 3]]
    dict set g busSpan [list [lindex [dict get $g outline] 1] $linesTop]

    StripBands g
    return $g
}

# Width or height of the output capacitor's cell, internal units
proc ::ocodacsizer::layout::CapBox {capacitor side} {
    variable capShape
    foreach key {width length} {
        if {![dict exists $capacitor $key] || ![string is double -strict [dict get $capacitor $key]]
                || [dict get $capacitor $key] <= 0} {
            error "the sizing's output capacitor has no $key above 0"
        }
    }
    switch -- $side {
        width  {return [U [expr {[dict get $capacitor width] + [dict get $capShape left] + [dict get $capShape right]}]]}
        height {return [U [expr {[dict get $capacitor length] + [dict get $capShape bottom] + [dict get $capShape top]}]]}
        default {error "capacitor side '$side' is not width or height"}
    }
}

proc ::ocodacsizer::layout::Grow {box by} {
    lassign $box left bottom right top
    return [list [expr {$left - $by}] [expr {$bottom - $by}] [expr {$right + $by}] [expr {$top + $by}]]
}

# Heights inside a strip, from its bottom edge: the lower routing slots,
# the row of switches with the two leaf select tracks through it, then the
# tap staircase over the leaves and the upper routing slots beside it.
# Fails when they do not fit in a row pitch of the string.
proc ::ocodacsizer::layout::StripBands {gName} {
    upvar 1 $gName g
    set pitch [dict get $g pitch]
    set switch [dict get $g switch]
    set half [expr {[dict get $g via1Size] / 2}]
    set landing [expr {$half + [dict get $g via1Extra]}]

    # slots each band needs; rows of both directions are routed
    set lowerCount 1
    set upperCount 1
    foreach row {0 1} {
        set routes [StripRoutes $g $row]
        set lowerCount [expr {max($lowerCount, [dict get $routes lowerCount])}]
        set upperCount [expr {max($upperCount, [dict get $routes upperCount])}]
    }
    set stairCount [expr {([dict get $g columns] + 1) / 2}]

    set lowerFirst [expr {[dict get $g edgeMargin] + $landing}]
    set lowerLast  [expr {$lowerFirst + ($lowerCount - 1) * [dict get $g lowerPitch]}]
    set least [expr {$lowerLast + [dict get $g trackWidth] / 2 + [dict get $g metalSpace] + $half + [dict get $g rowTrackGap]}]

    # staircase clears the via landings on the leaf pads
    set padTop [expr {[dict get $switch padInner] + [dict get $g via1Extra] + [dict get $g via1Size] + [dict get $g via1Extra]}]
    set stairBase [expr {$padTop + [dict get $g metalSpace] + [dict get $g stairWidth] / 2}]
    set stairTop [expr {$stairBase + ($stairCount - 1) * [dict get $g stairPitch] + [dict get $g stairWidth] / 2}]
    set via2Half [expr {[dict get $g via2Size] / 2}]
    set upperBase [expr {max([dict get $g upperBase], [dict get $switch padInner], [dict get $g rowSwitch padInner])}]
    set upperTop [expr {$upperBase + ($upperCount - 1) * [dict get $g upperPitch] + max($landing, $via2Half)}]
    set most [expr {$pitch - [dict get $g edgeMargin] - max($stairTop, $upperTop)}]
    if {$most < $least} {
        variable grid
        error [format "the switch strip needs %.3f um of height, more than the row pitch of %.3f um" \
                [expr {($pitch + $least - $most) * $grid}] [expr {$pitch * $grid}]]
    }

    # row centre halfway between its limits; the first upper slot stays
    # over the top pads of longer switches
    set centre [expr {($least + $most) / 2}]
    set padInner [expr {max([dict get $switch padInner], [dict get $g rowSwitch padInner])}]
    dict set g rowY $centre
    dict set g lowerTop $lowerLast
    dict set g stairBase [expr {$centre + $stairBase}]
    dict set g upperFirst [expr {$centre + max([dict get $g upperBase], $padInner)}]
    dict set g trueTrack $centre
    dict set g complementTrack [expr {$centre - [dict get $g rowTrackGap]}]
}

# ------------------------------------------------------------------------------
# Routing of a strip
# ------------------------------------------------------------------------------

# Nets of one strip as terminals on its two routing bands. A terminal is
# {x kind shape}: pad lands on the diffusion pad of a switch of that shape,
# gate on its right gate contact, line on a vertical metal 3 line, and edge
# runs the track to the right edge of the cell. Level k of the tree takes
# its child on the top pad when k is odd, so the nodes alternate between
# the bands. The leaves and their select lines are drawn apart.
proc ::ocodacsizer::layout::StripNets {g row} {
    set levels [dict get $g levels]
    set lines [::ocodacsizer::netlist::rowLines [dict get $g spec] $row]
    set gateOffset [expr {[dict get $g switch gateInner] + [dict get $g stubWidth] / 2}]
    set rowGateOffset [expr {[dict get $g rowSwitch gateInner] + [dict get $g stubWidth] / 2}]
    set edge [lindex [dict get $g outline] 2]
    set bands [dict create upper {} lower {}]

    foreach place [dict get $g places] {
        set x [lindex $place end]
        switch -- [lindex $place 0] {
            switch {
                lassign $place - level index
                if {$level == 1} {
                    Terminal bands lower N1_[expr {$index / 2}] [list $x pad switch]
                    continue
                }
                set child N[expr {$level - 1}]_$index
                set parent [expr {$level == $levels ? "ROOT" : "N${level}_[expr {$index / 2}]"}]
                set childBand [expr {$level % 2 ? "upper" : "lower"}]
                set parentBand [expr {$level % 2 ? "lower" : "upper"}]
                Terminal bands $childBand $child [list $x pad switch]
                Terminal bands $parentBand $parent [list $x pad switch]
                set gate [lindex $lines [expr {2 * ($level - 1) + ($index % 2 ? 0 : 1)}]]
                Terminal bands upper $gate [list [expr {$x + $gateOffset}] gate switch]
            }
            rowswitch {
                set rootBand [expr {$levels % 2 ? "lower" : "upper"}]
                set outBand  [expr {$levels % 2 ? "upper" : "lower"}]
                Terminal bands $rootBand ROOT [list $x pad rowSwitch]
                Terminal bands $outBand VOUT [list $x pad rowSwitch] [list $x line]
                Terminal bands upper SEL$row [list [expr {$x + $rowGateOffset}] gate rowSwitch] [list $edge edge]
            }
        }
    }
    dict for {net x} [dict get $g lines] {
        if {$net ne "VOUT"} {
            Terminal bands upper $net [list $x line]
        }
    }
    return $bands
}

proc ::ocodacsizer::layout::Terminal {bandsName band net args} {
    upvar 1 $bandsName bands
    set nets [dict get $bands $band]
    dict lappend nets $net {*}$args
    dict set bands $band $nets
}

# Left-edge channel routing of a band: each net takes the first slot that
# is free over its whole span. Returns {slots count}, slots mapping each
# net to {slot left right terminals}.
proc ::ocodacsizer::layout::Channel {g nets} {
    set reach [dict create \
            pad  [expr {[dict get $g via1Size] / 2 + [dict get $g via1Extra]}] \
            gate [expr {[dict get $g via1Size] / 2 + [dict get $g via1Extra]}] \
            line [expr {[dict get $g via2Size] / 2 + [dict get $g via2Extra]}] \
            edge 0]
    set spans {}
    dict for {net terminals} $nets {
        set left ""
        set right ""
        foreach terminal $terminals {
            lassign $terminal x kind
            set low [expr {$x - [dict get $reach $kind]}]
            set high [expr {$x + [dict get $reach $kind]}]
            set left [expr {$left eq "" ? $low : min($left, $low)}]
            set right [expr {$right eq "" ? $high : max($right, $high)}]
        }
        lappend spans [list $net $left $right $terminals]
    }
    set ends {}
    set slots [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net left right terminals
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + [dict get $g metalSpace] > $left} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $slot $right
        }
        dict set slots $net [list $slot $left $right $terminals]
    }
    return [list $slots [llength $ends]]
}

proc ::ocodacsizer::layout::StripRoutes {g row} {
    set bands [StripNets $g $row]
    lassign [Channel $g [dict get $bands upper]] upper upperCount
    lassign [Channel $g [dict get $bands lower]] lower lowerCount
    return [dict create upper $upper upperCount $upperCount lower $lower lowerCount $lowerCount]
}

proc ::ocodacsizer::layout::switchesArea {g} {
    variable grid
    lassign [dict get $g outline] left bottom right top
    return [list [expr {($right - $left) * $grid}] [expr {($top - $bottom) * $grid}]]
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::switchesScript {spec sizing} {
    set g [switchesGeometry $spec $sizing]
    set cell "[dict get $spec name]_switches"
    set model [dict get $::ocodacsizer::netlist::models nfet]
    set rows [dict get $g rows]
    set pitch [dict get $g pitch]
    set cellBottom [lindex [dict get $g outline] 1]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the switch array"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from [dict get $spec name]; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [SwitchesProcs]
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "load $cell -silent"
    lappend out ""

    # switch devices
    lappend out "# switch devices"
    set sizes {}
    foreach {name entry} {switchCell switch rowCell rowSwitch} {
        set size [list [format %g [dict get $g $entry width]] [format %g [dict get $g $entry length]]]
        if {[dict exists $sizes $size]} {
            lappend out "set $name \$[dict get $sizes $size]"
            continue
        }
        dict set sizes $size $name
        lappend out "set params \[sky130::${model}_defaults\]"
        lappend out "dict set params w [lindex $size 0]"
        lappend out "dict set params l [lindex $size 1]"
        lappend out "dict set params guard 0"
        lappend out "box 0 0 0 0"
        lappend out "magic::gencell sky130::$model PROTO {*}\$params"
        lappend out "select cell PROTO"
        lappend out "set $name \[instance list celldef\]"
        lappend out "delete"
        lappend out "select clear"
    }
    lappend out ""

    # wells and rings
    lappend out "# deep n-well, n-well ring on VDDA and p+ guard ring on VSS"
    lappend out "rect dnwell {*}[dict get $g dnwell]"
    lassign [dict get $g nwell] nl nb nr nt
    lassign [dict get $g iso] il ib ir it
    lappend out "rect nwell $nl $nb $nr $ib"
    lappend out "rect nwell $nl $it $nr $nt"
    lappend out "rect nwell $nl $ib $il $it"
    lappend out "rect nwell $ir $ib $nr $it"
    lappend out "rect pwell {*}[dict get $g iso]"
    lappend out "tapRing {*}[dict get $g ntap] [dict get $g ntapWidth] [dict get $g contactWidth] mvnsubdiff mvnsubdiffcont {right}"
    lappend out "tapRing {*}[dict get $g guard] [dict get $g ringWidth] [dict get $g contactWidth] mvpsubdiff mvpsubdiffcont {bottom top right}"
    lappend out ""

    # taps of the isolated p-well
    lappend out "# p-well tap columns and their bars to the guard ring"
    set barBottom [dict get $g barBottom]
    set barTop [dict get $g barTop]
    set barHeight [dict get $g barHeight]
    set tapHalf [expr {[dict get $g tapWidth] / 2}]
    set contactHalf [expr {[dict get $g contactWidth] / 2}]
    set contactInset [expr {$tapHalf - $contactHalf}]
    set tapXs {}
    foreach place [dict get $g places] {
        if {[lindex $place 0] eq "tap"} {
            lappend tapXs [lindex $place end]
        }
    }
    lassign [dict get $g guard] - guardBottom - guardTop
    foreach x $tapXs {
        set left [expr {$x - $tapHalf}]
        set right [expr {$x + $tapHalf}]
        lappend out "rect mvpsubdiff $left $barBottom $right $barTop"
        lappend out "rect locali $left $barBottom $right $barTop"
        lappend out "rect mvpsubdiffcont [expr {$x - $contactHalf}] [expr {$barBottom + $contactInset}] [expr {$x + $contactHalf}] [expr {$barTop - $contactInset}]"
        lappend out "rect metal1 $left $guardBottom $right [expr {$barBottom + $barHeight}]"
        lappend out "rect metal1 $left [expr {$barTop - $barHeight}] $right $guardTop"
        foreach low [list $barBottom [expr {$barTop - $barHeight}]] {
            lappend out "rect viali [expr {$x - $contactHalf}] [expr {$low + $contactInset / 2}] [expr {$x + $contactHalf}] [expr {$low + $barHeight - $contactInset / 2}]"
        }
    }
    set barLeft [expr {[lindex $tapXs 0] - $tapHalf}]
    set barRight [expr {[lindex $tapXs end] + $tapHalf}]
    lappend out "rect metal1 $barLeft $barBottom $barRight [expr {$barBottom + $barHeight}]"
    lappend out "rect metal1 $barLeft [expr {$barTop - $barHeight}] $barRight $barTop"
    lappend out ""

    # vertical lines: the column lines from the first strip to the top
    # edge, the output bus from the bottom edge to the last strip
    lappend out "# column lines and output bus"
    set pins [dict create]
    lassign [dict get $g columnSpan] linesBottom cellTop
    lassign [dict get $g busSpan] - linesTop
    dict for {net x} [dict get $g lines] {
        if {$net eq "VOUT"} {
            set half [expr {[dict get $g busWidth] / 2}]
            lappend out "rect metal3 [expr {$x - $half}] $cellBottom [expr {$x + $half}] $linesTop"
            dict set pins $net [list metal3 [expr {$x - $half}] $cellBottom [expr {$x + $half}] [expr {$cellBottom + [dict get $g pinLength]}]]
        } else {
            set half [expr {[dict get $g lineWidth] / 2}]
            lappend out "rect metal3 [expr {$x - $half}] $linesBottom [expr {$x + $half}] $cellTop"
            dict set pins $net [list metal3 [expr {$x - $half}] [expr {$cellTop - [dict get $g pinLength]}] [expr {$x + $half}] $cellTop]
        }
    }
    lappend out ""

    # strips, each at the height of its row in the string
    set checked {}
    for {set row 0} {$row < $rows} {incr row} {
        set gridRow [expr {[::ocodacsizer::strplan::placeOfRow $rows $row] + 1}]
        set y0 [expr {$gridRow * $pitch}]
        lappend out "# row $row at grid row $gridRow"
        foreach line [StripLines $g $row $y0 pins] {
            lappend out $line
            if {[string match "device *" $line]} {
                lassign $line - cellName name x y
                if {$cellName ni $checked} {
                    set shape [dict get $g [dict get {switchCell switch rowCell rowSwitch} $cellName]]
                    set halfX [dict get $shape halfX]
                    set halfY [dict get $shape halfY]
                    lappend out "expectBox $name {[expr {$x - $halfX}] [expr {$y - $halfY}] [expr {$x + $halfX}] [expr {$y + $halfY}]}"
                    lappend checked $cellName
                }
            }
        }
        lappend out ""
    }

    # supply pins
    set pinHalf [expr {[dict get $g pinLength] / 2}]
    set x [lindex $tapXs 0]
    dict set pins VSS [list metal1 [expr {$x - $pinHalf}] $guardBottom [expr {$x + $pinHalf}] [expr {$guardBottom + 2 * $pinHalf}]]
    lassign [dict get $g ntap] - ntapBottom ntapRight ntapTop
    set y [expr {($ntapBottom + $ntapTop) / 2}]
    set x [expr {$ntapRight - [dict get $g ntapWidth] / 2}]
    dict set pins VDDA [list metal1 [expr {$x - $pinHalf}] [expr {$y - $pinHalf}] [expr {$x + $pinHalf}] [expr {$y + $pinHalf}]]

    lappend out "# pins"
    foreach port [::ocodacsizer::netlist::switchesPorts $spec] {
        lappend out "pinOn [lindex [dict get $pins $port] 0] $port {*}[lrange [dict get $pins $port] 1 end]"
    }
    lappend out ""

    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}

# Script lines of one strip: its switches, the tap staircase over the
# leaves, the leaf select tracks through the row and the two routed bands.
# Adds the strip's pins to the dictionary named by pinsName.
proc ::ocodacsizer::layout::StripLines {g row y0 pinsName} {
    upvar 1 $pinsName pins
    set spec [dict get $g spec]
    set taps [::ocodacsizer::netlist::rowTaps $spec $row]
    set lines [::ocodacsizer::netlist::rowLines $spec $row]
    set switch [dict get $g switch]
    set rowY [expr {$y0 + [dict get $g rowY]}]
    set stub [expr {[dict get $g stubWidth] / 2}]
    set viaHalf [expr {[dict get $g via1Size] / 2}]
    set landing [expr {$viaHalf + [dict get $g via1Extra]}]
    set padInner [dict get $switch padInner]
    set gateHalf [dict get $switch gateHalf]
    set gateOffset [expr {[dict get $switch gateInner] + $stub}]
    set trackHalf [expr {[dict get $g trackWidth] / 2}]
    lassign [dict get $g outline] cellLeft - cellRight
    set out {}

    # switches
    foreach place [dict get $g places] {
        set x [lindex $place end]
        switch -- [lindex $place 0] {
            switch {
                lassign $place - level index
                lappend out "device switchCell R${row}S${level}_$index $x $rowY"
            }
            rowswitch {
                lappend out "device rowCell R${row}W $x $rowY"
            }
        }
    }

    # tap staircase: the tap of a leaf farther right runs higher, so no
    # track crosses another's drop; even leaves on metal 1, odd on metal 2
    set stairHalf [expr {[dict get $g stairWidth] / 2}]
    set trueGates {}
    set complementGates {}
    foreach place [dict get $g places] {
        if {[lindex $place 0] ne "switch" || [lindex $place 1] != 1} {
            continue
        }
        set index [lindex $place 2]
        set x [lindex $place end]
        set y [expr {$y0 + [dict get $g stairBase] + ($index / 2) * [dict get $g stairPitch]}]
        set layer [expr {$index % 2 ? "metal2" : "metal1"}]
        set padLow [expr {$rowY + $padInner}]
        lappend out "rect $layer $cellLeft [expr {$y - $stairHalf}] [expr {$x + $stub}] [expr {$y + $stairHalf}]"
        lappend out "rect $layer [expr {$x - $stub}] $padLow [expr {$x + $stub}] [expr {$y + $stairHalf}]"
        if {$index % 2} {
            lappend out "rect metal1 [expr {$x - $stub}] $padLow [expr {$x + $stub}] [expr {$padLow + 2 * $landing}]"
            lappend out "rect via1 [expr {$x - $viaHalf}] [expr {$padLow + $landing - $viaHalf}] [expr {$x + $viaHalf}] [expr {$padLow + $landing + $viaHalf}]"
            lappend trueGates [expr {$x + $gateOffset}]
        } else {
            lappend complementGates [expr {$x - $gateOffset}]
        }
        dict set pins [lindex $taps $index] [list $layer $cellLeft [expr {$y - $stairHalf}] \
                [expr {$cellLeft + [dict get $g pinLength]}] [expr {$y + $stairHalf}]]
    }

    # leaf select tracks: the true line on the right gate contacts of odd
    # leaves, the complement on the left contacts of even ones
    foreach net [lrange $lines 0 1] y [list [dict get $g trueTrack] [dict get $g complementTrack]] xs [list $trueGates $complementGates] {
        set y [expr {$y0 + $y}]
        set left [expr {[lindex $xs 0] - $landing}]
        lappend out "rect metal2 $left [expr {$y - $trackHalf}] $cellRight [expr {$y + $trackHalf}]"
        foreach x $xs {
            lappend out "rect metal1 [expr {$x - $stub}] [expr {min($y - $landing, $rowY - $gateHalf)}] [expr {$x + $stub}] [expr {$rowY + $gateHalf}]"
            lappend out {*}[Via1 $x $y $g]
        }
        dict set pins $net [list metal2 [expr {$cellRight - [dict get $g pinLength]}] [expr {$y - $trackHalf}] $cellRight [expr {$y + $trackHalf}]]
    }

    # routed bands
    set routes [StripRoutes $g $row]
    foreach band {upper lower} {
        dict for {net route} [dict get $routes $band] {
            lassign $route slot left right terminals
            if {$band eq "upper"} {
                set y [expr {$y0 + [dict get $g upperFirst] + $slot * [dict get $g upperPitch]}]
            } else {
                set y [expr {$y0 + [dict get $g lowerTop] - $slot * [dict get $g lowerPitch]}]
            }
            lappend out "rect metal2 $left [expr {$y - $trackHalf}] $right [expr {$y + $trackHalf}]"
            foreach terminal $terminals {
                lassign $terminal x kind shape
                switch -- $kind {
                    pad {
                        set inner [dict get $g $shape padInner]
                        if {$band eq "upper"} {
                            lappend out "rect metal1 [expr {$x - $stub}] [expr {$rowY + $inner}] [expr {$x + $stub}] [expr {$y + $landing}]"
                        } else {
                            lappend out "rect metal1 [expr {$x - $stub}] [expr {$y - $landing}] [expr {$x + $stub}] [expr {$rowY - $inner}]"
                        }
                        lappend out {*}[Via1 $x $y $g]
                    }
                    gate {
                        set half [dict get $g $shape gateHalf]
                        lappend out "rect metal1 [expr {$x - $stub}] [expr {$rowY - $half}] [expr {$x + $stub}] [expr {$y + $landing}]"
                        lappend out {*}[Via1 $x $y $g]
                    }
                    line {
                        set via2Half [expr {[dict get $g via2Size] / 2}]
                        set reach [expr {$via2Half + [dict get $g via2Extra]}]
                        lappend out "rect metal2 [expr {$x - $reach}] [expr {$y - $via2Half}] [expr {$x + $reach}] [expr {$y + $via2Half}]"
                        lappend out "rect via2 [expr {$x - $via2Half}] [expr {$y - $via2Half}] [expr {$x + $via2Half}] [expr {$y + $via2Half}]"
                    }
                    edge {
                        dict set pins $net [list metal2 [expr {$x - [dict get $g pinLength]}] [expr {$y - $trackHalf}] $x [expr {$y + $trackHalf}]]
                    }
                }
            }
        }
    }
    return $out
}

# Via 1 at x y: the metal 1 landing runs along the stub, the metal 2 pad
# along the track.
proc ::ocodacsizer::layout::Via1 {x y g} {
    set half [expr {[dict get $g via1Size] / 2}]
    set extra [expr {$half + [dict get $g via1Extra]}]
    return [list \
            "rect metal1 [expr {$x - $half}] [expr {$y - $extra}] [expr {$x + $half}] [expr {$y + $extra}]" \
            "rect metal2 [expr {$x - $extra}] [expr {$y - $half}] [expr {$x + $extra}] [expr {$y + $half}]" \
            "rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]"]
}

# Procedures of the switch array script, after those of the string's
proc ::ocodacsizer::layout::SwitchesProcs {} {
    return [string trim {
proc device {cellName name x y} {
    upvar #0 $cellName cell
    select clear
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y 90
    identify $name
    select clear
}

proc tapRing {left bottom right top width contact diffusion cut metalSides} {
    set edges [dict create \
        bottom [list $left $bottom $right [expr {$bottom + $width}]] \
        top    [list $left [expr {$top - $width}] $right $top] \
        left   [list $left $bottom [expr {$left + $width}] $top] \
        right  [list [expr {$right - $width}] $bottom $right $top]]
    set inset [expr {($width - $contact) / 2}]
    dict for {side edge} $edges {
        lassign $edge l b r t
        rect $diffusion $l $b $r $t
        rect locali $l $b $r $t
        set hole [list [expr {$l + $inset}] [expr {$b + $inset}] [expr {$r - $inset}] [expr {$t - $inset}]]
        rect $cut {*}$hole
        if {$side in $metalSides} {
            rect metal1 $l $b $r $t
            rect viali {*}$hole
        }
    }
}

proc pinOn {layer name left bottom right top} {
    rect $layer $left $bottom $right $top
    box $left $bottom $right $top
    label $name c $layer
    port make
}
}]
}
