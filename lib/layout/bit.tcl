# ------------------------------------------------------------------------------
# bit.tcl     Magic script generators for the code-input cells
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::gates
package provide ocodacsizer::layout::bit 1.0

namespace eval ::ocodacsizer::layout {
    namespace export bitCells bitRow cellScript bitScript bitArea bitSizes

    # most routing tracks of the bit row, and the track of the data that
    # crosses from cell to cell
    variable bitTracks 12
    variable dataTrack 0
}

# ------------------------------------------------------------------------------
# Cells as rows of gates
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::SizeOf {sizing path} {
    if {![dict exists $sizing {*}$path]} {
        error "the sizing has no [join $path { }]"
    }
    return [dict get $sizing {*}$path]
}

# Buffer chain of stages {nmos pmos} from in to out, nodes prefix_k
proc ::ocodacsizer::layout::ChainGates {prefix in out stages} {
    set columns {}
    set node $in
    set count [llength $stages]
    for {set stage 1} {$stage <= $count} {incr stage} {
        set next [expr {$stage == $count ? $out : "${prefix}_$stage"}]
        lappend columns {*}[inverterGate $node $next [lindex $stages $stage-1]]
        set node $next
    }
    return $columns
}

# Level shifter: the VCCD input inverter of 01v8 devices, the pull-downs
# and the cross-coupled pull-ups, then the complement buffer chain and the
# true one, whose output ends the row.
proc ::ocodacsizer::layout::ShifterColumns {sizing} {
    set input [SizeOf $sizing {shifter input}]
    set pullDown [SizeOf $sizing {shifter pullDown}]
    set pullUp [SizeOf $sizing {shifter pullUp}]
    set stages [SizeOf $sizing {shifter buffer stages}]
    set columns [list [dict create \
            n [GateDevice nthin [dict get $input nmos width] [dict get $input nmos length] IN VSS INB] \
            p [GateDevice pthin [dict get $input pmos width] [dict get $input pmos length] IN VCCD INB]]]
    lappend columns [dict create n [GateDevice n [dict get $pullDown width] [dict get $pullDown length] IN VSS X]]
    lappend columns [dict create n [GateDevice n [dict get $pullDown width] [dict get $pullDown length] INB VSS Y]]
    lappend columns [dict create p [GateDevice p [dict get $pullUp width] [dict get $pullUp length] Y VDDA X]]
    lappend columns [dict create p [GateDevice p [dict get $pullUp width] [dict get $pullUp length] X VDDA Y]]
    if {[llength $stages] % 2} {
        lassign {X Y} fromTrue fromComplement
    } else {
        lassign {Y X} fromTrue fromComplement
    }
    lappend columns {*}[ChainGates BC $fromComplement OUTB $stages]
    lappend columns {*}[ChainGates BT $fromTrue OUT $stages]
    return $columns
}

# Delay stage: inverters, each node loaded by its capacitor pair
proc ::ocodacsizer::layout::DelayColumns {sizing} {
    set delay [SizeOf $sizing delay]
    set stages [dict get $delay stages]
    if {![string is entier -strict $stages] || $stages < 2 || $stages % 2} {
        error "delay stage count '$stages' is not an even whole number of 2 or more"
    }
    set columns {}
    set node IN
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set next [expr {$stage == $stages ? "OUT" : "N$stage"}]
        lappend columns {*}[inverterGate $node $next [list [dict get $delay nmos] [dict get $delay pmos]]]
        lappend columns {*}[capacitorPair $next [dict get $delay loadNmos] [dict get $delay loadPmos]]
        set node $next
    }
    return $columns
}

# Latch: the transmission gate into M, the forward inverter to QB, the
# clocked feedback inverter back to M and the output inverter to Q
proc ::ocodacsizer::layout::LatchColumns {sizing} {
    set latch [SizeOf $sizing latch]
    foreach part {pass forward feedback output} {
        foreach kind {nmos pmos} {
            if {![dict exists $latch $part $kind width]} {
                error "the sizing has no latch $part $kind width"
            }
        }
    }
    set columns [transmissionGate D M L LB [dict get $latch pass nmos width] [dict get $latch pass pmos width]]
    lappend columns {*}[inverterGate M QB [list [dict get $latch forward nmos width] [dict get $latch forward pmos width]]]
    lappend columns {*}[clockedInverter QB M L LB [dict get $latch feedback nmos width] [dict get $latch feedback pmos width] B]
    lappend columns {*}[inverterGate QB Q [list [dict get $latch output nmos width] [dict get $latch output pmos width]]]
    return $columns
}

