# ------------------------------------------------------------------------------
# measure.tcl     measurements of the DAC signoff benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide ocodacsizer::measure 1.0

namespace eval ::ocodacsizer::measure {
    namespace export readColumns worst linearity crossing settling interpolate \
        rejection noiseIntegral glitch report namedCode codeCount

    # steps of the settling bench, {name end code} in order from code 0
    variable settleSteps {{rise full} {fall 0} {rise_mid half} {fall_mid 0}}
}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

# Code of a name at a code count: full scale (full), mid-scale (half), the
# code below mid-scale (below), or a whole number from 0 to codes - 1
proc ::ocodacsizer::measure::namedCode {codes name} {
    if {![string is entier -strict $codes] || $codes < 4 || ($codes & ($codes - 1))} {
        error "code count '$codes' is not a power of 2 of 4 or more"
    }
    switch -- $name {
        full    {return [expr {$codes - 1}]}
        half    {return [expr {$codes / 2}]}
        below   {return [expr {$codes / 2 - 1}]}
    }
    if {![string is entier -strict $name] || $name < 0 || $name >= $codes} {
        error "code '$name' is not full, half, below or a whole number from 0 to [expr {$codes - 1}]"
    }
    return [expr {$name}]
}

# Code count of a run from codes.txt, which the deck writes
proc ::ocodacsizer::measure::codeCount {folder} {
    set rows [readColumns [file join $folder codes.txt] 1]
    if {[llength $rows] != 1} {
        error "codes.txt holds [llength $rows] values, not one code count"
    }
    set codes [lindex $rows 0 0]
    if {$codes != round($codes)} {
        error "codes.txt gives the code count $codes, not a whole number"
    }
    set codes [expr {int(round($codes))}]
    namedCode $codes 0
    return $codes
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Rows of a whitespace-separated table such as ngspice's wrdata writes, each
# a list of columns numbers; every row must hold the same count of numbers.
# With extra set, rows may hold more than columns numbers, every row as many
# as the first, and only the first columns of each are returned.
proc ::ocodacsizer::measure::readColumns {path columns {extra 0}} {
    if {![file isfile $path]} {
        error "measurement input $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    set count $columns
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {$extra && ![llength $rows]} {
            if {[llength $words] < $columns} {
                error "measurement input $path line $number holds [llength $words] values, fewer than $columns"
            }
            set count [llength $words]
        }
        if {[llength $words] != $count} {
            error "measurement input $path line $number holds [llength $words] values, not $count"
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
                error "measurement input $path line $number: '$word' is not a number"
            }
        }
        lappend rows [lrange $words 0 [expr {$columns - 1}]]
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
# Samples
# ------------------------------------------------------------------------------

proc ::ocodacsizer::measure::Number {what value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Value at instant of a waveform sampled at times that never fall, linear
# between samples; an instant outside the samples is an error.
proc ::ocodacsizer::measure::interpolate {times values instant} {
    if {[llength $times] != [llength $values] || ![llength $times]} {
        error "interpolation needs one or more samples of time and value, equal in count"
    }
    Number "interpolation instant" $instant
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error [format "%.6g s lies outside the samples, %.6g s to %.6g s" \
                $instant [lindex $times 0] [lindex $times end]]
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 < $t0} {
            error [format "sample times fall from %.6g s to %.6g s" $t0 $t1]
        }
        if {$t1 >= $instant} {
            if {$t1 == $t0} {
                return [expr {double($v1)}]
            }
            return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

# Least supply rejection over rows of frequency and gain from VDDA to VOUT
# (a magnitude, not dB), frequencies rising. Returns psrr_db, -20 log10 of
# the greatest gain, and psrr_hz, the frequency at which it lies.
proc ::ocodacsizer::measure::rejection {rows} {
    if {![llength $rows]} {
        error "rejection needs one or more rows of frequency and gain"
    }
    set gains {}
    set previous ""
    foreach row $rows {
        if {[llength $row] != 2} {
            error "rejection row '$row' is not a frequency and a gain"
        }
        lassign $row frequency gain
        Number "rejection frequency" $frequency
        Number "rejection gain" $gain
        if {!($frequency > 0)} {
            error "rejection frequency $frequency Hz is not above 0"
        }
        if {!($gain > 0)} {
            error "rejection gain $gain at $frequency Hz is not above 0"
        }
        if {$previous ne "" && !($frequency > $previous)} {
            error "rejection frequencies do not rise: $frequency Hz follows $previous Hz"
        }
        set previous $frequency
        lappend gains $gain
    }
    lassign [worst $gains] index gain
    return [dict create psrr_db [expr {-20 * log10($gain)}] psrr_hz [expr {double([lindex $rows $index 0])}]]
}

# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

# Thermal noise of the output from rows of frequency and Re(Zout): the root
# of the integral of 4kT Re(Z) from from to to, by the trapezoid rule in
# linear frequency, rows that overrun the band being cut at its edges.
# Returns vn_uv (microvolts) and rout_ohm, Re(Z) of the first row.
proc ::ocodacsizer::measure::noiseIntegral {rows celsius from to} {
    set boltzmann 1.380649e-23
    Number "noise temperature" $celsius
    set kelvin [expr {$celsius + 273.15}]
    if {!($kelvin > 0)} {
        error "noise temperature $celsius C lies below absolute zero"
    }
    Number "noise band start" $from
    Number "noise band end" $to
    if {!($from >= 0 && $to > $from)} {
        error "noise band $from Hz to $to Hz is empty"
    }
    if {[llength $rows] < 2} {
        error "noise needs two or more rows of frequency and Re(Z)"
    }

    set frequencies {}
    set resistances {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "noise row '$row' is not a frequency and a Re(Z)"
        }
        lassign $row frequency resistance
        Number "noise frequency" $frequency
        Number "noise Re(Z)" $resistance
        if {[llength $frequencies] && !($frequency > [lindex $frequencies end])} {
            error "noise frequencies do not rise: $frequency Hz follows [lindex $frequencies end] Hz"
        }
        lappend frequencies $frequency
        lappend resistances $resistance
    }

    # a passive network in equilibrium has no negative Re(Z), so one voids the run
    set greatest [tcl::mathfunc::max {*}$resistances]
    if {!($greatest > 0)} {
        error "Re(Z) is nowhere above 0 ohm"
    }
    foreach frequency $frequencies resistance $resistances {
        if {$resistance < -1e-9 * $greatest} {
            error [format "Re(Z) is negative at %.6g Hz (%.6g ohm)" $frequency $resistance]
        }
    }
    if {[lindex $frequencies 0] > $from * (1 + 1e-6) || [lindex $frequencies end] < $to * (1 - 1e-6)} {
        error [format "noise rows from %.6g Hz to %.6g Hz do not cover the band %.6g Hz to %.6g Hz" \
                [lindex $frequencies 0] [lindex $frequencies end] $from $to]
    }

    # trapezoids cut at the band edges
    set low [expr {max($from, [lindex $frequencies 0])}]
    set high [expr {min($to, [lindex $frequencies end])}]
    set integral 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            r0 [lrange $resistances 0 end-1] r1 [lrange $resistances 1 end] {
        set left [expr {max($f0, $low)}]
        set right [expr {min($f1, $high)}]
        if {$right <= $left} {
            continue
        }
        set slope [expr {($r1 - $r0) / double($f1 - $f0)}]
        set leftValue [expr {$r0 + $slope * ($left - $f0)}]
        set rightValue [expr {$r0 + $slope * ($right - $f0)}]
        set integral [expr {$integral + 0.5 * ($leftValue + $rightValue) * ($right - $left)}]
    }
    set power [expr {4 * $boltzmann * $kelvin * $integral}]
    return [dict create vn_uv [expr {1e6 * sqrt(max($power, 0.0))}] rout_ohm [expr {double([lindex $resistances 0])}]]
}

# ------------------------------------------------------------------------------
# Feedthrough
# ------------------------------------------------------------------------------

# Deviation of values from held over the samples at or after start. Returns
# deviation (signed, of greatest magnitude, the first on a tie), at (its
# time), up (the greatest rise, 0 if none) and down (the magnitude of the
# greatest fall, 0 if none).
proc ::ocodacsizer::measure::glitch {times values start held} {
    if {[llength $times] != [llength $values]} {
        error "glitch needs samples of time and value, equal in count"
    }
    Number "glitch start" $start
    Number "held value" $held
    set instants {}
    set deviations {}
    foreach time $times value $values {
        Number "glitch time" $time
        Number "glitch value" $value
        if {$time >= $start} {
            lappend instants $time
            lappend deviations [expr {$value - $held}]
        }
    }
    if {![llength $deviations]} {
        error [format "no sample lies at or after %.6g s" $start]
    }
    lassign [worst $deviations] index deviation
    return [dict create deviation $deviation at [expr {double([lindex $instants $index])}] \
            up [expr {max(0.0, [tcl::mathfunc::max {*}$deviations])}] \
            down [expr {max(0.0, -[tcl::mathfunc::min {*}$deviations])}]]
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

# Figures of a ripple run from ripple.txt (frequency, gain from VDDA to VOUT)
proc ::ocodacsizer::measure::RippleFigures {folder} {
    return [rejection [readColumns [file join $folder ripple.txt] 2]]
}

# Figures of a noise run from noise.txt (frequency, Re(Zout) with 1 A
# driven into VOUT): vn_uv over from to to, and rout_kohm
proc ::ocodacsizer::measure::NoiseFigures {folder celsius from to} {
    set result [noiseIntegral [readColumns [file join $folder noise.txt] 2] $celsius $from $to]
    return [dict create vn_uv [dict get $result vn_uv] rout_kohm [expr {1e-3 * [dict get $result rout_ohm]}]]
}

# Figures of a feedthrough run from feedthrough.txt (time, VOUT, VREFH):
# the glitch of VOUT after start against its value at start, in LSB of
# VREFH / codes.
proc ::ocodacsizer::measure::FeedthroughFigures {folder codes start} {
    namedCode $codes 0
    set rows [readColumns [file join $folder feedthrough.txt] 3]
    set times [lmap row $rows {lindex $row 0}]
    set vout [lmap row $rows {lindex $row 1}]
    set lsb [expr {[lindex $rows 0 2] / double($codes)}]
    if {!($lsb > 0)} {
        error "feedthrough.txt gives VREFH [lindex $rows 0 2] V, not above 0"
    }
    Number "feedthrough start" $start
    set held [interpolate $times $vout $start]
    set result [glitch $times $vout $start $held]
    return [dict create \
            glitch_lsb      [expr {abs([dict get $result deviation]) / $lsb}] \
            glitch_up_lsb   [expr {[dict get $result up] / $lsb}] \
            glitch_down_lsb [expr {[dict get $result down] / $lsb}] \
            glitch_at_us    [expr {1e6 * [dict get $result at]}]]
}

# Figures of a load timing run. The deck writes events.txt (from-code,
# to-code, expect, lead), finals.txt (code, final VOUT) and loadtiming.txt
# (time, VOUT, LOAD at its pin, VCCD of the bus, VREFH, then columns that
# are not read). Event k is judged window after the k-th fall of LOAD
# through half VCCD: VOUT must lie at the final value of from-code when
# expect is 0 (hold) and of to-code when it is 1 (setup). Returns the
# greatest error in LSB of VREFH / codes of each kind and the error of
# every event.
proc ::ocodacsizer::measure::LoadtimingFigures {folder codes window} {
    namedCode $codes 0
    Number "load timing window" $window
    if {!($window > 0)} {
        error "load timing window $window s is not above 0"
    }

    # events and final values
    set events [readColumns [file join $folder events.txt] 4]
    set finals [dict create]
    foreach row [readColumns [file join $folder finals.txt] 2] {
        lassign $row code value
        if {$code != round($code)} {
            error "finals.txt code $code is not a whole number"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $finals $code] && abs([dict get $finals $code] - $value) > 1e-9} {
            error "finals.txt gives code $code twice, as [dict get $finals $code] V and $value V"
        }
        dict set finals $code $value
    }

    # waveforms
    set rows [readColumns [file join $folder loadtiming.txt] 5 1]
    set times [lmap row $rows {lindex $row 0}]
    set vout [lmap row $rows {lindex $row 1}]
    set load [lmap row $rows {lindex $row 2}]
    set half [expr {[lindex $rows 0 3] / 2.0}]
    set lsb [expr {[lindex $rows 0 4] / double($codes)}]
    if {!($half > 0)} {
        error "loadtiming.txt gives the bus VCCD [lindex $rows 0 3] V, not above 0"
    }
    if {!($lsb > 0)} {
        error "loadtiming.txt gives VREFH [lindex $rows 0 4] V, not above 0"
    }

    # error of every event after its LOAD fall
    set errors [dict create 0 {} 1 {}]
    set figures [dict create]
    set first 0
    set number 0
    foreach event $events {
        incr number
        lassign $event fromCode toCode expect
        if {$expect != 0 && $expect != 1} {
            error "events.txt event $number expects '$expect', not 0 or 1"
        }
        set expect [expr {int($expect)}]
        set code [expr {$expect ? $toCode : $fromCode}]
        if {$code != round($code)} {
            error "events.txt event $number names code $code, not a whole number"
        }
        set code [expr {int(round($code))}]
        if {![dict exists $finals $code]} {
            error "finals.txt has no final value of code $code"
        }

        # the search starts past the sample after the previous fall, so that
        # fall cannot be found again
        set fall [crossing [lrange $times $first end] [lrange $load $first end] $half fall [lindex $times $first]]
        if {$fall eq ""} {
            error "LOAD falls [expr {$number - 1}] times, fewer than the [llength $events] events"
        }
        while {$first < [llength $times] && [lindex $times $first] <= $fall} {
            incr first
        }

        set instant [expr {$fall + $window}]
        if {$instant > [lindex $times end]} {
            error [format "event %d is judged at %.6g s, after the last sample at %.6g s" \
                    $number $instant [lindex $times end]]
        }
        set value [interpolate $times $vout $instant]
        set miss [expr {abs($value - [dict get $finals $code]) / $lsb}]
        dict lappend errors $expect $miss
        dict set figures event${number}_lsb $miss
    }

    foreach expect {0 1} kind {hold setup} {
        if {![llength [dict get $errors $expect]]} {
            error "events.txt holds no $kind event (expect $expect)"
        }
    }
    set result [dict create \
            hold_error_lsb  [expr {abs([lindex [worst [dict get $errors 0]] 1])}] \
            setup_error_lsb [expr {abs([lindex [worst [dict get $errors 1]] 1])}]]
    return [dict merge $result $figures]
}

# Prints name = value lines.
proc ::ocodacsizer::measure::report {figures} {
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

# Run as a post script: tclsh lib/measure.tcl MODE ARGS, in the project's
# root with SIGNOFF_DIR set to the run folder and SIGNOFF_TEMP to the run's
# temperature in degrees C. The linearity, settling, feedthrough and
# loadtiming modes take the code count from the codes.txt of their decks.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[catch {
        switch -- [lindex $argv 0] {
            linearity {
                set codes [::ocodacsizer::measure::codeCount $folder]
                ::ocodacsizer::measure::report [::ocodacsizer::measure::LinearityFigures $folder $codes]
            }
            settling {
                set window [lindex $argv 1]
                set codes [::ocodacsizer::measure::codeCount $folder]
                set steps [lmap step $::ocodacsizer::measure::settleSteps {
                    list [lindex $step 0] [::ocodacsizer::measure::namedCode $codes [lindex $step 1]]
                }]
                set figures [::ocodacsizer::measure::SettlingFigures $folder $codes $steps $window]
                set full [expr {max([dict get $figures rise], [dict get $figures fall])}]
                set mid [expr {max([dict get $figures rise_mid], [dict get $figures fall_mid])}]
                dict for {name value} $figures {
                    puts [format "%s_us = %.6g" $name [expr {1e6 * $value}]]
                }
                puts [format "settle_us = %.6g" [expr {1e6 * $full}]]
                puts [format "settle_mid_us = %.6g" [expr {1e6 * $mid}]]
            }
            ripple {
                ::ocodacsizer::measure::report [::ocodacsizer::measure::RippleFigures $folder]
            }
            noise {
                if {![info exists ::env(SIGNOFF_TEMP)]} {
                    error "SIGNOFF_TEMP is not set, so the noise temperature is unknown"
                }
                ::ocodacsizer::measure::report [::ocodacsizer::measure::NoiseFigures $folder \
                        $::env(SIGNOFF_TEMP) [lindex $argv 1] [lindex $argv 2]]
            }
            feedthrough {
                ::ocodacsizer::measure::report [::ocodacsizer::measure::FeedthroughFigures $folder \
                        [::ocodacsizer::measure::codeCount $folder] [lindex $argv 1]]
            }
            loadtiming {
                ::ocodacsizer::measure::report [::ocodacsizer::measure::LoadtimingFigures $folder \
                        [::ocodacsizer::measure::codeCount $folder] [lindex $argv 1]]
            }
            default {
                error "usage: measure.tcl linearity | settling WINDOW | ripple | noise FROM TO\
                        | feedthrough START | loadtiming WINDOW"
            }
        }
    } message]} {
        puts stderr "measure: error: $message"
        exit 1
    }
}
