# ------------------------------------------------------------------------------
# hold.tcl     hold margin of the code path by parallel bisection
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::char
package require ocodacsizer::bench
package require ocodacsizer::measure
package require ocodacsizer::spicerun
package require ocodacsizer::output
package provide ocodacsizer::hold 1.0

namespace eval ::ocodacsizer::hold {
    namespace export bisect search rounds cores steps deck keeps leadTest leadTests corner kitCells measure write

    # leads of D before the LOAD fall that bracket the margin, and the
    # resolution of the bisection, ns
    variable bracket    {0 3.2}
    variable resolution 0.05

    # deck timing, ns: first LOAD fall, LOAD low and high times between the
    # falls, read of the latches after each fall, read of the written code
    # before each move, greatest lead either way. At ss_hot every latch
    # node settles within about 1 ns of the fall, near the margin too.
    variable firstFall  20
    variable lowTime    30
    variable highTime   40
    variable readAfter  20
    variable readBefore 5
    variable leadLimit  10

    # LOAD edge at its driver input and ramp of the code source, ns
    variable loadEdge   0.01
    variable codeEdge   0.001

    # greatest time step, ns, and the greatest count of time steps of a
    # run. ngspice's error control refines the edges, so the crossings lie
    # within a picosecond of those of a 20 ps step at a fifth of the cost.
    variable maxStep    0.5
    variable stepLimit  4000

    # a latch output between these fractions of VDDA is undecided
    variable undecided  {0.1 0.9}
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

# Halvings that bring high - low down to resolution or less
proc ::ocodacsizer::hold::steps {low high resolution} {
    foreach value [list $low $high $resolution] {
        if {![string is double -strict $value]} {
            error "bisection bound '$value' is not a number"
        }
    }
    if {$high <= $low} {
        error "bisection bracket $low to $high ns is empty"
    }
    if {$resolution <= 0} {
        error "bisection resolution $resolution ns is not positive"
    }
    set count 0
    set width [expr {double($high - $low)}]
    while {$width > $resolution * (1 + 1e-9)} {
        set width [expr {$width / 2}]
        incr count
    }
    return $count
}

# Leads are rounded to nine significant figures, so the decks and the
# results read 1.2 rather than 1.2000000000000002.
proc ::ocodacsizer::hold::Clean {value} {
    return [format %.9g $value]
}

proc ::ocodacsizer::hold::Try {test lead} {
    if {[catch {{*}$test $lead} result options]} {
        return -code error -errorcode [dict get $options -errorcode] "hold test at lead $lead ns: $result"
    }
    if {$result ni {0 1}} {
        error "hold test at lead $lead ns returned '$result', not 0 or 1"
    }
    return $result
}

# Bisects the lead of D before the LOAD fall, in ns. test is a command
# prefix that takes a lead and returns 1 when the old code stays, 0 when it
# is lost. The step count is fixed by the bracket and the resolution.
proc ::ocodacsizer::hold::bisect {test low high resolution} {
    set count [steps $low $high $resolution]
    set low [Clean $low]
    set high [Clean $high]

    # bracket
    set runs 0
    set kept [Try $test $low]
    incr runs
    if {!$kept} {
        error "hold margin outside the bracket $low to $high ns: the old code is lost already at the low end ($low ns)"
    }
    set kept [Try $test $high]
    incr runs
    if {$kept} {
        error "hold margin outside the bracket $low to $high ns: the old code stays at the high end ($high ns)"
    }

    # halvings
    for {set step 0} {$step < $count} {incr step} {
        set middle [Clean [expr {($low + $high) / 2.0}]]
        set kept [Try $test $middle]
        incr runs
        if {$kept} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create margin $low lost $high steps $count runs $runs resolution $resolution]
}

# ------------------------------------------------------------------------------
# Search in rounds
# ------------------------------------------------------------------------------

proc ::ocodacsizer::hold::CheckWorkers {workers} {
    if {![string is entier -strict $workers] || $workers < 1} {
        error "worker count '$workers' must be a whole number of 1 or more"
    }
}

# Cores this process may run on, as nproc counts them under taskset. nproc
# also obeys the OpenMP limits, which the runs set to 1, so they are taken
# out of its environment.
proc ::ocodacsizer::hold::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is entier -strict $count] || $count < 1} {
        error "cannot read the number of cores from nproc ($count)"
    }
    return $count
}

# Grid points, counted from the low end, that cut a part of size grid
# steps into workers + 1 parts of at most ceil(size / (workers + 1)) steps
proc ::ocodacsizer::hold::Cuts {size workers} {
    if {$workers >= $size - 1} {
        set parts $size
    } else {
        set parts [expr {$workers + 1}]
    }
    set cuts {}
    for {set part 1} {$part < $parts} {incr part} {
        lappend cuts [expr {$part * $size / $parts}]
    }
    return $cuts
}

