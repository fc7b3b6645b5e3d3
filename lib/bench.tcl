# ------------------------------------------------------------------------------
# bench.tcl     ngspice benches of the string and the block
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::strplan
package require ocodacsizer::netlist
package require ocodacsizer::measure
package provide ocodacsizer::bench 1.0

namespace eval ::ocodacsizer::bench {
    namespace export stringDcDeck blockHeader coreHeader refcurrentDeck linearityDeck linearityBlockDeck \
            transferCodes transferDeck settlingDeck settleWindow rippleDeck noiseDeck feedthroughDeck \
            feedthroughStart loadtimingDeck loadtimingWindow benches

    # bus driver of the code bus and LOAD, from the kit's standard cells
    variable busDriver sky130_fd_sc_hd__buf_2

    # resistance in series with VDDA and VCCD, ohm (VSS on the bench ground)
    variable supplyOhms 10

    # load on VOUT, farad
    variable outputLoad 2p

    # greatest distance of VOUT from its code before a run is void, LSB
    variable codeTolerance 0.5

    # greatest count of time steps of a transient bench
    variable stepLimit 20000

    # settling: window of each step, LOAD pulse width, lead of D before the
    # pulse, and time step, all in seconds
    variable settleWindow 3e-6
    variable settlePulse  50e-9
    variable settleLead   50e-9
    variable settleStep   25e-9

    # ripple and noise: points per decade of the AC sweeps
    variable acPoints 10

    # edge of the code source and of LOAD's driver input in the feed-through
    # and load-timing benches, and the instant of LOAD's first fall, seconds.
    # The bit sources decode v(code), so a ramp from 0x00 to 0xFF passes
    # every code between and toggles the low bits many times; the edge is
    # kept short enough for the bus drivers to filter those pulses.
    variable busEdge   10e-12
    variable firstFall 100e-9

    # feed-through: settling after each LOAD edge and after D returns,
    # spacing of the bus toggles, count of 0x00/0xFF cycles, LOAD pulse
    # width, time step and greatest step, all in seconds but the count.
    # ngspice's error control already takes sub-nanosecond steps through
    # every edge, so the greatest step only bounds the quiet stretches
    # between them.
    variable feedthroughSettle   0.6e-6
    variable feedthroughPeriod   100e-9
    variable feedthroughCycles   4
    variable feedthroughPulse    50e-9
    variable feedthroughStep     1e-9
    variable feedthroughMaxStep  20e-9

    # load timing: LOAD high at the old code before D moves, window from
    # LOAD's fall to the measurement, gap to the next LOAD rise, time step
    # and greatest step, all in seconds. The greatest step is that of the
    # feed-through bench, for the same reason.
    variable loadtimingSettle   0.5e-6
    variable loadtimingWindow   0.6e-6
    variable loadtimingGap      50e-9
    variable loadtimingStep     1e-9
    variable loadtimingMaxStep  20e-9

    # load-timing events, {name from to lead expect}: expect 0 when the old
    # code must stay, 1 when the new code must be taken; codes as named by
    # ::ocodacsizer::measure::namedCode (mid-scale and the code below it)
    variable loadtimingEvents {
        {hold_down  half  below 0.5e-9 0}
        {hold_up    below half  0.5e-9 0}
        {setup_down half  below 100e-9 1}
        {setup_up   below half  100e-9 1}
    }
}

