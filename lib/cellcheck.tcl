# ------------------------------------------------------------------------------
# cellcheck.tcl     checks and benches of single cells
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::char
package require ocodacsizer::measure
package provide ocodacsizer::cellcheck 1.0

namespace eval ::ocodacsizer::cellcheck {
    namespace export readNetlist netBase thinOnSupply instance netNamed \
            sliceDeck sliceReads sliceFaults pathDelay slicePath

    # thin-oxide devices of the kit, by the end of the model name
    variable thinModel {(^|_)[np]fet_01v8(_lvt|_hvt)?$}

    # greatest depth of subcircuit calls a check follows
    variable depthLimit 16

    # slice bench: edge of D and LOAD at the pins, 0 to 100 %, close to the
    # 10-90 % edge of the kit's bus driver into a shifter; time step,
    # greatest step and stop, all in ns; greatest count of steps
    variable sliceEdge    0.1
    variable sliceStep    0.01
    variable sliceMaxStep 0.05
    variable sliceStop    150
    variable stepLimit    20000

    # LOAD and D at the pins as {instant level} pairs, ns and 0 or 1 of
    # VCCD, each level reached by a ramp centred on its instant
    variable sliceLoad {0 1 50 0 80 1 100 0 130 1}
    variable sliceD    {0 0 10 1 30 0 60 1 66 0 72 1 110 0 116 1 122 0}

    # reads of Q, {name instant level} in ns, and the windows over which Q
    # must keep its level while LOAD is low and D toggles, {name from to
    # level}. Every read lies 14 ns or more after the edge it follows.
    variable sliceReads {
        {write1  28 1}
        {write0  48 0}
        {hold0a  64 0}
        {hold0b  78 0}
        {load1   98 1}
        {hold1a 114 1}
        {hold1b 128 1}
        {load0  148 0}
    }
    variable sliceWindows {
        {hold0  52  80 0}
        {hold1 102 130 1}
    }

    # Q must lie this far beyond VDDA/2, as a fraction of VDDA
    variable levelMargin 0.4
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Net of a node name: the name up to its first "__", in lower case, so the
# pieces of an extracted net (VDDA__label3xt1) compare equal to VDDA
proc ::ocodacsizer::cellcheck::netBase {name} {
    set cut [string first __ $name]
    if {$cut > 0} {
        set name [string range $name 0 $cut-1]
    }
    return [string tolower $name]
}

# Subcircuits of a SPICE netlist, by lower-case name, each a dictionary of
# name, ports and cards. A card is {line text}, continuation lines joined
# and comments left out.
proc ::ocodacsizer::cellcheck::readNetlist {path} {
    if {![file isfile $path]} {
        error "netlist $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # cards
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist $path line $number: continuation with no line before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    # subcircuits
    set cells [dict create]
    set open ""
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$open ne ""} {
                    error "netlist $path line $number: .subckt inside subcircuit [dict get $open name]"
                }
                if {[llength $words] < 2} {
                    error "netlist $path line $number: .subckt with no name"
                }
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set open [dict create name [lindex $words 1] ports $ports cards {}]
            }
            .ends {
                if {$open eq ""} {
                    error "netlist $path line $number: .ends outside a subcircuit"
                }
                dict set cells [string tolower [dict get $open name]] $open
                set open ""
            }
            default {
                if {$open ne ""} {
                    dict lappend open cards $card
                }
            }
        }
    }
    if {$open ne ""} {
        error "netlist $path: subcircuit [dict get $open name] has no .ends"
    }
    return $cells
}

# Subcircuit cell of a read netlist
proc ::ocodacsizer::cellcheck::Cell {cells path cell} {
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist $path defines no subcircuit $cell"
    }
    return [dict get $cells $key]
}

# Name, nodes and model of an X or M card, or "" for any other element.
# Parameters must follow the nodes and the model and carry a value. A
# thin-oxide model anywhere but last, or with other than four nodes, fails.
proc ::ocodacsizer::cellcheck::Device {path card} {
    variable thinModel
    lassign $card number line
    if {![string match -nocase {[xm]*} $line]} {
        return ""
    }
    regsub -all {\s*=\s*} $line = line
    set positional {}
    set named 0
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} {
            if {![regexp {^[^=]+=[^=]+$} $word]} {
                error "netlist $path line $number: cannot read parameter '$word' of '$line'"
            }
            set named 1
        } elseif {$named} {
            error "netlist $path line $number: cannot read '$line', node or model '$word' after a parameter"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 3} {
        error "netlist $path line $number: cannot read '$line', too few nodes"
    }
    set name [lindex $positional 0]
    set nodes [lrange $positional 1 end-1]
    set model [lindex $positional end]
    foreach node $nodes {
        if {[regexp -nocase $thinModel $node]} {
            error "netlist $path line $number: cannot read '$line', model $node among the nodes"
        }
    }
    set thin [regexp -nocase $thinModel $model]
    if {($thin || [string match -nocase m* $name]) && [llength $nodes] != 4} {
        error "netlist $path line $number: cannot read '$line', [llength $nodes] nodes where a transistor has 4"
    }
    return [list $name $nodes $model $thin]
}

