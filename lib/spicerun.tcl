# ------------------------------------------------------------------------------
# spicerun.tcl     parallel ngspice runs and their printed figures
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide ocodacsizer::spicerun 1.0

namespace eval ::ocodacsizer::spicerun {
    namespace export run parse cores version

    # lines of a log that void its run
    variable errorPatterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {\merror:}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {no such command}
        {Unable to open}
        {[Uu]ndefined parameter}
        {Warning from checkvalid}
        {could not find a valid modelname}
        {is not a valid .* line, ignored}
    }

    # start-up file of every run folder
    variable spiceinit {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }
}

# ------------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------------

# Cores this process may run on. nproc obeys OMP_NUM_THREADS, which the
# runs set to 1, so it is asked without it.
proc ::ocodacsizer::spicerun::cores {} {
    foreach command {{env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} {getconf _NPROCESSORS_ONLN}} {
        if {![catch {exec {*}$command} count] && [string is entier -strict $count] && $count > 0} {
            return $count
        }
    }
    error "cannot tell the number of cores (nproc and getconf failed)"
}

proc ::ocodacsizer::spicerun::version {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    catch {exec ngspice -v </dev/null 2>@1} text
    if {![regexp {ngspice-(\d+\S*)} $text -> number]} {
        error "ngspice -v printed no version"
    }
    return "ngspice-$number"
}

# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

# Returns the dictionary of the figures that a log prints as 'name = number'.
# A line that voids the run, a figure that is not a finite number, a figure
# printed twice, or a run stopped at its step limit is an error naming the
# deck and the line.
proc ::ocodacsizer::spicerun::parse {deck text} {
    variable errorPatterns
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        foreach pattern $errorPatterns {
            if {[regexp -- $pattern $line]} {
                error "deck $deck: ngspice reported '$line'"
            }
        }
        if {[regexp {condition met: stop} $line]} {
            error "deck $deck: the run reached its step limit ('$line')"
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "deck $deck: cannot read '$line'"
        }
        if {[dict exists $figures $name]} {
            error "deck $deck: $name printed twice, again as '$line'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs every deck of jobs (a dictionary of name and deck text) with ngspice,
# at most workers at a time, one thread each. Worker k runs its decks in
# folder/wk and keeps each log there as NAME.log. progress is called with
# {name done total} after every run that ends well. Returns the dictionary
# of name and log text. The first run that fails stops the others and is
# raised as an error.
proc ::ocodacsizer::spicerun::run {jobs folder workers {progress ""}} {
    variable spiceinit
    variable State
    if {![string is entier -strict $workers] || $workers < 1} {
        error "worker count '$workers' must be a whole number of 1 or more"
    }
    if {[auto_execok ngspice] eq "" || [auto_execok stdbuf] eq ""} {
        error "ngspice or stdbuf not found on PATH"
    }
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set workFolder [file join $folder w$worker]
        file mkdir $workFolder
        set channel [open [file join $workFolder .spiceinit] w]
        puts $channel [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]
        close $channel
    }

    set State [dict create queue [dict keys $jobs] jobs $jobs folder $folder \
            idle {} running {} logs {} failure "" done 0 total [dict size $jobs] \
            progress $progress]
    for {set worker $workers} {$worker >= 1} {incr worker -1} {
        dict lappend State idle $worker
    }
    Next
    while {[dict get $State done] < [dict get $State total] && [dict get $State failure] eq ""} {
        vwait ::ocodacsizer::spicerun::State
    }
    set failure [dict get $State failure]
    set logs [dict get $State logs]
    if {$failure ne ""} {
        Stop
    }
    unset State
    if {$failure ne ""} {
        error $failure
    }
    return $logs
}

# Starts queued decks on idle workers.
proc ::ocodacsizer::spicerun::Next {} {
    variable State
    while {[llength [dict get $State queue]] && [llength [dict get $State idle]] && [dict get $State failure] eq ""} {
        set queue [dict get $State queue]
        set name [lindex $queue 0]
        dict set State queue [lrange $queue 1 end]
        set idle [dict get $State idle]
        set worker [lindex $idle end]
        dict set State idle [lrange $idle 0 end-1]

        set workFolder [file join [dict get $State folder] w$worker]
        set deck [file join $workFolder $name.sp]
        set channel [open $deck w]
        fconfigure $channel -translation lf
        puts -nonewline $channel [dict get $State jobs $name]
        close $channel

        # one thread, stdout line-buffered so that stderr cannot split a figure
        set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec stdbuf -oL ngspice -b "$2" 2>&1} \
                sh $workFolder $name.sp]
        set pipe [open "|$command" r]
        fconfigure $pipe -blocking 0 -translation auto
        dict set State running $pipe [dict create name $name worker $worker text ""]
        fileevent $pipe readable [list ::ocodacsizer::spicerun::Read $pipe]
    }
}

proc ::ocodacsizer::spicerun::Read {pipe} {
    variable State
    if {![info exists State] || ![dict exists $State running $pipe]} {
        catch {close $pipe}
        return
    }
    if {[catch {Take $pipe} message]} {
        dict set State failure $message
    }
}

proc ::ocodacsizer::spicerun::Take {pipe} {
    variable State
    dict with State running $pipe {
        append text [read $pipe]
    }
    if {![eof $pipe]} {
        return
    }

    set run [dict get $State running $pipe]
    dict unset State running $pipe
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set name [dict get $run name]
    set text [dict get $run text]
    set workFolder [file join [dict get $State folder] w[dict get $run worker]]
    set channel [open [file join $workFolder $name.log] w]
    puts -nonewline $channel $text
    close $channel

    if {[catch {parse $name $text} problem]} {
        dict set State failure $problem
    } elseif {$status} {
        dict set State failure "deck $name: ngspice stopped ([lindex [split $message \n] 0])"
    } else {
        dict set State logs $name $text
        dict incr State done
        dict lappend State idle [dict get $run worker]
        set progress [dict get $State progress]
        if {$progress ne ""} {
            {*}$progress $name [dict get $State done] [dict get $State total]
        }
        Next
    }
}

# Ends the runs still going after a failure.
proc ::ocodacsizer::spicerun::Stop {} {
    variable State
    dict for {pipe run} [dict get $State running] {
        foreach id [pid $pipe] {
            catch {exec pkill -TERM -P $id}
            catch {exec kill -TERM $id}
        }
        catch {close $pipe}
    }
    dict set State running {}
}
