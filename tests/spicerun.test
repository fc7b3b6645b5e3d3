# ------------------------------------------------------------------------------
# spicerun.test     tests of the parallel ngspice runner and log reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spicerun

proc parseLog {text} {
    return [::ocodacsizer::spicerun::parse deck_x $text]
}

# Decks without kit models, so that each run takes a fraction of a second.
proc tinyDeck {title body} {
    return [join [list "* $title" "V1 a 0 1" "R1 a 0 1k" ".control" {*}$body ".endc" ".end" ""] \n]
}

# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

test spicerun-parse-figures {figures are read and other lines passed over} -body {
    parseLog "Circuit: * x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nalpha = 1.5\nbeta_2 = -3E-15\n v(a) = 4\n"
} -result {alpha 1.5 beta_2 -3e-15}

test spicerun-parse-garbled {a figure that is no number fails with its line} -body {
    parseLog "alpha = 1.5\nbeta = nan\n"
} -returnCodes error -result {deck deck_x: cannot read 'beta = nan'}

test spicerun-parse-empty {a figure with no value fails with its line} -body {
    parseLog "beta = \n"
} -returnCodes error -result {deck deck_x: cannot read 'beta ='}

test spicerun-parse-infinite {an infinite figure fails} -body {
    parseLog "beta = Inf\n"
} -returnCodes error -result {deck deck_x: cannot read 'beta = Inf'}

test spicerun-parse-error {an ngspice error line voids the run} -body {
    parseLog "alpha = 1.5\nError: no such vector foo\n"
} -returnCodes error -result {deck deck_x: ngspice reported 'Error: no such vector foo'}

test spicerun-parse-checkvalid {a missing vector voids the run} -body {
    parseLog "Warning from checkvalid: vector ohm is not available or has zero length.\n"
} -returnCodes error -match glob -result {deck deck_x: ngspice reported 'Warning from checkvalid*'}

test spicerun-parse-stopped {a run stopped at its step limit fails} -body {
    parseLog "1 : condition met: stop  after 10\n"
} -returnCodes error -match glob -result {deck deck_x: the run reached its step limit*}

test spicerun-parse-twice {a figure printed twice fails} -body {
    parseLog "alpha = 1.5\nalpha = 1.6\n"
} -returnCodes error -result {deck deck_x: alpha printed twice, again as 'alpha = 1.6'}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test spicerun-run-good {decks run side by side and report progress} -body {
    set folder [scratchDir]
    set jobs [dict create]
    foreach name {one two three} value {1 2 3} {
        dict set jobs $name [tinyDeck $name [list "op" "let x = $value * i(V1)" {echo "current = $&x"}]]
    }
    set ::progressCalls {}
    set logs [::ocodacsizer::spicerun::run $jobs $folder 2 {apply {{name done total} {lappend ::progressCalls $done/$total}}}]
    set currents [lmap name {one two three} {
        dict get [::ocodacsizer::spicerun::parse $name [dict get $logs $name]] current
    }]
    set folders [lsort [glob -tails -directory $folder *]]
    file delete -force $folder
    list $currents $::progressCalls $folders
} -result {{-0.001 -0.002 -0.003} {1/3 2/3 3/3} {w1 w2}}

test spicerun-run-failure {a failing deck stops the run with its name and line} -body {
    set folder [scratchDir]
    set jobs [dict create \
        good [tinyDeck good {op {echo "current = $&i(V1)"}}] \
        bad  [tinyDeck bad {op {echo "current = nan"}}]]
    set code [catch {::ocodacsizer::spicerun::run $jobs $folder 2} message]
    file delete -force $folder
    list $code $message
} -result {1 {deck bad: cannot read 'current = nan'}}

test spicerun-run-step-limit {a transient past its step limit fails} -body {
    set folder [scratchDir]
    set jobs [dict create long [tinyDeck long {{stop after 5} {tran 1n 1u} {echo "done = 1"}}]]
    set code [catch {::ocodacsizer::spicerun::run $jobs $folder 1} message]
    file delete -force $folder
    list $code [string match "deck long: the run reached its step limit*" $message]
} -result {1 1}

test spicerun-run-workers {a worker count that is no whole number fails} -body {
    ::ocodacsizer::spicerun::run {} [file join [::tcltest::temporaryDirectory] unused] 0
} -returnCodes error -result {worker count '0' must be a whole number of 1 or more}

test spicerun-cores-threads {the core count ignores a thread limit of 1} -body {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set limited [::ocodacsizer::spicerun::cores]
    if {$saved eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
    expr {$limited == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -result 1

test spicerun-version {the ngspice version is read} -body {
    ::ocodacsizer::spicerun::version
} -match regexp -result {^ngspice-\d+}

cleanupTests
