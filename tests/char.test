# ------------------------------------------------------------------------------
# char.test     tests of the characterisation module and its coefficients
# ------------------------------------------------------------------------------
#
# The coefficient tests read build/char/sky130A.tcl and its logs, which
# make char writes before the tests run.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::char

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set charFile [file join $::projectRoot build char sky130A.tcl]
set logFolder [file join $::projectRoot build char logs]

proc char {command args} {
    return [::ocodacsizer::char::$command {*}$args]
}

proc coefficient {args} {
    return [::ocodacsizer::char::value $::built {*}$args]
}

# 1 when value lies within a relative tolerance of target, else both
proc within {value target tolerance} {
    if {abs($value / $target - 1) <= $tolerance} {
        return 1
    }
    return [list $value $target]
}

# The logs of the last characterisation, keyed by run.
proc builtLogs {} {
    set logs [dict create]
    foreach path [lsort [glob -nocomplain -directory $::logFolder *.log]] {
        dict set logs [file rootname [file tail $path]] [ReadFile $path]
    }
    if {![dict size $logs]} {
        error "no logs in $::logFolder (make char writes them)"
    }
    return $logs
}

if {[catch {char load $charFile} built]} {
    set built {}
    puts "char.test: $built"
}

# ------------------------------------------------------------------------------
# Line and spread
# ------------------------------------------------------------------------------

test char-line-fit {a line fit gives slope and intercept} -body {
    lmap value [char fitLine {{1 10.0} {2 12.0} {4 16.0}}] {format %.9g $value}
} -result {2 8}

test char-line-order {a line fit gives the same in any order} -body {
    expr {[char fitLine {{4 16.5} {1 10.0} {2 11.8}}] eq [char fitLine {{1 10.0} {2 11.8} {4 16.5}}]}
} -result 1

test char-line-one-length {a line fit at one length fails} -body {
    char fitLine {{2 10.0} {2 10.5} {2 9.5}}
} -returnCodes error -match glob -result {*two or more lengths, got 1}

test char-spread {mean and relative sample spread} -body {
    lmap value [char spread {9.0 10.0 11.0}] {format %.6g $value}
} -result {10 0.1}

test char-spread-one {a spread of one value fails} -body {
    char spread {10.0}
} -returnCodes error -match glob -result {*two or more values, got 1}

# ------------------------------------------------------------------------------
# Square fit
# ------------------------------------------------------------------------------

# Exact capacitance of squares, C = area (side + edge)^2
proc squarePoints {area edge sides} {
    lmap side $sides {list $side [expr {$area * ($side + $edge) ** 2}]}
}

test char-square-fit {a square fit returns the area and edge terms} -body {
    lmap value [char fitSquare [squarePoints 1.5e-15 0.2 {5 10 20}]] {format %.9g $value}
} -result {1.5e-15 0.2}

test char-square-order {a square fit gives the same terms in the reverse order} -body {
    lmap value [char fitSquare [lreverse [squarePoints 1.5e-15 0.2 {5 10 20}]]] {format %.9g $value}
} -result {1.5e-15 0.2}

test char-square-garbled {a square with a word for its capacitance fails} -body {
    char fitSquare {{5 5.3e-14} {10 wide}}
} -returnCodes error -result {square point '10 wide' is not {side C} with C above 0}

# ------------------------------------------------------------------------------
# Mismatch fit
# ------------------------------------------------------------------------------

# Exact spreads of units with head and body terms of 2 % um and 6 % sqrt(um)
proc mismatchPoints {body head sizes} {
    set points {}
    foreach {width length} $sizes {
        set rBody [expr {325.0 * $length / $width}]
        set rHead [expr {350.0 / $width}]
        set total [expr {$rBody + $rHead}]
        set sigma [expr {sqrt(($body * $rBody / $total) ** 2 / ($width * $length) + ($head * $rHead / $total) ** 2 / $width)}]
        lappend points [list $width $length $rBody $rHead $sigma]
    }
    return $points
}