# ------------------------------------------------------------------------------
# Thin-oxide devices on supplies
# ------------------------------------------------------------------------------

# Thin-oxide transistors (nfet_01v8 and pfet_01v8 of any variant) of cell
# with a terminal on one of the supply nets, following calls of the
# netlist's own subcircuits. Nets compare by netBase. Returns one entry a
# device, {instance model terminals}, the instance as its path of names
# joined by dots and terminals as {terminal net ...} of the supply ones.
# A cell with no thin-oxide transistor at all fails, so a check cannot pass
# on a netlist that it did not understand.
proc ::ocodacsizer::cellcheck::thinOnSupply {path cell supplies} {
    set cells [readNetlist $path]
    Cell $cells $path $cell
    set state [dict create path $path cells $cells \
            supplies [lmap supply $supplies {netBase $supply}] found {} count 0]
    ThinWalk state [string tolower $cell] "" {} 0
    if {![dict get $state count]} {
        error "subcircuit $cell of $path holds no nfet_01v8 or pfet_01v8 device"
    }
    return [dict get $state found]
}

# One subcircuit of the walk: prefix names the instance path, nets maps
# its ports, in lower case, to the nets of the caller
proc ::ocodacsizer::cellcheck::ThinWalk {stateName key prefix nets depth} {
    variable depthLimit
    upvar 1 $stateName state
    set path [dict get $state path]
    set cell [dict get $state cells $key]
    if {$depth > $depthLimit} {
        error "netlist $path: calls nested deeper than $depthLimit at [dict get $cell name]"
    }
    foreach card [dict get $cell cards] {
        set device [Device $path $card]
        if {$device eq ""} {
            continue
        }
        lassign $device name nodes model thin
        set resolved [lmap node $nodes {
            set key [string tolower $node]
            expr {[dict exists $nets $key] ? [dict get $nets $key] : "$prefix$node"}
        }]

        # thin-oxide transistor
        if {$thin} {
            dict incr state count
            set onSupply {}
            foreach terminal {d g s b} net $resolved {
                if {[netBase $net] in [dict get $state supplies]} {
                    lappend onSupply $terminal $net
                }
            }
            if {[llength $onSupply]} {
                dict lappend state found [list $prefix$name $model $onSupply]
            }
            continue
        }

        # call of a subcircuit of the same netlist
        set child [string tolower $model]
        if {[string match -nocase x* $name] && [dict exists $state cells $child]} {
            set ports [dict get $state cells $child ports]
            if {[llength $ports] != [llength $resolved]} {
                error "netlist $path: $prefix$name gives [llength $resolved] nodes to $model of [llength $ports] ports"
            }
            set map [dict create]
            foreach port $ports net $resolved {
                dict set map [string tolower $port] $net
            }
            ThinWalk state $child "$prefix$name." $map [expr {$depth + 1}]
        }
    }
}

# ------------------------------------------------------------------------------
# Instances by port name
# ------------------------------------------------------------------------------

# Card of an instance of cell as the netlist at path defines it, its nodes
# in the order of that .subckt line. connections maps port names to nets;
# names compare by netBase, so pieces of one port all take its net. A port
# of the cell with no connection, or a connection to no port, fails.
proc ::ocodacsizer::cellcheck::instance {name path cell connections} {
    return [InstanceCard $name [Cell [readNetlist $path] $path $cell] $connections "$cell in $path"]
}

proc ::ocodacsizer::cellcheck::InstanceCard {name definition connections where} {
    set byBase [dict create]
    dict for {port net} $connections {
        dict set byBase [netBase $port] $net
    }
    set used {}
    set nodes {}
    foreach port [dict get $definition ports] {
        set base [netBase $port]
        if {![dict exists $byBase $base]} {
            error "port $port of $where has no connection"
        }
        lappend nodes [dict get $byBase $base]
        lappend used $base
    }
    dict for {port net} $connections {
        if {[netBase $port] ni $used} {
            error "$where has no port $port"
        }
    }
    return [join [list $name {*}$nodes [dict get $definition name]]]
}

