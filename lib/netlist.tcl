# ------------------------------------------------------------------------------
# netlist.tcl     schematic netlists of the string and the block
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::strplan
package provide ocodacsizer::netlist 1.0

namespace eval ::ocodacsizer::netlist {
    namespace export stringPorts stringNetlist blockPorts blockNetlist checkSizing cells \
            rowTaps rowLines switchesPorts switchesNetlist bitPorts heldPath

    variable models {
        nfet   sky130_fd_pr__nfet_g5v0d10v5
        pfet   sky130_fd_pr__pfet_g5v0d10v5
        nthin  sky130_fd_pr__nfet_01v8
        pthin  sky130_fd_pr__pfet_01v8
    }

    # entries of a sizing file that the block needs, in the order checked
    variable needed {
        switch    {width length}
        rowSwitch {width length}
        shifter   {pullDown pullUp input buffer}
        latch     {pass forward feedback output}
        drivers   {column address leafAddress leaf}
        gates     {decoder gating delay select}
        delay     {stages nmos pmos loadNmos loadPmos}
        outputCap {model width length}
    }
}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

# A card with its words wrapped at 78 characters on continuation lines
proc ::ocodacsizer::netlist::Card {words} {
    set lines {}
    set text [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length "$text $word"] > 78} {
            lappend lines $text
            set text "+"
        }
        append text " $word"
    }
    lappend lines $text
    return $lines
}

proc ::ocodacsizer::netlist::Subckt {name ports body} {
    set lines [Card [concat .subckt $name $ports]]
    lappend lines {*}$body
    lappend lines ".ends $name" ""
    return $lines
}

proc ::ocodacsizer::netlist::Size {width length} {
    return "w=[format %g $width] l=[format %g $length]"
}

# ------------------------------------------------------------------------------
# Devices and gates
# ------------------------------------------------------------------------------

proc ::ocodacsizer::netlist::Fet {name kind drain gate source body width length} {
    variable models
    foreach {what value} [list width $width length $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what '$value' of X$name is not a size above 0"
        }
    }
    return "X$name $drain $gate $source $body [dict get $models $kind] [Size $width $length]"
}

# VDDA inverter of {nmos pmos} widths at 0.5 um
proc ::ocodacsizer::netlist::Inverter {name in out widths} {
    lassign $widths nmos pmos
    return [list [Fet ${name}N nfet $out $in VSS VSS $nmos 0.5] \
                 [Fet ${name}P pfet $out $in VDDA VDDA $pmos 0.5]]
}

# Inverter chain of stages {nmos pmos} ..., from in to out
proc ::ocodacsizer::netlist::Chain {name in out stages} {
    set lines {}
    set node $in
    set count [llength $stages]
    for {set stage 1} {$stage <= $count} {incr stage} {
        set next [expr {$stage == $count ? $out : "${name}_$stage"}]
        lappend lines {*}[Inverter $name$stage $node $next [lindex $stages $stage-1]]
        set node $next
    }
    return $lines
}

# NAND of inputs: series NMOS from the output down, parallel PMOS
proc ::ocodacsizer::netlist::Nand {name inputs out nmos pmos} {
    set lines {}
    set node $out
    set count [llength $inputs]
    for {set index 1} {$index <= $count} {incr index} {
        set input [lindex $inputs $index-1]
        set next [expr {$index == $count ? "VSS" : "${name}_$index"}]
        lappend lines [Fet ${name}N$index nfet $node $input $next VSS $nmos 0.5]
        lappend lines [Fet ${name}P$index pfet $out $input VDDA VDDA $pmos 0.5]
        set node $next
    }
    return $lines
}

# NOR of inputs: parallel NMOS, series PMOS from the supply down
proc ::ocodacsizer::netlist::Nor {name inputs out nmos pmos} {
    set lines {}
    set node VDDA
    set count [llength $inputs]
    for {set index 1} {$index <= $count} {incr index} {
        set input [lindex $inputs $index-1]
        set next [expr {$index == $count ? $out : "${name}_$index"}]
        lappend lines [Fet ${name}N$index nfet $out $input VSS VSS $nmos 0.5]
        lappend lines [Fet ${name}P$index pfet $next $input $node VDDA $pmos 0.5]
        set node $next
    }
    return $lines
}

