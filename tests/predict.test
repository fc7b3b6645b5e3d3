# ------------------------------------------------------------------------------
# predict.test     sizing predictions against ngspice on the schematic
# ------------------------------------------------------------------------------
#
# The decks include build/rdac8, which make writes before the tests run.
# Each ratio of prediction to simulation must lie within 0.7 to 1.4, which
# a factor of two in either does not.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::char
package require ocodacsizer::measure
package require ocodacsizer::bench

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set samples [dict get $spec limits dnl_mc samples]

proc ratio {predicted simulated} {
    set value [expr {$predicted / double($simulated)}]
    if {$value >= 0.7 && $value <= 1.4} {
        return inside
    }
    return [format "ratio %.3f (%.4g against %.4g)" $value $predicted $simulated]
}

# Bench text as the body of a corner deck, with its output files renamed
proc benchBody {deck includes renames} {
    set lines [lrange [split [string trimright [string map $renames $deck] \n] \n] 1 end-1]
    return [concat [lmap path $includes {set path ".include $path"}] $lines]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Mismatch run of the schematic's string: one sample a copy, every copy with
# its own draw of the kit's mismatch, written out whole for reading.
proc mismatchDeck {count seed} {
    set corner [dict get $::spec corners tt]
    dict set corner name tt
    set lines [list "* mismatch run of $count strings at tt"]
    lappend lines {*}[::ocodacsizer::char::modelLines [dict get $::spec kit] $corner 1]
    lappend lines ".option seed=$seed" ".temp [dict get $corner temp]"
    lappend lines ".include [file join $::projectRoot build rdac8 rdac8_string.spice]" "VREFH vrefh 0 [dict get $::spec vrefh]"
    for {set copy 1} {$copy <= $count} {incr copy} {
        set taps {}
        for {set tap 1} {$tap < 256} {incr tap} {
            lappend taps s${copy}_t$tap
        }
        lappend lines "XS$copy vrefh 0 [join $taps] 0 rdac8_string"
    }
    lappend lines ".control" "op" "set filetype=ascii" "write mismatch.raw" ".endc" ".end" ""
    return [join $lines \n]
}

set jobs [dict create mismatch [mismatchDeck $samples 301]]
if {![catch {builtNetlist} netlist]} {
    foreach corner {tt ss_hot} {
        dict set jobs settling_$corner [cornerDeck $corner "settling bench" \
                [benchBody [::ocodacsizer::bench::settlingDeck $spec] [list $netlist $kitCells] \
                [list finals.txt finals_$corner.txt settling.txt settling_$corner.txt]]]
    }
    dict set jobs linearity [cornerDeck tt "linearity bench" \
            [benchBody [::ocodacsizer::bench::linearityDeck $spec] [list $netlist $kitCells] {}]]
}
if {![catch {builtNetlist} netlist]} {
    # ripple at the corner of the rejection prediction
    set rippleCorner [dict get [builtSizing] predictions psrr corner]
    dict set jobs ripple [cornerDeck $rippleCorner "ripple bench" \
            [benchBody [::ocodacsizer::bench::rippleDeck $spec] [list $netlist $kitCells] {}]]

    # feed-through at the corner of the bounce prediction, with nothing on
    # VOUT, once with the supply resistors and once without them
    # The glitch and the dip are greatest at the first fall from 0xFF to
    # 0x00, 0.9 us into the bench, so the runs end 0.05 us after it, as in
    # tests/bounce.test.
    set bounceCorner [dict get [builtSizing] predictions feedthrough_bounce corner]
    set feedthrough [string map {"wrdata feedthrough.txt v(vout) v(vrefh)" "wrdata feedthrough.txt v(vout) v(vrefh) v(vdda)"} \
            [::ocodacsizer::bench::feedthroughDeck $spec]]
    if {![regsub {tran 1e-09 \S+ 0 (\S+)} $feedthrough {tran 1e-09 0.95e-6 0 \1} feedthrough]} {
        error "the feed-through deck has no transient line to cut"
    }
    set ideal [string map {"RVDDA vdda_source vdda 10" "RVDDA vdda_source vdda 1e-6"
                           "RVCCD vccd_source vccd 10" "RVCCD vccd_source vccd 1e-6"} $feedthrough]
    dict set jobs bounce_with [cornerDeck $bounceCorner "feed-through bench with its supply resistors" \
            [concat {".param cload=0"} [benchBody $feedthrough [list $netlist $kitCells] {feedthrough.txt bounce_with.txt}]]]
    dict set jobs bounce_without [cornerDeck $bounceCorner "feed-through bench without supply resistors" \
            [concat {".param cload=0"} [benchBody $ideal [list $netlist $kitCells] {feedthrough.txt bounce_without.txt}]]]

    # code paths through the first load-timing event, probed at the pins,
    # the latch inputs and the latch enables
    set probes {d7 d0 xdut.xstrip.xb7.dd xdut.xstrip.xb0.dd xdut.xstrip.l xdut.xstrip.lb}
    foreach corner {tt ff_cold} {
        dict set jobs paths_$corner [cornerDeck $corner "load-timing bench, first event" \
                [benchBody [::ocodacsizer::bench::loadtimingDeck $spec [list {hold_down 128 127 0.5e-9 0}] $probes] \
                [list $netlist $kitCells] [list loadtiming.txt paths_$corner.txt]]]
    }
}
set runFolder [scratchDir]
if {[catch {runDecksIn $runFolder $jobs} figures]} {
    puts "predict.test: $figures"
}

# A file that a run wrote, in the folder of whichever worker ran it
proc written {name} {
    set found [glob -nocomplain -directory $::runFolder */$name]
    if {[llength $found] != 1} {
        error "no single $name was written ([llength $found] found)"
    }
    return [lindex $found 0]
}

# Tap voltages of every copy in the mismatch run: copy -> list of 256
proc mismatchTaps {path count} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines Values:]
    if {$start < 0} {
        error "$path holds no values"
    }
    set names [dict create]
    foreach line [lrange $lines 0 $start] {
        if {[regexp {^\s*(\d+)\s+v\(s(\d+)_t(\d+)\)} $line -> index copy tap]} {
            dict set names $index [list $copy $tap]
        }
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines [expr {$start + 1}] end] " "]]
    set taps [dict create]
    for {set copy 1} {$copy <= $count} {incr copy} {
        dict set taps $copy [concat 0.0 [lrepeat 255 ""]]
    }
    dict for {index where} $names {
        lassign $where copy tap
        set list [dict get $taps $copy]
        lset list $tap [lindex $values [expr {$index + 1}]]
        dict set taps $copy $list
    }
    return $taps
}

