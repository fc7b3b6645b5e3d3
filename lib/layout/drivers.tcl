# ------------------------------------------------------------------------------
# drivers.tcl     Magic script generators for the line drivers
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::layout
package require ocodacsizer::layout::gates
package require ocodacsizer::layout::bit
package require ocodacsizer::netlist
package provide ocodacsizer::layout::drivers 1.0

namespace eval ::ocodacsizer::layout {
    namespace export driverCells driverScript driverSizes decoderRows decoderScript decoderSize

    # most routing tracks of a decoder row
    variable decoderTracks 16
}

# ------------------------------------------------------------------------------
# Cells as rows of gates
# ------------------------------------------------------------------------------

# True and complement lines T and C from a latch's Q and QB; a chain of
# even length keeps the sense, so it takes Q for the true line, as the
# netlist's line drivers do.
proc ::ocodacsizer::layout::LineColumns {stages {true T} {complement C} {q Q} {qb QB} {prefix D}} {
    if {![llength $stages]} {
        error "a line driver has no stages"
    }
    if {[llength $stages] % 2} {
        lassign [list $qb $q] fromTrue fromComplement
    } else {
        lassign [list $q $qb] fromTrue fromComplement
    }
    return [concat [ChainGates ${prefix}T $fromTrue $true $stages] [ChainGates ${prefix}C $fromComplement $complement $stages]]
}

# Row gating: each leaf line is its address line and the row select, a
# NAND2 and an inverting chain
proc ::ocodacsizer::layout::RowgateColumns {sizing} {
    set gating [SizeOf $sizing {gates gating}]
    set stages [SizeOf $sizing {drivers leaf stages}]
    if {[llength $stages] % 2 == 0} {
        error "the leaf driver must invert, so it needs an odd number of stages, not [llength $stages]"
    }
    set columns {}
    foreach line {LEAF LEAFB} address {A0 A0B} {
        lappend columns {*}[nandGate [list $address SEL] N$line [dict get $gating nmos] [dict get $gating pmos] G$line]
        lappend columns {*}[ChainGates D$line N$line $line $stages]
    }
    return $columns
}

# Columns, pins, fixed tracks and ports of each line-driver cell. The
# lines that enter the core leave on the left, the inputs enter on the
# right.
proc ::ocodacsizer::layout::driverCells {spec sizing} {
    set name [dict get $spec name]
    set cells [dict create]
    foreach {cell driver} {coldriver column leafdriver leafAddress} {
        dict set cells ${name}_$cell [dict create \
                columns [LineColumns [SizeOf $sizing [list drivers $driver stages]]] \
                pins {T left C left Q right QB right} fixed {} ports {Q QB T C VDDA VSS}]
    }
    dict set cells ${name}_rowgate [dict create columns [RowgateColumns $sizing] \
            pins {LEAF left LEAFB left SEL right A0 right A0B right} fixed {} \
            ports {SEL A0 A0B LEAF LEAFB VDDA VSS}]
    return $cells
}

# Widths of the widest NMOS and PMOS of a row's columns, um
proc ::ocodacsizer::layout::WidestDevices {columns} {
    set nmos 0
    set pmos 0
    foreach column $columns {
        if {[dict exists $column n]} {
            set nmos [expr {max($nmos, [lindex [dict get $column n] 1])}]
        }
        if {[dict exists $column p]} {
            set pmos [expr {max($pmos, [lindex [dict get $column p] 1])}]
        }
    }
    return [list $nmos $pmos]
}

# Row of one cell: heights from its widest devices, as many tracks as it
# needs
proc ::ocodacsizer::layout::DriverRow {entry} {
    variable bitTracks
    lassign [WidestDevices [dict get $entry columns]] nmos pmos
    set trial [gateRow $nmos $pmos $bitTracks]
    set placed [PlaceRow $trial [dict get $entry columns] [dict get $entry pins] [dict get $entry fixed]]
    set tracks [expr {[tcl::mathfunc::max {*}[dict values [dict get $placed tracks]]] + 1}]
    return [gateRow $nmos $pmos $tracks]
}