# The row that the cells of a bit share: heights from their widest devices
proc ::ocodacsizer::layout::bitRow {sizing} {
    variable bitTracks
    set nmos 0
    set pmos 0
    foreach columns [list [ShifterColumns $sizing] [DelayColumns $sizing] [LatchColumns $sizing]] {
        foreach column $columns {
            if {[dict exists $column n]} {
                set nmos [expr {max($nmos, [lindex [dict get $column n] 1])}]
            }
            if {[dict exists $column p]} {
                set pmos [expr {max($pmos, [lindex [dict get $column p] 1])}]
            }
        }
    }
    # as many tracks as the cell that needs most, at most bitTracks
    variable dataTrack
    set tracks 1
    set trial [gateRow $nmos $pmos $bitTracks]
    set fixed [list IN $dataTrack OUT $dataTrack]
    lassign [LatchPins $trial [LatchColumns $sizing]] latchPins extra
    foreach {columns pins fixed thin extra} [list [ShifterColumns $sizing] {IN left OUT right} $fixed 1 0 \
            [DelayColumns $sizing] {IN left OUT right} $fixed 0 0 \
            [LatchColumns $sizing] $latchPins [list D $dataTrack] 0 $extra] {
        set placed [PlaceRow $trial $columns $pins $fixed $thin $extra]
        set tracks [expr {max($tracks, [tcl::mathfunc::max {*}[dict values [dict get $placed tracks]]] + 1)}]
    }
    return [gateRow $nmos $pmos $tracks]
}

# Pins of the latch and the width added for L and LB, which run through
# it on metal 3, right of its gates
proc ::ocodacsizer::layout::LatchPins {r columns} {
    variable dataTrack
    set width [dict get [PlaceRow $r $columns {D left} [list D $dataTrack]] width]
    set space [expr {[dict get $r lineSpace] + [dict get $r lineWidth]}]
    set lineL [expr {$width + $space / 2}]
    set lineLB [expr {$lineL + $space}]
    return [list [list D left Q right QB right L [list line $lineL] LB [list line $lineLB]] [expr {2 * $space}]]
}

# Columns, pins, fixed tracks, ports, thin column count and extra width of
# each cell of a bit
proc ::ocodacsizer::layout::bitCells {spec sizing} {
    variable dataTrack
    set name [dict get $spec name]
    set r [bitRow $sizing]
    set cells [dict create]
    dict set cells ${name}_shifter [dict create columns [ShifterColumns $sizing] \
            pins {IN left OUT right} fixed [list IN $dataTrack OUT $dataTrack] \
            ports {IN OUT OUTB VCCD VDDA VSS} thin 1 extra 0]
    dict set cells ${name}_delay [dict create columns [DelayColumns $sizing] \
            pins {IN left OUT right} fixed [list IN $dataTrack OUT $dataTrack] \
            ports {IN OUT VDDA VSS} thin 0 extra 0]

    set columns [LatchColumns $sizing]
    lassign [LatchPins $r $columns] pins extra
    dict set cells ${name}_latch [dict create columns $columns pins $pins \
            fixed [list D $dataTrack] ports {D L LB Q QB VDDA VSS} thin 0 extra $extra]
    return $cells
}

# Magic script of one cell of a bit
proc ::ocodacsizer::layout::cellScript {spec sizing cell} {
    set cells [bitCells $spec $sizing]
    if {![dict exists $cells $cell]} {
        error "cell '$cell' is not one of [join [dict keys $cells] {, }]"
    }
    set entry [dict get $cells $cell]
    dict with entry {
        return [rowScript $cell [bitRow $sizing] $columns $pins $fixed $ports $thin $extra]
    }
}

# Width of each cell of a bit, internal units
proc ::ocodacsizer::layout::BitWidths {spec sizing} {
    set r [bitRow $sizing]
    set widths [dict create]
    dict for {cell entry} [bitCells $spec $sizing] {
        dict with entry {
            dict set widths $cell [dict get [PlaceRow $r $columns $pins $fixed $thin $extra] width]
        }
    }
    return $widths
}

