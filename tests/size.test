# ------------------------------------------------------------------------------
# size.test     tests of the sizing equations and the unit choice
# ------------------------------------------------------------------------------
#
# The sizing reads build/char/sky130A.tcl, which make char writes before the
# tests run.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::char
package require ocodacsizer::size
package require ocodacsizer::output

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
if {[catch {::ocodacsizer::char::load [file join $::projectRoot build char sky130A.tcl]} char]} {
    puts "size.test: $char"
    set char {}
}

proc size {command args} {
    return [::ocodacsizer::size::$command {*}$args]
}

proc within {value target tolerance} {
    if {abs($value / $target - 1) <= $tolerance} {
        return 1
    }
    return [list $value $target]
}

# one sizing of the default specification serves several tests
set sized {}
proc sized {} {
    if {$::sized eq ""} {
        set ::sized [size size $::spec $::char]
    }
    return $::sized
}

proc withEntry {name value} {
    set copy $::spec
    dict set copy sizing $name $value
    return $copy
}

# ------------------------------------------------------------------------------
# Picking
# ------------------------------------------------------------------------------

test size-pick-least {least of unequal values in both orders} -body {
    list [size pick least {{a 3.0} {b 1.5} {c 2.0}}] [size pick least {{c 2.0} {b 1.5} {a 3.0}}]
} -result {{b 1.5} {b 1.5}}

test size-pick-greatest {greatest of unequal values in both orders} -body {
    list [size pick greatest {{a 3.0} {b 1.5} {c 2.0}}] [size pick greatest {{c 2.0} {b 1.5} {a 3.0}}]
} -result {{a 3.0} {a 3.0}}

test size-pick-tie {a tie goes to the first key whatever the order} -body {
    list [size pick least {{y 1.0} {x 1.0}}] [size pick least {{x 1.0} {y 1.0}}]
} -result {{x 1.0} {x 1.0}}

test size-pick-empty {picking from nothing fails} -body {
    size pick least {}
} -returnCodes error -result {nothing to pick the least of}

test size-pick-garbled {picking a word fails} -body {
    size pick greatest {{a 1.0} {b high}}
} -returnCodes error -result {cannot pick the greatest of 'high' (b)}

# ------------------------------------------------------------------------------
# Equations against hand calculations
# ------------------------------------------------------------------------------

test size-hand-unit {unit resistance from the fit against the measured 2.85 um by 2 um unit} -body {
    within [size unitResistance $char 2.85 2 tt] [::ocodacsizer::char::value $char rdc res_high_po 2.85x2 tt] 0.005
} -result 1

test size-hand-spread {predicted unit spread against the spread of 1000 units} -body {
    within [size unitSpread $char 1.41 2] [::ocodacsizer::char::value $char rsigma res_high_po 1.41x2 tt] 0.1
} -result 1

test size-hand-ron {on-resistance halfway between two measured taps} -body {
    set low [::ocodacsizer::char::value $char ron nfet_g5v0d10v5 1x0.5 tt 3.3 0.5]
    set high [::ocodacsizer::char::value $char ron nfet_g5v0d10v5 1x0.5 tt 3.3 0.6]
    within [size ron $char 1 0.5 tt 3.3 0.55] [expr {($low + $high) / 2}] 1e-9
} -result 1

test size-ron-outside {a tap above the measured range fails} -body {
    size ron $char 1 0.5 tt 3.3 1.2
} -returnCodes error -match glob -result {tap voltage 1.2 V lies outside*}

test size-hand-thevenin {Thevenin resistance at mid-scale is a quarter of the string} -body {
    list [size thevenin 100.0 128 256] [size thevenin 100.0 255 256] [size thevenin 100.0 0 256]
} -result {6400.0 99.609375 0.0}

test size-hand-transfer {transfer resistance between two taps, in both orders} -body {
    list [size transfer 1.0 100 128 256] [size transfer 1.0 128 100 256]
} -result {50.0 50.0}

test size-closed-count {16 closed switches at mid-scale, 5 of them on the path} -body {
    set switches [size closedSwitches 128 16]
    set levels {}
    foreach level {1 2 3 4 5} {
        lappend levels [llength [lsearch -all -index 0 $switches $level]]
    }
    list [llength $switches] $levels [llength [lsearch -all -index 2 $switches 1]]
} -result {16 {8 4 2 1 1} 5}

test size-closed-taps {closed leaves sit on every other tap of the row} -body {
    lsort -integer [lmap switch [lsearch -all -inline -index 0 [size closedSwitches 128 16] 1] {lindex $switch 1}]
} -result {128 130 132 134 136 138 140 142}