# ------------------------------------------------------------------------------
# DNL spread (R3)
# ------------------------------------------------------------------------------

test predict-dnl-sigma "predicted DNL spread against the steps of a $samples-sample mismatch run at tt" -body {
    set sizing [builtSizing]
    set predicted [expr {[dict get $sizing predictions dnl_sigma value] * [dict get $sizing montecarlo dnl]}]
    set squares 0.0
    set count 0
    dict for {copy taps} [mismatchTaps [written mismatch.raw] $samples] {
        foreach dnl [dict get [::ocodacsizer::measure::linearity $taps 256] dnl] {
            set squares [expr {$squares + $dnl ** 2}]
            incr count
        }
    }
    list $count [ratio $predicted [expr {sqrt($squares / $count)}]]
} -result [list [expr {$samples * 255}] inside]

# ------------------------------------------------------------------------------
# Settling (R4)
# ------------------------------------------------------------------------------

proc settled {corner} {
    set folder [file dirname [written settling_$corner.txt]]
    file copy -force [file join $folder finals_$corner.txt] [file join $folder finals.txt]
    file copy -force [file join $folder settling_$corner.txt] [file join $folder settling.txt]
    return [::ocodacsizer::measure::SettlingFigures $folder 256 \
            {{rise 255} {fall 0} {rise_mid 128} {fall_mid 0}} [::ocodacsizer::bench::settleWindow]]
}

foreach corner {tt ss_hot} {
    test predict-settling-$corner "rising, falling and mid-scale settling predictions against the bench at $corner" -body {
        set predicted [dict get [builtSizing] corners $corner]
        set measured [settled $corner]
        list [ratio [dict get $predicted rise] [dict get $measured rise]] \
             [ratio [dict get $predicted fall] [dict get $measured fall]] \
             [ratio [dict get $predicted mid] [expr {max([dict get $measured rise_mid], [dict get $measured fall_mid])}]]
    } -result {inside inside inside}
}

# ------------------------------------------------------------------------------
# Linearity of the bench, by a second calculation
# ------------------------------------------------------------------------------

