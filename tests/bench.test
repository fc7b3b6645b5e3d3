# ------------------------------------------------------------------------------
# bench.test     bench decks by their text, and by runs against hand values
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::bench
package require ocodacsizer::measure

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
# Core benches: reference current and linearity
# ------------------------------------------------------------------------------

set refcurrent [::ocodacsizer::bench::refcurrentDeck $spec]
set linearity [::ocodacsizer::bench::linearityDeck $spec]

# Lines of a deck, trimmed
proc deckLines {deck} {
    return [lmap line [split $deck \n] {string trim $line}]
}

# Stand-in of rdac8_core: the code is read from the select, leaf and column
# lines at half VDDA, VOUT is that code plus stub_offset LSB, and the
# current from VREFH is stub_iref, scaled by 1 + stub_slope code/255. Odd
# rows run right to left, so their trees take LEAFB for the lowest bit. A
# string of 1 Gohm units gives the taps; its 4 pA is lost in the figures.
proc coreStub {spec} {
    set high {v(VDDA) / 2}
    set rows [dict get $spec rows]
    set terms {}
    for {set row 1} {$row < $rows} {incr row} {
        lappend terms "16 * $row * (v(SEL$row) > $high ? 1 : 0)"
    }
    foreach bit {3 2 1} {
        lappend terms "[expr {1 << $bit}] * (v(C$bit) > $high ? 1 : 0)"
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend terms "(v([expr {$row % 2 ? "LEAFB" : "LEAF"}]$row) > $high ? 1 : 0)"
    }
    set lines [::ocodacsizer::netlist::Card [concat .subckt rdac8_core [::ocodacsizer::netlist::corePorts $spec]]]
    lappend lines "BCODE code VSS V = [join $terms { + }]"
    lappend lines "BOUT VOUT VREFL V = v(VREFH, VREFL) * (v(code, VSS) + stub_offset) / 256"
    lappend lines "BREF VREFH VREFL I = stub_iref * (1 + stub_slope * v(code, VSS) / 255)"
    lappend lines "RSUPPLY VDDA VSS 1meg"
    set units [dict get $spec units]
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend lines "RS$unit [::ocodacsizer::strplan::tapNet $units $unit] [::ocodacsizer::strplan::tapNet $units [expr {$unit + 1}]] 1g"
    }
    lappend lines ".ends rdac8_core" ""
    return [join $lines \n]
}

# The deck with its line sources replaced by those of other codes, one a
# sweep index
proc withCodes {deck codes} {
    set kept [lsearch -all -inline -not -regexp [split $deck \n] {^[VB](C[0-9]+B?|LEAFB?[0-9]+|SEL[0-9]+) }]
    set cut [lsearch -exact $kept ".control"]
    return [join [concat [lrange $kept 0 $cut-1] [::ocodacsizer::bench::LineSources $::spec $codes] \
            [lrange $kept $cut end]] \n]
}

set stubFolder [scratchDir]
set stub [file join $stubFolder rdac8_core_stub.spice]
::ocodacsizer::output::writeText $stub [coreStub $spec]

# A deck on the stand-in at tt, with its parameters
proc stubDeck {deck offset slope} {
    set body [concat [list ".param stub_offset=$offset stub_iref=10u stub_slope=$slope"] \
            [benchBody $deck [list $::stub]]]
    return [cornerDeck tt "core bench on the stand-in" $body]
}

# the decks on the stand-in, and on the built schematic as written and
# with the lines of code 127 in place of those of 128
set jobs [dict create \
    offset_inside_high [stubDeck $refcurrent 0.49 0] offset_past_high [stubDeck $refcurrent 0.51 0] \
    offset_inside_low [stubDeck $refcurrent -0.49 0] offset_past_low [stubDeck $refcurrent -0.51 0] \
    rising [stubDeck $refcurrent 0 0.5] falling [stubDeck $refcurrent 0 -0.5] \
    linearity_inside [stubDeck [string map {taps.txt inside.txt} $linearity] 0.49 0] \
    linearity_past [stubDeck [string map {taps.txt past.txt} $linearity] 0.51 0]]
if {![catch {builtNetlist} netlist]} {
    dict set jobs schematic [cornerDeck tt "refcurrent bench" [benchBody $refcurrent [list $netlist]]]
    dict set jobs wrong_code [cornerDeck tt "refcurrent bench, lines of code 127 for 128" \
            [benchBody [withCodes $refcurrent {0 127 255}] [list $netlist]]]
    dict set jobs linearity_schematic [cornerDeck tt "linearity bench" \
            [benchBody [string map {taps.txt schematic.txt} $linearity] [list $netlist]]]
    dict set jobs linearity_wrong [cornerDeck tt "linearity bench, lines of code 127 for 128" \
            [benchBody [string map {taps.txt wrong.txt} [withCodes $linearity 127]] [list $netlist]]]
}
set coreFolder [scratchDir]
if {[catch {runDecksIn $coreFolder $jobs coreLogs} coreFigures]} {
    puts "bench.test: $coreFigures"
    set coreFigures {}
    set coreLogs {}
}

