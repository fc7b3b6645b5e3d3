# ------------------------------------------------------------------------------
# measure.test     measurements of the DAC signoff benches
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
# for a block of codes codes
proc settlingCase {folder {codes 256}} {
    set lsb [expr {1.0 / $codes}]
    set full [expr {$codes - 1}]
    set half [expr {$codes / 2}]
    set targets [list 0 $full 0 $half 0]
    set edges {200e-9 3.3e-6 6.4e-6 9.5e-6}
    writeCase codes.txt "$codes\n"
    writeCase finals.txt "0 0.0\n$half [expr {$half * $lsb}]\n$full [expr {$full * $lsb}]\n"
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

# ------------------------------------------------------------------------------
# Post script runs
# ------------------------------------------------------------------------------

# Runs lib/measure.tcl as the sign-off tool does, with SIGNOFF_DIR set to the
# case folder and SIGNOFF_TEMP to temperature ("" leaves it unset). Returns
# {exitCode stdout stderr}.
proc postScript {temperature args} {
    set environment [list env -u SIGNOFF_TEMP SIGNOFF_DIR=$::caseFolder]
    if {$temperature ne ""} {
        lappend environment SIGNOFF_TEMP=$temperature
    }
    set code [catch {exec {*}$environment tclsh [file join $::projectRoot lib measure.tcl] {*}$args} output options]
    set stderr ""
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        set code [lindex $status 2]
        set stderr $output
        set output ""
    }
    return [list $code $output $stderr]
}

test measure-post-usage {an unknown mode fails with the usage line} -body {
    postScript "" transfer
} -result {1 {} {measure: error: usage: measure.tcl linearity | settling WINDOW | ripple | noise FROM TO | feedthrough START | loadtiming WINDOW}}

# ------------------------------------------------------------------------------
# Code count
# ------------------------------------------------------------------------------

test measure-named-codes {full scale, mid-scale and the code below at 6, 8 and 10 bits} -body {
    lmap codes {64 256 1024} {
        lmap name {full half below 0 5} {measure namedCode $codes $name}
    }
} -result {{63 32 31 0 5} {255 128 127 0 5} {1023 512 511 0 5}}

test measure-named-code-range {a code just past full scale and a code below 0 fail} -body {
    list [catch {measure namedCode 64 64} message] $message [catch {measure namedCode 64 -1}] \
         [catch {measure namedCode 64 63}]
} -result {1 {code '64' is not full, half, below or a whole number from 0 to 63} 1 0}

test measure-named-code-count {a code count that is no power of 2 of 4 or more fails} -body {
    lmap codes {96 2 x 4} {catch {measure namedCode $codes half}}
} -result {1 1 1 0}

test measure-code-count-missing {a run without codes.txt fails} -body {
    file delete [file join $caseFolder codes.txt]
    measure codeCount $caseFolder
} -returnCodes error -match glob -result {measurement input *codes.txt not found}

test measure-code-count-garbled {a garbled, doubled or odd code count fails} -body {
    set messages {}
    foreach text {"64k\n" "64\n64\n" "64.5\n" "48\n"} {
        writeCase codes.txt $text
        catch {measure codeCount $caseFolder} message
        lappend messages [regsub {^.*codes.txt} $message codes.txt]
    }
    writeCase codes.txt "64\n"
    lappend messages [measure codeCount $caseFolder]
} -result {{codes.txt line 1: '64k' is not a number} {codes.txt holds 2 values, not one code count} {codes.txt gives the code count 64.5, not a whole number} {code count '48' is not a power of 2 of 4 or more} 64}

# A 64-code block: a linearity step 0.3 LSB high, and settling against
# tau ln(step / 0.5 LSB) with steps of 63 and 32 LSB, to one 10 ns sample
test measure-post-linearity-64 {the linearity post script takes the code count from codes.txt} -body {
    set text ""
    for {set code 0} {$code < 64} {incr code} {
        append text "$code [expr {$code / 64.0 + ($code == 20 ? 0.3 / 64 : 0)}]\n"
    }
    writeCase taps.txt $text
    writeCase codes.txt "64\n"
    lassign [postScript "" linearity] code output
    list $code [lmap line [split $output \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        list $name [format %.4f $value]
    }]
} -result {0 {{dnl_lsb 0.3000} {dnl_code 19.0000} {inl_lsb 0.3000} {inl_code 20.0000}}}