test char-mismatch-hand {the fit returns the terms of exact spreads} -body {
    lassign [char fitMismatch [mismatchPoints 0.02 0.06 {0.35 1 0.35 4 2.85 1 2.85 4 5.73 2}]] body head
    list [within $body 0.02 1e-9] [within $head 0.06 1e-9]
} -result {1 1}

test char-mismatch-order {unequal spreads in both orders give the same terms} -body {
    set points [mismatchPoints 0.02 0.06 {0.35 1 0.69 2 1.41 4 2.85 1 5.73 4}]
    set scaled {}
    foreach point $points factor {1.08 0.93 1.02 0.97 1.05} {
        lset point 4 [expr {[lindex $point 4] * $factor}]
        lappend scaled $point
    }
    set forward [char fitMismatch $scaled]
    set backward [char fitMismatch [lreverse $scaled]]
    list [expr {$forward eq $backward}] [expr {$forward ne [char fitMismatch $points]}]
} -result {1 1}

test char-mismatch-one-size {a fit fed one size only fails} -body {
    char fitMismatch [mismatchPoints 0.02 0.06 {2.85 2}]
} -returnCodes error -match glob -result {*two or more body-to-head shapes, got 1}

test char-mismatch-same-shape {a fit fed one size twice fails} -body {
    set points [mismatchPoints 0.02 0.06 {2.85 2}]
    char fitMismatch [list [lindex $points 0] [lindex $points 0]]
} -returnCodes error -match glob -result {*two or more body-to-head shapes, got 1}

test char-mismatch-garbled {a point with a word for a spread fails} -body {
    char fitMismatch {{2.85 2 200 100 wide} {0.35 1 900 1000 0.04}}
} -returnCodes error -match glob -result {*not above 0}

test char-mismatch-short {a point with four values fails} -body {
    char fitMismatch {{2.85 2 200 100} {0.35 1 900 1000 0.04}}
} -returnCodes error -match glob -result {mismatch point '2.85 2 200 100' is not*}

test char-mismatch-negative {spreads that need a negative head term fail} -body {
    set points [mismatchPoints 0.02 0.0 {0.35 1 5.73 4}]
    lset points 0 4 [expr {[lindex $points 0 4] * 0.7}]
    char fitMismatch $points
} -returnCodes error -match glob -result {*must be above 0}

# ------------------------------------------------------------------------------
# Supply ends and model lines
# ------------------------------------------------------------------------------

test char-ends {ends are the least and greatest over the corners} -body {
    char ends $spec
} -result {vdda {3.0 3.6} vccd {1.6 1.95} temp {-40 100} vddaNominal 3.3}

test char-ends-order {corners in the reverse order give the same ends} -body {
    set corners [dict get $spec corners]
    set reversed [dict create]
    foreach name [lreverse [dict keys $corners]] {
        dict set reversed $name [dict get $corners $name]
    }
    expr {[char ends [dict replace $spec corners $reversed]] eq [char ends $spec]}
} -result 1

test char-ends-no-vccd {a corner without vccd fails} -body {
    set copy $spec
    char ends [dict set copy corners ss_hot params {vrefh 1.0}]
} -returnCodes error -result {corner ss_hot has no vccd parameter}

test char-ends-garbled {a corner voltage that is no number fails} -body {
    set copy $spec
    char ends [dict set copy corners tt vdd three]
} -returnCodes error -match glob -result {*vdda = 'three' is not a number}

test char-models-high {a high passive corner takes the high resistor files} -body {
    set lines [join [char modelLines sky130A [dict get $spec corners ss_hot]] \n]
    list [string match *parameters_res_high.spice* $lines] [string match *res_high__cap_high.spice* $lines] \
         [string match *parameters_res_nom* $lines] [string match *parameters_fet_ss.spice* $lines]
} -result {1 1 0 1}

