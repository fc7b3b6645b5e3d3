# ------------------------------------------------------------------------------
# measure.test     linearity and settling measurement procedures
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::measure
package require ocodacsizer::output

proc measure {command args} {
    return [::ocodacsizer::measure::$command {*}$args]
}

# Ideal output of 256 codes at 1 mV a code, with extra volts at some codes
proc ramp {extras} {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        set value [expr {$code * 1e-3}]
        if {[dict exists $extras $code]} {
            set value [expr {$value + [dict get $extras $code]}]
        }
        lappend values $value
    }
    return $values
}

proc figures {result} {
    lmap name {dnl_lsb dnl_code inl_lsb inl_code} {
        set value [dict get $result $name]
        if {![string match *code $name]} {
            set value [format %.4f $value]
        }
        set value
    }
}

# ------------------------------------------------------------------------------
# Worst search
# ------------------------------------------------------------------------------

test measure-worst-first {the greatest magnitude is found when it comes first} -body {
    measure worst {0.3 -0.1 0.2}
} -result {0 0.3}

test measure-worst-last {the greatest magnitude is found when it comes last} -body {
    measure worst {0.1 -0.2 -0.3}
} -result {2 -0.3}

test measure-worst-empty {an empty list fails} -body {
    measure worst {}
} -returnCodes error -result {no values to take the worst of}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

test measure-linearity-ideal {an ideal ramp has no DNL and no INL} -body {
    set result [measure linearity [ramp {}] 256]
    list [expr {[dict get $result dnl_lsb] < 1e-9}] [expr {[dict get $result inl_lsb] < 1e-9}]
} -result {1 1}

# Code 100 raised by 0.3 mV and code 101 by 0.1 mV: the step into code 100
# is +0.3 LSB and the steps out of it -0.2 and -0.1 LSB; the smaller error
# at code 30 must not win.
test measure-linearity-worst-late {unequal DNL and INL, the greater at the later code} -body {
    figures [measure linearity [ramp {30 0.1e-3 100 0.3e-3 101 0.1e-3}] 256]
} -result {0.3000 99 0.3000 100}

test measure-linearity-worst-early {unequal DNL and INL, the greater at the earlier code} -body {
    figures [measure linearity [ramp {30 0.3e-3 31 0.1e-3 100 0.1e-3}] 256]
} -result {0.3000 29 0.3000 30}

test measure-linearity-backwards {a step that goes backwards has a DNL below -1} -body {
    set result [measure linearity [ramp {50 -1.5e-3 51 -1.0e-3}] 256]
    list [format %.4f [lindex [dict get $result dnl] 49]] [dict get $result dnl_code] [format %.4f [dict get $result dnl_lsb]]
} -result {-1.5000 49 1.5000}

# Band edges of the rows: the measurement reports the figure, and a figure
# just past the row's limit reads past it.
test measure-linearity-dnl-edge {DNL just inside and just past 0.25 LSB} -body {
    list [format %.4f [dict get [measure linearity [ramp {100 0.249e-3}] 256] dnl_lsb]] \
         [format %.4f [dict get [measure linearity [ramp {100 0.251e-3}] 256] dnl_lsb]]
} -result {0.2490 0.2510}

test measure-linearity-inl-edge {INL just inside and just past 0.5 LSB} -body {
    set inside {}
    set past {}
    for {set code 1} {$code < 255} {incr code} {
        dict set inside $code [expr {0.499e-3 * sin(acos(-1) * $code / 255.0)}]
        dict set past $code [expr {0.501e-3 * sin(acos(-1) * $code / 255.0)}]
    }
    list [format %.4f [dict get [measure linearity [ramp $inside] 256] inl_lsb]] \
         [format %.4f [dict get [measure linearity [ramp $past] 256] inl_lsb]]
} -result {0.4990 0.5010}

# The endpoint INL at code k is the sum of the DNL of the steps below it.
test measure-linearity-second {INL against the running sum of DNL of the same voltages} -body {
    set extras {}
    expr {srand(7)}
    for {set code 1} {$code < 255} {incr code} {
        dict set extras $code [expr {2e-4 * (rand() - 0.5)}]
    }
    set result [measure linearity [ramp $extras] 256]
    set sum 0.0
    set largest 0.0
    foreach inl [lrange [dict get $result inl] 1 end] dnl [dict get $result dnl] {
        set sum [expr {$sum + $dnl}]
        set largest [expr {max($largest, abs($sum - $inl))}]
    }
    expr {$largest < 1e-9}
} -result 1