test measure-post-settling-64 {the settling post script takes its step codes from the code count} -body {
    settlingCase $caseFolder 64
    lassign [postScript "" settling 3e-6] code output
    set figures [dict create]
    foreach line [split $output \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $code [lmap {name step} {rise_us 63 fall_us 63 rise_mid_us 32 fall_mid_us 32} {
        set hand [expr {1e6 * (5e-9 + 100e-9 * log($step / 0.5))}]
        expr {abs([dict get $figures $name] - $hand) < 0.01 ? "$name" : "$name [dict get $figures $name] against $hand"}
    }]
} -result {0 {rise_us fall_us rise_mid_us fall_mid_us}}

# ------------------------------------------------------------------------------
# Feedthrough
# ------------------------------------------------------------------------------

test measure-glitch-up-first {the greater deviation rises and comes first} -body {
    set result [measure glitch {0 1 2 3 4 5} {1.0 1.3 0.8 1.0 1.0 1.0} 0 1.0]
    lmap name {deviation at up down} {format %.4f [dict get $result $name]}
} -result {0.3000 1.0000 0.3000 0.2000}

test measure-glitch-up-last {the greater deviation rises and comes last} -body {
    set result [measure glitch {0 1 2 3 4 5} {1.0 0.8 1.0 1.0 1.3 1.0} 0 1.0]
    lmap name {deviation at up down} {format %.4f [dict get $result $name]}
} -result {0.3000 4.0000 0.3000 0.2000}

test measure-glitch-down-first {the greater deviation falls and comes first} -body {
    set result [measure glitch {0 1 2 3 4 5} {1.0 0.7 1.2 1.0 1.0 1.0} 0 1.0]
    lmap name {deviation at up down} {format %.4f [dict get $result $name]}
} -result {-0.3000 1.0000 0.2000 0.3000}

test measure-glitch-down-last {the greater deviation falls and comes last} -body {
    set result [measure glitch {0 1 2 3 4 5} {1.0 1.2 1.0 0.7 1.0 1.0} 0 1.0]
    lmap name {deviation at up down} {format %.4f [dict get $result $name]}
} -result {-0.3000 3.0000 0.2000 0.3000}

test measure-glitch-one-sign {a deviation of one sign leaves the other at 0} -body {
    set result [measure glitch {0 1 2} {1.0 1.2 1.1} 0 1.0]
    lmap name {up down} {format %.4f [dict get $result $name]}
} -result {0.2000 0.0000}

test measure-glitch-none-after {a start after every sample fails} -body {
    measure glitch {0 1 2} {1.0 1.2 1.1} 3 1.0
} -returnCodes error -result {no sample lies at or after 3 s}

# VOUT of 0.5 V, VREFH of 1 V, the bus edge at 1 us, and a glitch of peak
# volts at 1.2 us; before the edge an excursion of early volts at 0.5 us
proc feedthroughCase {peak {early 0.0} {codes 256}} {
    writeCase codes.txt "$codes\n"
    set text ""
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 10e-9}]
        set vout 0.5
        if {$step == 50} {
            set vout [expr {0.5 + $early}]
        }
        if {$step == 120} {
            set vout [expr {0.5 + $peak}]
        }
        append text "$time $vout 1.0\n"
    }
    writeCase feedthrough.txt $text
}

proc feedthroughFigures {start} {
    set figures [::ocodacsizer::measure::FeedthroughFigures $::caseFolder 256 $start]
    lmap name {glitch_lsb glitch_up_lsb glitch_down_lsb glitch_at_us} {format %.4f [dict get $figures $name]}
}

