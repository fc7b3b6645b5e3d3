# ------------------------------------------------------------------------------
# bench.test     bench decks by their text, and by runs against hand values
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::bench

set spec [testSpec]

# Inserts an ideal series resistor into the units named in extras (unit ohms ...).
proc stringWithExtras {spec extras} {
    set lines {}
    foreach line [split [::ocodacsizer::netlist::stringNetlist $spec] \n] {
        foreach {unit ohms} $extras {
            set from [expr {$unit == 0 ? "VREFL" : "TAP$unit"}]
            set to "TAP[expr {$unit + 1}]"
            if {[regexp "^(X\\S+) $from $to (.*)$" $line -> name rest]} {
                set line "$name $from extra$unit $rest\nRX$unit extra$unit $to $ohms"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Bench text as the body of a corner deck: its title and .end taken off,
# the includes put first.
proc benchBody {deck includes} {
    set lines [lrange [split [string trimright $deck \n] \n] 1 end]
    if {[lindex $lines end] ne ".end"} {
        error "bench does not end in .end"
    }
    return [concat [lmap path $includes {set path ".include $path"}] [lrange $lines 0 end-1]]
}

# Runs the bench on a string netlist at tt; returns the printed figures.
proc runBench {spec netlistText} {
    set folder [scratchDir]
    set path [file join $folder string.spice]
    ::ocodacsizer::output::writeText $path $netlistText
    try {
        set body [benchBody [::ocodacsizer::bench::stringDcDeck $spec] [list $path]]
        set figures [dict get [runDecks [dict create string_dc [cornerDeck tt "string DC bench" $body]]] string_dc]
    } on error {message} {
        error "bench run failed: $message"
    } finally {
        file delete -force $folder
    }
    if {[dict size $figures] < 5} {
        error "bench run failed: only [dict keys $figures] printed"
    }
    return $figures
}

# Step error of a unit with extra ohms, from the divider equation
proc handStepError {figures units extras unit} {
    set added 0.0
    foreach {index ohms} $extras {
        set added [expr {$added + $ohms}]
    }
    set total [expr {1000.0 * [dict get $figures r_string_kohm]}]
    set plainUnit [expr {($total - $added) / $units}]
    set mine 0.0
    if {[dict exists $extras $unit]} {
        set mine [dict get $extras $unit]
    }
    return [expr {($plainUnit + $mine) / ($total / $units) - 1}]
}

package require ocodacsizer::output

test bench-1 {plain string: no step error, no wiring} -body {
    set figures [runBench $spec [::ocodacsizer::netlist::stringNetlist $spec]]
    list [expr {[dict get $figures step_error_lsb] < 1e-6}] \
         [expr {abs([dict get $figures wiring_ohm]) < 1e-3}] \
         [expr {abs([dict get $figures iref_ua] - 1e3 / [dict get $figures r_string_kohm]) < 1e-3}]
} -result {1 1 1}

test bench-2 {worst step is the larger extra, smaller one first} -body {
    set extras {50 8.0 200 20.0}
    set figures [runBench $spec [stringWithExtras $spec $extras]]
    set hand [handStepError $figures 256 $extras 200]
    list [expr {abs([dict get $figures step_error_lsb] - $hand) < 0.01 * $hand}] \
         [expr {abs([dict get $figures wiring_ohm] - 28.0) < 0.01}]
} -result {1 1}

test bench-3 {worst step is the larger extra, larger one first} -body {
    set extras {50 20.0 200 8.0}
    set figures [runBench $spec [stringWithExtras $spec $extras]]
    set hand [handStepError $figures 256 $extras 50]
    list [expr {abs([dict get $figures step_error_lsb] - $hand) < 0.01 * $hand}] \
         [expr {abs([dict get $figures wiring_ohm] - 28.0) < 0.01}]
} -result {1 1}

test bench-4 {a string short of one tap fails the run} -body {
    set text [::ocodacsizer::netlist::stringNetlist $spec]
    set text [string map {" TAP255 VSS\n" " VSS\n"} $text]
    runBench $spec $text
} -returnCodes error -match glob -result {bench run failed*}

# ------------------------------------------------------------------------------
# Reference-current bench
# ------------------------------------------------------------------------------

set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set stub [file join $::projectRoot tests cases rdac8_stub.spice]
set refcurrent [::ocodacsizer::bench::refcurrentDeck $spec]

# The bench on the stand-in of rdac8 at tt, with its parameters
proc stubDeck {offset slope} {
    set body [concat [list ".param stub_offset=$offset stub_iref=10u stub_slope=$slope"] \
            [benchBody $::refcurrent [list $::stub $::kitCells]]]
    return [cornerDeck tt "refcurrent bench on the stand-in" $body]
}

# the bench on the built schematic, as written and with LOAD held low
set loadLow [string map {"VLOAD busload 0 {vccd}" "VLOAD busload 0 0"} $refcurrent]
set jobs [dict create \
    offset_inside_high [stubDeck 0.49 0] offset_past_high [stubDeck 0.51 0] \
    offset_inside_low [stubDeck -0.49 0] offset_past_low [stubDeck -0.51 0] \
    rising [stubDeck 0 0.5] falling [stubDeck 0 -0.5]]
if {![catch {builtNetlist} netlist]} {
    dict set jobs schematic [cornerDeck tt "refcurrent bench" [benchBody $refcurrent [list $netlist $kitCells]]]
    dict set jobs load_low [cornerDeck tt "refcurrent bench, LOAD low" [benchBody $loadLow [list $netlist $kitCells]]]
}
if {[catch {runDecks $jobs refLogs} refFigures]} {
    puts "bench.test: $refFigures"
    set refFigures {}
    set refLogs {}
}

# {iref void} of a run: its figure or "", and whether it printed the void line
proc refRun {run} {
    if {![dict exists $::refLogs $run]} {
        error "run $run did not end"
    }
    set iref ""
    if {[dict exists $::refFigures $run iref_ua]} {
        set iref [format %.4g [dict get $::refFigures $run iref_ua]]
    }
    return [list $iref [string match "*refcurrent: void, VOUT lies*" [dict get $::refLogs $run]]]
}

test refcurrent-offset-inside {VOUT 0.49 LSB above or below its code leaves the run valid} -body {
    list [refRun offset_inside_high] [refRun offset_inside_low]
} -result {{10 0} {10 0}}

test refcurrent-offset-past {VOUT 0.51 LSB above or below its code voids the run} -body {
    list [refRun offset_past_high] [refRun offset_past_low]
} -result {{{} 1} {{} 1}}

test refcurrent-greatest {iref is the greatest current, whether it rises or falls with the code} -body {
    list [refRun rising] [refRun falling]
} -result {{15 0} {10 0}}

test refcurrent-codes {the bench prints VOUT at codes 0, 128 and 255 of the stand-in} -body {
    lmap name {vout_code0 vout_code128 vout_code255} {
        format %.5f [dict get $refFigures rising $name]
    }
} -result {0.00000 0.50000 0.99609}

# R5: with LOAD low the latches keep whatever code the operating point
# found, so the bench does not see its codes.
test refcurrent-wrong-code {the bench on the schematic with LOAD low voids its run} -body {
    refRun load_low
} -result {{} 1}

test refcurrent-hand {iref of the schematic at tt against VREFH over 256 units by hand, within 2 %} -body {
    package require ocodacsizer::char
    set char [::ocodacsizer::char::load [file join $::projectRoot build char sky130A.tcl]]
    set unit [dict get [builtSizing] unit]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set ohms [expr {[::ocodacsizer::char::value $char rsheet res_high_po $width tt] * $length / $width
            + [::ocodacsizer::char::value $char rhead res_high_po $width tt]}]
    set hand [expr {1e6 * [dict get $spec vrefh] / (256 * $ohms)}]
    lassign [refRun schematic] iref void
    expr {$iref ne "" && abs($iref / $hand - 1) < 0.02 ? "within 2 %" : [format "%s uA against %.4g uA" $iref $hand]}
} -result {within 2 %}

# ------------------------------------------------------------------------------
# Ripple, noise, feed-through and load-timing decks
# ------------------------------------------------------------------------------

set ripple [::ocodacsizer::bench::rippleDeck $spec]
set noise [::ocodacsizer::bench::noiseDeck $spec]
set feedthrough [::ocodacsizer::bench::feedthroughDeck $spec]
set loadtiming [::ocodacsizer::bench::loadtimingDeck $spec]

# Lines of a deck, trimmed
proc deckLines {deck} {
    return [lmap line [split $deck \n] {string trim $line}]
}

# Times and values of a PWL source of a deck, {vccd} read as 1
proc pwlOf {deck source} {
    foreach line [split $deck \n] {
        if {[regexp "^$source \\S+ \\S+ PWL\\((.*)\\)$" $line -> pairs]} {
            return [lmap value $pairs {expr {$value eq "vccd" ? 1 : $value}}]
        }
    }
    error "deck has no PWL source $source"
}

# Ramps of a PWL, {start from to} for every two neighbouring points of
# different value
proc ramps {pairs} {
    set result {}
    for {set index 0} {$index + 3 < [llength $pairs]} {incr index 2} {
        lassign [lrange $pairs $index [expr {$index + 3}]] time value next nextValue
        if {$value != $nextValue} {
            lappend result [list $time $value $nextValue]
        }
    }
    return $result
}

# Ramps that start after a time, or before one
proc rampsAfter {ramps instant} {
    return [lmap ramp $ramps {expr {[lindex $ramp 0] > $instant ? $ramp : [continue]}}]
}

proc rampsBefore {ramps instant} {
    return [lmap ramp $ramps {expr {[lindex $ramp 0] < $instant ? $ramp : [continue]}}]
}

# Value of a PWL at a time, taking the last point at or before it
proc valueAt {pairs instant} {
    set result [lindex $pairs 1]
    foreach {time value} $pairs {
        if {$time <= $instant} {
            set result $value
        }
    }
    return $result
}

test bench-names {the benches of a block are the nine decks} -body {
    lsort [dict keys [::ocodacsizer::bench::benches $spec]]
} -result {feedthrough linearity loadtiming noise refcurrent ripple settling string_dc transfer}

test ripple-source {the ripple deck puts AC 1 on the VDDA source, ahead of its resistor} -body {
    set lines [deckLines $ripple]
    list [lsearch -all -inline -regexp $lines {^VVDDA }] [lsearch -all -inline -regexp $lines {^RVDDA }] \
         [llength [lsearch -all -regexp $lines {\mAC\M}]]
} -result {{{VVDDA vdda_source 0 DC {vdd} AC 1}} {{RVDDA vdda_source vdda 10}} 1}

test ripple-sweep {the ripple deck sweeps 1 Hz to 100 kHz after its code check and writes the gain} -body {
    set lines [deckLines $ripple]
    set sweep [lsearch -regexp $lines {^ac dec [1-9][0-9]* 1 100k$}]
    list [expr {$sweep > [lsearch -exact $lines "if code_error_lsb gt 0.5"]}] \
         [expr {$sweep < [lsearch -exact $lines "end"]}] \
         [lsearch -all -inline -glob $lines "wrdata *"] [lsearch -all -inline -exact $lines "VCODE code 0 128"]
} -result {1 1 {{wrdata ripple.txt gain}} {{VCODE code 0 128}}}

test noise-source {the noise deck drives 1 A of AC current into vout and no supply carries AC} -body {
    set lines [deckLines $noise]
    list [lsearch -all -inline -regexp $lines {\mAC\M}] [lsearch -all -inline -regexp $lines {^VVDDA }]
} -result {{{IVOUT 0 vout DC 0 AC 1}} {{VVDDA vdda_source 0 {vdd}}}}

test noise-sweep {the noise deck sweeps 1 Hz to 12.8 kHz, writes Re(Z_out) and runs no .noise} -body {
    set lines [deckLines $noise]
    list [llength [lsearch -all -regexp $lines {^ac dec [1-9][0-9]* 1 12.8k$}]] \
         [llength [lsearch -all -regexp -nocase $lines {^\.?noise\M}]] \
         [lsearch -all -inline -glob $lines "let resistance *"] [lsearch -all -inline -glob $lines "wrdata *"]
} -result {1 0 {{let resistance = real(v(vout))}} {{wrdata noise.txt resistance}}}

test feedthrough-load {the feed-through deck loads VOUT with {cload} and leaves it to the sign-off row} -body {
    set lines [deckLines $feedthrough]
    list [lsearch -all -inline -glob $lines "CLOAD *"] [llength [lsearch -all -glob $lines "*.param*cload*"]]
} -result {{{CLOAD vout 0 {cload}}} 0}

test feedthrough-toggles {after the start every D line toggles six times or more between 0x00 and 0xFF, with LOAD low} -body {
    set start [::ocodacsizer::bench::feedthroughStart]
    set code [pwlOf $feedthrough VCODE]
    set load [pwlOf $feedthrough VLOAD]
    set moves [rampsAfter [ramps $code] [expr {$start - 1e-12}]]
    set values [concat [lindex $moves 0 1] [lmap move $moves {lindex $move 2}]]
    set toggles [lmap bit {0 1 2 3 4 5 6 7} {
        set count 0
        foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
            incr count [expr {(($before ^ $after) >> $bit) & 1}]
        }
        set count
    }]
    set rises [lsearch -all -inline -index 1 -exact [ramps $load] 0]
    list [expr {abs([lindex $moves 0 0] - $start) < 1e-12}] \
         [llength [lsearch -all -exact $values 0]] [llength [lsearch -all -exact $values 255]] \
         [lsort -unique [lmap count $toggles {expr {$count >= 6}}]] \
         [expr {[valueAt $load $start] == 0 && [lindex $rises 0 0] > [lindex $moves end 0]}]
} -result {1 4 4 1 1}

test feedthrough-return {D is back at 0x80 and settled before the LOAD pulse, which holds it} -body {
    set code [pwlOf $feedthrough VCODE]
    set load [pwlOf $feedthrough VLOAD]
    set last [lindex [ramps $code] end]
    set pulse [lrange [ramps $load] 1 end]
    list [lindex $last 2] [llength $pulse] [valueAt $code [lindex $pulse 0 0]] \
         [expr {[lindex $pulse 0 0] - [lindex $last 0] >= 0.5e-6}] \
         [format %.3g [expr {[lindex $pulse 1 0] - [lindex $pulse 0 0]}]]
} -result {128 2 128 1 5e-08}

test feedthrough-check {the feed-through deck checks VOUT at code 128 at its first point} -body {
    lsearch -all -inline -glob [deckLines $feedthrough] "let vout_code*"
} -result {{let vout_code128 = v(vout)[0]}}

test loadtiming-events {the load-timing deck lists its four default events in events.txt} -body {
    lsearch -all -inline -glob [deckLines $loadtiming] "echo * events.txt"
} -result {{echo "128 127 0 5e-10" > events.txt} {echo "127 128 0 5e-10" >> events.txt} {echo "128 127 1 1e-07" >> events.txt} {echo "127 128 1 1e-07" >> events.txt}}

test loadtiming-leads {D moves 0.5 ns and 100 ns ahead of each LOAD fall at the driver inputs, from 128 to 127 and back} -body {
    set code [pwlOf $loadtiming VCODE]
    set load [pwlOf $loadtiming VLOAD]
    set moves [ramps $code]
    set result [list [lindex $code 1] [lindex $load 1]]
    foreach fall [lsearch -all -inline -index 2 -exact [ramps $load] 0] {
        set move [lindex [rampsBefore $moves [lindex $fall 0]] end]
        lappend result [format "%d>%d %.3g" [lindex $move 1] [lindex $move 2] [expr {[lindex $fall 0] - [lindex $move 0]}]]
    }
    set result
} -result {128 1 {128>127 5e-10} {127>128 5e-10} {128>127 1e-07} {127>128 1e-07}}

test loadtiming-window {each LOAD fall is followed by a full window, and D holds its old code with LOAD high before it moves} -body {
    set window [::ocodacsizer::bench::loadtimingWindow]
    set code [pwlOf $loadtiming VCODE]
    set edges [ramps [pwlOf $loadtiming VLOAD]]
    set stop [lindex [lsearch -inline -regexp [deckLines $loadtiming] {^tran }] 2]
    set rises [concat 0 [lmap edge [lsearch -all -inline -index 1 -exact $edges 0] {lindex $edge 0}]]
    set falls [lmap edge [lsearch -all -inline -index 2 -exact $edges 0] {lindex $edge 0}]
    set result {}
    foreach rise $rises fall $falls next [concat [lrange $rises 1 end] $stop] {
        set moves [rampsAfter [ramps $code] $rise]
        lappend result [expr {[lindex $moves 0 0] - $rise >= 0.3e-6 && $next - $fall > $window}]
    }
    set result
} -result {1 1 1 1}

test loadtiming-files {the load-timing deck writes finals of codes 127 and 128 and its probes after VREFH} -body {
    set lines [deckLines [::ocodacsizer::bench::loadtimingDeck $spec "" {xdut.l xdut.xb7.ds}]]
    list [lsearch -all -inline -glob $lines "dc vcode *"] [lsearch -all -inline -glob $lines "wrdata *"]
} -result {{{dc vcode 127 127 1} {dc vcode 128 128 1}} {{wrdata loadtiming.txt v(vout) v(load) v(vbus) v(vrefh) v(xdut.l) v(xdut.xb7.ds)}}}

test loadtiming-bad-event {an event that expects neither code is refused} -body {
    ::ocodacsizer::bench::loadtimingDeck $spec {{odd 128 127 0.5e-9 2}}
} -returnCodes error -match glob -result {event * is not {name from to lead expect}*}

test bench-post-arguments {the sign-off configuration passes the feed-through start and the load-timing window of the benches} -body {
    set channel [open [file join $::projectRoot signoff rdac8.toml] r]
    set text [read $channel]
    close $channel
    list [regexp {post *= *"tclsh lib/measure.tcl feedthrough ([^"]+)"} $text -> start] \
         [expr {$start == [::ocodacsizer::bench::feedthroughStart]}] \
         [regexp {post *= *"tclsh lib/measure.tcl loadtiming ([^"]+)"} $text -> window] \
         [expr {$window == [::ocodacsizer::bench::loadtimingWindow]}]
} -result {1 1 1 1}

test bench-transients-limited {every transient bench stops at its step limit} -body {
    lmap deck [list $feedthrough $loadtiming [::ocodacsizer::bench::settlingDeck $spec]] {
        expr {[lsearch -regexp [deckLines $deck] {^stop after [0-9]+$}] >= 0
              && [lsearch -regexp [deckLines $deck] {^stop after}] < [lsearch -regexp [deckLines $deck] {^tran }]}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Filtered branch
# ------------------------------------------------------------------------------

test bench-nodeset-filtered {with the drivers on the filtered branch every block deck starts the branch at the supply} -body {
    set filtered $spec
    dict set filtered filteredSupply 1
    set decks [::ocodacsizer::bench::benches $filtered]
    set without {}
    dict for {name text} $decks {
        if {$name ne "string_dc" && ".nodeset v(xdut.xstrip.vddf)={vdd}" ni [split $text \n]} {
            lappend without $name
        }
    }
    set without
} -result {}

test bench-nodeset-direct {with the drivers on VDDA no deck names the branch} -body {
    set direct $spec
    dict set direct filteredSupply 0
    set named {}
    dict for {name text} [::ocodacsizer::bench::benches $direct] {
        if {[string match -nocase *vddf* $text]} {
            lappend named $name
        }
    }
    list $named [string match -nocase *vddf* [::ocodacsizer::bench::transferDeck $spec]]
} -result {{} 0}

cleanupTests
