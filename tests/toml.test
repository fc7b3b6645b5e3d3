# ------------------------------------------------------------------------------
# toml.test     tests of the TOML limits reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::toml

set casesDir [file join $::projectRoot tests cases]

proc tomlCase {name} {
    return [::ocodacsizer::toml::read [file join $::casesDir $name]]
}

proc limitsRow {table name} {
    foreach row [dict get $table spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no spec row $name"
}

# ------------------------------------------------------------------------------
# Locked limits file
# ------------------------------------------------------------------------------

test toml-limits-corners {the limits file holds five corners} -body {
    set table [::ocodacsizer::toml::read [file join $::projectRoot signoff rdac8.limits.toml]]
    lmap corner [dict get $table corner] {dict get $corner name}
} -result {tt ss_hot ff_cold fs_cold sf_hot}

test toml-limits-corner-fields {a corner carries numbers and an inline table} -body {
    set table [::ocodacsizer::toml::read [file join $::projectRoot signoff rdac8.limits.toml]]
    set corner [lindex [dict get $table corner] 2]
    list [dict get $corner vdd] [dict get $corner temp] [dict get $corner params]
} -result {3.6 -40 {vccd 1.95 vrefh 1.0}}

test toml-limits-rows {the limits file holds eleven spec rows} -body {
    set table [::ocodacsizer::toml::read [file join $::projectRoot signoff rdac8.limits.toml]]
    list [dict get $table kind] [llength [dict get $table spec]]
} -result {analog 11}

test toml-limits-values {bounds and flags of single rows} -body {
    set table [::ocodacsizer::toml::read [file join $::projectRoot signoff rdac8.limits.toml]]
    list [dict get [limitsRow $table dnl] max] [dict get [limitsRow $table psrr] min] \
            [dict get [limitsRow $table area] stretch] [dict exists [limitsRow $table iref] stretch]
} -result {0.25 60 1 0}

# ------------------------------------------------------------------------------
# Value forms
# ------------------------------------------------------------------------------

test toml-forms-strings {a hash inside a string is no comment} -body {
    set table [tomlCase toml_forms.toml]
    list [dict get $table title] [dict get $table quoted]
} -result [list "rdac # 8" "say \"a # b\"\tdone"]

test toml-forms-booleans {booleans read as 1 and 0} -body {
    set table [tomlCase toml_forms.toml]
    list [dict get $table enabled] [dict get $table locked]
} -result {1 0}

test toml-forms-arrays {arrays, empty and with a trailing comma} -body {
    set table [tomlCase toml_forms.toml]
    list [dict get $table counts] [dict get $table names] [dict get $table empty] [dict get $table trailing]
} -result {{1 2 3} {a#b c} {} {4 5}}

test toml-forms-inline {nested inline tables} -body {
    set table [tomlCase toml_forms.toml]
    dict get $table nested
} -result {inner {depth 2} flag 1 label {x # y}}

test toml-forms-numbers {signs, exponents and digit groups} -body {
    set table [tomlCase toml_forms.toml]
    list [dict get $table negative] [expr {[dict get $table exponent] * 1000}] [dict get $table grouped]
} -result {-40 1.5 1000}

test toml-forms-tables {plain tables and arrays of tables} -body {
    set table [tomlCase toml_forms.toml]
    list [dict get $table table] [lmap item [dict get $table item] {dict get $item name}]
} -result {{key value} {first second}}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test toml-garbled-line {a garbled line names file and line} -body {
    tomlCase limits_garbled.toml
} -returnCodes error -match glob -result {*limits_garbled.toml:7: cannot read line*}

test toml-unclosed-string {an unclosed string names file and line} -body {
    tomlCase toml_unclosed.toml
} -returnCodes error -match glob -result {*toml_unclosed.toml:6: string not closed*}

test toml-duplicate-key {a key given twice names file and line} -body {
    tomlCase toml_duplicate.toml
} -returnCodes error -match glob -result {*toml_duplicate.toml:8: key max given twice*}

test toml-missing-file {a missing file is named} -body {
    tomlCase toml_absent.toml
} -returnCodes error -match glob -result {*toml_absent.toml not found*}

cleanupTests
