# ------------------------------------------------------------------------------
# cli.test     tests of the command line on bad input
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

proc folderContents {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        lappend result [file tail $path] [ReadFile $path]
    }
    return $result
}

# Runs a bad command into an output folder that holds a good netlist; returns
# {exitCode stderrLines sameContents stageFolders}.
proc badRun {args} {
    set out [file join [scratchDir] out]
    lassign [runTool netlist -sizing $::sizingUnit -out $out] code
    if {$code != 0 || [llength [glob -nocomplain -directory $out *]] == 0} {
        error "good run failed"
    }
    set before [folderContents $out]

    # bad run
    lassign [runTool {*}$args -out $out] code output errors
    set lines [split [string trimright $errors \n] \n]
    set same [expr {[folderContents $out] eq $before}]
    set stages [glob -nocomplain -tails -directory [file dirname $out] *.stage*]
    file delete -force [file dirname $out]
    return [list $code $lines $same $stages]
}

proc caseFile {name} {
    return [file join $::projectRoot tests cases $name]
}

# ------------------------------------------------------------------------------
# Bad specifications
# ------------------------------------------------------------------------------

test cli-spec-missing {a missing spec file fails cleanly} -body {
    lassign [badRun netlist -sizing $::sizingUnit -spec [caseFile spec_absent.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *spec_absent.tcl*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-spec-garbled {a garbled spec file fails cleanly} -body {
    lassign [badRun netlist -sizing $::sizingUnit -spec [caseFile spec_garbled.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *spec_garbled.tcl*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-spec-nokit {a spec naming kit nokit fails cleanly} -body {
    lassign [badRun netlist -sizing $::sizingUnit -spec [caseFile spec_nokit.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *nokit*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-layout-nokit {layout with kit nokit fails cleanly} -body {
    lassign [badRun layout -sizing $::sizingUnit -spec [caseFile spec_nokit.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *nokit*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

# ------------------------------------------------------------------------------
# Bad sizing files
# ------------------------------------------------------------------------------

test cli-sizing-missing {a missing sizing file fails cleanly} -body {
    lassign [badRun netlist -sizing [caseFile sizing_absent.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: sizing file *sizing_absent.tcl not found*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-sizing-default {the default sizing file follows the spec name, not -out} -body {
    lassign [badRun netlist -spec [caseFile spec_unsized.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: sizing file [file join $::projectRoot build unsized sizing.tcl] not found*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-benches-undrawn {benches with an undrawn width fail cleanly} -body {
    lassign [badRun benches -sizing [caseFile sizing_width_undrawn.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *sizing_width_undrawn.tcl: unit width '2.84'*" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

test cli-layout-sizing {layout with a garbled sizing file fails cleanly} -body {
    lassign [badRun layout -sizing [caseFile sizing_garbled.tcl]] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: sizing file *sizing_garbled.tcl: missing close-brace" [lindex $lines 0]] $same $stages
} -result {1 1 1 1 {}}

# The tool is run with a PATH that holds tclsh alone, so Magic fails after the
# stage folder has been made.
test cli-layout-magic {a layout without Magic leaves no stage behind} -setup {
    set binFolder [scratchDir]
    file link -symbolic [file join $binFolder tclsh] [auto_execok tclsh]
    set savedPath $::env(PATH)
    set ::env(PATH) $binFolder
} -body {
    lassign [badRun layout -sizing $::sizingUnit] code lines same stages
    list $code [llength $lines] [string match "ocodacsizer: error: *magic*" [lindex $lines 0]] $same $stages
} -cleanup {
    set ::env(PATH) $savedPath
    file delete -force $binFolder
} -result {1 1 1 1 {}}

# ------------------------------------------------------------------------------
# Bad commands and options
# ------------------------------------------------------------------------------

test cli-command-unknown {an unknown command exits non-zero} -body {
    lassign [runTool frobnicate] code output errors
    list [expr {$code != 0}] [string match "ocodacsizer: error: *frobnicate*" $errors]
} -result {1 1}

test cli-option-unknown {an unknown option exits non-zero} -body {
    lassign [runTool netlist -sizing $::sizingUnit -colour red] code output errors
    list [expr {$code != 0}] [string match "ocodacsizer: error: *-colour*" $errors]
} -result {1 1}

test cli-option-value {an option without a value exits non-zero} -body {
    lassign [runTool netlist -sizing $::sizingUnit -spec] code output errors
    list [expr {$code != 0}] [string match "ocodacsizer: error: *-spec*" $errors]
} -result {1 1}

cleanupTests
