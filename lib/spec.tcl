# ------------------------------------------------------------------------------
# spec.tcl     DAC specification loader and checks
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::toml
package provide ocodacsizer::spec 1.0

namespace eval ::ocodacsizer::spec {
    namespace export load loadSizing withUnit readDictionary

    # res_high_po drawn widths (um) and their model suffixes
    variable drawnWidths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # kits whose device names the generators know
    variable knownKits {sky130A}

    # Unit length range and grid, um. Magic's res_high_po generator grows
    # the body by half the length each way from its centre on the 0.005 um
    # internal grid, so a length off the 0.01 um grid is drawn 0.005 um
    # longer than the netlist's.
    variable lengthRange {0.5 100.0}
    variable lengthGrid  0.01
    variable bitsRange   {4 10}
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

# Reads one dictionary variable from a Tcl file in a safe interpreter. what
# names the file in errors, missing is added to the not-found error.
proc ::ocodacsizer::spec::readDictionary {path variable what {missing ""}} {
    if {![file isfile $path]} {
        error "$what $path not found$missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        $sandbox eval $text
        if {![$sandbox eval [list info exists $variable]]} {
            error "sets no variable $variable"
        }
        set value [$sandbox eval [list set $variable]]
    } on error {message} {
        error "$what $path: [lindex [split $message \n] 0]"
    } finally {
        interp delete $sandbox
    }
    if {[catch {dict size $value}]} {
        error "$what $path: $variable is not a dictionary"
    }
    return $value
}

# Reads a specification file, checks it, and returns the dictionary with the
# locked limits and corners added.
proc ::ocodacsizer::spec::load {path root} {
    return [Check [readDictionary $path spec "specification file"] $path $root]
}

proc ::ocodacsizer::spec::Check {spec path root} {
    variable bitsRange

    foreach key {name kit bits vrefh limits} {
        if {![dict exists $spec $key]} {
            error "specification file $path: no entry $key"
        }
    }
    if {[dict exists $spec unit]} {
        error "specification file $path: unit is chosen by the sizing (ocodacsizer size), not given in the specification"
    }

    # name and kit
    set name [dict get $spec name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "specification file $path: name '$name' must be lower-case letters, digits and _"
    }
    CheckKit [dict get $spec kit] $path

    # resolution
    set bits [dict get $spec bits]
    lassign $bitsRange least greatest
    if {![string is entier -strict $bits] || $bits < $least || $bits > $greatest || $bits % 2} {
        error "specification file $path: bits = '$bits', must be an even whole number from $least to $greatest"
    }
    dict set spec rows    [expr {1 << ($bits / 2)}]
    dict set spec columns [expr {1 << ($bits / 2)}]
    dict set spec units   [expr {1 << $bits}]

    set vrefh [dict get $spec vrefh]
    if {![string is double -strict $vrefh] || $vrefh <= 0} {
        error "specification file $path: vrefh = '$vrefh', must be a voltage above 0"
    }

    # locked limits
    set limitsPath [dict get $spec limits]
    if {[file pathtype $limitsPath] ne "absolute"} {
        set limitsPath [file join $root $limitsPath]
    }
    set table [::ocodacsizer::toml::read $limitsPath]
    return [AddLimits $spec $table $limitsPath]
}

proc ::ocodacsizer::spec::CheckKit {kit path} {
    variable knownKits
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "specification file $path: kit '$kit' not found under $::env(PDK_ROOT)"
    }
    if {$kit ni $knownKits} {
        error "specification file $path: kit '$kit' is not one the generators know ($knownKits)"
    }
}

# ------------------------------------------------------------------------------
# Unit resistor
# ------------------------------------------------------------------------------

# Reads a sizing file and returns its dictionary.
proc ::ocodacsizer::spec::loadSizing {path} {
    set sizing [readDictionary $path sizing "sizing file" " (ocodacsizer size writes it)"]
    if {![dict exists $sizing unit]} {
        error "sizing file $path: no entry unit"
    }
    return $sizing
}

# Checks a unit from source against the kit's drawn widths and length grid;
# returns the spec with the unit and its model set.
proc ::ocodacsizer::spec::withUnit {spec unit source} {
    variable drawnWidths
    variable lengthRange
    variable lengthGrid

    if {[catch {dict size $unit}]} {
        error "$source: unit is not a dictionary"
    }
    foreach key {width length} {
        if {![dict exists $unit $key]} {
            error "$source: unit has no $key"
        }
    }

    # width
    set width [dict get $unit width]
    set suffix ""
    foreach {drawn name} $drawnWidths {
        if {[string is double -strict $width] && abs($width - $drawn) < 1e-9} {
            set suffix $name
        }
    }
    if {$suffix eq ""} {
        error "$source: unit width '$width' is not a drawn width of res_high_po ([dict keys $drawnWidths] um)"
    }

    # length
    set length [dict get $unit length]
    lassign $lengthRange least greatest
    if {![string is double -strict $length] || $length < $least || $length > $greatest} {
        error "$source: unit length '$length' must lie from $least to $greatest um"
    }
    if {abs(round($length / $lengthGrid) * $lengthGrid - $length) > 1e-9} {
        error "$source: unit length '$length' is off the $lengthGrid um grid"
    }

    dict set spec unit [dict create width $width length $length \
            model "sky130_fd_pr__res_high_po_$suffix"]
    return $spec
}

# ------------------------------------------------------------------------------
# Locked limits
# ------------------------------------------------------------------------------

proc ::ocodacsizer::spec::AddLimits {spec table limitsPath} {
    foreach key {kind corner spec} {
        if {![dict exists $table $key]} {
            error "limits file $limitsPath: no $key"
        }
    }
    if {[dict get $table kind] ne "analog"} {
        error "limits file $limitsPath: kind is '[dict get $table kind]', not analog"
    }

    set corners [dict create]
    foreach corner [dict get $table corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $limitsPath: a corner has no $key"
            }
        }
        set params {}
        if {[dict exists $corner params]} {
            set params [dict get $corner params]
        }
        if {[dict exists $params vrefh] && abs([dict get $params vrefh] - [dict get $spec vrefh]) > 1e-9} {
            error "limits file $limitsPath: corner [dict get $corner name] has vrefh [dict get $params vrefh], the specification [dict get $spec vrefh]"
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict exists $corners tt]} {
        error "limits file $limitsPath: no corner tt"
    }

    set limits [dict create]
    foreach row [dict get $table spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "limits file $limitsPath: a spec row has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "limits file $limitsPath: row [dict get $row name] has no min or max"
        }
        foreach bound {min max} {
            if {[dict exists $row $bound] && ![string is double -strict [dict get $row $bound]]} {
                error "limits file $limitsPath: row [dict get $row name] $bound is not a number"
            }
        }
        dict set limits [dict get $row name] $row
    }

    dict set spec corners $corners
    dict set spec limits  $limits
    dict set spec limitsFile $limitsPath
    return $spec
}
