# ------------------------------------------------------------------------------
# gates.test     gate generator and the code-input cells' layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::layout::gates
package require ocodacsizer::layout::bit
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

cleanupTests