# Net of cell named base as the netlist writes it: the net of exactly that
# name in any case, else its only piece (base__*). No such net, or several
# pieces and none of the exact name, fails.
proc ::ocodacsizer::cellcheck::netNamed {path cell base} {
    set definition [Cell [readNetlist $path] $path $cell]
    set nets [dict get $definition ports]
    foreach card [dict get $definition cards] {
        set device [Device $path $card]
        if {$device ne ""} {
            lappend nets {*}[lindex $device 1]
        } elseif {[string match -nocase {[rcld]*} [lindex $card 1]]} {
            lappend nets {*}[lrange [regexp -all -inline {\S+} [lindex $card 1]] 1 2]
        }
    }
    set nets [lsort -unique $nets]
    set exact [lsearch -all -inline -exact -nocase $nets $base]
    if {[llength $exact]} {
        return [lindex $exact 0]
    }
    set pieces [lmap net $nets {expr {[netBase $net] eq [netBase $base] ? $net : [continue]}}]
    if {[llength $pieces] == 1} {
        return [lindex $pieces 0]
    }
    if {![llength $pieces]} {
        error "subcircuit $cell of $path has no net $base"
    }
    error "subcircuit $cell of $path has no net $base but [llength $pieces] pieces of it ([join [lrange $pieces 0 4] {, }]), so the piece must be named"
}

# ------------------------------------------------------------------------------
# Bit-slice bench
# ------------------------------------------------------------------------------

# PWL of a source from {instant level} pairs, levels in VCCD
proc ::ocodacsizer::cellcheck::Pwl {pairs} {
    variable sliceEdge
    set half [expr {$sliceEdge / 2}]
    set points [list 0 [expr {[lindex $pairs 1] ? "{vccd}" : 0}]]
    foreach {instant level} [lrange $pairs 2 end] {
        set from [lindex $points end]
        set to [expr {$level ? "{vccd}" : 0}]
        lappend points [format %.6gn [expr {$instant - $half}]] $from [format %.6gn [expr {$instant + $half}]] $to
    }
    return "PWL([join $points])"
}

# Bench of the bit slice (cell NAME_bit) of the netlist slice at a corner,
# leaves being the file of the cells it calls where slice does not define
# them. LOAD drives L and LB through a copy of the level shifter of the
# schematic at shifter; D and LOAD come from ideal sources at VCCD levels.
# Q is written 0 to 1 and 1 to 0 while LOAD is high, holds through toggles
# of D while it is low, and is loaded again, with both levels held. The
# deck writes file: time, D, the net probe of the slice and Q.
proc ::ocodacsizer::cellcheck::sliceDeck {spec corner slice leaves shifter probe {file slice.txt}} {
    variable sliceLoad
    variable sliceD
    variable sliceStep
    variable sliceMaxStep
    variable sliceStop
    variable stepLimit
    if {![dict exists $spec corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys [dict get $spec corners]] {, }]"
    }
    set setting [dict get $spec corners $corner]
    dict set setting name $corner
    set name [dict get $spec name]
    set bit ${name}_bit
    set probeNet [netNamed $slice $bit $probe]

    # ngspice keeps the first of two definitions of a cell and ignores the
    # other with a warning, so a cell defined in both files fails here.
    if {$leaves ne ""} {
        set own [readNetlist $slice]
        set twice [lmap key [dict keys [readNetlist $leaves]] {
            expr {[dict exists $own $key] ? $key : [continue]}
        }]
        if {[llength $twice]} {
            error "$slice and $leaves both define [join $twice {, }]"
        }
    }

    # The schematic's shifter is copied under its own name, so it cannot
    # clash with a cell of the same name that the slice's netlist defines.
    set copy bench_load_shifter
    set source [Cell [readNetlist $shifter] $shifter ${name}_shifter]

    set out [list "* slice_write  write and D path of $bit at $corner"]
    lappend out "* Written by ocodacsizer from $slice."
    lappend out {*}[::ocodacsizer::char::modelLines [dict get $spec kit] $setting]
    lappend out ".temp [dict get $setting temp]"
    lappend out ".param vdd=[dict get $setting vdd] vccd=[dict get $setting params vccd]"
    lappend out ".include $slice"
    if {$leaves ne ""} {
        lappend out ".include $leaves"
    }
    lappend out ""

    lappend out "* LOAD shifter of the schematic"
    lappend out ".subckt $copy [join [dict get $source ports]]"
    foreach card [dict get $source cards] {
        lappend out [lindex $card 1]
    }
    lappend out ".ends $copy" ""

    lappend out "* supplies and pins"
    lappend out "VVDDA vdda 0 {vdd}" "VVCCD vccd 0 {vccd}"
    lappend out "VLOAD load 0 [Pwl $sliceLoad]" "VD d 0 [Pwl $sliceD]" ""

    lappend out "* LOAD shifter and slice"
    lappend out [InstanceCard XLOAD [dict replace $source name $copy] \
            {IN load OUT l OUTB lb VCCD vccd VDDA vdda VSS 0} "${name}_shifter in $shifter"]
    lappend out [instance XBIT $slice $bit {D d L l LB lb Q q QB qb VCCD vccd VDDA vdda VSS 0}]
    lappend out ""

    lappend out ".control"
    lappend out "stop after $stepLimit"
    lappend out [format "tran %gn %gn 0 %gn" $sliceStep $sliceStop $sliceMaxStep]
    lappend out "set wr_singlescale"
    lappend out "wrdata $file v(d) v(xbit.[string tolower $probeNet]) v(q)"
    lappend out ".endc" ".end" ""
    return [join $out \n]
}