test size-closed-reversed {an odd row reaches its tap through the complement lines} -body {
    set switches [size closedSwitches 150 16]
    list [lsort -integer [lmap switch [lsearch -all -inline -index 0 $switches 1] {lindex $switch 1}]] \
         [lindex [lsearch -inline -index 2 [lsearch -all -inline -index 0 $switches 1] 1] 1]
} -result {{144 146 148 150 152 154 156 158} 150}

# Path switch l holds R_th + (l - 1) R_on and R_th + l R_on, the others
# twice the transfer resistance of their tap: leaves at 130 to 142, level
# 2 at 132, 136 and 140, level 3 at 136.
test size-hand-ripple {ripple sum of the closed gates at mid-scale} -body {
    set unit 400.0
    set ohms 5000.0
    set gate 1e-15
    set sum [expr {10 * 64 * $unit + 25 * $ohms}]
    foreach tap {130 132 134 136 138 140 142 132 136 140 136} {
        set sum [expr {$sum + 2 * [size transfer $unit $tap 128 256]}]
    }
    set hand [expr {2 * acos(-1) * 1e5 * $gate / 2 * $sum}]
    lassign [size rippleGain $unit $ohms $gate 128 16 16 1e5] gain decibels
    list [within $gain $hand 1e-9] [within $decibels [expr {-20 * log10($hand)}] 1e-9]
} -result {1 1}

test size-hand-ripple-rough {ripple near 16 gates at the mid-scale Thevenin resistance} -body {
    lassign [size rippleGain 400.0 0.0 1e-15 128 16 16 1e5] gain
    within $gain [expr {2 * acos(-1) * 1e5 * 16 * 1e-15 * 64 * 400.0}] 0.05
} -result 1

test size-hand-settling {settling of a full-scale step is ln(510) time constants} -body {
    within [size settling 255 10e3 2e-12 0] [expr {log(510) * 10e3 * 2e-12}] 1e-12
} -result 1

test size-hand-noise {noise of 25 kohm at 27 C over 12.8 kHz} -body {
    within [size noise 25e3 27 12799] [expr {sqrt(4 * 1.380649e-23 * 300.15 * 25e3 * 12799)}] 1e-12
} -result 1

test size-hand-noise-value {the same noise is about 2.30 uV} -body {
    format %.2f [expr {1e6 * [size noise 25e3 27 12799]}]
} -result 2.30

test size-chain {a load 64 times the input takes three stages of 4} -body {
    lmap input [size chain 64e-15 1e-15 4] {format %.3g [expr {$input * 1e15}]}
} -result {1 4 16}

test size-chain-small {a load below the input takes one stage} -body {
    llength [size chain 0.5e-15 1e-15 4]
} -result 1

# ------------------------------------------------------------------------------
# Monte Carlo factors
# ------------------------------------------------------------------------------

test size-mc-inl {the 90th percentile of the worst of 40 is 3.4 to 3.8 mid-scale spreads} -body {
    set factors [size mcFactors 256 40 0.9 [dict get $spec sizing montecarlo seed] [dict get $spec sizing montecarlo sets]]
    set inl [dict get $factors inl]
    expr {$inl >= 3.4 && $inl <= 3.8 ? "inside" : $inl}
} -result inside

test size-mc-dnl {the DNL spread is the unit spread} -body {
    set factors [size mcFactors 256 40 0.9 [dict get $spec sizing montecarlo seed] [dict get $spec sizing montecarlo sets]]
    within [dict get $factors dnl] 1.0 0.05
} -result 1

test size-mc-median {the median worst of 40 lies below the 90th percentile} -body {
    set factors [size mcFactors 256 40 0.9 1 40]
    expr {[dict get $factors median] < [dict get $factors inl]}
} -result 1

# ------------------------------------------------------------------------------
# Level shifter and latch
# ------------------------------------------------------------------------------

# A dict with drive currents at three points, given as {section temp n p}.
proc driveDict {points} {
    set result [dict create]
    foreach point $points {
        lassign $point section temp nmos pmos
        dict set result coefficients idrive nfet_g5v0d10v5 1x0.5 $section $temp 1.6 3.6 $nmos
        dict set result coefficients idriveLogic nfet_g5v0d10v5 1x0.5 $section $temp 1.6 3.6 [expr {3 * $nmos}]
        dict set result coefficients idrive pfet_g5v0d10v5 1x0.5 $section $temp 1.6 3.6 $pmos
    }
    return $result
}

