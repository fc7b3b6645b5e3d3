# ------------------------------------------------------------------------------
# strip.tcl     Magic script generator for the code-path strip
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::core
package require ocodacsizer::layout::gates
package require ocodacsizer::layout::bit
package require ocodacsizer::layout::drivers
package require ocodacsizer::layout::filter
package require ocodacsizer::netlist
package require ocodacsizer::strplan
package provide ocodacsizer::layout::strip 1.0

namespace eval ::ocodacsizer::layout {
    namespace export stripGeometry stripScript stripSize stripCheck blockArea

    # The strip runs, from the edge that faces the core: a jog zone that
    # brings each row's lines to the core's heights, the row gates at the
    # core's row pitch, channel A (select and leaf address lines), the
    # decoder with the filter above it, channel B (code bits and column
    # lines), the line drivers beside the slices of bits 0 up, and the
    # column of bit slices over the LOAD shifter, mirrored so that D and
    # LOAD enter on the far edge. Channels run one metal 3 vertical a net;
    # a channel's left side reaches it on metal 4 (A) or metal 2 (B), its
    # right side on metal 2 (A) or metal 4 (B), so the two sides never
    # meet on one metal.
    #
    # spacing, widths and offsets, um
    variable stripRules {
        metal2Width   0.14
        metal2Space   0.14
        metal2Pad     0.37
        metal3Width   0.30
        metal3Space   0.30
        metal4Width   0.30
        metal4Space   0.30
        metalPad      0.50
        via2Size      0.28
        via3Size      0.32
        via1Size      0.26
        strapWidth    0.42
        trackPitch    0.85
        trackMargin   1.30
        stackOffset   0.45
        jogEdge       0.75
        jogPitch      0.85
        jogMargin     0.55
        rowgateLead   5.23
        bitGap        3.00
        gapTrackQ     1.30
        gapTrackQB    2.20
        decoderBottom 10.00
        decoderClear  2.00
        filterGap     1.50
        filterRoute   0.75
        filterRiser   32.50
        trunkHeight   1.00
        trunkGap      1.00
        bottomGap     1.00
        pinLength     0.50
        coreGap       2.00
    }
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# A shape is {net layer left bottom right top} in internal units.
proc ::ocodacsizer::layout::SAdd {var net layer left bottom right top} {
    upvar 1 $var shapes
    if {$right <= $left || $top <= $bottom} {
        error "empty $layer shape of $net at $left $bottom $right $top"
    }
    lappend shapes [list $net $layer $left $bottom $right $top]
}

proc ::ocodacsizer::layout::SSquare {var net layer x y half} {
    upvar 1 $var shapes
    SAdd shapes $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical runs of a width, centred on y or x, with ends
# exactly at the given coordinates
proc ::ocodacsizer::layout::SRun {var net layer x1 x2 y width} {
    upvar 1 $var shapes
    set half [expr {$width / 2}]
    SAdd shapes $net $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc ::ocodacsizer::layout::SRise {var net layer x y1 y2 width} {
    upvar 1 $var shapes
    variable stripRules
    # a run between two pads closer than pad and space fills the notch
    set pad [U [dict get $stripRules metalPad]]
    if {$layer eq "metal3" && $width < $pad && abs($y2 - $y1) < 2 * $pad} {
        set width $pad
    }
    set half [expr {$width / 2}]
    SAdd shapes $net $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Via from metal 2 to metal 3 at x y; the metal 2 pad may sit above or
# below the via's centre line (shift in internal units)
proc ::ocodacsizer::layout::SVia2 {var g net x y {shift 0} {flat 0}} {
    upvar 1 $var shapes
    if {$flat} {
        # inside a cell: the pad no taller than the via, wider on its track
        set half [expr {[dict get $g via2Size] / 2}]
        set wide [expr {[dict get $g metal2Pad] / 2}]
        SAdd shapes $net metal2 [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}]
    } else {
        SSquare shapes $net metal2 $x [expr {$y + $shift}] [expr {[dict get $g metal2Pad] / 2}]
    }
    SSquare shapes $net via2 $x [expr {$y + $shift}] [expr {[dict get $g via2Size] / 2}]
    SSquare shapes $net metal3 $x [expr {$y + $shift}] [expr {[dict get $g metalPad] / 2}]
}

proc ::ocodacsizer::layout::SVia3 {var g net x y} {
    upvar 1 $var shapes
    SSquare shapes $net metal3 $x $y [expr {[dict get $g metalPad] / 2}]
    SSquare shapes $net via3 $x $y [expr {[dict get $g via3Size] / 2}]
    SSquare shapes $net metal4 $x $y [expr {[dict get $g metalPad] / 2}]
}

# A metal 2 pin at px py to a channel's metal 3 vertical at track: a stub
# to a stack at stack, then metal 4 to the track
proc ::ocodacsizer::layout::SPinToTrack {var g net px py stack track} {
    upvar 1 $var shapes
    SRun shapes $net metal2 $px $stack $py [dict get $g metal2Width]
    SVia2 shapes $g $net $stack $py
    SVia3 shapes $g $net $stack $py
    SRun shapes $net metal4 $stack $track $py [dict get $g metal4Width]
    SVia3 shapes $g $net $track $py
}

# Stack from a metal 1 rail to metal 3
proc ::ocodacsizer::layout::SRailStack {var g net x y} {
    upvar 1 $var shapes
    SSquare shapes $net via1 $x $y [expr {[dict get $g via1Size] / 2}]
    SVia2 shapes $g $net $x $y
}

# Least distance between two boxes; 0 where they touch or overlap
proc ::ocodacsizer::layout::BoxGap {a b} {
    lassign $a al ab ar at
    lassign $b bl bb br bt
    set dx [expr {max(0, max($bl - $ar, $al - $br))}]
    set dy [expr {max(0, max($bb - $at, $ab - $bt))}]
    if {$dx == 0 && $dy == 0} {
        return 0
    }
    if {$dx == 0} {
        return $dy
    }
    if {$dy == 0} {
        return $dx
    }
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# Spacing of the strip's own shapes: a list of {layer net-a box-a net-b
# box-b gap} for every pair of different nets on one metal closer than the
# metal's spacing. Shapes in buckets of 10 um, so the check stays linear.
proc ::ocodacsizer::layout::stripCheck {g shapes} {
    set spaces [dict create metal2 [dict get $g metal2Space] metal3 [dict get $g metal3Space] \
            metal4 [dict get $g metal4Space]]
    set size 2000
    set found {}
    dict for {layer space} $spaces {
        set buckets [dict create]
        set index 0
        set mine {}
        foreach shape $shapes {
            if {[lindex $shape 1] ne $layer} {
                continue
            }
            lassign $shape net - l b r t
            lappend mine $shape
            for {set i [expr {($l - $space) / $size}]} {$i <= ($r + $space) / $size} {incr i} {
                for {set j [expr {($b - $space) / $size}]} {$j <= ($t + $space) / $size} {incr j} {
                    dict lappend buckets "$i,$j" $index
                }
            }
            incr index
        }
        set seen [dict create]
        dict for {key members} $buckets {
            set count [llength $members]
            for {set m 0} {$m < $count} {incr m} {
                set a [lindex $members $m]
                lassign [lindex $mine $a] netA - al ab ar at
                for {set n [expr {$m + 1}]} {$n < $count} {incr n} {
                    set b [lindex $members $n]
                    lassign [lindex $mine $b] netB - bl bb br bt
                    if {$netA eq $netB} {
                        continue
                    }
                    set gap [BoxGap [list $al $ab $ar $at] [list $bl $bb $br $bt]]
                    if {$gap < $space && ![dict exists $seen "$a,$b"]} {
                        dict set seen "$a,$b" 1
                        lappend found [list $layer $netA [list $al $ab $ar $at] $netB [list $bl $bb $br $bt] $gap]
                    }
                }
            }
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Cells and their pins
# ------------------------------------------------------------------------------

# Pins of every cell that the strip places, in the cell's own units, and
# its box, rails to rails
proc ::ocodacsizer::layout::StripCells {spec sizing} {
    variable grid
    set name [dict get $spec name]
    set cells [dict create]
    foreach {cell size} [bitSizes $spec $sizing] {
        dict set cells $cell size [lmap um $size {U $um}]
    }
    foreach {cell size} [driverSizes $spec $sizing] {
        dict set cells $cell size [lmap um $size {U $um}]
    }
    dict set cells ${name}_decoder size [lmap um [decoderSize $spec $sizing] {U $um}]
    dict set cells ${name}_shifter pins [ScriptPins [cellScript $spec $sizing ${name}_shifter] pinOn]
    dict set cells ${name}_bit pins [ScriptPins [bitScript $spec $sizing] pinOn]
    foreach cell {coldriver leafdriver rowgate} {
        dict set cells ${name}_$cell pins [ScriptPins [driverScript $spec $sizing ${name}_$cell] pinOn]
    }
    dict set cells ${name}_decoder pins [ScriptPins [decoderScript $spec $sizing] pinOn]
    if {[::ocodacsizer::netlist::filtered $sizing]} {
        set f [filterGeometry $spec $sizing]
        lassign [dict get $f outline] left bottom right top
        if {$left != 0 || $bottom != 0} {
            error "the filter's outline does not start at its origin"
        }
        dict set cells ${name}_filter size [list $right $top]
        dict set cells ${name}_filter pins [ScriptPins [filterScript $spec $sizing] pinOn]
    }
    return $cells
}

# A placed instance: cell, orientation (N, V, H or R180), the lower left
# corner of its box, and its width and height
proc ::ocodacsizer::layout::Instance {cells cell name orient left bottom} {
    lassign [dict get $cells $cell size] width height
    return [dict create cell $cell name $name orient $orient left $left bottom $bottom width $width height $height]
}

# A cell's point in the strip's units
proc ::ocodacsizer::layout::PlacePoint {inst x y} {
    set left [dict get $inst left]
    set bottom [dict get $inst bottom]
    set width [dict get $inst width]
    set height [dict get $inst height]
    switch -- [dict get $inst orient] {
        N    {return [list [expr {$left + $x}] [expr {$bottom + $y}]]}
        V    {return [list [expr {$left + $x}] [expr {$bottom + $height - $y}]]}
        H    {return [list [expr {$left + $width - $x}] [expr {$bottom + $y}]]}
        R180 {return [list [expr {$left + $width - $x}] [expr {$bottom + $height - $y}]]}
    }
    error "unknown orientation [dict get $inst orient]"
}

proc ::ocodacsizer::layout::PlaceBox {inst box} {
    lassign $box l b r t
    lassign [PlacePoint $inst $l $b] x1 y1
    lassign [PlacePoint $inst $r $t] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Centre of a placed cell's pin
proc ::ocodacsizer::layout::PinAt {cells inst pin} {
    set cell [dict get $inst cell]
    if {![dict exists $cells $cell pins $pin]} {
        error "$cell has no pin $pin"
    }
    return [Centre [PlaceBox $inst [lrange [dict get $cells $cell pins $pin] 1 end]]]
}

# The rails of a placed gate-row cell: {net y} of the rail centres
proc ::ocodacsizer::layout::PlacedRails {inst rail low high} {
    set height [dict get $inst height]
    set half [expr {$rail / 2}]
    lassign [PlacePoint $inst 0 $half] - lowY
    lassign [PlacePoint $inst 0 [expr {$height - $half}]] - highY
    return [list $low $lowY $high $highY]
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Jog zone of one row: the rows' leaf lines and select from the row gate
# to the core's heights. Tries the orders of the three verticals and the
# sides of the pads until the row's own shapes keep their spacing.
proc ::ocodacsizer::layout::JogRow {g nets} {
    set orders {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}}
    set sides {0 1 -1}
    set best ""
    foreach order $orders {
        foreach s0 $sides {
            foreach s1 $sides {
                foreach s2 $sides {
                    foreach s3 $sides {
                        set shapes [JogShapes $g $nets $order [list $s0 $s1 $s2 $s3]]
                        if {![llength [stripCheck $g $shapes]]} {
                            return $shapes
                        }
                    }
                }
            }
        }
    }
    error "no order of the jog zone's verticals keeps the spacing of row [dict get [lindex $nets 0] row]"
}

# nets: three dicts of net, target {y0 y1} at the core edge, and either a
# metal 2 source {x y} at the row gate or a metal 4 select arriving at y
proc ::ocodacsizer::layout::JogShapes {g nets order sides} {
    set shapes {}
    set padHalf [expr {[dict get $g metal2Pad] / 2}]
    set w2 [dict get $g metal2Width]
    set w3 [dict get $g metal3Width]
    set w4 [dict get $g metal4Width]
    set side 0
    foreach net $nets slot $order {
        set x [expr {[dict get $g jogEdge] + $slot * [dict get $g jogPitch]}]
        set name [dict get $net net]
        lassign [dict get $net target] y0 y1
        # target pad above, below or on the line
        set shift [lindex $sides $side]
        incr side
        set yt [expr {($y0 + $y1) / 2}]
        set ty [expr {$shift > 0 ? $y0 + $padHalf : ($shift < 0 ? $y1 - $padHalf : $yt)}]
        SAdd shapes $name metal2 0 $y0 [expr {$x + $padHalf}] $y1
        SVia2 shapes $g $name $x $ty
        if {[dict exists $net select]} {
            set ys [dict get $net select]
            SVia3 shapes $g $name $x $ys
            SRun shapes $name metal4 $x [dict get $g jogReach] $ys $w4
        } else {
            lassign [dict get $net source] px ys
            set shift [lindex $sides $side]
            incr side
            set sy [expr {$ys + $shift * ($padHalf - $w2 / 2)}]
            SVia2 shapes $g $name $x $sy
            SRun shapes $name metal2 [expr {$x - $padHalf}] $px $ys $w2
            set ys $sy
        }
        SRise shapes $name metal3 $x $ty $ys $w3
    }
    return $shapes
}

# Places of every cell of the strip, and every shape of its own wiring
proc ::ocodacsizer::layout::stripGeometry {spec sizing} {
    variable stripRules
    set name [dict get $spec name]
    set g [dict create]
    dict for {key value} $stripRules {
        dict set g $key [U $value]
    }
    set cells [StripCells $spec $sizing]
    set filtered [::ocodacsizer::netlist::filtered $sizing]
    set supply [expr {$filtered ? "VDDF" : "VDDA"}]
    set rows [dict get $spec rows]
    set bits [dict get $spec bits]
    set levels [::ocodacsizer::netlist::Levels [dict get $spec columns]]
    set rowBits [::ocodacsizer::netlist::RowBits $spec]
    set r [gateRow 1 1 1]
    set rail [dict get $r railHeight]
    set overlap [expr {2 * [dict get $r tapBottom]}]
    set pad [dict get $g metalPad]
    set w2 [dict get $g metal2Width]
    set w3 [dict get $g metal3Width]
    set w4 [dict get $g metal4Width]
    set strap [dict get $g strapWidth]
    set pitch [dict get $g trackPitch]

    # the core's pins give the rows' heights and the strip's y frame
    set corePins [ScriptPins [coreScript $spec $sizing] pinOn]
    set rowPitch [dict get [stringGeometry $spec] pitchY]
    lassign [dict get $cells ${name}_rowgate size] gateWidth gateHeight
    if {$gateHeight > $rowPitch} {
        variable grid
        error [format "the row gate is %.2f um tall, over the core's row pitch of %.2f um" \
                [expr {$gateHeight * $grid}] [expr {$rowPitch * $grid}]]
    }

    set shapes {}
    set instances {}

    # ------------------------------------------------------------------
    # columns
    set jogWidth [expr {[dict get $g jogEdge] + 2 * [dict get $g jogPitch] + [dict get $g jogMargin]}]
    set gateX $jogWidth
    set channelA [expr {$gateX + $gateWidth}]
    dict set g jogReach [expr {$channelA + [dict get $g stackOffset]}]
    set countA [expr {$rows + 2}]
    set decoderX [expr {$channelA + 2 * [dict get $g trackMargin] + ($countA - 1) * $pitch}]
    lassign [dict get $cells ${name}_decoder size] decoderWidth decoderHeight
    set channelB [expr {$decoderX + $decoderWidth}]
    set countB [expr {2 + 2 * [llength $rowBits] + 2 * ($levels - 1)}]
    set driverX [expr {$channelB + 2 * [dict get $g trackMargin] + ($countB - 1) * $pitch}]
    lassign [dict get $cells ${name}_coldriver size] driverWidth
    set bitX [expr {$driverX + $driverWidth + [dict get $g bitGap]}]
    lassign [dict get $cells ${name}_bit size] bitWidth bitHeight
    set right [expr {$bitX + $bitWidth}]

    # ------------------------------------------------------------------
    # row gates at the core's row pitch, every second one upside down
    set firstLine [lindex [dict get $corePins LEAFB[::ocodacsizer::strplan::rowAtPlace $rows 0]] 2]
    set gateBase [expr {$firstLine - [dict get $g rowgateLead]}]
    set gates [dict create]
    for {set place 0} {$place < $rows} {incr place} {
        set row [::ocodacsizer::strplan::rowAtPlace $rows $place]
        set inst [Instance $cells ${name}_rowgate XG$row [expr {$place % 2 ? "V" : "N"}] $gateX \
                [expr {$gateBase + $place * $rowPitch}]]
        lappend instances $inst
        dict set gates $row $inst
    }
    set gateTop [expr {$gateBase + ($rows - 1) * $rowPitch + $gateHeight}]

    # fill between neighbours: rails and taps of one net
    for {set place 0} {$place < $rows - 1} {incr place} {
        set low [expr {$gateBase + $place * $rowPitch + $gateHeight}]
        set high [expr {$gateBase + ($place + 1) * $rowPitch}]
        set net [expr {$place % 2 ? "VSS" : $supply}]
        set tap [expr {$place % 2 ? "mvpsubdiff" : "mvnsubdiff"}]
        if {$high > $low} {
            SAdd shapes $net metal1 $gateX [expr {$low - $rail}] $channelA [expr {$high + $rail}]
            SAdd shapes $net $tap $gateX [expr {$low - [dict get $r tapTop]}] $channelA [expr {$high + [dict get $r tapTop]}]
            SAdd shapes $net locali $gateX [expr {$low - [dict get $r tapTop]}] $channelA [expr {$high + [dict get $r tapTop]}]
        }
    }

    # ------------------------------------------------------------------
    # decoder, upside down so that its address inputs face the upper
    # slices, with the filter above it; the address inputs stand above
    # the drivers' rows, so that the two sides of channel B never meet on
    # metal 2
    set trial [Instance $cells ${name}_decoder XDEC V $decoderX 0]
    set lowest [tcl::mathfunc::min {*}[lmap bit $rowBits {lindex [PinAt $cells $trial QB$bit] 1}] \
            {*}[lmap bit $rowBits {lindex [PinAt $cells $trial Q$bit] 1}]]
    set driversTop [expr {$levels * ($bitHeight - $overlap) + $bitHeight}]
    set decoderY [expr {max([dict get $g decoderBottom], $driversTop + [dict get $g decoderClear] - $lowest)}]
    set decoder [Instance $cells ${name}_decoder XDEC V $decoderX $decoderY]
    lappend instances $decoder
    set decoderTop [expr {$decoderY + $decoderHeight}]

    # ------------------------------------------------------------------
    # bit slices over the shifter, mirrored; drivers beside slices 0 up
    set rowStep [expr {$bitHeight - $overlap}]
    set slices {}
    set shifter [Instance $cells ${name}_shifter XSLOAD H \
            [expr {$right - [lindex [dict get $cells ${name}_shifter size] 0]}] 0]
    lappend instances $shifter
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {$bit + 1}]
        set inst [Instance $cells ${name}_bit XB$bit [expr {$level % 2 ? "R180" : "H"}] $bitX [expr {$level * $rowStep}]]
        lappend instances $inst
        lappend slices $inst
    }
    set columnTop [expr {$bits * $rowStep + $bitHeight}]
    set drivers {}
    for {set bit 0} {$bit < $levels} {incr bit} {
        set level [expr {$bit + 1}]
        set cell [expr {$bit == 0 ? "${name}_leafdriver" : "${name}_coldriver"}]
        set height [lindex [dict get $cells $cell size] 1]
        set bottom [expr {$level % 2 ? $level * $rowStep + $bitHeight - $height : $level * $rowStep}]
        set inst [Instance $cells $cell [expr {$bit == 0 ? "XA0" : "XC$bit"}] [expr {$level % 2 ? "V" : "N"}] $driverX $bottom]
        lappend instances $inst
        lappend drivers $inst
    }
    set cellsTop [expr {max($columnTop, $decoderTop, $gateTop)}]

    # filter above the decoder
    set filter ""
    if {$filtered} {
        set filterY [expr {$decoderTop + [dict get $g filterGap]}]
        set filter [Instance $cells ${name}_filter XF N $decoderX $filterY]
        lappend instances $filter
        set cellsTop [expr {max($cellsTop, $filterY + [dict get $filter height])}]
    }

    # trunks: VSS below everything, the line drivers' supply and VDDA above
    set vssTop [expr {-[dict get $g bottomGap]}]
    set vssBottom [expr {$vssTop - [dict get $g trunkHeight]}]
    set lineBottom [expr {$cellsTop + [dict get $g trunkGap]}]
    set lineTop [expr {$lineBottom + [dict get $g trunkHeight]}]
    set vddaBottom [expr {$lineTop + [dict get $g trunkGap]}]
    set vddaTop [expr {$vddaBottom + [dict get $g trunkHeight]}]
    set top [expr {$vddaTop + [dict get $g trunkGap]}]
    set bottom [expr {$vssBottom - [dict get $g trunkGap]}]

    # ------------------------------------------------------------------
    # channel A: one vertical a select line, then A0 and A0B rightmost
    set tracksA [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        dict set tracksA SEL$row [expr {$channelA + [dict get $g trackMargin] + $row * $pitch}]
    }
    dict set tracksA A0 [expr {$channelA + [dict get $g trackMargin] + $rows * $pitch}]
    dict set tracksA A0B [expr {$channelA + [dict get $g trackMargin] + ($rows + 1) * $pitch}]
    set stackA [expr {$channelA + [dict get $g stackOffset]}]

    # channel B: A0 and A0B leftmost, then the row bits, then the columns
    set tracksB [dict create]
    set index 0
    set namesB {A0 A0B}
    foreach bit $rowBits {
        lappend namesB Q$bit QB$bit
    }
    for {set bit 1} {$bit < $levels} {incr bit} {
        lappend namesB C$bit C${bit}B
    }
    foreach net $namesB {
        dict set tracksB $net [expr {$channelB + [dict get $g trackMargin] + $index * $pitch}]
        incr index
    }
    set stackBits [expr {$bitX - [dict get $g stackOffset]}]

    # every terminal of a channel net: {y} on its vertical
    set ends [dict create]

    # row gates: select and address inputs on metal 4 from stacks just
    # right of each gate; the select runs on over the gate to the jog zone
    set jogs {}
    dict for {row inst} $gates {
        foreach port {SEL A0 A0B} {
            set net [expr {$port eq "SEL" ? "SEL$row" : $port}]
            lassign [PinAt $cells $inst $port] px py
            SPinToTrack shapes $g $net $px $py $stackA [dict get $tracksA $net]
            dict lappend ends A,$net $py
            if {$port eq "SEL"} {
                set selectY $py
            }
        }
        # jog zone: the gate's outputs and the select to the core's lines
        set nets {}
        set reversed [expr {$row % 2}]
        foreach port {LEAF LEAFB} {
            set net [expr {($port eq "LEAF") != $reversed ? "LEAF$row" : "LEAFB$row"}]
            lappend nets [dict create net $net row $row source [PinAt $cells $inst $port]]
        }
        lappend nets [dict create net SEL$row row $row select $selectY]
        set nets [lmap entry $nets {
            lassign [dict get $corePins [dict get $entry net]] - - y0 - y1
            dict set entry target [list $y0 $y1]
        }]
        lappend jogs [JogRow $g $nets]
    }
    foreach jog $jogs {
        lappend shapes {*}$jog
    }

    # decoder: selects on metal 2 from its left edge
    for {set row 0} {$row < $rows} {incr row} {
        lassign [PinAt $cells $decoder SEL$row] px py
        set x [dict get $tracksA SEL$row]
        SRun shapes SEL$row metal2 $px $x $py $w2
        SVia2 shapes $g SEL$row $x $py
        dict lappend ends A,SEL$row $py
    }
    # decoder: row bits on metal 2 from its right edge
    foreach bit $rowBits {
        foreach net [list Q$bit QB$bit] {
            lassign [PinAt $cells $decoder $net] px py
            set x [dict get $tracksB $net]
            SRun shapes $net metal2 $px $x $py $w2
            SVia2 shapes $g $net $x $py
            dict lappend ends B,$net $py
        }
    }

    # line drivers: outputs on metal 2 into channel B
    foreach inst $drivers bit [lrange [list 0 1 2 3 4 5 6 7 8 9] 0 [expr {$levels - 1}]] {
        foreach port {T C} {
            set net [expr {$bit == 0 ? ($port eq "T" ? "A0" : "A0B") : ($port eq "T" ? "C$bit" : "C${bit}B")}]
            lassign [PinAt $cells $inst $port] px py
            set x [dict get $tracksB $net]
            SRun shapes $net metal2 $px $x $py $w2
            SVia2 shapes $g $net $x $py
            dict lappend ends B,$net $py
        }
    }

    # A0 and A0B cross the decoder on metal 4 at the heights of two
    # selects' runs, which end left of them in channel A
    set crossRows [list [::ocodacsizer::strplan::rowAtPlace $rows [expr {$rows / 2 - 1}]] \
            [::ocodacsizer::strplan::rowAtPlace $rows [expr {$rows / 2}]]]
    foreach net {A0 A0B} row $crossRows {
        lassign [PinAt $cells [dict get $gates $row] SEL] - y
        SRun shapes $net metal4 [dict get $tracksA $net] [dict get $tracksB $net] $y $w4
        SVia3 shapes $g $net [dict get $tracksA $net] $y
        SVia3 shapes $g $net [dict get $tracksB $net] $y
        dict lappend ends A,$net $y
        dict lappend ends B,$net $y
    }

    # column lines rise to the strip's top edge
    for {set bit 1} {$bit < $levels} {incr bit} {
        foreach net [list C$bit C${bit}B] {
            dict lappend ends B,$net $top
        }
    }

    # slices of the row bits: Q and QB on metal 4 from stacks left of the
    # column to channel B
    foreach bit $rowBits {
        set inst [lindex $slices $bit]
        foreach port {Q QB} {
            set net $port$bit
            lassign [PinAt $cells $inst $port] px py
            SPinToTrack shapes $g $net $px $py $stackBits [dict get $tracksB $net]
            dict lappend ends B,$net $py
        }
    }

    # slices 0 up to the drivers beside them, across the gap: Q on metal
    # 2 with a metal 3 jog, QB on metal 4 from a stack, then a metal 3 jog
    foreach inst $drivers bit [lrange [list 0 1 2 3 4 5 6 7 8 9] 0 [expr {$levels - 1}]] {
        set slice [lindex $slices $bit]
        lassign [PinAt $cells $slice Q] bx by
        lassign [PinAt $cells $inst Q] dx dy
        set x [expr {$bitX - [dict get $g gapTrackQ]}]
        SRun shapes Q$bit metal2 $bx $x $by $w2
        SVia2 shapes $g Q$bit $x $by
        SRise shapes Q$bit metal3 $x $by $dy $w3
        SVia2 shapes $g Q$bit $x $dy
        SRun shapes Q$bit metal2 $x $dx $dy $w2
        lassign [PinAt $cells $slice QB] bx by
        lassign [PinAt $cells $inst QB] dx dy
        set x [expr {$bitX - [dict get $g gapTrackQB]}]
        SRun shapes QB$bit metal2 $bx $stackBits $by $w2
        SVia2 shapes $g QB$bit $stackBits $by
        SVia3 shapes $g QB$bit $stackBits $by
        SRun shapes QB$bit metal4 $stackBits $x $by $w4
        SVia3 shapes $g QB$bit $x $by
        SRise shapes QB$bit metal3 $x $by $dy $w3
        SVia2 shapes $g QB$bit $x $dy
        SRun shapes QB$bit metal2 $x $dx $dy $w2
    }

    # channel verticals
    dict for {key ys} $ends {
        lassign [split $key ,] channel net
        set x [dict get [expr {$channel eq "A" ? $tracksA : $tracksB}] $net]
        SRise shapes $net metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w3
    }

    # ------------------------------------------------------------------
    # LOAD: shifter outputs to the slices' L and LB lines, which run on
    # down from the first slice
    set first [lindex $slices 0]
    set lines [dict create]
    foreach net {L LB} {
        set box [PlaceBox $first [lrange [dict get $cells ${name}_bit pins $net] 1 end]]
        dict set lines $net [lindex [Centre $box] 0]
        dict set lineBoxes $net $box
    }
    lassign [PinAt $cells $shifter OUT] ox oy
    set lx [dict get $lines L]
    SRun shapes L metal2 $lx $ox $oy $w2
    SVia2 shapes $g L $lx $oy
    lassign [dict get $lineBoxes L] l - rr
    SAdd shapes L metal3 $l [expr {$oy - $pad / 2}] $rr [dict get $first bottom]
    lassign [PinAt $cells $shifter OUTB] ox oy
    set lx [dict get $lines LB]
    SVia2 shapes $g LB $ox $oy 0 1
    SVia3 shapes $g LB $ox $oy
    SRun shapes LB metal4 $lx $ox $oy $w4
    SVia3 shapes $g LB $lx $oy
    lassign [dict get $lineBoxes LB] l - rr
    SAdd shapes LB metal3 $l [expr {$oy - $pad / 2}] $rr [dict get $first bottom]

    # ------------------------------------------------------------------
    # supplies: metal 3 straps over each column with stacks on its rails,
    # down to the VSS trunk and up to the supply trunks
    set straps {}
    # row gates
    set gateRails {}
    dict for {row inst} $gates {
        lappend gateRails {*}[PlacedRails $inst $rail VSS $supply]
    }
    lappend straps [list VSS [expr {$gateX + $gateWidth / 4}] $gateRails down]
    lappend straps [list $supply [expr {$gateX + 3 * $gateWidth / 4}] $gateRails up]
    # line drivers
    set driverRails {}
    foreach inst $drivers bit [lrange [list 0 1 2 3 4 5 6 7 8 9] 0 [expr {$levels - 1}]] {
        lappend driverRails {*}[PlacedRails $inst $rail VSS [expr {$bit == 0 ? "VDDA" : $supply}]]
    }
    lappend straps [list VSS [expr {$driverX + $driverWidth / 6}] $driverRails down]
    lappend straps [list $supply [expr {$driverX + $driverWidth / 2}] $driverRails up]
    lappend straps [list VDDA [expr {$driverX + 5 * $driverWidth / 6}] $driverRails up]
    # slices and shifter: VSS and VDDA over the shifter's thick part,
    # VCCD over its input
    set sliceRails {}
    foreach inst [concat [list $shifter] $slices] {
        lappend sliceRails {*}[PlacedRails $inst $rail VSS VDD]
    }
    set vccdBox [PlaceBox $shifter [lrange [dict get $cells ${name}_shifter pins VCCD] 1 end]]
    set vddaBox [PlaceBox $shifter [lrange [dict get $cells ${name}_shifter pins VDDA] 1 end]]
    set vccdX [lindex [Centre $vccdBox] 0]
    set vddaX [expr {[lindex $vddaBox 2] - 2 * $pad}]
    set vssX [expr {[lindex $vddaBox 2] - 5 * $pad}]
    lappend straps [list VSS $vssX [string map {VDD -} $sliceRails] down]
    lappend straps [list VDDA $vddaX [string map {VDD VDDA} $sliceRails] up]
    lappend straps [list VCCD $vccdX [string map {VDD VCCD} $sliceRails] top]
    # decoder's own straps
    set decoderStraps [dict create]
    foreach net {VSS VDDA} {
        set box [PlaceBox $decoder [lrange [dict get $cells ${name}_decoder pins $net] 1 end]]
        dict set decoderStraps $net [lindex [Centre $box] 0]
    }

    set trunkY [dict create VSS [expr {($vssBottom + $vssTop) / 2}] $supply [expr {($lineBottom + $lineTop) / 2}] \
            VDDA [expr {($vddaBottom + $vddaTop) / 2}]]
    if {!$filtered} {
        dict set trunkY VDDA [expr {($lineBottom + $lineTop) / 2}]
    }
    set reach [dict create VSS {} $supply {} VDDA {}]
    foreach entry $straps {
        lassign $entry net x rails way
        # rails of neighbours that meet take one stack between them
        set found {}
        foreach {railNet y} $rails {
            if {$railNet eq $net} {
                lappend found $y
            }
        }
        set ys {}
        set group {}
        foreach y [lsort -integer $found] {
            if {[llength $group] && $y - [lindex $group end] > 2 * $rail} {
                lappend ys [expr {([lindex $group 0] + [lindex $group end]) / 2}]
                set group {}
            }
            lappend group $y
        }
        if {[llength $group]} {
            lappend ys [expr {([lindex $group 0] + [lindex $group end]) / 2}]
        }
        foreach y $ys {
            SRailStack shapes $g $net $x $y
        }
        if {![llength $ys]} {
            error "the $net strap at $x meets no rail"
        }
        switch -- $way {
            down {set end [dict get $trunkY VSS]}
            up   {set end [dict get $trunkY $net]}
            top  {set end $top}
        }
        SRise shapes $net metal3 $x [tcl::mathfunc::min {*}$ys $end] [tcl::mathfunc::max {*}$ys $end] $strap
        if {$way ne "top"} {
            SVia3 shapes $g $net $x $end
            dict lappend reach $net $x
        }
    }
    # decoder straps run on to the trunks
    set x [dict get $decoderStraps VSS]
    SRise shapes VSS metal3 $x [dict get $trunkY VSS] $decoderY $strap
    SVia3 shapes $g VSS $x [dict get $trunkY VSS]
    dict lappend reach VSS $x
    set x [dict get $decoderStraps VDDA]
    SRise shapes $supply metal3 $x $decoderTop [dict get $trunkY $supply] $strap
    SVia3 shapes $g $supply $x [dict get $trunkY $supply]
    dict lappend reach $supply $x

    # filter: VDDF up on metal 4, VDDA from its lower edge on metal 2 to a
    # metal 3 riser right of it, VSS on its ring down to the decoder's rail
    if {$filtered} {
        set box [PlaceBox $filter [lrange [dict get $cells ${name}_filter pins VDDF] 1 end]]
        lassign $box l b rr t
        SAdd shapes VDDF metal4 $l $t $rr [expr {[dict get $trunkY VDDF] + [dict get $g trunkHeight] / 2}]
        dict lappend reach VDDF $l
        lassign [Centre [PlaceBox $filter [lrange [dict get $cells ${name}_filter pins VDDA] 1 end]]] px
        set routeY [expr {$decoderTop + [dict get $g filterRoute]}]
        set riser [expr {$decoderX + [dict get $g filterRiser]}]
        SAdd shapes VDDA metal2 [expr {$px - $w2}] [expr {$routeY - $w2 / 2}] [expr {$px + $w2}] [expr {[dict get $filter bottom] + $w2}]
        SRun shapes VDDA metal2 [expr {$px - $w2}] $riser $routeY $w2
        SVia2 shapes $g VDDA $riser $routeY
        SRise shapes VDDA metal3 $riser $routeY [dict get $trunkY VDDA] $w3
        SVia3 shapes $g VDDA $riser [dict get $trunkY VDDA]
        dict lappend reach VDDA $riser
        set box [PlaceBox $filter [lrange [dict get $cells ${name}_filter pins VSS] 1 end]]
        SAdd shapes VSS metal1 [lindex $box 0] [expr {$decoderTop - $rail}] [lindex $box 2] [expr {[dict get $filter bottom] + $rail}]
    }

    # trunks from their leftmost strap to the strip's far edge
    set half [expr {[dict get $g trunkHeight] / 2}]
    dict for {net xs} $reach {
        if {![llength $xs]} {
            continue
        }
        set y [dict get $trunkY $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set far [expr {$net eq "VDDF" ? [tcl::mathfunc::max {*}$xs] + $pad : $right}]
        SAdd shapes $net metal4 $left [expr {$y - $half}] $far [expr {$y + $half}]
    }

    # ------------------------------------------------------------------
    # pins
    set pins [dict create]
    set length [dict get $g pinLength]
    for {set row 0} {$row < $rows} {incr row} {
        foreach line {SEL LEAF LEAFB} {
            lassign [dict get $corePins $line$row] - - y0 - y1
            dict set pins $line$row [list metal2 0 $y0 $length $y1]
        }
    }
    for {set bit 1} {$bit < $levels} {incr bit} {
        foreach net [list C$bit C${bit}B] {
            set x [dict get $tracksB $net]
            dict set pins $net [list metal3 [expr {$x - $w3 / 2}] [expr {$top - $length}] [expr {$x + $w3 / 2}] $top]
        }
    }
    dict set pins VCCD [list metal3 [expr {$vccdX - $strap / 2}] [expr {$top - $length}] [expr {$vccdX + $strap / 2}] $top]
    foreach inst $slices bit [lrange [list 0 1 2 3 4 5 6 7 8 9 10 11] 0 [expr {$bits - 1}]] {
        set box [PlaceBox $inst [lrange [dict get $cells ${name}_bit pins D] 1 end]]
        dict set pins D$bit [concat metal2 $box]
    }
    dict set pins LOAD [concat metal2 [PlaceBox $shifter [lrange [dict get $cells ${name}_shifter pins IN] 1 end]]]
    foreach net {VSS VDDA} {
        set y [dict get $trunkY $net]
        dict set pins $net [list metal4 [expr {$right - $length}] [expr {$y - $half}] $right [expr {$y + $half}]]
    }

    dict set g instances $instances
    dict set g shapes $shapes
    dict set g pins $pins
    dict set g outline [list 0 $bottom $right $top]
    dict set g supply $supply
    return $g
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::stripScript {spec sizing} {
    set name [dict get $spec name]
    set cell ${name}_strip
    set g [stripGeometry $spec $sizing]
    set clashes [stripCheck $g [dict get $g shapes]]
    if {[llength $clashes]} {
        set first [lindex $clashes 0]
        error "the strip's wiring breaks its own spacing in [llength $clashes] places, first [lindex $first 0]\
                between [lindex $first 1] [lindex $first 2] and [lindex $first 3] [lindex $first 4]"
    }

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the code-path strip"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from $name; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [RowProcs]
    lappend out "proc placeCell {name instance orient x y} {"
    lappend out "    select clear"
    lappend out "    box \$x \$y \$x \$y"
    lappend out "    if {\$orient eq \"N\"} {"
    lappend out "        getcell \$name child 0 0 parent \$x \$y"
    lappend out "    } else {"
    lappend out "        getcell \$name \$orient child 0 0 parent \$x \$y"
    lappend out "    }"
    lappend out "    identify \$instance"
    lappend out "    select clear"
    lappend out "}"
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "gds readonly true"
    set read {}
    foreach inst [dict get $g instances] {
        set part [dict get $inst cell]
        if {$part ni $read && $part ne "${name}_shifter"} {
            lappend read $part
            lappend out "gds read $part.gds"
        }
    }
    lappend out "load $cell -silent"
    lappend out ""
    lappend out "# cells"
    foreach inst [dict get $g instances] {
        lassign [PlacePoint $inst 0 0] x y
        set word [dict get {N N V v H h R180 180} [dict get $inst orient]]
        lappend out "placeCell [dict get $inst cell] [dict get $inst name] $word $x $y"
    }
    lappend out ""
    lappend out {*}[WiringAndPins $g [::ocodacsizer::netlist::stripPorts $spec] strip $cell]
    return [join $out \n]
}

# End of an assembly's script: its wiring, a pin for every port, and the
# GDS written
proc ::ocodacsizer::layout::WiringAndPins {g ports owner cell} {
    set out [list "# wiring"]
    foreach shape [dict get $g shapes] {
        lappend out "rect [lindex $shape 1] [lrange $shape 2 end]"
    }
    lappend out "" "# pins"
    foreach port $ports {
        if {![dict exists $g pins $port]} {
            error "the $owner's layout has no pin for port $port"
        }
        lappend out "pinOn {*}[lreplace [dict get $g pins $port] 1 0 $port]"
    }
    lappend out "" "gds write $cell.gds" "\} message\]" [ScriptEnd]
    return $out
}

# Width and height of the strip, um
proc ::ocodacsizer::layout::stripSize {spec sizing} {
    variable grid
    lassign [dict get [stripGeometry $spec $sizing] outline] left bottom right top
    return [list [expr {($right - $left) * $grid}] [expr {($top - $bottom) * $grid}]]
}

# Bounding box of the block, um: the core and the strip side by side on
# the core's y frame, coreGap apart, with the width and height of each
proc ::ocodacsizer::layout::blockArea {spec sizing} {
    variable grid
    variable stripRules
    lassign [dict get [coreGeometry $spec $sizing] outline] coreLeft coreBottom coreRight coreTop
    lassign [dict get [stripGeometry $spec $sizing] outline] stripLeft stripBottom stripRight stripTop
    set gap [U [dict get $stripRules coreGap]]
    set width [expr {($coreRight - $coreLeft + $gap + $stripRight - $stripLeft) * $grid}]
    set height [expr {(max($coreTop, $stripTop) - min($coreBottom, $stripBottom)) * $grid}]
    return [dict create width [format %.2f $width] height [format %.2f $height] area [expr {$width * $height}] \
            core [list [format %.2f [expr {($coreRight - $coreLeft) * $grid}]] [format %.2f [expr {($coreTop - $coreBottom) * $grid}]]] \
            strip [list [format %.2f [expr {($stripRight - $stripLeft) * $grid}]] [format %.2f [expr {($stripTop - $stripBottom) * $grid}]]] \
            gap [dict get $stripRules coreGap]]
}
