# ------------------------------------------------------------------------------
# hold.test     hold-margin bisection, its rounds, deck and command
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::hold

set spec [::ocodacsizer::spec::load [file join $::projectRoot specs rdac8.tcl] $::projectRoot]

# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

# Keeps the old code up to margin (ns) and counts its calls
proc standIn {margin lead} {
    incr ::calls
    lappend ::leads $lead
    return [expr {$lead <= $margin}]
}

# Raises an error at call number failAt
proc raisingStandIn {failAt lead} {
    incr ::calls
    if {$::calls == $failAt} {
        error "run failed"
    }
    return [expr {$lead <= 1.0}]
}

proc countedBisect {test {low 0} {high 3.2} {resolution 0.05}} {
    set ::calls 0
    set ::leads {}
    return [::ocodacsizer::hold::bisect $test $low $high $resolution]
}

# The same for a round of leads, each round kept in ::rounds
proc roundStandIn {margin leads} {
    lappend ::rounds $leads
    return [lmap lead $leads {expr {$lead <= $margin}}]
}

proc raisingRoundStandIn {failAt leads} {
    lappend ::rounds $leads
    if {[llength $::rounds] == $failAt} {
        error "run failed"
    }
    return [lmap lead $leads {expr {$lead <= 1.0}}]
}

