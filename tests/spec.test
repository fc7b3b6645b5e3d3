# ------------------------------------------------------------------------------
# spec.test     tests of the specification loader and its checks
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec

proc specCase {name} {
    return [::ocodacsizer::spec::load [file join $::projectRoot tests cases $name] $::projectRoot]
}

# ------------------------------------------------------------------------------
# Accepted specifications
# ------------------------------------------------------------------------------

test spec-default-array {the default spec gives a 16 by 16 array} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    list [dict get $spec rows] [dict get $spec columns] [dict get $spec units] [dict get $spec unit model]
} -result {16 16 256 sky130_fd_pr__res_high_po_2p85}

test spec-default-limits {the default spec carries limits and corners} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    list [dict keys [dict get $spec corners]] [dict size [dict get $spec limits]] \
            [dict get $spec limits dnl max] [dict get $spec limits psrr min]
} -result {{tt ss_hot ff_cold fs_cold sf_hot} 11 0.25 60}

test spec-least {least bits, width and length load} -body {
    set spec [specCase spec_least.tcl]
    list [dict get $spec rows] [dict get $spec units] [dict get $spec unit model]
} -result {4 16 sky130_fd_pr__res_high_po_0p35}

test spec-greatest {greatest bits, width and length load} -body {
    set spec [specCase spec_greatest.tcl]
    list [dict get $spec rows] [dict get $spec units] [dict get $spec unit model]
} -result {32 1024 sky130_fd_pr__res_high_po_5p73}

# ------------------------------------------------------------------------------
# Values just past a limit
# ------------------------------------------------------------------------------

test spec-bits-three {three bits are too few} -body {
    specCase spec_bits3.tcl
} -returnCodes error -match glob -result {*spec_bits3.tcl: bits = '3'*}

test spec-bits-twelve {twelve bits are too many} -body {
    specCase spec_bits12.tcl
} -returnCodes error -match glob -result {*spec_bits12.tcl: bits = '12'*}

test spec-bits-odd {an odd bit count is refused} -body {
    specCase spec_bits_odd.tcl
} -returnCodes error -match glob -result {*spec_bits_odd.tcl: bits = '7'*}

test spec-vrefh-zero {a zero reference is refused} -body {
    specCase spec_vrefh_zero.tcl
} -returnCodes error -match glob -result {*spec_vrefh_zero.tcl: vrefh = '0'*}

test spec-vrefh-negative {a negative reference is refused} -body {
    specCase spec_vrefh_negative.tcl
} -returnCodes error -match glob -result {*spec_vrefh_negative.tcl: vrefh = '-1'*}

test spec-width-undrawn {a width between drawn widths is refused} -body {
    specCase spec_width_undrawn.tcl
} -returnCodes error -match glob -result {*unit width '2.84' is not a drawn width*}

test spec-length-short {a length below 0.5 um is refused} -body {
    specCase spec_length_short.tcl
} -returnCodes error -match glob -result {*unit length '0.495' must lie*}

test spec-length-long {a length above 100 um is refused} -body {
    specCase spec_length_long.tcl
} -returnCodes error -match glob -result {*unit length '100.005' must lie*}

test spec-length-offgrid {a length off the grid is refused} -body {
    specCase spec_length_offgrid.tcl
} -returnCodes error -match glob -result {*unit length '2.0025' is off the 0.005 um grid*}

# ------------------------------------------------------------------------------
# Broken specification files
# ------------------------------------------------------------------------------

test spec-file-missing {a missing spec file is named} -body {
    specCase spec_absent.tcl
} -returnCodes error -match glob -result {*spec_absent.tcl not found*}

test spec-file-garbled {unbalanced braces are reported} -body {
    specCase spec_garbled.tcl
} -returnCodes error -match glob -result {*spec_garbled.tcl: missing close-brace*}

test spec-file-unset {a file that sets no spec is refused} -body {
    specCase spec_nospec.tcl
} -returnCodes error -match glob -result {*spec_nospec.tcl: sets no variable spec*}

test spec-key-missing {a missing required key is named} -body {
    specCase spec_nokey.tcl
} -returnCodes error -match glob -result {*spec_nokey.tcl: no entry vrefh*}

test spec-kit-unknown {a kit absent from PDK_ROOT is refused} -body {
    specCase spec_nokit.tcl
} -returnCodes error -match glob -result {*spec_nokit.tcl: kit 'nokit' not found*}

# ------------------------------------------------------------------------------
# Broken limits files
# ------------------------------------------------------------------------------

test spec-limits-missing {a missing limits file is named} -body {
    specCase spec_nolimits.tcl
} -returnCodes error -match glob -result {*limits_absent.toml not found*}

test spec-limits-garbled {a garbled limits file names its line} -body {
    specCase spec_limits_garbled.tcl
} -returnCodes error -match glob -result {*limits_garbled.toml:7: cannot read line*}

test spec-limits-vrefh {a corner vrefh other than the spec's is refused} -body {
    specCase spec_limits_vrefh.tcl
} -returnCodes error -match glob -result {*limits_vrefh.toml: corner ss_hot has vrefh 1.2*}

cleanupTests
