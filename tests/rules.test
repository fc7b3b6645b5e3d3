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

set ringPass   "rule 1 guard_ring: pass (1 ring around 1 deep n-well region)"
set ringFail   "rule 1 guard_ring: FAIL (deep n-well at 0,0 um not inside a closed p+ ring)"
set coverPass  "rule 2 dnwell_cover: pass (1 switch gate inside deep n-well)"
set shieldPass "rule 3 output_shield: pass (2 edges of VOUT metal 3 over 40 um shielded on VREFL)"

# Expected result of a case that fails rule 3 only
proc shieldFail {detail} {
    return [list 1 [list $::ringPass $::coverPass \
            "rule 3 output_shield: FAIL ($detail)" "rules: FAIL (1 of 3)"] {}]
}

# Top cell: rule 3 on both bus layers and rule 4
set routePass "rule 3 output_shield: pass (2 edges of VOUT metal 3 over 40 um and 2 of metal 2 over 61.2 um shielded on VREFL)"

proc codePass {count} {
    return "rule 4 code_spacing: pass ($count 2 um clear of rdac8_string, rdac8_switches and VOUT, no unshielded run over 3 um within 10 um)"
}

# Expected result of a top cell case from its rule 3 and rule 4 lines
proc topResult {route spacing} {
    set failures 0
    foreach line [list $route $spacing] {
        if {[string match "*: FAIL *" $line]} {
            incr failures
        }
    }
    set summary [expr {$failures ? "rules: FAIL ($failures of 4)" : "rules: pass"}]
    return [list [expr {$failures ? 1 : 0}] \
            [list $::ringPass $::coverPass $route $spacing $summary] {}]
}

proc routeFail {detail} {
    return "rule 3 output_shield: FAIL ($detail)"
}

proc codeFail {detail} {
    return "rule 4 code_spacing: FAIL ($detail)"
}

set busOpen [routeFail "VOUT metal 2 edge at -30,30.6 um unshielded over 30.6 of 30.6 um"]

# ------------------------------------------------------------------------------
# Passing layouts
# ------------------------------------------------------------------------------

