# ------------------------------------------------------------------------------
# gates.tcl     Magic script generator for rows of CMOS gates
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package provide ocodacsizer::layout::gates 1.0

namespace eval ::ocodacsizer::layout {
    namespace export gateRow rowScript inverterGate nandGate norGate \
            transmissionGate clockedInverter capacitorPair

    # least drawn sizes of the kit devices, um
    variable gateMinimum {
        nfet_g5v0d10v5 {width 0.42 length 0.5}
        pfet_g5v0d10v5 {width 0.42 length 0.5}
        nfet_01v8      {width 0.42 length 0.15}
        pfet_01v8      {width 0.42 length 0.15}
    }

    # half width of the diffusion of each device kind from the kit
    # generator, and the row's sizes, um
    variable rowRules {
        thickHalf     0.54
        thinHalf      0.365
        sdInner       0.28
        sdOuter       0.54
        endcap        0.13
        columnPitch   1.40
        edgeMargin    0.16
        railHeight    0.48
        tapBottom     0.04
        tapTop        0.44
        cutBottom     0.155
        cutTop        0.325
        cutInset      0.20
        tapSpace      0.50
        trackPitch    0.42
        trackHalf     0.13
        trackEnd      0.20
        trackMargin   0.55
        padHalfX      0.13
        padHalfY      0.16
        polyPad       0.135
        polyPadY      0.165
        contactHalf   0.085
        liHalf        0.165
        viaHalf       0.13
        wellEnclosure 0.33
        wellAbove     0.33
        thinGap       3.00
        wellSpace     2.00
        wellSide      0.33
        lineWidth     0.42
        lineSpace     0.40
        via2Half      0.14
        via2Extra     0.045
        pinHalf       0.13
    }
}

# ------------------------------------------------------------------------------
# Gates as columns
# ------------------------------------------------------------------------------

# A gate is a list of columns. A column holds an NMOS below, a PMOS above,
# or both, and both share one poly line and so one input. Each NMOS has its
# top and each PMOS its bottom at the routing tracks between them, so that
# the signal wiring stays short and only the supply verticals run to the
# rails. A device is
# {model width length gate left right}: its left and right diffusion nets.

proc ::ocodacsizer::layout::GateDevice {kind width length gate left right} {
    variable gateMinimum
    set model [dict get {n nfet_g5v0d10v5 p pfet_g5v0d10v5 nthin nfet_01v8 pthin pfet_01v8} $kind]
    foreach {what value} [list width $width length $length] {
        set least [dict get $gateMinimum $model $what]
        if {![string is double -strict $value] || $value < $least - 1e-9} {
            error "$model $what '$value' is below the kit's least $least um"
        }
        if {abs(round($value / 0.005) * 0.005 - $value) > 1e-9} {
            error "$model $what '$value' is off the 0.005 um grid"
        }
    }
    return [list $model $width $length $gate $left $right]
}

# Inverter of {nmos pmos} widths at length
proc ::ocodacsizer::layout::inverterGate {in out widths {length 0.5}} {
    lassign $widths nmos pmos
    return [list [dict create \
            n [GateDevice n $nmos $length $in VSS $out] \
            p [GateDevice p $pmos $length $in VDDA $out]]]
}

# NAND of inputs: series NMOS from out down to VSS, parallel PMOS. prefix
# names the nodes of the stack.
proc ::ocodacsizer::layout::nandGate {inputs out nmos pmos prefix {length 0.5}} {
    set count [llength $inputs]
    if {$count < 2 || $count > 4} {
        error "a NAND takes 2 to 4 inputs, not $count"
    }
    set columns {}
    set node $out
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? "VSS" : "${prefix}_$index"}]
        set input [lindex $inputs $index-1]
        lappend columns [dict create \
                n [GateDevice n $nmos $length $input $node $next] \
                p [GateDevice p $pmos $length $input VDDA $out]]
        set node $next
    }
    return $columns
}

