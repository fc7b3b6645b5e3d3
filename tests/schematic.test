# ------------------------------------------------------------------------------
# schematic.test     the built schematic of rdac8 in ngspice
# ------------------------------------------------------------------------------
#
# The decks include build/rdac8/rdac8.spice, which make writes from the
# sizing before the tests run.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::char
package require ocodacsizer::size
package require ocodacsizer::bench

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
set corners [dict keys [dict get $spec corners]]
set lsb [expr {[dict get $spec vrefh] / [dict get $spec units]}]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Latch written through its level shifter and buffer, with LOAD through its
# own: 0 to 1 and 1 to 0 while LOAD is high, then held while LOAD is low
# and D rises, then loaded again. The decoder beside it steps from row 7 to
# row 8 and back with all four address lines moving at once.
proc codePathDeck {corner} {
    set body [list ".include [builtNetlist]" \
        "VVDDA vdda 0 {vdd}" \
        "VVCCD vccd 0 {vccd}" \
        "VLOADIN loadin 0 PWL(0 {vccd} 50n {vccd} 50.5n 0 80n 0 80.5n {vccd})" \
        "VDIN din 0 PWL(0 0 10n 0 10.5n {vccd} 30n {vccd} 30.5n 0 60n 0 60.5n {vccd})" \
        "XSL loadin l lb vccd vdda 0 rdac8_shifter" \
        "XSD din ds dsb vccd vdda 0 rdac8_shifter" \
        "XL ds l lb q qb vdda 0 rdac8_latch"]

    # address 7 is 0111, address 8 is 1000
    foreach bit {4 5 6 7} {
        set seven [expr {$bit < 7}]
        set high [expr {$seven ? "{vdd}" : "0"}]
        set low [expr {$seven ? "0" : "{vdd}"}]
        lappend body "VQ$bit q$bit 0 PWL(0 $high 10n $high 10.2n $low 40n $low 40.2n $high)"
        lappend body "VQB$bit qb$bit 0 PWL(0 $low 10n $low 10.2n $high 40n $high 40.2n $low)"
    }
    set selects [lmap row [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 end] {set row sel$row}]
    lappend body "XDEC q4 qb4 q5 qb5 q6 qb6 q7 qb7 [join $selects] vdda 0 rdac8_decoder"

    lappend body ".control" "tran 0.2n 100n" \
        "meas tran q_write1 find v(q) at=28n" \
        "meas tran q_write0 find v(q) at=48n" \
        "meas tran q_hold find v(q) at=78n" \
        "meas tran q_load find v(q) at=98n" \
        "meas tran m_write1 find v(xl.m) at=28n" \
        "meas tran m_write0 find v(xl.m) at=48n" \
        "meas tran vdda_level find v(vdda) at=1n" \
        "meas tran off7 when v(sel7)=0.5 fall=1" \
        "meas tran on8 when v(sel8)=0.5 rise=1" \
        "meas tran off8 when v(sel8)=0.5 fall=1" \
        "meas tran on7 when v(sel7)=0.5 rise=1"
    foreach row {0 1 2 3 4 5 6 9 10 11 12 13 14 15} {
        lappend body "let other$row = vecmax(v(sel$row))" "echo \"other$row = \$&other$row\""
    }
    lappend body ".endc"
    return [cornerDeck $corner "latch write and decoder break before make" $body]
}

# The whole schematic at five codes with LOAD high, driven by ideal bus
# levels; at tt also the output node, as the capacitance that an AC current
# into VOUT sees at code 0 (no load on VOUT).
proc codesDeck {corner codes} {
    set body [list ".include [builtNetlist]" \
        "VVDDA vdda 0 {vdd}" \
        "VVCCD vccd 0 {vccd}" \
        "VREFH vrefh 0 {vrefh}" \
        "VLOAD load 0 {vccd}"]
    lappend body {*}[::ocodacsizer::bench::CodeSource $codes]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend body [::ocodacsizer::bench::BitSource D$bit d$bit $bit]
    }
    lappend body "IAC 0 vout dc 0 ac 1" \
        "XDUT vdda vccd 0 vrefh 0 d7 d6 d5 d4 d3 d2 d1 d0 load vout rdac8" \
        ".control" \
        "dc vindex 0 [expr {[llength $codes] - 1}] 1"
    foreach code $codes {
        lappend body "let vout_$code = v(vout)\[[lsearch -exact $codes $code]\]" "echo \"vout_$code = \$&vout_$code\""
    }
    lappend body "ac lin 1 1k 1k" \
        "let node = imag(1 / v(vout)) / (2 * pi * 1k)" \
        "echo \"node_farad = \$&node\"" \
        ".endc"
    return [cornerDeck $corner "rdac8 schematic at codes [join $codes {, }]" $body]
}

