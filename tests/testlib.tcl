# ------------------------------------------------------------------------------
# testlib.tcl     shared set-up of the tcltest files
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::projectRoot [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::projectRoot lib]
set ::tool [file join $::projectRoot bin ocodacsizer]
set ::sizingUnit [file join $::projectRoot tests cases sizing_unit.tcl]

# Runs the tool; returns {exitCode stdout stderr}.
proc runTool {args} {
    set out [file tempfile outPath]
    close $out
    set err [file tempfile errPath]
    close $err
    set code [catch {exec tclsh $::tool {*}$args >$outPath 2>$errPath}]
    if {$code} {
        set code [lindex $::errorCode 2]
        if {$code eq ""} {
            set code 1
        }
    }
    set result [list $code [ReadFile $outPath] [ReadFile $errPath]]
    file delete $outPath $errPath
    return $result
}

proc ReadFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc scratchDir {} {
    set dir [file join [::tcltest::temporaryDirectory] scratch[pid][clock clicks]]
    file mkdir $dir
    return $dir
}

# Returns specs/rdac8.tcl loaded with the unit of tests/cases/sizing_unit.tcl,
# so the generator tests do not follow what the sizing picks.
proc testSpec {} {
    package require ocodacsizer::spec
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set sizing [::ocodacsizer::spec::loadSizing $::sizingUnit]
    return [::ocodacsizer::spec::withUnit $spec [dict get $sizing unit] $::sizingUnit]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Deck of one corner of the locked limits: the title, the corner's model
# cards as the characterisation takes them, its temperature and the
# parameters vdd, vccd and vrefh, then the lines of body.
proc cornerDeck {corner title body} {
    package require ocodacsizer::char
    set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]
    set setting [dict get $spec corners $corner]
    dict set setting name $corner
    set lines [list "* $title at $corner"]
    lappend lines {*}[::ocodacsizer::char::modelLines [dict get $spec kit] $setting]
    lappend lines ".temp [dict get $setting temp]"
    lappend lines ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd] vrefh=[dict get $spec vrefh]"
    lappend lines {*}$body
    lappend lines ".end" ""
    return [join $lines \n]
}

# Runs decks {name text ...} with ngspice, one thread each and as many at a
# time as there are cores, in a scratch folder. Returns the figures that
# each printed as 'name = number', and sets the variable logsName, where
# given, to the logs; any run that fails raises an error.
proc runDecks {jobs {logsName ""}} {
    if {$logsName ne ""} {
        upvar 1 $logsName logs
    }
    set folder [scratchDir]
    try {
        set figures [runDecksIn $folder $jobs logs]
    } finally {
        file delete -force $folder
    }
    return $figures
}

# The same in a given folder, which keeps what the decks wrote, worker k's
# files in folder/wk
proc runDecksIn {folder jobs {logsName ""}} {
    if {$logsName ne ""} {
        upvar 1 $logsName logs
    }
    package require ocodacsizer::spicerun
    set workers [expr {min([dict size $jobs], [::ocodacsizer::spicerun::cores])}]
    set logs [::ocodacsizer::spicerun::run $jobs $folder $workers]
    set figures [dict create]
    dict for {name text} $logs {
        dict set figures $name [::ocodacsizer::spicerun::parse $name $text]
    }
    return $figures
}

# The sizing and netlist of the build, which make writes before the tests
proc builtSizing {} {
    package require ocodacsizer::spec
    return [::ocodacsizer::spec::loadSizing [file join $::projectRoot build rdac8 sizing.tcl]]
}

proc builtNetlist {} {
    set path [file join $::projectRoot build rdac8 rdac8.spice]
    if {![file isfile $path]} {
        error "$path not found (make netlist writes it)"
    }
    return $path
}