# Magic script of one line-driver cell
proc ::ocodacsizer::layout::driverScript {spec sizing cell} {
    set cells [driverCells $spec $sizing]
    if {![dict exists $cells $cell]} {
        error "cell '$cell' is not one of [join [dict keys $cells] {, }]"
    }
    set entry [dict get $cells $cell]
    return [rowScript $cell [DriverRow $entry] [dict get $entry columns] [dict get $entry pins] \
            [dict get $entry fixed] [dict get $entry ports]]
}

# {cell {width height}} in um of each line-driver cell, rails to rails
proc ::ocodacsizer::layout::driverSizes {spec sizing} {
    variable grid
    set sizes {}
    dict for {cell entry} [driverCells $spec $sizing] {
        set r [DriverRow $entry]
        set width [dict get [PlaceRow $r [dict get $entry columns] [dict get $entry pins] [dict get $entry fixed]] width]
        lappend sizes $cell [list [expr {$width * $grid}] [expr {[dict get $r height] * $grid}]]
    }
    return $sizes
}

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

# Rows of the decoder, bottom up: the address drivers of two row bits a
# row, then one row for each pair of rows of the core. A pair row holds,
# for each of its two rows, the NAND4 of the row's address lines, its
# delay chain and the NOR2 of both that drives SEL. The address lines run through
# every row on metal 3, right of the gates, in the order of the row bits,
# true before complement. Each entry is a dict of cell, columns, pins,
# the address lines that the row taps or drives, and ports.
proc ::ocodacsizer::layout::decoderRows {spec sizing} {
    set name [dict get $spec name]
    set bits [::ocodacsizer::netlist::RowBits $spec]
    set rows [dict get $spec rows]
    if {$rows % 2} {
        error "the decoder pairs its rows, so it needs an even row count, not $rows"
    }
    set gates [SizeOf $sizing gates]
    foreach gate {decoder select delay} {
        foreach kind {nmos pmos} {
            if {![dict exists $gates $gate $kind]} {
                error "the sizing has no gates $gate $kind"
            }
        }
    }
    set delay [dict get $gates delay]
    set delayStages [lrepeat [dict get $delay stages] [list [dict get $delay nmos] [dict get $delay pmos]]]
    set lines {}
    foreach bit $bits {
        lappend lines A$bit A${bit}B
    }

    # address drivers, two row bits a row
    set result {}
    set group 0
    foreach {first second} $bits {
        set columns {}
        set pins {}
        set ports {}
        set driven {}
        foreach bit [list $first $second] {
            if {$bit eq ""} {
                continue
            }
            lappend columns {*}[LineColumns [SizeOf $sizing {drivers address stages}] A$bit A${bit}B Q$bit QB$bit A$bit]
            lappend pins Q$bit right QB$bit right
            lappend ports Q$bit QB$bit
            lappend driven A$bit A${bit}B
        }
        lappend result [dict create cell ${name}_decaddr$group columns $columns pins $pins lines $driven \
                ports [concat $ports $driven {VDDA VSS}]]
        incr group
    }

    # pairs of rows
    for {set pair 0} {$pair < $rows / 2} {incr pair} {
        set columns {}
        set pins {}
        set used {}
        foreach row [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
            set inputs {}
            foreach bit $bits {
                lappend inputs [expr {($row >> ($bit - [lindex $bits 0])) & 1 ? "A$bit" : "A${bit}B"}]
            }
            lappend columns {*}[nandGate $inputs NR$row [dict get $gates decoder nmos] [dict get $gates decoder pmos] R$row]
            lappend columns {*}[ChainGates W$row NR$row ND$row $delayStages]
            lappend columns {*}[norGate [list NR$row ND$row] SEL$row [dict get $gates select nmos] [dict get $gates select pmos] S$row]
            lappend pins SEL$row left
            foreach input $inputs {
                if {$input ni $used} {
                    lappend used $input
                }
            }
        }
        set used [lmap line $lines {expr {$line in $used ? $line : [continue]}}]
        lappend result [dict create cell ${name}_decrow$pair columns $columns pins $pins lines $used \
                ports [concat $used [list SEL[expr {2 * $pair}] SEL[expr {2 * $pair + 1}]] {VDDA VSS}]]
    }
    return $result
}

