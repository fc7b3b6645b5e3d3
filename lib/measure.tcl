# ------------------------------------------------------------------------------
# measure.tcl     linearity and settling measurements of DAC outputs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide ocodacsizer::measure 1.0

namespace eval ::ocodacsizer::measure {
    namespace export readColumns worst linearity crossing settling report
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Rows of a whitespace-separated table such as ngspice's wrdata writes, each
# a list of columns numbers; every row must hold the same count of numbers.
proc ::ocodacsizer::measure::readColumns {path columns} {
    if {![file isfile $path]} {
        error "measurement input $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != $columns} {
            error "measurement input $path line $number holds [llength $words] values, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
                error "measurement input $path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "measurement input $path holds no values"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

# Index and value of the entry of greatest magnitude; the first such entry
# wins a tie.
proc ::ocodacsizer::measure::worst {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index]) > abs([lindex $values $best])} {
            set best $index
        }
    }
    return [list $best [lindex $values $best]]
}

# DNL and INL of the output voltages of every code, code 0 first, in LSB of
# the line through the first and last code. DNL of code k is the step from
# k to k+1. Returns dnl_lsb and inl_lsb (the greatest magnitudes), the codes
# at which they lie, and the signed lists dnl and inl.
proc ::ocodacsizer::measure::linearity {voltages codes} {
    if {[llength $voltages] != $codes} {
        error "linearity needs $codes voltages, one a code, got [llength $voltages]"
    }
    foreach value $voltages {
        if {![string is double -strict $value]} {
            error "linearity voltage '$value' is not a number"
        }
    }
    set first [lindex $voltages 0]
    set lsb [expr {([lindex $voltages end] - $first) / ($codes - 1.0)}]
    if {!($lsb > 0)} {
        error "the last code lies no higher than the first, so there is no LSB"
    }
    set dnl {}
    foreach low [lrange $voltages 0 end-1] high [lrange $voltages 1 end] {
        lappend dnl [expr {($high - $low) / $lsb - 1}]
    }
    set inl {}
    set code 0
    foreach value $voltages {
        lappend inl [expr {($value - $first) / $lsb - $code}]
        incr code
    }
    lassign [worst $dnl] dnlCode dnlValue
    lassign [worst $inl] inlCode inlValue
    return [dict create dnl_lsb [expr {abs($dnlValue)}] dnl_code $dnlCode inl_lsb [expr {abs($inlValue)}] inl_code $inlCode \
            lsb $lsb dnl $dnl inl $inl]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# First instant after start at which values crosses level in the given
# direction (rise or fall), linear between samples; "" when it never does.
proc ::ocodacsizer::measure::crossing {times values level direction start} {
    if {$direction ni {rise fall}} {
        error "crossing direction '$direction' is not rise or fall"
    }
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 < $start} {
            continue
        }
        if {$sign * ($v0 - $level) < 0 && $sign * ($v1 - $level) >= 0} {
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / double($v1 - $v0)}]
        }
    }
    return ""
}

# Settling of one step inside the window from start to end: the last
# instant at which the value lies outside band of final, found between
# samples by linear interpolation. The step is void, an error, unless the
# value at the end of its window lies within endBand of final, so a window
# too short to settle cannot pass. Returns the instant, start if the value
# never leaves the band.
proc ::ocodacsizer::measure::settling {times values start end final band endBand} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs two or more samples of time and value, equal in count"
    }
    if {!($end > $start)} {
        error "settling window ends at $end, not after its start $start"
    }
    set inside {}
    set last ""
    set lastValue ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $end} {
            break
        }
        lappend inside [list $time $value]
        set last $time
        set lastValue $value
    }
    if {[llength $inside] < 2} {
        error "settling window from $start to $end holds fewer than two samples"
    }
    if {$end - $last > 0.01 * ($end - $start)} {
        error [format "settling window ends at %.6g s, the samples at %.6g s" $end $last]
    }
    if {abs($lastValue - $final) > $endBand} {
        error [format "step void: at the end of its window the value lies %.4g from its final value, more than %.4g" \
                [expr {$lastValue - $final}] $endBand]
    }

    # last sample outside the band, then where it crosses into it
    set instant $start
    for {set index [expr {[llength $inside] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $inside $index] time value
        if {abs($value - $final) > $band} {
            lassign [lindex $inside [expr {$index + 1}]] nextTime nextValue
            set edge [expr {$value > $final ? $final + $band : $final - $band}]
            set instant [expr {$time + ($nextTime - $time) * ($edge - $value) / double($nextValue - $value)}]
            break
        }
    }
    return $instant
}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

