# ------------------------------------------------------------------------------
# all.tcl     runs every tcltest file of the project
# ------------------------------------------------------------------------------
#
# Every test runs but those of the files that make test runs after
# sign-off, which run when named. A failure of a test named in
# tests/misses.txt is printed as a listed miss and does not fail the run;
# any other failure does, and so does a listed miss that now passes, so the
# list is kept true.

package require Tcl 8.6
package require tcltest 2.5

set testDir [file dirname [file normalize [info script]]]
set allScript [file normalize [info script]]

# ------------------------------------------------------------------------------
# One test file
# ------------------------------------------------------------------------------

# all.tcl -onefile FILE RESULT OPTIONS runs one test file in this process
# and writes its counts, failed test names and file error to RESULT.
if {[lindex $argv 0] eq "-onefile"} {
    set options [lassign $argv - testFile resultFile]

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

    # counts before cleanupTests clears them
    set counts {}
    proc ::tcltest::cleanupTestsHook {} {
        set ::counts [array get ::tcltest::numTests]
    }

    ::tcltest::configure -testdir $testDir -singleproc 1 -verbose {body error} {*}$options
    puts [file tail $testFile]
    set fileError ""
    if {[catch {uplevel #0 [list source -encoding utf-8 $testFile]} message]} {
        set fileError $message
        puts "Test file error: $message"
    }
    if {$counts eq ""} {
        set counts [array get ::tcltest::numTests]
    }
    flush stdout

    set channel [open $resultFile.part w]
    puts $channel [list counts $counts failed $failedNames error $fileError]
    close $channel
    file rename -force $resultFile.part $resultFile
    exit 0
}

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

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

# Files that make test runs after sign-off, each by name with -file; a
# run that names no file leaves them out, and their listed misses with
# them.
set afterSignoff {dcrows.test}
set leftOut {}
if {"-file" ni $argv} {
    set leftOut $afterSignoff
}

set tempDir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ocodacsizer-tests-[pid]]
file mkdir $tempDir
::tcltest::configure -testdir $testDir -tmpdir $tempDir -singleproc 1 \
        -verbose {body error} -notfile [concat l.*.test $leftOut] {*}$argv
set output [::tcltest::outputChannel]

# The output files stay with this process, which prints every file's text.
set childOptions {}
foreach {option value} $argv {
    if {$option ni {-outfile -errfile}} {
        lappend childOptions $option $value
    }
}

# nproc counts the cores of the taskset but also obeys the OpenMP limits,
# which CI sets to 1 for the runs, so they are taken out of its environment.
# taskset names the cores themselves (0-3,6 say).
if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} workers]
        || ![string is entier -strict $workers] || $workers < 1} {
    puts "FAILED: cannot read the number of cores from nproc ($workers)"
    file delete -force $tempDir
    exit 1
}
set cores {}
if {[catch {exec taskset -pc [pid]} text] || ![regexp {:\s*([0-9,-]+)\s*$} $text -> coreList]} {
    puts "FAILED: cannot read the cores of this process from taskset ($text)"
    file delete -force $tempDir
    exit 1
}
foreach range [split $coreList ,] {
    if {[regexp {^(\d+)-(\d+)$} $range -> first last]} {
        for {set core $first} {$core <= $last} {incr core} {
            lappend cores $core
        }
    } else {
        lappend cores $range
    }
}
if {[llength $cores] != $workers} {
    puts "FAILED: taskset lists [llength $cores] cores ($coreList), nproc counts $workers"
    file delete -force $tempDir
    exit 1
}

set files [lsort [::tcltest::GetMatchingFiles]]
if {![llength $files]} {
    puts "FAILED: no test file to run"
    file delete -force $tempDir
    exit 1
}

# ------------------------------------------------------------------------------
# Test files side by side
# ------------------------------------------------------------------------------

# Each file runs in its own tclsh, with its own temporary folder as tcltest's
# -tmpdir and as TMPDIR, as many at a time as there are cores. The text of
# each is printed whole, in file-name order, as soon as the files before it
# are.
#
# Each file is held to its own cores with taskset: one core while as many
# files wait as cores are free, the free cores shared among the last ones.
# A file takes its count of simulations at once from nproc, so no two files
# simulate on one core. Shared cores cost about 15 % more processor time.
#
# The files with the longest runs start first, longest first, so that none
# of them is left to run alone at the end. The others follow in name order.
set longFirst {predict.test bounce.test strip.test schematic.test decoder.test layout.test bench.test sizes.test hold.test cells.test}
set queue {}
foreach name $longFirst {
    lappend queue {*}[lsearch -all -inline -glob $files */$name]
}
foreach file $files {
    if {$file ni $queue} {
        lappend queue $file
    }
}
set idle $cores
set running [dict create]
set finished [dict create]
set printed 0
set started [clock milliseconds]

# An error of the runner itself ends the run rather than leave it waiting.
interp bgerror {} {apply {{message options} {
    puts "FAILED: test runner: $message"
    exit 1
}}}

proc runFolder {file} {
    return [file join [::tcltest::temporaryDirectory] [file rootname [file tail $file]]]
}

