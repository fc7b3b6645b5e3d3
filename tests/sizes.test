# ------------------------------------------------------------------------------
# sizes.test     string DACs of 4, 6 and 10 bits through the tool
# ------------------------------------------------------------------------------
#
# The specifications tests/cases/rdac4.tcl, rdac6.tcl and rdac10.tcl are
# specs/rdac8.tcl with another name and bit count; they share its limits
# file and corners. The sizing reads build/char/sky130A.tcl, which make
# writes before the tests run.

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::layout
package require ocodacsizer::layout::switches
package require ocodacsizer::layout::core
package require ocodacsizer::bench
package require ocodacsizer::hold
package require ocodacsizer::measure
package require ocodacsizer::char
package require ocodacsizer::spicerun

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    error "sizes.test: PYTHON_EXE is not set (the Python that has the klayout module)"
}
set charPath [file join $::projectRoot build char sky130A.tcl]
if {![file isfile $charPath]} {
    error "sizes.test: $charPath not found (make char writes it)"
}

proc caseSpec {bits} {
    if {$bits == 8} {
        return [file join $::projectRoot specs rdac8.tcl]
    }
    return [file join $::projectRoot tests cases rdac$bits.tcl]
}

# Specification of a case with the unit of tests/cases/sizing_unit.tcl
proc unitSpec {bits} {
    set spec [::ocodacsizer::spec::load [caseSpec $bits] $::projectRoot]
    set sizing [::ocodacsizer::spec::loadSizing $::sizingUnit]
    return [::ocodacsizer::spec::withUnit $spec [dict get $sizing unit] $::sizingUnit]
}

# Top cell and box in um of a GDS, read by KLayout
proc gdsBox {path} {
    return [exec $::env(PYTHON_EXE) [file join $::projectRoot tests cases gds_box.py] $path]
}

# Whether the drawn area of a GDS lies from 1 to 1.03 times an estimate in
# um2; the ratio where it does not
proc drawnNear {path estimate} {
    lassign [gdsBox $path] - left bottom right top
    set ratio [expr {($right - $left) * ($top - $bottom) / $estimate}]
    return [expr {$ratio >= 1.0 && $ratio <= 1.03 ? "near" : [format %.4f $ratio]}]
}

# ------------------------------------------------------------------------------
# Codes of the benches and the hold search
# ------------------------------------------------------------------------------

test sizes-loadtiming-codes {the load-timing events take mid-scale and the code below it at 6 and 10 bits} -body {
    lmap bits {6 8 10} {
        lsort -integer -unique [concat {*}[lmap event [::ocodacsizer::bench::loadtimingEvents [unitSpec $bits]] {
            lrange $event 1 2
        }]]
    }
} -result {{31 32} {127 128} {511 512}}

test sizes-loadtiming-deck {the 6-bit load-timing deck lists its events and finals at codes 32 and 31} -body {
    set lines [split [::ocodacsizer::bench::loadtimingDeck [unitSpec 6]] \n]
    list [lsearch -all -inline -glob $lines "echo * events.txt"] [lsearch -all -inline -glob $lines "dc vcode *"] \
         [lsearch -all -inline -glob $lines "echo * codes.txt"]
} -result {{{echo "32 31 0 5e-10" > events.txt} {echo "31 32 0 5e-10" >> events.txt} {echo "32 31 1 1e-07" >> events.txt} {echo "31 32 1 1e-07" >> events.txt}} {{dc vcode 31 31 1} {dc vcode 32 32 1}} {{echo "64" > codes.txt}}}