test size-shifter-least {the pull-down is sized on the least ratio in both orders} -body {
    set points {{tt -40 100e-6 200e-6} {fs -40 60e-6 240e-6} {sf 100 150e-6 100e-6}}
    set forward [size shifter [driveDict $points] [dict get $spec sizing]]
    set backward [size shifter [driveDict [lreverse $points]] [dict get $spec sizing]]
    list [dict get $forward pullDown width] [dict get $forward at] [expr {$forward eq $backward}]
} -result {4 {fs -40 1.6 3.6} 1}

test size-shifter-hand {the pull-down at the fs_cold ratio of the kit} -body {
    set shifter [size shifter $char [dict get $spec sizing]]
    set least [expr {[::ocodacsizer::char::value $char idrive nfet_g5v0d10v5 1x0.5 fs -40 1.6 3.6]
            / [::ocodacsizer::char::value $char idrive pfet_g5v0d10v5 1x0.5 fs -40 1.6 3.6]}]
    list [dict get $shifter at] [within [dict get $shifter pullDown width] [expr {2 * 0.5 / $least}] 0.01] \
         [expr {[dict get $shifter achieved] >= 2}]
} -result {{fs -40 1.6 3.6} 1 1}

test size-latch-clocked {the latch has a clocked feedback of the least widths, PMOS at the logic ratio} -body {
    set latch [size latch $char [dict get $spec sizing]]
    set beta [dict get $latch logicRatio]
    set least [dict get $spec sizing minimumWidth]
    lmap part {pass forward feedback output} {
        list $part [expr {[dict get $latch $part nmos width] == $least}] \
                [within [dict get $latch $part pmos width] [expr {$beta * $least}] 0.02]
    }
} -result {{pass 1 1} {forward 1 1} {feedback 1 1} {output 1 1}}

test size-shifter-missing {a dict without PMOS drive currents fails} -body {
    set partial [driveDict {{tt -40 100e-6 200e-6}}]
    dict unset partial coefficients idrive pfet_g5v0d10v5
    size shifter $partial [dict get $spec sizing]
} -returnCodes error -match glob -result {characterisation has no idrive pfet_g5v0d10v5*}

# ------------------------------------------------------------------------------
# Code path and output node
# ------------------------------------------------------------------------------

test size-chain-edge {a load of fanout input capacitances takes one stage, just past it two} -body {
    list [llength [size chain 4e-15 1e-15 4]] [llength [size chain 4.001e-15 1e-15 4]]
} -result {1 2}

test size-chain-parity {an odd or even parity adds a stage where the count has the other one} -body {
    list [llength [size chain 4.001e-15 1e-15 4 odd]] [llength [size chain 4.001e-15 1e-15 4 even]] \
         [llength [size chain 3e-15 1e-15 4 even]] [llength [size chain 3e-15 1e-15 4 odd]]
} -result {3 2 2 1}

test size-chain-parity-garbled {a parity other than odd or even fails} -body {
    size chain 4e-15 1e-15 4 three
} -returnCodes error -result {chain parity 'three' is not odd or even}

test size-buffer-load {LOAD's buffer drives the pass and clock gates of every latch} -body {
    set sized [sized]
    set latch [dict get $sized latch]
    set cgate [::ocodacsizer::char::value $char cgate nfet_g5v0d10v5 1x0.5 tt 3.3]
    set hand [expr {8 * ([dict get $latch pass pmos width] + [dict get $latch feedback nmos width]) * $cgate}]
    within [dict get $sized shifter buffer load] $hand 0.001
} -result 1

test size-leaf-odd {the leaf driver after its NAND2 inverts} -body {
    expr {[llength [dict get [sized] drivers leaf stages]] % 2}
} -result 1

# ------------------------------------------------------------------------------
# Delay stage and supply current
# ------------------------------------------------------------------------------

# Drive of a corner as the delay figures take it, with round numbers
proc roundDrive {} {
    return [dict create vdda 3.0 nLogic 300e-6 pLogic 150e-6 nShift 150e-6 cgate 2e-15 cjn 0.5e-15 cjp 0.5e-15]
}

test size-stage-hand {an inverter of 0.5/1 um into 10 fF, by hand} -body {
    # node 10 + 0.25 + 0.5 fF; fall 10.75f 1.5 / 150u, rise 10.75f 1.5 / 150u
    within [::ocodacsizer::size::StageDelay [roundDrive] {0.5 1} 10e-15 1.3] [expr {1.3 * 10.75e-15 * 1.5 / 150e-6}] 1e-9
} -result 1

test size-shifter-hand {a shifter of 3/0.5 um into 2 fF, by hand} -body {
    # node 1.5 + 1.25 + 2 fF; fall over 450u - 75u, rise over 75u
    set node 4.75e-15
    within [::ocodacsizer::size::ShifterDelay [roundDrive] {pullDown {width 3} pullUp {width 0.5}} 2e-15 1.0] \
            [expr {$node * 1.5 / 375e-6 + $node * 1.5 / 75e-6 / 2}] 1e-9
} -result 1

