#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# sizetable.tcl     tables of the sizing report
# ------------------------------------------------------------------------------
#
# Prints the tables of doc/sizing.rst from a sizing file (default
# build/rdac8/sizing.tcl).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ocodacsizer::spec

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build rdac8 sizing.tcl]}]
if {[catch {::ocodacsizer::spec::loadSizing $path} sizing]} {
    puts stderr "sizetable: error: $sizing"
    exit 1
}

source [file join $root doc rst.tcl]

proc point {where} {
    lassign $where section temp vccd vdda
    return "$section, $temp C, VCCD $vccd V, VDDA $vdda V"
}

proc size {entry} {
    return [format "%s by %s" [dict get $entry width] [dict get $entry length]]
}

proc pair {entry} {
    return [format "%s/%s by %s" [dict get $entry nmos width] [dict get $entry pmos width] [dict get $entry nmos length]]
}

proc chain {stages} {
    return [join [lmap stage $stages {join $stage /}] ", "]
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set unit [dict get $sizing unit]
set shifter [dict get $sizing shifter]
set latch [dict get $sizing latch]
set gates [dict get $sizing gates]
set capacitor [dict get $sizing outputCap]

set rows [list \
    [list "unit res_high_po" [size $unit] [format "%.1f ohm at tt, spread %.2f %%" [dict get $unit resistance] [expr {100 * [dict get $unit spread]}]]] \
    [list "tree and row switches, nfet_g5v0d10v5" [size [dict get $sizing switch]] "[dict get $sizing switch count] in all"] \
    [list "level-shifter input, nfet_01v8 and pfet_01v8" [pair [dict get $shifter input]] \
        [format "%.1f fF load, PMOS %s times NMOS" [expr {1e15 * [dict get $shifter input load]}] [dict get $shifter input logicRatio]]] \
    [list "level-shifter pull-down, nfet_g5v0d10v5" [size [dict get $shifter pullDown]] \
        [format "least ratio %.3f at %s" [dict get $shifter leastRatio] [point [dict get $shifter at]]]] \
    [list "level-shifter pull-up, pfet_g5v0d10v5" [size [dict get $shifter pullUp]] ""] \
    [list "level-shifter buffer, NMOS and PMOS per stage" [chain [dict get $shifter buffer stages]] \
        [format "%.1f fF load" [expr {1e15 * [dict get $shifter buffer load]}]]]]

# latch
foreach part {pass forward feedback output} name {"pass gate" "forward inverter" "clocked feedback" "output inverter"} {
    lappend rows [list "latch $name, NMOS and PMOS" [pair [dict get $latch $part]] ""]
}

# delay stage of the D bits
set delay [dict get $sizing delay]
lappend rows [list "D delay stage, NMOS and PMOS per stage" "[dict get $delay nmos]/[dict get $delay pmos] by 0.5" \
        "[dict get $delay stages] stages"]
lappend rows [list "D delay load pair, NMOS and PMOS per stage" "[dict get $delay loadNmos]/[dict get $delay loadPmos] by 0.5" \
        "gates on each stage node, sources on VSS and VDDA"]

# decoder and gating
foreach gate {decoder gating} name {"decoder NAND4" "leaf gating NAND2"} {
    lappend rows [list "$name, NMOS and PMOS" "[dict get $gates $gate nmos]/[dict get $gates $gate pmos] by 0.5" ""]
}
lappend rows [list "select delay, NMOS and PMOS per stage" "[dict get $gates delay nmos]/[dict get $gates delay pmos] by 0.5" \
        "[dict get $gates delay stages] stages"]
lappend rows [list "row select NOR2, NMOS and PMOS" "[dict get $gates select nmos]/[dict get $gates select pmos] by 0.5" \
        [format "%.1f fF load" [expr {1e15 * [dict get $gates select load]}]]]

# drivers
dict for {line driver} [dict get $sizing drivers] {
    lappend rows [list "$line driver, NMOS and PMOS per stage" [chain [dict get $driver stages]] \
        [format "%.1f fF load" [expr {1e15 * [dict get $driver load]}]]]
}

# output capacitor
lappend rows [list "output capacitor, cap_mim_m3_1" "[dict get $capacitor width] by [dict get $capacitor length]" \
    [format "%.1f fF at tt, target %.1f fF" [expr {1e15 * [dict get $capacitor value]}] [expr {1e15 * [dict get $capacitor target]}]]]

# filtered gate supply
if {[dict exists $sizing gateFilter] && [dict get $sizing gateFilter] ne ""} {
    set filter [dict get $sizing gateFilter]
    set resistor [dict get $filter resistor]
    set filterCap [dict get $filter capacitor]
    lappend rows [list "filter resistor, [string map {sky130_fd_pr__ {}} [dict get $resistor model]]" \
        "[dict get $resistor width] by [dict get $resistor length]" \
        [format "%.2f kohm at tt, VDDA to the line drivers" [expr {1e-3 * [dict get $resistor value]}]]]
    lappend rows [list "filter capacitor, cap_mim_m3_1" "[dict get $filterCap width] by [dict get $filterCap length]" \
        [format "%.0f fF at tt, %.1f fF switched, tau %.1f ns at %s" [expr {1e15 * [dict get $filterCap value]}] \
            [expr {1e15 * [dict get $filter switched]}] [expr {1e9 * [dict get $filter corners \
            [dict get $sizing predictions feedthrough_bounce corner] tau]}] [dict get $sizing predictions feedthrough_bounce corner]]]
}

table "34 26 40" {"Device" "W by L (um)" "Note"} $rows
puts [format "PMOS are %s times the NMOS width in VDDA logic, from the typical drive currents." [dict get $sizing logicRatio]]
puts ""

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

set window [dict get $sizing window]
set optimal [dict get $sizing areaOptimal]
table "50 25 25" {"Resistance window at tt" "String (kohm)" "Set by"} [list \
    [list "lower bound" [format %.1f [expr {[dict get $window lower] / 1e3}]] [dict get $window lowerBy]] \
    [list "upper bound" [format %.1f [expr {[dict get $window upper] / 1e3}]] [dict get $window upperBy]] \
    [list "chosen unit" [format %.1f [expr {[dict get $unit string] / 1e3}]] "[size $unit] um, [format %.0f [dict get $unit area]] um2"] \
    [list "area-optimal unit without the window" [format %.1f [expr {[dict get $optimal string] / 1e3}]] "[size $optimal] um, [format %.0f [dict get $optimal area]] um2"]]

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

set rows {}
foreach name {iref psrr settling_rise settling_fall settling_mid logic_delay noise dnl inl feedthrough_bounce feedthrough_coupling
        hold_margin setup_added d_path load_path area} {
    set entry [dict get $sizing predictions $name]
    set limit [dict get $entry limit]
    set value [dict get $entry value]
    lappend rows [list [expr {[dict exists $entry stretch] ? "$name (stretch)" : $name}] \
            [expr {$value eq "" ? "none" : [format %.4g $value]}] [expr {$limit eq "" ? "" : [format %.4g $limit]}] \
            [dict get $entry unit] [dict get $entry corner]]
}
table "28 18 18 14 22" {"Prediction" "Value" "Limit" "Unit" "Worst corner"} $rows

set rows {}
dict for {corner figures} [dict get $sizing corners] {
    lappend rows [list $corner [format %.3f [expr {1e9 * [dict get $figures dPath]}]] [format %.3f [expr {1e9 * [dict get $figures loadPath]}]] \
            [format %.3f [expr {1e9 * [dict get $figures margin]}]] [format %.3f [expr {1e9 * [dict get $figures setup]}]] \
            [format %.3f [expr {1e9 * [dict get $figures dPathDrawn]}]] [format %.3f [expr {1e9 * [dict get $figures loadPathDrawn]}]]]
}
table "16 14 14 14 14 14 14" {"Corner" "D path (ns)" "LOAD path (ns)" "Hold margin (ns)" "Delay stage (ns)"
        "Drawn D path (ns)" "Drawn LOAD path (ns)"} $rows

set montecarlo [dict get $sizing montecarlo]
puts [format "Monte Carlo factors: DNL %.3f, INL %.3f (median %.3f) from %d sets of %d strings, seed %d." \
        [dict get $montecarlo dnl] [dict get $montecarlo inl] [dict get $montecarlo median] \
        [dict get $montecarlo sets] [dict get $montecarlo samples] [dict get $montecarlo seed]]