proc startFiles {} {
    global queue idle running allScript childOptions
    while {[llength $queue] && [llength $idle]} {
        set share [expr {max(1, [llength $idle] / min([llength $idle], [llength $queue]))}]
        set taken [lrange $idle 0 $share-1]
        set idle [lrange $idle $share end]
        set queue [lassign $queue file]
        set folder [runFolder $file]
        file delete -force $folder $folder.result
        file mkdir $folder
        set command [list taskset -c [join $taken ,] env TMPDIR=$folder [info nameofexecutable] $allScript \
                -onefile $file $folder.result {*}$childOptions -tmpdir $folder]
        set pipe [open "|$command </dev/null 2>@1" r]
        fconfigure $pipe -blocking 0 -translation auto
        dict set running $pipe [dict create file $file text "" start [clock milliseconds] cores $taken]
        fileevent $pipe readable [list readFile $pipe]
    }
}

# A file that ends without a whole result stopped before its end, and
# counts as a file that stopped with an error.
proc readFile {pipe} {
    global idle running finished
    dict with running $pipe {
        append text [read $pipe]
    }
    if {![eof $pipe]} {
        return
    }
    set run [dict get $running $pipe]
    dict unset running $pipe
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    set file [dict get $run file]
    set resultFile [runFolder $file].result
    dict set run seconds [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        dict set run problem "exited with status [lindex [dict get $options -errorcode] 2]"
    } elseif {$status} {
        dict set run problem "stopped ([lindex [split $message \n] 0])"
    } elseif {![file isfile $resultFile]} {
        dict set run problem "left no result"
    } elseif {[catch {
        set channel [open $resultFile r]
        set result [read $channel]
        close $channel
        foreach key {counts failed error} {
            dict get $result $key
        }
    } message]} {
        dict set run problem "left a result that cannot be read ($message)"
    } else {
        dict set run result $result
    }
    file delete -force [runFolder $file] $resultFile
    lappend idle {*}[dict get $run cores]
    dict set finished $file $run
    printFiles
    startFiles
}

proc printFiles {} {
    global files finished printed output
    while {$printed < [llength $files] && [dict exists $finished [lindex $files $printed]]} {
        set file [lindex $files $printed]
        set run [dict get $finished $file]
        puts -nonewline $output [dict get $run text]
        if {[dict exists $run problem]} {
            puts $output "Test file error: [file tail $file] [dict get $run problem]"
        }
        set count [llength [dict get $run cores]]
        puts $output [format "%s: wall time %.1f s on %d %s" [file tail $file] [dict get $run seconds] \
                $count [expr {$count == 1 ? "core" : "cores"}]]
        flush $output
        incr printed
    }
}

startFiles
while {[dict size $finished] < [llength $files]} {
    vwait finished
}
file delete -force $tempDir

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

set failedNames {}
set errorFiles {}
set failFiles {}
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
foreach file $files {
    set run [dict get $finished $file]
    if {![dict exists $run result]} {
        lappend errorFiles [file tail $file]
        continue
    }
    set result [dict get $run result]
    if {[dict get $result error] ne ""} {
        lappend errorFiles [file tail $file]
    }
    foreach {index count} [dict get $result counts] {
        if {[info exists totals($index)]} {
            incr totals($index) $count
        }
    }
    if {[llength [dict get $result failed]]} {
        lappend failFiles [file tail $file]
    }
    lappend failedNames {*}[dict get $result failed]
}

puts -nonewline $output "all.tcl:"
foreach index {Total Passed Skipped Failed} {
    puts -nonewline $output "\t$index\t$totals($index)"
}
puts $output ""
puts $output "Sourced [llength $files] Test Files."
if {[llength $failFiles]} {
    puts $output "Files with failing tests: $failFiles"
}
if {[llength $errorFiles]} {
    puts $output "Test files exiting with errors: $errorFiles"
}
puts $output [format "tests: %d files in %.1f s on %d %s (%s)" [llength $files] \
        [expr {([clock milliseconds] - $started) / 1000.0}] $workers [expr {$workers == 1 ? "core" : "cores"}] $coreList]
flush $output

# verdict
set unexpected {}
foreach name $failedNames {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unexpected $name
    }
}

# The misses of a file run after sign-off are known by its name, so they
# are held to the list whenever that file runs, and left alone when it
# does not.
set mended {}
set mendedNamed {}
dict for {name reason} $misses {
    if {$name in $failedNames} {
        continue
    }
    set owner ""
    foreach file $afterSignoff {
        if {[string match "[file rootname $file]-*" $name]} {
            set owner $file
        }
    }
    if {$owner eq ""} {
        lappend mended $name
    } elseif {[lsearch -glob $files */$owner] >= 0} {
        lappend mendedNamed $name
    }
}
if {[llength $errorFiles]} {
    puts "FAILED: [llength $errorFiles] test file(s) stopped with an error"
    exit 1
}
if {[llength $unexpected]} {
    puts "FAILED: $unexpected"
    exit 1
}
if {[llength $mendedNamed] || ([llength $mended] && ![llength $argv])} {
    set listed [concat $mendedNamed [expr {[llength $argv] ? {} : $mended}]]
    puts "FAILED: listed misses that passed or did not run, to take off tests/misses.txt: $listed"
    exit 1
}
puts "tests: all passed but the listed misses"
exit 0