# Rounds that search takes at most: the bracket ends, then one round for
# each cut of the remaining part
proc ::ocodacsizer::hold::rounds {low high resolution workers} {
    CheckWorkers $workers
    set size [expr {1 << [steps $low $high $resolution]}]
    set count [expr {$workers == 1 ? 2 : 1}]
    while {$size > 1} {
        set parts [expr {[llength [Cuts $size $workers]] + 1}]
        set size [expr {($size + $parts - 1) / $parts}]
        incr count
    }
    return $count
}

# Lead of grid point index of the bracket cut into size steps
proc ::ocodacsizer::hold::GridLead {low high size index} {
    return [Clean [expr {$low + ($high - $low) * $index / double($size)}]]
}

proc ::ocodacsizer::hold::TryRound {test leads} {
    if {[llength $leads] == 1} {
        set name "hold test at lead [lindex $leads 0] ns"
    } else {
        set name "hold tests at leads [join $leads {, }] ns"
    }
    if {[catch {{*}$test $leads} results options]} {
        return -code error -errorcode [dict get $options -errorcode] "$name: $results"
    }
    if {[llength $results] != [llength $leads]} {
        error "$name returned [llength $results] results, not [llength $leads]"
    }
    foreach lead $leads result $results {
        if {$result ni {0 1}} {
            error "hold test at lead $lead ns returned '$result', not 0 or 1"
        }
    }
    return $results
}

# Finds the margin that bisect finds, on the same grid of leads, with up to
# workers leads a round. test is a command prefix that takes a list of
# leads, runs them side by side and returns a list of 1 (the old code
# stays) and 0 (it is lost), one for each lead.
proc ::ocodacsizer::hold::search {test low high resolution workers} {
    CheckWorkers $workers
    set count [steps $low $high $resolution]
    set size [expr {1 << $count}]
    set low [Clean $low]
    set high [Clean $high]
    set runs 0
    set rounds 0

    # bracket, the low end first where a round holds one lead
    set ends [list $low $high]
    set kept {}
    while {[llength $kept] < 2} {
        set leads [lrange $ends [llength $kept] [expr {[llength $kept] + $workers - 1}]]
        lappend kept {*}[TryRound $test $leads]
        incr runs [llength $leads]
        incr rounds
        if {![lindex $kept 0]} {
            error "hold margin outside the bracket $low to $high ns: the old code is lost already at the low end ($low ns)"
        }
    }
    if {[lindex $kept 1]} {
        error "hold margin outside the bracket $low to $high ns: the old code stays at the high end ($high ns)"
    }

    # rounds of cuts, as grid indices
    set keptIndex 0
    set lostIndex $size
    while {$lostIndex - $keptIndex > 1} {
        set indices [lmap cut [Cuts [expr {$lostIndex - $keptIndex}] $workers] {expr {$keptIndex + $cut}}]
        set leads [lmap index $indices {GridLead $low $high $size $index}]
        set results [TryRound $test $leads]
        incr runs [llength $leads]
        incr rounds

        # A lead kept above a lost one is set aside, so the margin never
        # passes a lead at which the code was lost.
        set first [lsearch -exact $results 0]
        if {$first >= 0} {
            set lostIndex [lindex $indices $first]
            if {$first > 0} {
                set keptIndex [lindex $indices $first-1]
            }
        } else {
            set keptIndex [lindex $indices end]
        }
    }
    return [dict create margin [GridLead $low $high $size $keptIndex] lost [GridLead $low $high $size $lostIndex] \
            steps $count runs $runs rounds $rounds workers $workers resolution $resolution]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::ocodacsizer::hold::kitCells {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "kit cell library $path not found"
    }
    return $path
}

# Times of a deck in ns: the two LOAD falls, the rise between them, the
# two moves of D and the four reads
proc ::ocodacsizer::hold::Times {lead} {
    variable firstFall
    variable lowTime
    variable highTime
    variable readAfter
    variable readBefore
    variable leadLimit
    set fall1 $firstFall
    set rise [expr {$fall1 + $lowTime}]
    set fall2 [expr {$rise + $highTime}]
    return [dict create fall1 $fall1 rise $rise fall2 $fall2 \
            move1 [expr {$fall1 - $lead}] move2 [expr {$fall2 - $lead}] \
            start [expr {$fall1 - $leadLimit - $readBefore}] down [expr {$fall1 + $readAfter}] \
            loaded [expr {$fall2 - $leadLimit - $readBefore}] up [expr {$fall2 + $readAfter}] \
            stop [expr {$fall2 + $readAfter + $readBefore}]]
}