test measure-feedthrough-edge {a glitch just past and just inside 0.5 LSB} -body {
    feedthroughCase [expr {0.501 / 256}]
    set past [feedthroughFigures 1e-6]
    feedthroughCase [expr {-0.499 / 256}]
    list $past [feedthroughFigures 1e-6]
} -result {{0.5010 0.5010 0.0000 1.2000} {0.4990 0.0000 0.4990 1.2000}}

test measure-feedthrough-before-start {an excursion before START does not count} -body {
    feedthroughCase [expr {0.3 / 256}] [expr {-2.0 / 256}]
    feedthroughFigures 1e-6
} -result {0.3000 0.3000 0.0000 1.2000}

test measure-feedthrough-held {VOUT is held at its value at START, between samples} -body {
    writeCase feedthrough.txt "0 0.5 1.0\n1e-6 0.5 1.0\n2e-6 [expr {0.5 + 1.0 / 256}] 1.0\n3e-6 0.5 1.0\n"
    feedthroughFigures 1.5e-6
} -result {0.5000 0.5000 0.5000 2.0000}

test measure-feedthrough-post {the post script prints the figures} -body {
    feedthroughCase [expr {0.501 / 256}]
    postScript "" feedthrough 1e-6
} -result {0 {glitch_lsb = 0.501
glitch_up_lsb = 0.501
glitch_down_lsb = 0
glitch_at_us = 1.2} {}}

# A 64-code block: a glitch of 0.501 LSB of VREFH / 64
test measure-post-feedthrough-64 {the feed-through post script takes the LSB from the code count} -body {
    feedthroughCase [expr {0.501 / 64}] 0.0 64
    lassign [postScript "" feedthrough 1e-6] code output
    list $code [regexp -line -inline {^glitch_lsb = .*$} $output]
} -result {0 {{glitch_lsb = 0.501}}}

test measure-feedthrough-missing {a void run without feedthrough.txt fails} -body {
    file delete [file join $caseFolder feedthrough.txt]
    postScript "" feedthrough 1e-6
} -match glob -result {1 {} {measure: error: measurement input *feedthrough.txt not found}}

test measure-feedthrough-garbled {a garbled row fails} -body {
    writeCase feedthrough.txt "0 0.5 1.0\n1e-6 0.5v 1.0\n2e-6 0.5 1.0\n"
    ::ocodacsizer::measure::FeedthroughFigures $caseFolder 256 1e-6
} -returnCodes error -match glob -result {*line 2: '0.5v' is not a number}

test measure-feedthrough-outside {a START outside the data fails on either side} -body {
    feedthroughCase 0.0
    list [catch {::ocodacsizer::measure::FeedthroughFigures $caseFolder 256 3.01e-6} message] $message \
         [catch {::ocodacsizer::measure::FeedthroughFigures $caseFolder 256 -1e-9} message] $message
} -result {1 {3.01e-06 s lies outside the samples, 0 s to 3e-06 s} 1 {-1e-09 s lies outside the samples, 0 s to 3e-06 s}}

test measure-feedthrough-no-reference {a VREFH of 0 fails} -body {
    writeCase feedthrough.txt "0 0.5 0\n1e-6 0.5 0\n"
    ::ocodacsizer::measure::FeedthroughFigures $caseFolder 256 0
} -returnCodes error -result {feedthrough.txt gives VREFH 0 V, not above 0}

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

test measure-rejection-first {the greatest gain comes first} -body {
    set result [measure rejection {{10 0.01} {100 0.001} {1000 0.002}}]
    list [format %.4f [dict get $result psrr_db]] [dict get $result psrr_hz]
} -result {40.0000 10.0}

test measure-rejection-last {the greatest gain comes last} -body {
    set result [measure rejection {{10 0.001} {100 0.002} {1000 0.1}}]
    list [format %.4f [dict get $result psrr_db]] [dict get $result psrr_hz]
} -result {20.0000 1000.0}

test measure-rejection-zero {a gain of 0 fails} -body {
    measure rejection {{10 0.001} {100 0} {1000 0.002}}
} -returnCodes error -result {rejection gain 0 at 100 Hz is not above 0}