test measure-linearity-short {255 values fail} -body {
    measure linearity [lrange [ramp {}] 0 end-1] 256
} -returnCodes error -result {linearity needs 256 voltages, one a code, got 255}

test measure-linearity-word {a value that is no number fails} -body {
    measure linearity [lreplace [ramp {}] 7 7 nan7] 256
} -returnCodes error -result {linearity voltage 'nan7' is not a number}

test measure-linearity-flat {a ramp whose last code lies no higher than its first fails} -body {
    measure linearity [lreverse [ramp {}]] 256
} -returnCodes error -match glob -result {the last code lies no higher*}

# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

set caseFolder [scratchDir]

proc writeCase {name text} {
    set path [file join $::caseFolder $name]
    ::ocodacsizer::output::writeText $path $text
    return $path
}

test measure-read-missing {a missing file fails} -body {
    measure readColumns [file join $caseFolder absent.txt] 2
} -returnCodes error -match glob -result {measurement input * not found}

test measure-read-garbled {a line with a word fails with its number} -body {
    measure readColumns [writeCase garbled.txt " 0 1.0\n 1 x\n"] 2
} -returnCodes error -match glob -result {*line 2: 'x' is not a number}

test measure-read-short-row {a line short of a column fails} -body {
    measure readColumns [writeCase short.txt " 0 1.0\n 1\n"] 2
} -returnCodes error -match glob -result {*line 2 holds 1 values, not 2}

test measure-read-empty {an empty file fails} -body {
    measure readColumns [writeCase empty.txt "\n"] 2
} -returnCodes error -match glob -result {*holds no values}

test measure-figures-order {a taps file out of code order fails} -body {
    set text ""
    for {set code 0} {$code < 256} {incr code} {
        append text "[expr {$code == 5 ? 6 : $code}] [expr {$code * 1e-3}]\n"
    }
    writeCase taps.txt $text
    ::ocodacsizer::measure::LinearityFigures $caseFolder 256
} -returnCodes error -result {taps.txt row 6 is code 6, not 5}

