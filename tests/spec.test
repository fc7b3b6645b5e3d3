# ------------------------------------------------------------------------------
# spec.test     tests of the specification loader and its checks
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec

proc specCase {name} {
    return [::ocodacsizer::spec::load [file join $::projectRoot tests cases $name] $::projectRoot]
}

# Gives the default spec the unit of a sizing case.
proc sizingCase {name} {
    set path [file join $::projectRoot tests cases $name]
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set sizing [::ocodacsizer::spec::loadSizing $path]
    return [::ocodacsizer::spec::withUnit $spec [dict get $sizing unit] $path]
}

# ------------------------------------------------------------------------------
# Accepted specifications
# ------------------------------------------------------------------------------

test spec-default-array {the default spec gives a 16 by 16 array} -body {
    set spec [testSpec]
    list [dict get $spec rows] [dict get $spec columns] [dict get $spec units] [dict get $spec unit model]
} -result {16 16 256 sky130_fd_pr__res_high_po_2p85}

test spec-default-limits {the default spec carries limits and corners} -body {
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    list [dict keys [dict get $spec corners]] [dict size [dict get $spec limits]] \
            [dict get $spec limits dnl max] [dict get $spec limits psrr min]
} -result {{tt ss_hot ff_cold fs_cold sf_hot} 11 0.25 60}

test spec-least {least bits load} -body {
    set spec [specCase spec_least.tcl]
    list [dict get $spec rows] [dict get $spec units]
} -result {4 16}

test spec-greatest {greatest bits load} -body {
    set spec [specCase spec_greatest.tcl]
    list [dict get $spec rows] [dict get $spec units]
} -result {32 1024}

test sizing-least {least width and length load} -body {
    dict get [sizingCase sizing_least.tcl] unit
} -result {width 0.35 length 0.5 model sky130_fd_pr__res_high_po_0p35}

test sizing-greatest {greatest width and length load} -body {
    dict get [sizingCase sizing_greatest.tcl] unit
} -result {width 5.73 length 100.0 model sky130_fd_pr__res_high_po_5p73}

test sizing-extra {entries beyond width and length are left out} -body {
    dict get [sizingCase sizing_extra.tcl] unit
} -result {width 1.41 length 10.0 model sky130_fd_pr__res_high_po_1p41}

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

test sizing-width-undrawn {a width between drawn widths is refused} -body {
    sizingCase sizing_width_undrawn.tcl
} -returnCodes error -match glob -result {*sizing_width_undrawn.tcl: unit width '2.84' is not a drawn width*}

test sizing-length-short {a length below 0.5 um is refused} -body {
    sizingCase sizing_length_short.tcl
} -returnCodes error -match glob -result {*sizing_length_short.tcl: unit length '0.495' must lie*}

test sizing-length-long {a length above 100 um is refused} -body {
    sizingCase sizing_length_long.tcl
} -returnCodes error -match glob -result {*sizing_length_long.tcl: unit length '100.005' must lie*}

test sizing-length-offgrid {a length off the grid is refused} -body {
    sizingCase sizing_length_offgrid.tcl
} -returnCodes error -match glob -result {*sizing_length_offgrid.tcl: unit length '2.0025' is off the 0.01 um grid*}

test sizing-length-halfgrid {a length on the 0.005 um grid between two 0.01 um points is refused, since Magic would draw it 0.005 um longer} -body {
    sizingCase sizing_length_halfgrid.tcl
} -returnCodes error -match glob -result {*sizing_length_halfgrid.tcl: unit length '2.495' is off the 0.01 um grid*}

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

test spec-unit-given {a spec that gives the unit is refused} -body {
    specCase spec_with_unit.tcl
} -returnCodes error -match glob -result {*spec_with_unit.tcl: unit is chosen by the sizing (ocodacsizer size), not given in the specification}

# ------------------------------------------------------------------------------
# Broken sizing files
# ------------------------------------------------------------------------------

test sizing-file-missing {a missing sizing file is named} -body {
    sizingCase sizing_absent.tcl
} -returnCodes error -match glob -result {sizing file *sizing_absent.tcl not found (ocodacsizer size writes it)}

test sizing-file-garbled {unbalanced braces are reported} -body {
    sizingCase sizing_garbled.tcl
} -returnCodes error -match glob -result {sizing file *sizing_garbled.tcl: missing close-brace}

test sizing-file-unset {a file that sets no sizing is refused} -body {
    sizingCase sizing_nosizing.tcl
} -returnCodes error -match glob -result {sizing file *sizing_nosizing.tcl: sets no variable sizing}

test sizing-not-dictionary {a sizing that is not a dictionary is refused} -body {
    sizingCase sizing_notdict.tcl
} -returnCodes error -match glob -result {sizing file *sizing_notdict.tcl: sizing is not a dictionary}

test sizing-unit-missing {a sizing without a unit is refused} -body {
    sizingCase sizing_nounit.tcl
} -returnCodes error -match glob -result {sizing file *sizing_nounit.tcl: no entry unit}

test sizing-length-missing {a unit without a length is refused} -body {
    sizingCase sizing_nolength.tcl
} -returnCodes error -match glob -result {*sizing_nolength.tcl: unit has no length}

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