proc countedSearch {test workers {low 0} {high 3.2} {resolution 0.05}} {
    set ::rounds {}
    return [::ocodacsizer::hold::search $test $low $high $resolution $workers]
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

test hold-steps-1 {the step count follows the bracket and the resolution} -body {
    list [::ocodacsizer::hold::steps 0 3.2 0.05] [::ocodacsizer::hold::steps 0 3.2 0.04] \
            [::ocodacsizer::hold::steps 0 3.2 3.2] [::ocodacsizer::hold::steps -1 1 0.3]
} -result {6 7 0 3}

test hold-steps-2 {an empty bracket fails} -body {
    ::ocodacsizer::hold::steps 3.2 0 0.05
} -returnCodes error -result {bisection bracket 3.2 to 0 ns is empty}

test hold-bisect-inside {a margin just inside the bracket is found to 0.05 ns} -body {
    set result [countedBisect {standIn 3.17}]
    set margin [dict get $result margin]
    set lost [dict get $result lost]
    list [expr {$margin <= 3.17 && $lost > 3.17}] [expr {$lost - $margin <= 0.05 + 1e-9}] \
            [dict get $result steps] [dict get $result runs] $::calls [dict get $result resolution]
} -result {1 1 6 8 8 0.05}

test hold-bisect-order {the ends run first, then the midpoints} -body {
    countedBisect {standIn 1.0}
    set ::leads
} -result {0 3.2 1.6 0.8 1.2 1 1.1 1.05}

test hold-bisect-fixed {every margin in the bracket takes the same count of runs} -body {
    set counts {}
    foreach margin {0.0 0.01 0.5 1.234 1.6 2.9 3.149 3.17} {
        set result [countedBisect [list standIn $margin]]
        if {[dict get $result margin] > $margin || [dict get $result lost] <= $margin} {
            error "margin $margin not between [dict get $result margin] and [dict get $result lost]"
        }
        lappend counts $::calls
    }
    lsort -unique $counts
} -result 8

test hold-bisect-above {a margin above the bracket fails at the high end} -body {
    list [catch {countedBisect {standIn 3.25}} message] $message $::calls
} -result {1 {hold margin outside the bracket 0 to 3.2 ns: the old code stays at the high end (3.2 ns)} 2}

test hold-bisect-below {a code lost already at the low end fails} -body {
    list [catch {countedBisect {standIn -0.3}} message] $message $::calls
} -result {1 {hold margin outside the bracket 0 to 3.2 ns: the old code is lost already at the low end (0 ns)} 1}

test hold-bisect-raise {an error of the third run stops the bisection} -body {
    list [catch {countedBisect {raisingStandIn 3}} message] $message $::calls
} -result {1 {hold test at lead 1.6 ns: run failed} 3}

test hold-bisect-raise-first {an error of the first run stops the bisection} -body {
    list [catch {countedBisect {raisingStandIn 1}} message] $message $::calls
} -result {1 {hold test at lead 0 ns: run failed} 1}

test hold-bisect-result {a result other than 0 or 1 fails} -body {
    countedBisect {apply {{lead} {return yes}}}
} -returnCodes error -result {hold test at lead 0 ns returned 'yes', not 0 or 1}

# ------------------------------------------------------------------------------
# Search in rounds
# ------------------------------------------------------------------------------

# Margins on the grid (0.05, 1.1, 3.15), off it, in the first part (0.01)
# and in the last (3.17, 3.199)
set searchMargins {0 0.01 0.05 0.5 1.0 1.1 1.12 1.234 1.6 2.9 3.149 3.15 3.17 3.199}

test hold-search-serial {every worker count finds the margin of the serial bisection} -body {
    set differences {}
    foreach margin $::searchMargins {
        set serial [countedBisect [list standIn $margin]]
        foreach workers {1 2 3 7} {
            set result [countedSearch [list roundStandIn $margin] $workers]
            foreach key {margin lost resolution} {
                if {[dict get $result $key] ne [dict get $serial $key]} {
                    lappend differences "$margin ns on $workers workers: $key [dict get $result $key], not [dict get $serial $key]"
                }
            }
        }
    }
    set differences
} -result {}

test hold-search-parts {margins on the grid and in the end parts} -body {
    lmap margin {1.1 0.01 3.17} {
        lmap workers {1 2 3 7} {
            set result [countedSearch [list roundStandIn $margin] $workers]
            list [dict get $result margin] [dict get $result lost]
        }
    }
} -result {{{1.1 1.15} {1.1 1.15} {1.1 1.15} {1.1 1.15}} {{0 0.05} {0 0.05} {0 0.05} {0 0.05}} {{3.15 3.2} {3.15 3.2} {3.15 3.2} {3.15 3.2}}}

test hold-search-one {one worker runs the leads of the bisection, one a round} -body {
    countedBisect {standIn 1.0}
    set result [countedSearch {roundStandIn 1.0} 1]
    list [expr {[concat {*}$::rounds] eq $::leads}] [lsort -unique [lmap round $::rounds {llength $round}]] \
            [dict get $result runs] [dict get $result rounds] $::rounds
} -result {1 1 8 8 {0 3.2 1.6 0.8 1.2 1 1.1 1.05}}

test hold-search-rounds {each worker count takes its own fixed count of rounds, never more leads a round than workers} -body {
    lmap workers {1 2 3 7} {
        set counts {}
        set widest 0
        foreach margin $::searchMargins {
            set result [countedSearch [list roundStandIn $margin] $workers]
            lappend counts [dict get $result rounds]
            if {[llength $::rounds] != [dict get $result rounds]} {
                error "[llength $::rounds] rounds run, [dict get $result rounds] reported"
            }
            if {[llength [concat {*}$::rounds]] != [dict get $result runs]} {
                error "[llength [concat {*}$::rounds]] runs made, [dict get $result runs] reported"
            }
            set widest [expr {max($widest, [tcl::mathfunc::max {*}[lmap round $::rounds {llength $round}]])}]
        }
        list $workers [lsort -unique $counts] [::ocodacsizer::hold::rounds 0 3.2 0.05 $workers] $widest
    }
} -result {{1 8 8 1} {2 5 5 2} {3 4 4 3} {7 3 3 7}}

test hold-search-first {two or more workers run both bracket ends in the first round} -body {
    countedSearch {roundStandIn 1.0} 3
    lrange $::rounds 0 1
} -result {{0 3.2} {0.8 1.6 2.4}}

# A lead kept above a lost one (2.4 ns) does not lift the margin
test hold-search-island {the margin lies below the first lead at which the code is lost} -body {
    set result [countedSearch {apply {{leads} {
        lappend ::rounds $leads
        lmap lead $leads {expr {$lead <= 1.0 || ($lead >= 2.3 && $lead <= 2.5)}}
    }}} 3]
    list [dict get $result margin] [dict get $result lost]
} -result {1 1.05}

test hold-search-above {a margin above the bracket fails at the high end} -body {
    lmap workers {1 2} {
        list [catch {countedSearch {roundStandIn 3.25} $workers} message] $message $::rounds
    }
} -result {{1 {hold margin outside the bracket 0 to 3.2 ns: the old code stays at the high end (3.2 ns)} {0 3.2}} {1 {hold margin outside the bracket 0 to 3.2 ns: the old code stays at the high end (3.2 ns)} {{0 3.2}}}}

test hold-search-below {a code lost already at the low end fails} -body {
    lmap workers {1 2} {
        list [catch {countedSearch {roundStandIn -0.3} $workers} message] $message $::rounds
    }
} -result {{1 {hold margin outside the bracket 0 to 3.2 ns: the old code is lost already at the low end (0 ns)} 0} {1 {hold margin outside the bracket 0 to 3.2 ns: the old code is lost already at the low end (0 ns)} {{0 3.2}}}}

test hold-search-raise {an error of a round stops the search and names its leads} -body {
    list [catch {countedSearch {raisingRoundStandIn 2} 2} message] $message [llength $::rounds] \
            [catch {countedSearch {raisingRoundStandIn 1} 1} message] $message [llength $::rounds]
} -result {1 {hold tests at leads 1.05, 2.1 ns: run failed} 2 1 {hold test at lead 0 ns: run failed} 1}

test hold-search-result {a round result other than one 0 or 1 for each lead fails} -body {
    list [catch {countedSearch {apply {{leads} {lmap lead $leads {string cat yes}}}} 2} message] $message \
            [catch {countedSearch {apply {{leads} {return 1}}} 2} message] $message
} -result {1 {hold test at lead 0 ns returned 'yes', not 0 or 1} 1 {hold tests at leads 0, 3.2 ns returned 1 results, not 2}}

test hold-search-workers {a worker count that is no whole number of 1 or more fails} -body {
    lmap workers {0 -2 two 1.5 {}} {
        list [catch {countedSearch {roundStandIn 1.0} $workers} message] $message [llength $::rounds] \
                [catch {::ocodacsizer::hold::rounds 0 3.2 0.05 $workers} message] $message
    }
} -result {{1 {worker count '0' must be a whole number of 1 or more} 0 1 {worker count '0' must be a whole number of 1 or more}} {1 {worker count '-2' must be a whole number of 1 or more} 0 1 {worker count '-2' must be a whole number of 1 or more}} {1 {worker count 'two' must be a whole number of 1 or more} 0 1 {worker count 'two' must be a whole number of 1 or more}} {1 {worker count '1.5' must be a whole number of 1 or more} 0 1 {worker count '1.5' must be a whole number of 1 or more}} {1 {worker count '' must be a whole number of 1 or more} 0 1 {worker count '' must be a whole number of 1 or more}}}

test hold-search-bracket {a bracket that is not a number fails before any round} -body {
    list [catch {countedSearch {roundStandIn 1.0} 2 zero 3.2} message] $message [llength $::rounds]
} -result {1 {bisection bound 'zero' is not a number} 0}

# nproc obeys OMP_NUM_THREADS, which the runs set to 1
test hold-cores {the core count is nproc's under taskset, whatever the thread limit} -setup {
    set savedThreads [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[::ocodacsizer::hold::cores] == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -cleanup {
    if {$savedThreads eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $savedThreads
    }
} -result 1

test hold-cores-unread {a core count that cannot be read fails} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) [scratchDir]
} -body {
    ::ocodacsizer::hold::cores
} -cleanup {
    file delete -force $::env(PATH)
    set ::env(PATH) $savedPath
} -returnCodes error -match glob -result {cannot read the number of cores from nproc (*}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# {time value ...} of the PWL source on the line that starts with prefix,
# {vccd} read as vccd
proc pwlPairs {deck prefix} {
    set lines [lsearch -all -inline -glob [split $deck \n] "$prefix *"]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines start with $prefix"
    }
    if {![regexp {PWL\(([^)]*)\)} [lindex $lines 0] -> pairs]} {
        error "no PWL on [lindex $lines 0]"
    }
    return $pairs
}

