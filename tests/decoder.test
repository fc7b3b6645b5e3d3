# ------------------------------------------------------------------------------
# decoder.test     break before make of the drawn row decoder
# ------------------------------------------------------------------------------
#
# The row decoder alone, its schematic and signoff's R-C extraction of
# rdac8_decoder (make extract), at ff_cold and ss_hot. The address inputs
# step the row from 0 to 1 and back (codes 15 to 16 and back) and from 7
# to 8 and back (codes 127 to 128 and back, every row bit at once), with
# Q and QB moving together. Each select line carries the select load of
# the sizing. No two select lines may lie above 0.5 V at one instant, and
# the margin of each step is the time from the old line's fall through
# 0.5 V to the new line's rise through it.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::measure

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set extractedDecoder [file join $::projectRoot build extracted rdac8_decoder.spice]
set rowBits [::ocodacsizer::netlist::RowBits $spec]
set rows [dict get $spec rows]

# rows held in turn, each for hold seconds, with edges of edge seconds
set sequence {0 1 0 7 8 7}
set hold 20e-9
set edge 0.2e-9

# PWL of one address input: high while the held row has the bit, or its
# complement
proc addressPwl {bitIndex complement} {
    set points {}
    set time 0.0
    set previous ""
    foreach row $::sequence {
        set level [expr {(($row >> $bitIndex) & 1) ^ $complement}]
        set volts [expr {$level ? "{vdd}" : "0"}]
        if {$previous ne "" && $previous ne $volts} {
            lappend points $time $previous [expr {$time + $::edge}] $volts
        } elseif {$previous eq ""} {
            lappend points 0 $volts
        }
        set previous $volts
        set time [expr {$time + $::hold}]
    }
    lappend points $time $previous
    return "PWL([join $points { }])"
}

proc decoderDeck {corner includes output} {
    set load [dict get [builtSizing] gates select load]
    set lines [lmap path $includes {set path ".include $path"}]
    lappend lines "VDD vdd 0 {vdd}"
    set ports {}
    set index 0
    foreach bit $::rowBits {
        lappend lines "VQ$bit q$bit 0 [addressPwl $index 0]"
        lappend lines "VQB$bit qb$bit 0 [addressPwl $index 1]"
        lappend ports q$bit qb$bit
        incr index
    }
    set probes {}
    for {set row 0} {$row < $::rows} {incr row} {
        lappend ports sel$row
        lappend lines "CSEL$row sel$row 0 $load"
        lappend probes v(sel$row)
    }
    lappend lines "XDEC [join $ports] vdd 0 rdac8_decoder"
    set stop [expr {[llength $::sequence] * $::hold}]
    lappend lines ".control" "tran 50p $stop" "set wr_singlescale" "wrdata $output [join $probes]" ".endc"
    return [cornerDeck $corner "row decoder steps" $lines]
}

set jobs [dict create]
if {[catch {
    if {![file isfile $extractedDecoder]} {
        error "$extractedDecoder not found (make extract writes it)"
    }
    foreach corner {ff_cold ss_hot} {
        dict set jobs extracted_$corner [decoderDeck $corner [list $extractedDecoder] extracted_$corner.txt]
        dict set jobs schematic_$corner [decoderDeck $corner [list [builtNetlist]] schematic_$corner.txt]
    }
    set runFolder [scratchDir]
    runDecksIn $runFolder $jobs
} message]} {
    puts "decoder.test: $message"
}

# Greatest count of select lines above half a volt at one instant, and the
# least break-before-make margin over the steps, seconds
proc overlap {name} {
    set found [glob -nocomplain -directory $::runFolder */$name]
    if {[llength $found] != 1} {
        error "no single $name was written ([llength $found] found)"
    }
    set rows [::ocodacsizer::measure::readColumns [lindex $found 0] [expr {$::rows + 1}]]
    set times [lmap row $rows {lindex $row 0}]
    set most 0
    foreach row $rows {
        set high 0
        foreach value [lrange $row 1 end] {
            if {$value > 0.5} {
                incr high
            }
        }
        set most [expr {max($most, $high)}]
    }
    set least ""
    for {set step 1} {$step < [llength $::sequence]} {incr step} {
        set from [lindex $::sequence $step-1]
        set to [lindex $::sequence $step]
        if {$from == $to} {
            continue
        }
        set start [expr {$step * $::hold}]
        set falls [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row [expr {$from + 1}]}] 0.5 fall $start]
        set rises [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row [expr {$to + 1}]}] 0.5 rise $start]
        if {$falls eq "" || $rises eq ""} {
            error "$name: the step from row $from to row $to has no crossing of 0.5 V"
        }
        set margin [expr {$rises - $falls}]
        set least [expr {$least eq "" ? $margin : min($least, $margin)}]
    }
    return [list $most $least]
}

foreach corner {ff_cold ss_hot} {
    test decoder-break-$corner "on the extracted decoder at $corner no two select lines are high at once" -body {
        lassign [overlap extracted_$corner.txt] most least
        lassign [overlap schematic_$corner.txt] schematicMost schematicLeast
        puts [format "decoder.test: %s, least break-before-make margin %.3f ns extracted, %.3f ns schematic" \
                $corner [expr {$least * 1e9}] [expr {$schematicLeast * 1e9}]]
        list $most [expr {$least > 0}] $schematicMost [expr {$schematicLeast > 0}]
    } -result {1 1 1 1}
}

if {[info exists runFolder]} {
    file delete -force $runFolder
}
cleanupTests