test size-delay-margin {every corner has holdFactor times the hold margin, and one grid step less does not} -body {
    set sized [sized]
    set entries [size entries $spec]
    set target [expr {[dict get $entries holdFactor] * [dict get $entries holdMargin]}]
    set least [lindex [lsort -real [lmap corner [dict keys [dict get $sized corners]] {dict get $sized corners $corner margin}]] 0]
    set smaller [dict get $sized delay]
    dict set smaller loadNmos [expr {[dict get $smaller loadNmos] - 0.01}]
    dict set smaller loadPmos [expr {round([dict get $sized logicRatio] * [dict get $smaller loadNmos] * 100) / 100.0}]
    set paths [::ocodacsizer::size::CodePaths $spec $char $entries [dict get $sized shifter] [dict get $sized latch] $smaller]
    set short [lindex [lsort -real [lmap corner [dict keys $paths] {dict get $paths $corner margin}]] 0]
    list [expr {$least >= $target}] [expr {$short < $target}]
} -result {1 1}

test size-delay-corner {the least predicted margin lies at the fast corner} -body {
    dict get [sized] predictions hold_margin corner
} -result ff_cold

test size-delay-setup {a setup limit below the added setup time fails clearly} -body {
    set sized [sized]
    set entries [size entries [withEntry setupLimit 1e-9]]
    ::ocodacsizer::size::delayStage $spec $char $entries [dict get $sized shifter] [dict get $sized latch]
} -returnCodes error -match glob -result {delay stage: * ns of added setup time at * exceeds setupLimit}

test size-delay-paths {the D path is the LOAD path plus the margin at every corner} -body {
    set wrong {}
    dict for {corner figures} [dict get [sized] corners] {
        if {abs([dict get $figures dPath] - [dict get $figures loadPath] - [dict get $figures margin]) > 1e-15} {
            lappend wrong $corner
        }
    }
    set wrong
} -result {}

# A dict with only the capacitor terms, at tt and ff_cold
proc mimDict {area edge} {
    set result [dict create]
    foreach corner {tt ff_cold} {
        dict set result coefficients cmimArea cap_mim_m3_1 fit $corner $area
        dict set result coefficients cmimEdge cap_mim_m3_1 fit $corner $edge
    }
    return $result
}

test size-capacitor-hand {0.2 pF at 2 fF/um2 and 0.15 um of growth takes a side of 9.85 um} -body {
    set capacitor [size outputCap [mimDict 2e-15 0.15] [dict get $spec sizing]]
    list [dict get $capacitor width] [dict get $capacitor length] [within [dict get $capacitor value] 0.2e-12 1e-6]
} -result {9.85 9.85 1}

test size-capacitor-grid {a capacitance just past a grid step takes the next step} -body {
    set entries [dict replace [dict get $spec sizing] outputCap 0.20001e-12]
    dict get [size outputCap [mimDict 2e-15 0.15] $entries] width
} -result 9.86

test size-capacitor-large {a capacitor beyond one cap_mim_m3_1 fails} -body {
    set entries [dict replace [dict get $spec sizing] outputCap 2e-12]
    size outputCap [mimDict 2e-15 0.15] $entries
} -returnCodes error -match glob -result {an output capacitor of 2e-12 F needs a side of * um, outside*}

test size-capacitor-missing {a dict without the capacitor terms fails} -body {
    size outputCap [driveDict {{tt -40 100e-6 200e-6}}] [dict get $spec sizing]
} -returnCodes error -match glob -result {characterisation has no cmimArea cap_mim_m3_1*}

test size-node-elements {the output node at ff_cold is the capacitor and the junctions that the netlist holds} -body {
    set sized [sized]
    set side [dict get $sized outputCap width]
    set mim [expr {[::ocodacsizer::char::value $char cmimArea cap_mim_m3_1 fit ff_cold]
            * ($side + [::ocodacsizer::char::value $char cmimEdge cap_mim_m3_1 fit ff_cold]) ** 2}]
    set junction [expr {0.5 * [::ocodacsizer::char::value $char cjunction nfet_g5v0d10v5 0.5x0.5 ff_cold 3.6]}]
    within [dict get $sized corners ff_cold bus] [expr {$mim + (3 * 4 + 16) * $junction}] 1e-6
} -result 1

# ------------------------------------------------------------------------------
# Unit choice
# ------------------------------------------------------------------------------