# Reads and windows of the slice bench
proc ::ocodacsizer::cellcheck::sliceReads {} {
    variable sliceReads
    variable sliceWindows
    return [dict create reads $sliceReads windows $sliceWindows]
}

# Faults of Q in the rows of slice.txt (time, D, probe, Q) against VDDA/2:
# a read or a window extreme that lies less than levelMargin of VDDA on the
# right side of it. An empty list is a pass.
proc ::ocodacsizer::cellcheck::sliceFaults {rows vdda} {
    variable sliceReads
    variable sliceWindows
    set times [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row 3}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set faults {}

    foreach read $sliceReads {
        lassign $read name instant level
        set time [expr {$instant * 1e-9}]
        if {$time < $first || $time > $last} {
            error "slice read $name at $instant ns lies outside the run"
        }
        set value [::ocodacsizer::measure::interpolate $times $values $time]
        set fault [LevelFault $value $vdda $level]
        if {$fault ne ""} {
            lappend faults "$name at $instant ns: $fault"
        }
    }

    foreach window $sliceWindows {
        lassign $window name from to level
        set worst ""
        foreach time $times value $values {
            if {$time < $from * 1e-9 || $time > $to * 1e-9} {
                continue
            }
            if {$worst eq "" || ($level ? $value < $worst : $value > $worst)} {
                set worst $value
            }
        }
        if {$worst eq ""} {
            error "slice window $name from $from to $to ns holds no sample"
        }
        set fault [LevelFault $worst $vdda $level]
        if {$fault ne ""} {
            lappend faults "$name from $from to $to ns: $fault"
        }
    }
    return $faults
}

proc ::ocodacsizer::cellcheck::LevelFault {value vdda level} {
    variable levelMargin
    set fraction [expr {$value / double($vdda)}]
    if {$level && $fraction < 0.5 + $levelMargin} {
        return [format "Q at %.3f of VDDA, not above %.2f" $fraction [expr {0.5 + $levelMargin}]]
    }
    if {!$level && $fraction > 0.5 - $levelMargin} {
        return [format "Q at %.3f of VDDA, not below %.2f" $fraction [expr {0.5 - $levelMargin}]]
    }
    return ""
}

# ------------------------------------------------------------------------------
# Path delay
# ------------------------------------------------------------------------------

# Mean of delays, each from a pin crossing half VCCD to a node crossing
# half VDDA, as the load-timing bench takes the code paths. pairs holds
# {pin node direction pinDirection} by column of rows.
proc ::ocodacsizer::cellcheck::pathDelay {rows vccd vdda pairs} {
    if {![llength $pairs] || [llength $pairs] % 4} {
        error "path pairs '$pairs' are not {pin node direction pinDirection} groups"
    }
    set times [lmap row $rows {lindex $row 0}]
    set total 0.0
    foreach {pin node direction pinDirection} $pairs {
        set from [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row $pin}] [expr {$vccd / 2.0}] $pinDirection 0]
        if {$from eq ""} {
            error "column $pin never crosses half VCCD ($pinDirection)"
        }
        set to [::ocodacsizer::measure::crossing $times [lmap row $rows {lindex $row $node}] [expr {$vdda / 2.0}] $direction $from]
        if {$to eq ""} {
            error "column $node never crosses half VDDA ($direction) after column $pin"
        }
        set total [expr {$total + $to - $from}]
    }
    return [expr {$total / ([llength $pairs] / 4)}]
}

# D path of the slice bench: D to the probe, rising and falling with LOAD
# high, mean
proc ::ocodacsizer::cellcheck::slicePath {rows vccd vdda} {
    return [pathDelay $rows $vccd $vdda {1 2 rise rise 1 2 fall fall}]
}