# NOR of inputs: parallel NMOS, series PMOS from VDDA down to out
proc ::ocodacsizer::layout::norGate {inputs out nmos pmos prefix {length 0.5}} {
    set count [llength $inputs]
    if {$count < 2 || $count > 4} {
        error "a NOR takes 2 to 4 inputs, not $count"
    }
    set columns {}
    set node VDDA
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $out : "${prefix}_$index"}]
        set input [lindex $inputs $index-1]
        lappend columns [dict create \
                n [GateDevice n $nmos $length $input VSS $out] \
                p [GateDevice p $pmos $length $input $node $next]]
        set node $next
    }
    return $columns
}

# Transmission gate between a and b, NMOS gate on gateN and PMOS gate on
# gateP, each in a column of its own
proc ::ocodacsizer::layout::transmissionGate {a b gateN gateP nmos pmos {length 0.5}} {
    return [list [dict create n [GateDevice n $nmos $length $gateN $a $b]] \
                 [dict create p [GateDevice p $pmos $length $gateP $a $b]]]
}

# Clocked inverter from in to out: the input pair outside, the clock pair
# (PMOS on clockP, NMOS on clockN) next to out. prefix names the stack
# nodes.
proc ::ocodacsizer::layout::clockedInverter {in out clockP clockN nmos pmos prefix {length 0.5}} {
    return [list \
            [dict create \
                n [GateDevice n $nmos $length $in VSS ${prefix}N] \
                p [GateDevice p $pmos $length $in VDDA ${prefix}P]] \
            [dict create p [GateDevice p $pmos $length $clockP ${prefix}P $out]] \
            [dict create n [GateDevice n $nmos $length $clockN ${prefix}N $out]]]
}