# DC bench of the string alone, in the form that signoff runs: the cell by
# name, VREFH from {vrefh}, figures printed as name = number. A string of
# plain kit units beside it gives the resistance without wiring at the same
# corner, so the wiring resistance is the difference of the two.
proc ::ocodacsizer::bench::stringDcDeck {spec} {
    set plan  [::ocodacsizer::strplan::plan [dict get $spec rows] [dict get $spec columns]]
    set total [dict get $plan total]
    set model [dict get $spec unit model]
    set length [format %g [dict get $spec unit length]]
    set cell "[dict get $spec name]_string"

    set out {}
    lappend out "* string_dc.sp  DC bench of $cell"
    lappend out "* Written by ocodacsizer benches from [dict get $spec name]."
    lappend out ""
    lappend out ".param vrefh = [dict get $spec vrefh]"
    lappend out "VREFH vrefh 0 {vrefh}"
    lappend out "VREF  vref  0 {vrefh}"
    lappend out ""

    # device under test
    lappend out "* string under test"
    set text "XDUT"
    foreach port [::ocodacsizer::netlist::stringPorts $plan] {
        switch -- $port {
            VREFH   {set net vrefh}
            VREFL   {set net 0}
            VSS     {set net 0}
            default {set net [string tolower $port]}
        }
        if {[string length "$text $net"] > 78} {
            lappend out $text
            set text "+"
        }
        append text " $net"
    }
    lappend out "$text $cell"
    lappend out ""

    # reference string
    lappend out "* plain string of kit units"
    for {set unit 0} {$unit < $total} {incr unit} {
        set from [expr {$unit == 0 ? "0" : "ref$unit"}]
        set to   [expr {$unit == $total - 1 ? "vref" : "ref[expr {$unit + 1}]"}]
        lappend out "XREF$unit $from $to 0 $model l=$length"
    }
    lappend out ""

    # figures
    lappend out ".control"
    lappend out "set num_threads = 1"
    lappend out "op"
    lappend out "let lsb = v(vrefh) / $total"
    lappend out "let taps = vector([expr {$total + 1}])"
    lappend out "let taps\[0\] = 0"
    for {set tap 1} {$tap < $total} {incr tap} {
        lappend out "let taps\[$tap\] = v(tap$tap)"
    }
    lappend out "let taps\[$total\] = v(vrefh)"
    lappend out "let steps = taps\[1,$total\] - taps\[0,[expr {$total - 1}]\]"
    lappend out "let step_error = abs(steps / lsb - 1)"
    lappend out "let ideal = vector([expr {$total + 1}]) * lsb"
    lappend out "let tap_error = abs(taps - ideal) / lsb"
    lappend out "let r_string = v(vrefh) / -i(VREFH)"
    lappend out "let r_plain  = v(vref) / -i(VREF)"
    lappend out "let iref_ua = -i(VREFH) * 1e6"
    lappend out "let r_string_kohm = r_string / 1e3"
    lappend out "let wiring_ohm = r_string - r_plain"
    lappend out "let wiring_pct = 100 * wiring_ohm / r_plain"
    lappend out "let step_error_lsb = vecmax(step_error)"
    lappend out "let tap_error_lsb = vecmax(tap_error)"
    lappend out "echo \"iref_ua = \$&iref_ua\""
    lappend out "echo \"r_string_kohm = \$&r_string_kohm\""
    lappend out "echo \"wiring_ohm = \$&wiring_ohm\""
    lappend out "echo \"wiring_pct = \$&wiring_pct\""
    lappend out "echo \"step_error_lsb = \$&step_error_lsb\""
    lappend out "echo \"tap_error_lsb = \$&tap_error_lsb\""
    lappend out ".endc"
    lappend out ".end"
    lappend out ""
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

# Bit of a code source as a bus level: VCCD times bit k of v(code)
proc ::ocodacsizer::bench::BitSource {name node bit} {
    set low [expr {1 << $bit}]
    set high [expr {2 << $bit}]
    return "B$name $node 0 V = {vccd} * (floor(v(code) / $low + 1e-6) - 2 * floor(v(code) / $high + 1e-6))"
}

# Common part of the block benches: VDDA and VCCD through their series
# resistors, VSS on the bench ground, the code bus and LOAD through kit bus
# drivers on an ideal VCCD, the block, and its load. loadLevel is the level
# of LOAD's driver input (high or low); reference puts VREFL on the bench
# ground (ground) or on a source of 0 V of its own (source).
proc ::ocodacsizer::bench::blockHeader {spec bench title loadLevel {reference ground}} {
    variable busDriver
    variable supplyOhms
    variable outputLoad
    set name [dict get $spec name]
    set bits [dict get $spec bits]
    if {$loadLevel ni {high low}} {
        error "LOAD level '$loadLevel' is not high or low"
    }
    if {$reference ni {ground source}} {
        error "VREFL reference '$reference' is not ground or source"
    }

    set out {}
    lappend out "* $bench.sp  $title"
    lappend out "* Written by ocodacsizer benches from $name."
    lappend out ""
    lappend out "* supplies"
    lappend out "VVDDA vdda_source 0 {vdd}"
    lappend out "RVDDA vdda_source vdda $supplyOhms"
    lappend out "VVCCD vccd_source 0 {vccd}"
    lappend out "RVCCD vccd_source vccd $supplyOhms"
    lappend out "VREFH vrefh 0 {vrefh}"
    if {$reference eq "source"} {
        lappend out "VREFL vrefl 0 0"
    }
    lappend out "VBUS vbus 0 {vccd}"
    lappend out ""
    lappend out "* code bus and LOAD"
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out [BitSource D$bit bus$bit $bit]
    }
    lappend out "VLOAD busload 0 [expr {$loadLevel eq "high" ? "{vccd}" : "0"}]"
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out "XBUS$bit bus$bit 0 0 vbus vbus d$bit $busDriver"
    }
    lappend out "XBUSLOAD busload 0 0 vbus vbus load $busDriver"
    lappend out ""
    lappend out "* block and load"
    set ports {}
    foreach port [::ocodacsizer::netlist::blockPorts $spec] {
        switch -- $port {
            VSS     {lappend ports 0}
            VREFL   {lappend ports [expr {$reference eq "source" ? "vrefl" : "0"}]}
            default {lappend ports [string tolower $port]}
        }
    }
    lappend out {*}[::ocodacsizer::netlist::Card [concat XDUT $ports $name]]
    lappend out "CLOAD vout 0 $outputLoad"

    # The line drivers' filtered branch hangs on its resistor, so an
    # operating point solved from nothing needs gmin stepping to find it;
    # it starts at the supply.
    if {[dict exists $spec filteredSupply] && [dict get $spec filteredSupply]} {
        lappend out ".nodeset v(xdut.xstrip.vddf)={vdd}"
    }
    lappend out ""
    return $out
}

