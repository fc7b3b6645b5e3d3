# ------------------------------------------------------------------------------
# size.tcl     equation sizing of the resistor-string DAC
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::char
package require ocodacsizer::layout
package require ocodacsizer::layout::strip
package require ocodacsizer::spec
package provide ocodacsizer::size 1.0

namespace eval ::ocodacsizer::size {
    namespace export entries limits pick unitResistance unitSpread ron thevenin \
            transfer closedSwitches rippleGain settling noise mcFactors shifter \
            latch chain inverter outputCap mimCap size write load

    variable boltzmann 1.380649e-23

    # widths are drawn on this grid, um
    variable widthGrid 0.01

    # sizing entries of a specification: name {least greatest}
    variable entryRanges {
        load              {0 1e-9}
        outputCap         {1e-15 1e-11}
        switchLength      {0.15 10}
        irefFactor        {1 10}
        settlingFactor    {1 10}
        psrrMargin        {0 40}
        dnlSigmas         {1 10}
        inlPercentile     {0.5 0.999}
        dnlWiring         {0 1}
        inlWiring         {0 1}
        shifterRatio      {1 10}
        breakStages       {2 8}
        fanout            {1.5 10}
        pullUpWidth       {0.42 10}
        minimumWidth      {0.15 10}
        feedthroughWiring {0 1}
        feedthroughBounce {0 1}
        supplyResistance  {0 1000}
        delayStages       {2 16}
        holdMargin        {1e-12 1e-6}
        holdFactor        {1 10}
        setupLimit        {1e-9 1e-5}
        rampFactor        {1 3}
        nodeWiring        {0 1e-12}
        clockWiring       {0 1e-12}
        filteredSupply    {0 1}
        filterRatio       {0.001 1}
        filterDroop       {0.01 0.5}
    }