# Times in ns at which a PWL moves from one value to another, each taken
# as the middle of the ramp
proc pwlMoves {pairs from to} {
    set moves {}
    foreach {time value} [lrange $pairs 0 end-2] {nextTime nextValue} [lrange $pairs 2 end] {
        if {$value eq $from && $nextValue eq $to} {
            lappend moves [format %.4f [expr {($time + $nextTime) / 2 * 1e9}]]
        }
    }
    return $moves
}

set deckText [::ocodacsizer::hold::deck $spec tt /built/rdac8.spice 1.25]

test hold-deck-load {LOAD falls twice and rises once between} -body {
    set pairs [pwlPairs $deckText VLOAD]
    list [pwlMoves $pairs vccd 0] [pwlMoves $pairs 0 vccd] [lrange $pairs 0 1]
} -result {{20.0000 90.0000} 50.0000 {0 vccd}}

# The bits of a code between 127 and 128 are those of 127, so the falling
# code switches the bits at its ramp's start and the rising one at its end.
test hold-deck-code {D moves from 0x80 to 0x7F and back, 1.25 ns before each LOAD fall} -body {
    set pairs [pwlPairs $deckText VCODE]
    set moves {}
    foreach {time value} [lrange $pairs 0 end-2] {nextTime nextValue} [lrange $pairs 2 end] {
        if {$value == 128 && $nextValue == 127} {
            lappend moves down [format %.4f [expr {$time * 1e9}]]
        }
        if {$value == 127 && $nextValue == 128} {
            lappend moves up [format %.4f [expr {$nextTime * 1e9}]]
        }
    }
    list [lrange $pairs 0 1] $moves
} -result {{0 128} {down 18.7500 up 88.7500}}

