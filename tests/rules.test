# ------------------------------------------------------------------------------
# rules.test     tests of the rdac8 layout rules script
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    error "rules.test: PYTHON_EXE is not set (the Python that has the klayout module)"
}
set rulesScript [file join $::projectRoot rules rdac8_rules.py]

# cases written at run time
set caseDir [scratchDir]
exec $::env(PYTHON_EXE) [file join $::projectRoot tests cases rules_cases.py] $caseDir

proc caseGds {name} {
    return [file join $::caseDir $name.gds]
}

# Runs the rules script; returns {exitCode stdoutLines stderrLines}, with
# the case folder taken out of the lines.
proc runRules {args} {
    set out [file tempfile outPath]
    close $out
    set err [file tempfile errPath]
    close $err
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $::rulesScript {*}$args >$outPath 2>$errPath} message]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            file delete $outPath $errPath
            error $message
        }
        set code [lindex $::errorCode 2]
    }
    set result [list $code]
    foreach path [list $outPath $errPath] {
        set text [string map [list $::caseDir/ ""] [ReadFile $path]]
        lappend result [split [string trimright $text \n] \n]
    }
    file delete $outPath $errPath
    return $result
}

set ringPass  "rule 1 guard_ring: pass (1 ring around 1 deep n-well region)"
set ringFail  "rule 1 guard_ring: FAIL (deep n-well at 0,0 um not inside a closed p+ ring)"
set coverPass "rule 2 dnwell_cover: pass (1 switch gate inside deep n-well)"

# ------------------------------------------------------------------------------
# Passing layouts
# ------------------------------------------------------------------------------

test rules-pass {a closed ring around the deep n-well with its switch inside passes} -body {
    runRules [caseGds pass]
} -result [list 0 [list $ringPass $coverPass "rules: pass"] {}]

test rules-gate-edge {a switch gate on the deep n-well edge passes} -body {
    runRules [caseGds gate_edge]
} -result [list 0 [list $ringPass $coverPass "rules: pass"] {}]

test rules-other-devices {thin-oxide NMOS and thick-oxide PMOS outside are no switches} -body {
    runRules [caseGds other_devices]
} -result [list 0 [list $ringPass $coverPass "rules: pass"] {}]

test rules-two-tops-named {the named one of two top cells is checked} -body {
    runRules [caseGds two_tops] rdac8_core
} -result [list 0 [list $ringPass $coverPass "rules: pass"] {}]

# ------------------------------------------------------------------------------
# Failing layouts
# ------------------------------------------------------------------------------

test rules-ring-gap {a tap gap of one grid step opens the ring} -body {
    runRules [caseGds ring_gap]
} -result [list 1 [list $ringFail $coverPass "rules: FAIL (1 of 2)"] {}]

test rules-psdm-gap {a psdm gap of one grid step opens the ring} -body {
    runRules [caseGds psdm_gap]
} -result [list 1 [list $ringFail $coverPass "rules: FAIL (1 of 2)"] {}]

test rules-ring-corner {ring pieces that meet only at a corner leave it open} -body {
    runRules [caseGds ring_corner]
} -result [list 1 [list $ringFail $coverPass "rules: FAIL (1 of 2)"] {}]

test rules-gate-outside {a switch gate one grid step past the deep n-well fails} -body {
    runRules [caseGds gate_outside]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (switch gate at 19.505,9.75 um not inside deep n-well)" \
        "rules: FAIL (1 of 2)"] {}]

test rules-gates-outside {two of three switch gates outside are counted} -body {
    runRules [caseGds gates_outside]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (2 of 3 switch gates not inside deep n-well, first at -0.005,9.75 um)" \
        "rules: FAIL (1 of 2)"] {}]

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test rules-no-ptap {a layout without tap and psdm is an error} -body {
    runRules [caseGds no_ptap]
} -result {2 {} {{rules: error: no p+ tap (65/44 and 94/20) in rdac8_core}}}

test rules-no-dnwell {a layout without deep n-well is an error} -body {
    runRules [caseGds no_dnwell]
} -result {2 {} {{rules: error: no deep n-well (64/18) in rdac8_core}}}

test rules-no-switch {a layout without switch gates is an error} -body {
    runRules [caseGds no_switch]
} -result {2 {} {{rules: error: no switch gates (thick-oxide NMOS) in rdac8_core}}}

test rules-two-tops {two top cells without a name is an error} -body {
    runRules [caseGds two_tops]
} -result {2 {} {{rules: error: two_tops.gds has 2 top cells (rdac8_core spare), name one}}}

test rules-no-cell {a top cell name not in the file is an error} -body {
    runRules [caseGds pass] rdac8_top
} -result {2 {} {{rules: error: pass.gds has no cell rdac8_top}}}

test rules-missing {a missing file is an error} -body {
    runRules [caseGds absent]
} -result {2 {} {{rules: error: absent.gds not found}}}

test rules-not-gds {a text file is an error} -setup {
    set channel [open [caseGds text] w]
    puts $channel "rdac8_core"
    close $channel
} -body {
    runRules [caseGds text]
} -result {2 {} {{rules: error: text.gds is not a GDS file}}}

test rules-truncated {a GDS file cut short is an error} -setup {
    set channel [open [caseGds pass] rb]
    set head [read $channel 300]
    close $channel
    set channel [open [caseGds cut] wb]
    puts -nonewline $channel $head
    close $channel
} -body {
    lassign [runRules [caseGds cut]] code output errors
    list $code $output [llength $errors] [string match "rules: error: cut.gds: *" [lindex $errors 0]]
} -result {2 {} 1 1}

test rules-usage {no arguments is an error} -body {
    runRules
} -result {2 {} {{rules: error: usage: rdac8_rules.py GDS [TOPCELL]}}}

file delete -force $caseDir
cleanupTests