# Expression of the sweep index that gives the i-th value at index i
proc ::ocodacsizer::bench::IndexExpression {values} {
    set expression [lindex $values end]
    for {set index [expr {[llength $values] - 2}]} {$index >= 0} {incr index -1} {
        set expression "v(index) < [expr {$index + 0.5}] ? [lindex $values $index] : ($expression)"
    }
    return $expression
}

# Code source that steps through codes: index i of a sweep from 0 gives
# the i-th code.
proc ::ocodacsizer::bench::CodeSource {codes} {
    return [list "VINDEX index 0 0" "BCODE code 0 V = [IndexExpression $codes]"]
}

# End of a block bench's control script: the void line when VOUT lies
# more than codeTolerance from its code (or from what reference names),
# the lines of a valid run otherwise
proc ::ocodacsizer::bench::VoidOr {bench valid {reference "its code"}} {
    variable codeTolerance
    set lines [list "if code_error_lsb gt $codeTolerance" \
            "  echo \"$bench: void, VOUT lies \$&code_error_lsb LSB from $reference\"" "else"]
    foreach line $valid {
        lappend lines "  $line"
    }
    lappend lines "end" ".endc" ".end" ""
    return $lines
}

# Lines that check VOUT at a held code and set code_error_lsb, VOUT being
# v(vout) at index of the current plot, or the scalar of an operating
# point where index is ""
proc ::ocodacsizer::bench::CodeCheck {units code index} {
    set at [expr {$index eq "" ? "" : "\[$index\]"}]
    return [list "let lsb = v(vrefh)$at / $units" \
            "let vout_code$code = v(vout)$at" \
            "echo \"vout_code$code = \$&vout_code$code\"" \
            "let code_error_lsb = abs(vout_code$code - $code * lsb) / lsb" \
            "echo \"code_error_lsb = \$&code_error_lsb\""]
}

# ------------------------------------------------------------------------------
# Core benches
# ------------------------------------------------------------------------------

# Common part of the core benches: VDDA through its series resistor, VREFH
# and VREFL from sources of their own, the analog core, and its load. The
# select, leaf and column lines each have a net of their own, which the
# bench drives.
proc ::ocodacsizer::bench::coreHeader {spec bench title} {
    variable supplyOhms
    variable outputLoad
    set cell "[dict get $spec name]_core"

    set out {}
    lappend out "* $bench.sp  $title"
    lappend out "* Written by ocodacsizer benches from [dict get $spec name]."
    lappend out ""
    lappend out "* supplies and references"
    lappend out "VVDDA vdda_source 0 {vdd}"
    lappend out "RVDDA vdda_source vdda $supplyOhms"
    lappend out "VREFH vrefh 0 {vrefh}"
    lappend out "VREFL vrefl 0 0"
    lappend out ""
    lappend out "* core and load"
    set ports [lmap port [::ocodacsizer::netlist::corePorts $spec] {
        expr {$port eq "VSS" ? "0" : [string tolower $port]}
    }]
    lappend out {*}[::ocodacsizer::netlist::Card [concat XDUT $ports $cell]]
    lappend out "CLOAD vout 0 $outputLoad"
    lappend out ""
    return $out
}