test rules-pass {a closed ring around the deep n-well with its switch inside passes} -body {
    runRules [caseGds pass]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-gate-edge {a switch gate on the deep n-well edge passes} -body {
    runRules [caseGds gate_edge]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-other-devices {thin-oxide NMOS and thick-oxide PMOS outside are no switches} -body {
    runRules [caseGds other_devices]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-logic-outside {thick-oxide NMOS outside the switch array may lie outside the deep n-well} -body {
    runRules [caseGds logic_outside]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-two-tops-named {the named one of two top cells is checked} -body {
    runRules [caseGds two_tops] rdac8_core
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-shield-met2 {a shield labelled VREFL through via2 and met2 passes} -body {
    runRules [caseGds shield_met2]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-shield-mim {via3 over capm keeps VOUT apart from the VREFL bottom plate} -body {
    runRules [caseGds shield_mim]
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

# ------------------------------------------------------------------------------
# Failing layouts
# ------------------------------------------------------------------------------

test rules-ring-gap {a tap gap of one grid step opens the ring} -body {
    runRules [caseGds ring_gap]
} -result [list 1 [list $ringFail $coverPass $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-psdm-gap {a psdm gap of one grid step opens the ring} -body {
    runRules [caseGds psdm_gap]
} -result [list 1 [list $ringFail $coverPass $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-ring-corner {ring pieces that meet only at a corner leave it open} -body {
    runRules [caseGds ring_corner]
} -result [list 1 [list $ringFail $coverPass $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-gate-outside {a switch gate one grid step past the deep n-well fails} -body {
    runRules [caseGds gate_outside]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (switch gate at 19.505,9.75 um not inside deep n-well)" \
        $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-gates-outside {two of three switch gates outside are counted} -body {
    runRules [caseGds gates_outside]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (2 of 3 switch gates not inside deep n-well, first at -0.005,9.75 um)" \
        $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-row-outside {one switch of a row of four one grid step out fails} -body {
    runRules [caseGds row_outside]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (switch gate at 12.75,19.505 um not inside deep n-well)" \
        $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-array-twice {every placement of the switch array is checked} -body {
    runRules [caseGds array_twice]
} -result [list 1 [list $ringPass \
        "rule 2 dnwell_cover: FAIL (switch gate at 29.75,9.75 um not inside deep n-well)" \
        $shieldPass "rules: FAIL (1 of 3)"] {}]

test rules-shield-gap {a shield gap of one grid step fails} -body {
    runRules [caseGds shield_gap]
} -result [shieldFail "VOUT metal 3 edge at 10,30.6 um unshielded over 0.005 of 20 um"]

test rules-shield-apart {a shield piece cut off from VREFL fails} -body {
    runRules [caseGds shield_apart]
} -result [shieldFail "unlabelled metal 3 beside VOUT metal 3 at 0,30.9 um"]

test rules-shield-vss {a shield on VSS fails} -body {
    runRules [caseGds shield_vss]
} -result [shieldFail "net VSS beside VOUT metal 3 at 0,29.2 um"]

test rules-shield-one-side {a shield on one side only fails} -body {
    runRules [caseGds shield_one_side]
} -result [shieldFail "VOUT metal 3 edge at 0,30.6 um unshielded over 20 of 20 um"]

test rules-shield-stranger {another net between the line and its shield fails} -body {
    runRules [caseGds shield_stranger]
} -result [shieldFail "net C1 beside VOUT metal 3 at 8,30.9 um"]

test rules-no-vrefl {a line without shields and no net VREFL fails} -body {
    runRules [caseGds no_vrefl]
} -result [shieldFail "no net VREFL in rdac8_core"]

test rules-output-short {VOUT joined to its shield fails} -body {
    runRules [caseGds output_short]
} -result [shieldFail "net VOUT joined to VREFL"]

# ------------------------------------------------------------------------------
# Top cell output route
# ------------------------------------------------------------------------------

test rules-top-pass {a top cell with the bus shielded on metal 3 and metal 2 passes} -body {
    runRules [caseGds top_pass] rdac8
} -result [topResult $routePass [codePass "1 code net"]]

test rules-top-core {the core of a top cell is checked alone when named} -body {
    runRules [caseGds top_pass] rdac8_core
} -result [list 0 [list $ringPass $coverPass $shieldPass "rules: pass"] {}]

test rules-top-shield-one-side {a metal 2 shield on one side only fails} -body {
    runRules [caseGds top_shield_one_side] rdac8
} -result [topResult [routeFail "VOUT metal 2 edge at -30,30 um unshielded over 30.6 of 30.6 um"] \
        [codePass "1 code net"]]

test rules-top-shield-vss {metal 2 shields on VSS fail} -body {
    runRules [caseGds top_shield_vss] rdac8
} -result [topResult [routeFail "net VSS beside VOUT metal 2 at -30,29.2 um"] [codePass "1 code net"]]

test rules-top-shield-short {a shield on VREFL joined to VSS fails} -body {
    runRules [caseGds top_shield_short] rdac8
} -result [topResult [routeFail "net VREFL joined to VSS"] [codePass "1 code net"]]

test rules-top-no-pin {a route without its VOUT pin label fails} -body {
    runRules [caseGds top_no_pin] rdac8
} -result [topResult [routeFail "no VOUT pin (metal 2 label) in rdac8"] [codePass "1 code net"]]

test rules-top-route-open {a route cut one grid step short of the pin fails} -body {
    runRules [caseGds top_route_open] rdac8
} -result [topResult [routeFail "net VOUT in 2 pieces"] [codePass "1 code net"]]

test rules-top-gaps-metal2 {of gaps on both bus layers the lowest-left is named, on metal 2} -body {
    runRules [caseGds top_gaps_metal2_first] rdac8
} -result [topResult \
        [routeFail "2 of 4 VOUT edges unshielded, first on metal 2 at -30,30 um over 30.6 of 30.6 um"] \
        [codePass "1 code net"]]

test rules-top-gaps-metal3 {of gaps on both bus layers the lowest-left is named, on metal 3} -body {
    runRules [caseGds top_gaps_metal3_first] rdac8
} -result [topResult \
        [routeFail "2 of 4 VOUT edges unshielded, first on metal 3 at 0,30.6 um over 20 of 20 um"] \
        [codePass "1 code net"]]

# ------------------------------------------------------------------------------
# Code-net spacing
# ------------------------------------------------------------------------------

test rules-code-bus-199 {a code net 1.99 um from the bus fails} -body {
    runRules [caseGds code_bus_199] rdac8
} -result [topResult $routePass [codeFail "net Q 1.99 um from VOUT at -25,32.59 um"]]

test rules-code-bus-200 {a code net 2.0 um from the bus passes} -body {
    runRules [caseGds code_bus_200] rdac8
} -result [topResult $routePass [codePass "2 code nets"]]

test rules-code-label {a net labelled D3 is a code net outside any code cell} -body {
    runRules [caseGds code_label_199] rdac8
} -result [topResult $routePass [codeFail "net D3 1.99 um from VOUT at -25,32.59 um"]]

test rules-code-supply {a supply rail in a latch is no code net} -body {
    runRules [caseGds code_supply] rdac8
} -result [topResult $routePass [codePass "1 code net"]]

test rules-code-cross {a code net crossing the bus on another metal fails} -body {
    runRules [caseGds code_cross] rdac8
} -result [topResult $routePass [codeFail "net Q 0 um from VOUT at -20,30 um"]]

test rules-code-near-order {the nearer of two code nets is named} -body {
    runRules [caseGds code_near_order] rdac8
} -result [topResult $routePass \
        [codeFail "2 code nets fail, worst net Q 1.5 um from VOUT at -25,32.1 um"]]

test rules-code-near-reverse {the nearer of two code nets is named, drawn in the other order} -body {
    runRules [caseGds code_near_reverse] rdac8
} -result [topResult $routePass \
        [codeFail "2 code nets fail, worst net Q 1.5 um from VOUT at -25,32.1 um"]]

test rules-code-run-4 {a code net 5 um from the bus over 4 um without a shield fails} -body {
    runRules [caseGds code_run_4] rdac8
} -result [topResult $busOpen \
        [codeFail "net Q runs 4 um unshielded within 10 um of VOUT from -25,35.6 um"]]

test rules-code-run-29 {a code net 5 um from the bus over 2.9 um without a shield passes} -body {
    runRules [caseGds code_run_29] rdac8
} -result [topResult $busOpen [codePass "2 code nets"]]

test rules-code-run-shielded {a code net 5 um from the bus over 4 um behind its shield passes} -body {
    runRules [caseGds code_run_shielded] rdac8
} -result [topResult $routePass [codePass "2 code nets"]]

test rules-code-run-vrefl {a VREFL wire on another metal between bus and run shields it} -body {
    runRules [caseGds code_run_vrefl_wire] rdac8
} -result [topResult $busOpen [codePass "2 code nets"]]

test rules-code-run-vss {a VSS wire between bus and run is no shield} -body {
    runRules [caseGds code_run_vss_wire] rdac8
} -result [topResult $busOpen \
        [codeFail "net Q runs 4 um unshielded within 10 um of VOUT from -25,35.6 um"]]

test rules-code-runs-order {the longer of two runs is named} -body {
    runRules [caseGds code_runs_order] rdac8
} -result [topResult $busOpen \
        [codeFail "2 code nets fail, worst net Q runs 5 um unshielded within 10 um of VOUT from -25,35.6 um"]]

test rules-code-runs-reverse {the longer of two runs is named, drawn in the other order} -body {
    runRules [caseGds code_runs_reverse] rdac8
} -result [topResult $busOpen \
        [codeFail "2 code nets fail, worst net Q runs 5 um unshielded within 10 um of VOUT from -25,35.6 um"]]

test rules-code-array-run-4 {a code net 5 um from the switch array over 4 um fails} -body {
    runRules [caseGds code_array_run_4] rdac8
} -result [topResult $routePass \
        [codeFail "net Q runs 4 um unshielded within 10 um of rdac8_switches from 6,22.5 um"]]

test rules-code-array-run-29 {a code net 5 um from the switch array over 2.9 um passes} -body {
    runRules [caseGds code_array_run_29] rdac8
} -result [topResult $routePass [codePass "2 code nets"]]

test rules-code-string-199 {a code net 1.99 um from the string fails} -body {
    runRules [caseGds code_string_199] rdac8
} -result [topResult $routePass [codeFail "net Q 1.99 um from rdac8_string at -6.01,5 um"]]

test rules-code-string-200 {a code net 2.0 um from the string passes} -body {
    runRules [caseGds code_string_200] rdac8
} -result [topResult $routePass [codePass "2 code nets"]]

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
} -result {2 {} {{rules: error: no switch gates (thick-oxide NMOS) in rdac8_switches}}}

test rules-array-empty {thick-oxide NMOS only outside the switch array is an error} -body {
    runRules [caseGds array_empty]
} -result {2 {} {{rules: error: no switch gates (thick-oxide NMOS) in rdac8_switches}}}

test rules-no-array {a layout without a _switches cell is an error} -body {
    runRules [caseGds no_array]
} -result {2 {} {{rules: error: no_array.gds has no switch array cell (*_switches)}}}

test rules-two-arrays {two _switches cells are an error} -body {
    runRules [caseGds two_arrays]
} -result {2 {} {{rules: error: two_arrays.gds has 2 switch array cells (rdac8_switches spare_switches)}}}

test rules-array-apart {a switch array outside the top cell is an error} -body {
    runRules [caseGds array_apart] rdac8_core
} -result {2 {} {{rules: error: switch array rdac8_switches not placed in rdac8_core}}}

test rules-no-vout {a layout without VOUT metal 3 is an error} -body {
    runRules [caseGds no_vout]
} -result {2 {} {{rules: error: no VOUT metal 3 (70/20) in rdac8_core}}}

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

test rules-top-no-code {a top cell without code nets is an error} -body {
    runRules [caseGds top_no_code] rdac8
} -result {2 {} {{rules: error: no code nets (cells *_bit, *_shifter, *_delay, *_latch or labels D0 to D7, LOAD) in rdac8}}}

test rules-top-no-string {a top cell without a _string cell is an error} -body {
    runRules [caseGds top_no_string] rdac8
} -result {2 {} {{rules: error: top_no_string.gds has no string cell (*_string)}}}

test rules-top-missing {a missing top cell file is an error} -body {
    runRules [caseGds absent] rdac8
} -result {2 {} {{rules: error: absent.gds not found}}}

test rules-top-folder {a folder in place of the file is an error} -setup {
    file mkdir [caseGds folder]
} -body {
    runRules [caseGds folder] rdac8
} -result {2 {} {{rules: error: folder.gds is not a file}}}

test rules-top-truncated {a top cell file cut short is an error} -setup {
    set channel [open [caseGds code_bus_199] rb]
    set head [read $channel 600]
    close $channel
    set channel [open [caseGds top_cut] wb]
    puts -nonewline $channel $head
    close $channel
} -body {
    lassign [runRules [caseGds top_cut] rdac8] code output errors
    list $code $output [llength $errors] [string match "rules: error: top_cut.gds: *" [lindex $errors 0]]
} -result {2 {} 1 1}

test rules-usage {no arguments is an error} -body {
    runRules
} -result {2 {} {{rules: error: usage: rdac8_rules.py GDS [TOPCELL]}}}

file delete -force $caseDir
cleanupTests
