# ------------------------------------------------------------------------------
# probe_cost.tcl     run cost of the top with extracted strip and core
# ------------------------------------------------------------------------------
#
# Cost probe of the top cell's benches (design review R28), outside make
# and CI:
#
#     taskset -c N tclsh tests/probe_cost.tcl FOLDER
#
# One linearity operating point (code 128, tt) and the ff_cold feed-through
# transient with nothing on VOUT, each on the built schematic and on the
# top schematic that holds signoff's capacitance-only extractions of
# rdac8_strip and rdac8_core (make extract), one run at a time on the one
# core that the caller gives it. Prints the wall time of each run and the
# feed-through glitch of both. Not a test: nothing here passes or fails
# on a figure, but a run that does not finish or writes nothing stops it.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::bench
package require ocodacsizer::measure

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/probe_cost.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder
set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set extracted [dict create \
        rdac8_core [file join $::projectRoot build extracted rdac8_core.spice] \
        rdac8_strip [file join $::projectRoot build extracted rdac8_strip.spice]]
dict for {cell path} $extracted {
    if {![file isfile $path]} {
        puts stderr "probe_cost: $path not found (make extract writes it)"
        exit 1
    }
}

# The block's netlist without the cells that the extractions replace
proc without {text cells} {
    foreach cell $cells {
        set start [string first ".subckt $cell " $text]
        set end [string first ".ends $cell" $text $start]
        if {$start < 0 || $end < 0} {
            error "the block netlist holds no subcircuit $cell"
        }
        set text [string replace $text $start [expr {$end + [string length ".ends $cell"] - 1}] \
                "* $cell: its extraction is included instead"]
    }
    return $text
}
set top [file join $folder block_extracted.spice]
set channel [open $top w]
puts -nonewline $channel [without [ReadFile [builtNetlist]] [dict keys $extracted]]
close $channel
set variants [dict create \
        schematic [list [builtNetlist] $kitCells] \
        extracted [list $top {*}[dict values $extracted] $kitCells]]

# Bench lines between the title and .end, the control section replaced
# where given
proc benchLines {deck {control ""}} {
    set lines [lrange [split [string trimright $deck \n] \n] 1 end-1]
    if {$control ne ""} {
        set cut [lsearch -exact $lines .control]
        if {$cut < 0} {
            error "the bench has no control section"
        }
        set lines [concat [lrange $lines 0 $cut-1] $control]
    }
    return $lines
}

set jobs {}
dict for {variant includes} $variants {
    set head [lmap path $includes {set path ".include $path"}]
    lappend jobs linearity_$variant [cornerDeck tt "linearity operating point, $variant" \
            [concat {".param cload=2p"} $head [benchLines [::ocodacsizer::bench::linearityBlockDeck $spec] \
            {.control op {echo "vout = $&v(vout)"} .endc}]]]
    lappend jobs feedthrough_$variant [cornerDeck ff_cold "feed-through, nothing on VOUT, $variant" \
            [concat {".param cload=0"} $head [benchLines [::ocodacsizer::bench::feedthroughDeck $spec]]]]
}

# one run at a time, timed
set report {}
foreach {name text} $jobs {
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set start [clock milliseconds]
    set status [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp >run.log 2>&1} sh $run} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [ReadFile [file join $run run.log]]
    if {$status || [string match *feedthrough* $name] && ![file isfile [file join $run feedthrough.txt]]} {
        error "$name did not finish ($message); see [file join $run run.log]"
    }
    set figure ""
    if {[string match linearity* $name]} {
        if {![regexp -line {^vout = (\S+)} $log -> vout]} {
            error "$name printed no VOUT"
        }
        set figure [format "VOUT %.6f V" $vout]
    } else {
        set figures [::ocodacsizer::measure::FeedthroughFigures $run [dict get $spec units] \
                [::ocodacsizer::bench::feedthroughStart]]
        set figure [format "glitch %.5f LSB" [dict get $figures glitch_lsb]]
    }
    puts [format "probe_cost: %-24s %8.1f s  %s" $name $seconds $figure]
}