# Sources of the core's select, leaf and column lines at the rails of held
# codes, the i-th code at index i of a sweep: a line is at {vdd} where its
# code keeps it high and at 0 otherwise. A line that no code moves gets a
# plain source.
proc ::ocodacsizer::bench::LineSources {spec codes} {
    set held [lmap code $codes {dict get [::ocodacsizer::netlist::heldPath $spec $code] high}]
    set out {}
    foreach line [::ocodacsizer::netlist::LinePorts $spec] {
        set levels [lmap high $held {expr {$line in $high}}]
        set net [string tolower $line]
        if {[llength [lsort -unique $levels]] == 1} {
            lappend out "V$line $net 0 [expr {[lindex $levels 0] ? "{vdd}" : "0"}]"
        } else {
            lappend out "B$line $net 0 V = {vdd} * ([IndexExpression $levels])"
        }
    }
    return $out
}

# Reference current: operating points of the core at codes 0, mid-scale
# and full scale in one sweep, its lines at the rails of each code. VOUT
# is printed at each code, and iref_ua, the greatest current from VREFH,
# only when every VOUT lies within codeTolerance of its code; otherwise
# the run is void.
proc ::ocodacsizer::bench::refcurrentDeck {spec} {
    set units [dict get $spec units]
    set codes [list 0 [expr {$units / 2}] [expr {$units - 1}]]

    set out [coreHeader $spec refcurrent "reference current of [dict get $spec name]_core at codes [join $codes {, }]"]
    lappend out "* codes and their lines"
    lappend out {*}[CodeSource $codes]
    lappend out {*}[LineSources $spec $codes]
    lappend out ""
    lappend out ".control"
    lappend out "dc vindex 0 [expr {[llength $codes] - 1}] 1"
    lappend out "let lsb = v(vrefh) / $units"
    lappend out "let code_error = abs(v(vout) - v(code) * lsb) / lsb"
    lappend out "let current = -i(vrefh)"
    foreach code $codes {
        set index [lsearch -exact $codes $code]
        lappend out "let vout_code$code = v(vout)\[$index\]"
        lappend out "echo \"vout_code$code = \$&vout_code$code\""
    }
    lappend out "let code_error_lsb = vecmax(code_error)"
    lappend out "echo \"code_error_lsb = \$&code_error_lsb\""
    lappend out "let iref_ua = vecmax(current) * 1e6"
    lappend out {*}[VoidOr refcurrent [list "echo \"iref_ua = \$&iref_ua\""]]
    return [join $out \n]
}

# Control part of the linearity benches: one operating point gives the
# voltage of every tap, which is the output of its code but for the
# leakage of the selected path (the transfer bench holds that at every
# code). Tap 0 is VREFL as the string sees it, the others are read below
# instance, the cell that holds the string's taps. The taps go to
# taps.txt, code against volts, for the post script, and only when VOUT
# lies within codeTolerance of the held code's tap.
#
# VOUT is held against the tap and not against the code's ideal value,
# because a string whose DNL fails by one LSB below mid-scale already moves
# the mid-scale tap by about half an LSB, which would void the run and
# leave the dnl row without its figure.
proc ::ocodacsizer::bench::LinearityControl {units code instance} {
    set out [list ".control" [CodesLine $units] "op"]
    lappend out "let lsb = v(vrefh) / $units" \
            "let vout_code$code = v(vout)" \
            "echo \"vout_code$code = \$&vout_code$code\"" \
            "let code_error_lsb = abs(vout_code$code - v($instance.tap$code)) / lsb" \
            "echo \"code_error_lsb = \$&code_error_lsb\""
    lappend out "let taps = vector($units)"
    lappend out "let taps\[0\] = v(vrefl)"
    for {set tap 1} {$tap < $units} {incr tap} {
        lappend out "let taps\[$tap\] = v($instance.tap$tap)"
    }
    lappend out "let code = vector($units)"
    lappend out "setscale code"
    lappend out {*}[VoidOr linearity [list "wrdata taps.txt taps"] "the tap of its code"]
    return $out
}

# Linearity on the core: its lines at the rails of mid-scale. At DC the
# core alone is the block's circuit, since the code path's outputs sit at
# a rail and no DC path leads from them into the string.
proc ::ocodacsizer::bench::linearityDeck {spec} {
    set units [dict get $spec units]
    set half [expr {$units / 2}]
    set out [coreHeader $spec linearity "tap voltages of [dict get $spec name]_core at code $half"]
    lappend out "* lines of code $half"
    lappend out {*}[LineSources $spec [list $half]]
    lappend out ""
    lappend out {*}[LinearityControl $units $half xdut]
    return [join $out \n]
}

# Linearity on the whole block with LOAD high at mid-scale, VREFL on a
# source of its own as in the core bench
proc ::ocodacsizer::bench::linearityBlockDeck {spec} {
    set units [dict get $spec units]
    set half [expr {$units / 2}]
    set out [blockHeader $spec linearity "tap voltages of [dict get $spec name] at code $half" high source]
    lappend out "* code"
    lappend out "VCODE code 0 $half"
    lappend out ""
    lappend out {*}[LinearityControl $units $half xdut.xcore]
    return [join $out \n]
}

