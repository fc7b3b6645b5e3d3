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