test measure-rejection-falling {a falling frequency fails} -body {
    measure rejection {{10 0.001} {1000 0.003} {100 0.002}}
} -returnCodes error -result {rejection frequencies do not rise: 100 Hz follows 1000 Hz}

test measure-rejection-zero-frequency {a frequency of 0 fails} -body {
    measure rejection {{0 0.001} {100 0.002}}
} -returnCodes error -result {rejection frequency 0 Hz is not above 0}

test measure-rejection-empty {no rows fail} -body {
    measure rejection {}
} -returnCodes error -result {rejection needs one or more rows of frequency and gain}

test measure-rejection-post {the post script prints the figures, and fails without ripple.txt} -body {
    writeCase ripple.txt "1e3 1e-3\n1e4 1e-2\n1e5 5e-3\n"
    set printed [postScript "" ripple]
    file delete [file join $caseFolder ripple.txt]
    list $printed [lindex [postScript "" ripple] 0]
} -result {{0 {psrr_db = 40
psrr_hz = 10000} {}} 1}

# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

# 100 kohm alone driven by 1 A of AC current: Re(Z) is 100 kohm at every
# frequency, so the noise is 4kTRB.
test measure-noise-resistor {the noise of 100 kohm over 1 Hz to 12.8 kHz against 4kTRB} -body {
    set folder [scratchDir]
    set deck [join {
        {* 100 kohm resistor driven by 1 A of AC current}
        {iout 0 out dc 0 ac 1}
        {rout out 0 100k}
        {.control}
        {ac dec 20 1 12.8k}
        {let resistance = real(v(out))}
        {set wr_singlescale}
        {wrdata noise.txt resistance}
        {.endc}
        {.end}
        {}
    } \n]
    try {
        runDecksIn $folder [dict create resistor $deck]
        set rows [measure readColumns [file join $folder w1 noise.txt] 2]
    } finally {
        file delete -force $folder
    }
    set result [measure noiseIntegral $rows 27 1 12800]
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * 300.15 * 100e3 * 12799)}]
    list [expr {abs([dict get $result vn_uv] / $hand - 1) < 0.05}] [format %.1f [dict get $result rout_ohm]]
} -result {1 100000.0}

# Re(Z) at the band edges 5 and 25 Hz is 200 and 100 ohm, so the trapezoids
# are 1250, 2500 and 750 ohm Hz.
test measure-noise-band-edges {rows past both band edges are cut there} -body {
    set result [measure noiseIntegral {{0 100} {10 300} {20 200} {30 0}} 27 5 25]
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * 300.15 * 4500)}]
    list [expr {abs([dict get $result vn_uv] / $hand - 1) < 1e-9}] [dict get $result rout_ohm]
} -result {1 100.0}

test measure-noise-negative {a negative Re(Z) fails} -body {
    measure noiseIntegral {{1 100} {10 -1} {100 100}} 27 1 100
} -returnCodes error -result {Re(Z) is negative at 10 Hz (-1 ohm)}

test measure-noise-negative-edge {Re(Z) just inside and just past -1e-9 of its greatest} -body {
    list [catch {measure noiseIntegral {{1 1e5} {10 -5e-5} {100 1e5}} 27 1 100}] \
         [catch {measure noiseIntegral {{1 1e5} {10 -2e-4} {100 1e5}} 27 1 100}]
} -result {0 1}

test measure-noise-no-resistance {Re(Z) of 0 throughout fails} -body {
    measure noiseIntegral {{1 0} {10 0} {100 0}} 27 1 100
} -returnCodes error -result {Re(Z) is nowhere above 0 ohm}

test measure-noise-uncovered {rows that stop short of the band fail} -body {
    measure noiseIntegral {{1 100} {10 100} {10000 100}} 27 1 12800
} -returnCodes error -result {noise rows from 1 Hz to 10000 Hz do not cover the band 1 Hz to 12800 Hz}