# Codes of the transfer bench: in every row the code whose position in the
# row is the row's number and the one whose position is its mirror, so
# every row and every leaf of a tree is selected twice, codes 0 and full
# scale among them.
proc ::ocodacsizer::bench::transferCodes {spec {part both}} {
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    if {$part ni {both diagonal mirror}} {
        error "transfer codes '$part' are not both, diagonal or mirror"
    }
    set codes {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$part ne "mirror"} {
            lappend codes [expr {$row * $columns + $row % $columns}]
        }
        if {$part ne "diagonal"} {
            lappend codes [expr {$row * $columns + $columns - 1 - $row % $columns}]
        }
    }
    return [lsort -integer -unique $codes]
}

# Transfer: LOAD high and a DC sweep of the transferCodes. At DC only
# leakage separates VOUT from the tap that its code selects, and
# path_error_lsb is the greatest distance between them; path_code is the
# code at which it lies. Every operating point of the sweep is solved
# from nothing, so the codes are split into two benches that run side by
# side, the diagonal (transfer) and its mirror (transfer_mirror).
proc ::ocodacsizer::bench::transferDeck {spec {part diagonal}} {
    set units [dict get $spec units]
    set codes [transferCodes $spec $part]
    set bench [expr {$part eq "mirror" ? "transfer_mirror" : "transfer"}]
    set out [blockHeader $spec $bench "output of [dict get $spec name] against its taps at [llength $codes] codes" high]
    lappend out "* codes"
    lappend out {*}[CodeSource $codes]
    lappend out ""
    lappend out ".control"
    lappend out "dc vindex 0 [expr {[llength $codes] - 1}] 1"
    lappend out "let lsb = v(vrefh)\[0\] / $units"
    lappend out "let code_error_lsb = vecmax(abs(v(vout) - v(code) * lsb) / lsb)"
    lappend out "echo \"code_error_lsb = \$&code_error_lsb\""
    lappend out "let path = vector([llength $codes]) * 0"
    set index 0
    foreach code $codes {
        set tap [expr {$code == 0 ? "0" : "v(xdut.xcore.tap$code)\[$index\]"}]
        lappend out "let path\[$index\] = abs(v(vout)\[$index\] - $tap) / lsb"
        incr index
    }
    lappend out "let path_error_lsb = vecmax(path)"
    lappend out "let worst = 0"
    set index 0
    foreach code $codes {
        lappend out "if path\[$index\] ge path_error_lsb" "  let worst = $code" "end"
        incr index
    }
    lappend out {*}[VoidOr $bench [list "echo \"path_error_lsb = \$&path_error_lsb\"" "echo \"path_code = \$&worst\""]]
    return [join $out \n]
}

# Code of a name (full, half, below or a number) at the block's code count
proc ::ocodacsizer::bench::StepCode {spec code} {
    return [::ocodacsizer::measure::namedCode [dict get $spec units] $code]
}

# Line that writes the code count into codes.txt for the post script
proc ::ocodacsizer::bench::CodesLine {units} {
    return "echo \"$units\" > codes.txt"
}

# PWL times and values of the code source and LOAD's driver input: code 0
# with LOAD high, LOAD low, then for each step D moves, LOAD pulses and the
# window runs to the next move.
proc ::ocodacsizer::bench::SettleWaves {spec} {
    variable settleWindow
    variable settlePulse
    variable settleLead
    set settleSteps $::ocodacsizer::measure::settleSteps
    set edge 0.5e-9
    set lead 100e-9
    set period [expr {$settleWindow + $settleLead + $settlePulse}]
    set high "{vccd}"
    set code [list 0 0]
    set load [list 0 $high $lead $high [expr {$lead + $edge}] 0]
    set previous 0
    set start [expr {2 * $lead}]
    foreach step $settleSteps {
        set end [StepCode $spec [lindex $step 1]]
        set move [expr {$start - $settleLead}]
        lappend code $move $previous [expr {$move + $edge}] $end
        lappend load $start 0 [expr {$start + $edge}] $high \
                [expr {$start + $settlePulse}] $high [expr {$start + $settlePulse + $edge}] 0
        set previous $end
        set start [expr {$start + $period}]
    }
    return [list $code $load [expr {$start - $settleLead - $settlePulse}]]
}

# PWL text to nine digits, which keeps 10 ps edges at microseconds
proc ::ocodacsizer::bench::Pwl {pairs} {
    return "PWL([join [lmap value $pairs {expr {[string is double -strict $value] ? [format %.9g $value] : $value}}] { }])"
}