set codes {0 1 128 254 255}
set jobs [dict create]
foreach corner $corners {
    dict set jobs path_$corner [codePathDeck $corner]
}
foreach corner {tt fs_cold} {
    dict set jobs codes_$corner [codesDeck $corner $codes]
}
if {[catch {runDecks $jobs} figures]} {
    puts "schematic.test: $figures"
    set figures {}
}

proc figure {run name} {
    if {![dict exists $::figures $run $name]} {
        error "run $run printed no $name"
    }
    return [dict get $::figures $run $name]
}

# ------------------------------------------------------------------------------
# Latch through its shifter and buffer
# ------------------------------------------------------------------------------

foreach corner $corners {
    test schematic-latch-write-$corner "latch written 0 to 1 and 1 to 0 through its shifter and buffer at $corner" -body {
        set run path_$corner
        set vdda [figure $run vdda_level]
        set wrong {}
        foreach {name high} {q_write1 1 q_write0 0 m_write1 1 m_write0 0} {
            set level [expr {[figure $run $name] / $vdda}]
            if {$high ? $level < 0.95 : $level > 0.05} {
                lappend wrong [format "%s %.3f of VDDA" $name $level]
            }
        }
        set wrong
    } -result {}

    test schematic-latch-hold-$corner "latch holds while LOAD is low and takes D again at $corner" -body {
        set run path_$corner
        set vdda [figure $run vdda_level]
        list [expr {[figure $run q_hold] / $vdda < 0.05}] [expr {[figure $run q_load] / $vdda > 0.95}]
    } -result {1 1}

    test schematic-break-before-make-$corner "row 7 opens before row 8 closes and back, no other row rises, at $corner" -body {
        set run path_$corner
        set wrong {}
        if {[figure $run on8] <= [figure $run off7]} {
            lappend wrong [format "row 8 closes %.3f ns before row 7 opens" [expr {1e9 * ([figure $run off7] - [figure $run on8])}]]
        }
        if {[figure $run on7] <= [figure $run off8]} {
            lappend wrong [format "row 7 closes %.3f ns before row 8 opens" [expr {1e9 * ([figure $run off8] - [figure $run on7])}]]
        }
        foreach row {0 1 2 3 4 5 6 9 10 11 12 13 14 15} {
            if {[figure $run other$row] > 0.5} {
                lappend wrong [format "row %d rises to %.2f V" $row [figure $run other$row]]
            }
        }
        set wrong
    } -result {}
}

# ------------------------------------------------------------------------------
# Whole schematic
# ------------------------------------------------------------------------------

foreach corner {tt fs_cold} {
    test schematic-codes-$corner "VOUT within 0.5 LSB of codes $codes at $corner" -body {
        set wrong {}
        foreach code $codes {
            set error [expr {abs([figure codes_$corner vout_$code] - $code * $lsb) / $lsb}]
            if {$error > 0.5} {
                lappend wrong [format "code %d off by %.3f LSB" $code $error]
            }
        }
        set wrong
    } -result {}
}

# The sizing takes the output node from the netlist's elements; the AC run
# sees it from outside, with the open and closed switches as they are.
test schematic-node-tt {the sizing's output node against the node an AC run sees at tt} -body {
    set sizing [builtSizing]
    set predicted [dict get $sizing corners tt bus]
    set seen [figure codes_tt node_farad]
    set ratio [expr {$predicted / $seen}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10 %" : [format "%.4g F against %.4g F" $predicted $seen]}
} -result {within 10 %}

cleanupTests