# {iref void} of a run: its figure or "", and whether it printed the void line
proc refRun {run} {
    if {![dict exists $::coreLogs $run]} {
        error "run $run did not end"
    }
    set iref ""
    if {[dict exists $::coreFigures $run iref_ua]} {
        set iref [format %.4g [dict get $::coreFigures $run iref_ua]]
    }
    return [list $iref [string match "*refcurrent: void, VOUT lies*" [dict get $::coreLogs $run]]]
}

# {taps void} of a linearity run: how many taps it wrote, and whether it
# printed the void line
proc linearityRun {run file} {
    if {![dict exists $::coreLogs $run]} {
        error "run $run did not end"
    }
    set found [glob -nocomplain -directory $::coreFolder */$file]
    set taps [expr {[llength $found] == 1 ? [llength [::ocodacsizer::measure::readColumns [lindex $found 0] 2]] : 0}]
    return [list $taps [string match "*linearity: void, VOUT lies*" [dict get $::coreLogs $run]]]
}

test refcurrent-core {the reference-current deck instantiates rdac8_core in its port order, VREFL on a source of its own} -body {
    set lines [deckLines $refcurrent]
    regexp {XDUT [^\n]*(?:\n\+[^\n]*)*} $refcurrent card
    set card [string map {"\n+" ""} $card]
    list [lindex $card end] [llength [lrange $card 1 end-1]] [lsearch -all -inline -glob $lines "VREFL *"] \
         [lsearch -all -inline -glob $lines "RVDDA *"] [llength [lsearch -all -glob $lines "XBUS*"]]
} -result {rdac8_core 59 {{VREFL vrefl 0 0}} {{RVDDA vdda_source vdda 10}} 0}

test refcurrent-lines {the line sources follow the sweep index: code 0, 128 and 255 hold their own lines high} -body {
    set lines [deckLines $refcurrent]
    list [lsearch -all -inline -glob $lines "BSEL*"] [llength [lsearch -all -regexp $lines {^V(C[0-9]|LEAF|SEL)\S* \S+ 0 0$}]]
} -result {{{BSEL0 sel0 0 V = {vdd} * (v(index) < 0.5 ? 1 : (v(index) < 1.5 ? 0 : (0)))} {BSEL8 sel8 0 V = {vdd} * (v(index) < 0.5 ? 0 : (v(index) < 1.5 ? 1 : (0)))} {BSEL15 sel15 0 V = {vdd} * (v(index) < 0.5 ? 0 : (v(index) < 1.5 ? 0 : (1)))}} 42}

test refcurrent-offset-inside {VOUT 0.49 LSB above or below its code leaves the run valid} -body {
    list [refRun offset_inside_high] [refRun offset_inside_low]
} -result {{10 0} {10 0}}

test refcurrent-offset-past {VOUT 0.51 LSB above or below its code voids the run} -body {
    list [refRun offset_past_high] [refRun offset_past_low]
} -result {{{} 1} {{} 1}}

test refcurrent-greatest {iref is the greatest current, whether it rises or falls with the code} -body {
    list [refRun rising] [refRun falling]
} -result {{15 0} {10 0}}

test refcurrent-codes {the stand-in reads codes 0, 128 and 255 from the lines of the sweep} -body {
    lmap name {vout_code0 vout_code128 vout_code255} {
        format %.5f [dict get $coreFigures rising $name]
    }
} -result {0.00000 0.50000 0.99609}