# Final VOUT of each code from a one-point DC sweep with LOAD high, into
# finals.txt as code and volts
proc ::ocodacsizer::bench::FinalLines {codes} {
    set lines {}
    set redirect >
    foreach code $codes {
        lappend lines "dc vcode $code $code 1" "let final = v(vout)" "echo \"$code \$&final\" $redirect finals.txt"
        set redirect >>
    }
    return $lines
}

# End of a transient bench: the run, limited in steps, the code check at
# its first point, and the waveform file of a valid run. maxStep "" leaves
# the greatest step to ngspice.
proc ::ocodacsizer::bench::TransientLines {bench units code step stop maxStep file vectors} {
    variable stepLimit
    set run "tran [format %.6g $step] [format %.9g $stop]"
    if {$maxStep ne ""} {
        append run " 0 [format %.6g $maxStep]"
    }
    return [list "stop after $stepLimit" $run {*}[CodeCheck $units $code 0] "set wr_singlescale" \
            {*}[VoidOr $bench [list "wrdata $file [join $vectors]"]]]
}

# Settling: code 0 latched, then 255, 0, mid-scale and 0, each loaded by a
# LOAD pulse after D has moved. The final value of every end code comes
# from an operating point with LOAD high in the same run (finals.txt); the
# transient goes to settling.txt (time, VOUT, LOAD at its pin, VCCD).
proc ::ocodacsizer::bench::settlingDeck {spec} {
    variable settleStep
    set settleSteps $::ocodacsizer::measure::settleSteps
    set units [dict get $spec units]
    lassign [SettleWaves $spec] code load stop
    set ends [lsort -integer -unique [concat 0 [lmap step $settleSteps {StepCode $spec [lindex $step 1]}]]]

    set out [blockHeader $spec settling "full-scale and mid-scale steps of [dict get $spec name]" high]
    set out [lmap line $out {expr {[string match "VLOAD *" $line] ? "VLOAD busload 0 [Pwl $load]" : $line}}]
    lappend out "* code"
    lappend out "VCODE code 0 [Pwl $code]"
    lappend out ""
    lappend out ".control"
    lappend out [CodesLine $units]
    lappend out {*}[FinalLines $ends]
    set lines [TransientLines settling $units 0 $settleStep $stop "" settling.txt {v(vout) v(load) v(vbus)}]

    # least voltage of the filtered branch over the code changes (R34)
    if {[dict exists $spec filteredSupply] && [dict get $spec filteredSupply]} {
        set at [expr {[lsearch -glob $lines "tran *"] + 1}]
        set lines [linsert $lines $at "let vddf_least_v = vecmin(v(xdut.xstrip.vddf))" \
                "echo \"vddf_least_v = \$&vddf_least_v\""]
    }
    lappend out {*}$lines
    return [join $out \n]
}

# Window of each settling step, seconds
proc ::ocodacsizer::bench::settleWindow {} {
    variable settleWindow
    return $settleWindow
}

# ------------------------------------------------------------------------------
# Ripple and noise
# ------------------------------------------------------------------------------

# VDDA ripple: LOAD high at mid-scale, AC 1 on the VDDA source ahead of its
# series resistor; ripple.txt holds frequency against |v(vout)/v(vdda)|.
# The AC sweep sits inside the valid branch of the code check, because the
# check's vectors belong to the operating point's plot and are not found
# once the AC plot is current.
proc ::ocodacsizer::bench::rippleDeck {spec} {
    variable acPoints
    set units [dict get $spec units]
    set half [expr {$units / 2}]
    set out [blockHeader $spec ripple "VDDA ripple to VOUT of [dict get $spec name] at code $half" high]
    set out [lmap line $out {expr {[string match "VVDDA *" $line] ? "VVDDA vdda_source 0 DC {vdd} AC 1" : $line}}]
    lappend out "* code"
    lappend out "VCODE code 0 $half"
    lappend out ""
    lappend out ".control"
    lappend out "op"
    lappend out {*}[CodeCheck $units $half ""]
    lappend out "set wr_singlescale"
    lappend out {*}[VoidOr ripple [list "ac dec $acPoints 1 100k" \
            "let gain = mag(v(vout) / v(vdda))" "wrdata ripple.txt gain"]]
    return [join $out \n]
}