# Control lines that read the latch outputs at time (ns) and print the code
# as name and the count of undecided outputs as undecided_name
proc ::ocodacsizer::hold::ReadCode {bits name time} {
    variable undecided
    lassign $undecided lower upper
    set at [format %.6gn $time]
    set lines [list "meas tran vdda_$name find v(vdda) at=$at" "let $name = 0" "let undecided_$name = 0"]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set level q${bit}_$name
        lappend lines "meas tran $level find v(xdut.xstrip.q$bit) at=$at" \
                "let $name = $name + [expr {1 << $bit}] * ($level gt (vdda_$name / 2))" \
                "let undecided_$name = undecided_$name + ($level gt ($lower * vdda_$name)) * ($level lt ($upper * vdda_$name))"
    }
    lappend lines "echo \"$name = \$&$name\"" "echo \"undecided_$name = \$&undecided_$name\""
    return $lines
}

# Deck of one lead (ns) at a corner: LOAD high on mid-scale, D moves one
# code down lead before LOAD falls, then LOAD high on that code and D moves
# back up lead before LOAD falls again. The latched code is read before
# each move (start, loaded) and after each fall (code_down, code_up).
proc ::ocodacsizer::hold::deck {spec corner netlist lead} {
    variable leadLimit
    variable loadEdge
    variable codeEdge
    variable maxStep
    variable stepLimit
    if {![string is double -strict $lead] || abs($lead) > $leadLimit} {
        error "lead '$lead' ns is not a number from -$leadLimit to $leadLimit"
    }
    if {![dict exists $spec corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys [dict get $spec corners]] {, }]"
    }
    set setting [dict get $spec corners $corner]
    dict set setting name $corner
    set name [dict get $spec name]
    set bits [dict get $spec bits]
    set half [::ocodacsizer::measure::namedCode [dict get $spec units] half]
    set below [::ocodacsizer::measure::namedCode [dict get $spec units] below]
    set times [Times $lead]
    dict with times {}

    set out [list "* hold_lead  hold of $name with D leading LOAD by $lead ns at $corner"]
    lappend out "* Written by ocodacsizer hold from $netlist."
    lappend out {*}[::ocodacsizer::char::modelLines [dict get $spec kit] $setting]
    lappend out ".temp [dict get $setting temp]"
    lappend out ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd] vrefh=[dict get $spec vrefh]"
    lappend out ".include $netlist" ".include [kitCells [dict get $spec kit]]" ""

    # LOAD crosses half VCCD at each fall time. The bits of any code between
    # below and half are those of below, so the falling code ramp starts and
    # the rising one ends at its move, and the bits switch at the move.
    set high "{vccd}"
    set edge [expr {$loadEdge / 2}]
    set load [list 0 $high]
    foreach {time from to} [list $fall1 $high 0 $rise 0 $high $fall2 $high 0] {
        lappend load [expr {($time - $edge) * 1e-9}] $from [expr {($time + $edge) * 1e-9}] $to
    }
    set code [list 0 $half \
            [expr {$move1 * 1e-9}] $half [expr {($move1 + $codeEdge) * 1e-9}] $below \
            [expr {($move2 - $codeEdge) * 1e-9}] $below [expr {$move2 * 1e-9}] $half]

    set header [::ocodacsizer::bench::blockHeader $spec hold "hold of $name" high]
    set header [lrange $header [lsearch -exact $header ""] end]
    set loads 0
    foreach line $header {
        if {[string match "VLOAD *" $line]} {
            set line "VLOAD busload 0 [::ocodacsizer::bench::Pwl $load]"
            incr loads
        }
        lappend out $line
    }
    if {$loads != 1} {
        error "bench header holds $loads LOAD sources, not one"
    }
    lappend out "* code"
    lappend out "VCODE code 0 [::ocodacsizer::bench::Pwl $code]"
    lappend out ""

    # reads
    lappend out ".control"
    lappend out "stop after $stepLimit"
    lappend out [format "tran %gn %gn 0 %gn" $maxStep $stop $maxStep]
    foreach {read time} [list start $start code_down $down loaded $loaded code_up $up] {
        lappend out {*}[ReadCode $bits $read $time]
    }
    lappend out ".endc" ".end" ""
    return [join $out \n]
}