test size-unit-window {the chosen unit lies inside its window and meets the spread} -body {
    set sized [sized]
    set string [dict get $sized unit string]
    list [expr {$string >= [dict get $sized window lower] && $string <= [dict get $sized window upper]}] \
         [expr {[dict get $sized unit spread] <= [dict get $sized unit spreadLimit]}]
} -result {1 1}

test size-unit-above-window {the area-optimal unit lies above the window and is not picked} -body {
    set sized [sized]
    set optimal [dict get $sized areaOptimal]
    list [dict get $optimal inWindow] [expr {[dict get $optimal area] < [dict get $sized unit area]}] \
         [expr {[dict get $optimal width] != [dict get $sized unit width]}] \
         [expr {[dict get $optimal string] > [dict get $sized window upper]}]
} -result {0 1 1 1}

test size-unit-tighter-inl {a tighter INL limit picks a larger unit} -body {
    set tighter $spec
    dict set tighter limits inl_mc max 0.4
    set sizedTight [size size $tighter $char]
    list [expr {[dict get $sizedTight unit area] > [dict get [sized] unit area]}] \
         [expr {[dict get $sizedTight unit spread] < [dict get [sized] unit spread]}]
} -result {1 1}

test size-unit-corner-order {corners in the reverse order give the same sizing} -body {
    set corners [dict get $spec corners]
    set reversed [dict create]
    foreach name [lreverse [dict keys $corners]] {
        dict set reversed $name [dict get $corners $name]
    }
    set other [size size [dict replace $spec corners $reversed] $char]
    list [expr {[dict get $other unit] eq [dict get [sized] unit]}] \
         [expr {[dict get $other predictions] eq [dict get [sized] predictions]}]
} -result {1 1}

test size-predictions-meet {every binding prediction meets its limit with margin} -body {
    set sized [sized]
    set failing {}
    dict for {name entry} [dict get $sized predictions] {
        set value [dict get $entry value]
        set limit [dict get $entry limit]
        if {$limit eq "" || [dict exists $entry stretch]} {
            continue
        }
        set ok [expr {$name in {psrr hold_margin} ? $value >= $limit : $value <= $limit}]
        if {!$ok} {
            lappend failing $name
        }
    }
    set failing
} -result {}

test size-noise-band {the noise band ends at the 25 Hz Nyquist bandwidth of the budget} -body {
    package require ocodacsizer::budget
    expr {[lindex [dict get $spec sizing noiseBand] 1] == [::ocodacsizer::budget::mode [::ocodacsizer::budget::compute] 25 nyquist]}
} -result 1

# The chosen design as the checks take it.
proc chosenDesign {sized} {
    set delays [dict create]
    dict for {corner figures} [dict get $sized corners] {
        dict set delays $corner [dict get $figures delay]
    }
    return [dict create width [dict get $sized unit width] length [dict get $sized unit length] \
            switchWidth [dict get $sized switch width] capSide [dict get $sized outputCap width] logicDelay $delays \
            filter [dict get $sized gateFilter]]
}

# Worst of a figure of the chosen design over the corners
proc worst {mode name} {
    set pairs {}
    dict for {corner figures} [dict get [sized] corners] {
        lappend pairs [list $corner [dict get $figures $name]]
    }
    return [lindex [size pick $mode $pairs] 1]
}

# Checks of the chosen design with one limit set at the edge and just past
proc edgeChecks {limit value past} {
    set entries [size entries $::spec]
    set limits [size limits $::spec $entries]
    set design [chosenDesign [sized]]
    dict set limits $limit $value
    set atEdge [::ocodacsizer::size::Checks $::spec $::char $entries $limits $design]
    dict set limits $limit $past
    list $atEdge [::ocodacsizer::size::Checks $::spec $::char $entries $limits $design]
}

test size-edge-iref {the chosen unit meets iref at its edge and fails just past it} -body {
    set edge [expr {[worst greatest iref] * [dict get $spec sizing irefFactor]}]
    edgeChecks iref $edge [expr {$edge * (1 - 1e-6)}]
} -result {{1 1} {0 1}}

test size-edge-psrr {the chosen design meets psrr at its edge and fails just past it} -body {
    set edge [expr {[worst least psrr] - [dict get $spec sizing psrrMargin]}]
    edgeChecks psrr $edge [expr {$edge + 1e-6}]
} -result {{1 1} {1 0}}

test size-edge-settling {the chosen design meets settling at its edge and fails just past it} -body {
    set edge [expr {[worst greatest rise] * [dict get $spec sizing settlingFactor]}]
    edgeChecks settling $edge [expr {$edge * (1 - 1e-6)}]
} -result {{1 1} {1 0}}

