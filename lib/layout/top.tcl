# ------------------------------------------------------------------------------
# top.tcl     Magic script generator for the top cell
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::core
package require ocodacsizer::layout::strip
package require ocodacsizer::netlist
package provide ocodacsizer::layout::top 1.0

namespace eval ::ocodacsizer::layout {
    namespace export topGeometry topScript topSize

    # The strip sits coreGap to the right of the core on the core's y
    # frame, so every select and leaf line crosses the gap on one metal 2
    # wire. The column lines leave both cells at their top edges and meet
    # on metal 4 tracks above the strip. The output bus drops from the
    # core's stub on metal 2 between metal 2 shields over a metal 1 plane,
    # all on VREFL, to the VOUT pin on the bottom edge. Core and strip
    # reach VDDA at the top edge and VSS at the bottom edge on risers of
    # their own, which meet only in the pin.
    #
    # spacing, widths and offsets, um
    variable topRules {
        trackMargin   1.00
        trackPitch    0.85
        riserWidth    0.60
        barHeight     1.00
        barGap        1.00
        bandHeight    4.00
        planeMargin   0.20
        shieldVias    4
        vssRiserWidth 0.80
        stripVddaX    62.00
        stripVssX     5.10
        pinLength     0.50
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Pins of the core as its script labels them, {layer left bottom right top}
proc ::ocodacsizer::layout::CorePins {spec sizing} {
    return [ScriptPins [coreScript $spec $sizing] pinOn]
}

proc ::ocodacsizer::layout::TopBox {pin} {
    return [lrange $pin 1 4]
}

# All lengths in Magic internal units; the core's origin is the top cell's.
proc ::ocodacsizer::layout::topGeometry {spec sizing} {
    variable topRules
    variable stripRules

    set g [dict create]
    dict for {key value} $stripRules {
        dict set g $key [U $value]
    }
    dict for {key value} $topRules {
        dict set g $key [U $value]
    }
    set c [coreGeometry $spec $sizing]
    set s [stripGeometry $spec $sizing]
    set corePins [CorePins $spec $sizing]
    lassign [dict get $c outline] coreLeft coreBottom coreRight coreTop
    lassign [dict get $s outline] stripLeft stripBottom stripRight stripTop
    set stripX [expr {$coreRight + [dict get $g coreGap] - $stripLeft}]
    set stripPins [dict map {net pin} [dict get $s pins] {
        lreplace $pin 1 4 {*}[Shift [lrange $pin 1 4] $stripX 0]
    }]
    dict set g stripX $stripX
    dict set g corePins $corePins
    dict set g stripPins $stripPins
    set shapes {}

    # select and leaf lines across the gap
    set ports [lsearch -all -inline -regexp [::ocodacsizer::netlist::corePorts $spec] {^(SEL|LEAF|LEAFB)[0-9]+$}]
    lappend shapes {*}[GapWires $ports $corePins $stripPins]

    # column lines over the strip's top
    set lines [lsort -command [list ::ocodacsizer::layout::PinsByLeft $stripPins] \
            [lsearch -all -inline -regexp [dict keys $stripPins] {^C[0-9]+B?$}]]
    set track [expr {$stripTop + [dict get $g trackMargin]}]
    set w3 [dict get $g metal3Width]
    foreach net $lines {
        lassign [TopBox [dict get $stripPins $net]] sl sb sr st
        lassign [TopBox [dict get $corePins $net]] cl cb cr ct
        set sx [expr {($sl + $sr) / 2}]
        set cx [expr {($cl + $cr) / 2}]
        SRise shapes $net metal3 $sx $sb $track $w3
        SVia3 shapes $g $net $sx $track
        SRun shapes $net metal4 $cx $sx $track [dict get $g metal4Width]
        SAdd shapes $net metal3 $cl $cb $cr [expr {$track + [dict get $g metalPad] / 2}]
        SSquare shapes $net via3 $cx $track [expr {[dict get $g via3Size] / 2}]
        SSquare shapes $net metal4 $cx $track [expr {[dict get $g metalPad] / 2}]
        dict set g tracks $net $track
        incr track [dict get $g trackPitch]
    }
    set lastTrack [expr {$track - [dict get $g trackPitch]}]

    # VDDA bar on the top edge
    set barBottom [expr {$lastTrack + [dict get $g metalPad] / 2 + [dict get $g barGap]}]
    set top [expr {$barBottom + [dict get $g barHeight]}]
    set riser [dict get $g riserWidth]
    set coreRiser [expr {$coreRight + [dict get $g coreGap] / 2}]
    lassign [Centre [TopBox [dict get $corePins VDDA]]] ringX tapY
    SSquare shapes VDDA via1 $ringX $tapY [expr {[dict get $g via1Size] / 2}]
    SSquare shapes VDDA metal2 $ringX $tapY [expr {[dict get $g metal2Pad] / 2}]
    SRun shapes VDDA metal2 $ringX $coreRiser $tapY [dict get $g metal2Pad]
    SVia2 shapes $g VDDA $coreRiser $tapY
    SRise shapes VDDA metal3 $coreRiser $tapY $top $riser
    set stripRiser [expr {$stripX + [dict get $g stripVddaX]}]
    set trunk [StripTrunk $s VDDA metal4]
    set trunkY [expr {([lindex $trunk 1] + [lindex $trunk 3]) / 2}]
    if {$stripRiser - $stripX < [lindex $trunk 0] || $stripRiser - $stripX > [lindex $trunk 2]} {
        error "the strip's VDDA riser misses its trunk"
    }
    SVia3 shapes $g VDDA $stripRiser $trunkY
    SRise shapes VDDA metal3 $stripRiser $trunkY $top $riser
    SAdd shapes VDDA metal3 [expr {$coreRiser - $riser / 2}] $barBottom [expr {$stripRiser + $riser / 2}] $top
    dict set g pins VDDA [list metal3 [expr {$coreRiser - $riser / 2}] [expr {$top - [dict get $g pinLength]}] \
            [expr {$stripRiser + $riser / 2}] $top]

    # VCCD to the top edge
    lassign [TopBox [dict get $stripPins VCCD]] pl pb pr pt
    SAdd shapes VCCD metal3 $pl $pb $pr $top
    dict set g pins VCCD [list metal3 $pl [expr {$top - [dict get $g pinLength]}] $pr $top]

    # output bus, shields and plane below the core
    set bottom [expr {$coreBottom - [dict get $g bandHeight]}]
    lassign [TopBox [dict get $corePins VOUT]] ol ob or ot
    set reach [expr {$ob + [dict get $g metal2Pad]}]
    set voutX [expr {($ol + $or) / 2}]
    SVia2 shapes $g VOUT $voutX [expr {$ob + [dict get $g metal2Pad] / 2}]
    SAdd shapes VOUT metal2 $ol $bottom $or $reach
    set shields [lrange [dict get $c shields] 0 1]
    foreach shield $shields {
        lassign $shield hl hb hr ht
        SAdd shapes VREFL metal2 $hl $bottom $hr $reach
        set hx [expr {($hl + $hr) / 2}]
        SSquare shapes VREFL via2 $hx [expr {$ob + [dict get $g metal2Pad] / 2}] [expr {[dict get $g via2Size] / 2}]
        set step [expr {($reach - $bottom) / ([dict get $g shieldVias] + 1)}]
        for {set index 1} {$index <= [dict get $g shieldVias]} {incr index} {
            SSquare shapes VREFL via1 $hx [expr {$bottom + $index * $step}] [expr {[dict get $g via1Size] / 2}]
        }
    }
    set planeLeft [expr {[lindex $shields 0 0] - [dict get $g planeMargin]}]
    set planeRight [expr {[lindex $shields 1 2] + [dict get $g planeMargin]}]
    SAdd shapes VREFL metal1 $planeLeft $bottom $planeRight $reach
    dict set g bus [list $ol $bottom $or $reach]
    dict set g pins VOUT [list metal2 $ol $bottom $or [expr {$bottom + [dict get $g pinLength]}]]

    # VSS bar on the bottom edge
    set guard [dict get $c switchGuard]
    set guardWidth [dict get $c guardWidth]
    set vssWidth [dict get $g vssRiserWidth]
    set coreVss [expr {[lindex $guard 2] - $vssWidth / 2}]
    if {$coreVss - $vssWidth / 2 - [dict get $g metal2Space] < $planeRight} {
        error "the core's VSS riser comes too near the output bus plane"
    }
    SAdd shapes VSS metal1 [expr {$coreVss - $vssWidth / 2}] $bottom [expr {$coreVss + $vssWidth / 2}] \
            [expr {[lindex $guard 1] + $guardWidth}]
    set barTop [expr {$bottom + [dict get $g barHeight]}]
    set barY [expr {($bottom + $barTop) / 2}]
    SRailStack shapes $g VSS $coreVss $barY
    SVia3 shapes $g VSS $coreVss $barY
    set trunk [StripTrunk $s VSS metal4]
    set stripVss [expr {$stripX + [dict get $g stripVssX]}]
    if {[dict get $g stripVssX] < [lindex $trunk 0] || [dict get $g stripVssX] > [lindex $trunk 2]} {
        error "the strip's VSS riser misses its trunk"
    }
    SAdd shapes VSS metal4 [expr {$stripVss - $vssWidth / 2}] $bottom [expr {$stripVss + $vssWidth / 2}] [lindex $trunk 3]
    SAdd shapes VSS metal4 [expr {$coreVss - [dict get $g metalPad] / 2}] $bottom [expr {$stripVss + $vssWidth / 2}] $barTop
    dict set g pins VSS [list metal4 [expr {$coreVss - [dict get $g metalPad] / 2}] $bottom \
            [expr {$stripVss + $vssWidth / 2}] $barTop]

    # pins of the core and strip edges
    foreach net {VREFH VREFL} {
        dict set g pins $net [dict get $corePins $net]
    }
    foreach net [::ocodacsizer::netlist::blockPorts $spec] {
        if {[regexp {^(D[0-9]+|LOAD)$} $net]} {
            dict set g pins $net [dict get $stripPins $net]
        }
    }

    set right [expr {$stripX + $stripRight}]
    dict set g outline [list $coreLeft $bottom $right $top]
    dict set g core [dict get $c outline]
    dict set g strip [Shift [dict get $s outline] $stripX 0]
    dict set g shapes $shapes
    return $g
}

# One metal 2 wire a line from the core's pin to the strip's, which must
# lie at exactly the same height
proc ::ocodacsizer::layout::GapWires {ports corePins stripPins} {
    variable grid
    set shapes {}
    foreach port $ports {
        foreach {side pins} [list core $corePins strip $stripPins] {
            if {![dict exists $pins $port]} {
                error "the $side has no pin $port"
            }
        }
        lassign [TopBox [dict get $corePins $port]] cl cb cr ct
        lassign [TopBox [dict get $stripPins $port]] sl sb sr st
        if {$cb != $sb || $ct != $st} {
            error [format "%s leaves the core at %.3f to %.3f um and enters the strip at %.3f to %.3f um" \
                    $port [expr {$cb * $grid}] [expr {$ct * $grid}] [expr {$sb * $grid}] [expr {$st * $grid}]]
        }
        if {$sl <= $cr} {
            error "$port: the strip's pin does not lie to the right of the core's"
        }
        SAdd shapes $port metal2 $cl $cb $sr $ct
    }
    return $shapes
}

# Order of two column lines by their left edge in the strip
proc ::ocodacsizer::layout::PinsByLeft {pins a b} {
    return [expr {[lindex [dict get $pins $a] 1] - [lindex [dict get $pins $b] 1]}]
}

# Widest shape of a net on one layer in the strip: its supply trunk
proc ::ocodacsizer::layout::StripTrunk {s net layer} {
    set best ""
    foreach shape [dict get $s shapes] {
        lassign $shape shapeNet shapeLayer l b r t
        if {$shapeNet ne $net || $shapeLayer ne $layer} {
            continue
        }
        if {$best eq "" || $r - $l > [lindex $best 2] - [lindex $best 0]} {
            set best [list $l $b $r $t]
        }
    }
    if {$best eq ""} {
        error "the strip has no $layer trunk of $net"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

proc ::ocodacsizer::layout::topScript {spec sizing} {
    set name [dict get $spec name]
    set g [topGeometry $spec $sizing]
    set clashes [stripCheck $g [dict get $g shapes]]
    if {[llength $clashes]} {
        set first [lindex $clashes 0]
        error "the top cell's wiring breaks its own spacing in [llength $clashes] places, first [lindex $first 0]\
                between [lindex $first 1] [lindex $first 2] and [lindex $first 3] [lindex $first 4]"
    }

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $name.tcl     Magic script for the top cell"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from $name; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [CoreProcs]
    lappend out "proc pinOn {layer name left bottom right top} {"
    lappend out "    rect \$layer \$left \$bottom \$right \$top"
    lappend out "    box \$left \$bottom \$right \$top"
    lappend out "    label \$name c \$layer"
    lappend out "    port make"
    lappend out "}"
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "gds readonly true"
    lappend out "gds read ${name}_core.gds"
    lappend out "gds read ${name}_strip.gds"
    lappend out "load $name -silent"
    lappend out ""
    lappend out "# core and strip"
    lappend out "subcell XCORE ${name}_core 0 0"
    lappend out "subcell XSTRIP ${name}_strip [dict get $g stripX] 0"
    lappend out ""
    lappend out {*}[WiringAndPins $g [::ocodacsizer::netlist::blockPorts $spec] "top cell" $name]
    return [join $out \n]
}

# Width and height of the top cell, um
proc ::ocodacsizer::layout::topSize {spec sizing} {
    variable grid
    lassign [dict get [topGeometry $spec $sizing] outline] left bottom right top
    return [list [expr {($right - $left) * $grid}] [expr {($top - $bottom) * $grid}]]
}