# Output noise from the output impedance: LOAD high at mid-scale and 1 A of
# AC current into VOUT, so that real(v(vout)) is Re(Z_out) in ohm. The
# post script integrates 4kT Re(Z_out). A .noise run is not used, because
# the kit's nfet_g5v0d10v5 model gives a fully on switch negative thermal
# noise.
proc ::ocodacsizer::bench::noiseDeck {spec} {
    variable acPoints
    set units [dict get $spec units]
    set half [expr {$units / 2}]
    set out [blockHeader $spec noise "output impedance of [dict get $spec name] at code $half" high]
    lappend out "* code and test current"
    lappend out "VCODE code 0 $half"
    lappend out "IVOUT 0 vout DC 0 AC 1"
    lappend out ""
    lappend out ".control"
    lappend out "op"
    lappend out {*}[CodeCheck $units $half ""]
    lappend out "set wr_singlescale"
    lappend out {*}[VoidOr noise [list "ac dec $acPoints 1 12.8k" \
            "let resistance = real(v(vout))" "wrdata noise.txt resistance"]]
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Feed-through
# ------------------------------------------------------------------------------

# Instant of the first bus toggle, seconds
proc ::ocodacsizer::bench::feedthroughStart {} {
    variable firstFall
    variable feedthroughSettle
    return [format %.9g [expr {$firstFall + $feedthroughSettle}]]
}

# PWL times and values of the code source and LOAD's driver input, and the
# stop time: mid-scale latched, the bus toggled between 0x00 and 0xFF,
# mid-scale again, then a LOAD pulse with D unchanged.
proc ::ocodacsizer::bench::FeedthroughWaves {spec} {
    variable busEdge
    variable firstFall
    variable feedthroughSettle
    variable feedthroughPeriod
    variable feedthroughCycles
    variable feedthroughPulse
    set half [expr {[dict get $spec units] / 2}]
    set full [expr {[dict get $spec units] - 1}]
    set high "{vccd}"

    set load [list 0 $high $firstFall $high [expr {$firstFall + $busEdge}] 0]
    set code [list 0 $half]
    set time [feedthroughStart]
    set previous $half
    foreach value [concat [lrepeat $feedthroughCycles 0 $full] $half] {
        lappend code $time $previous [expr {$time + $busEdge}] $value
        set previous $value
        set time [expr {$time + $feedthroughPeriod}]
    }

    set rise [expr {$time - $feedthroughPeriod + $busEdge + $feedthroughSettle}]
    set fall [expr {$rise + $busEdge + $feedthroughPulse}]
    lappend load $rise 0 [expr {$rise + $busEdge}] $high $fall $high [expr {$fall + $busEdge}] 0
    return [list $code $load [expr {$fall + $busEdge + $feedthroughSettle}]]
}

# Feed-through: mid-scale latched, then with LOAD low every D line toggles
# between 0x00 and 0xFF; D returns to mid-scale and LOAD pulses once. VOUT
# is loaded by {cload}, which the sign-off row sets (0 and 2 pF). The
# transient goes to feedthrough.txt (time, VOUT, VREFH); the post script
# takes VOUT at feedthroughStart as the held value.
proc ::ocodacsizer::bench::feedthroughDeck {spec} {
    variable feedthroughStep
    variable feedthroughMaxStep
    set units [dict get $spec units]
    set half [expr {$units / 2}]
    lassign [FeedthroughWaves $spec] code load stop

    set out [blockHeader $spec feedthrough "code-bus and LOAD feed-through of [dict get $spec name] at code $half" high]
    set out [lmap line $out {
        switch -glob -- $line {
            "VLOAD *" {string cat "VLOAD busload 0 " [Pwl $load]}
            "CLOAD *" {string cat "CLOAD vout 0 {cload}"}
            default   {set line}
        }
    }]
    lappend out "* code"
    lappend out "VCODE code 0 [Pwl $code]"
    lappend out ""
    lappend out ".control"
    lappend out [CodesLine $units]
    lappend out {*}[TransientLines feedthrough $units $half $feedthroughStep $stop $feedthroughMaxStep \
            feedthrough.txt {v(vout) v(vrefh)}]
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Load timing
# ------------------------------------------------------------------------------

# Window from each LOAD fall to the measurement of VOUT, seconds
proc ::ocodacsizer::bench::loadtimingWindow {} {
    variable loadtimingWindow
    return $loadtimingWindow
}

# PWL times and values of the code source and LOAD's driver input, and the
# stop time. LOAD starts high on the first event's old code. For each
# event D holds the old code with LOAD high, moves to the new code its
# lead ahead of LOAD's fall, and the window runs to the next LOAD rise.
# Both sources have the same edge, so the lead holds from start to start.
proc ::ocodacsizer::bench::LoadtimingWaves {events} {
    variable busEdge
    variable loadtimingSettle
    variable loadtimingWindow
    variable loadtimingGap
    set high "{vccd}"

    set previous [lindex $events 0 1]
    set code [list 0 $previous]
    set load [list 0 $high]
    set rise 0.0
    foreach event $events {
        lassign $event name from to lead
        if {![string is double -strict $lead] || $lead < 0 || $lead >= $loadtimingSettle} {
            error "lead '$lead' of event $name is not from 0 to $loadtimingSettle s"
        }
        if {$rise > 0} {
            lappend load $rise 0 [expr {$rise + $busEdge}] $high
            if {$from != $previous} {
                lappend code $rise $previous [expr {$rise + $busEdge}] $from
            }
        }
        set fall [expr {$rise + $busEdge + $loadtimingSettle + $lead}]
        set move [expr {$fall - $lead}]
        lappend code $move $from [expr {$move + $busEdge}] $to
        lappend load $fall $high [expr {$fall + $busEdge}] 0
        set previous $to
        set rise [expr {$fall + $busEdge + $loadtimingWindow + $loadtimingGap}]
    }
    return [list $code $load $rise]
}

# Events of the load-timing bench with their codes as numbers: the given
# events, or loadtimingEvents when none are given. A code may be a number
# or a name that ::ocodacsizer::measure::namedCode knows.
proc ::ocodacsizer::bench::loadtimingEvents {spec {events ""}} {
    if {$events eq ""} {
        set events $::ocodacsizer::bench::loadtimingEvents
    }
    set units [dict get $spec units]
    set resolved {}
    foreach event $events {
        lassign $event name from to lead expect
        if {[llength $event] != 5 || $expect ni {0 1}} {
            error "event '$event' is not {name from to lead expect} with expect 0 or 1"
        }
        set codes {}
        foreach value [list $from $to] {
            if {$value in {full half below}} {
                set value [::ocodacsizer::measure::namedCode $units $value]
            }
            if {![string is entier -strict $value] || $value < 0 || $value >= $units} {
                error "code '$value' of event $name is not from 0 to [expr {$units - 1}]"
            }
            lappend codes $value
        }
        lappend resolved [list $name {*}$codes $lead $expect]
    }
    return $resolved
}

# Load timing: for each event the code bus moves from one code to another its
# lead ahead of LOAD's fall, and VOUT a window after the fall must show
# the old code (expect 0) or the new one (expect 1). The deck writes
# events.txt (old code, new code, expect, lead), finals.txt (code, VOUT
# from an operating point with LOAD high) and loadtiming.txt (time, VOUT,
# LOAD at its pin, VCCD, VREFH, then v(P) of every probe P).
proc ::ocodacsizer::bench::loadtimingDeck {spec {events ""} {probes ""}} {
    variable loadtimingStep
    variable loadtimingMaxStep
    set events [loadtimingEvents $spec $events]
    set units [dict get $spec units]
    set first [lindex $events 0 1]
    set codes [lsort -integer -unique [concat {*}[lmap event $events {lrange $event 1 2}]]]
    lassign [LoadtimingWaves $events] code load stop

    set out [blockHeader $spec loadtiming "hold and setup of D against LOAD of [dict get $spec name]" high]
    set out [lmap line $out {expr {[string match "VLOAD *" $line] ? "VLOAD busload 0 [Pwl $load]" : $line}}]
    lappend out "* code"
    lappend out "VCODE code 0 [Pwl $code]"
    lappend out ""
    lappend out ".control"
    lappend out [CodesLine $units]
    set redirect >
    foreach event $events {
        lassign $event name from to lead expect
        lappend out "echo \"$from $to $expect [format %.9g $lead]\" $redirect events.txt"
        set redirect >>
    }
    lappend out {*}[FinalLines $codes]
    set vectors [concat {v(vout) v(load) v(vbus) v(vrefh)} [lmap probe $probes {string cat "v($probe)"}]]
    lappend out {*}[TransientLines loadtiming $units $first $loadtimingStep $stop $loadtimingMaxStep loadtiming.txt $vectors]
    return [join $out \n]
}

# Benches of a block: name and deck text
proc ::ocodacsizer::bench::benches {spec} {
    return [dict create string_dc [stringDcDeck $spec] refcurrent [refcurrentDeck $spec] \
            linearity [linearityDeck $spec] transfer [transferDeck $spec diagonal] \
            transfer_mirror [transferDeck $spec mirror] settling [settlingDeck $spec] \
            ripple [rippleDeck $spec] noise [noiseDeck $spec] feedthrough [feedthroughDeck $spec] \
            loadtiming [loadtimingDeck $spec]]
}