test size-edge-settling-mid {the chosen design meets settling_mid at its edge and fails just past it} -body {
    set edge [expr {[worst greatest mid] * [dict get $spec sizing settlingFactor]}]
    edgeChecks settlingMid $edge [expr {$edge * (1 - 1e-6)}]
} -result {{1 1} {1 0}}

test size-empty-window {an iref limit that empties the window fails clearly} -body {
    set starved $spec
    dict set starved limits iref max 2
    size size $starved $char
} -returnCodes error -match glob -result {no switch width of * and no unit meets*}

# ------------------------------------------------------------------------------
# Specification and dict
# ------------------------------------------------------------------------------

foreach {name value message} {
    irefFactor       0.999       {*irefFactor = '0.999' must be a number from 1 to 10}
    settlingFactor   0.99        {*settlingFactor = '0.99'*}
    psrrMargin       -0.1        {*psrrMargin = '-0.1'*}
    dnlSigmas        0.99        {*dnlSigmas = '0.99'*}
    inlPercentile    0.9991      {*inlPercentile = '0.9991'*}
    fanout           1.49        {*fanout = '1.49'*}
    pullUpWidth      0.41        {*pullUpWidth = '0.41'*}
    load             -1e-15      {*load = '-1e-15'*}
    delayStages      3           {*delayStages = '3' must be an even whole number*}
    delayStages      18          {*delayStages = '18' must be a number from 2 to 16}
    holdMargin       0           {*holdMargin = '0'*}
    holdFactor       0.99        {*holdFactor = '0.99'*}
    setupLimit       1e-4        {*setupLimit = '1e-4'*}
    rampFactor       0.99        {*rampFactor = '0.99'*}
    nodeWiring       -1e-16      {*nodeWiring = '-1e-16'*}
    nodeWiring       1.1e-12     {*nodeWiring = '1.1e-12'*}
    outputCap        0           {*outputCap = '0'*}
    breakStages      3           {*breakStages = '3' must be an even whole number*}
    breakStages      10          {*breakStages = '10' must be a number from 2 to 8}
    shifterRatio     high        {*shifterRatio = 'high'*}
    rippleBand       {100e3 1}   {*rippleBand = '100e3 1' must rise*}
    noiseBand        {12800}     {*noiseBand = '12800' must be {low high}*}
    montecarlo       {seed 1 sets 19} {*montecarlo sets must be*}
    montecarlo       {sets 200}  {*montecarlo seed must be*}
} {
    test size-entry-$name-[string map {{ } _} $value] "sizing entry $name = $value fails" -body {
        size entries [withEntry $name $value]
    } -returnCodes error -match glob -result $message
}

test size-entry-missing {a missing sizing entry is named} -body {
    set copy $spec
    dict unset copy sizing fanout
    size entries $copy
} -returnCodes error -result {specification: sizing has no entry fanout}

test size-entry-unknown {an unknown sizing entry is named} -body {
    size entries [withEntry fanOut 4]
} -returnCodes error -result {specification: sizing entry 'fanOut' is unknown}

test size-entry-none {a specification without sizing entries fails} -body {
    size entries [dict remove $spec sizing]
} -returnCodes error -result {specification: no entry sizing}

test size-entry-garbled {sizing entries that are no dictionary fail} -body {
    size entries [dict replace $spec sizing {load}]
} -returnCodes error -result {specification: sizing is not a dictionary}

test size-wiring-share {a wiring share that takes the whole INL row fails} -body {
    set copy [withEntry inlWiring 0.5]
    size limits $copy [size entries $copy]
} -returnCodes error -match glob -result {*inlWiring leaves nothing of the inl_mc row*}

test size-feedthrough-shares {feed-through shares above the row fail} -body {
    set copy [withEntry feedthroughBounce 0.21]
    size limits $copy [size entries $copy]
} -returnCodes error -result {specification: feed-through shares exceed the feedthrough row}

test size-limits-row {limits without the psrr row fail} -body {
    set copy $spec
    dict unset copy limits psrr
    size limits $copy [size entries $copy]
} -returnCodes error -result {specification: limits have no row psrr with a min}

test size-char-corner {a dict without a corner of the specification fails} -body {
    set partial $char
    dict unset partial corners sf_hot
    size size $spec $partial
} -returnCodes error -result {characterisation has no corner sf_hot of the specification (make char)}

