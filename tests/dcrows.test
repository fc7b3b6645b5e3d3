# ------------------------------------------------------------------------------
# dcrows.test     DC rows on the extracted core against the block
# ------------------------------------------------------------------------------
#
# Sign-off judges the dnl, inl and iref rows on rdac8_core's extraction,
# its lines held at the rails of the code. This file runs the linearity
# bench at tt once on the extracted core and once on the extracted block,
# and holds their DNL and INL equal code by code. It runs after sign-off
# (make test), since the block's operating point is the longest of the
# project's DC runs.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::bench
package require ocodacsizer::measure

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set extractedCore [file join $::projectRoot build extracted rdac8_core.spice]
set extractedBlock [file join $::projectRoot build extracted rdac8.spice]
set corner tt

# greatest difference of DNL or INL at any code, LSB
set agreement 1e-4

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The extracted block is flat, so the schematic's node xdut.xcore.tap5 is
# xdut.xcore_tap5 there, as signoff names it.
proc flatNodes {deck} {
    set map [dict create]
    foreach {whole inner} [regexp -all -inline {xdut\.((?:x\w*\.)+)} $deck] {
        dict set map $whole "xdut.[string map {. _} $inner]"
    }
    return [string map $map $deck]
}

# Linearity deck at the corner with its netlists included, its taps
# written to the named file
proc linearityJob {deck includes taps} {
    set lines [lrange [split [string trimright [string map [list taps.txt $taps] $deck] \n] \n] 1 end-1]
    return [cornerDeck $::corner "linearity bench" \
            [concat [lmap path $includes {set path ".include $path"}] $lines]]
}

# DNL and INL of a taps file, code against volts
proc linearityOf {path} {
    if {![file isfile $path]} {
        error "[file tail $path] was not written"
    }
    set rows [::ocodacsizer::measure::readColumns $path 2]
    set index 0
    foreach row $rows {
        if {[lindex $row 0] != $index} {
            error "[file tail $path] row [expr {$index + 1}] is code [lindex $row 0], not $index"
        }
        incr index
    }
    return [::ocodacsizer::measure::linearity [lmap row $rows {lindex $row 1}] [dict get $::spec units]]
}

# "within" when the signed lists of key (dnl or inl) agree at every code
# within limit, else the code and values of the greatest difference
proc agree {core block key limit} {
    set worst 0.0
    set where 0
    set code 0
    foreach one [dict get $core $key] other [dict get $block $key] {
        if {abs($one - $other) > $worst} {
            set worst [expr {abs($one - $other)}]
            set where $code
        }
        incr code
    }
    if {$worst <= $limit} {
        return within
    }
    return [format "%s differs by %.3g LSB at code %d (core %.6g, block %.6g)" $key $worst $where \
            [lindex [dict get $core $key] $where] [lindex [dict get $block $key] $where]]
}

# Taps file of the given voltages, code against volts; a value that is no
# number is written as it is
proc tapsFile {folder name voltages} {
    set path [file join $folder $name]
    set channel [open $path w]
    set code 0
    foreach value $voltages {
        puts $channel "$code [expr {[string is double -strict $value] ? [format %.12e $value] : $value}]"
        incr code
    }
    close $channel
    return $path
}

# Ideal taps of 1 V over 256 units, tap moved by offset LSB
proc idealTaps {tap offset} {
    set voltages {}
    for {set code 0} {$code < 256} {incr code} {
        lappend voltages [expr {($code + ($code == $tap ? $offset : 0.0)) / 256.0}]
    }
    return $voltages
}

# ------------------------------------------------------------------------------
# Comparison by hand values
# ------------------------------------------------------------------------------

set handFolder [scratchDir]
set handIdeal [linearityOf [tapsFile $handFolder ideal.txt [idealTaps 200 0.0]]]