test refcurrent-wrong-code {the lines of code 127 in place of those of 128 void the run on the schematic} -body {
    refRun wrong_code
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

test linearity-core {the linearity deck instantiates rdac8_core and no bus driver} -body {
    regexp {XDUT [^\n]*(?:\n\+[^\n]*)*} $linearity card
    set card [string map {"\n+" ""} $card]
    list [lindex $card end] [lrange $card 1 end-1] [llength [lsearch -all -glob [deckLines $linearity] "XBUS*"]]
} -result [list rdac8_core [lmap port [::ocodacsizer::netlist::corePorts $spec] {
    expr {$port eq "VSS" ? "0" : [string tolower $port]}
}] 0]

test linearity-held-lines {exactly the lines of code 128 are at {vdd}, every other line at 0} -body {
    set lines [deckLines $linearity]
    list [lmap line [lsearch -all -inline -glob $lines "V* {vdd}"] {lindex $line 0}] \
         [llength [lsearch -all -regexp $lines {^V(C[0-9]B?|LEAFB?[0-9]+|SEL[0-9]+) \S+ 0 0$}]] \
         [llength [lsearch -all -regexp $lines {^B}]]
} -result {{VVDDA VC1B VC2B VC3B VLEAFB8 VSEL8} 49 0}

test linearity-tap-zero {tap 0 is read from VREFL's net, and every tap from the core's taps} -body {
    set lines [deckLines $linearity]
    list [lsearch -all -inline -glob $lines {let taps\[0\] = *}] \
         [llength [lsearch -all -regexp $lines {^let taps\[([1-9][0-9]*)\] = v\(xdut\.tap\1\)$}]] \
         [lsearch -all -inline -glob $lines "VREFL *"]
} -result {{{let taps[0] = v(vrefl)}} 255 {{VREFL vrefl 0 0}}}

test linearity-offset {VOUT 0.49 LSB from the tap of its code writes the taps, 0.51 LSB voids the run} -body {
    list [linearityRun linearity_inside inside.txt] [linearityRun linearity_past past.txt]
} -result {{256 0} {0 1}}

test linearity-schematic {the lines of code 128 give a valid run on the schematic, those of 127 a void one} -body {
    list [linearityRun linearity_schematic schematic.txt] [linearityRun linearity_wrong wrong.txt]
} -result {{256 0} {0 1}}

test linearity-block {the block variant holds LOAD high at code 128 and reads the taps inside its core} -body {
    set lines [deckLines [::ocodacsizer::bench::linearityBlockDeck $spec]]
    list [lsearch -all -inline -glob $lines "VCODE *"] [lsearch -all -inline -glob $lines "VLOAD *"] \
         [lsearch -all -inline -glob $lines {let taps\[[01]\] = *}] [lsearch -all -inline -glob $lines "VREFL *"]
} -result {{{VCODE code 0 128}} {{VLOAD busload 0 {vccd}}} {{let taps[0] = v(vrefl)} {let taps[1] = v(xdut.xcore.tap1)}} {{VREFL vrefl 0 0}}}

# ------------------------------------------------------------------------------
# Ripple, noise, feed-through and load-timing decks
# ------------------------------------------------------------------------------

set ripple [::ocodacsizer::bench::rippleDeck $spec]
set noise [::ocodacsizer::bench::noiseDeck $spec]
set feedthrough [::ocodacsizer::bench::feedthroughDeck $spec]
set loadtiming [::ocodacsizer::bench::loadtimingDeck $spec]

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
} -result {feedthrough linearity loadtiming noise refcurrent ripple settling string_dc transfer transfer_mirror}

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
    dict set decks linearity_block [::ocodacsizer::bench::linearityBlockDeck $filtered]
    set without {}
    dict for {name text} $decks {
        if {$name ni {string_dc refcurrent linearity} && ".nodeset v(xdut.xstrip.vddf)={vdd}" ni [split $text \n]} {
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

test bench-transfer-halves {the two transfer benches share out every row and leaf position twice} -body {
    set diagonal [::ocodacsizer::bench::transferCodes $spec diagonal]
    set mirror [::ocodacsizer::bench::transferCodes $spec mirror]
    set both [lsort -integer [concat $diagonal $mirror]]
    set leaves [lsort -integer -unique [lmap code $diagonal {expr {$code % 16}}]]
    list [llength $diagonal] [llength $mirror] [expr {$both eq [::ocodacsizer::bench::transferCodes $spec]}] \
            [llength $leaves] [expr {0 in $diagonal && 255 in $diagonal && 15 in $mirror && 240 in $mirror}]
} -result {16 16 1 16 1}

test bench-transfer-part {a transfer part that is neither half fails} -body {
    ::ocodacsizer::bench::transferCodes $spec anti
} -returnCodes error -result {transfer codes 'anti' are not both, diagonal or mirror}

test bench-settling-branch {the settling bench prints the filtered branch's least voltage after its transient, only where the branch exists} -body {
    set filtered $spec
    dict set filtered filteredSupply 1
    set lines [split [::ocodacsizer::bench::settlingDeck $filtered] \n]
    set tran [lsearch -glob $lines "tran *"]
    set least [lsearch -glob $lines "let vddf_least_v = *"]
    set direct $spec
    dict set direct filteredSupply 0
    list [expr {$least == $tran + 1}] [lindex $lines $least] \
            [string match *vddf_least* [::ocodacsizer::bench::settlingDeck $direct]]
} -result {1 {let vddf_least_v = vecmin(v(xdut.xstrip.vddf))} 0}

file delete -force $stubFolder $coreFolder
cleanupTests