test char-models-mismatch {the mismatch section switches mismatch on} -body {
    set lines [char modelLines sky130A [dict get $spec corners tt] 1]
    list [expr {".param MC_MM_SWITCH=1" in $lines}] [expr {".param MC_MM_SWITCH=0" in $lines}]
} -result {1 0}

test char-models-half {res high with cap typical fails} -body {
    char modelLines sky130A [dict create name odd process ss res high]
} -returnCodes error -match glob -result {*must both be low or high}

test char-models-process {an unknown process fails} -body {
    char modelLines sky130A [dict create name odd process xx]
} -returnCodes error -match glob -result {*process 'xx' is not*}

test char-models-nokit {a kit named nokit fails} -body {
    char modelLines nokit [dict get $spec corners tt]
} -returnCodes error -match glob -result {kit 'nokit' has no model library*}

test char-decks {one run per corner and per resistor size} -body {
    set jobs [char decks $spec $::projectRoot]
    list [dict size $jobs] [lsort [lsearch -all -inline [dict keys $jobs] char_*]] \
         [llength [lsearch -all [dict keys $jobs] mm_*]] \
         [llength [lsort -unique [regexp -all -inline {seed=\d+} [dict values $jobs]]]]
} -result {20 {char_ff_cold char_fs_cold char_sf_hot char_ss_hot char_tt} 15 15}

# ------------------------------------------------------------------------------
# Reduction of the logs
# ------------------------------------------------------------------------------

test char-reduce-missing {a log that lacks a figure fails with the deck and name} -body {
    set logs [builtLogs]
    dict set logs char_tt [regsub -line {^rdc_0p35_1 = .*$} [dict get $logs char_tt] ""]
    char reduce $spec $logs
} -returnCodes error -result {deck char_tt printed no rdc_0p35_1}

test char-reduce-garbled {a garbled figure fails with its line} -body {
    set logs [builtLogs]
    dict set logs char_ss_hot [regsub -line {^(ron_n_w1_gcorner_t5) = .*$} [dict get $logs char_ss_hot] {\1 = 2.6e3.1}]
    char reduce $spec $logs
} -returnCodes error -result {deck char_ss_hot: cannot read 'ron_n_w1_gcorner_t5 = 2.6e3.1'}

test char-reduce-mim-missing {a corner log without the 10 um square fails} -body {
    set logs [builtLogs]
    dict set logs char_ff_cold [regsub -line {^cmim_s10 = .*$} [dict get $logs char_ff_cold] ""]
    char reduce $spec $logs
} -returnCodes error -result {deck char_ff_cold printed no cmim_s10}

test char-reduce-mismatch-count {a mismatch log short of one unit fails} -body {
    set logs [builtLogs]
    dict set logs mm_2p85_2 [regsub -line {^rmm_999 = .*$} [dict get $logs mm_2p85_2] ""]
    char reduce $spec $logs
} -returnCodes error -result {deck mm_2p85_2 printed no rmm_999}

test char-reduce-run-missing {a missing run fails} -body {
    char reduce $spec [dict remove [builtLogs] mm_0p35_1]
} -returnCodes error -result {run mm_0p35_1 has no log}

# Leaves of a coefficient dictionary, one {coefficient device size leaf} each
proc leaves {coefficients} {
    set result {}
    dict for {coefficient devices} $coefficients {
        dict for {device sizes} $devices {
            dict for {size leaf} $sizes {
                lappend result [list $coefficient $device $size $leaf]
            }
        }
    }
    return $result
}

test char-reduce-same {the built logs reduce to the built coefficients} -body {
    set fresh [leaves [char reduce $spec [builtLogs]]]
    list [llength $fresh] [expr {$fresh eq [leaves [dict get $built coefficients]]}]
} -result {125 1}

# ------------------------------------------------------------------------------
# Coefficients against the kit by hand
# ------------------------------------------------------------------------------
# Kit values used by hand: sheet resistance 325 ohm/sq (res low -48, high
# +45), head 345.8312 ohm sq times 1 -/+ 0.125 at res low and high, body
# width bias -0.001 um plus 2e6 sw_polycd (ss +5.5 nm, ff -5.5 nm), head
# width bias +0.1558 um, length bias +0.247 um, tc1 0.514e-3 and tc2
# 1.22e-6 about 30 C, and mismatch terms of 2.06 % um (body) and
# 6.3 % sqrt(um) (head).