test hold-deck-probes {every latch output is read after each LOAD fall} -body {
    set lines [split $deckText \n]
    set reads {}
    foreach name {code_down code_up} time {40n 110n} {
        set bits {}
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            if {"meas tran q${bit}_$name find v(xdut.xstrip.q$bit) at=$time" in $lines} {
                lappend bits $bit
            }
        }
        lappend reads $name $bits [expr {"echo \"$name = \$&$name\"" in $lines}]
    }
    set reads
} -result {code_down {7 6 5 4 3 2 1 0} 1 code_up {7 6 5 4 3 2 1 0} 1}

test hold-deck-header {the deck holds the corner, the netlist, the kit cells and a step limit} -body {
    set lines [split $deckText \n]
    set setting [dict get $spec corners tt]
    list [string match "* hold_lead *1.25 ns at tt" [lindex $lines 0]] \
            [expr {".temp [dict get $setting temp]" in $lines}] \
            [expr {".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd] vrefh=[dict get $spec vrefh]" in $lines}] \
            [expr {".include /built/rdac8.spice" in $lines}] \
            [llength [lsearch -all -glob $lines "*sky130_fd_sc_hd.spice"]] \
            [llength [lsearch -all -glob $lines "stop after *"]] \
            [llength [lsearch -all -glob $lines "XDUT *"]] \
            [lindex $lines end-1]
} -result {1 1 1 1 1 1 1 .end}

test hold-deck-corner {an unknown corner fails} -body {
    ::ocodacsizer::hold::deck $spec hot_and_wet /built/rdac8.spice 1.0
} -returnCodes error -match glob -result {corner 'hot_and_wet' is not one of tt, *}

test hold-deck-lead {a lead past the deck's limit fails} -body {
    ::ocodacsizer::hold::deck $spec tt /built/rdac8.spice 12
} -returnCodes error -result {lead '12' ns is not a number from -10 to 10}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

proc figures {down up {undecided 0} {start 128} {loaded 127}} {
    return [dict create start $start undecided_start 0 loaded $loaded undecided_loaded 0 \
            code_down $down undecided_code_down $undecided code_up $up undecided_code_up 0]
}

test hold-keeps-1 {the old code at both falls is kept, anything else is lost} -body {
    lmap pair {{128 127} {127 127} {128 128} {255 127} {128 0}} {
        ::ocodacsizer::hold::keeps $spec [figures {*}$pair]
    }
} -result {1 0 0 0 0}

test hold-keeps-2 {an undecided latch output is a loss} -body {
    ::ocodacsizer::hold::keeps $spec [figures 128 127 1]
} -result 0

test hold-keeps-3 {a run that did not write mid-scale with LOAD high is void} -body {
    ::ocodacsizer::hold::keeps $spec [figures 128 127 0 0]
} -returnCodes error -result {latches hold 0, not 128, with LOAD high before the first move (0 undecided)}

test hold-keeps-4 {a run that did not write the code below mid-scale is void} -body {
    ::ocodacsizer::hold::keeps $spec [figures 128 127 0 128 255]
} -returnCodes error -result {latches hold 255, not 127, with LOAD high before the second move (0 undecided)}

test hold-keeps-5 {a run without a code figure is void} -body {
    ::ocodacsizer::hold::keeps $spec [dict remove [figures 128 127] code_up]
} -returnCodes error -result {run printed no code_up}

test hold-corner-missing {a sizing without the hold_margin prediction fails} -body {
    ::ocodacsizer::hold::corner {unit {width 1} predictions {iref {corner ff_cold}}} s.tcl
} -returnCodes error -result {sizing file s.tcl has no hold_margin prediction with a corner}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# Output folder holding an earlier hold.tcl, and a sizing folder beside it
# holding the test sizing and, where given, a netlist text
proc holdFolders {netlistText} {
    set folder [scratchDir]
    file mkdir [file join $folder out] [file join $folder sized]
    set channel [open [file join $folder out hold.tcl] w]
    puts $channel "set hold {earlier}"
    close $channel
    file copy $::sizingUnit [file join $folder sized sizing.tcl]
    if {$netlistText ne ""} {
        set channel [open [file join $folder sized rdac8.spice] w]
        puts -nonewline $channel $netlistText
        close $channel
    }
    return $folder
}

