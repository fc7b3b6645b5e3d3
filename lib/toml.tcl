# ------------------------------------------------------------------------------
# toml.tcl     reader for the TOML subset of limits files
# ------------------------------------------------------------------------------
#
# The locked limits files use plain keys, strings, numbers, booleans, inline
# tables, flat arrays, [table] and [[array of tables]]. Anything else is an
# error naming the file and line, so a file that this reader cannot follow
# never yields a partial dictionary.

package require Tcl 8.6
package provide ocodacsizer::toml 1.0

namespace eval ::ocodacsizer::toml {
    namespace export read parse
}

# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

proc ::ocodacsizer::toml::read {path} {
    if {![file isfile $path]} {
        error "limits file $path not found"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc ::ocodacsizer::toml::parse {text {source "(text)"}} {
    set result [dict create]
    set kinds [dict create]
    set section {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set body [string trim [StripComment $line]]
        if {$body eq ""} {
            continue
        }
        set where "$source:$number"

        # array of tables
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $body -> name]} {
            if {[dict exists $kinds $name] && [dict get $kinds $name] ne "array"} {
                error "$where: \[\[$name\]\] reuses the key $name"
            }
            dict lappend result $name [dict create]
            dict set kinds $name array
            set section [list array $name]
            continue
        }

        # plain table
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $body -> name]} {
            if {[dict exists $kinds $name]} {
                error "$where: table \[$name\] reuses the key $name"
            }
            dict set result $name [dict create]
            dict set kinds $name table
            set section [list table $name]
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $body -> key valueText]} {
            error "$where: cannot read line: [string trim $line]"
        }
        lassign [Value $valueText 0 $where] value next
        if {[string trim [string range $valueText $next end]] ne ""} {
            error "$where: text after value: [string trim $line]"
        }

        switch -- [lindex $section 0] {
            "" {
                if {[dict exists $kinds $key]} {
                    error "$where: key $key given twice"
                }
                dict set result $key $value
                dict set kinds $key value
            }
            table {
                set name [lindex $section 1]
                if {[dict exists $result $name $key]} {
                    error "$where: key $key given twice in \[$name\]"
                }
                dict set result $name $key $value
            }
            array {
                set name [lindex $section 1]
                set entries [dict get $result $name]
                set last [lindex $entries end]
                if {[dict exists $last $key]} {
                    error "$where: key $key given twice in \[\[$name\]\]"
                }
                dict set last $key $value
                lset entries end $last
                dict set result $name $entries
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Drops a trailing comment, leaving any '#' inside a string.
proc ::ocodacsizer::toml::StripComment {line} {
    set inString 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$inString} {
            if {$char eq "\\"} {
                incr i
            } elseif {$char eq "\""} {
                set inString 0
            }
        } elseif {$char eq "\""} {
            set inString 1
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# Reads one value from position start; returns the value and the next position.
proc ::ocodacsizer::toml::Value {text start where} {
    set start [SkipSpace $text $start]
    set char [string index $text $start]

    # string
    if {$char eq "\""} {
        set out ""
        set length [string length $text]
        for {set i [expr {$start + 1}]} {$i < $length} {incr i} {
            set c [string index $text $i]
            if {$c eq "\\"} {
                incr i
                set escaped [string index $text $i]
                switch -- $escaped {
                    n       {append out \n}
                    t       {append out \t}
                    \"      {append out \"}
                    \\      {append out \\}
                    default {error "$where: unknown escape \\$escaped"}
                }
            } elseif {$c eq "\""} {
                return [list $out [expr {$i + 1}]]
            } else {
                append out $c
            }
        }
        error "$where: string not closed"
    }

    # inline table
    if {$char eq "\{"} {
        set table [dict create]
        set i [SkipSpace $text [expr {$start + 1}]]
        if {[string index $text $i] eq "\}"} {
            return [list $table [expr {$i + 1}]]
        }
        while 1 {
            set i [SkipSpace $text $i]
            if {![regexp -start $i -indices {\A([A-Za-z0-9_-]+)\s*=} $text match keyRange]} {
                error "$where: cannot read inline table"
            }
            set key [string range $text {*}$keyRange]
            lassign [Value $text [expr {[lindex $match 1] + 1}] $where] value i
            if {[dict exists $table $key]} {
                error "$where: key $key given twice in inline table"
            }
            dict set table $key $value
            set i [SkipSpace $text $i]
            set c [string index $text $i]
            if {$c eq ","} {
                incr i
            } elseif {$c eq "\}"} {
                return [list $table [expr {$i + 1}]]
            } else {
                error "$where: inline table not closed"
            }
        }
    }

    # array
    if {$char eq "\["} {
        set items {}
        set i [SkipSpace $text [expr {$start + 1}]]
        if {[string index $text $i] eq "\]"} {
            return [list $items [expr {$i + 1}]]
        }
        while 1 {
            lassign [Value $text $i $where] value i
            lappend items $value
            set i [SkipSpace $text $i]
            set c [string index $text $i]
            if {$c eq ","} {
                set i [SkipSpace $text [expr {$i + 1}]]
                if {[string index $text $i] eq "\]"} {
                    return [list $items [expr {$i + 1}]]
                }
            } elseif {$c eq "\]"} {
                return [list $items [expr {$i + 1}]]
            } else {
                error "$where: array not closed"
            }
        }
    }

    # boolean
    foreach word {true false} {
        if {[string range $text $start [expr {$start + [string length $word] - 1}]] eq $word} {
            set after [string index $text [expr {$start + [string length $word]}]]
            if {![string match {[A-Za-z0-9_]} $after]} {
                return [list [expr {$word eq "true"}] [expr {$start + [string length $word]}]]
            }
        }
    }

    # number
    if {[regexp -start $start -indices {\A[+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?} $text match]} {
        set number [string map {_ ""} [string range $text {*}$match]]
        set after [string index $text [expr {[lindex $match 1] + 1}]]
        if {[string match {[A-Za-z0-9_.]} $after]} {
            error "$where: cannot read number"
        }
        return [list $number [expr {[lindex $match 1] + 1}]]
    }

    error "$where: cannot read value"
}

proc ::ocodacsizer::toml::SkipSpace {text i} {
    while {[string is space -strict [string index $text $i]]} {
        incr i
    }
    return $i
}