test sizes-codes-files {every deck whose post script reads codes.txt writes the block's code count} -body {
    lmap bits {4 6 8 10} {
        set spec [unitSpec $bits]
        lmap deck {linearity settling feedthrough loadtiming} {
            set lines [split [::ocodacsizer::bench::${deck}Deck $spec] \n]
            lsearch -all -inline -glob $lines "echo * codes.txt"
        }
    }
} -result {{{{echo "16" > codes.txt}} {{echo "16" > codes.txt}} {{echo "16" > codes.txt}} {{echo "16" > codes.txt}}} {{{echo "64" > codes.txt}} {{echo "64" > codes.txt}} {{echo "64" > codes.txt}} {{echo "64" > codes.txt}}} {{{echo "256" > codes.txt}} {{echo "256" > codes.txt}} {{echo "256" > codes.txt}} {{echo "256" > codes.txt}}} {{{echo "1024" > codes.txt}} {{echo "1024" > codes.txt}} {{echo "1024" > codes.txt}} {{echo "1024" > codes.txt}}}}

test sizes-settling-ends {the 6-bit settling deck takes finals at codes 0, 32 and 63} -body {
    lsearch -all -inline -glob [split [::ocodacsizer::bench::settlingDeck [unitSpec 6]] \n] "dc vcode *"
} -result {{dc vcode 0 0 1} {dc vcode 32 32 1} {dc vcode 63 63 1}}

test sizes-feedthrough-codes {the 6-bit feed-through deck toggles between 0 and 63 from mid-scale 32} -body {
    set line [lsearch -inline -glob [split [::ocodacsizer::bench::feedthroughDeck [unitSpec 6]] \n] "VCODE *"]
    regexp {PWL\((.*)\)} $line -> pairs
    lsort -integer -unique [lmap {time value} $pairs {set value}]
} -result {0 32 63}

test sizes-hold-codes {the 6-bit hold deck moves between mid-scale 32 and 31} -body {
    set line [lsearch -inline -glob [split [::ocodacsizer::hold::deck [unitSpec 6] tt /nowhere/rdac6.spice 1.0] \n] "VCODE *"]
    regexp {PWL\((.*)\)} $line -> pairs
    lsort -integer -unique [lmap {time value} $pairs {set value}]
} -result {31 32}

test sizes-event-range {a named event code outside a 4-bit block's codes is refused} -body {
    ::ocodacsizer::bench::loadtimingEvents [unitSpec 4] {{odd half 16 0.5e-9 0}}
} -returnCodes error -result {code '16' of event odd is not from 0 to 15}

# ------------------------------------------------------------------------------
# String unit box
# ------------------------------------------------------------------------------

# Every drawn width of res_high_po at the least and greatest length that
# the sizing may pick and at one length between: the box that the string
# generator expects against the box that Magic's kit generator draws.
test sizes-unit-box {the string generator's unit box is Magic's for every drawn width at the least and greatest length} -body {
    lassign $::ocodacsizer::spec::lengthRange least greatest
    set folder [scratchDir]
    set spec [unitSpec 8]
    set script [list "drc off" "snap internal" "load probe -silent"]
    set expected {}
    set index 0
    foreach {width suffix} $::ocodacsizer::spec::drawnWidths {
        foreach length [list $least 2.49 $greatest] {
            set sized [::ocodacsizer::spec::withUnit $spec [dict create width $width length $length] case]
            set g [::ocodacsizer::layout::stringGeometry $sized]
            set model [dict get $sized unit model]
            lappend expected "$width $length 0 0 [dict get $g unitWidth] [dict get $g unitHeight]"
            lappend script "set params \[sky130::${model}_defaults\]" "dict set params l $length" \
                    "dict set params guard 0" "box 0 0 0 0" "magic::gencell sky130::$model D$index {*}\$params" \
                    "select cell D$index" "puts \"UNIT $width $length \[box values\]\"" "select clear"
            incr index
        }
    }
    lappend script "gds write probe.gds" "puts \"LAYOUT DONE\"" "quit -noprompt"
    ::ocodacsizer::output::writeText [file join $folder probe.tcl] [join $script \n]\n
    ::ocodacsizer::layout::runMagic sky130A $folder [file join $folder probe.tcl] probe.gds
    set drawn [lmap line [split [ReadFile [file join $folder magic.log]] \n] {
        expr {[regexp {^UNIT (.*)$} $line -> box] ? $box : [continue]}
    }]
    list [llength $drawn] [expr {$drawn eq $expected ? "same" : [list $drawn $expected]}]
} -cleanup {
    file delete -force $folder
} -result {15 same}

