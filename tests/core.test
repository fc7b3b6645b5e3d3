# ------------------------------------------------------------------------------
# core.test     taps of the extracted analog core
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::spec
package require ocodacsizer::netlist

set extractedCore [file join $::projectRoot build extracted rdac8_core.spice]

# Nets of a flat extracted netlist: names joined by wiring resistors are
# one net. Returns {ports devices find}, devices as {name model nodes}
# and find a dictionary from each name to its net.
proc extractedNets {path} {
    if {![file isfile $path]} {
        error "$path not found (signoff extract signoff/rdac8.toml rdac8_core writes it)"
    }
    set text [regsub -all {\n\+} [ReadFile $path] " "]
    set ports {}
    set devices {}
    set parent [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set ports [lrange $words 2 end]
            }
            R* {
                lassign $words - one other
                Join parent $one $other
            }
            X* {
                set nodes {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                lappend devices [list [lindex $words 0] $model [lrange $nodes 0 end-1]]
            }
        }
    }
    set find [dict create]
    foreach name [concat $ports [dict keys $parent] {*}[lmap device $devices {lindex $device 2}]] {
        dict set find $name [Root parent $name]
    }
    return [list $ports $devices $find]
}

proc Root {parentName name} {
    upvar 1 $parentName parent
    set root $name
    while {[dict exists $parent $root] && [dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {$name ne $root} {
        set next [dict get $parent $name]
        dict set parent $name $root
        set name $next
    }
    return $root
}

proc Join {parentName one other} {
    upvar 1 $parentName parent
    foreach name [list $one $other] {
        if {![dict exists $parent $name]} {
            dict set parent $name $name
        }
    }
    set one [Root parent $one]
    set other [Root parent $other]
    if {$one ne $other} {
        dict set parent $one $other
    }
}

# Tap nets in order, found by walking the string's units from VREFL to
# VREFH; a unit with both ends on VSS is a dummy.
proc tapNets {devices find} {
    set vss [dict get $find VSS]
    set units [dict create]
    foreach device $devices {
        lassign $device name model nodes
        if {[string match *res_high_po* $model]} {
            lassign $nodes one other
            set one [dict get $find $one]
            set other [dict get $find $other]
            if {$one ne $vss || $other ne $vss} {
                dict lappend units $one $name
                dict lappend units $other $name
                dict set ends $name [list $one $other]
            }
        }
    }
    set taps [list [dict get $find VREFL]]
    set used [dict create]
    set net [lindex $taps 0]
    while {$net ne [dict get $find VREFH]} {
        set next {}
        foreach unit [expr {[dict exists $units $net] ? [dict get $units $net] : {}}] {
            if {![dict exists $used $unit]} {
                lappend next $unit
            }
        }
        if {[llength $next] != 1} {
            error "the string branches or stops after tap [expr {[llength $taps] - 1}] ([llength $next] units go on)"
        }
        set unit [lindex $next 0]
        dict set used $unit 1
        lassign [dict get $ends $unit] one other
        set net [expr {$one eq $net ? $other : $one}]
        lappend taps $net
    }
    return [lrange $taps 0 end-1]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

test core-taps-leaves {each tap of the extracted core reaches exactly one leaf switch, of its own row and line} -body {
    lassign [extractedNets $::extractedCore] ports devices find
    set columns [dict get [testSpec] columns]
    set taps [tapNets $devices $find]

    # switch terminals on each net
    set onNet [dict create]
    foreach device $devices {
        lassign $device name model nodes
        if {[string match *nfet_g5v0d10v5 $model]} {
            lassign $nodes drain gate source
            foreach terminal [list $drain $source] {
                dict lappend onNet [dict get $find $terminal] [dict get $find $gate]
            }
        }
    }

    set wrong {}
    for {set tap 0} {$tap < [llength $taps]} {incr tap} {
        set net [lindex $taps $tap]
        set row [expr {$tap / $columns}]
        set leaf [expr {$row % 2 ? $columns - 1 - $tap % $columns : $tap % $columns}]
        set line [expr {$leaf % 2 ? "LEAF$row" : "LEAFB$row"}]
        set gates [expr {[dict exists $onNet $net] ? [dict get $onNet $net] : {}}]
        if {$gates ne [list [dict get $find $line]]} {
            lappend wrong [list $tap $gates]
        }
    }
    list [llength $taps] $wrong
} -result {256 {}}

cleanupTests