# Whether the figures of a run show the old code kept at both falls. A run
# that did not write mid-scale and then the code below it while LOAD was
# high is void and raises an error.
proc ::ocodacsizer::hold::keeps {spec figures} {
    set half [::ocodacsizer::measure::namedCode [dict get $spec units] half]
    set below [::ocodacsizer::measure::namedCode [dict get $spec units] below]
    foreach name {start undecided_start loaded undecided_loaded code_down undecided_code_down code_up undecided_code_up} {
        if {![dict exists $figures $name]} {
            error "run printed no $name"
        }
        set $name [expr {round([dict get $figures $name])}]
    }
    if {$start != $half || $undecided_start} {
        error "latches hold $start, not $half, with LOAD high before the first move ($undecided_start undecided)"
    }
    if {$loaded != $below || $undecided_loaded} {
        error "latches hold $loaded, not $below, with LOAD high before the second move ($undecided_loaded undecided)"
    }
    return [expr {$code_down == $half && $code_up == $below && !$undecided_code_down && !$undecided_code_up}]
}

# Runs the decks of leads side by side in folder, worker k's in folder/wk,
# and returns 1 for each lead at which the old code stays at both falls, 0
# where it is lost. progress, when given, is called with the lead, the
# result and the figures of each.
proc ::ocodacsizer::hold::leadTests {spec corner netlist folder workers progress leads} {
    set jobs [dict create]
    foreach lead $leads {
        set name [format "lead_%.4f" $lead]
        if {[dict exists $jobs $name]} {
            error "leads of one round share the run name $name"
        }
        dict set jobs $name [deck $spec $corner $netlist $lead]
    }
    set logs [::ocodacsizer::spicerun::run $jobs $folder [expr {min($workers, [llength $leads])}]]

    set results {}
    foreach lead $leads name [dict keys $jobs] {
        if {[catch {
            set figures [::ocodacsizer::spicerun::parse $name [dict get $logs $name]]
            set kept [keeps $spec $figures]
        } message options]} {
            return -code error -errorcode [dict get $options -errorcode] "deck $name: $message"
        }
        if {$progress ne ""} {
            {*}$progress $lead $kept $figures
        }
        lappend results $kept
    }
    return $results
}

# The same for one lead
proc ::ocodacsizer::hold::leadTest {spec corner netlist folder progress lead} {
    return [lindex [leadTests $spec $corner $netlist $folder 1 $progress [list $lead]] 0]
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Corner of least predicted hold margin in a sizing
proc ::ocodacsizer::hold::corner {sizing source} {
    if {![dict exists $sizing predictions hold_margin corner]} {
        error "sizing file $source has no hold_margin prediction with a corner"
    }
    return [dict get $sizing predictions hold_margin corner]
}

# Searches the hold margin of the netlist at corner over the bracket, up to
# workers runs at a time, the runs going to folder. Returns the search with
# the corner.
proc ::ocodacsizer::hold::measure {spec corner netlist folder workers {progress ""}} {
    variable bracket
    variable resolution
    if {![file isfile $netlist]} {
        error "netlist $netlist not found (ocodacsizer netlist writes it)"
    }
    if {![dict exists $spec corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys [dict get $spec corners]] {, }]"
    }
    kitCells [dict get $spec kit]

    # The runs include a copy of the netlist, so a netlist rewritten during
    # the bisection cannot mix two schematics in one result.
    file mkdir $folder
    set copy [file join [file normalize $folder] [file tail $netlist]]
    file copy -force $netlist $copy

    lassign $bracket low high
    set result [search [list ::ocodacsizer::hold::leadTests $spec $corner $copy $folder $workers $progress] \
            $low $high $resolution $workers]
    return [dict merge [dict create corner $corner bracket $bracket] $result]
}

proc ::ocodacsizer::hold::write {path result netlist sizing} {
    set rule "# [string repeat - 78]"
    set lines [list $rule [format "# %-18s hold margin of the code path" [file tail $path]] $rule]
    lappend lines "# Generated by ocodacsizer hold from the schematic and the sizing. Not edited."
    lappend lines ""
    lappend lines "set hold {"
    foreach {key value} [list \
            corner        [dict get $result corner] \
            margin_ns     [dict get $result margin] \
            lost_ns       [dict get $result lost] \
            resolution_ns [dict get $result resolution] \
            bracket_ns    [list [dict get $result bracket]] \
            steps         [dict get $result steps] \
            runs          [dict get $result runs] \
            rounds        [dict get $result rounds] \
            workers       [dict get $result workers] \
            netlist       [list $netlist] \
            sizing        [list $sizing]] {
        lappend lines [format "    %-14s %s" $key $value]
    }
    lappend lines "}" ""
    ::ocodacsizer::output::writeText $path [join $lines \n]
}
