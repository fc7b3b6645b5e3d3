# ------------------------------------------------------------------------------
# netlist.test     tests of the written schematic netlists
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Writes the netlist into a folder of its own and returns {ports names
# instances}, instances mapping each name to its three nodes.
proc writtenNetlist {} {
    set folder [scratchDir]
    lassign [runTool netlist -sizing $::sizingUnit -out $folder] code output errors
    if {$code != 0} {
        error "netlist run failed: $errors"
    }
    set text [ReadFile [file join $folder rdac8_string.spice]]
    file delete -force $folder

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set names {}
    set instances [dict create]
    foreach line $lines {
        if {[string match ".subckt *" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[string match X* $line]} {
            lappend names [lindex $line 0]
            dict set instances [lindex $line 0] [lrange $line 1 3]
        }
    }
    return [list $ports $names $instances]
}

proc tapName {units tap} {
    if {$tap == 0} {
        return VREFL
    }
    if {$tap == $units} {
        return VREFH
    }
    return TAP$tap
}

proc unitInstances {instances} {
    set byEnds [dict create]
    dict for {name nodes} $instances {
        dict set byEnds [lrange $nodes 0 1] $name
    }

    set result [dict create]
    for {set k 0} {$k < 256} {incr k} {
        set ends [list [tapName 256 $k] [tapName 256 [expr {$k + 1}]]]
        if {[dict exists $byEnds $ends]} {
            dict set result $k [dict get $byEnds $ends]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

test netlist-ports {ports run VREFH, VREFL, TAP1 to TAP255, VSS} -body {
    lassign [writtenNetlist] ports
    list [llength $ports] [lrange $ports 0 3] [lrange $ports end-1 end]
} -result {258 {VREFH VREFL TAP1 TAP2} {TAP255 VSS}}

test netlist-counts {256 units and 68 dummies tied to VSS} -body {
    lassign [writtenNetlist] ports names instances
    set units 0
    set dummies 0
    dict for {name nodes} $instances {
        if {$nodes eq {VSS VSS VSS}} {
            incr dummies
        } elseif {[lindex $nodes 2] eq "VSS"} {
            incr units
        }
    }
    list $units $dummies [dict size $instances]
} -result {256 68 324}

test netlist-units {unit k joins tap k to tap k+1} -body {
    lassign [writtenNetlist] ports names instances
    set found [unitInstances $instances]
    set missing {}
    for {set k 0} {$k < 256} {incr k} {
        if {![dict exists $found $k]} {
            lappend missing $k
        }
    }
    set missing
} -result {}

test netlist-names-unique {instance names are unique} -body {
    lassign [writtenNetlist] ports names instances
    set names [lmap name $names {string toupper $name}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {324 324}

test netlist-names-grid {instance names follow XR<row>C<column>} -body {
    lassign [writtenNetlist] ports names instances
    lmap name [dict keys $instances] {
        if {[regexp {^XR([0-9]+)C([0-9]+)$} $name -> row column] && $row <= 17 && $column <= 17} {
            continue
        }
        set name
    }
} -result {}

# ------------------------------------------------------------------------------
# Row direction
# ------------------------------------------------------------------------------

# Grid columns of one row in unit order
proc rowColumns {instances row} {
    set found [unitInstances $instances]
    set columns {}
    for {set j 0} {$j < 16} {incr j} {
        regexp {C([0-9]+)$} [dict get $found [expr {$row * 16 + $j}]] -> column
        lappend columns $column
    }
    return $columns
}

test netlist-row-even {row 0 runs left to right} -body {
    lassign [writtenNetlist] ports names instances
    rowColumns $instances 0
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

test netlist-row-odd {row 1 runs right to left} -body {
    lassign [writtenNetlist] ports names instances
    rowColumns $instances 1
} -result {16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1}

test netlist-row-all {every even row rises and every odd row falls} -body {
    lassign [writtenNetlist] ports names instances
    set wrong {}
    for {set row 0} {$row < 16} {incr row} {
        set columns [rowColumns $instances $row]
        set order [expr {$row % 2 ? "decreasing" : "increasing"}]
        if {$columns ne [lsort -integer -$order $columns]} {
            lappend wrong $row
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

# Subcircuits of a netlist text: name -> {ports instances}, instances a list
# of {name nodes model parameters}; continuation lines joined.
proc subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match ".subckt *" $line]} {
            set current [lindex $line 1]
            dict set result $current [dict create ports [lrange $line 2 end] instances {}]
        } elseif {[string match ".ends*" $line]} {
            set current ""
        } elseif {$current ne ""} {
            set words [regexp -all -inline {\S+} $line]
            set parameters [lsearch -all -inline -glob $words *=*]
            set plain [lsearch -all -inline -not -glob $words *=*]
            dict with result $current {
                lappend instances [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end] $parameters]
            }
        } else {
            error "line outside a subcircuit: $line"
        }
    }
    return $result
}

# Writes the block netlist from a sizing file; returns its text.
proc blockText {sizing} {
    set folder [scratchDir]
    lassign [runTool netlist -sizing $sizing -out $folder] code output errors
    if {$code != 0} {
        file delete -force $folder
        error "netlist run failed: $errors"
    }
    set text [ReadFile [file join $folder rdac8.spice]]
    file delete -force $folder
    return $text
}

set blockText [blockText $::sizingUnit]
set block [subcircuits $blockText]

# Thin-oxide devices outside the shifter's input inverter, which alone sits
# on VCCD: {cell instance} each
proc thinOutside {block} {
    set found {}
    dict for {cell body} $block {
        foreach instance [dict get $body instances] {
            lassign $instance name nodes model
            if {![string match *_01v8* $model]} {
                continue
            }
            set inside [expr {$cell eq "rdac8_shifter" && [llength $nodes] == 4}]
            foreach node $nodes {
                if {$node ni {IN INB VCCD VSS}} {
                    set inside 0
                }
            }
            if {!$inside} {
                lappend found [list $cell $name]
            }
        }
    }
    return $found
}

test netlist-block-ports {the block has the ports of its specification} -body {
    dict get $block rdac8 ports
} -result {VDDA VCCD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 LOAD VOUT}

test netlist-block-cells {one subcircuit for each cell} -body {
    lsort [dict keys $block]
} -result {rdac8 rdac8_bit rdac8_coldriver rdac8_core rdac8_decoder rdac8_delay rdac8_latch rdac8_leafdriver rdac8_rowgate rdac8_rowswitch rdac8_shifter rdac8_string rdac8_strip rdac8_switches rdac8_tree}

test netlist-block-thin {no nfet_01v8 or pfet_01v8 lies outside the shifter's input inverter} -body {
    list [thinOutside $block] [llength [lsearch -all -index 2 [dict get $block rdac8_shifter instances] *01v8*]]
} -result {{} 2}

test netlist-block-thin-planted {a thin-oxide device in the latch is found} -body {
    set planted [string map {"XPN D L M VSS sky130_fd_pr__nfet_g5v0d10v5" "XPN D L M VSS sky130_fd_pr__nfet_01v8"} $blockText]
    thinOutside [subcircuits $planted]
} -result {{rdac8_latch XPN}}

test netlist-block-kit-only {every element is a kit device or a cell of the block} -body {
    set kit {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__nfet_01v8
             sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__cap_mim_m3_1}
    set wrong {}
    dict for {cell body} $block {
        foreach instance [dict get $body instances] {
            lassign $instance name nodes model
            if {[string index $name 0] ne "X" || ($model ni $kit && ![dict exists $block $model])} {
                lappend wrong "$cell $name $model"
            }
        }
    }
    set wrong
} -result {}

test netlist-block-counts {30 tree switches, 16 rows, the LOAD shifter, eight bit slices, one strip and one core} -body {
    set counts {}
    foreach cell {rdac8_tree rdac8_rowswitch} {
        lappend counts [llength [dict get $block $cell instances]]
    }
    foreach {cell model} {rdac8_switches rdac8_tree rdac8_strip rdac8_rowgate rdac8_switches rdac8_rowswitch
            rdac8_strip rdac8_shifter rdac8_strip rdac8_bit rdac8 rdac8_strip rdac8 rdac8_core
            rdac8_core rdac8_string rdac8_core rdac8_switches rdac8_core sky130_fd_pr__cap_mim_m3_1} {
        lappend counts [llength [lsearch -all -index 2 [dict get $block $cell instances] $model]]
    }
    set counts
} -result {30 1 16 16 16 1 8 1 1 1 1 1}

test netlist-block-strip-ports {the top holds the strip and the core alone, the strip joined by its port names} -body {
    set top [dict get $block rdac8 instances]
    set strip [lsearch -inline -index 2 $top rdac8_strip]
    list [lsort [lmap instance $top {lindex $instance 2}]] [expr {[lindex $strip 1] eq [dict get $block rdac8_strip ports]}]
} -result {{rdac8_core rdac8_strip} 1}

test netlist-block-core-ports {the core joins the top's nets by name} -body {
    set core [lsearch -inline -index 2 [dict get $block rdac8 instances] rdac8_core]
    expr {[lindex $core 1] eq [dict get $block rdac8_core ports]}
} -result 1

test netlist-block-delay-path {each D bit passes its shifter, then its delay stage, then its latch} -body {
    set slice [dict get $block rdac8_bit instances]
    set shifter [lindex [lsearch -inline -index 0 $slice XS] 1]
    set delay [lindex [lsearch -inline -index 0 $slice XD] 1]
    set latch [lindex [lsearch -inline -index 0 $slice XL] 1]
    set wrong {}
    if {[lindex $shifter 0] ne "D" || [lindex $shifter 1] ne [lindex $delay 0] || [lindex $delay 1] ne [lindex $latch 0]
            || [lrange $latch 1 4] ne {L LB Q QB}} {
        lappend wrong rdac8_bit
    }
    set top [dict get $block rdac8_strip instances]
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[lrange [lindex [lsearch -inline -index 0 $top XB$bit] 1] 0 4] ne [list D$bit L LB Q$bit QB$bit]} {
            lappend wrong XB$bit
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# Bit slice
# ------------------------------------------------------------------------------

test netlist-bit-ports {the bit slice has its ports in order} -body {
    package require ocodacsizer::netlist
    list [dict get $block rdac8_bit ports] [::ocodacsizer::netlist::bitPorts [testSpec]]
} -result {{D L LB Q QB VCCD VDDA VSS} {D L LB Q QB VCCD VDDA VSS}}

test netlist-bit-contents {the bit slice holds one shifter, one delay stage and one latch} -body {
    lmap instance [dict get $block rdac8_bit instances] {
        lassign $instance name nodes model
        list $name $model
    }
} -result {{XS rdac8_shifter} {XD rdac8_delay} {XL rdac8_latch}}

test netlist-bit-top {the strip holds one bit slice for each bit and no shifter, delay or latch of a bit} -body {
    set top [dict get $block rdac8_strip instances]
    set slices [lmap instance [lsearch -all -inline -index 2 $top rdac8_bit] {lindex $instance 0}]
    set loose [lmap instance [lsearch -all -inline -regexp -index 0 $top {^X[SDL][0-9]+$}] {lindex $instance 0}]
    list [lsort -dictionary $slices] $loose
} -result {{XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7} {}}

test netlist-bit-six {a 6-bit specification gives six bit slices} -body {
    package require ocodacsizer::spec
    package require ocodacsizer::netlist
    set spec [::ocodacsizer::spec::load [file join $::projectRoot tests cases rdac6.tcl] $::projectRoot]
    set sizing [::ocodacsizer::spec::loadSizing $::sizingUnit]
    set spec [::ocodacsizer::spec::withUnit $spec [dict get $sizing unit] $::sizingUnit]
    set six [subcircuits [::ocodacsizer::netlist::blockNetlist $spec $sizing $::sizingUnit]]
    list [dict get $six rdac6_bit ports] [lsort -dictionary [lmap instance \
            [lsearch -all -inline -index 2 [dict get $six rdac6_strip instances] rdac6_bit] {lindex $instance 0}]]
} -result {{D L LB Q QB VCCD VDDA VSS} {XB0 XB1 XB2 XB3 XB4 XB5}}

test netlist-block-delay-cell {the delay stage holds its sized inverters and load pairs, an even count} -body {
    set cell [dict get $block rdac8_delay instances]
    list [llength $cell] [lsort -unique [lmap instance [lsearch -all -inline -glob -index 0 $cell XC*] {lindex $instance 3}]] \
            [lindex [lsearch -inline -index 0 $cell XI4N] 1]
} -result {16 {{w=3.73 l=0.5} {w=8.03 l=0.5}} {OUT N3 VSS VSS}}

test netlist-block-sizes {sizes come from the sizing file} -body {
    set top [dict get $block rdac8_core instances]
    set capacitor [lindex [lsearch -inline -index 2 $top sky130_fd_pr__cap_mim_m3_1] 3]
    set shifter [dict get $block rdac8_shifter instances]
    set pullDown [lindex [lsearch -inline -index 0 $shifter XN1] 3]
    set widths [lsort -unique [lmap instance [dict get $block rdac8_tree instances] {lindex $instance 3}]]
    list $capacitor [lindex $capacitor 0] $pullDown $widths
} -result {{w=9.85 l=9.85} w=9.85 {w=3.2 l=0.5} {{w=0.5 l=0.5}}}

test netlist-block-capacitor {the output capacitor's top plate is VOUT, its bottom VREFL} -body {
    lindex [lsearch -inline -index 2 [dict get $block rdac8_core instances] sky130_fd_pr__cap_mim_m3_1] 1
} -result {VOUT VREFL}

# Taps that VOUT reaches through closed switches at a code, with the select
# and leaf lines at the values that the decoder and the row gating give
proc reachedTaps {block code} {
    set row [expr {$code / 16}]
    set values [dict create]
    for {set bit 1} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1}]
        dict set values C$bit $level
        dict set values C${bit}B [expr {!$level}]
    }
    foreach instance [dict get $block rdac8_strip instances] {
        lassign $instance name nodes model
        if {$model eq "rdac8_rowgate"} {
            lassign $nodes select address addressComplement leaf leafComplement
            set selected [expr {"SEL$row" eq $select}]
            dict set values $leaf [expr {$selected && ($code & 1)}]
            dict set values $leafComplement [expr {$selected && !($code & 1)}]
        }
    }
    set edges {}
    foreach instance [dict get $block rdac8_switches instances] {
        lassign $instance name nodes model
        switch -- $model {
            rdac8_rowswitch {
                lassign $nodes root out select
                if {$select eq "SEL$row"} {
                    lappend edges [list $root $out]
                }
            }
            rdac8_tree {
                set map [dict create]
                foreach port [dict get $block rdac8_tree ports] node $nodes {
                    dict set map $port $node
                }
                foreach switch [dict get $block rdac8_tree instances] {
                    lassign $switch switchName switchNodes
                    lassign $switchNodes drain gate source
                    if {[dict get $values [dict get $map $gate]]} {
                        set ends [lmap end [list $drain $source] {
                            expr {[dict exists $map $end] ? [dict get $map $end] : "$name.$end"}
                        }]
                        lappend edges $ends
                    }
                }
            }
        }
    }
    set reached [list VOUT]
    set grown 1
    while {$grown} {
        set grown 0
        foreach edge $edges {
            lassign $edge a b
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set grown 1
            }
        }
    }
    return [lsort [lsearch -all -inline -regexp $reached {^(TAP[0-9]+|VREFL|VREFH)$}]]
}

test netlist-block-paths {at every code VOUT reaches its own tap and no other} -body {
    set wrong {}
    for {set code 0} {$code < 256} {incr code} {
        set taps [reachedTaps $block $code]
        if {$taps ne [list [tapName 256 $code]]} {
            lappend wrong "$code: $taps"
        }
    }
    set wrong
} -result {}

test netlist-block-paths-planted {a reversed row whose first column lines are swapped reaches wrong taps} -body {
    set planted $block
    set instances [dict get $block rdac8_switches instances]
    set index [lsearch -index 0 $instances XT1]
    lset instances $index 1 [string map {"C1B C1 " "C1 C1B "} [lindex $instances $index 1]]
    dict set planted rdac8_switches instances $instances
    set wrong 0
    for {set code 16} {$code < 32} {incr code} {
        if {[reachedTaps $planted $code] ne [list [tapName 256 $code]]} {
            incr wrong
        }
    }
    set wrong
} -result 16

test netlist-block-nolatch {a sizing file without the latch fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_nolatch.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*no entry latch*" $errors] $written
} -result {1 1 1 0}

test netlist-block-nocap {a sizing file without the output capacitor fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_nocap.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*no entry outputCap*" $errors] $written
} -result {1 1 1 0}

test netlist-block-nodelay {a sizing file without the delay stage fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_nodelay.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*no entry delay*" $errors] $written
} -result {1 1 1 0}

test netlist-block-delay-odd {an odd count of delay stages fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_delay_odd.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*delay stage count '3' is not an even*" $errors] $written
} -result {1 1 1 0}

test netlist-block-filtered-supply {a sizing that asks for the filtered gate supply but sizes no filter fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_filtered.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*puts the line drivers on the filtered branch but gives no filter resistor model" [string trim $errors]] $written
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Filtered gate supply
# ------------------------------------------------------------------------------

# Block of the filtered test sizing
proc filteredBlock {{change {}}} {
    package require ocodacsizer::spec
    package require ocodacsizer::netlist
    set path [file join $::projectRoot tests cases sizing_filter.tcl]
    set sizing [::ocodacsizer::spec::loadSizing $path]
    foreach {key value} $change {
        dict set sizing {*}$key $value
    }
    set spec [::ocodacsizer::spec::withUnit [testSpec] [dict get $sizing unit] $path]
    return [subcircuits [::ocodacsizer::netlist::blockNetlist $spec $sizing $path]]
}

test netlist-filter-cell {the filter is the kit resistor from VDDA and the MIM from the branch to VSS, at the sizing's sizes} -body {
    set filter [filteredBlock]
    list [dict get $filter rdac8_filter ports] [dict get $filter rdac8_filter instances] \
         [lsearch -inline -index 0 [dict get $filter rdac8_strip instances] XF]
} -result {{VDDA VDDF VSS} {{XRF {VDDA VDDF VSS} sky130_fd_pr__res_high_po_0p35 l=15.08} {XCF {VDDF VSS} sky130_fd_pr__cap_mim_m3_1 {w=24.13 l=24.13}}} {XF {VDDA VDDF VSS} rdac8_filter {}}}

test netlist-filter-drivers {the column drivers, the decoder and the row gates take the branch; the rest keeps VDDA} -body {
    set top [dict get [filteredBlock] rdac8_strip instances]
    set onBranch {}
    set onSupply {}
    foreach instance $top {
        lassign $instance name nodes model
        if {"VDDF" in $nodes} {
            lappend onBranch $model
        }
        if {"VDDA" in $nodes} {
            lappend onSupply $model
        }
    }
    list [lsort -unique $onBranch] [lsort -unique $onSupply]
} -result {{rdac8_coldriver rdac8_decoder rdac8_filter rdac8_rowgate} {rdac8_bit rdac8_filter rdac8_leafdriver rdac8_shifter}}

test netlist-filter-unfiltered {the test sizing without the branch has no filter and no VDDF} -body {
    set block [filteredBlock {filteredGateSupply 0}]
    list [dict exists $block rdac8_filter] [lsearch -all [concat {*}[lmap instance [dict get $block rdac8_strip instances] {lindex $instance 1}]] VDDF]
} -result {0 {}}

test netlist-filter-model {a filter capacitor that is no cap_mim_m3_1 fails} -body {
    filteredBlock {{gateFilter capacitor model} sky130_fd_pr__cap_mim_m3_2}
} -returnCodes error -match glob -result {*filter capacitor model 'sky130_fd_pr__cap_mim_m3_2' is not sky130_fd_pr__cap_mim_m3_1}

test netlist-filter-length {a filter resistor length of 0 fails} -body {
    filteredBlock {{gateFilter resistor length} 0}
} -returnCodes error -match glob -result {*filter resistor length '0' is not a size above 0}

test netlist-block-garbled-width {a garbled width in the sizing file fails with one line and writes nothing} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing [file join $::projectRoot tests cases sizing_width_garbled.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [llength [split [string trim $errors] \n]] [string match "*width '3,2' of XN1 is not a size above 0" [string trim $errors]] $written
} -result {1 1 1 0}

test netlist-block-nokit {a specification of kit nokit fails} -body {
    set folder [file join [scratchDir] out]
    lassign [runTool netlist -sizing $::sizingUnit -spec [file join $::projectRoot tests cases spec_nokit.tcl] -out $folder] code output errors
    set written [file exists $folder]
    file delete -force [file dirname $folder]
    list $code [string match "*kit 'nokit' not found*" $errors] $written
} -result {1 1 0}

cleanupTests