test measure-noise-cover-edge {a first row just inside and just past 1e-6 above the band start} -body {
    list [catch {measure noiseIntegral {{1.0000005 100} {100 100}} 27 1 100}] \
         [catch {measure noiseIntegral {{1.000002 100} {100 100}} 27 1 100}] \
         [catch {measure noiseIntegral {{1 100} {99.99995 100}} 27 1 100}] \
         [catch {measure noiseIntegral {{1 100} {99.9998 100}} 27 1 100}]
} -result {0 1 0 1}

test measure-noise-not-rising {a repeated frequency fails} -body {
    measure noiseIntegral {{1 100} {10 100} {10 100} {100 100}} 27 1 100
} -returnCodes error -result {noise frequencies do not rise: 10 Hz follows 10 Hz}

test measure-noise-garbled-temperature {a temperature that is no number fails} -body {
    measure noiseIntegral {{1 100} {100 100}} 27C 1 100
} -returnCodes error -result {noise temperature '27C' is not a number}

test measure-noise-post {the post script prints vn_uv and rout_kohm at SIGNOFF_TEMP} -body {
    writeCase noise.txt "1 1e5\n12800 1e5\n"
    lassign [postScript 27 noise 1 12800] code output
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * 300.15 * 100e3 * 12799)}]
    list $code [expr {$output eq "vn_uv = [format %.6g $hand]\nrout_kohm = 100"}]
} -result {0 1}

test measure-noise-post-no-temperature {the post script fails without SIGNOFF_TEMP} -body {
    writeCase noise.txt "1 1e5\n12800 1e5\n"
    postScript "" noise 1 12800
} -result {1 {} {measure: error: SIGNOFF_TEMP is not set, so the noise temperature is unknown}}

test measure-noise-post-garbled-temperature {the post script fails on a SIGNOFF_TEMP that is no number} -body {
    writeCase noise.txt "1 1e5\n12800 1e5\n"
    postScript warm noise 1 12800
} -result {1 {} {measure: error: noise temperature 'warm' is not a number}}

# ------------------------------------------------------------------------------
# Load timing
# ------------------------------------------------------------------------------

# Four LOAD pulses from 0.5, 1.5, 2.5 and 3.5 us, 50 ns long, each falling
# through half VCCD 45 ns after its edge. After fall k VOUT takes the final
# value of code k of codes plus offset k (LSB), so the event is judged at
# that offset; VREFH is 1 V and a sixth column is not read.
proc loadtimingCase {offsets {codes {255 255 128 128}}} {
    writeCase codes.txt "256\n"
    writeCase events.txt "0 255 1 5e-9\n255 0 0 5e-9\n255 128 1 5e-9\n128 0 0 5e-9\n"
    set lsb [expr {1.0 / 256}]
    set finals [dict create 0 0.0 128 [expr {128 * $lsb}] 255 [expr {255 * $lsb}]]
    writeCase finals.txt [join [lmap {code value} $finals {list $code $value}] \n]\n
    set edges {0.5e-6 1.5e-6 2.5e-6 3.5e-6}
    set text ""
    for {set step 0} {$step <= 420} {incr step} {
        set time [expr {$step * 10e-9}]
        set load 0.0
        set vout 0.0
        foreach edge $edges code $codes offset $offsets {
            if {$time >= $edge - 1e-12 && $time < $edge + 50e-9 - 1e-12} {
                set load 1.8
            }
            if {$time >= $edge + 50e-9 - 1e-12} {
                set vout [expr {[dict get $finals $code] + $offset * $lsb}]
            }
        }
        append text "$time $vout $load 1.8 1.0 [expr {$step % 2}]\n"
    }
    writeCase loadtiming.txt $text
}

proc loadtimingFigures {window} {
    set figures [::ocodacsizer::measure::LoadtimingFigures $::caseFolder 256 $window]
    dict map {name value} $figures {format %.4f $value}
}

test measure-loadtiming-hold-first {a hold event 0.51 LSB off, the first hold event} -body {
    loadtimingCase {0.1 0.51 -0.3 0.2}
    loadtimingFigures 200e-9
} -result {hold_error_lsb 0.5100 setup_error_lsb 0.3000 event1_lsb 0.1000 event2_lsb 0.5100 event3_lsb 0.3000 event4_lsb 0.2000}