proc bodyHand {width sheet bias temp} {
    set factor [expr {1 + 0.514e-3 * ($temp - 30) + 1.22e-6 * ($temp - 30) ** 2}]
    return [expr {$sheet * $factor / ($width - 0.001 + $bias)}]
}

test char-hand-sheet {body sheet resistance of the 2.85 um unit at tt} -body {
    within [coefficient rsheet res_high_po 2.85 tt] [expr {[bodyHand 2.85 325.0 0 27] * 2.85}] 0.003
} -result 1

test char-hand-head {head resistance of the 2.85 um unit at tt} -body {
    set head [expr {345.8312 / (2.849 + 0.1558) + 0.247 * [bodyHand 2.85 325.0 0 27]}]
    within [coefficient rhead res_high_po 2.85 tt] $head 0.005
} -result 1

test char-hand-ratio {body ratios of the 2.85 um unit at ss_hot and ff_cold} -body {
    set typical [bodyHand 2.85 325.0 0 27]
    list [within [coefficient rbodyRatio res_high_po 2.85 ss_hot] [expr {[bodyHand 2.85 370.0 0.011 100] / $typical}] 0.005] \
         [within [coefficient rbodyRatio res_high_po 2.85 ff_cold] [expr {[bodyHand 2.85 277.0 -0.011 -40] / $typical}] 0.005]
} -result {1 1}

test char-hand-head-ratio {head ratio of the 0.35 um unit at ss_hot is the kit's 1.125 and more} -body {
    set ratio [coefficient rheadRatio res_high_po 0.35 ss_hot]
    expr {$ratio > 1.08 && $ratio < 1.16 ? "inside" : $ratio}
} -result inside

# The measured spread of 1000 units carries about 2.2 % of error of its own.
test char-hand-mismatch {spread of the 2.85 um by 2 um unit against the kit's terms} -body {
    set rBody [expr {[bodyHand 2.85 325.0 0 27] * (2 + 0.247)}]
    set rHead [expr {345.8312 / (2.849 + 0.1558)}]
    set sigma [expr {sqrt((0.0206 * $rBody) ** 2 / (2.85 * 2) + (0.063 * $rHead) ** 2 / 2.85) / ($rBody + $rHead)}]
    within [coefficient rsigma res_high_po 2.85x2 tt] $sigma 0.08
} -result 1

test char-fit-sizes {the fitted terms give every measured spread within 10 %} -body {
    set body [coefficient amatch res_high_po body tt]
    set head [coefficient amatch res_high_po head tt]
    set off {}
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        foreach length {1 2 4} {
            set rBody [expr {[coefficient rbody res_high_po $width tt] * $length}]
            set rHead [coefficient rhead res_high_po $width tt]
            set total [expr {$rBody + $rHead}]
            set predicted [expr {sqrt(($body * $rBody / $total) ** 2 / ($width * $length) + ($head * $rHead / $total) ** 2 / $width)}]
            set measured [coefficient rsigma res_high_po ${width}x$length tt]
            if {abs($predicted / $measured - 1) > 0.1} {
                lappend off "${width}x$length"
            }
        }
    }
    set off
} -result {}