# MOS capacitor pair on node: an NMOS with its diffusion on VSS and a PMOS
# with its diffusion on VDDA
proc ::ocodacsizer::layout::capacitorPair {node nmos pmos {length 0.5}} {
    return [list [dict create \
            n [GateDevice n $nmos $length $node VSS VSS] \
            p [GateDevice p $pmos $length $node VDDA VDDA]]]
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

# Heights of a row in internal units, for devices up to nmos and pmos um
# wide and tracks routing tracks; all gates drawn in one row share them.
proc ::ocodacsizer::layout::gateRow {nmos pmos tracks} {
    variable rowRules
    if {![string is entier -strict $tracks] || $tracks < 1} {
        error "track count '$tracks' is not a whole number of 1 or more"
    }
    set r [dict create]
    dict for {key value} $rowRules {
        dict set r $key [U $value]
    }
    set nBase [expr {[dict get $r tapTop] + [dict get $r tapSpace]}]
    set nTop [expr {$nBase + [U $nmos]}]
    set first [expr {$nTop + [dict get $r trackMargin]}]
    set last [expr {$first + ($tracks - 1) * [dict get $r trackPitch]}]
    set pBase [expr {$last + [dict get $r trackMargin]}]
    set pTop [expr {$pBase + [U $pmos]}]
    set height [expr {$pTop + [dict get $r tapSpace] + [dict get $r tapTop]}]
    dict set r nmos [U $nmos]
    dict set r pmos [U $pmos]
    dict set r nBase $nBase
    dict set r nTop $nTop
    dict set r pBase $pBase
    dict set r pTop $pTop
    dict set r tracks $tracks
    dict set r firstTrack $first
    dict set r wellBottom [expr {$pBase - [dict get $r wellEnclosure]}]
    dict set r height $height
    return $r
}

proc ::ocodacsizer::layout::TrackY {r track} {
    return [expr {[dict get $r firstTrack] + $track * [dict get $r trackPitch]}]
}

# Places of a row's columns, terminals and tracks. columns is a list of
# gates' columns in order; pins is {net side ...} with side left, right,
# or a list {line X} for a vertical metal 3 line at X (internal units from
# the cell's left edge) through the row; fixed is {net track ...}.
# Returns the placed row: x of each column, every terminal, the track of
# every net and the cell width; extra widens the cell on the right.
proc ::ocodacsizer::layout::PlaceRow {r columns pins fixed {thin 0} {extra 0}} {
    set pitch [dict get $r columnPitch]
    set margin [dict get $r edgeMargin]
    set half [dict get $r thickHalf]

    # columns, a gap after the thin ones
    set xs {}
    set x [expr {$margin + $half}]
    set index 0
    foreach column $columns {
        if {$index > 0} {
            incr x $pitch
            if {$index == $thin} {
                incr x [dict get $r thinGap]
            }
        }
        lappend xs $x
        incr index
    }
    set width [expr {$x + $half + $margin + $extra}]

    # terminals: {net x side kind}; side n or p, kind gate or sd
    set terminals {}
    set rails {VSS VDDA VCCD}
    foreach column $columns x $xs {
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            lassign [dict get $column $side] model w l gate left right
            lappend terminals [list $gate $x $side gate]
            set offset [expr {([dict get $r sdInner] + [dict get $r sdOuter]) / 2}]
            foreach net [list $left $right] sign {-1 1} {
                if {$net ni $rails} {
                    lappend terminals [list $net [expr {$x + $sign * $offset}] $side sd]
                }
            }
        }
        if {[dict exists $column n] && [dict exists $column p]
                && [lindex [dict get $column n] 3] ne [lindex [dict get $column p] 3]} {
            error "a column's NMOS and PMOS share one poly line, so one input, not [lindex [dict get $column n] 3] and [lindex [dict get $column p] 3]"
        }
    }

    # net intervals
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net side} $pins {
        if {![dict exists $spans $net]} {
            error "pin $net is on no device of the row"
        }
        lassign [dict get $spans $net] low high
        switch -- [lindex $side 0] {
            left  {set low 0}
            right {set high $width}
            line  {
                set low [expr {min($low, [lindex $side 1])}]
                set high [expr {max($high, [lindex $side 1])}]
            }
            default {error "pin side '$side' is not left, right or {line X}"}
        }
        dict set spans $net [list $low $high]
    }

    # An NMOS terminal below a PMOS terminal of another net at the same x
    # needs its track two below.
    set below [dict create]
    foreach one $terminals {
        lassign $one netA xA sideA
        if {$sideA ne "n"} {
            continue
        }
        foreach other $terminals {
            lassign $other netB xB sideB
            if {$sideB eq "p" && $xA == $xB && $netA ne $netB} {
                dict lappend below $netB $netA
            }
        }
    }

    # Tracks, nets in order of their constraints, each on the lowest track
    # two above every net it must clear and on which it overlaps no net.
    set tracks [dict create]
    set taken [dict create]
    dict for {net track} $fixed {
        if {![dict exists $spans $net]} {
            error "fixed net $net is on no device of the row"
        }
        dict set tracks $net $track
        dict lappend taken $track $net
    }
    set clear [expr {2 * [dict get $r trackEnd] + [dict get $r trackPitch] - 2 * [dict get $r trackHalf]}]
    set pending [lsort -command [list ::ocodacsizer::layout::ByLeft $spans] [dict keys $spans]]
    set pending [lmap net $pending {expr {[dict exists $tracks $net] ? [continue] : $net}}]
    while {[llength $pending]} {
        set placed 0
        foreach net $pending {
            set ready 1
            set least 0
            if {[dict exists $below $net]} {
                foreach under [lsort -unique [dict get $below $net]] {
                    if {![dict exists $tracks $under]} {
                        set ready 0
                        break
                    }
                    set least [expr {max($least, [dict get $tracks $under] + 2)}]
                }
            }
            if {!$ready} {
                continue
            }
            lassign [dict get $spans $net] low high
            for {set track $least} {1} {incr track} {
                set free 1
                if {[dict exists $taken $track]} {
                    foreach other [dict get $taken $track] {
                        lassign [dict get $spans $other] otherLow otherHigh
                        if {$low < $otherHigh + $clear && $otherLow < $high + $clear} {
                            set free 0
                            break
                        }
                    }
                }
                if {$free} {
                    break
                }
            }
            dict set tracks $net $track
            dict lappend taken $track $net
            set pending [lsearch -all -inline -not -exact $pending $net]
            set placed 1
            break
        }
        if {!$placed} {
            error "the row's nets [join $pending {, }] cannot be ordered on tracks"
        }
    }

    # every constraint, fixed nets included
    foreach net [dict keys $below] {
        foreach under [dict get $below $net] {
            if {[dict get $tracks $under] + 2 > [dict get $tracks $net]} {
                error "net $under on track [dict get $tracks $under] is not two below $net on track [dict get $tracks $net]"
            }
        }
    }
    set used [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    if {$used > [dict get $r tracks]} {
        error "the row needs $used routing tracks, more than its [dict get $r tracks]"
    }
    return [dict create xs $xs width $width terminals $terminals spans $spans tracks $tracks]
}