test sizes-length-halfgrid {a length between two 0.01 um grid points, which Magic draws 0.005 um longer, is refused} -body {
    ::ocodacsizer::spec::withUnit [unitSpec 6] {width 0.35 length 2.495} case
} -returnCodes error -result {case: unit length '2.495' is off the 0.01 um grid}

# ------------------------------------------------------------------------------
# Room for the output capacitor
# ------------------------------------------------------------------------------

# The core places the output capacitor over the first tree level; a 4-bit
# strip of four leaves is too short for it and is widened, the longer
# strips are not.
test sizes-cap-room {only the 4-bit switch array is widened for the output capacitor, which then clears the first column line} -body {
    set sizing [::ocodacsizer::spec::loadSizing $::sizingUnit]
    set result {}
    foreach bits {4 6 8} {
        set spec [unitSpec $bits]
        set w [::ocodacsizer::layout::switchesGeometry $spec $sizing]
        set g [::ocodacsizer::layout::coreGeometry $spec $sizing]
        set lineLeft [expr {[dict get $w lines C1] - [dict get $w busWidth] / 2 + [dict get $g switchX]}]
        set clear [expr {($lineLeft - [lindex [dict get $g cap] 2]) * 0.005}]
        lappend result [list [expr {[dict get $w capRoom] > 0}] [expr {$clear >= 1.4 - 1e-9}]]
    }
    set result
} -result {{1 1} {0 1} {0 1}}

# ------------------------------------------------------------------------------
# Through every generator
# ------------------------------------------------------------------------------

# Size, netlist, benches and layout of a case into folder. Returns the exit
# code and error text of each command, and the lines printed.
proc chain {bits folder} {
    set spec [caseSpec $bits]
    set result {}
    set output {}
    foreach command [list [list size -spec $spec -char $::charPath -out $folder] \
            [list netlist -spec $spec -sizing [file join $folder sizing.tcl] -out $folder] \
            [list benches -spec $spec -sizing [file join $folder sizing.tcl] -out $folder] \
            [list layout -spec $spec -sizing [file join $folder sizing.tcl] -out $folder]] {
        lassign [runTool {*}$command] code out errors
        lappend result [list [lindex $command 0] $code $errors]
        append output $out
    }
    return [list $result $output]
}

foreach bits {6 4} {
    set chainFolder($bits) [scratchDir]
    lassign [chain $bits $chainFolder($bits)] chainResult($bits) chainOutput($bits)
}

foreach bits {6 4} {
    test sizes-chain-$bits "the $bits-bit case is sized, netlisted, benched and laid out to GDS" -body {
        set folder $::chainFolder($bits)
        set name rdac$bits
        set files [list sizing.tcl $name.spice ${name}_string.spice ${name}_switches.spice ${name}_core.spice \
                ${name}_string.gds ${name}_switches.gds ${name}_core.gds]
        list $::chainResult($bits) [lmap file $files {expr {[file size [file join $folder $file]] > 0 ? [continue] : $file}}] \
             [lsort [lmap deck [glob -tails -directory [file join $folder bench] *.sp] {file rootname $deck}]] \
             [lmap {cell} [list ${name}_string ${name}_switches ${name}_core] {
                 lindex [gdsBox [file join $folder $cell.gds]] 0
             }]
    } -result [list {{size 0 {}} {netlist 0 {}} {benches 0 {}} {layout 0 {}}} {} \
            {feedthrough linearity loadtiming noise refcurrent ripple settling string_dc transfer transfer_mirror} \
            [list rdac${bits}_string rdac${bits}_switches rdac${bits}_core]]

    # The sizing's area estimate is the string's ring outline; the drawn
    # string adds the implant of its ring beyond it (0.125 um a side at the
    # 6-bit case, 1.2 % of its area). The core is held to the outline that
    # the layout command prints.
    test sizes-outline-$bits "the drawn $bits-bit string and core against the sizing's and the layout's area" -body {
        set folder $::chainFolder($bits)
        set sizing [::ocodacsizer::spec::loadSizing [file join $folder sizing.tcl]]
        regexp "rdac${bits}_core.gds \\((\\S+) um by (\\S+) um" $::chainOutput($bits) -> width height
        list [drawnNear [file join $folder rdac${bits}_string.gds] [dict get $sizing unit area]] \
             [drawnNear [file join $folder rdac${bits}_core.gds] [expr {$width * $height}]]
    } -result {near near}
}