# MIM area capacitance in F/um2 and side growth in um of a cap file of the
# kit, at the corner_factor that a section of its library sets. Every
# section of the sky130A library sets corner_factor=1, and every section
# but mc sets MC_PR_SWITCH=0, which leaves out the Monte Carlo term. Both
# are read from the section of the corner rather than assumed.
proc kitMim {capFile section} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set library [ReadFile [file join $folder sky130.lib.spice]]
    if {![regexp -- "\n\\.lib $section\n(.*?)\n\\.endl $section" $library -> body]} {
        error "kit library has no section $section"
    }
    if {![regexp -line {^\.param MC_PR_SWITCH=0$} $body]} {
        error "section $section does not set MC_PR_SWITCH=0"
    }
    if {![regexp -line {^\.param corner_factor=(\S+)$} $body -> factor]} {
        error "section $section sets no corner_factor"
    }
    set text [ReadFile [file join $folder continuous $capFile]]
    set kit [dict create]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp -line "^\\.param $name = \\{(\\S+)\\+corner_factor\\*(\\S+)\\}" $text -> base step]} {
            error "$capFile has no $name of the form {base+corner_factor*step}"
        }
        dict set kit $name [expr {$base + $factor * $step}]
    }
    return [list [dict get $kit sw_cap_mim_ca] [expr {1e6 * [dict get $kit sw_cap_mim_dw]}]]
}