test size-char-coefficient {a dict without the mismatch terms fails} -body {
    set partial $char
    dict unset partial coefficients amatch
    size size $spec $partial
} -returnCodes error -match glob -result {characterisation has no amatch res_high_po body tt*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test size-cli-char-missing {size with a missing coefficient file fails and keeps the earlier sizing} -body {
    set out [file join [scratchDir] rdac8]
    file mkdir $out
    ::ocodacsizer::output::writeText [file join $out sizing.tcl] "set sizing {earlier}\n"
    lassign [runTool size -char [file join $::projectRoot tests cases char_absent.tcl] -out $out] code output errors
    set same [expr {[ReadFile [file join $out sizing.tcl]] eq "set sizing {earlier}\n"}]
    set stages [glob -nocomplain -tails -directory [file dirname $out] *.stage*]
    file delete -force [file dirname $out]
    list $code [llength [split [string trimright $errors \n] \n]] $same $stages [string match "*char_absent.tcl not found*" $errors]
} -result {1 1 1 {} 1}

test size-cli-garbled-char {size with a garbled coefficient file fails} -body {
    set out [file join [scratchDir] rdac8]
    lassign [runTool size -char [file join $::projectRoot tests cases char_garbled.tcl] -out $out] code output errors
    file delete -force [file dirname $out]
    list $code [string match "*char_garbled.tcl:*" $errors]
} -result {1 1}

# Drawn code paths: the wiring allowance on every node lengthens both paths,
# and a zero allowance gives the schematic's figures
test size-paths-drawn {nodeWiring lengthens the D and LOAD paths of the drawn cells only} -body {
    set sized [builtSizing]
    set result {}
    dict for {corner figures} [dict get $sized corners] {
        lappend result [expr {[dict get $figures dPathDrawn] > [dict get $figures dPath]
                && [dict get $figures loadPathDrawn] > [dict get $figures loadPath]}]
    }
    lsort -unique $result
} -result 1

# ------------------------------------------------------------------------------
# Filtered gate supply and supply bounce (R27)
# ------------------------------------------------------------------------------

test size-filter-entry {a filteredSupply other than 0 or 1 fails} -body {
    size entries [withEntry filteredSupply 0.5]
} -returnCodes error -result {specification: sizing entry filteredSupply = '0.5' must be 0 or 1}

test size-filter-ratio-range {a filterRatio of 0 fails} -body {
    size entries [withEntry filterRatio 0]
} -returnCodes error -result {specification: sizing entry filterRatio = '0' must be a number from 0.001 to 1}

# 0.2 pF switched at a droop of 0.2 asks for 1 pF; a 1 ns pulse at a ratio
# of 0.05 asks for 20 ns at ff_cold
test size-filter-hand {the filter's capacitor, resistor and settling term, by hand} -body {
    set entries [size entries $spec]
    set filter [size gateFilter $spec $char $entries 0.2e-12 1e-9 ff_cold]
    set side [dict get $filter capacitor width]
    set length [dict get $filter resistor length]
    set width [dict get $filter resistor width]
    proc tauAt {length corner} {
        upvar 1 side side width width
        expr {[size unitResistance $::char $width $length $corner] * [size mimCap $::char $side $corner]}
    }
    set tt [dict get $filter corners tt]
    list [within [dict get $filter capacitor target] 1e-12 1e-9] \
         [expr {[size mimCap $char $side tt] >= 1e-12 && [size mimCap $char [expr {$side - 0.01}] tt] < 1e-12}] \
         [within [dict get $filter tau] 20e-9 1e-9] \
         [expr {[tauAt $length ff_cold] >= 20e-9 && [tauAt [expr {$length - 0.01}] ff_cold] < 20e-9}] \
         $width [dict get $filter resistor model] \
         [within [dict get $tt droop] [expr {0.2e-12 / [size mimCap $char $side tt]}] 1e-9] \
         [within [dict get $tt delay] [expr {[tauAt $length tt] * log(2 * 256 * [dict get $tt droop])}] 1e-9]
} -result {1 1 1 1 0.35 sky130_fd_pr__res_high_po_0p35 1 1}

test size-filter-long {a time constant beyond one resistor segment fails} -body {
    set entries [size entries [withEntry filterRatio 0.001]]
    size gateFilter $spec $char $entries 0.2e-12 1e-9 ff_cold
} -returnCodes error -match glob -result {the filter resistor needs * um of res_high_po at 0.35 um, more than the 100.0 um of one segment}

test size-tap-impedance {the string at a tap: Thevenin where it holds no capacitance, else the RC ladder, the less} -body {
    list [size tapImpedance 284 0 7.1e-10 18200] \
         [within [size tapImpedance 284 24e-15 7.1e-10 18200] [expr {0.5 * sqrt(284 * 7.1e-10 / 24e-15)}] 1e-9] \
         [size tapImpedance 284 1e-18 7.1e-10 18200]
} -result {18200 1 18200}

# Two couplings by hand: a at position 1 of 5 switches on VDDA, with
# w = (2000 + 1000) / (2000 + 5000) = 3/7, and b on VOUT itself (w = 1) on
# the filtered branch; (0.02 3/7 2 fF + 0.002 1 fF) / 103 fF / (1/256)
set bounceCase [list {a 2e-15 1 VDDA} {b 1e-15 5 filtered}]
set bouncePath {switches 5 ron 1000 tap 2000}
set bounceDips {VDDA 0.02 filtered 0.002}

test size-bounce-hand {a bounce of two couplings against a hand sum, in both orders} -body {
    set hand [expr {(0.02 * 3.0 / 7 * 2e-15 + 0.002 * 1e-15) / 103e-15 * 256}]
    set forward [size bounce $bounceCase 100e-15 $bouncePath $bounceDips [expr {1.0 / 256}]]
    set backward [size bounce [lreverse $bounceCase] 100e-15 $bouncePath $bounceDips [expr {1.0 / 256}]]
    list [within [dict get $forward value] $hand 1e-9] [within [dict get $backward value] $hand 1e-9] \
         [within [dict get $forward shares a lsb] [expr {0.02 * 3.0 / 7 * 2e-15 / 103e-15 * 256}] 1e-9] \
         [within [dict get $forward shares a reaching] [expr {3.0 / 7 * 2e-15}] 1e-9] \
         [dict get $forward shares b supply] [within [dict get $forward farads] 3e-15 1e-9]
} -result {1 1 1 1 filtered 1}

test size-bounce-supply {a coupling to a supply with no dip fails} -body {
    size bounce {{a 2e-15 1 VCCD}} 100e-15 $bouncePath $bounceDips 0.004
} -returnCodes error -result {coupling of a names supply 'VCCD', which has no dip}

test size-bounce-position {a coupling off the path fails} -body {
    size bounce {{a 2e-15 6 VDDA}} 100e-15 $bouncePath $bounceDips 0.004
} -returnCodes error -result {coupling of a sits at 6, off the path of 5 switches}

test size-bounce-prediction {the sizing's bounce is its closed gates on the filtered branch, summed again by hand} -body {
    set prediction [dict get [sized] predictions feedthrough_bounce]
    set inputs [dict get $prediction inputs]
    set tap [dict get $inputs tap]
    set ron [dict get $inputs ron]
    set reaching 0.0
    foreach position {0.5 1.5 2.5 3.5 4.5} {
        set reaching [expr {$reaching + ($tap + $position * $ron) / ($tap + 5 * $ron) * [dict get $inputs gate]}]
    }
    set filter [dict get [sized] gateFilter]
    set dip [expr {[dict get $inputs dip] * [dict get $inputs pulse] / [dict get $filter corners ff_cold tau]}]
    list [dict get $prediction corner] [dict get $inputs lines] [within [dict get $inputs filteredDip] $dip 1e-5] \
         [within [dict get $prediction value] [expr {$dip * $reaching / ([dict get $inputs node] + 5 * [dict get $inputs gate]) * 256}] 1e-5]
} -result {ff_cold filtered 1 1}

test size-bounce-direct {with the drivers on VDDA the sizing writes no filter and a bounce under the share} -body {
    set direct [size size [withEntry filteredSupply 0] $char]
    set prediction [dict get $direct predictions feedthrough_bounce]
    list [dict get $direct filteredGateSupply] [dict get $direct gateFilter] [dict get $prediction inputs lines] \
         [within [dict get $prediction value] [dict get $prediction inputs unfiltered] 1e-9] \
         [expr {[dict get $prediction value] < 0.2}]
} -result {0 {} VDDA 1 1}

test size-bounce-over {drivers on VDDA with a bounce over the share stop the sizing} -body {
    set copy [withEntry filteredSupply 0]
    dict set copy sizing supplyResistance 25
    size size $copy $char
} -returnCodes error -match glob -result {the supply bounce of * LSB at ff_cold exceeds the feedthroughBounce share of 0.2 LSB; set filteredSupply to 1}

test size-filter-settling {the filter's settling term joins the logic delay at every corner} -body {
    set direct [size size [withEntry filteredSupply 0] $char]
    set wrong {}
    dict for {corner figures} [dict get [sized] corners] {
        set added [expr {[dict get $figures delay] - [dict get $direct corners $corner delay]}]
        if {abs($added - [dict get [sized] gateFilter corners $corner delay]) > 1e-15} {
            lappend wrong $corner
        }
    }
    set wrong
} -result {}

cleanupTests
