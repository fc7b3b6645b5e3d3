# ------------------------------------------------------------------------------
# gates.test     gate generator and the code-input cells' layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::layout::gates
package require ocodacsizer::layout::bit
package require ocodacsizer::layout::drivers
package require ocodacsizer::layout::filter
package require ocodacsizer::layout::switches
package require ocodacsizer::netlist
package require ocodacsizer::output

set layoutSpec [testSpec]
set unitSizing [::ocodacsizer::spec::loadSizing $::sizingUnit]
set row [::ocodacsizer::layout::gateRow 3.73 8.03 8]

proc gates {command args} {
    return [::ocodacsizer::layout::$command {*}$args]
}

# Draws a row cell of columns in folder and extracts it with Magic; returns
# the extracted devices as {model w l} sorted.
proc extractedDevices {folder cell columns pins ports} {
    set script [file join $folder $cell.tcl]
    ::ocodacsizer::output::writeText $script [gates rowScript $cell $::row $columns $pins {} $ports]
    ::ocodacsizer::layout::runMagic sky130A $folder $script $cell.gds
    set text [join [list "drc off" "gds read $cell.gds" "load $cell" "extract all" "ext2spice lvs" \
            "ext2spice hierarchy off" "ext2spice -o $cell.spice" "quit -noprompt"] \n]
    ::ocodacsizer::output::writeText [file join $folder extract_$cell.tcl] $text\n
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec -ignorestderr sh -c {cd "$1" && exec timeout 300 magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >extract.log 2>&1} \
            sh $folder $rcfile extract_$cell.tcl
    set devices {}
    foreach line [split [ReadFile [file join $folder $cell.spice]] \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -glob $words sky130_fd_pr__*] 0]
        if {$model eq ""} {
            continue
        }
        regexp {w=([0-9.e+-]+)} $line -> width
        regexp {l=([0-9.e+-]+)} $line -> length
        lappend devices [list [string map {sky130_fd_pr__ ""} $model] [format %g $width] [format %g $length]]
    }
    return [lsort $devices]
}

# Requested devices of columns as {model w l} sorted
proc requested {columns} {
    set devices {}
    foreach column $columns {
        foreach side {n p} {
            if {[dict exists $column $side]} {
                lassign [dict get $column $side] model w l
                lappend devices [list $model [format %g $w] [format %g $l]]
            }
        }
    }
    return [lsort $devices]
}

# ------------------------------------------------------------------------------
# Sizes below the kit's least
# ------------------------------------------------------------------------------