test dcrows-agree-inside {a tap moved by 0.99e-4 LSB agrees with the ideal string} -body {
    set moved [linearityOf [tapsFile $handFolder inside.txt [idealTaps 200 0.99e-4]]]
    list [agree $handIdeal $moved dnl $agreement] [agree $handIdeal $moved inl $agreement]
} -result {within within}

test dcrows-agree-past {a tap moved by 1.01e-4 LSB is reported at its code} -body {
    set moved [linearityOf [tapsFile $handFolder past.txt [idealTaps 200 1.01e-4]]]
    list [agree $handIdeal $moved dnl $agreement] [agree $handIdeal $moved inl $agreement]
} -match glob -result {{dnl differs by 0.000101 LSB at code 199 *} {inl differs by 0.000101 LSB at code 200 *}}

test dcrows-taps-missing {a taps file that was not written fails} -body {
    linearityOf [file join $handFolder absent.txt]
} -returnCodes error -result {absent.txt was not written}

test dcrows-taps-garbled {a taps file with a value that is no number fails} -body {
    linearityOf [tapsFile $handFolder garbled.txt [lreplace [idealTaps 200 0.0] 100 100 0.39x]]
} -returnCodes error -match glob -result {*garbled.txt line 101: '0.39x' is not a number}

test dcrows-taps-short {a taps file short of one code fails} -body {
    linearityOf [tapsFile $handFolder short.txt [lrange [idealTaps 200 0.0] 0 end-1]]
} -returnCodes error -match glob -result {linearity needs 256 voltages*}

file delete -force $handFolder

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Both runs go only when both netlists exist, so a missing one fails the
# comparison without the cost of the other run.
set runFolder [scratchDir]
set runError ""
if {[catch {
    foreach path [list $extractedCore $extractedBlock] {
        if {![file isfile $path]} {
            error "[file join build extracted [file tail $path]] not found (make extract writes it)"
        }
    }
    set jobs [dict create]
    dict set jobs block [linearityJob [flatNodes [::ocodacsizer::bench::linearityBlockDeck $spec]] \
            [list $extractedBlock $kitCells] block_taps.txt]
    dict set jobs core [linearityJob [::ocodacsizer::bench::linearityDeck $spec] \
            [list $extractedCore] core_taps.txt]
    runDecksIn $runFolder $jobs runLogs
} message]} {
    set runError $message
    puts "dcrows.test: $message"
}

# Linearity of a run, or the reason why there is none
proc runLinearity {name} {
    if {$::runError ne ""} {
        error $::runError
    }
    set found [glob -nocomplain -directory $::runFolder */${name}_taps.txt]
    if {[llength $found] != 1} {
        set void [regexp -line {^linearity: void.*$} [dict get $::runLogs $name] line]
        error "the $name run wrote no single taps file[expr {$void ? " ($line)" : ""}]"
    }
    return [linearityOf [lindex $found 0]]
}

# ------------------------------------------------------------------------------
# Core against block
# ------------------------------------------------------------------------------

test dcrows-dnl {DNL at tt on the extracted core equals that on the extracted block at every code} -body {
    agree [runLinearity core] [runLinearity block] dnl $agreement
} -result within

test dcrows-inl {INL at tt on the extracted core equals that on the extracted block at every code} -body {
    agree [runLinearity core] [runLinearity block] inl $agreement
} -result within

test dcrows-figures {the printed figures agree as well} -body {
    set core [runLinearity core]
    set block [runLinearity block]
    puts [format "dcrows.test: core dnl %.4g inl %.4g LSB, block dnl %.4g inl %.4g LSB" \
            [dict get $core dnl_lsb] [dict get $core inl_lsb] [dict get $block dnl_lsb] [dict get $block inl_lsb]]
    list [expr {abs([dict get $core dnl_lsb] - [dict get $block dnl_lsb]) <= $agreement}] \
         [expr {abs([dict get $core inl_lsb] - [dict get $block inl_lsb]) <= $agreement}]
} -result {1 1}

file delete -force $runFolder
cleanupTests