test sizes-rules {the own layout rules hold on the 6-bit and 4-bit cores} -body {
    lmap bits {6 4} {
        exec $::env(PYTHON_EXE) [file join $::projectRoot rules rdac8_rules.py] \
                [file join $::chainFolder($bits) rdac${bits}_core.gds] rdac${bits}_core
    }
} -result {{rule 1 guard_ring: pass (1 ring around 1 deep n-well region)
rule 2 dnwell_cover: pass (120 switch gates inside deep n-well)
rule 3 output_shield: pass (2 edges of VOUT metal 3 over 142.48 um shielded on VREFL)
rules: pass} {rule 1 guard_ring: pass (1 ring around 1 deep n-well region)
rule 2 dnwell_cover: pass (28 switch gates inside deep n-well)
rule 3 output_shield: pass (2 edges of VOUT metal 3 over 90.2 um shielded on VREFL)
rules: pass}}

test sizes-chain-units {the 6-bit and 4-bit units are on the 0.01 um grid} -body {
    lmap bits {6 4} {
        dict get [::ocodacsizer::spec::loadSizing [file join $::chainFolder($bits) sizing.tcl]] unit length
    }
} -result {2.5 3.4}

test sizes-10-bit {the 10-bit case stops in the sizing with one line} -body {
    set folder [scratchDir]
    lassign [runTool size -spec [caseSpec 10] -char $::charPath -out $folder] code output errors
    list $code [llength [split [string trim $errors] \n]] [string match "ocodacsizer: error: *" $errors] \
         [file exists [file join $folder sizing.tcl]]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# The 6-bit string in ngspice
# ------------------------------------------------------------------------------

# The 6-bit linearity bench at tt, with the models, netlist and bus cells
# that signoff adds, and its post script on what it wrote
test sizes-linearity-6 {the 6-bit linearity bench runs at tt and its post script reads 64 taps} -body {
    set folder $::chainFolder(6)
    set spec [::ocodacsizer::spec::load [caseSpec 6] $::projectRoot]
    set setting [dict get $spec corners tt]
    dict set setting name tt
    set deck [split [ReadFile [file join $folder bench linearity.sp]] \n]
    set lines [list "* linearity of rdac6 at tt"]
    lappend lines {*}[::ocodacsizer::char::modelLines sky130A $setting]
    lappend lines ".temp [dict get $setting temp]" \
            ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd] vrefh=[dict get $spec vrefh]" \
            ".include [file join $folder rdac6.spice]" ".include [::ocodacsizer::hold::kitCells sky130A]"
    lappend lines {*}[lrange $deck 1 end]
    set runs [file join $folder runs]
    ::ocodacsizer::spicerun::run [dict create linearity [join $lines \n]] $runs 1
    set codes [::ocodacsizer::measure::codeCount [file join $runs w1]]
    set figures [::ocodacsizer::measure::LinearityFigures [file join $runs w1] $codes]
    list $codes [expr {[dict get $figures dnl_lsb] < 0.05}] [expr {[dict get $figures inl_lsb] < 0.05}]
} -result {64 1 1}

foreach bits {6 4} {
    file delete -force $chainFolder($bits)
}

cleanupTests