test measure-loadtiming-hold-last {a hold event 0.51 LSB off, the last hold event} -body {
    loadtimingCase {-0.3 0.2 0.1 -0.51}
    loadtimingFigures 200e-9
} -result {hold_error_lsb 0.5100 setup_error_lsb 0.3000 event1_lsb 0.3000 event2_lsb 0.2000 event3_lsb 0.1000 event4_lsb 0.5100}

# Judged at the old code where the new one is expected, a setup event
# lies 255 LSB off.
test measure-loadtiming-setup-missed {a setup event that keeps its old code} -body {
    loadtimingCase {0 0 0 0} {0 255 128 128}
    loadtimingFigures 200e-9
} -result {hold_error_lsb 0.0000 setup_error_lsb 255.0000 event1_lsb 255.0000 event2_lsb 0.0000 event3_lsb 0.0000 event4_lsb 0.0000}

test measure-loadtiming-post {the post script prints the figures} -body {
    loadtimingCase {0.1 0.51 -0.3 0.2}
    postScript "" loadtiming 200e-9
} -result {0 {hold_error_lsb = 0.51
setup_error_lsb = 0.3
event1_lsb = 0.1
event2_lsb = 0.51
event3_lsb = 0.3
event4_lsb = 0.2} {}}

test measure-loadtiming-few-falls {more events than LOAD falls fails} -body {
    loadtimingCase {0 0 0 0}
    writeCase events.txt "0 255 1 5e-9\n255 0 0 5e-9\n255 128 1 5e-9\n128 0 0 5e-9\n0 255 1 5e-9\n"
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -result {LOAD falls 4 times, fewer than the 5 events}

test measure-loadtiming-window-past {a window past the data fails} -body {
    loadtimingCase {0 0 0 0}
    list [catch {::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 650e-9}] \
         [catch {::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 660e-9} message] $message
} -result {0 1 {event 4 is judged at 4.205e-06 s, after the last sample at 4.2e-06 s}}

test measure-loadtiming-missing {a void run without events.txt fails} -body {
    loadtimingCase {0 0 0 0}
    file delete [file join $caseFolder events.txt]
    postScript "" loadtiming 200e-9
} -match glob -result {1 {} {measure: error: measurement input *events.txt not found}}

test measure-loadtiming-no-final {an event whose code has no final value fails} -body {
    loadtimingCase {0 0 0 0}
    writeCase finals.txt "0 0.0\n255 0.99609375\n"
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -result {finals.txt has no final value of code 128}

test measure-loadtiming-expect {an expect other than 0 or 1 fails} -body {
    loadtimingCase {0 0 0 0}
    writeCase events.txt "0 255 1 5e-9\n255 0 0 5e-9\n255 128 2 5e-9\n128 0 0 5e-9\n"
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -result {events.txt event 3 expects '2', not 0 or 1}

test measure-loadtiming-one-kind {events of one kind only fail} -body {
    loadtimingCase {0 0 0 0}
    writeCase events.txt "0 255 1 5e-9\n255 0 1 5e-9\n"
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -result {events.txt holds no hold event (expect 0)}

test measure-loadtiming-uneven-rows {a row of another column count fails} -body {
    loadtimingCase {0 0 0 0}
    set path [file join $caseFolder loadtiming.txt]
    set channel [open $path a]
    puts $channel "4.21e-6 0 0 1.8 1.0"
    close $channel
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -match glob -result {*line 422 holds 5 values, not 6}

test measure-loadtiming-few-columns {rows of fewer than five columns fail} -body {
    writeCase loadtiming.txt "0 0 0 1.8\n1e-6 0 0 1.8\n"
    ::ocodacsizer::measure::LoadtimingFigures $caseFolder 256 200e-9
} -returnCodes error -match glob -result {*line 1 holds 4 values, fewer than 5}

file delete -force $caseFolder
cleanupTests