# Figures of a linearity run: the deck writes taps.txt, code against the
# output voltage, into its run folder.
proc ::ocodacsizer::measure::LinearityFigures {folder codes} {
    set rows [readColumns [file join $folder taps.txt] 2]
    set index 0
    foreach row $rows {
        if {[lindex $row 0] != $index} {
            error "taps.txt row [expr {$index + 1}] is code [lindex $row 0], not $index"
        }
        incr index
    }
    set result [linearity [lmap row $rows {lindex $row 1}] $codes]
    return [dict filter $result key dnl_lsb dnl_code inl_lsb inl_code]
}

# Figures of a settling run. The deck writes finals.txt (code, final value)
# and settling.txt (time, VOUT, LOAD at its pin, VCCD); each LOAD pulse
# starts a step, timed from its rising edge at half VCCD to the end of the
# step, and the step before a pulse ends where the next pulse rises.
proc ::ocodacsizer::measure::SettlingFigures {folder codes steps window} {
    set finals [dict create]
    foreach row [readColumns [file join $folder finals.txt] 2] {
        dict set finals [expr {int(round([lindex $row 0]))}] [lindex $row 1]
    }
    set rows [readColumns [file join $folder settling.txt] 4]
    set times [lmap row $rows {lindex $row 0}]
    set vout [lmap row $rows {lindex $row 1}]
    set load [lmap row $rows {lindex $row 2}]
    set half [expr {[lindex $rows 0 3] / 2.0}]
    set lsb [expr {([dict get $finals [expr {$codes - 1}]] - [dict get $finals 0]) / ($codes - 1.0)}]

    set figures [dict create]
    set from [lindex $times 0]
    foreach step $steps {
        lassign $step name code
        if {![dict exists $finals $code]} {
            error "finals.txt has no final value of code $code"
        }
        set edge [crossing $times $load $half rise $from]
        if {$edge eq ""} {
            error "no LOAD pulse rises for step $name"
        }
        set instant [settling $times $vout $edge [expr {$edge + $window}] [dict get $finals $code] \
                [expr {0.5 * $lsb}] [expr {0.1 * $lsb}]]
        dict set figures $name [expr {$instant - $edge}]
        set from [expr {$edge + $window / 2}]
    }
    return $figures
}

# Prints name = value lines.
proc ::ocodacsizer::measure::report {figures} {
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

# Run as a post script: tclsh lib/measure.tcl linearity|settling, in the
# project's root with SIGNOFF_DIR set to the run folder.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[catch {
        switch -- [lindex $argv 0] {
            linearity {
                ::ocodacsizer::measure::report [::ocodacsizer::measure::LinearityFigures $folder 256]
            }
            settling {
                set window [lindex $argv 1]
                set figures [::ocodacsizer::measure::SettlingFigures $folder 256 \
                        {{rise 255} {fall 0} {rise_mid 128} {fall_mid 0}} $window]
                set full [expr {max([dict get $figures rise], [dict get $figures fall])}]
                set mid [expr {max([dict get $figures rise_mid], [dict get $figures fall_mid])}]
                dict for {name value} $figures {
                    puts [format "%s_us = %.6g" $name [expr {1e6 * $value}]]
                }
                puts [format "settle_us = %.6g" [expr {1e6 * $full}]]
                puts [format "settle_mid_us = %.6g" [expr {1e6 * $mid}]]
            }
            default {
                error "usage: measure.tcl linearity | settling WINDOW"
            }
        }
    } message]} {
        puts stderr "measure: error: $message"
        exit 1
    }
}