proc ::ocodacsizer::netlist::Pair {entry} {
    return [list [dict get $entry nmos width] [dict get $entry pmos width]]
}

# ------------------------------------------------------------------------------
# String
# ------------------------------------------------------------------------------

proc ::ocodacsizer::netlist::stringPorts {plan} {
    set ports {VREFH VREFL}
    for {set tap 1} {$tap < [dict get $plan total]} {incr tap} {
        lappend ports TAP$tap
    }
    lappend ports VSS
    return $ports
}

# Instance names carry the grid position, XR<gridRow>C<gridColumn>, the same
# position at which the layout places the unit.
proc ::ocodacsizer::netlist::StringCell {spec} {
    set plan  [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set model [dict get $spec unit model]
    set length [format %g [dict get $spec unit length]]

    set body [list "* units"]
    foreach unit [lsort -integer -index 0 [dict get $plan units]] {
        lassign $unit index gridRow gridColumn fromNet toNet
        lappend body [format "XR%dC%d %s %s VSS %s l=%s" $gridRow $gridColumn $fromNet $toNet $model $length]
    }
    lappend body "* dummies"
    foreach dummy [dict get $plan dummies] {
        lassign $dummy gridRow gridColumn
        lappend body [format "XR%dC%d VSS VSS VSS %s l=%s" $gridRow $gridColumn $model $length]
    }
    return [Subckt "[dict get $spec name]_string" [stringPorts $plan] $body]
}

proc ::ocodacsizer::netlist::stringNetlist {spec} {
    set cell "[dict get $spec name]_string"
    set lines {}
    lappend lines "* $cell.spice  resistor string of [dict get $spec name]"
    lappend lines "* Written by ocodacsizer netlist from [dict get $spec name] (unit [dict get $spec unit width] um by [format %g [dict get $spec unit length]] um)."
    lappend lines ""
    lappend lines {*}[lrange [StringCell $spec] 0 end-1]
    lappend lines ""
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

# Fails with one line naming the first entry of the block that a sizing
# file lacks.
proc ::ocodacsizer::netlist::checkSizing {sizing source} {
    variable needed
    dict for {entry keys} $needed {
        if {![dict exists $sizing $entry]} {
            error "$source: no entry $entry, which the block netlist needs (ocodacsizer size writes it)"
        }
        foreach key $keys {
            if {[catch {dict exists [dict get $sizing $entry] $key} present] || !$present} {
                error "$source: entry $entry has no $key"
            }
        }
    }
    foreach key {width length} {
        set value [dict get $sizing outputCap $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$source: output capacitor $key '$value' is not a size above 0"
        }
    }
    if {[dict get $sizing outputCap model] ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "$source: output capacitor model '[dict get $sizing outputCap model]' is not sky130_fd_pr__cap_mim_m3_1"
    }
    if {[dict exists $sizing filteredGateSupply] && [dict get $sizing filteredGateSupply] ni {0 1}} {
        error "$source: filteredGateSupply '[dict get $sizing filteredGateSupply]' is not 0 or 1"
    }
    if {[filtered $sizing]} {
        foreach {part keys} {resistor {model width length} capacitor {model width length}} {
            foreach key $keys {
                if {[catch {dict get $sizing gateFilter $part $key} value]} {
                    error "$source: the sizing puts the line drivers on the filtered branch but gives no filter $part $key"
                }
                if {$key ne "model" && (![string is double -strict $value] || $value <= 0)} {
                    error "$source: filter $part $key '$value' is not a size above 0"
                }
            }
        }
        if {![string match sky130_fd_pr__res_high_po_* [dict get $sizing gateFilter resistor model]]} {
            error "$source: filter resistor model '[dict get $sizing gateFilter resistor model]' is not a res_high_po"
        }
        if {[dict get $sizing gateFilter capacitor model] ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "$source: filter capacitor model '[dict get $sizing gateFilter capacitor model]' is not sky130_fd_pr__cap_mim_m3_1"
        }
    }
}

# 1 where the column, leaf and select drivers run from the filtered branch
proc ::ocodacsizer::netlist::filtered {sizing} {
    return [expr {[dict exists $sizing filteredGateSupply] && [dict get $sizing filteredGateSupply]}]
}

# Filtered branch of VDDA for the line drivers: the kit resistor from VDDA
# and the kit capacitor to VSS, top plate on the branch
proc ::ocodacsizer::netlist::FilterCell {spec sizing} {
    set resistor [dict get $sizing gateFilter resistor]
    set capacitor [dict get $sizing gateFilter capacitor]
    set body [list "XRF VDDA VDDF VSS [dict get $resistor model] l=[format %g [dict get $resistor length]]"]
    lappend body "XCF VDDF VSS [dict get $capacitor model] [Size [dict get $capacitor width] [dict get $capacitor length]]"
    return [Subckt "[dict get $spec name]_filter" {VDDA VDDF VSS} $body]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc ::ocodacsizer::netlist::Levels {columns} {
    set levels [expr {int(round(log($columns) / log(2)))}]
    if {(1 << $levels) != $columns} {
        error "column count $columns is not a power of 2"
    }
    return $levels
}

# Select lines of a tree level, true first: the leaf lines at level 1,
# column lines C1 to C(L-1) above it
proc ::ocodacsizer::netlist::TreeLines {level} {
    if {$level == 1} {
        return {LEAF LEAFB}
    }
    set bit [expr {$level - 1}]
    return [list C$bit C${bit}B]
}

proc ::ocodacsizer::netlist::TreePorts {columns} {
    set ports {}
    for {set tap 0} {$tap < $columns} {incr tap} {
        lappend ports T$tap
    }
    lappend ports ROOT
    for {set level 1} {$level <= [Levels $columns]} {incr level} {
        lappend ports {*}[TreeLines $level]
    }
    lappend ports VSS
    return $ports
}

# Binary tree: a node at level k joins its two children through switches
# gated by the level's true line (odd child) and complement line (even
# child).
proc ::ocodacsizer::netlist::TreeCell {spec sizing} {
    set columns [dict get $spec columns]
    set levels [Levels $columns]
    set width [dict get $sizing switch width]
    set length [dict get $sizing switch length]
    set body {}
    set children [lmap tap [lrange [TreePorts $columns] 0 $columns-1] {set tap}]
    for {set level 1} {$level <= $levels} {incr level} {
        lassign [TreeLines $level] true complement
        set parents {}
        for {set parent 0} {$parent < [llength $children] / 2} {incr parent} {
            set node [expr {$level == $levels ? "ROOT" : "N${level}_$parent"}]
            lappend body [Fet S${level}_[expr {2 * $parent}] nfet [lindex $children [expr {2 * $parent}]] $complement $node VSS $width $length]
            lappend body [Fet S${level}_[expr {2 * $parent + 1}] nfet [lindex $children [expr {2 * $parent + 1}]] $true $node VSS $width $length]
            lappend parents $node
        }
        set children $parents
    }
    return [Subckt "[dict get $spec name]_tree" [TreePorts $columns] $body]
}

# Leaf gating of a row: each leaf line is its address line and the row
# select, a NAND2 and an inverting driver chain.
proc ::ocodacsizer::netlist::RowgateCell {spec sizing} {
    set gating [dict get $sizing gates gating]
    set stages [dict get $sizing drivers leaf stages]
    if {[llength $stages] % 2 == 0} {
        error "the leaf driver must invert, so it needs an odd number of stages, not [llength $stages]"
    }
    set body {}
    foreach line {LEAF LEAFB} address {A0 A0B} {
        lappend body {*}[Nand G$line [list $address SEL] N$line [dict get $gating nmos] [dict get $gating pmos]]
        lappend body {*}[Chain D$line N$line $line $stages]
    }
    return [Subckt "[dict get $spec name]_rowgate" {SEL A0 A0B LEAF LEAFB VDDA VSS} $body]
}

proc ::ocodacsizer::netlist::RowswitchCell {spec sizing} {
    set body [list [Fet SW nfet ROOT SEL OUT VSS [dict get $sizing rowSwitch width] [dict get $sizing rowSwitch length]]]
    return [Subckt "[dict get $spec name]_rowswitch" {ROOT OUT SEL VSS} $body]
}

# True and complement lines from a latch's outputs; a chain of even length
# keeps the sense, so it takes Q for the true line.
proc ::ocodacsizer::netlist::LineDrivers {name stages true complement q qb} {
    if {[llength $stages] % 2 == 0} {
        set fromTrue $q
        set fromComplement $qb
    } else {
        set fromTrue $qb
        set fromComplement $q
    }
    return [concat [Chain ${name}T $fromTrue $true $stages] [Chain ${name}C $fromComplement $complement $stages]]
}

proc ::ocodacsizer::netlist::DriverCell {spec cell stages} {
    set body [LineDrivers D $stages T C Q QB]
    return [Subckt "[dict get $spec name]_$cell" {Q QB T C VDDA VSS} $body]
}

proc ::ocodacsizer::netlist::RowBits {spec} {
    set columnBits [Levels [dict get $spec columns]]
    set rowBits [Levels [dict get $spec rows]]
    set bits {}
    for {set bit $columnBits} {$bit < $columnBits + $rowBits} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

proc ::ocodacsizer::netlist::DecoderPorts {spec} {
    set ports {}
    foreach bit [RowBits $spec] {
        lappend ports Q$bit QB$bit
    }
    for {set row 0} {$row < [dict get $spec rows]} {incr row} {
        lappend ports SEL$row
    }
    lappend ports VDDA VSS
    return $ports
}

# Row decoder: address drivers, a NAND of the row's lines and a NOR2 of
# that and its delayed copy, so a select falls at once and rises only after
# the delay chain.
proc ::ocodacsizer::netlist::DecoderCell {spec sizing} {
    set gates [dict get $sizing gates]
    set delay [dict get $gates delay]
    set delayStages [lrepeat [dict get $delay stages] [list [dict get $delay nmos] [dict get $delay pmos]]]
    set bits [RowBits $spec]
    set body [list "* address drivers"]
    foreach bit $bits {
        lappend body {*}[LineDrivers A$bit [dict get $sizing drivers address stages] A$bit A${bit}B Q$bit QB$bit]
    }
    for {set row 0} {$row < [dict get $spec rows]} {incr row} {
        lappend body "* row $row"
        set inputs {}
        foreach bit $bits {
            lappend inputs [expr {($row >> ($bit - [lindex $bits 0])) & 1 ? "A$bit" : "A${bit}B"}]
        }
        lappend body {*}[Nand R$row $inputs NR$row [dict get $gates decoder nmos] [dict get $gates decoder pmos]]
        lappend body {*}[Chain W$row NR$row ND$row $delayStages]
        lappend body {*}[Nor S$row [list NR$row ND$row] SEL$row [dict get $gates select nmos] [dict get $gates select pmos]]
    }
    return [Subckt "[dict get $spec name]_decoder" [DecoderPorts $spec] $body]
}

# Latch: transparent while L is high; the feedback is a clocked inverter
# that conducts only while L is low.
proc ::ocodacsizer::netlist::LatchCell {spec sizing} {
    set latch [dict get $sizing latch]
    lassign [Pair [dict get $latch pass]] passN passP
    lassign [Pair [dict get $latch feedback]] backN backP
    set body {}
    lappend body [Fet PN nfet D L M VSS $passN 0.5]
    lappend body [Fet PP pfet D LB M VDDA $passP 0.5]
    lappend body {*}[Inverter F M QB [Pair [dict get $latch forward]]]
    lappend body {*}[Inverter O QB Q [Pair [dict get $latch output]]]
    lappend body [Fet BP1 pfet BP QB VDDA VDDA $backP 0.5]
    lappend body [Fet BP2 pfet M L BP VDDA $backP 0.5]
    lappend body [Fet BN2 nfet M LB BN VSS $backN 0.5]
    lappend body [Fet BN1 nfet BN QB VSS VSS $backN 0.5]
    return [Subckt "[dict get $spec name]_latch" {D L LB Q QB VDDA VSS} $body]
}

# Delay stage of a D bit: an even chain of inverters, each node loaded by
# a gate pair, NMOS to VSS and PMOS to VDDA
proc ::ocodacsizer::netlist::DelayCell {spec sizing} {
    set delay [dict get $sizing delay]
    set stages [dict get $delay stages]
    if {![string is entier -strict $stages] || $stages < 2 || $stages % 2} {
        error "delay stage count '$stages' is not an even whole number of 2 or more"
    }
    set body {}
    set node IN
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set next [expr {$stage == $stages ? "OUT" : "N$stage"}]
        lappend body {*}[Inverter I$stage $node $next [list [dict get $delay nmos] [dict get $delay pmos]]]
        lappend body [Fet CN$stage nfet VSS $next VSS VSS [dict get $delay loadNmos] 0.5]
        lappend body [Fet CP$stage pfet VDDA $next VDDA VDDA [dict get $delay loadPmos] 0.5]
        set node $next
    }
    return [Subckt "[dict get $spec name]_delay" {IN OUT VDDA VSS} $body]
}

# Level shifter: a VCCD inverter drives the two pull-downs of a
# cross-coupled pair on VDDA, whose nodes X (the inverse of IN) and Y each
# feed a buffer chain and nothing else.
proc ::ocodacsizer::netlist::ShifterCell {spec sizing} {
    set shifter [dict get $sizing shifter]
    set stages [dict get $shifter buffer stages]
    set input [dict get $shifter input]
    set body {}
    lappend body [Fet IN nthin INB IN VSS VSS [dict get $input nmos width] [dict get $input nmos length]]
    lappend body [Fet IP pthin INB IN VCCD VCCD [dict get $input pmos width] [dict get $input pmos length]]
    lappend body [Fet N1 nfet X IN VSS VSS [dict get $shifter pullDown width] [dict get $shifter pullDown length]]
    lappend body [Fet N2 nfet Y INB VSS VSS [dict get $shifter pullDown width] [dict get $shifter pullDown length]]
    lappend body [Fet P1 pfet X Y VDDA VDDA [dict get $shifter pullUp width] [dict get $shifter pullUp length]]
    lappend body [Fet P2 pfet Y X VDDA VDDA [dict get $shifter pullUp width] [dict get $shifter pullUp length]]
    if {[llength $stages] % 2} {
        lassign {X Y} fromTrue fromComplement
    } else {
        lassign {Y X} fromTrue fromComplement
    }
    lappend body {*}[Chain BT $fromTrue OUT $stages]
    lappend body {*}[Chain BC $fromComplement OUTB $stages]
    return [Subckt "[dict get $spec name]_shifter" {IN OUT OUTB VCCD VDDA VSS} $body]
}

proc ::ocodacsizer::netlist::bitPorts {spec} {
    return {D L LB Q QB VCCD VDDA VSS}
}

# One D bit: shifter, delay stage and latch
proc ::ocodacsizer::netlist::BitCell {spec} {
    set name [dict get $spec name]
    set body {}
    lappend body "XS D DS DSB VCCD VDDA VSS ${name}_shifter"
    lappend body "XD DS DD VDDA VSS ${name}_delay"
    lappend body "XL DD L LB Q QB VDDA VSS ${name}_latch"
    return [Subckt "${name}_bit" [bitPorts $spec] $body]
}

proc ::ocodacsizer::netlist::blockPorts {spec} {
    set ports {VDDA VCCD VSS VREFH VREFL}
    for {set bit [expr {[dict get $spec bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports D$bit
    }
    lappend ports LOAD VOUT
    return $ports
}

# Tap nets of a row in the order of the tree's leaf ports. Odd rows run
# right to left, so their trees take the taps in reverse.
proc ::ocodacsizer::netlist::rowTaps {spec row} {
    set columns [dict get $spec columns]
    set taps {}
    for {set position 0} {$position < $columns} {incr position} {
        set within [expr {$row % 2 ? $columns - 1 - $position : $position}]
        lappend taps [::ocodacsizer::strplan::tapNet [dict get $spec units] [expr {$row * $columns + $within}]]
    }
    return $taps
}

# Select nets of a row in the order of the tree's line ports; reversed rows
# take the complement of every column line.
proc ::ocodacsizer::netlist::rowLines {spec row} {
    set lines [list LEAF$row LEAFB$row]
    for {set bit 1} {$bit < [Levels [dict get $spec columns]]} {incr bit} {
        lappend lines {*}[expr {$row % 2 ? [list C${bit}B C$bit] : [list C$bit C${bit}B]}]
    }
    return $lines
}

# Nets of a held code inside the core: path holds the tap, the tree nodes
# from the leaf up and the row's root, each as a list of instance and net
# names from the core down, then VOUT; high holds the lines that the code
# keeps high, the closed switches' gates from the leaf up and the row's
# select line.
proc ::ocodacsizer::netlist::heldPath {spec code} {
    set columns [dict get $spec columns]
    set units [dict get $spec units]
    if {![string is integer -strict $code] || $code < 0 || $code >= $units} {
        error "code '$code' is not one of 0 to [expr {$units - 1}]"
    }
    set levels [Levels $columns]
    set row [expr {$code / $columns}]
    set within [expr {$code % $columns}]
    set position [expr {$row % 2 ? $columns - 1 - $within : $within}]
    set lines [rowLines $spec $row]
    set path [list [list [::ocodacsizer::strplan::tapNet $units $code]]]
    set high {}
    for {set level 1} {$level <= $levels} {incr level} {
        set index [expr {$position >> ($level - 1)}]
        lappend high [lindex $lines [expr {2 * ($level - 1) + ($index % 2 ? 0 : 1)}]]
        lappend path [expr {$level == $levels ? [list XSW ROOT$row] : [list XSW XT$row N${level}_[expr {$index / 2}]]}]
    }
    lappend high SEL$row
    lappend path [list VOUT]
    return [dict create row $row path $path high $high]
}

# Tree and row switch of one row, as both the top cell and the switch
# array instance them
proc ::ocodacsizer::netlist::RowSwitching {spec row} {
    set name [dict get $spec name]
    set words [concat XT$row [rowTaps $spec $row] ROOT$row [rowLines $spec $row] VSS ${name}_tree]
    return [list {*}[Card $words] "XW$row ROOT$row VOUT SEL$row VSS ${name}_rowswitch"]
}

# Ports of the code-path strip: the code, LOAD and supplies on the side
# away from the core, then the select, leaf and column lines
proc ::ocodacsizer::netlist::stripPorts {spec} {
    set ports {}
    for {set bit [expr {[dict get $spec bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports D$bit
    }
    lappend ports LOAD VCCD VDDA VSS
    foreach line {SEL LEAF LEAFB} {
        for {set row 0} {$row < [dict get $spec rows]} {incr row} {
            lappend ports $line$row
        }
    }
    for {set bit 1} {$bit < [Levels [dict get $spec columns]]} {incr bit} {
        lappend ports C$bit C${bit}B
    }
    return $ports
}

# Code-path strip: LOAD shifter, bit slices, line drivers, decoder and row
# gates. Odd rows run right to left, so their row gates take the
# complement of the leaf line.
proc ::ocodacsizer::netlist::StripCell {spec sizing} {
    set name [dict get $spec name]
    set bits [dict get $spec bits]
    set rows [dict get $spec rows]
    set levels [Levels [dict get $spec columns]]

    set body [list "* LOAD shifter and bit slices"]
    lappend body "XSLOAD LOAD L LB VCCD VDDA VSS ${name}_shifter"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend body "XB$bit D$bit L LB Q$bit QB$bit VCCD VDDA VSS ${name}_bit"
    }

    # The cells that drive the core's column, leaf and select lines take
    # their supply port from the filtered branch where the sizing builds it.
    set lineSupply VDDA
    if {[filtered $sizing]} {
        lappend body "* filtered branch of VDDA for the line drivers"
        lappend body "XF VDDA VDDF VSS ${name}_filter"
        set lineSupply VDDF
    }

    lappend body "* column and leaf address drivers"
    lappend body "XA0 Q0 QB0 A0 A0B VDDA VSS ${name}_leafdriver"
    for {set bit 1} {$bit < $levels} {incr bit} {
        lappend body "XC$bit Q$bit QB$bit C$bit C${bit}B $lineSupply VSS ${name}_coldriver"
    }

    lappend body "* row decoder"
    lappend body {*}[Card [concat XDEC [lreplace [DecoderPorts $spec] end-1 end-1 $lineSupply] ${name}_decoder]]

    lappend body "* row gating"
    for {set row 0} {$row < $rows} {incr row} {
        set reversed [expr {$row % 2}]
        lassign [expr {$reversed ? {LEAFB LEAF} : {LEAF LEAFB}}] leafTrue leafComplement
        lappend body "XG$row SEL$row A0 A0B $leafTrue$row $leafComplement$row $lineSupply VSS ${name}_rowgate"
    }
    return [Subckt ${name}_strip [stripPorts $spec] $body]
}

# Top cell: the code-path strip beside the analog core
proc ::ocodacsizer::netlist::TopCell {spec sizing} {
    set name [dict get $spec name]
    set body [list "* code path: bit slices, drivers, decoder and row gates"]
    lappend body {*}[Card [concat XSTRIP [stripPorts $spec] ${name}_strip]]
    lappend body "* analog core: string, switch array and output capacitor"
    lappend body {*}[Card [concat XCORE [corePorts $spec] ${name}_core]]
    return [Subckt $name [blockPorts $spec] $body]
}

# Names of the block's cells, leaves first
proc ::ocodacsizer::netlist::cells {spec} {
    set name [dict get $spec name]
    return [lmap cell {string tree rowgate rowswitch switches core coldriver leafdriver decoder latch delay shifter bit strip} {
        set cell ${name}_$cell
    }]
}

proc ::ocodacsizer::netlist::blockNetlist {spec sizing source} {
    checkSizing $sizing $source
    if {[catch {BlockLines $spec $sizing $source} lines]} {
        error "$source: $lines"
    }
    return [join $lines \n]
}

proc ::ocodacsizer::netlist::BlockLines {spec sizing source} {
    set name [dict get $spec name]
    set lines {}
    lappend lines "* $name.spice  schematic of $name"
    lappend lines "* Written by ocodacsizer netlist from $source. Kit devices only."
    lappend lines ""
    lappend lines {*}[StringCell $spec]
    lappend lines {*}[TreeCell $spec $sizing]
    lappend lines {*}[RowgateCell $spec $sizing]
    lappend lines {*}[RowswitchCell $spec $sizing]
    lappend lines {*}[DriverCell $spec coldriver [dict get $sizing drivers column stages]]
    lappend lines {*}[DriverCell $spec leafdriver [dict get $sizing drivers leafAddress stages]]
    lappend lines {*}[DecoderCell $spec $sizing]
    lappend lines {*}[LatchCell $spec $sizing]
    lappend lines {*}[DelayCell $spec $sizing]
    lappend lines {*}[ShifterCell $spec $sizing]
    lappend lines {*}[BitCell $spec]
    if {[filtered $sizing]} {
        lappend lines {*}[FilterCell $spec $sizing]
    }
    lappend lines {*}[SwitchesCell $spec]
    lappend lines {*}[CoreCell $spec $sizing]
    lappend lines {*}[StripCell $spec $sizing]
    lappend lines {*}[TopCell $spec $sizing]
    return $lines
}

# ------------------------------------------------------------------------------
# Switch array
# ------------------------------------------------------------------------------

# Column lines, then the leaf and select lines of every row
proc ::ocodacsizer::netlist::LinePorts {spec} {
    set ports {}
    for {set bit 1} {$bit < [Levels [dict get $spec columns]]} {incr bit} {
        lappend ports C$bit C${bit}B
    }
    foreach line {LEAF LEAFB SEL} {
        for {set row 0} {$row < [dict get $spec rows]} {incr row} {
            lappend ports $line$row
        }
    }
    return $ports
}

proc ::ocodacsizer::netlist::switchesPorts {spec} {
    set units [dict get $spec units]
    set ports {}
    for {set tap 0} {$tap < $units} {incr tap} {
        lappend ports [::ocodacsizer::strplan::tapNet $units $tap]
    }
    return [concat $ports [LinePorts $spec] {VOUT VSS VDDA}]
}

# The trees and row switches of every row. VDDA only biases the deep n-well
# around them, so no device of the schematic takes it.
proc ::ocodacsizer::netlist::SwitchesCell {spec} {
    set body {}
    for {set row 0} {$row < [dict get $spec rows]} {incr row} {
        lappend body "* row $row"
        lappend body {*}[RowSwitching $spec $row]
    }
    return [Subckt "[dict get $spec name]_switches" [switchesPorts $spec] $body]
}

proc ::ocodacsizer::netlist::switchesNetlist {spec sizing source} {
    checkSizing $sizing $source
    set cell "[dict get $spec name]_switches"
    if {[catch {
        set lines {}
        lappend lines "* $cell.spice  switch trees and row switches of [dict get $spec name]"
        lappend lines "* Written by ocodacsizer netlist from $source. Kit devices only."
        lappend lines ""
        lappend lines {*}[TreeCell $spec $sizing]
        lappend lines {*}[RowswitchCell $spec $sizing]
        lappend lines {*}[lrange [SwitchesCell $spec] 0 end-1]
        lappend lines ""
    } message]} {
        error "$source: $message"
    }
    return [join $lines \n]
}

# Ports of the analog core: references, the tree and row lines, the output
# bus and the supplies
proc ::ocodacsizer::netlist::corePorts {spec} {
    return [concat {VREFH VREFL} [LinePorts $spec] {VOUT VSS VDDA}]
}

# Analog core: the string, the switch array on its taps, and the output
# capacitor with its top plate on VOUT
proc ::ocodacsizer::netlist::CoreCell {spec sizing} {
    set name [dict get $spec name]
    set plan [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set capacitor [dict get $sizing outputCap]
    set body [list "* string"]
    lappend body {*}[Card [concat XSTR [stringPorts $plan] ${name}_string]]
    lappend body "* switch array"
    lappend body {*}[Card [concat XSW [switchesPorts $spec] ${name}_switches]]
    lappend body "* output capacitor, top plate on VOUT"
    lappend body "XCOUT VOUT VREFL [dict get $capacitor model] [Size [dict get $capacitor width] [dict get $capacitor length]]"
    return [Subckt "${name}_core" [corePorts $spec] $body]
}

proc ::ocodacsizer::netlist::coreNetlist {spec sizing source} {
    checkSizing $sizing $source
    set cell "[dict get $spec name]_core"
    if {[catch {
        set lines {}
        lappend lines "* $cell.spice  analog core of [dict get $spec name]"
        lappend lines "* Written by ocodacsizer netlist from $source. Kit devices only."
        lappend lines ""
        lappend lines {*}[StringCell $spec]
        lappend lines {*}[TreeCell $spec $sizing]
        lappend lines {*}[RowswitchCell $spec $sizing]
        lappend lines {*}[SwitchesCell $spec]
        lappend lines {*}[lrange [CoreCell $spec $sizing] 0 end-1]
        lappend lines ""
    } message]} {
        error "$source: $message"
    }
    return [join $lines \n]
}