proc ::ocodacsizer::layout::ByLeft {spans one other} {
    return [expr {[lindex [dict get $spans $one] 0] - [lindex [dict get $spans $other] 0]}]
}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

# Script lines that draw a row cell: devices from the kit generators, rails,
# taps, wells, poly lines, contacts, tracks and pins. columns, pins and
# fixed as PlaceRow takes them; the first thin columns hold 01v8 devices
# on VCCD, kept apart from the VDDA well. ports lists the pins in order,
# rails included. extra widens the cell on the right, internal units.
proc ::ocodacsizer::layout::rowScript {cell r columns pins fixed ports {thin 0} {extra 0}} {
    set placed [PlaceRow $r $columns $pins $fixed $thin $extra]
    set width [dict get $placed width]
    set height [dict get $r height]
    set xs [dict get $placed xs]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for a row of gates"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [RowProcs]
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "load $cell -silent"
    lappend out ""

    # device prototypes
    lappend out "# devices"
    set protos [dict create]
    set index 0
    foreach column $columns x $xs {
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            lassign [dict get $column $side] model w l
            set key "$model $w $l"
            if {![dict exists $protos $key]} {
                set name proto[dict size $protos]
                dict set protos $key $name
                lappend out "set $name \[proto $model $w $l\]"
            }
            set name [dict get $protos $key]
            set y [expr {$side eq "n" ? [dict get $r nTop] - [U $w] / 2 : [dict get $r pBase] + [U $w] / 2}]
            lappend out "device $name M$index $x $y"
            set half [U [expr {[string match *01v8 $model] ? [dict get $::ocodacsizer::layout::rowRules thinHalf]
                    : [dict get $::ocodacsizer::layout::rowRules thickHalf]}]]
            lappend out "expectDiffusion M$index $model [expr {$x - $half}] [expr {$y - [U $w] / 2}] [expr {$x + $half}] [expr {$y + [U $w] / 2}]"
            incr index
        }
    }
    lappend out ""

    # rails and taps; the thin columns take VCCD and thin taps
    set thinRight [expr {$thin ? [lindex $xs $thin-1] + [dict get $r thickHalf] + [dict get $r thinGap] / 2 : 0}]
    set railTop [dict get $r railHeight]
    lappend out "# rails and taps"
    lappend out "rect metal1 0 0 $width $railTop"
    set inset [dict get $r cutInset]
    set spaceHalf [expr {[dict get $r wellSpace] / 2}]
    set segments [expr {$thin ? [list [list 0 [expr {$thinRight - $spaceHalf}] thin] \
            [list [expr {$thinRight + $spaceHalf}] $width thick]] : [list [list 0 $width thick]]}]
    foreach segment $segments {
        lassign $segment left right kind
        set psub [expr {$kind eq "thin" ? "psubdiff" : "mvpsubdiff"}]
        set nsub [expr {$kind eq "thin" ? "nsubdiff" : "mvnsubdiff"}]
        set top [expr {$kind eq "thin" ? "VCCD" : "VDDA"}]
        lappend out "tap $psub $left [dict get $r tapBottom] $right [dict get $r tapTop] [dict get $r cutBottom] [dict get $r cutTop] $inset"
        set tapBottom [expr {$height - [dict get $r tapTop]}]
        set tapTop [expr {$height - [dict get $r tapBottom]}]
        set cutBottom [expr {$height - [dict get $r cutTop]}]
        set cutTop [expr {$height - [dict get $r cutBottom]}]
        set tapLeft [expr {$left == 0 ? 0 : $left + [dict get $r wellEnclosure]}]
        set tapRight [expr {$right == $width ? $width : $right - [dict get $r wellEnclosure]}]
        lappend out "tap $nsub $tapLeft $tapBottom $tapRight $tapTop $cutBottom $cutTop $inset"
        lappend out "rect metal1 $left [expr {$height - $railTop}] $right $height"
        # the well runs past the cell's outer edges, so that it encloses
        # the diffusion and taps there and joins the next cell's well
        set wellLeft [expr {$left == 0 ? -[dict get $r wellSide] : $left}]
        set wellRight [expr {$right == $width ? $width + [dict get $r wellSide] : $right}]
        lappend out "rect nwell $wellLeft [dict get $r wellBottom] $wellRight [expr {$height + [dict get $r wellAbove]}]"
        dict set railBoxes $top [list $left [expr {$height - $railTop}] $right $height]
    }
    dict set railBoxes VSS [list 0 0 $width $railTop]
    lappend out ""

    # poly lines, gate contacts and diffusion verticals
    lappend out "# poly lines, contacts and verticals"
    set tracks [dict get $placed tracks]
    foreach column $columns x $xs {
        set gateNet ""
        set low ""
        set high ""
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            lassign [dict get $column $side] model w l gate left right
            set gateNet $gate
            set halfL [expr {[U $l] / 2}]
            if {$side eq "n"} {
                set low [dict get $r nTop]
            } else {
                set high [dict get $r pBase]
            }
            # diffusion
            set offset [expr {([dict get $r sdInner] + [dict get $r sdOuter]) / 2}]
            set y [expr {$side eq "n" ? [dict get $r nTop] - [U $w] / 2 : [dict get $r pBase] + [U $w] / 2}]
            foreach net [list $left $right] sign {-1 1} {
                set vx [expr {$x + $sign * $offset}]
                set vleft [expr {$sign < 0 ? $x - [dict get $r sdOuter] : $x + [dict get $r sdInner]}]
                set vright [expr {$sign < 0 ? $x - [dict get $r sdInner] : $x + [dict get $r sdOuter]}]
                switch -- $net {
                    VSS {lappend out "rect metal1 $vleft [expr {$railTop / 2}] $vright $y"}
                    VDDA - VCCD {lappend out "rect metal1 $vleft $y $vright [expr {$height - $railTop / 2}]"}
                    default {
                        set ty [TrackY $r [dict get $tracks $net]]
                        set padY [dict get $r padHalfY]
                        lappend out "rect metal1 $vleft [expr {min($y, $ty - $padY)}] $vright [expr {max($y, $ty + $padY)}]"
                        lappend out "via1At $vx $ty [dict get $r viaHalf]"
                    }
                }
            }
        }
        # poly line from the NMOS top or the PMOS bottom through the gate's contact
        set ty [TrackY $r [dict get $tracks $gateNet]]
        set padHalf [dict get $r polyPadY]
        set polyLow [expr {$low eq "" ? $ty - $padHalf : $low}]
        set polyHigh [expr {$high eq "" ? $ty + $padHalf : $high}]
        set halfL [expr {max($halfL, 0)}]
        lappend out "rect poly [expr {$x - $halfL}] $polyLow [expr {$x + $halfL}] $polyHigh"
        lappend out "gateContact $x $ty [dict get $r polyPad] [dict get $r polyPadY] [dict get $r contactHalf] [dict get $r liHalf] [dict get $r padHalfX] [dict get $r padHalfY] [dict get $r viaHalf]"
    }
    lappend out ""

    # tracks
    lappend out "# tracks"
    set pinBoxes [dict create]
    dict for {net span} [dict get $placed spans] {
        lassign $span low high
        set ty [TrackY $r [dict get $tracks $net]]
        set left [expr {$low == 0 ? 0 : $low - [dict get $r trackEnd]}]
        set right [expr {$high == $width ? $width : $high + [dict get $r trackEnd]}]
        lappend out "rect metal2 $left [expr {$ty - [dict get $r trackHalf]}] $right [expr {$ty + [dict get $r trackHalf]}]"
        set pinHalf [dict get $r pinHalf]
        if {[dict exists $pins $net]} {
            set side [dict get $pins $net]
            switch -- [lindex $side 0] {
                left  {dict set pinBoxes $net [list metal2 0 [expr {$ty - $pinHalf}] [expr {2 * $pinHalf}] [expr {$ty + $pinHalf}]]}
                right {dict set pinBoxes $net [list metal2 [expr {$width - 2 * $pinHalf}] [expr {$ty - $pinHalf}] $width [expr {$ty + $pinHalf}]]}
                line  {
                    set lx [lindex $side 1]
                    set lineHalf [expr {[dict get $r lineWidth] / 2}]
                    lappend out "rect metal3 [expr {$lx - $lineHalf}] 0 [expr {$lx + $lineHalf}] $height"
                    lappend out "via2At $lx $ty [dict get $r via2Half] [dict get $r via2Extra]"
                    dict set pinBoxes $net [list metal3 [expr {$lx - $lineHalf}] 0 [expr {$lx + $lineHalf}] [expr {2 * $pinHalf}]]
                }
            }
        } elseif {$net in $ports} {
            dict set pinBoxes $net [list metal2 [expr {$low - $pinHalf}] [expr {$ty - $pinHalf}] [expr {$low + $pinHalf}] [expr {$ty + $pinHalf}]]
        }
    }
    lappend out ""

    # pins in port order
    lappend out "# pins"
    foreach port $ports {
        if {[dict exists $pinBoxes $port]} {
            lappend out "pinOn {*}[lreplace [dict get $pinBoxes $port] 1 0 $port]"
        } elseif {[dict exists $railBoxes $port]} {
            lappend out "pinOn metal1 $port {*}[dict get $railBoxes $port]"
        } else {
            error "port $port of $cell is on no track or rail"
        }
    }
    lappend out ""
    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}

