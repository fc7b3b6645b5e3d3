# ------------------------------------------------------------------------------
# all.tcl     runs every tcltest file of the project
# ------------------------------------------------------------------------------
#
# Every test runs. A failure of a test named in tests/misses.txt is printed
# as a listed miss and does not fail the run; any other failure does, and so
# does a listed miss that now passes, so the list is kept true.

package require Tcl 8.6
package require tcltest 2.5

set testDir [file dirname [file normalize [info script]]]

# failed test names
set failedNames {}
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
}

# listed misses
set misses [dict create]
set missFile [file join $testDir misses.txt]
if {[file isfile $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set reason [lassign $line name]
        dict set misses $name [join $reason]
    }
    close $channel
}

# test file errors
set fileErrors 0
rename ::source ::PlainSource
proc ::source {args} {
    set code [catch {uplevel 1 [list ::PlainSource {*}$args]} result options]
    if {$code == 1 && [string match *.test [lindex $args end]]} {
        incr ::fileErrors
    }
    return -options $options $result
}

set tempDir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ocodacsizer-tests-[pid]]
file mkdir $tempDir
::tcltest::configure -testdir $testDir -tmpdir $tempDir -singleproc 1 \
        -verbose {body error} {*}$argv
::tcltest::runAllTests
file delete -force $tempDir

# verdict
set unexpected {}
foreach name $failedNames {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unexpected $name
    }
}
set mended {}
dict for {name reason} $misses {
    if {$name ni $failedNames} {
        lappend mended $name
    }
}
if {$fileErrors} {
    puts "FAILED: $fileErrors test file(s) stopped with an error"
    exit 1
}
if {[llength $unexpected]} {
    puts "FAILED: $unexpected"
    exit 1
}
if {[llength $mended] && ![llength $argv]} {
    puts "FAILED: listed misses that passed or did not run, to take off tests/misses.txt: $mended"
    exit 1
}
puts "tests: all passed but the listed misses"
exit 0