test char-hand-mim {MIM area and edge terms at tt and ff_cold against the kit} -body {
    set result {}
    foreach {corner capFile section} {tt parameters_cap_nom.spice tt ff_cold parameters_cap_low.spice ff} {
        lassign [kitMim $capFile $section] area edge
        lappend result [within [coefficient cmimArea cap_mim_m3_1 fit $corner] $area 0.01] \
                [expr {abs([coefficient cmimEdge cap_mim_m3_1 fit $corner] - $edge) <= 0.01 ? 1 : $edge}]
    }
    set result
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Coefficients against a second method
# ------------------------------------------------------------------------------

test char-ron-slope {on-resistance at the middle tap against the slope of a sweep} -body {
    within [coefficient ron nfet_g5v0d10v5 1x0.5 tt 3.3 0.5] [coefficient ronSlope nfet_g5v0d10v5 1x0.5 tt 3.3 0.5] 0.01
} -result 1

test char-ron-width {on-resistance halves from 1 um to 2 um} -body {
    within [coefficient ron nfet_g5v0d10v5 1x0.5 tt 3.3 0.5] [expr {2 * [coefficient ron nfet_g5v0d10v5 2x0.5 tt 3.3 0.5]}] 0.1
} -result 1

test char-ron-tap {on-resistance rises from the 0 V tap to the 1.0 V tap} -body {
    expr {[coefficient ron nfet_g5v0d10v5 1x0.5 ss_hot 3.0 1] > 1.3 * [coefficient ron nfet_g5v0d10v5 1x0.5 ss_hot 3.0 0]}
} -result 1

test char-qinj-integral {injected charge against the integral of the switch current} -body {
    set charge [coefficient qinj nfet_g5v0d10v5 1x0.5 tt 3.3 0.5]
    list [expr {$charge < 0}] [within $charge [coefficient qinjIntegral nfet_g5v0d10v5 1x0.5 tt 3.3 0.5] 0.01]
} -result {1 1}

set secondRun {}
proc secondRun {} {
    if {$::secondRun ne ""} {
        return $::secondRun
    }
    set corner [dict get $::spec corners fs_cold]
    dict set corner name fs_cold
    set lines [list "* char_second  second simulation at fs_cold"]
    lappend lines {*}[char modelLines sky130A $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdda=[dict get $corner vdd] vccd=[dict get $corner params vccd] vrefh=1.0"
    lappend lines ".include [file join $::projectRoot tests cases char_second.sp]" ".end" ""
    set folder [scratchDir]
    set logs [::ocodacsizer::spicerun::run [dict create second [join $lines \n]] $folder 1]
    file delete -force $folder
    set ::secondRun [::ocodacsizer::spicerun::parse second [dict get $logs second]]
    return $::secondRun
}

test char-second-drive {drive currents at fs, -40 C, 1.6 V and 3.6 V from a plain run} -body {
    set second [secondRun]
    list [within [coefficient idrive nfet_g5v0d10v5 1x0.5 fs -40 1.6 3.6] [dict get $second second_ng5] 0.001] \
         [within [coefficient idrive pfet_g5v0d10v5 1x0.5 fs -40 1.6 3.6] [dict get $second second_pg5] 0.001]
} -result {1 1}

test char-second-cap {gate and junction capacitance from the charge of a ramp} -body {
    set second [secondRun]
    list [within [coefficient cgate nfet_g5v0d10v5 4x0.5 fs_cold 3.6] [dict get $second second_cgate] 0.03] \
         [within [coefficient cjunction nfet_g5v0d10v5 4x0.5 fs_cold 3.6] [dict get $second second_cjunction] 0.03]
} -result {1 1}

test char-drive-ratio {the level-shifter strength ratio is least at fs, -40 C, 1.6 V and 3.6 V} -body {
    set least {}
    foreach section {tt ss ff sf fs} {
        foreach temp {-40 100} {
            foreach vccd {1.6 1.95} {
                foreach vdda {3.0 3.6} {
                    set ratio [expr {[coefficient idrive nfet_g5v0d10v5 1x0.5 $section $temp $vccd $vdda]
                            / [coefficient idrive pfet_g5v0d10v5 1x0.5 $section $temp $vccd $vdda]}]
                    if {$least eq "" || $ratio < [lindex $least 0]} {
                        set least [list $ratio $section $temp $vccd $vdda]
                    }
                }
            }
        }
    }
    lrange $least 1 end
} -result {fs -40 1.6 3.6}

# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

test char-file-stamp {the file names the ngspice version and the kit} -body {
    list [string match ngspice-* [dict get $built stamp ngspice]] \
         [expr {[dict get $built stamp kit] eq [file join $::env(PDK_ROOT) sky130A]}]
} -result {1 1}

test char-value-missing {asking for a size that was not measured fails} -body {
    char value $built rsheet res_high_po 3.0 tt
} -returnCodes error -result {characterisation has no rsheet res_high_po 3 tt (3 is missing)}

test char-load-missing {a missing coefficient file fails} -body {
    char load [file join $::projectRoot tests cases char_absent.tcl]
} -returnCodes error -match glob -result {characterisation file *char_absent.tcl not found*}

test char-load-garbled {a garbled coefficient file fails} -body {
    char load [file join $::projectRoot tests cases char_garbled.tcl]
} -returnCodes error -match glob -result {characterisation file *char_garbled.tcl: *}

test char-load-incomplete {a coefficient file without coefficients fails} -body {
    char load [file join $::projectRoot tests cases char_incomplete.tcl]
} -returnCodes error -match glob -result {*no entry coefficients}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc badCharacterise {args} {
    set out [file join [scratchDir] char]
    file mkdir $out
    set channel [open [file join $out sky130A.tcl] w]
    puts $channel "set char {earlier}"
    close $channel
    lassign [runTool characterise {*}$args -out $out] code output errors
    set same [expr {[ReadFile [file join $out sky130A.tcl]] eq "set char {earlier}\n"}]
    set stages [glob -nocomplain -tails -directory [file dirname $out] *.stage*]
    file delete -force [file dirname $out]
    return [list $code [llength [split [string trimright $errors \n] \n]] $same $stages $errors]
}

test char-cli-nokit {characterise with kit nokit fails and keeps the earlier file} -body {
    lassign [badCharacterise -spec [file join $::projectRoot tests cases spec_nokit.tcl]] code lines same stages errors
    list $code $lines $same $stages [string match "ocodacsizer: error: *nokit*" $errors]
} -result {1 1 1 {} 1}

test char-cli-jobs {characterise with -j 0 fails} -body {
    lassign [badCharacterise -j 0] code lines same stages errors
    list $code $lines $same $stages [string match "*-j '0'*" $errors]
} -result {1 1 1 {} 1}

test char-cli-jobs-word {characterise with -j of a word fails} -body {
    lassign [badCharacterise -j many] code lines same stages errors
    list $code $lines $same $stages [string match "*-j 'many'*" $errors]
} -result {1 1 1 {} 1}

cleanupTests