# Width and height of the bit slice, um
proc ::ocodacsizer::layout::bitArea {spec sizing} {
    variable grid
    set width [tcl::mathop::+ {*}[dict values [BitWidths $spec $sizing]]]
    return [list [expr {$width * $grid}] [expr {[dict get [bitRow $sizing] height] * $grid}]]
}

# {cell {width height}} in um of the shifter, delay stage, latch and bit
# slice, rails to rails
proc ::ocodacsizer::layout::bitSizes {spec sizing} {
    variable grid
    set height [expr {[dict get [bitRow $sizing] height] * $grid}]
    set sizes {}
    dict for {cell width} [BitWidths $spec $sizing] {
        lappend sizes $cell [list [expr {$width * $grid}] $height]
    }
    lappend sizes "[dict get $spec name]_bit" [bitArea $spec $sizing]
    return $sizes
}

# ------------------------------------------------------------------------------
# Bit slice
# ------------------------------------------------------------------------------

# The shifter, delay stage and latch abutted in one row, read from their
# GDS in the same folder. D enters on the left, Q and QB leave on the
# right, L and LB run through on metal 3, and the rails run along the
# bottom (VSS) and top (VCCD over the shifter's input, VDDA elsewhere).
proc ::ocodacsizer::layout::bitScript {spec sizing} {
    variable dataTrack
    set name [dict get $spec name]
    set cell ${name}_bit
    set r [bitRow $sizing]
    set widths [BitWidths $spec $sizing]
    set cells [bitCells $spec $sizing]
    set height [dict get $r height]
    set parts [list ${name}_shifter ${name}_delay ${name}_latch]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for one bit slice"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from $name; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [RowProcs]
    lappend out "proc placeCell {name x y} {"
    lappend out "    select clear"
    lappend out "    box \$x \$y \$x \$y"
    lappend out "    getcell \$name child 0 0 parent \$x \$y"
    lappend out "    identify X\$name"
    lappend out "    select clear"
    lappend out "}"
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "gds readonly true"
    foreach part $parts {
        lappend out "gds read $part.gds"
    }
    lappend out "load $cell -silent"
    lappend out ""
    set x 0
    set places [dict create]
    foreach part $parts {
        lappend out "placeCell $part $x 0"
        dict set places $part $x
        incr x [dict get $widths $part]
    }
    set width $x
    lappend out ""

    # pins on the parts' metal, in port order
    set pinHalf [dict get $r pinHalf]
    set railTop [dict get $r railHeight]
    set dataY [TrackY $r $dataTrack]
    set latch [dict get $cells ${name}_latch]
    set latchX [dict get $places ${name}_latch]
    set latchPlaced [PlaceRow $r [dict get $latch columns] [dict get $latch pins] [dict get $latch fixed] 0 [dict get $latch extra]]
    set lineHalf [expr {[dict get $r lineWidth] / 2}]
    set pins [dict create \
            D [list metal2 0 [expr {$dataY - $pinHalf}] [expr {2 * $pinHalf}] [expr {$dataY + $pinHalf}]] \
            VSS [list metal1 0 0 $width $railTop]]
    foreach net {Q QB} {
        set y [TrackY $r [dict get $latchPlaced tracks $net]]
        dict set pins $net [list metal2 [expr {$width - 2 * $pinHalf}] [expr {$y - $pinHalf}] $width [expr {$y + $pinHalf}]]
    }
    foreach net {L LB} {
        set lx [expr {$latchX + [lindex [dict get $latch pins $net] 1]}]
        dict set pins $net [list metal3 [expr {$lx - $lineHalf}] 0 [expr {$lx + $lineHalf}] [expr {2 * $pinHalf}]]
    }
    set shifterPlaced [PlaceRow $r [dict get $cells ${name}_shifter columns] [dict get $cells ${name}_shifter pins] \
            [dict get $cells ${name}_shifter fixed] 1]
    set thinX [lindex [dict get $shifterPlaced xs] 0]
    dict set pins VCCD [list metal1 [expr {$thinX - $pinHalf}] [expr {$height - $railTop}] [expr {$thinX + $pinHalf}] $height]
    dict set pins VDDA [list metal1 [expr {$latchX}] [expr {$height - $railTop}] [expr {$latchX + [dict get $widths ${name}_latch]}] $height]
    lappend out "# pins"
    foreach port {D L LB Q QB VCCD VDDA VSS} {
        lappend out "pinOn {*}[lreplace [dict get $pins $port] 1 0 $port]"
    }
    lappend out ""
    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}
