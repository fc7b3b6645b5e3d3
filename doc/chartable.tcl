#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# chartable.tcl     coefficient tables for the characterisation datasheet
# ------------------------------------------------------------------------------
#
# Prints the tables of sections 2 and 3 of doc/characterisation.rst from a
# coefficient file (default build/char/sky130A.tcl).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ocodacsizer::char

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build char sky130A.tcl]}]
if {[catch {::ocodacsizer::char::load $path} char]} {
    puts stderr "chartable: error: $char"
    exit 1
}

proc value {args} {
    return [::ocodacsizer::char::value $::char {*}$args]
}

source [file join $root doc rst.tcl]

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------

set rows {}
foreach width {0.35 0.69 1.41 2.85 5.73} {
    lappend rows [list $width \
        [format %.1f [value rsheet res_high_po $width tt]] \
        [format %.1f [value rhead res_high_po $width tt]] \
        [format %.3f [value rbodyRatio res_high_po $width ss_hot]] \
        [format %.3f [value rbodyRatio res_high_po $width ff_cold]] \
        [format %.2f [expr {100 * [value rsigma res_high_po ${width}x2 tt]}]]]
}
table "14 18 18 16 16 18" {"Width (um)" "Sheet (ohm/sq)" "Head (ohm)" "Body, ss_hot" "Body, ff_cold" "Spread at 2 um (%)"} $rows

table "50 25 25" {"Mismatch term" "Fitted" "Unit"} [list \
    [list "body, A_body" [format %.3f [expr {100 * [value amatch res_high_po body tt]}]] "% um"] \
    [list "head, A_head" [format %.3f [expr {100 * [value amatch res_high_po head tt]}]] "% sqrt(um)"]]

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

set vdda [dict get $char ends vddaNominal]
set rows {}
foreach width {0.5 1 2 4} {
    set size ${width}x0.5
    lappend rows [list $width \
        [format %.0f [value ron nfet_g5v0d10v5 $size tt $vdda 0]] \
        [format %.0f [value ron nfet_g5v0d10v5 $size tt $vdda 0.5]] \
        [format %.0f [value ron nfet_g5v0d10v5 $size tt $vdda 1]] \
        [format %.2f [expr {1e15 * [value qinj nfet_g5v0d10v5 $size tt $vdda 0.5]}]]]
}
table "16 21 21 21 21" {"Width (um)" "Ron at 0 V (ohm)" "Ron at 0.5 V (ohm)" "Ron at 1.0 V (ohm)" "Charge at 0.5 V (fC)"} $rows

set rows {}
foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    lappend rows [list $device \
        [format %.3f [expr {1e15 * [value cgate $device 4x0.5 tt $vdda]}]] \
        [format %.3f [expr {1e15 * [value cjunction $device 4x0.5 tt $vdda]}]]]
}
table "40 30 30" {"Device" "Gate (fF/um)" "Junction (fF/um)"} $rows

# ------------------------------------------------------------------------------
# Drive currents
# ------------------------------------------------------------------------------

lassign [dict get $char ends vccd] vccdLow vccdHigh
lassign [dict get $char ends vdda] vddaLow vddaHigh
lassign [dict get $char ends temp] tempLow tempHigh
set rows {}
foreach {device size} {nfet_g5v0d10v5 1x0.5 pfet_g5v0d10v5 1x0.5 nfet_01v8 1x0.15 pfet_01v8 1x0.15} {
    set row [list "$device, $size"]
    foreach temp [list $tempLow $tempHigh] {
        lappend row [format %.1f [expr {1e6 * [value idrive $device $size tt $temp $vccdLow $vddaHigh]}]]
    }
    lappend rows $row
}
table "40 30 30" [list "Device, W x L (um)" "$tempLow C (uA/um)" "$tempHigh C (uA/um)"] $rows

set least {}
foreach section {tt ss ff sf fs} {
    foreach temp [list $tempLow $tempHigh] {
        foreach vccd [list $vccdLow $vccdHigh] {
            foreach vdda [list $vddaLow $vddaHigh] {
                set ratio [expr {[value idrive nfet_g5v0d10v5 1x0.5 $section $temp $vccd $vdda]
                        / [value idrive pfet_g5v0d10v5 1x0.5 $section $temp $vccd $vdda]}]
                if {$least eq "" || $ratio < [lindex $least 0]} {
                    set least [list $ratio $section $temp $vccd $vdda]
                }
            }
        }
    }
}
lassign $least ratio section temp vccd vdda
puts [format "Least N to P ratio: %.3f at %s, %s C, VCCD %s V, VDDA %s V." $ratio $section $temp $vccd $vdda]

# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

puts ""
set rows {}
dict for {corner setting} [dict get $char corners] {
    lappend rows [list $corner [dict get $setting cap] \
        [format %.3f [expr {1e15 * [value cmimArea cap_mim_m3_1 fit $corner]}]] \
        [format %.3f [value cmimEdge cap_mim_m3_1 fit $corner]] \
        [format %.1f [expr {1e15 * [value cmim cap_mim_m3_1 20x20 $corner]}]]]
}
table "20 16 22 20 22" {"Corner" "Cap corner" "Area (fF/um2)" "Edge (um)" "20 um square (fF)"} $rows