test gates-narrow {a device just under the kit's least width fails with one line} -body {
    gates inverterGate A Y {0.41 0.91}
} -returnCodes error -result {nfet_g5v0d10v5 width '0.41' is below the kit's least 0.42 um}

test gates-short {a device just under the kit's least length fails} -body {
    gates inverterGate A Y {0.42 0.91} 0.495
} -returnCodes error -result {nfet_g5v0d10v5 length '0.495' is below the kit's least 0.5 um}

test gates-least {the kit's least width and length are drawn} -body {
    llength [gates inverterGate A Y {0.42 0.42}]
} -result 1

test gates-offgrid {a width off the 0.005 um grid fails} -body {
    gates nandGate {A B} Y 0.423 0.91 S
} -returnCodes error -result {nfet_g5v0d10v5 width '0.423' is off the 0.005 um grid}

test gates-inputs {a NAND of five inputs and a NOR of one fail} -body {
    list [catch {gates nandGate {A B C D E} Y 0.42 0.91 S} message] $message \
         [catch {gates norGate {A} Y 0.42 0.91 S} message] $message
} -result {1 {a NAND takes 2 to 4 inputs, not 5} 1 {a NOR takes 2 to 4 inputs, not 1}}

foreach {case message} {
    sizing_gate_narrow.tcl {ocodacsizer: error: nfet_g5v0d10v5 width '0.41' is below the kit's least 0.42 um}
    sizing_gate_short.tcl  {ocodacsizer: error: nfet_01v8 length '0.145' is below the kit's least 0.15 um}
} {
    test gates-layout-[file rootname $case] "the layout command stops on $case with one line and writes nothing" -body {
        set folder [scratchDir]
        lassign [runTool layout -sizing [file join $::projectRoot tests cases $case] -out $folder] code output errors
        list $code [string trim $errors] [glob -nocomplain -directory $folder *]
    } -cleanup {
        file delete -force $folder
    } -result [list 1 $message {}]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

test gates-split-poly {a column whose NMOS and PMOS take different inputs is refused} -body {
    set column [dict create n [gates GateDevice n 0.42 0.5 A VSS Y] p [gates GateDevice p 0.91 0.5 B VDDA Y]]
    gates PlaceRow $::row [list $column] {} {}
} -returnCodes error -result {a column's NMOS and PMOS share one poly line, so one input, not A and B}

test gates-track-order {an NMOS net under a PMOS net of another kind lies two tracks below it} -body {
    set placed [gates PlaceRow $::row [gates nandGate {A B} Y 0.84 0.91 S] {} {}]
    set tracks [dict get $placed tracks]
    expr {[dict get $tracks S_1] + 2 <= [dict get $tracks Y]}
} -result 1

test gates-too-many-tracks {a row with fewer tracks than its nets need fails} -body {
    gates PlaceRow [gates gateRow 3.73 8.03 1] [gates nandGate {A B} Y 0.84 0.91 S] {} {}
} -returnCodes error -match glob -result {the row needs * routing tracks, more than its 1}

# ------------------------------------------------------------------------------
# Extracted gates against the request
# ------------------------------------------------------------------------------

set gateFolder [scratchDir]

foreach {cell columns pins ports} [list \
        inverter [gates inverterGate A Y {0.42 0.91}] {A left Y right} {A Y VDDA VSS} \
        nand4 [gates nandGate {A B C D} Y 1.68 0.91 S] {A left Y right} {A B C D Y VDDA VSS} \
        clocked [gates clockedInverter A Y C CB 0.42 0.91 K] {A left Y right} {A C CB Y VDDA VSS}] {
    test gates-extracted-$cell "the extracted $cell holds the devices and widths requested" -body {
        set found [extractedDevices $::gateFolder $cell $columns $pins $ports]
        expr {$found eq [requested $columns] ? [llength $found] : [list $found [requested $columns]]}
    } -result [llength [requested $columns]]
}

file delete -force $gateFolder

# ------------------------------------------------------------------------------
# Cells of a bit
# ------------------------------------------------------------------------------

test gates-bit-ports {each cell of a bit names its ports in the netlist's order} -body {
    dict map {cell entry} [gates bitCells $layoutSpec $unitSizing] {dict get $entry ports}
} -result {rdac8_shifter {IN OUT OUTB VCCD VDDA VSS} rdac8_delay {IN OUT VDDA VSS} rdac8_latch {D L LB Q QB VDDA VSS}}

test gates-bit-rows {the three cells share one row height, and the slice is their widths side by side} -body {
    set sizes [gates bitSizes $layoutSpec $unitSizing]
    set heights [lsort -unique [lmap {cell size} $sizes {lindex $size 1}]]
    set parts [tcl::mathop::+ {*}[lmap {cell size} [lrange $sizes 0 5] {lindex $size 0}]]
    list [llength $heights] [expr {abs($parts - [lindex [dict get $sizes rdac8_bit] 0]) < 1e-9}]
} -result {1 1}

test gates-bit-data-track {the data crosses from cell to cell on one track} -body {
    set r [gates bitRow $unitSizing]
    lsort -unique [concat {*}[lmap {cell entry} [gates bitCells $layoutSpec $unitSizing] {
        dict with entry {
            set placed [gates PlaceRow $r $columns $pins $fixed $thin $extra]
            lmap net {IN OUT D} {expr {[dict exists $placed tracks $net] ? [dict get $placed tracks $net] : [continue]}}
        }
    }]]
} -result 0

# ------------------------------------------------------------------------------
# Line drivers
# ------------------------------------------------------------------------------

# Ports of the block's subcircuits
proc subcircuitPorts {text} {
    set ports [dict create]
    set card ""
    foreach line [concat [split $text \n] [list ""]] {
        if {[string index $line 0] eq "+"} {
            append card " [string range $line 1 end]"
            continue
        }
        if {[string match ".subckt *" $card]} {
            dict set ports [lindex $card 1] [lrange $card 2 end]
        }
        set card $line
    }
    return $ports
}

test gates-driver-ports {each line-driver cell names its ports in the netlist's order} -body {
    set ports [subcircuitPorts [::ocodacsizer::netlist::blockNetlist $layoutSpec $unitSizing $::sizingUnit]]
    set wrong {}
    dict for {cell entry} [gates driverCells $layoutSpec $unitSizing] {
        if {[dict get $entry ports] ne [dict get $ports $cell]} {
            lappend wrong $cell
        }
    }
    list [lsort [dict keys [gates driverCells $layoutSpec $unitSizing]]] $wrong
} -result {{rdac8_coldriver rdac8_leafdriver rdac8_rowgate} {}}

test gates-line-parity {a chain of odd length feeds the true line from QB, one of even length from Q} -body {
    set odd [gates LineColumns {{0.42 0.91} {1.2 2.59} {3.52 7.58}}]
    set even [gates LineColumns {{0.42 0.91} {1.2 2.59}}]
    list [lindex [dict get [lindex $odd 0] n] 3] [lindex [dict get [lindex $odd 3] n] 3] \
         [lindex [dict get [lindex $even 0] n] 3] [lindex [dict get [lindex $even 2] n] 3]
} -result {QB Q Q QB}

test gates-rowgate-even {a row gate whose leaf chain keeps the sense fails} -body {
    set sizing $unitSizing
    dict set sizing drivers leaf stages {{0.42 0.91} {1.2 2.59}}
    gates RowgateColumns $sizing
} -returnCodes error -result {the leaf driver must invert, so it needs an odd number of stages, not 2}

test gates-rowgate-pitch {the built row gate is no taller than the switch strip pitch, so each faces its row} -body {
    set sizing [builtSizing]
    set spec [::ocodacsizer::spec::withUnit [testSpec] [dict get $sizing unit] built]
    set pitch [expr {[dict get [gates switchesGeometry $spec $sizing] pitch] * 0.005}]
    set height [lindex [dict get [gates driverSizes $spec $sizing] rdac8_rowgate] 1]
    expr {$height <= $pitch + 1e-9 ? "fits" : "$height um against $pitch um"}
} -result fits

# ------------------------------------------------------------------------------
# Decoder and filter
# ------------------------------------------------------------------------------

test gates-decoder-rows {the decoder's rows bottom up, and the address lines each pair row taps} -body {
    lmap entry [gates decoderRows $layoutSpec $unitSizing] {
        list [dict get $entry cell] [dict get $entry lines]
    }
} -result {{rdac8_decaddr0 {A4 A4B A5 A5B}} {rdac8_decaddr1 {A6 A6B A7 A7B}} {rdac8_decrow0 {A4 A4B A5B A6B A7B}} {rdac8_decrow1 {A4 A4B A5 A6B A7B}} {rdac8_decrow2 {A4 A4B A5B A6 A7B}} {rdac8_decrow3 {A4 A4B A5 A6 A7B}} {rdac8_decrow4 {A4 A4B A5B A6B A7}} {rdac8_decrow5 {A4 A4B A5 A6B A7}} {rdac8_decrow6 {A4 A4B A5B A6 A7}} {rdac8_decrow7 {A4 A4B A5 A6 A7}}}

test gates-decoder-nand {row 5's NAND4 takes A4, A5B, A6 and A7B, the bits of 5} -body {
    set pair [lindex [gates decoderRows $layoutSpec $unitSizing] 4]
    lmap column [dict get $pair columns] {
        set left [lindex [dict get $column n] 4]
        expr {$left eq "NR5" || [string match R5_* $left] ? [lindex [dict get $column n] 3] : [continue]}
    }
} -result {A4 A5B A6 A7B}

test gates-decoder-lines {every address line lies at one x in each row, right of every row's gates} -body {
    set places [gates DecoderPlaces $layoutSpec $unitSizing]
    set wrong {}
    foreach entry [dict get $places rows] {
        foreach {net side} [dict get $entry pins] {
            if {[lindex $side 0] eq "line" && [lindex $side 1] != [dict get $places lines $net]} {
                lappend wrong "[dict get $entry cell] $net"
            }
        }
        if {[tcl::mathfunc::min {*}[dict values [dict get $places lines]]] < [dict get $entry bare]} {
            lappend wrong "[dict get $entry cell] gates"
        }
    }
    list [dict size [dict get $places lines]] $wrong
} -result {8 {}}

test gates-decoder-odd {a decoder of one row fails} -body {
    set spec $layoutSpec
    dict set spec rows 1
    gates decoderRows $spec $unitSizing
} -returnCodes error -result {the decoder pairs its rows, so it needs an even row count, not 1}

test gates-decoder-pins {the decoder labels every port of its subcircuit, in order} -body {
    set pins {}
    foreach line [split [gates decoderScript $layoutSpec $unitSizing] \n] {
        if {[regexp {^pinOn \S+ (\S+) } $line -> port]} {
            lappend pins $port
        }
    }
    expr {$pins eq [::ocodacsizer::netlist::DecoderPorts $layoutSpec] ? "same" : $pins}
} -result same

test gates-filter-direct {a sizing without the filter, or with the line drivers on VDDA, has no filter cell} -body {
    set path [file join $::projectRoot tests cases sizing_filter.tcl]
    set sizing [::ocodacsizer::spec::loadSizing $path]
    dict set sizing filteredGateSupply 0
    list [catch {gates filterScript $layoutSpec $unitSizing} message] $message \
         [catch {gates filterScript $layoutSpec $sizing} message] $message
} -result {1 {the sizing has no gateFilter entry} 1 {the sizing keeps the line drivers on VDDA (filteredGateSupply 0), so there is no filter cell}}

test gates-filter-pins {the filter cell labels VDDA, VDDF and VSS in the netlist's order} -body {
    set path [file join $::projectRoot tests cases sizing_filter.tcl]
    set sizing [::ocodacsizer::spec::loadSizing $path]
    set spec [::ocodacsizer::spec::withUnit $layoutSpec [dict get $sizing unit] $path]
    lmap line [lsearch -all -inline -glob [split [gates filterScript $spec $sizing] \n] "pinOn *"] {
        expr {[regexp {^pinOn \S+ (\S+) } $line -> port] ? $port : $line}
    }
} -result {VDDA VDDF VSS}

cleanupTests
