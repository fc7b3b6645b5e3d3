# ------------------------------------------------------------------------------
# bounce.test     supply bounce on the extracted core against the bench
# ------------------------------------------------------------------------------
#
# The ff_cold feed-through bench with nothing on VOUT, with the extracted
# core (capacitance only, make extract) in place of the schematic core,
# once with the line drivers on the filtered branch (the built netlist)
# and once on VDDA (a netlist of the same sizing with the branch taken
# out). The bounce that the post-layout step predicts on the same
# extraction must lie within 0.7 to 1.4 of the bench's glitch, less the
# glitch of a run with ideal supplies (each supply resistor replaced by a
# source of 0 V), which is the part of the glitch that is no bounce
# (design review R27).

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::size
package require ocodacsizer::netlist
package require ocodacsizer::bench
package require ocodacsizer::measure
package require ocodacsizer::postlayout

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set extractedCore [file join $::projectRoot build extracted rdac8_core.spice]
set corner ff_cold

# The glitch is greatest at the first fall from 0xFF to 0x00, 0.9 us into
# the bench; the run ends 0.05 us after it, with three toggles behind it.
set tranEnd 0.95e-6

proc ratio {predicted simulated} {
    set value [expr {$predicted / double($simulated)}]
    if {$value >= 0.7 && $value <= 1.4} {
        return inside
    }
    return [format "ratio %.3f (%.4g against %.4g)" $value $predicted $simulated]
}

# The block's netlist with its schematic core taken out
proc withoutCore {text} {
    set start [string first ".subckt rdac8_core " $text]
    set end [string first ".ends rdac8_core" $text $start]
    if {$start < 0 || $end < 0} {
        error "the block netlist holds no subcircuit rdac8_core"
    }
    return [string replace $text $start [expr {$end + [string length ".ends rdac8_core"] - 1}] \
            "* rdac8_core: the extracted core is included instead"]
}

# Feed-through deck at the corner, cut after the first toggles, VDDA
# written beside VOUT
proc feedDeck {includes output ideal} {
    set deck [string map {"wrdata feedthrough.txt v(vout) v(vrefh)" "wrdata feedthrough.txt v(vout) v(vrefh) v(vdda)"} \
            [::ocodacsizer::bench::feedthroughDeck $::spec]]
    if {![regsub {tran 1e-09 \S+ 0 (\S+)} $deck "tran 1e-09 $::tranEnd 0 \\1" deck]} {
        error "the feed-through deck has no transient line to cut"
    }
    if {$ideal} {
        set deck [string map {"RVDDA vdda_source vdda 10" "VRVDDA vdda_source vdda 0"
                               "RVCCD vccd_source vccd 10" "VRVCCD vccd_source vccd 0"} $deck]
    }
    set lines [lrange [split [string trimright [string map [list feedthrough.txt $output] $deck] \n] \n] 1 end-1]
    return [cornerDeck $::corner "feed-through bench on the extracted core" \
            [concat {".param cload=0"} [lmap path $includes {set path ".include $path"}] $lines]]
}

# Greatest deviation of VOUT after the toggles start, in LSB
proc glitchOf {name} {
    set found [glob -nocomplain -directory $::runFolder */$name]
    if {[llength $found] != 1} {
        error "no single $name was written ([llength $found] found)"
    }
    set rows [::ocodacsizer::measure::readColumns [lindex $found 0] 4]
    set start [::ocodacsizer::bench::feedthroughStart]
    set times [lmap row $rows {lindex $row 0}]
    set vout [lmap row $rows {lindex $row 1}]
    set held [::ocodacsizer::measure::interpolate $times $vout $start]
    set glitch [dict get [::ocodacsizer::measure::glitch $times $vout $start $held] deviation]
    return [expr {abs($glitch) / ([lindex $rows 0 2] / 256)}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# sizing and netlist with the drivers on VDDA: the specification with
# filteredSupply 0, sized from the same characterisation
set built [builtSizing]
set direct [dict create]
set runFolder [scratchDir]
if {[catch {
    if {![dict get $built filteredGateSupply]} {
        error "the built sizing does not put the line drivers on the filtered branch"
    }
    set char [::ocodacsizer::char::load [file join $::projectRoot build char sky130A.tcl]]
    set directSpec $spec
    dict set directSpec sizing filteredSupply 0
    set directSizing [::ocodacsizer::size::size $directSpec $char]
    set sizedSpec [::ocodacsizer::spec::withUnit $spec [dict get $directSizing unit] direct]
    set directText [::ocodacsizer::netlist::blockNetlist $sizedSpec $directSizing direct]
    set paths [dict create]
    foreach {name text} [list filtered [ReadFile [builtNetlist]] direct $directText] {
        dict set paths $name [file join $runFolder block_$name.spice]
        set channel [open [dict get $paths $name] w]
        puts -nonewline $channel [withoutCore $text]
        close $channel
    }
    if {![file isfile $extractedCore]} {
        error "$extractedCore not found (make extract writes it)"
    }
    # the run with ideal supplies takes longest, so it starts first
    set jobs [dict create]
    dict set jobs ideal [feedDeck [list [dict get $paths direct] $extractedCore $kitCells] ideal.txt 1]
    dict set jobs filtered [feedDeck [list [dict get $paths filtered] $extractedCore $kitCells] filtered.txt 0]
    dict set jobs direct [feedDeck [list [dict get $paths direct] $extractedCore $kitCells] direct.txt 0]
    runDecksIn $runFolder $jobs
} message]} {
    puts "bounce.test: $message"
}

# ------------------------------------------------------------------------------
# Bounce against the bench
# ------------------------------------------------------------------------------

foreach {variant sizingName} {filtered built direct directSizing} {
    test bounce-extracted-$variant "post-layout bounce on the extracted core against the ff_cold bench, drivers [expr {$variant eq "direct" ? "on VDDA" : "on the filtered branch"}]" -body {
        set sizing [set $sizingName]
        set figures [::ocodacsizer::postlayout::recompute $spec $sizing \
                [::ocodacsizer::postlayout::readCapacitors $extractedCore] VOUT]
        set bounce [expr {[glitchOf $variant.txt] - [glitchOf ideal.txt]}]
        puts [format "bounce.test: %s, predicted %.4f LSB, bench %.4f LSB (glitch %.4f less %.5f with ideal supplies)" \
                $variant [dict get $figures bounce] $bounce [glitchOf $variant.txt] [glitchOf ideal.txt]]
        list [dict get $figures corner] [dict get $figures lines] [ratio [dict get $figures bounce] $bounce]
    } -result [list ff_cold [expr {$variant eq "direct" ? "VDDA" : "filtered"}] inside]
}

test bounce-ideal-small {with ideal supplies the glitch on the extracted core is under a tenth of the filtered bounce} -body {
    expr {[glitchOf ideal.txt] < 0.1 * [glitchOf filtered.txt]}
} -result 1

file delete -force $runFolder
cleanupTests
