# ------------------------------------------------------------------------------
# layout.test     tests of the Magic script and GDS output
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist
package require ocodacsizer::layout
package require ocodacsizer::output

set layoutSpec [testSpec]

# Reads the place, pin and expectBox lines of a script in a safe interpreter;
# returns {places pins pinOrder unitBox}, places and pins keyed by name.
proc scriptShapes {text} {
    set reader [interp create -safe]
    $reader eval {
        set places [dict create]
        set pins [dict create]
        set pinOrder {}
        set unitBox {}
        proc place {name x y} {
            global places
            dict lappend places $name [list $x $y]
        }
        proc pin {name left bottom right top} {
            global pins pinOrder
            dict set pins $name [list $left $bottom $right $top]
            lappend pinOrder $name
        }
        proc expectBox {name box} {
            set ::unitBox $box
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^(place|pin|expectBox) } $line]} {
            $reader eval $line
        }
    }
    set result [$reader eval {list $places $pins $pinOrder $unitBox}]
    interp delete $reader
    return $result
}

# Returns {ports instances} of a netlist text, instances mapping each name
# to its nodes.
proc netlistInstances {text} {
    set text [regsub -all {\n\+} $text " "]
    set ports {}
    set instances [dict create]
    foreach line [split $text \n] {
        if {[string match ".subckt *" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[string match X* $line]} {
            dict set instances [lindex $line 0] [lrange $line 1 end-2]
        }
    }
    return [list $ports $instances]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

test layout-places {every netlist instance is placed exactly once} -body {
    set script [::ocodacsizer::layout::stringScript $::layoutSpec]
    lassign [scriptShapes $script] places
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports instances
    set wrong {}
    foreach name [dict keys $instances] {
        set cell [string range $name 1 end]
        set count [expr {[dict exists $places $cell] ? [llength [dict get $places $cell]] : 0}]
        if {$cell eq "R0C0"} {
            incr count [regexp {magic::gencell \S+ R0C0 } $script]
        }
        if {$count != 1} {
            lappend wrong $name
        }
    }
    list $wrong [dict size $places] [dict size $instances]
} -result {{} 323 324}

test layout-tap-pins {a tap pin lies between its two units} -body {
    lassign [scriptShapes [::ocodacsizer::layout::stringScript $::layoutSpec]] places pins order unitBox
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports instances
    set halfWidth [expr {[lindex $unitBox 2] / 2.0}]

    # unit centres by tap below
    set centres [dict create]
    dict for {name nodes} $instances {
        set cell [string range $name 1 end]
        if {[dict exists $places $cell]} {
            dict set centres [lindex $nodes 0] [expr {[lindex [dict get $places $cell] 0 0] + $halfWidth}]
        }
    }

    set wrong {}
    for {set k 1} {$k < 256} {incr k} {
        if {$k % 16 == 0} {
            continue
        }
        set below [dict get $centres [expr {$k == 1 ? "VREFL" : "TAP[expr {$k - 1}]"}]]
        set above [dict get $centres TAP$k]
        lassign [dict get $pins TAP$k] left - right
        set pinX [expr {($left + $right) / 2.0}]
        if {$pinX <= min($below, $above) || $pinX >= max($below, $above)} {
            lappend wrong $k
        }
    }
    set wrong
} -result {}

test layout-pin-order {pins follow the port order of the netlist} -body {
    lassign [scriptShapes [::ocodacsizer::layout::stringScript $::layoutSpec]] places pins order
    lassign [netlistInstances [::ocodacsizer::netlist::stringNetlist $::layoutSpec]] ports
    expr {$order eq $ports ? "same" : $order}
} -result same

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

test layout-gds {the layout command writes a GDS} -body {
    set folder [scratchDir]
    lassign [runTool layout -sizing $::sizingUnit -out $folder] code output errors
    set gds [file join $folder rdac8_string.gds]
    list $code $errors [file isfile $gds] [expr {[file isfile $gds] && [file size $gds] > 0}] \
            [lsort [glob -nocomplain -tails -directory [file dirname $folder] *.stage*]]
} -cleanup {
    file delete -force $folder
} -result {0 {} 1 1 {}}

test layout-magic-error {a script that stops with an error fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder broken.tcl]
    ::ocodacsizer::output::writeText $script "set status \[catch \{error {unit cell missing}\} message\]\n[::ocodacsizer::layout::ScriptEnd]\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script broken.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {Magic could not draw the layout: unit cell missing}

test layout-magic-unfinished {a script that never reports its end fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder short.tcl]
    ::ocodacsizer::output::writeText $script "quit -noprompt\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script short.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {Magic did not finish the script*}

test layout-magic-no-gds {a script that writes no GDS fails the run} -body {
    set folder [scratchDir]
    set script [file join $folder empty.tcl]
    ::ocodacsizer::output::writeText $script "set status 0\n[::ocodacsizer::layout::ScriptEnd]\n"
    ::ocodacsizer::layout::runMagic sky130A $folder $script empty.gds
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {Magic wrote no empty.gds*}

cleanupTests