# Rows of the decoder placed: each row's geometry and pins, the address
# lines at one x in every row, and the row's extra width to reach them
proc ::ocodacsizer::layout::DecoderPlaces {spec sizing} {
    variable decoderTracks
    set entries [decoderRows $spec $sizing]

    # widest gates of every row, then the lines right of them
    set widest 0
    set rows {}
    foreach entry $entries {
        lassign [WidestDevices [dict get $entry columns]] nmos pmos
        set trial [gateRow $nmos $pmos $decoderTracks]
        set bare [dict get [PlaceRow $trial [dict get $entry columns] {} {}] width]
        set widest [expr {max($widest, $bare)}]
        dict set entry nmos $nmos
        dict set entry pmos $pmos
        dict set entry bare $bare
        lappend rows $entry
    }
    set r [gateRow 1 1 1]
    set space [expr {[dict get $r lineSpace] + [dict get $r lineWidth]}]
    set xs [dict create]
    set index 0
    foreach line [concat {*}[lmap entry $rows {expr {[string match *_decaddr* [dict get $entry cell]] ? [dict get $entry lines] : [continue]}}]] {
        dict set xs $line [expr {$widest + $space / 2 + $index * $space}]
        incr index
    }
    # two supply straps beyond the lines join the rails of every row
    set straps [dict create VSS [expr {$widest + $space / 2 + $index * $space}] \
            VDDA [expr {$widest + $space / 2 + ($index + 1) * $space}]]
    set width [expr {$widest + ($index + 2) * $space}]

    set placed {}
    foreach entry $rows {
        set pins [dict get $entry pins]
        foreach line [dict get $entry lines] {
            lappend pins $line [list line [dict get $xs $line]]
        }
        set extra [expr {$width - [dict get $entry bare]}]
        set trial [gateRow [dict get $entry nmos] [dict get $entry pmos] $decoderTracks]
        set tracks [dict get [PlaceRow $trial [dict get $entry columns] $pins {} 0 $extra] tracks]
        set r [gateRow [dict get $entry nmos] [dict get $entry pmos] [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]]
        dict set entry pins $pins
        dict set entry extra $extra
        dict set entry r $r
        dict set entry placed [PlaceRow $r [dict get $entry columns] $pins {} 0 $extra]
        lappend placed $entry
    }
    return [dict create rows $placed lines $xs straps $straps width $width]
}

# Magic script of one row of the decoder
proc ::ocodacsizer::layout::decoderRowScript {spec sizing cell} {
    foreach entry [dict get [DecoderPlaces $spec $sizing] rows] {
        if {[dict get $entry cell] eq $cell} {
            return [rowScript $cell [dict get $entry r] [dict get $entry columns] [dict get $entry pins] {} \
                    [dict get $entry ports] 0 [dict get $entry extra]]
        }
    }
    error "cell '$cell' is no row of the decoder"
}

# Names of the decoder's rows, bottom up
proc ::ocodacsizer::layout::decoderRowCells {spec sizing} {
    return [lmap entry [decoderRows $spec $sizing] {dict get $entry cell}]
}