# DNL and INL of the schematic's taps at tt worked out again without the
# measurement procedures: INL from the endpoint line, DNL as the change of
# INL from one code to the next.
test predict-linearity-second {DNL and INL of the linearity bench against a second calculation} -body {
    set rows [::ocodacsizer::measure::readColumns [written taps.txt] 2]
    set volts [lmap row $rows {lindex $row 1}]
    set result [::ocodacsizer::measure::linearity $volts 256]
    set first [lindex $volts 0]
    set last [lindex $volts 255]
    set inlWorst 0.0
    set dnlWorst 0.0
    set previous 0.0
    for {set code 0} {$code < 256} {incr code} {
        set line [expr {$first + ($last - $first) * $code / 255.0}]
        set inl [expr {255.0 * ([lindex $volts $code] - $line) / ($last - $first)}]
        if {$code > 0 && abs($inl - $previous) > abs($dnlWorst)} {
            set dnlWorst [expr {$inl - $previous}]
        }
        if {abs($inl) > abs($inlWorst)} {
            set inlWorst $inl
        }
        set previous $inl
    }
    list [expr {abs(abs($dnlWorst) - [dict get $result dnl_lsb]) < 1e-9}] \
         [expr {abs(abs($inlWorst) - [dict get $result inl_lsb]) < 1e-9}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Ripple (R1)
# ------------------------------------------------------------------------------

test predict-ripple-gain "VDDA to VOUT gain at 100 kHz against an AC run of the schematic" -body {
    set sizing [builtSizing]
    set rows [::ocodacsizer::measure::readColumns [written ripple.txt] 2]
    set last [lindex $rows end]
    list [expr {abs([lindex $last 0] - 100e3) < 1}] \
         [ratio [dict get $sizing corners $rippleCorner gain] [lindex $last 1]]
} -result {1 inside}

# ------------------------------------------------------------------------------
# Supply bounce (R15, R16)
# ------------------------------------------------------------------------------

# Greatest deviation of VOUT after the toggles start, in LSB, and the
# greatest dip of VDDA below its value at the start
proc bounceFigures {name} {
    set rows [::ocodacsizer::measure::readColumns [written $name] 4]
    set start [::ocodacsizer::bench::feedthroughStart]
    set times [lmap row $rows {lindex $row 0}]
    set vout [lmap row $rows {lindex $row 1}]
    set vdda [lmap row $rows {lindex $row 3}]
    set held [::ocodacsizer::measure::interpolate $times $vout $start]
    set supply [::ocodacsizer::measure::interpolate $times $vdda $start]
    set glitch [dict get [::ocodacsizer::measure::glitch $times $vout $start $held] deviation]
    set dip 0.0
    foreach time $times value $vdda {
        if {$time >= $start} {
            set dip [expr {max($dip, $supply - $value)}]
        }
    }
    return [list [expr {abs($glitch) / ([lindex $rows 0 2] / 256)}] $dip]
}

test predict-bounce-share "supply-bounce share of the feed-through against the bench with and without its supply resistors" -body {
    set prediction [dict get [builtSizing] predictions feedthrough_bounce]
    lassign [bounceFigures bounce_with.txt] with dip
    lassign [bounceFigures bounce_without.txt] without
    list [ratio [dict get $prediction value] [expr {$with - $without}]] \
         [ratio [dict get $prediction inputs dip] $dip]
} -result {inside inside}

# ------------------------------------------------------------------------------
# Code paths (R19)
# ------------------------------------------------------------------------------

# Mean of two delays, each from a pin crossing half VCCD to a node crossing
# half VDDA, in the given directions
proc pathDelay {rows vccd vdda pairs} {
    set times [lmap row $rows {lindex $row 0}]
    set total 0.0
    foreach {pin node direction pinDirection} $pairs {
        set from [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row $pin}] [expr {$vccd / 2}] $pinDirection 0]
        set to [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row $node}] [expr {$vdda / 2}] $direction $from]
        if {$from eq "" || $to eq ""} {
            error "no crossing of column $pin or $node"
        }
        set total [expr {$total + $to - $from}]
    }
    return [expr {$total / ([llength $pairs] / 4)}]
}

foreach corner {tt ff_cold} {
    test predict-paths-$corner "D-path and LOAD-path delays against the load-timing bench at $corner" -body {
        set predicted [dict get [builtSizing] corners $corner]
        set rows [::ocodacsizer::measure::readColumns [written paths_$corner.txt] 11]
        set vccd [lindex $rows 0 3]
        set vdda [dict get $spec corners $corner vdd]
        # columns: time vout load vbus vrefh d7 d0 dd7 dd0 l lb; 0x80 to 0x7F
        set dPath [pathDelay $rows $vccd $vdda {5 7 fall fall 6 8 rise rise}]
        set loadPath [pathDelay $rows $vccd $vdda {2 9 fall fall 2 10 rise fall}]
        list [ratio [dict get $predicted dPath] $dPath] [ratio [dict get $predicted loadPath] $loadPath]
    } -result {inside inside}
}

file delete -force $runFolder
cleanupTests