# Procedures of a row script beside those of ScriptProcs
proc ::ocodacsizer::layout::RowProcs {} {
    return [string trim {
proc proto {model w l} {
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc 0
    dict set params botc 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model PROTO {*}$params
    select cell PROTO
    set def [instance list celldef]
    delete
    select clear
    return $def
}

proc device {cellName name x y} {
    upvar #0 $cellName cell
    select clear
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

proc expectDiffusion {name model left bottom right top} {
    select cell $name
    set found [box values]
    select clear
    lassign $found l b r t
    if {$l > $left || $b > $bottom || $r < $right || $t < $top} {
        error "$name ($model) spans $found, which does not hold its diffusion $left $bottom $right $top"
    }
}

proc tap {diffusion left bottom right top cutBottom cutTop inset} {
    rect $diffusion $left $bottom $right $top
    rect locali $left $bottom $right $top
    set cut [string map {psubdiff psubdiffcont nsubdiff nsubdiffcont} $diffusion]
    rect $cut [expr {$left + $inset}] $cutBottom [expr {$right - $inset}] $cutTop
    rect viali [expr {$left + $inset}] $cutBottom [expr {$right - $inset}] $cutTop
}

proc via1At {x y half} {
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2At {x y half extra} {
    rect metal2 [expr {$x - $half - $extra}] [expr {$y - $half}] [expr {$x + $half + $extra}] [expr {$y + $half}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc gateContact {x y poly polyY contact li padX padY via} {
    rect poly [expr {$x - $poly}] [expr {$y - $polyY}] [expr {$x + $poly}] [expr {$y + $polyY}]
    rect polycont [expr {$x - $contact}] [expr {$y - $contact}] [expr {$x + $contact}] [expr {$y + $contact}]
    rect locali [expr {$x - $li}] [expr {$y - $contact}] [expr {$x + $li}] [expr {$y + $contact}]
    rect viali [expr {$x - $contact}] [expr {$y - $contact}] [expr {$x + $contact}] [expr {$y + $contact}]
    rect metal1 [expr {$x - $padX}] [expr {$y - $padY}] [expr {$x + $padX}] [expr {$y + $padY}]
    via1At $x $y $via
}

proc pinOn {layer name left bottom right top} {
    rect $layer $left $bottom $right $top
    box $left $bottom $right $top
    label $name c $layer
    port make
}
}]
}