# The decoder: its rows stacked bottom up, every second one upside down so
# that neighbours share a rail, and the address lines drawn through the
# whole stack. Q and QB of each row bit enter on the right of its address
# row, each SEL leaves on the left of its pair row.
proc ::ocodacsizer::layout::decoderScript {spec sizing} {
    set name [dict get $spec name]
    set cell ${name}_decoder
    set places [DecoderPlaces $spec $sizing]
    set width [dict get $places width]

    set out {}
    lappend out "# [string repeat - 78]"
    lappend out "# $cell.tcl     Magic script for the row decoder"
    lappend out "# [string repeat - 78]"
    lappend out "# Written by ocodacsizer layout from $name; coordinates in Magic internal units."
    lappend out ""
    lappend out [ScriptProcs]
    lappend out [RowProcs]
    lappend out "proc placeRow {name x y flip} {"
    lappend out "    select clear"
    lappend out "    box \$x \$y \$x \$y"
    lappend out "    if {\$flip} {"
    lappend out "        getcell \$name v child 0 0 parent \$x \$y"
    lappend out "    } else {"
    lappend out "        getcell \$name child 0 0 parent \$x \$y"
    lappend out "    }"
    lappend out "    identify X\$name"
    lappend out "    select clear"
    lappend out "}"
    lappend out "set status \[catch \{"
    lappend out "drc off"
    lappend out "snap internal"
    lappend out "gds readonly true"
    foreach entry [dict get $places rows] {
        lappend out "gds read [dict get $entry cell].gds"
    }
    lappend out "load $cell -silent"
    lappend out ""

    # Rows, every second one upside down about its own top. Neighbours
    # overlap by the margin under their rail taps, so that the taps and
    # rails of both merge into one.
    set first [dict get [lindex [dict get $places rows] 0] r]
    set overlap [expr {2 * [dict get $first tapBottom]}]
    set railTop [dict get $first railHeight]
    set y 0
    set index 0
    set pins [dict create]
    set pinHalf [dict get $first pinHalf]
    set rails [list [list VSS [expr {$railTop / 2}]]]
    foreach entry [dict get $places rows] {
        set r [dict get $entry r]
        set height [dict get $r height]
        set flip [expr {$index % 2}]
        if {$index > 0} {
            incr y [expr {-$overlap}]
        }
        lappend out "placeRow [dict get $entry cell] 0 [expr {$flip ? $y + $height : $y}] $flip"
        foreach {net side} [dict get $entry pins] {
            if {[lindex $side 0] eq "line"} {
                continue
            }
            set local [TrackY $r [dict get $entry placed tracks $net]]
            set trackY [expr {$flip ? $y + $height - $local : $y + $local}]
            set left [expr {$side eq "left" ? 0 : $width - 2 * $pinHalf}]
            dict set pins $net [list metal2 $left [expr {$trackY - $pinHalf}] [expr {$left + 2 * $pinHalf}] [expr {$trackY + $pinHalf}]]
        }
        incr y $height
        incr index
        lappend rails [list [expr {$index % 2 ? "VDDA" : "VSS"}] [expr {$y - $railTop / 2}]]
    }
    set top $y
    lappend out ""

    # address lines through the stack
    lappend out "# address lines"
    set lineHalf [expr {[dict get $first lineWidth] / 2}]
    dict for {line x} [dict get $places lines] {
        lappend out "rect metal3 [expr {$x - $lineHalf}] 0 [expr {$x + $lineHalf}] $top"
    }
    lappend out ""

    # supply straps on metal 3, each joined to its rails by a via stack
    lappend out "# supply straps"
    set viaHalf [dict get $first viaHalf]
    set via2Half [dict get $first via2Half]
    set via2Extra [dict get $first via2Extra]
    dict for {net x} [dict get $places straps] {
        lappend out "rect metal3 [expr {$x - $lineHalf}] 0 [expr {$x + $lineHalf}] $top"
        foreach rail $rails {
            lassign $rail railNet railY
            if {$railNet ne $net} {
                continue
            }
            lappend out "via1At $x $railY $viaHalf"
            lappend out "via2At $x $railY $via2Half $via2Extra"
        }
        dict set pins $net [list metal3 [expr {$x - $lineHalf}] 0 [expr {$x + $lineHalf}] [expr {2 * $pinHalf}]]
    }
    lappend out ""

    # pins in port order
    lappend out "# pins"
    foreach port [::ocodacsizer::netlist::DecoderPorts $spec] {
        if {![dict exists $pins $port]} {
            error "the decoder's layout has no pin for port $port"
        }
        lappend out "pinOn {*}[lreplace [dict get $pins $port] 1 0 $port]"
    }
    lappend out ""
    lappend out "gds write $cell.gds"
    lappend out "\} message\]"
    lappend out [ScriptEnd]
    return [join $out \n]
}

# Width and height of the decoder, um: its rows less their overlaps
proc ::ocodacsizer::layout::decoderSize {spec sizing} {
    variable grid
    set places [DecoderPlaces $spec $sizing]
    set rows [dict get $places rows]
    set height [tcl::mathop::+ {*}[lmap entry $rows {dict get $entry r height}]]
    set height [expr {$height - ([llength $rows] - 1) * 2 * [dict get [lindex $rows 0] r tapBottom]}]
    return [list [expr {[dict get $places width] * $grid}] [expr {$height * $grid}]]
}