# Runs hold; returns {exitCode stderrLines earlierKept stageFolders}.
proc holdRun {folder args} {
    lassign [runTool hold -out [file join $folder out] {*}$args] code output errors
    set lines [split [string trimright $errors \n] \n]
    set kept [expr {[ReadFile [file join $folder out hold.tcl]] eq "set hold {earlier}\n"}]
    set stages [glob -nocomplain -tails -directory $folder *.stage*]
    file delete -force $folder
    return [list $code $lines $kept $stages]
}

test hold-cli-sizing {a missing sizing file fails with one line} -body {
    set folder [holdFolders ""]
    lassign [holdRun $folder -sizing [file join $folder sized absent.tcl]] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: sizing file *absent.tcl not found*" [lindex $lines 0]] $kept $stages
} -result {1 1 1 1 {}}

test hold-cli-netlist {a missing netlist fails with one line} -body {
    set folder [holdFolders ""]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner tt] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: netlist *sized/rdac8.spice not found*" [lindex $lines 0]] $kept $stages
} -result {1 1 1 1 {}}

test hold-cli-prediction {a sizing without the prediction fails with one line} -body {
    set folder [holdFolders "* stand-in\n"]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl]] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: sizing file *sizing.tcl has no hold_margin prediction*" [lindex $lines 0]] $kept $stages
} -result {1 1 1 1 {}}

test hold-cli-corner {an unknown corner fails with one line} -body {
    set folder [holdFolders "* stand-in\n"]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner hot_and_wet] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: corner 'hot_and_wet' is not one of*" [lindex $lines 0]] $kept $stages
} -result {1 1 1 1 {}}

test hold-cli-workers {a worker count that is no whole number of 1 or more fails with one line} -body {
    lmap workers {0 two} {
        set folder [holdFolders "* stand-in\n"]
        lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner tt -j $workers] code lines kept stages
        list $code $lines $kept $stages
    }
} -result {{1 {{ocodacsizer: error: -j '0' must be a whole number of 1 or more}} 1 {}} {1 {{ocodacsizer: error: -j 'two' must be a whole number of 1 or more}} 1 {}}}

# The tool is run with a PATH that holds tclsh alone, so nproc is not found.
test hold-cli-cores {an unread core count fails with one line when -j is not given} -setup {
    set binFolder [scratchDir]
    file link -symbolic [file join $binFolder tclsh] [auto_execok tclsh]
    set savedPath $::env(PATH)
    set ::env(PATH) $binFolder
} -body {
    set folder [holdFolders "* stand-in\n"]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner tt] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: cannot read the number of cores from nproc*" [lindex $lines 0]] $kept $stages
} -cleanup {
    set ::env(PATH) $savedPath
    file delete -force $binFolder
} -result {1 1 1 1 {}}

# ngspice stops on the netlist that lacks the block, at the first run
test hold-cli-run {a failed run fails with one line and leaves the earlier hold.tcl} -body {
    set folder [holdFolders "* netlist without the block\n"]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner tt -j 1] code lines kept stages
    list $code [llength $lines] [string match "ocodacsizer: error: hold test at lead 0 ns: deck lead_0.0000: *" [lindex $lines 0]] $kept $stages
} -result {1 1 1 1 {}}

# Both ends run in the first round, and either can be the first to stop.
test hold-cli-run-round {a failed round fails with one line naming its leads} -body {
    set folder [holdFolders "* netlist without the block\n"]
    lassign [holdRun $folder -sizing [file join $folder sized sizing.tcl] -corner tt -j 2] code lines kept stages
    list $code [llength $lines] \
            [regexp {^ocodacsizer: error: hold tests at leads 0, 3.2 ns: deck lead_(0.0000|3.2000): } [lindex $lines 0]] \
            $kept $stages
} -result {1 1 1 1 {}}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

test hold-schematic-tt {the built schematic keeps the old code with D moving as LOAD falls at tt} -body {
    set folder [scratchDir]
    try {
        ::ocodacsizer::hold::leadTest $spec tt [builtNetlist] $folder "" 0
    } finally {
        file delete -force $folder
    }
} -result 1

cleanupTests
