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

file delete -force $runFolder
cleanupTests