    variable Cache [dict create]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc ::ocodacsizer::size::Number {name value least greatest} {
    if {![string is double -strict $value] || [catch {expr {$value >= $least && $value <= $greatest}} inside] || !$inside} {
        error "specification: sizing entry $name = '$value' must be a number from $least to $greatest"
    }
    return $value
}

# The sizing entries of a specification, checked.
proc ::ocodacsizer::size::entries {spec} {
    variable entryRanges
    if {![dict exists $spec sizing]} {
        error "specification: no entry sizing"
    }
    set given [dict get $spec sizing]
    if {[catch {dict size $given}]} {
        error "specification: sizing is not a dictionary"
    }
    dict for {name value} $given {
        if {![dict exists $entryRanges $name] && $name ni {rippleBand noiseBand montecarlo}} {
            error "specification: sizing entry '$name' is unknown"
        }
    }
    set result [dict create]
    dict for {name range} $entryRanges {
        if {![dict exists $given $name]} {
            error "specification: sizing has no entry $name"
        }
        dict set result $name [Number $name [dict get $given $name] {*}$range]
    }
    set stages [dict get $result breakStages]
    if {![string is entier -strict $stages] || $stages % 2} {
        error "specification: sizing entry breakStages = '$stages' must be an even whole number, so the delayed select keeps its sense"
    }
    set stages [dict get $result delayStages]
    if {![string is entier -strict $stages] || $stages % 2} {
        error "specification: sizing entry delayStages = '$stages' must be an even whole number, so the delayed bit keeps its sense"
    }
    if {[dict get $result filteredSupply] ni {0 1}} {
        error "specification: sizing entry filteredSupply = '[dict get $result filteredSupply]' must be 0 or 1"
    }
    foreach name {rippleBand noiseBand} {
        if {![dict exists $given $name]} {
            error "specification: sizing has no entry $name"
        }
        set band [dict get $given $name]
        if {[catch {llength $band} count] || $count != 2} {
            error "specification: sizing entry $name = '$band' must be {low high} in Hz"
        }
        lassign $band low high
        Number "$name low" $low 1e-3 1e9
        Number "$name high" $high 1e-3 1e9
        if {$high <= $low} {
            error "specification: sizing entry $name = '$band' must rise from low to high"
        }
        dict set result $name $band
    }
    if {![dict exists $given montecarlo]} {
        error "specification: sizing has no entry montecarlo"
    }
    set montecarlo [dict get $given montecarlo]
    foreach {key least greatest} {seed 1 2147483647 sets 20 100000} {
        if {[catch {dict get $montecarlo $key} value] || ![string is entier -strict $value]
                || $value < $least || $value > $greatest} {
            error "specification: sizing entry montecarlo $key must be a whole number from $least to $greatest"
        }
    }
    dict set result montecarlo $montecarlo
    return $result
}

# Limits of the specification rows that the sizing meets, in SI units.
proc ::ocodacsizer::size::limits {spec entries} {
    set rows [dict get $spec limits]
    set result [dict create]
    foreach {key row bound unit scale} {
        dnl          dnl_mc        max LSB 1
        inl          inl_mc        max LSB 1
        psrr         psrr          min dB  1
        settling     settling      max us  1e-6
        settlingMid  settling_mid  max us  1e-6
        iref         iref          max uA  1e-6
        noise        noise         max uV  1e-6
        feedthrough  feedthrough   max LSB 1
        area         area          max um2 1
    } {
        if {![dict exists $rows $row $bound]} {
            error "specification: limits have no row $row with a $bound"
        }
        if {[dict exists $rows $row unit] && [dict get $rows $row unit] ne $unit} {
            error "specification: row $row is in [dict get $rows $row unit], the sizing reads $unit"
        }
        dict set result $key [expr {[dict get $rows $row $bound] * $scale}]
    }
    foreach row {dnl_mc inl_mc} {
        if {![dict exists $rows $row samples] || ![string is entier -strict [dict get $rows $row samples]]
                || [dict get $rows $row samples] < 1} {
            error "specification: row $row has no count of samples"
        }
    }
    dict set result samples [dict get $rows inl_mc samples]
    if {[dict get $entries dnlWiring] >= [dict get $result dnl]} {
        error "specification: sizing entry dnlWiring leaves nothing of the dnl_mc row to mismatch"
    }
    if {[dict get $entries inlWiring] >= [dict get $result inl]} {
        error "specification: sizing entry inlWiring leaves nothing of the inl_mc row to mismatch"
    }
    if {[dict get $entries feedthroughWiring] + [dict get $entries feedthroughBounce] > [dict get $result feedthrough]} {
        error "specification: feed-through shares exceed the feedthrough row"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Picking
# ------------------------------------------------------------------------------

# Least or greatest of {key value} pairs; ties go to the first key in
# dictionary order, so the order of the pairs never matters.
proc ::ocodacsizer::size::pick {mode pairs} {
    if {$mode ni {least greatest}} {
        error "pick mode '$mode' is not least or greatest"
    }
    if {![llength $pairs]} {
        error "nothing to pick the $mode of"
    }
    set best {}
    foreach pair [lsort -dictionary -index 0 $pairs] {
        lassign $pair key value
        if {![string is double -strict $value]} {
            error "cannot pick the $mode of '$value' ($key)"
        }
        if {$best eq "" || ($mode eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# Rounds up to the drawing grid.
proc ::ocodacsizer::size::Grid {value grid} {
    return [format %.6g [expr {$grid * ceil($value / $grid - 1e-9)}]]
}

# ------------------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------------------

proc ::ocodacsizer::size::unitResistance {char width length corner} {
    return [expr {[::ocodacsizer::char::value $char rbody res_high_po $width $corner] * $length
            + [::ocodacsizer::char::value $char rhead res_high_po $width $corner]}]
}

# Relative spread of a unit at the typical corner,
#   sigma^2 = A_body^2 (R_body/R)^2 / (W L) + A_head^2 (R_head/R)^2 / W
proc ::ocodacsizer::size::unitSpread {char width length} {
    set body [expr {[::ocodacsizer::char::value $char rbody res_high_po $width tt] * $length}]
    set head [::ocodacsizer::char::value $char rhead res_high_po $width tt]
    set total [expr {$body + $head}]
    set aBody [::ocodacsizer::char::value $char amatch res_high_po body tt]
    set aHead [::ocodacsizer::char::value $char amatch res_high_po head tt]
    return [expr {sqrt(($aBody * $body / $total) ** 2 / ($width * $length) + ($aHead * $head / $total) ** 2 / $width)}]
}

# On-resistance at a tap voltage, linear between the measured taps.
proc ::ocodacsizer::size::ron {char width length corner supply tap} {
    set curve [::ocodacsizer::char::value $char ron nfet_g5v0d10v5 [format %gx%g $width $length] $corner $supply]
    set points [lsort -real -index 0 [lmap {voltage ohm} $curve {list $voltage $ohm}]]
    if {$tap < [lindex $points 0 0] - 1e-9 || $tap > [lindex $points end 0] + 1e-9} {
        error "tap voltage $tap V lies outside the measured [lindex $points 0 0] to [lindex $points end 0] V"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v0 r0
        lassign $high v1 r1
        if {$tap <= $v1 + 1e-12} {
            return [expr {$r0 + ($r1 - $r0) * ($tap - $v0) / ($v1 - $v0)}]
        }
    }
    return [lindex $points end 1]
}

# ------------------------------------------------------------------------------
# String and tree
# ------------------------------------------------------------------------------

proc ::ocodacsizer::size::thevenin {unit code units} {
    return [expr {$unit * $code * ($units - $code) / double($units)}]
}

# Resistance from a current injected at tap j to the voltage of tap k.
proc ::ocodacsizer::size::transfer {unit j k units} {
    set low [expr {min($j, $k)}]
    set high [expr {max($j, $k)}]
    return [expr {$unit * $low * ($units - $high) / double($units)}]
}

# Closed switches of the selected row at a code, one {level childTap
# parentTap onPath} each, level 1 at the taps and level L+1 the row switch.
# Every node of a closed tree hangs from exactly one tap, its childTap or
# parentTap; onPath says whether that tap is the selected one.
proc ::ocodacsizer::size::closedSwitches {code columns} {
    set levels [expr {int(round(log($columns) / log(2)))}]
    if {(1 << $levels) != $columns} {
        error "column count $columns is not a power of 2"
    }
    set row [expr {$code / $columns}]
    set within [expr {$code % $columns}]

    # odd rows take the complement lines, so the tree index runs backwards
    set reversed [expr {$row % 2}]
    set index [expr {$reversed ? $columns - 1 - $within : $within}]

    set switches {}
    for {set level 1} {$level <= $levels} {incr level} {
        set bit [expr {($index >> ($level - 1)) & 1}]
        for {set child 0} {$child < ($columns >> ($level - 1))} {incr child} {
            if {($child & 1) != $bit} {
                continue
            }
            set low [expr {$index & ((1 << ($level - 1)) - 1)}]
            set bottom [expr {($child << ($level - 1)) | $low}]
            set tap [expr {$row * $columns + ($reversed ? $columns - 1 - $bottom : $bottom)}]
            lappend switches [list $level $tap [expr {$bottom == $index}]]
        }
    }
    lappend switches [list [expr {$levels + 1}] $code 1]
    return $switches
}

# Ripple from VDDA to VOUT at one frequency. Each closed gate couples half
# its capacitance into each terminal. A node off the selected path passes
# its current to its tap, a node on it adds the path's switches.
proc ::ocodacsizer::size::rippleGain {unit switchOhms gateFarads code rows columns frequency} {
    set units [expr {$rows * $columns}]
    set total 0.0
    foreach closed [closedSwitches $code $columns] {
        lassign $closed level tap onPath
        if {$onPath} {
            set child  [expr {[thevenin $unit $code $units] + ($level - 1) * $switchOhms}]
            set parent [expr {$child + $switchOhms}]
        } else {
            set child  [transfer $unit $tap $code $units]
            set parent $child
        }
        set total [expr {$total + $gateFarads / 2 * ($child + $parent)}]
    }
    set gain [expr {2 * acos(-1) * $frequency * $total}]
    return [list $gain [expr {-20 * log10($gain)}] $total]
}

# ------------------------------------------------------------------------------
# Dynamic figures
# ------------------------------------------------------------------------------

# Settling of one step to 0.5 LSB: ln(step / 0.5 LSB) times the time
# constant of the end code.
proc ::ocodacsizer::size::settling {stepLsb ohms farads delay} {
    return [expr {log($stepLsb / 0.5) * $ohms * $farads + $delay}]
}

proc ::ocodacsizer::size::noise {ohms celsius bandwidth} {
    variable boltzmann
    return [expr {sqrt(4 * $boltzmann * ($celsius + 273.15) * $ohms * $bandwidth)}]
}

# ------------------------------------------------------------------------------
# Monte Carlo of the string
# ------------------------------------------------------------------------------

# DNL and INL factors of a string of equal units with a small relative
# spread: the DNL spread over the unit spread, and the given percentile of
# the worst |INL| of each set of samples over the mid-scale INL spread,
# sqrt(units)/2 unit spreads. To first order INL/sigma is the running sum of
# unit deviations less its endpoint line, so no spread need be chosen.
proc ::ocodacsizer::size::mcFactors {units samples percentile seed sets} {
    variable Cache
    set key [list $units $samples $percentile $seed $sets]
    if {[dict exists $Cache $key]} {
        return [dict get $Cache $key]
    }
    if {$units < 4 || $units % 2} {
        error "Monte Carlo needs an even unit count of 4 or more, got $units"
    }
    expr {srand($seed)}
    set twoPi [expr {2 * acos(-1)}]
    set last [expr {$units - 1}]
    set worstList {}
    set dnlSquares 0.0
    set dnlCount 0
    for {set set 0} {$set < $sets} {incr set} {
        set worst 0.0
        for {set sample 0} {$sample < $samples} {incr sample} {
            set sums [list 0.0]
            set sum 0.0
            for {set unit 0} {$unit < $units} {incr unit 2} {
                set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
                set angle [expr {$twoPi * rand()}]
                lappend sums [set sum [expr {$sum + $radius * cos($angle)}]] \
                        [set sum [expr {$sum + $radius * sin($angle)}]]
            }
            set slope [expr {[lindex $sums $last] / $last}]
            set code 0
            foreach value [lrange $sums 0 $last] {
                set inl [expr {abs($value - $code * $slope)}]
                if {$inl > $worst} {
                    set worst $inl
                }
                incr code
            }

            # DNL of the first set
            if {$set == 0} {
                foreach low [lrange $sums 0 $last-1] high [lrange $sums 1 $last] {
                    set dnlSquares [expr {$dnlSquares + ($high - $low - $slope) ** 2}]
                    incr dnlCount
                }
            }
        }
        lappend worstList [expr {$worst / (sqrt($units) / 2.0)}]
    }
    set worstList [lsort -real $worstList]
    set rank [expr {min($sets - 1, int(ceil($percentile * $sets)) - 1)}]
    set result [dict create dnl [expr {sqrt($dnlSquares / $dnlCount)}] \
            inl [lindex $worstList $rank] median [lindex $worstList [expr {$sets / 2}]] \
            units $units samples $samples percentile $percentile seed $seed sets $sets]
    dict set Cache $key $result
    return $result
}

# ------------------------------------------------------------------------------
# Code path
# ------------------------------------------------------------------------------

# Ratios of two drive currents at every point measured, {key ratio} each.
proc ::ocodacsizer::size::Ratios {char upper lower} {
    lassign $upper upperName upperDevice upperSize
    lassign $lower lowerName lowerDevice lowerSize
    set pairs {}
    dict for {section temps} [dict get $char coefficients $upperName $upperDevice $upperSize] {
        dict for {temp cores} $temps {
            dict for {core analogs} $cores {
                dict for {analog current} $analogs {
                    set other [::ocodacsizer::char::value $char $lowerName $lowerDevice $lowerSize $section $temp $core $analog]
                    lappend pairs [list "$section $temp $core $analog" [expr {$current / $other}]]
                }
            }
        }
    }
    return $pairs
}

# Mean ratio of two drive currents over the typical section's points
proc ::ocodacsizer::size::TypicalRatio {char upper lower} {
    set ratios [Ratios $char $upper $lower]
    set typical [lsearch -all -inline -index 0 -glob $ratios "tt *"]
    if {![llength $typical]} {
        error "characterisation has no [lindex $upper 1] drive currents of section tt"
    }
    set sum 0.0
    foreach pair $typical {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return [expr {$sum / [llength $typical]}]
}

# PMOS to NMOS width ratio of VDDA logic
proc ::ocodacsizer::size::Beta {char} {
    return [TypicalRatio $char {idriveLogic nfet_g5v0d10v5 1x0.5} {idrive pfet_g5v0d10v5 1x0.5}]
}

# Level shifter: the pull-down is sized on the least ratio of NMOS current
# at VCCD to PMOS current at VDDA over every point of the dict.
proc ::ocodacsizer::size::shifter {char entries} {
    set ratios [Ratios $char {idrive nfet_g5v0d10v5 1x0.5} {idrive pfet_g5v0d10v5 1x0.5}]
    lassign [pick least $ratios] where least
    set pullUp [dict get $entries pullUpWidth]
    set pullDown [Grid [expr {[dict get $entries shifterRatio] * $pullUp / $least}] 0.01]
    return [dict create pullDown [dict create width $pullDown length 0.5] \
            pullUp [dict create width $pullUp length 0.5] \
            leastRatio $least at $where achieved [expr {$pullDown * $least / $pullUp}] \
            equation "W_n = shifterRatio W_p / least(I_n(VCCD) / I_p(VDDA))" \
            inputs [dict create shifterRatio [dict get $entries shifterRatio] pullUpWidth $pullUp points [llength $ratios]]]
}

# Latch: a transmission gate into an inverter, with a clocked inverter as
# its feedback that is off while LOAD is high, so a write never fights a
# keeper. Every NMOS takes the least width and every PMOS the logic ratio.
proc ::ocodacsizer::size::latch {char entries} {
    set beta [Beta $char]
    set nmos [Grid [dict get $entries minimumWidth] 0.01]
    set pmos [Grid [expr {$beta * $nmos}] 0.01]
    set pair [dict create nmos [dict create width $nmos length 0.5] pmos [dict create width $pmos length 0.5]]
    return [dict create pass $pair forward $pair feedback $pair output $pair \
            logicRatio [format %.4g $beta] \
            equation "W_n = minimumWidth, W_p = logicRatio W_n; feedback clocked off while LOAD is high"]
}

# Gate capacitance that one latch puts on the greater of LOAD's true and
# complement lines: a pass device and a feedback clock device on each.
proc ::ocodacsizer::size::LatchClock {latch cgate} {
    set nmos [expr {[dict get $latch pass nmos width] + [dict get $latch feedback pmos width]}]
    set pmos [expr {[dict get $latch pass pmos width] + [dict get $latch feedback nmos width]}]
    return [expr {max($nmos, $pmos) * $cgate}]
}

# Driver chain from an input capacitance to a load with stage fan-out of at
# most fanout. A parity of odd or even sets the sense of the chain. Returns
# the input capacitance of every stage, first first.
proc ::ocodacsizer::size::chain {load input fanout {parity ""}} {
    if {!($load > 0) || !($input > 0) || !($fanout > 1)} {
        error "a driver chain needs a load, an input capacitance and a fan-out above 1"
    }
    if {$parity ni {"" odd even}} {
        error "chain parity '$parity' is not odd or even"
    }
    set stages [expr {max(1, int(ceil(log($load / $input) / log($fanout) - 1e-9)))}]
    if {($parity eq "odd" && $stages % 2 == 0) || ($parity eq "even" && $stages % 2)} {
        incr stages
    }
    set scale [expr {max(1.0, ($load / $input) ** (1.0 / $stages))}]
    set result {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend result [expr {$input * $scale ** $stage}]
    }
    return $result
}

# NMOS and PMOS widths of an inverter of a given input capacitance
proc ::ocodacsizer::size::inverter {input beta cgate minimum} {
    set nmos [Grid [expr {max($minimum, $input / ((1 + $beta) * $cgate))}] 0.01]
    return [list $nmos [Grid [expr {$beta * $nmos}] 0.01]]
}

# Input inverter of the level shifter, on VCCD: it drives the gate of the
# second pull-down at a fan-out of at most fanout.
proc ::ocodacsizer::size::ShifterInput {char entries shifter cgate} {
    set beta [TypicalRatio $char {idrive nfet_01v8 1x0.15} {idrive pfet_01v8 1x0.15}]
    set thin [::ocodacsizer::char::value $char cgate nfet_01v8 1x0.15 tt [dict get $char corners tt vccd]]
    set load [expr {[dict get $shifter pullDown width] * $cgate}]
    set nmos [Grid [expr {max([dict get $entries minimumWidth], $load / ([dict get $entries fanout] * (1 + $beta) * $thin))}] 0.01]
    return [dict create nmos [dict create width $nmos length 0.15] \
            pmos [dict create width [Grid [expr {$beta * $nmos}] 0.01] length 0.15] \
            logicRatio [format %.4g $beta] load [format %.6g $load]]
}

# ------------------------------------------------------------------------------
# Output capacitor
# ------------------------------------------------------------------------------

# Capacitance of a square cap_mim_m3_1 at a corner, C = A (side + g)^2,
# with both terms measured.
proc ::ocodacsizer::size::mimCap {char side corner} {
    set area [::ocodacsizer::char::value $char cmimArea cap_mim_m3_1 fit $corner]
    set edge [::ocodacsizer::char::value $char cmimEdge cap_mim_m3_1 fit $corner]
    return [expr {$area * ($side + $edge) ** 2}]
}

# Square cap_mim_m3_1 from the output node to VREFL, the least on a
# 0.01 um grid whose capacitance at tt is outputCap or more.
proc ::ocodacsizer::size::outputCap {char entries} {
    return [MimSquare $char [dict get $entries outputCap] "an output capacitor" outputCap]
}

# Least square cap_mim_m3_1 on the grid whose capacitance at tt reaches
# the target
proc ::ocodacsizer::size::MimSquare {char target what entry} {
    set area [::ocodacsizer::char::value $char cmimArea cap_mim_m3_1 fit tt]
    set edge [::ocodacsizer::char::value $char cmimEdge cap_mim_m3_1 fit tt]
    set side [Grid [expr {sqrt($target / $area) - $edge}] 0.01]
    if {$side < 2.0 || $side > 30.0} {
        error "$what of [format %.3g $target] F needs a side of $side um, outside the 2 um to 30 um of one cap_mim_m3_1"
    }
    return [dict create model sky130_fd_pr__cap_mim_m3_1 width $side length $side \
            value [format %.6g [mimCap $char $side tt]] target [format %.6g $target] \
            equation "C = cmimArea (side + cmimEdge)^2, side the least on the grid with C(tt) >= $entry"]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Figures of a design at one corner.
proc ::ocodacsizer::size::Corner {spec char entries design corner} {
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set units [dict get $spec units]
    set vrefh [dict get $spec vrefh]
    set levels [expr {int(round(log($columns) / log(2)))}]
    set path [expr {$levels + 1}]
    set setting [dict get $spec corners $corner]
    set supply [dict get $setting vdd]
    set width [dict get $design width]
    set length [dict get $design length]
    set switchWidth [dict get $design switchWidth]
    set switchLength [dict get $entries switchLength]
    set switchSize [format %gx%g $switchWidth $switchLength]

    set unit [unitResistance $char $width $length $corner]
    set gate [expr {$switchWidth * [::ocodacsizer::char::value $char cgate nfet_g5v0d10v5 $switchSize $corner $supply]}]
    set junction [expr {$switchWidth * [::ocodacsizer::char::value $char cjunction nfet_g5v0d10v5 $switchSize $corner $supply]}]

    # output node as the netlist holds it: the output capacitor, the row
    # switch junctions and those of the selected tree path
    set junctions [expr {3 * $levels + $rows}]
    set bus [expr {[mimCap $char [dict get $design capSide] $corner] + $junctions * $junction}]
    set farads [expr {[dict get $entries load] + $bus}]
    set half [expr {$units / 2}]
    set ronFull [ron $char $switchWidth $switchLength $corner $supply [expr {($units - 1) * $vrefh / $units}]]
    set ronZero [ron $char $switchWidth $switchLength $corner $supply 0]
    set ronHalf [ron $char $switchWidth $switchLength $corner $supply [expr {$half * $vrefh / $units}]]
    set delay [dict get $design logicDelay $corner]

    set rise [settling [expr {$units - 1}] [expr {[thevenin $unit [expr {$units - 1}] $units] + $path * $ronFull}] $farads $delay]
    set fall [settling [expr {$units - 1}] [expr {$path * $ronZero}] $farads $delay]
    set midUp [settling $half [expr {[thevenin $unit $half $units] + $path * $ronHalf}] $farads $delay]
    set midDown [settling $half [expr {$path * $ronZero}] $farads $delay]
    lassign [rippleGain $unit $ronHalf $gate $half $rows $columns [lindex [dict get $entries rippleBand] 1]] gain psrr

    # the filtered branch passes the ripple to the gates through its pole
    if {[dict exists $design filter] && [dict get $design filter] ne ""} {
        set omega [expr {2 * acos(-1) * [lindex [dict get $entries rippleBand] 1] * [dict get $design filter corners $corner tau]}]
        set gain [expr {$gain / sqrt(1 + $omega ** 2)}]
        set psrr [expr {-20 * log10($gain)}]
    }

    lassign [dict get $entries noiseBand] low high
    set outputOhms [expr {[thevenin $unit $half $units] + $path * $ronHalf}]
    return [dict create unit $unit total [expr {$unit * $units}] iref [expr {$vrefh / ($unit * $units)}] \
            rise $rise fall $fall mid [expr {max($midUp, $midDown)}] psrr $psrr gain $gain \
            noise [noise $outputOhms [dict get $setting temp] [expr {$high - $low}]] outputOhms $outputOhms \
            ronFull $ronFull ronZero $ronZero ronHalf $ronHalf gate $gate junction $junction bus $bus \
            farads $farads delay $delay supply $supply]
}

# Checks of a design at every corner: {lower upper}, 1 where iref (the
# lower bound of the window) and the upper bounds hold.
proc ::ocodacsizer::size::Checks {spec char entries limits design} {
    set lower 1
    set upper 1
    foreach corner [dict keys [dict get $spec corners]] {
        set figures [Corner $spec $char $entries $design $corner]
        if {[dict get $figures iref] * [dict get $entries irefFactor] > [dict get $limits iref]} {
            set lower 0
        }
        if {[dict get $figures psrr] < [dict get $limits psrr] + [dict get $entries psrrMargin]
                || [dict get $figures rise] * [dict get $entries settlingFactor] > [dict get $limits settling]
                || [dict get $figures mid] * [dict get $entries settlingFactor] > [dict get $limits settlingMid]} {
            set upper 0
        }
    }
    return [list $lower $upper]
}

# Smallest grid length, from least to greatest, at which test holds;
# test must turn from false to true as the length grows. Returns "" when it
# never holds.
proc ::ocodacsizer::size::FirstLength {test least greatest} {
    set lengthGrid $::ocodacsizer::spec::lengthGrid
    set low [expr {int(round($least / $lengthGrid))}]
    set high [expr {int(round($greatest / $lengthGrid))}]
    if {![{*}$test [expr {$high * $lengthGrid}]]} {
        return ""
    }
    if {[{*}$test [expr {$low * $lengthGrid}]]} {
        return [format %.3f [expr {$low * $lengthGrid}]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$test [expr {$middle * $lengthGrid}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [format %.3f [expr {$high * $lengthGrid}]]
}

proc ::ocodacsizer::size::Area {spec width length} {
    dict set spec unit [dict create width $width length $length]
    lassign [::ocodacsizer::layout::stringArea [::ocodacsizer::layout::stringGeometry $spec]] x y
    return [expr {$x * $y}]
}

# End of a measured range nearest to a value
proc ::ocodacsizer::size::Nearest {value ends} {
    lassign $ends low high
    return [expr {abs($value - $low) <= abs($value - $high) ? $low : $high}]
}

# Drive currents per um and capacitances per um of VDDA logic at a corner,
# the currents at the characterised point nearest to it
proc ::ocodacsizer::size::Drive {spec char corner} {
    set ends [dict get $char ends]
    set setting [dict get $spec corners $corner]
    set vdda [dict get $setting vdd]
    set point [list [dict get $setting process] [Nearest [dict get $setting temp] [dict get $ends temp]] \
            [Nearest [dict get $setting params vccd] [dict get $ends vccd]] [Nearest $vdda [dict get $ends vdda]]]
    return [dict create vdda $vdda \
            nLogic [::ocodacsizer::char::value $char idriveLogic nfet_g5v0d10v5 1x0.5 {*}$point] \
            pLogic [::ocodacsizer::char::value $char idrive pfet_g5v0d10v5 1x0.5 {*}$point] \
            nShift [::ocodacsizer::char::value $char idrive nfet_g5v0d10v5 1x0.5 {*}$point] \
            cgate [::ocodacsizer::char::value $char cgate nfet_g5v0d10v5 1x0.5 $corner $vdda] \
            cjn [::ocodacsizer::char::value $char cjunction nfet_g5v0d10v5 1x0.5 $corner $vdda] \
            cjp [::ocodacsizer::char::value $char cjunction pfet_g5v0d10v5 1x0.5 $corner $vdda]]
}

# Wiring capacitance of each logic node: the drive's wiring entry, which
# only the predictions of the drawn cells set
proc ::ocodacsizer::size::Wiring {drive} {
    return [expr {[dict exists $drive wiring] ? [dict get $drive wiring] : 0.0}]
}

# Input capacitance of an inverter {nmos pmos}
proc ::ocodacsizer::size::InputCap {drive stage} {
    return [expr {([lindex $stage 0] + [lindex $stage 1]) * [dict get $drive cgate]}]
}

# Delay of one VDDA inverter {nmos pmos} into a load, its own drains
# added: the mean of the falling and rising edge, each the load swung
# through half the supply at the full current of its device. The input
# ramps about as slowly as the output, so the device gives its full
# current over only part of the swing, which rampFactor takes up.
proc ::ocodacsizer::size::StageDelay {drive stage load rampFactor} {
    lassign $stage nmos pmos
    set node [expr {$load + $nmos * [dict get $drive cjn] + $pmos * [dict get $drive cjp] + [Wiring $drive]}]
    set half [expr {[dict get $drive vdda] / 2}]
    set fall [expr {$node * $half / ($nmos * [dict get $drive nLogic])}]
    set rise [expr {$node * $half / ($pmos * [dict get $drive pLogic])}]
    return [expr {$rampFactor * ($fall + $rise) / 2}]
}

# Delay of a chain of inverters into a load
proc ::ocodacsizer::size::ChainDelay {drive stages load rampFactor} {
    set delay 0.0
    foreach stage $stages next [concat [lrange $stages 1 end] [list ""]] {
        set stageLoad [expr {$next eq "" ? $load : [InputCap $drive $next]}]
        set delay [expr {$delay + [StageDelay $drive $stage $stageLoad $rampFactor]}]
    }
    return $delay
}

# Level shifter into the buffer on each node: one node falls through its
# pull-down against the other pull-up, then the other node rises through
# its pull-up alone. A buffer on the falling node waits for the first,
# one on the rising node for both, so the mean over the edges is the fall
# and half the rise.
proc ::ocodacsizer::size::ShifterDelay {drive shifter bufferInput rampFactor} {
    set pullDown [dict get $shifter pullDown width]
    set pullUp [dict get $shifter pullUp width]
    set node [expr {$pullDown * [dict get $drive cjn] + $pullUp * ([dict get $drive cjp] + [dict get $drive cgate]) + $bufferInput
            + [Wiring $drive]}]
    set half [expr {[dict get $drive vdda] / 2}]
    set fall [expr {$node * $half / ($pullDown * [dict get $drive nShift] - $pullUp * [dict get $drive pLogic])}]
    set rise [expr {$node * $half / ($pullUp * [dict get $drive pLogic])}]
    return [expr {$rampFactor * ($fall + $rise / 2)}]
}

# Delay stage of a D bit: stages minimum inverters, each node loaded by a
# gate pair of loadWidth (NMOS to VSS, PMOS at the logic ratio to VDDA)
proc ::ocodacsizer::size::DelayStages {delay} {
    set stage [list [dict get $delay nmos] [dict get $delay pmos]]
    return [lrepeat [dict get $delay stages] $stage]
}

proc ::ocodacsizer::size::DelayDelay {drive delay load rampFactor} {
    set gates [expr {([dict get $delay loadNmos] + [dict get $delay loadPmos]) * [dict get $drive cgate]}]
    set total 0.0
    set stages [DelayStages $delay]
    foreach stage $stages next [concat [lrange $stages 1 end] [list ""]] {
        set stageLoad [expr {($next eq "" ? $load : [InputCap $drive $next]) + $gates}]
        set total [expr {$total + [StageDelay $drive $stage $stageLoad $rampFactor]}]
    }
    return $total
}

# Input load of a latch while it is open: the pass-gate drains and the
# forward inverter's gates behind them
proc ::ocodacsizer::size::LatchInput {drive latch} {
    set pass [dict get $latch pass]
    set forward [dict get $latch forward]
    return [expr {[dict get $pass nmos width] * [dict get $drive cjn] + [dict get $pass pmos width] * [dict get $drive cjp] \
            + [InputCap $drive [list [dict get $forward nmos width] [dict get $forward pmos width]]]}]
}

# Pin to latch enable (LOAD) and pin to latch input (D) at every corner,
# with the delay stage's own share of the D path, seconds. wiring is the
# capacitance added to every node: 0 for the schematic, nodeWiring for
# the drawn cells; lineWiring is the drawn wiring of the L and LB lines
# through the slices, added to the buffer's load.
proc ::ocodacsizer::size::CodePaths {spec char entries shifter latch delay {wiring 0.0} {lineWiring 0.0}} {
    set ramp [dict get $entries rampFactor]
    set buffer [dict get $shifter buffer stages]
    set result [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        set drive [Drive $spec $char $corner]
        dict set drive wiring $wiring
        set shift [ShifterDelay $drive $shifter [InputCap $drive [lindex $buffer 0]] $ramp]
        set loadPath [expr {$shift + [ChainDelay $drive $buffer [expr {[dict get $shifter buffer load] + $lineWiring}] $ramp]}]
        set first [lindex [DelayStages $delay] 0]
        set stages [DelayDelay $drive $delay [LatchInput $drive $latch] $ramp]
        set dPath [expr {$shift + [ChainDelay $drive $buffer [InputCap $drive $first] $ramp] + $stages}]
        dict set result $corner [dict create loadPath $loadPath dPath $dPath margin [expr {$dPath - $loadPath}] setup $stages]
    }
    return $result
}

# Delay stage: the least load width on the grid, from minimumWidth up,
# that gives every corner holdFactor times the hold margin; the setup time
# that it adds must stay under setupLimit.
proc ::ocodacsizer::size::delayStage {spec char entries shifter latch} {
    set beta [Beta $char]
    set minimum [Grid [dict get $entries minimumWidth] 0.01]
    set target [expr {[dict get $entries holdFactor] * [dict get $entries holdMargin]}]
    set delay [dict create stages [dict get $entries delayStages] nmos $minimum pmos [Grid [expr {$beta * $minimum}] 0.01] \
            loadNmos 0 loadPmos 0]

    # the margin grows linearly with the load width
    set bare [CodePaths $spec $char $entries $shifter $latch $delay]
    dict set delay loadNmos 1.0
    dict set delay loadPmos $beta
    set unit [CodePaths $spec $char $entries $shifter $latch $delay]
    set width $minimum
    dict for {corner paths} $bare {
        set slope [expr {[dict get $unit $corner margin] - [dict get $paths margin]}]
        set need [expr {($target - [dict get $paths margin]) / $slope}]
        set width [expr {max($width, $need)}]
    }
    set width [Grid [expr {ceil($width / 0.01 - 1e-6) * 0.01}] 0.01]
    dict set delay loadNmos $width
    dict set delay loadPmos [Grid [expr {$beta * $width}] 0.01]

    set paths [CodePaths $spec $char $entries $shifter $latch $delay]
    dict for {corner figures} $paths {
        if {[dict get $figures margin] < $target - 1e-15} {
            error "delay stage: load width $width um leaves [format %.3g [expr {1e9 * [dict get $figures margin]}]] ns of hold margin at $corner"
        }
        if {[dict get $figures setup] > [dict get $entries setupLimit]} {
            error "delay stage: [format %.3g [expr {1e9 * [dict get $figures setup]}]] ns of added setup time at $corner exceeds setupLimit"
        }
    }
    dict set delay equation "t_hold = t_D - t_LOAD >= holdFactor holdMargin at every corner, t_stage = rampFactor (C V/2) (1/I_n + 1/I_p) / 2"
    dict set delay inputs [dict create holdMargin [dict get $entries holdMargin] holdFactor [dict get $entries holdFactor] \
            rampFactor [dict get $entries rampFactor] setupLimit [dict get $entries setupLimit]]
    return [list $delay $paths]
}

# Logic delay from the LOAD edge to the switch gates at every corner: the
# level shifter, its buffer, the latch and the driver chain.
proc ::ocodacsizer::size::LogicDelay {spec char entries shifter bufferStages clockLoad chainStages} {
    set result [dict create]
    set beta [Beta $char]
    set ramp [dict get $entries rampFactor]
    foreach corner [dict keys [dict get $spec corners]] {
        set drive [Drive $spec $char $corner]
        set stages [lmap input $bufferStages {inverter $input $beta [dict get $drive cgate] [dict get $entries minimumWidth]}]
        set chain [lmap input $chainStages {inverter $input $beta [dict get $drive cgate] [dict get $entries minimumWidth]}]
        set first [lindex $chain 0]
        set delay [ShifterDelay $drive $shifter [InputCap $drive [lindex $stages 0]] $ramp]
        set delay [expr {$delay + [ChainDelay $drive $stages $clockLoad $ramp]}]

        # latch pass gate and forward inverter, then the column chain
        set delay [expr {$delay + [ChainDelay $drive [list $first $first] [InputCap $drive $first] $ramp]}]
        set last [lindex $chain end]
        set delay [expr {$delay + [ChainDelay $drive $chain [expr {[InputCap $drive $last] * [dict get $entries fanout]}] $ramp]}]
        dict set result $corner $delay
    }
    return $result
}

# Sizes the DAC. Returns the sizing dictionary.
proc ::ocodacsizer::size::size {spec char} {
    set lengthRange $::ocodacsizer::spec::lengthRange
    set entries [entries $spec]
    set limits [limits $spec $entries]
    foreach corner [dict keys [dict get $spec corners]] {
        if {![dict exists $char corners $corner]} {
            error "characterisation has no corner $corner of the specification (make char)"
        }
    }
    set units [dict get $spec units]
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set levels [expr {int(round(log($columns) / log(2)))}]
    set switchLength [dict get $entries switchLength]

    # mismatch budget
    set montecarlo [mcFactors $units [dict get $limits samples] [dict get $entries inlPercentile] \
            [dict get $entries montecarlo seed] [dict get $entries montecarlo sets]]
    set dnlSpread [expr {([dict get $limits dnl] - [dict get $entries dnlWiring]) / ([dict get $entries dnlSigmas] * [dict get $montecarlo dnl])}]
    set inlSpread [expr {([dict get $limits inl] - [dict get $entries inlWiring]) / ([dict get $montecarlo inl] * sqrt($units) / 2)}]
    set spreadLimit [expr {min($dnlSpread, $inlSpread)}]

    # code path
    set shifter [shifter $char $entries]
    set latch [latch $char $entries]
    set cgate [::ocodacsizer::char::value $char cgate nfet_g5v0d10v5 1x0.5 tt [dict get $spec corners tt vdd]]
    set beta [Beta $char]
    set minimum [dict get $entries minimumWidth]
    set inputCap [expr {(1 + $beta) * $minimum * $cgate}]

    # level-shifter input inverter and buffer; LOAD's buffer drives every latch
    dict set shifter input [ShifterInput $char $entries $shifter $cgate]
    set clockLoad [expr {[dict get $spec bits] * [LatchClock $latch $cgate]}]
    set bufferStages [chain $clockLoad $inputCap [dict get $entries fanout]]
    dict set shifter buffer [dict create load [format %.6g $clockLoad] \
            stages [lmap input $bufferStages {inverter $input $beta $cgate $minimum}]]

    # delay stage of each D bit
    lassign [delayStage $spec $char $entries $shifter $latch] delay paths

    # output capacitor
    set capacitor [outputCap $char $entries]
    set capSide [dict get $capacitor width]

    # decoder NAND4 and gating NAND2, stacks widened by their height; the
    # row select is a NOR2 of the NAND4 and its delayed copy, so a row
    # closes at once and opens only after the delay
    set gates [dict create \
        decoder [dict create nmos [Grid [expr {4 * $minimum}] 0.01] pmos [Grid [expr {$beta * $minimum}] 0.01]] \
        gating [dict create nmos [Grid [expr {2 * $minimum}] 0.01] pmos [Grid [expr {$beta * $minimum}] 0.01]] \
        delay [dict create nmos [Grid $minimum 0.01] pmos [Grid [expr {$beta * $minimum}] 0.01] stages [dict get $entries breakStages]]]
    set decoderInput [expr {(4 + $beta) * $minimum * $cgate}]
    set gatingInput [expr {(2 + $beta) * $minimum * $cgate}]

    # code path's dip at the highest VDDA, in pulses of Q / I_peak
    set bounceCorner [lindex [pick greatest [lmap corner [dict keys [dict get $spec corners]] {
        list $corner [dict get $spec corners $corner vdd]
    }]] 0]
    lassign [SupplyPeak $spec $char $entries $shifter $delay $bounceCorner] peak charge
    set pulse [expr {$charge / $peak}]

    # switch widths, smallest first
    set switchWidths [lsort -real [lmap size [dict keys [dict get $char coefficients ron nfet_g5v0d10v5]] {
        lindex [split $size x] 0
    }]]
    set widths [lsort -real [lmap key [dict keys [dict get $char coefficients rbody res_high_po]] {set key}]]
    set tried {}
    set chosen {}
    set filterFaults {}
    foreach switchWidth $switchWidths {
        set loads [dict create \
            leaf [expr {$columns / 2 * $switchWidth * $cgate}] \
            column [expr {$rows * $columns / 4 * $switchWidth * $cgate}] \
            row [expr {$switchWidth * $cgate + 2 * $gatingInput}] \
            address [expr {$rows / 2 * $decoderInput}] \
            leafAddress [expr {$rows * $gatingInput}]]
        set chainStages [chain [dict get $loads column] $inputCap [dict get $entries fanout]]
        set delays [LogicDelay $spec $char $entries $shifter $bufferStages $clockLoad $chainStages]
        set filter ""
        if {[dict get $entries filteredSupply]} {
            if {[catch {gateFilter $spec $char $entries [switchedLines $loads $levels [dict get $entries fanout]] $pulse $bounceCorner} filter]} {
                lappend filterFaults "$filter at $switchWidth um"
                continue
            }
            dict for {corner logic} $delays {
                dict set delays $corner [expr {$logic + [dict get $filter corners $corner delay]}]
            }
        }

        set candidates {}
        foreach width $widths {
            set design [dict create width $width length 1 switchWidth $switchWidth capSide $capSide logicDelay $delays filter $filter]
            set spreadTest [list apply {{char width limit length} {
                expr {[::ocodacsizer::size::unitSpread $char $width $length] <= $limit}
            }} $char $width $spreadLimit]
            set lowerTest [list apply {{spec char entries limits design length} {
                dict set design length $length
                lindex [::ocodacsizer::size::Checks $spec $char $entries $limits $design] 0
            }} $spec $char $entries $limits $design]
            set upperFails [list apply {{spec char entries limits design length} {
                dict set design length $length
                expr {![lindex [::ocodacsizer::size::Checks $spec $char $entries $limits $design] 1]}
            }} $spec $char $entries $limits $design]

            set spreadLength [FirstLength $spreadTest {*}$lengthRange]
            set lowerLength [FirstLength $lowerTest {*}$lengthRange]
            set failLength [FirstLength $upperFails {*}$lengthRange]
            set upperLength [format %.3f [expr {$failLength eq "" ? [lindex $lengthRange 1] : $failLength - $::ocodacsizer::spec::lengthGrid}]]
            set record [dict create width $width spreadLength $spreadLength lowerLength $lowerLength upperLength $upperLength]
            if {$spreadLength ne ""} {
                dict set record spreadArea [Area $spec $width $spreadLength]
            }
            if {$spreadLength eq "" || $lowerLength eq "" || $upperLength < [lindex $lengthRange 0]} {
                dict set record fits 0
            } else {
                set length [expr {max($spreadLength, $lowerLength)}]
                dict set record fits [expr {$length <= $upperLength + 1e-9}]
                dict set record length $length
                dict set record area [Area $spec $width $length]
                if {[dict get $record fits]} {
                    lappend candidates [list $width [dict get $record area]]
                }
            }
            dict set tried $switchWidth $width $record
        }

        # falling steps do not depend on the unit
        if {[llength $candidates]} {
            lassign [pick least $candidates] width
            set length [dict get $tried $switchWidth $width length]
            set design [dict create width $width length $length switchWidth $switchWidth capSide $capSide logicDelay $delays filter $filter]
            set falls [lmap corner [dict keys [dict get $spec corners]] {
                dict get [Corner $spec $char $entries $design $corner] fall
            }]
            if {[tcl::mathfunc::max {*}$falls] * [dict get $entries settlingFactor] <= [dict get $limits settling]} {
                set chosen $design
                dict set chosen loads $loads
                dict set chosen chainStages $chainStages
                break
            }
        }
    }
    if {$chosen eq ""} {
        set reason ""
        if {[llength $filterFaults]} {
            set reason "; [join $filterFaults {; }]"
        }
        error "no switch width of [join $switchWidths {, }] um and no unit meets the spread limit of [format %.4f $spreadLimit] inside the resistance window at every corner$reason"
    }
    dict set chosen beta $beta
    dict set chosen gates $gates
    dict set chosen capacitor $capacitor
    dict set chosen delay $delay
    dict set chosen paths $paths
    set sizing [Report $spec $char $entries $limits $montecarlo $spreadLimit $dnlSpread $inlSpread $shifter $latch $cgate $inputCap $chosen $tried]
    dict set sizing predictions area [BlockArea $spec $sizing [dict get $limits area]]
    return $sizing
}

# Bounding box of the block: the core and the strip as their generators
# draw them from this sizing, side by side on one y frame with the top
# cell's gap between them. Where the strip cannot be drawn the prediction
# has no value and says why.
proc ::ocodacsizer::size::BlockArea {spec sizing limit} {
    set spec [::ocodacsizer::spec::withUnit $spec [dict get $sizing unit] "the sizing"]
    set equation "A = (W_core + gap + W_strip) (greatest top - least bottom)"
    if {[catch {::ocodacsizer::layout::blockArea $spec $sizing} block]} {
        return [dict create value "" unit um2 corner "" limit $limit stretch 1 equation $equation \
                inputs [dict create reason $block]]
    }
    return [dict create value [format %.6g [dict get $block area]] unit um2 corner "" limit $limit stretch 1 \
            equation $equation inputs [dict remove $block area]]
}

# Greatest VDDA current of one D bit's code path as it toggles, with the
# charge of one edge: every node draws on average half its capacitance
# times VDDA an edge, and a group of stages draws its charge over its own
# delay. The shifter with its buffers switches at once and the delay
# stages one after another. Returns {current charge group}.
proc ::ocodacsizer::size::SupplyPeak {spec char entries shifter delay corner} {
    set drive [Drive $spec $char $corner]
    set ramp [dict get $entries rampFactor]
    set vdda [dict get $drive vdda]
    set buffer [dict get $shifter buffer stages]
    set stages [DelayStages $delay]
    set first [InputCap $drive [lindex $stages 0]]
    set gates [expr {([dict get $delay loadNmos] + [dict get $delay loadPmos]) * [dict get $drive cgate]}]

    # shifter nodes, then both buffer chains; the complement chain ends
    # on its own drains
    set pullDown [dict get $shifter pullDown width]
    set pullUp [dict get $shifter pullUp width]
    set node [expr {$pullDown * [dict get $drive cjn] + $pullUp * ([dict get $drive cjp] + [dict get $drive cgate]) \
            + [InputCap $drive [lindex $buffer 0]]}]
    set nodes [expr {2 * $node}]
    foreach end [list $first 0.0] {
        foreach stage $buffer next [concat [lrange $buffer 1 end] [list ""]] {
            set load [expr {$next eq "" ? $end : [InputCap $drive $next]}]
            set nodes [expr {$nodes + $load + [lindex $stage 0] * [dict get $drive cjn] + [lindex $stage 1] * [dict get $drive cjp]}]
        }
    }
    set shiftCharge [expr {$nodes * $vdda / 2}]
    set shiftTime [expr {[ShifterDelay $drive $shifter [InputCap $drive [lindex $buffer 0]] $ramp] + [ChainDelay $drive $buffer $first $ramp]}]

    # one delay stage
    set stage [lindex $stages 0]
    set stageNode [expr {$first + $gates + [lindex $stage 0] * [dict get $drive cjn] + [lindex $stage 1] * [dict get $drive cjp]}]
    set stageCharge [expr {$stageNode * $vdda / 2}]
    set stageTime [StageDelay $drive $stage [expr {$first + $gates}] $ramp]

    set shiftCurrent [expr {$shiftCharge / $shiftTime}]
    set stageCurrent [expr {$stageCharge / $stageTime}]
    set charge [expr {$shiftCharge + [llength $stages] * $stageCharge}]
    if {$shiftCurrent >= $stageCurrent} {
        return [list $shiftCurrent $charge shifter]
    }
    return [list $stageCurrent $charge delay]
}

# Capacitance that the line drivers switch on a code change: every column
# line pair, the select line and the leaf line of the new row, each with
# its driver chain tapered by the fan-out
proc ::ocodacsizer::size::switchedLines {loads levels fanout} {
    set lines [expr {($levels - 1) * [dict get $loads column] + [dict get $loads row] + [dict get $loads leaf]}]
    return [expr {$lines * $fanout / ($fanout - 1)}]
}

# Filtered branch of VDDA for the column, leaf and select drivers: a
# res_high_po of the least characterised width from VDDA and a square
# cap_mim_m3_1 to VSS. The capacitor holds the charge of a code change to
# filterDroop of VDDA. The code path dips VDDA in pulses of t = Q / I_peak,
# and the branch passes the area of a pulse over its time constant, so
# tau = t / filterRatio at the corner of the bounce. While the drooped
# branch recovers the gates settle with it: tau ln(2 units droop) joins
# the logic delay of every corner.
proc ::ocodacsizer::size::gateFilter {spec char entries switched pulse bounceCorner} {
    set width [lindex [lsort -real [dict keys [dict get $char coefficients rbody res_high_po]]] 0]
    set target [expr {$switched / [dict get $entries filterDroop]}]
    set capacitor [MimSquare $char $target "a filter capacitor" "switched / filterDroop"]
    set side [dict get $capacitor width]
    set tau [expr {$pulse / [dict get $entries filterRatio]}]

    # length at the corner of the bounce, on the unit grid
    set farads [mimCap $char $side $bounceCorner]
    set body [::ocodacsizer::char::value $char rbody res_high_po $width $bounceCorner]
    set head [::ocodacsizer::char::value $char rhead res_high_po $width $bounceCorner]
    set grid $::ocodacsizer::spec::lengthGrid
    lassign $::ocodacsizer::spec::lengthRange least greatest
    set length [expr {max($least, $grid * ceil((($tau / $farads - $head) / $body) / $grid - 1e-9))}]
    if {$length > $greatest} {
        error "the filter resistor needs [format %.2f $length] um of res_high_po at $width um, more than the $greatest um of one segment"
    }
    set length [format %.2f $length]
    set model sky130_fd_pr__res_high_po_[string map {. p} $width]

    set units [dict get $spec units]
    set figures [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        set ohms [unitResistance $char $width $length $corner]
        set cornerTau [expr {$ohms * [mimCap $char $side $corner]}]
        set droop [expr {$switched / [mimCap $char $side $corner]}]
        dict set figures $corner [dict create tau $cornerTau droop $droop \
                delay [expr {$cornerTau * max(0.0, log(2 * $units * $droop))}]]
    }
    return [dict create \
        resistor [dict create model $model width $width length $length value [format %.6g [unitResistance $char $width $length tt]]] \
        capacitor $capacitor switched [format %.6g $switched] pulse [format %.6g $pulse] tau [format %.6g $tau] \
        corners $figures \
        equation "C_f = switched / filterDroop; tau = (Q / I_peak) / filterRatio at $bounceCorner; t_settle += tau ln(2 units droop)"]
}

# String at a tap over a pulse of t: the Thevenin resistance, or where each
# tap holds a capacitance C_u, the RC ladder of both halves of the string,
# sqrt(R_u t / C_u) / 2, whichever is less
proc ::ocodacsizer::size::tapImpedance {unit tapFarads pulse thevenin} {
    if {$tapFarads <= 0} {
        return $thevenin
    }
    return [expr {min($thevenin, sqrt($unit * $pulse / $tapFarads) / 2)}]
}

# Supply bounce on the held output. Each coupling is {net farads position
# supply}: a capacitance from the selected path to VDDA or to a line held
# high, at its place on the path (the tap at 0, VOUT at the switch count,
# a closed gate halfway between its nodes). Charge coupled at position p
# divides between the string and the output node by the resistance on
# each side, so w = (Z_tap + p R_on) / (Z_tap + n R_on) of it reaches VOUT.
#   glitch = sum(dip_supply w C) / (C_node + sum(C))
# Returns the glitch in LSB and the share of each net.
proc ::ocodacsizer::size::bounce {couplings node path dips lsb} {
    set count [dict get $path switches]
    set ron [dict get $path ron]
    set tap [dict get $path tap]
    set total 0.0
    foreach coupling $couplings {
        lassign $coupling net farads position supply
        if {![dict exists $dips $supply]} {
            error "coupling of $net names supply '$supply', which has no dip"
        }
        if {$position < 0 || $position > $count} {
            error "coupling of $net sits at $position, off the path of $count switches"
        }
        set total [expr {$total + $farads}]
    }
    set value 0.0
    set shares [dict create]
    foreach coupling $couplings {
        lassign $coupling net farads position supply
        set weight [expr {($tap + $position * double($ron)) / ($tap + $count * double($ron))}]
        set glitch [expr {[dict get $dips $supply] * $weight * $farads / ($node + $total) / $lsb}]
        set value [expr {$value + $glitch}]
        set share [expr {[dict exists $shares $net] ? [dict get $shares $net]
                : [dict create farads 0.0 reaching 0.0 lsb 0.0 supply $supply]}]
        dict set share farads [expr {[dict get $share farads] + $farads}]
        dict set share reaching [expr {[dict get $share reaching] + $weight * $farads}]
        dict set share lsb [expr {[dict get $share lsb] + $glitch}]
        dict set shares $net $share
    }
    return [dict create value $value farads $total shares $shares]
}

# Couplings of the closed gates of the selected path, one a switch
proc ::ocodacsizer::size::gateCouplings {count gate supply} {
    set couplings {}
    for {set switch 1} {$switch <= $count} {incr switch} {
        lappend couplings [list gates $gate [expr {$switch - 0.5}] $supply]
    }
    return $couplings
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Worst of a figure over the corners, in the row's unit; a limit of "" is
# a figure that only feeds another.
proc ::ocodacsizer::size::Prediction {pairs mode limit unit scale equation inputs} {
    lassign [pick $mode $pairs] corner value
    if {$limit ne ""} {
        set limit [format %.6g [expr {$limit * $scale}]]
    }
    return [dict create value [format %.6g [expr {$value * $scale}]] unit $unit corner $corner \
            limit $limit equation $equation inputs $inputs]
}

# {corner value} of one figure at every corner
proc ::ocodacsizer::size::Each {figures name} {
    set pairs {}
    dict for {corner values} $figures {
        lappend pairs [list $corner [dict get $values $name]]
    }
    return $pairs
}

proc ::ocodacsizer::size::Report {spec char entries limits montecarlo spreadLimit dnlSpread inlSpread shifter latch cgate inputCap chosen tried} {
    set units [dict get $spec units]
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    set levels [expr {int(round(log($columns) / log(2)))}]
    set width [dict get $chosen width]
    set length [dict get $chosen length]
    set switchWidth [dict get $chosen switchWidth]
    set switchLength [dict get $entries switchLength]

    # every corner
    set figures [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        dict set figures $corner [Corner $spec $char $entries $chosen $corner]
        dict for {name value} [dict get $chosen paths $corner] {
            dict set figures $corner $name $value
        }
    }

    # code paths of the drawn cells, every node with nodeWiring added and
    # the L and LB lines with clockWiring for each slice
    set drawn [CodePaths $spec $char $entries $shifter $latch [dict get $chosen delay] [dict get $entries nodeWiring] \
            [expr {[dict get $spec bits] * [dict get $entries clockWiring]}]]
    dict for {corner paths} $drawn {
        dict set figures $corner dPathDrawn [dict get $paths dPath]
        dict set figures $corner loadPathDrawn [dict get $paths loadPath]
    }
    set tt [dict get $figures tt]
    set spread [unitSpread $char $width $length]
    set predictions [dict create]

    dict set predictions iref [Prediction [Each $figures iref] greatest [dict get $limits iref] uA 1e6 \
            "I = VREFH / (units R_u)" [dict create vrefh [dict get $spec vrefh] units $units irefFactor [dict get $entries irefFactor]]]
    dict set predictions psrr [Prediction [Each $figures psrr] least [dict get $limits psrr] dB 1 \
            "PSRR = -20 log(2 pi f sum(C_g/2 (T_child + T_parent)))" \
            [dict create frequency [lindex [dict get $entries rippleBand] 1] code [expr {$units / 2}] \
            closedSwitches [llength [closedSwitches [expr {$units / 2}] $columns]] psrrMargin [dict get $entries psrrMargin] \
            gateFarads [dict get $tt gate] ronHalf [dict get $tt ronHalf]]]
    dict set predictions settling_rise [Prediction [Each $figures rise] greatest [dict get $limits settling] us 1e6 \
            "t = ln(2 (units - 1)) (R_th(units - 1) + [expr {$levels + 1}] R_on(VREFH)) C + t_logic" \
            [dict create load [dict get $entries load] bus [dict get $tt bus] ronFull [dict get $tt ronFull] settlingFactor [dict get $entries settlingFactor]]]
    dict set predictions settling_fall [Prediction [Each $figures fall] greatest [dict get $limits settling] us 1e6 \
            "t = ln(2 (units - 1)) [expr {$levels + 1}] R_on(0 V) C + t_logic" \
            [dict create load [dict get $entries load] bus [dict get $tt bus] ronZero [dict get $tt ronZero]]]
    dict set predictions settling_mid [Prediction [Each $figures mid] greatest [dict get $limits settlingMid] us 1e6 \
            "t = ln(units) (R_th(units / 2) + [expr {$levels + 1}] R_on(VREFH / 2)) C + t_logic" \
            [dict create load [dict get $entries load] bus [dict get $tt bus] ronHalf [dict get $tt ronHalf]]]
    dict set predictions logic_delay [Prediction [Each $figures delay] greatest "" us 1e6 \
            "sum of C_stage (VDDA / 2) / I_stage over shifter, latch and chain" [dict create stages [llength [dict get $chosen chainStages]]]]
    dict set predictions hold_margin [Prediction [Each $figures margin] least [dict get $entries holdMargin] ns 1e9 \
            "t_hold = t_D - t_LOAD, pin to latch input less pin to latch enable" \
            [dict create holdFactor [dict get $entries holdFactor] rampFactor [dict get $entries rampFactor]]]
    dict set predictions d_path [Prediction [Each $figures dPath] greatest "" ns 1e9 \
            "shifter, buffer and delay stage, each stage t = rampFactor (C V/2) (1/I_n + 1/I_p) / 2" \
            [dict create stages [expr {[llength [dict get $shifter buffer stages]] + [dict get $chosen delay stages]}]]]
    dict set predictions load_path [Prediction [Each $figures loadPath] greatest "" ns 1e9 \
            "shifter and buffer into the latch clocks" [dict create load [dict get $shifter buffer load]]]
    dict set predictions setup_added [Prediction [Each $figures setup] greatest [dict get $entries setupLimit] ns 1e9 \
            "delay stage alone" [dict create stages [dict get $chosen delay stages]]]
    dict set predictions noise [Prediction [Each $figures noise] greatest [dict get $limits noise] uV 1e6 \
            "v = sqrt(4 k T R_out B)" [dict create band [dict get $entries noiseBand] outputOhms [dict get $tt outputOhms]]]
    dict set predictions dnl_sigma [dict create value [format %.6g $spread] unit "" corner tt \
            limit [format %.6g $dnlSpread] equation "sigma_u = sqrt(A_body^2 (R_body/R)^2 / (W L) + A_head^2 (R_head/R)^2 / W)" \
            inputs [dict create aBody [::ocodacsizer::char::value $char amatch res_high_po body tt] \
                    aHead [::ocodacsizer::char::value $char amatch res_high_po head tt]]]
    dict set predictions dnl [dict create value [format %.6g [expr {[dict get $entries dnlSigmas] * [dict get $montecarlo dnl] * $spread}]] \
            unit LSB corner tt limit [format %.6g [expr {[dict get $limits dnl] - [dict get $entries dnlWiring]}]] \
            equation "DNL = dnlSigmas f_dnl sigma_u" inputs [dict create dnlSigmas [dict get $entries dnlSigmas] fDnl [dict get $montecarlo dnl]]]
    dict set predictions inl [dict create value [format %.6g [expr {[dict get $montecarlo inl] * sqrt($units) / 2 * $spread}]] \
            unit LSB corner tt limit [format %.6g [expr {[dict get $limits inl] - [dict get $entries inlWiring]}]] \
            equation "INL = f_inl sqrt(units) / 2 sigma_u" inputs [dict create fInl [dict get $montecarlo inl] samples [dict get $limits samples]]]

    # feed-through shares at the highest VDDA, with no load on VOUT
    lassign [pick greatest [Each $figures supply]] supplyCorner supply
    set lsb [expr {[dict get $spec vrefh] / $units}]
    set node [dict get $figures $supplyCorner bus]
    set coupling [expr {[dict get $entries feedthroughWiring] * $lsb * $node / $supply}]
    set gate [dict get $figures $supplyCorner gate]
    set pathGates [expr {($levels + 1) * $gate}]
    lassign [SupplyPeak $spec $char $entries $shifter [dict get $chosen delay] $supplyCorner] peak charge group
    set dip [expr {[dict get $entries supplyResistance] * [dict get $spec bits] * $peak}]
    set pulse [expr {$charge / $peak}]
    set filter [dict get $chosen filter]
    set filtered [expr {$filter ne ""}]
    set filteredDip [expr {$filtered ? $dip * min(1.0, $pulse / [dict get $filter corners $supplyCorner tau]) : $dip}]
    set dips [dict create VDDA $dip filtered $filteredDip]
    set path [dict create switches [expr {$levels + 1}] ron [dict get $figures $supplyCorner ronHalf] \
            tap [thevenin [dict get $figures $supplyCorner unit] [expr {$units / 2}] $units]]
    set direct [bounce [gateCouplings [expr {$levels + 1}] $gate VDDA] $node $path $dips $lsb]
    set held [bounce [gateCouplings [expr {$levels + 1}] $gate [expr {$filtered ? "filtered" : "VDDA"}]] $node $path $dips $lsb]
    if {!$filtered && [dict get $direct value] > [dict get $entries feedthroughBounce]} {
        error [format "the supply bounce of %.3g LSB at %s exceeds the feedthroughBounce share of %g LSB; set filteredSupply to 1" \
                [dict get $direct value] $supplyCorner [dict get $entries feedthroughBounce]]
    }
    dict set predictions feedthrough_bounce [dict create value [format %.6g [dict get $held value]] unit LSB corner $supplyCorner \
            limit [dict get $entries feedthroughBounce] \
            equation "glitch = sum(dip w C) / (C_node + sum(C)), dip = R_supply bits I_peak on VDDA and R_supply bits Q / tau on the filtered branch, w = (Z_tap + p R_on) / (Z_tap + n R_on)" \
            inputs [dict create peak [format %.6g $peak] charge [format %.6g $charge] group $group pulse [format %.6g $pulse] \
                    dip [format %.6g $dip] filteredDip [format %.6g $filteredDip] lines [expr {$filtered ? "filtered" : "VDDA"}] \
                    gate $gate pathGates $pathGates node $node switches [dict get $path switches] \
                    ron [format %.6g [dict get $path ron]] tap [format %.6g [dict get $path tap]] \
                    unfiltered [format %.6g [dict get $direct value]]]]
    dict set predictions feedthrough_coupling [dict create value [format %.6g [expr {$coupling * 1e15}]] unit fF corner $supplyCorner \
            limit "" equation "C_c <= feedthroughWiring LSB C_node / VDDA" \
            inputs [dict create share [dict get $entries feedthroughWiring] node $node supply $supply]]

    # window of the chosen width, as string resistance at tt
    set record [dict get $tried $switchWidth $width]
    set window [dict create \
        lower [format %.6g [expr {[unitResistance $char $width [dict get $record lowerLength] tt] * $units}]] \
        upper [format %.6g [expr {[unitResistance $char $width [dict get $record upperLength] tt] * $units}]] \
        lowerBy "iref at every corner" upperBy "psrr, settling and settling_mid at every corner"]

    # area-optimal unit without the window
    set spreadOnly {}
    dict for {candidateWidth candidate} [dict get $tried $switchWidth] {
        if {[dict get $candidate spreadLength] ne ""} {
            lappend spreadOnly [list $candidateWidth [dict get $candidate spreadArea]]
        }
    }
    lassign [pick least $spreadOnly] optimalWidth
    set optimal [dict get $tried $switchWidth $optimalWidth]
    set optimalLength [dict get $optimal spreadLength]

    # drivers; the leaf line follows a NAND2, so its chain inverts
    set drivers [dict create]
    set gates [dict get $chosen gates]
    dict for {line load} [dict get $chosen loads] {
        if {$line eq "row"} {
            lassign [inverter [expr {$load / [dict get $entries fanout]}] [dict get $chosen beta] $cgate [dict get $entries minimumWidth]] nmos pmos
            dict set gates select [dict create nmos $nmos pmos [Grid [expr {2 * $pmos}] 0.01] load $load]
            continue
        }
        set stages [chain $load $inputCap [dict get $entries fanout] [expr {$line eq "leaf" ? "odd" : ""}]]
        dict set drivers $line [dict create load $load stages [lmap input $stages {
            inverter $input [dict get $chosen beta] $cgate [dict get $entries minimumWidth]
        }]]
    }

    return [dict create \
        unit [dict create width $width length $length \
                resistance [format %.6g [dict get $tt unit]] string [format %.6g [dict get $tt total]] \
                spread [format %.6g $spread] spreadLimit [format %.6g $spreadLimit] \
                area [format %.6g [Area $spec $width $length]]] \
        switch [dict create width $switchWidth length $switchLength count [expr {$rows * (2 * $columns - 1)}]] \
        rowSwitch [dict create width $switchWidth length $switchLength] \
        window $window \
        areaOptimal [dict create width $optimalWidth length $optimalLength \
                string [format %.6g [expr {[unitResistance $char $optimalWidth $optimalLength tt] * $units}]] \
                area [format %.6g [dict get $optimal spreadArea]] inWindow [expr {$optimalLength <= [dict get $optimal upperLength] + 1e-9}]] \
        candidates [dict get $tried $switchWidth] \
        montecarlo $montecarlo \
        shifter $shifter latch $latch delay [dict get $chosen delay] drivers $drivers gates $gates \
        outputCap [dict get $chosen capacitor] \
        logicRatio [format %.4g [dict get $chosen beta]] \
        filteredGateSupply $filtered gateFilter $filter \
        predictions $predictions \
        corners $figures]
}

# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

proc ::ocodacsizer::size::write {path stamp sizing} {
    set lines {}
    lappend lines "# [string repeat - 78]"
    lappend lines [format "# %-18s sizes and predictions of the DAC" [file tail $path]]
    lappend lines "# [string repeat - 78]"
    lappend lines "# Generated by ocodacsizer size from the specification and the characterisation. Not edited."
    lappend lines ""
    lappend lines "set sizing \{"
    lappend lines "    stamp [list $stamp]"
    dict for {key value} $sizing {
        if {$key in {predictions candidates corners drivers}} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                lappend lines "        [list $name] [list $entry]"
            }
            lappend lines "    \}"
        } else {
            lappend lines "    $key [list $value]"
        }
    }
    lappend lines "\}" ""
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}
