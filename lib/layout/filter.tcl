# ------------------------------------------------------------------------------
# filter.tcl     Magic script generator for the gate supply filter
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::switches
package require ocodacsizer::netlist
package provide ocodacsizer::layout::filter 1.0

namespace eval ::ocodacsizer::layout {
    namespace export filterGeometry filterScript filterSize

    # The resistor keeps the gaps to the substrate ring of the kit's own
    # guard ring (res_diff_spacing and the psub end spacing). The metal 3
    # pad of the VDDF stack must stay 1.34 um from the capm (capm.11).
    #
    # spacing, widths and offsets, um
    variable filterRules {
        sideGap       0.48
        endGap        0.48
        ringWidth     0.80
        contactWidth  0.40
        capGap        0.30
        capmSpace     1.34
        routeWidth    0.60
        via1Size      0.26
        via2Size      0.28
        via3Size      0.32
        headPadWidth  0.43
        plateOverlap  0.50
        linkOverlap   0.10
        pinLength     0.50
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Sizes of the filter from the sizing, checked
proc ::ocodacsizer::layout::FilterParts {sizing} {
    if {![dict exists $sizing gateFilter]} {
        error "the sizing has no gateFilter entry"
    }
    if {![::ocodacsizer::netlist::filtered $sizing]} {
        error "the sizing keeps the line drivers on VDDA (filteredGateSupply 0), so there is no filter cell"
    }
    foreach {part keys} {resistor {model width length} capacitor {model width length}} {
        foreach key $keys {
            if {![dict exists $sizing gateFilter $part $key]} {
                error "the sizing's gateFilter has no $part $key"
            }
            set value [dict get $sizing gateFilter $part $key]
            if {$key ne "model" && (![string is double -strict $value] || $value <= 0)} {
                error "the sizing's gateFilter $part $key '$value' is not a size above 0"
            }
        }
    }
    return [dict get $sizing gateFilter]
}

# Places of the resistor, its substrate ring and the capacitor, and the
# routes between them. The ring is as tall as the capacitor, which stands
# to its right. All lengths in Magic internal units, the origin at the
# ring's lower left corner.
proc ::ocodacsizer::layout::filterGeometry {spec sizing} {
    variable filterRules
    variable headLength
    variable bodyTrim
    variable capShape

    set parts [FilterParts $sizing]
    set resistor [dict get $parts resistor]
    set capacitor [dict get $parts capacitor]
    set g [dict create]
    dict for {key value} $filterRules {
        dict set g $key [U $value]
    }

    # resistor as the kit generator draws it
    set resistorWidth [U [dict get $resistor width]]
    set resistorHeight [U [expr {[dict get $resistor length] - $bodyTrim + 2 * $headLength}]]
    set head [U $headLength]
    dict set g head $head

    # outline
    set ring [dict get $g ringWidth]
    set ringRight [expr {2 * ($ring + [dict get $g sideGap]) + $resistorWidth}]
    set capWidth [CapBox $capacitor width]
    set capHeight [CapBox $capacitor height]
    set height [expr {max($capHeight, $resistorHeight + 2 * ($ring + [dict get $g endGap]))}]
    set capLeft [expr {$ringRight + [dict get $g capGap]}]
    set capBottom [expr {($height - $capHeight) / 2}]
    dict set g ring [list 0 0 $ringRight $height]
    dict set g cap [list $capLeft $capBottom [expr {$capLeft + $capWidth}] [expr {$capBottom + $capHeight}]]
    dict set g outline [list 0 0 [expr {$capLeft + $capWidth}] $height]
    dict set g capPlate [U [dict get $capShape plate]]

    # resistor centred in the ring
    set resistorLeft [expr {$ring + [dict get $g sideGap]}]
    set resistorBottom [expr {($height - $resistorHeight) / 2}]
    dict set g resistor [list $resistorLeft $resistorBottom \
            [expr {$resistorLeft + $resistorWidth}] [expr {$resistorBottom + $resistorHeight}]]
    set x [expr {$resistorLeft + $resistorWidth / 2}]
    dict set g headX $x
    dict set g lowHead [expr {$resistorBottom + $head / 2}]
    dict set g highHead [expr {$resistorBottom + $resistorHeight - $head / 2}]

    # the VDDF stack sits over the upper head, clear of the capm
    set capmLeft [expr {$capLeft + [U [dict get $capShape left]]}]
    if {$x + [dict get $g routeWidth] / 2 + [dict get $g capmSpace] > $capmLeft} {
        error "the filter's VDDF stack over the resistor comes too close to the capacitor"
    }
    # the VDDF run enters the top plate at the head's height, or drops
    # onto the plate where the head stands above or below it
    lassign [dict get $g cap] - capLow - capHigh
    set reach [expr {[dict get $g capPlate] + [dict get $g routeWidth] / 2}]
    dict set g plateY [expr {min(max([dict get $g highHead], $capLow + $reach), $capHigh - $reach)}]

    # VSS stack on the ring's right side, halfway up
    dict set g vssX [expr {$ringRight - $ring / 2}]
    dict set g vssY [expr {$height / 2}]
    return $g
}

# {width height} of the filter cell, um
proc ::ocodacsizer::layout::filterSize {spec sizing} {
    variable grid
    lassign [dict get [filterGeometry $spec $sizing] outline] left bottom right top
    return [list [expr {($right - $left) * $grid}] [expr {($top - $bottom) * $grid}]]
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

# Via stack centred on x y from metal 1 up to the named metal, with a
# square pad on each metal above metal 1
proc ::ocodacsizer::layout::FilterStack {g x y top} {
    set width [dict get $g routeWidth]
    set out {}
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4} {
        set size [dict get $g ${via}Size]
        lappend out "rect $via [Box $x $y $size $size]"
        lappend out "rect $metal [Box $x $y $width $width]"
        if {$metal eq $top} {
            return $out
        }
    }
    error "no via stack reaches $top"
}

proc ::ocodacsizer::layout::filterScript {spec sizing} {
    set g [filterGeometry $spec $sizing]
    set parts [FilterParts $sizing]
    set resistor [dict get $parts resistor]
    set capacitor [dict get $parts capacitor]
    set resistorModel [dict get $resistor model]
    set capModel [dict get $capacitor model]
    set cell "[dict get $spec name]_filter"
    set width [dict get $g routeWidth]
    set half [expr {$width / 2}]
    set x [dict get $g headX]
    lassign [dict get $g outline] - - - cellTop

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the gate supply filter"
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

    lappend out "# resistor"
    lassign [dict get $g resistor] left bottom
    lappend out "set params \[sky130::${resistorModel}_defaults\]"
    lappend out "dict set params l [format %g [dict get $resistor length]]"
    lappend out "dict set params guard 0"
    lappend out "box $left $bottom $left $bottom"
    lappend out "magic::gencell sky130::$resistorModel XRF {*}\$params"
    lappend out "expectBox XRF {[dict get $g resistor]}"
    lappend out "select clear"
    lappend out ""

    lappend out "# capacitor"
    lassign [dict get $g cap] left bottom
    lappend out "set params \[sky130::${capModel}_defaults\]"
    lappend out "dict set params w [format %g [dict get $capacitor width]]"
    lappend out "dict set params l [format %g [dict get $capacitor length]]"
    lappend out "box $left $bottom $left $bottom"
    lappend out "magic::gencell sky130::$capModel XCF {*}\$params"
    lappend out "expectBox XCF {[dict get $g cap]}"
    lappend out "select clear"
    lappend out ""

    lappend out "# substrate ring"
    lappend out "ring [dict get $g ring] [dict get $g ringWidth] [dict get $g contactWidth]"
    lappend out ""

    # The kit draws 0.25 um of metal 1 on each head, too narrow for a
    # via 1, so each head gets a wider pad.
    set headPad [dict get $g headPadWidth]
    lappend out "# lower head to VDDA"
    set y [dict get $g lowHead]
    lappend out "rect metal1 [Box $x $y $headPad $width]"
    lappend out {*}[FilterStack $g $x $y metal2]
    lappend out "rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + $half}]"
    lappend out ""

    lappend out "# upper head to the top plate and VDDF"
    set y [dict get $g highHead]
    set plateLeft [expr {[lindex [dict get $g cap] 0] + [dict get $g capPlate]}]
    lappend out "rect metal1 [Box $x $y $headPad $width]"
    lappend out {*}[FilterStack $g $x $y metal4]
    set plateX [expr {$plateLeft + [dict get $g plateOverlap]}]
    lappend out "rect metal4 [expr {$x - $half}] [expr {$y - $half}] $plateX [expr {$y + $half}]"
    set plateY [dict get $g plateY]
    if {$plateY != $y} {
        lappend out "rect metal4 [expr {$plateX - $width}] [expr {min($y, $plateY) - $half}] $plateX [expr {max($y, $plateY) + $half}]"
    }
    lappend out "rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $cellTop"
    lappend out ""

    lappend out "# bottom plate to the ring"
    set vssX [dict get $g vssX]
    set vssY [dict get $g vssY]
    lappend out {*}[FilterStack $g $vssX $vssY metal3]
    lappend out "rect metal3 [expr {$vssX - $half}] [expr {$vssY - $half}] [expr {[lindex [dict get $g cap] 0] + [dict get $g linkOverlap]}] [expr {$vssY + $half}]"
    lappend out ""

    # pins in port order
    set pinLength [dict get $g pinLength]
    set ring [dict get $g ringWidth]
    set pins [dict create \
            VDDA [list metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $pinLength] \
            VDDF [list metal4 [expr {$x - $half}] [expr {$cellTop - $pinLength}] [expr {$x + $half}] $cellTop] \
            VSS  [list metal1 0 [expr {$vssY - $pinLength / 2}] $ring [expr {$vssY + $pinLength / 2}]]]
    lappend out "# pins"
    foreach port {VDDA VDDF VSS} {
        lappend out "pinOn [lindex [dict get $pins $port] 0] $port [lrange [dict get $pins $port] 1 end]"
    }
    lappend out ""

    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}