test measure-figures-taps {a taps file of a step 0.3 LSB high gives its figures} -body {
    set text ""
    for {set code 0} {$code < 256} {incr code} {
        append text "$code [expr {$code * 1e-3 + ($code == 100 ? 0.3e-3 : 0) + ($code == 101 ? 0.1e-3 : 0)}]\n"
    }
    writeCase taps.txt $text
    figures [::ocodacsizer::measure::LinearityFigures $caseFolder 256]
} -result {0.3000 99 0.3000 100}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Exponential step from 0 to 1 V with time constant tau, sampled every dt
# from 0 to stop
proc exponential {tau dt stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $dt}]} {
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test measure-settle-hand {an exponential settles to a band of b at tau ln(1/b)} -body {
    lassign [exponential 100e-9 1e-9 2e-6] times values
    set instant [measure settling $times $values 0 2e-6 1.0 1e-3 1e-4]
    expr {abs($instant / (100e-9 * log(1e3)) - 1) < 1e-3}
} -result 1

# R18: a 400 ns time constant reaches 0.5 LSB of a 255 LSB step at 2.49 us,
# so a 2 us window ends 1.72 LSB short and the step is void.
test measure-settle-slow {a slow exponential whose window ends before it settles is void} -body {
    set lsb [expr {1.0 / 255}]
    lassign [exponential 400e-9 1e-9 2e-6] times values
    measure settling $times $values 0 2e-6 1.0 [expr {0.5 * $lsb}] [expr {0.1 * $lsb}]
} -returnCodes error -match glob -result {step void: at the end of its window*}

test measure-settle-end-band {the end of a window just inside and just past its band} -body {
    lassign [exponential 100e-9 1e-9 1e-6] times values
    set left [expr {1.0 - [lindex $values end]}]
    list [catch {measure settling $times $values 0 1e-6 1.0 1e-3 [expr {1.01 * $left}]}] \
         [catch {measure settling $times $values 0 1e-6 1.0 1e-3 [expr {0.99 * $left}]}]
} -result {0 1}

test measure-settle-band-edge {a sample just outside the band counts, one just inside does not} -body {
    set times {0 1 2 3 4}
    list [expr {[measure settling $times {0 0.5 0.9989 1.0 1.0} 0 4 1.0 1e-3 1e-4] > 2}] \
         [expr {[measure settling $times {0 0.5 0.9991 1.0 1.0} 0 4 1.0 1e-3 1e-4] < 2}]
} -result {1 1}

test measure-settle-falling {a falling step settles as a rising one does} -body {
    lassign [exponential 100e-9 1e-9 2e-6] times values
    set falling [lmap value $values {expr {1.0 - $value}}]
    set instant [measure settling $times $falling 0 2e-6 0.0 1e-3 1e-4]
    expr {abs($instant / (100e-9 * log(1e3)) - 1) < 1e-3}
} -result 1

test measure-settle-short-window {a window past the last sample fails} -body {
    lassign [exponential 100e-9 1e-9 1e-6] times values
    measure settling $times $values 0 2e-6 1.0 1e-3 1e-4
} -returnCodes error -match glob -result {settling window ends at 2e-06 s, the samples at 1e-06 s}

test measure-settle-uneven {times and values of unequal count fail} -body {
    measure settling {0 1 2} {0 1} 0 2 1.0 1e-3 1e-4
} -returnCodes error -match glob -result {settling needs two or more samples*}

test measure-crossing {the rising crossing of a level between samples} -body {
    list [measure crossing {0 1 2 3} {0 0 1 1} 0.5 rise 0] [measure crossing {0 1 2 3} {0 0 1 1} 0.5 fall 0]
} -result {1.5 {}}

# Four steps of a first-order output, 100 ns time constant and 5 ns of
# delay after each LOAD edge, written as the settling bench writes them
proc settlingCase {folder} {
    set lsb [expr {1.0 / 256}]
    set targets {0 255 0 128 0}
    set edges {200e-9 3.3e-6 6.4e-6 9.5e-6}
    writeCase finals.txt "0 0.0\n128 [expr {128 * $lsb}]\n255 [expr {255 * $lsb}]\n"
    set text ""
    set value 0.0
    for {set step 0} {$step <= 1300} {incr step} {
        set time [expr {$step * 10e-9}]
        set load 0.0
        set level 0.0
        set from 0.0
        set since -1
        foreach edge $edges target [lrange $targets 1 end] previous [lrange $targets 0 end-1] {
            if {$time >= $edge && $time < $edge + 50e-9} {
                set load 1.8
            }
            if {$time >= $edge + 5e-9} {
                set from [expr {$previous * $lsb}]
                set level [expr {$target * $lsb}]
                set since [expr {$time - $edge - 5e-9}]
            }
        }
        if {$time < 100e-9} {
            set load 1.8
        }
        set value [expr {$since < 0 ? 0.0 : $level + ($from - $level) * exp(-$since / 100e-9)}]
        append text "$time $value $load 1.8\n"
    }
    writeCase settling.txt $text
}

test measure-figures-settling {four steps of a first-order output against tau ln(step / 0.5 LSB)} -body {
    settlingCase $caseFolder
    set figures [::ocodacsizer::measure::SettlingFigures $caseFolder 256 {{rise 255} {fall 0} {rise_mid 128} {fall_mid 0}} 3e-6]
    lmap {name step} {rise 255 fall 255 rise_mid 128 fall_mid 128} {
        set hand [expr {5e-9 + 100e-9 * log($step / 0.5)}]
        expr {abs([dict get $figures $name] / $hand - 1) < 0.01 ? "$name" : "$name [dict get $figures $name] against $hand"}
    }
} -result {rise fall rise_mid fall_mid}

test measure-figures-no-final {a finals file without the code of a step fails} -body {
    settlingCase $caseFolder
    writeCase finals.txt "0 0.0\n255 0.99609375\n"
    ::ocodacsizer::measure::SettlingFigures $caseFolder 256 {{rise 255} {fall 0} {rise_mid 128} {fall_mid 0}} 3e-6
} -returnCodes error -result {finals.txt has no final value of code 128}

test measure-figures-no-pulse {a step with no LOAD pulse fails} -body {
    settlingCase $caseFolder
    ::ocodacsizer::measure::SettlingFigures $caseFolder 256 {{rise 255} {fall 0} {rise_mid 128} {fall_mid 0} {rise 255}} 3e-6
} -returnCodes error -result {no LOAD pulse rises for step rise}

file delete -force $caseFolder
cleanupTests
