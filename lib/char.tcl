# ------------------------------------------------------------------------------
# char.tcl     device characterisation of the kit in ngspice
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require ocodacsizer::spec
package require ocodacsizer::spicerun
package provide ocodacsizer::char 1.0

namespace eval ::ocodacsizer::char {
    namespace export decks reduce fitLine fitSquare fitMismatch spread ends modelLines \
            library write load value

    # sizes that the decks in char/ hold
    variable resLengths   {1 2 4}
    variable switchWidths {0.5 1 2 4}
    variable switchLength 0.5
    variable tapSteps     10
    variable qinjSteps    {0 5 10}
    variable mimSides     {5 10 20}

    # drive devices of drive.sp: name {coefficient device width length}
    variable drives {
        ng5 {idrive      nfet_g5v0d10v5 1 0.5}
        pg5 {idrive      pfet_g5v0d10v5 1 0.5}
        nl5 {idriveLogic nfet_g5v0d10v5 1 0.5}
        n18 {idrive      nfet_01v8      1 0.15}
        p18 {idrive      pfet_01v8      1 0.15}
    }

    # drive.sp moves the temperature, so it runs last
    variable cornerFragments {res_dc switch_ron switch_qinj switch_cap mim_cap drive}
    variable mismatchCount 1000
    variable firstSeed     101

    # transient steps allowed to a run before it is stopped
    variable stepLimit 20000

    variable units {
        rdc         ohm
        rbody       ohm/um
        rsheet      ohm/sq
        rhead       ohm
        rbodyRatio  {}
        rheadRatio  {}
        rmean       ohm
        rsigma      {}
        amatch      {body um, head sqrt(um)}
        ron         ohm
        ronSlope    ohm
        qinj        C
        qinjIntegral C
        cgate       F/um
        cjunction   F/um
        idrive      A/um
        idriveLogic A/um
        cmim        F
        cmimArea    F/um2
        cmimEdge    um
    }
}

# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

# Width as the decks spell it in names: 0.5 -> 0p5, 2.85 -> 2p85
proc ::ocodacsizer::char::Tag {number} {
    return [string map {. p} [format %g $number]]
}

proc ::ocodacsizer::char::Key {number} {
    return [format %g $number]
}

# Six significant digits, as ngspice prints them
proc ::ocodacsizer::char::Round {number} {
    return [format %.6g $number]
}

proc ::ocodacsizer::char::Size {width length} {
    return "[format %g $width]x[format %g $length]"
}

proc ::ocodacsizer::char::ResWidths {} {
    return [dict keys $::ocodacsizer::spec::drawnWidths]
}

# ------------------------------------------------------------------------------
# Corners and supply ends
# ------------------------------------------------------------------------------

# Least and greatest VDDA, VCCD and temperature over the corners, and VDDA of
# the typical corner.
proc ::ocodacsizer::char::ends {spec} {
    set corners [dict get $spec corners]
    if {![dict size $corners]} {
        error "the specification has no corners"
    }
    set vdda {}
    set vccd {}
    set temp {}
    dict for {name corner} $corners {
        lappend vdda [dict get $corner vdd]
        lappend temp [dict get $corner temp]
        if {![dict exists $corner params vccd]} {
            error "corner $name has no vccd parameter"
        }
        lappend vccd [dict get $corner params vccd]
    }
    foreach name {vdda vccd temp} {
        foreach value [set $name] {
            if {![string is double -strict $value]} {
                error "corner value $name = '$value' is not a number"
            }
        }
    }
    return [dict create \
        vdda [list [tcl::mathfunc::min {*}$vdda] [tcl::mathfunc::max {*}$vdda]] \
        vccd [list [tcl::mathfunc::min {*}$vccd] [tcl::mathfunc::max {*}$vccd]] \
        temp [list [tcl::mathfunc::min {*}$temp] [tcl::mathfunc::max {*}$temp]] \
        vddaNominal [dict get $corners tt vdd]]
}

# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------

proc ::ocodacsizer::char::library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "kit '$kit' has no model library $path"
    }
    return $path
}

# Cards of one section of a model library, with whole include paths and the
# sections it calls written out.
proc ::ocodacsizer::char::Section {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -- "^\\.lib [string map {. \\.} $name]\\s*\$" $text]} {
        error "model library $path has no section $name"
    }
    set inside 0
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [regexp -- "^\\.lib $name\$" $line]
            continue
        }
        if {[string match ".endl*" $line]} {
            break
        }
        set words [lmap word [split $line] {string trim $word {"'}}]
        set words [lsearch -all -inline -not -exact $words ""]
        switch -glob -- $line {
            ".lib *"     {lappend cards {*}[Section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]}
            ".include *" {lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"}
            ".*"         {lappend cards $line}
        }
    }
    return $cards
}

# Model cards of a corner. The kit pairs its resistor and capacitor corners
# with typical devices only, so a corner with res and cap of low or high
# takes its device section and swaps the passive files in.
proc ::ocodacsizer::char::modelLines {kit corner {mismatch 0}} {
    set library [library $kit]
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name]: process '$process' is not tt, ss, ff, sf or fs"
    }
    set cards [Section $library [expr {$mismatch ? "${process}_mm" : $process}]]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    if {$res ne "typ" || $cap ne "typ"} {
        if {$res ni {low high} || $cap ni {low high}} {
            error "corner [dict get $corner name]: res '$res' and cap '$cap' must both be low or high"
        }
        set swapped {}
        set count 0
        foreach card $cards {
            set new [string map [list parameters_res_nom parameters_res_$res \
                    parameters_cap_nom parameters_cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $card]
            if {$new ne $card} {
                incr count
                set file [lindex $new 1]
                if {![file isfile $file]} {
                    error "corner [dict get $corner name]: kit file $file not found"
                }
            }
            lappend swapped $new
        }
        if {$count < 3} {
            error "corner [dict get $corner name]: section $process names no passive corner to replace"
        }
        set cards $swapped
    }
    return $cards
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc ::ocodacsizer::char::Fragment {root name} {
    set path [file join $root char $name.sp]
    if {![file isfile $path]} {
        error "deck $path not found"
    }
    return $path
}

proc ::ocodacsizer::char::Params {parameters} {
    set text ""
    foreach {name value} $parameters {
        append text " $name=$value"
    }
    return [list ".param$text" ".csparam$text"]
}

# Returns the runs of a characterisation: a dictionary of run name and deck
# text, one run per corner and one mismatch run per resistor size.
proc ::ocodacsizer::char::decks {spec root} {
    variable cornerFragments
    variable resLengths
    variable mismatchCount
    variable firstSeed
    variable stepLimit

    set kit [dict get $spec kit]
    set ends [ends $spec]
    set vrefh [dict get $spec vrefh]
    set jobs [dict create]

    # corner runs
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        set lines [list "* char_$name  [dict get $spec kit] characterisation at corner $name"]
        lappend lines {*}[modelLines $kit $corner]
        lappend lines ".temp [dict get $corner temp]"
        lappend lines {*}[Params [list \
            vdda [dict get $corner vdd] vccd [dict get $corner params vccd] vrefh $vrefh \
            vdda_nom [dict get $ends vddaNominal] \
            vdda_low [lindex [dict get $ends vdda] 0] vdda_high [lindex [dict get $ends vdda] 1] \
            vccd_low [lindex [dict get $ends vccd] 0] vccd_high [lindex [dict get $ends vccd] 1] \
            temp_low [lindex [dict get $ends temp] 0] temp_high [lindex [dict get $ends temp] 1] \
            temp_corner [dict get $corner temp] step_limit $stepLimit]]
        foreach fragment $cornerFragments {
            lappend lines ".include [Fragment $root $fragment]"
        }
        lappend lines ".end" ""
        dict set jobs char_$name [join $lines \n]
    }

    # mismatch runs at the typical corner
    set typical [dict get $spec corners tt]
    dict set typical name tt
    set seed $firstSeed
    foreach width [ResWidths] {
        foreach length $resLengths {
            set name "mm_[Tag $width]_[Tag $length]"
            set lines [list "* $name  [dict get $spec kit] mismatch of $mismatchCount res_high_po [Size $width $length] at tt"]
            lappend lines {*}[modelLines $kit $typical 1]
            lappend lines ".option seed=$seed"
            lappend lines ".temp [dict get $typical temp]"
            lappend lines {*}[Params [list unit_w $width unit_l $length]]
            lappend lines ".include [Fragment $root res_mismatch]"
            lappend lines ".end" ""
            dict set jobs $name [join $lines \n]
            incr seed
        }
    }
    return $jobs
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# Least-squares line through {x y} points; returns {slope intercept}.
proc ::ocodacsizer::char::fitLine {points} {
    set xs [lsort -unique -real [lmap point $points {lindex $point 0}]]
    if {[llength $xs] < 2} {
        error "a line fit needs points at two or more lengths, got [llength $xs]"
    }
    set points [lsort -real -index 0 [lsort -real -index 1 $points]]
    set count [llength $points]
    set sumX 0.0
    set sumY 0.0
    foreach point $points {
        lassign $point x y
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

# Area capacitance and side growth of squares, C = A (side + g)^2, from
# {side C} points. The root of C is a line of slope sqrt(A) and intercept
# sqrt(A) g. Returns {A g} in F/um2 and um.
proc ::ocodacsizer::char::fitSquare {points} {
    set roots {}
    foreach point $points {
        lassign $point side farad
        if {[llength $point] != 2 || ![string is double -strict $side] || ![string is double -strict $farad]
                || !($farad > 0)} {
            error "square point '$point' is not {side C} with C above 0"
        }
        lappend roots [list $side [expr {sqrt($farad)}]]
    }
    lassign [fitLine $roots] slope intercept
    if {!($slope > 0)} {
        error "a square fit gives a slope of $slope in sqrt(F)/um, which must be above 0"
    }
    return [list [expr {$slope ** 2}] [expr {$intercept / $slope}]]
}

# Mean and relative sample spread of a list of values.
proc ::ocodacsizer::char::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two or more values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    if {$mean == 0} {
        error "a relative spread needs a mean other than 0"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1)) / abs($mean)}]]
}

# Fits the relative spread of a unit,
#   sigma^2 = A_body^2 (R_body/R)^2 / (W L) + A_head^2 (R_head/R)^2 / W,
# to points {width length rBody rHead sigma}, each weighted by its own
# sigma^2 so that narrow and wide units count alike. Returns
# {A_body A_head} in um and sqrt(um).
proc ::ocodacsizer::char::fitMismatch {points} {
    set shapes {}
    foreach point $points {
        if {[llength $point] != 5} {
            error "mismatch point '$point' is not {width length rBody rHead sigma}"
        }
        foreach value $point {
            if {![string is double -strict $value] || !($value > 0)} {
                error "mismatch point '$point' holds a value that is not above 0"
            }
        }
        lappend shapes [format %.6g [expr {([lindex $point 2] / [lindex $point 3]) ** 2 / [lindex $point 1]}]]
    }
    if {[llength [lsort -unique -real $shapes]] < 2} {
        error "a mismatch fit needs sizes of two or more body-to-head shapes, got [llength [lsort -unique $shapes]]"
    }

    # normal equations of 1 = a x1/s^2 + b x2/s^2
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set t1 0.0
    set t2 0.0
    foreach point [lsort -real -index 4 [lsort -real -index 1 [lsort -real -index 0 $points]]] {
        lassign $point width length rBody rHead sigma
        set total [expr {$rBody + $rHead}]
        set x1 [expr {($rBody / $total) ** 2 / ($width * $length) / $sigma ** 2}]
        set x2 [expr {($rHead / $total) ** 2 / $width / $sigma ** 2}]
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set t1 [expr {$t1 + $x1}]
        set t2 [expr {$t2 + $x2}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    set bodySquare [expr {($t1 * $s22 - $t2 * $s12) / $determinant}]
    set headSquare [expr {($s11 * $t2 - $s12 * $t1) / $determinant}]
    if {$bodySquare <= 0 || $headSquare <= 0} {
        error [format "mismatch fit gives a body term squared of %.3g and a head term squared of %.3g; both must be above 0" \
                $bodySquare $headSquare]
    }
    return [list [expr {sqrt($bodySquare)}] [expr {sqrt($headSquare)}]]
}

# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

proc ::ocodacsizer::char::Figure {figures run name} {
    if {![dict exists $figures $run]} {
        error "run $run has no log"
    }
    if {![dict exists $figures $run $name]} {
        error "deck $run printed no $name"
    }
    return [dict get $figures $run $name]
}

# Turns the logs of the runs into the coefficient dictionary.
proc ::ocodacsizer::char::reduce {spec logs} {
    variable resLengths
    variable switchWidths
    variable switchLength
    variable tapSteps
    variable qinjSteps
    variable drives
    variable mimSides
    variable mismatchCount

    set figures [dict create]
    dict for {run text} $logs {
        dict set figures $run [::ocodacsizer::spicerun::parse $run $text]
    }
    set ends [ends $spec]
    set vrefh [dict get $spec vrefh]
    set nominal [Key [dict get $ends vddaNominal]]
    set switches {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
    set result [dict create]

    dict for {corner setting} [dict get $spec corners] {
        set run char_$corner
        set supplies [list nom $nominal corner [Key [dict get $setting vdd]]]

        # resistance against length
        foreach width [ResWidths] {
            set points {}
            foreach length $resLengths {
                set ohm [Figure $figures $run "rdc_[Tag $width]_[Tag $length]"]
                dict set result rdc res_high_po [Size $width $length] $corner $ohm
                lappend points [list $length $ohm]
            }
            lassign [fitLine $points] slope intercept
            dict set result rbody res_high_po [Key $width] $corner [Round $slope]
            dict set result rsheet res_high_po [Key $width] $corner [Round [expr {$slope * $width}]]
            dict set result rhead res_high_po [Key $width] $corner [Round $intercept]
        }

        # switch on-resistance
        foreach {tag device} $switches {
            foreach width $switchWidths {
                set size [Size $width $switchLength]
                foreach {supply vdda} $supplies {
                    for {set step 0} {$step <= $tapSteps} {incr step} {
                        set tap [Key [expr {$step * $vrefh / $tapSteps}]]
                        dict set result ron $device $size $corner $vdda $tap \
                                [Figure $figures $run "ron_${tag}_w[Tag $width]_g${supply}_t$step"]
                    }
                }
            }
        }
        set half [Key [expr {$vrefh / 2}]]
        dict set result ronSlope nfet_g5v0d10v5 [Size 1 $switchLength] $corner \
                [Key [dict get $setting vdd]] $half [Figure $figures $run ronslope_n_w1_gcorner_t5]

        # charge injection
        foreach {tag device} $switches {
            foreach width $switchWidths {
                set size [Size $width $switchLength]
                foreach {supply vdda} $supplies {
                    foreach step $qinjSteps {
                        set tap [Key [expr {$step * $vrefh / $tapSteps}]]
                        set suffix "${tag}_w[Tag $width]_g${supply}_t$step"
                        dict set result qinj $device $size $corner $vdda $tap [Figure $figures $run qinj_$suffix]
                        dict set result qinjIntegral $device $size $corner $vdda $tap [Figure $figures $run qint_$suffix]
                    }
                }
            }
        }

        # capacitance per um
        foreach {tag device} $switches {
            foreach width $switchWidths {
                set size [Size $width $switchLength]
                foreach {supply vdda} $supplies {
                    set suffix "${tag}_w[Tag $width]_g$supply"
                    dict set result cgate $device $size $corner $vdda \
                            [Round [expr {[Figure $figures $run cgate_$suffix] / $width}]]
                    dict set result cjunction $device $size $corner $vdda \
                            [Round [expr {[Figure $figures $run cjunc_$suffix] / $width}]]
                }
            }
        }
        foreach {tag device} {n18 nfet_01v8 p18 pfet_01v8} {
            lassign [dict get $drives $tag] name device width length
            dict set result cgate $device [Size $width $length] $corner [Key [dict get $setting params vccd]] \
                    [Round [expr {[Figure $figures $run cgate_$tag] / $width}]]
        }

        # MIM capacitor
        set points {}
        foreach side $mimSides {
            set farad [Figure $figures $run cmim_s[Tag $side]]
            dict set result cmim cap_mim_m3_1 [Size $side $side] $corner $farad
            lappend points [list $side $farad]
        }
        lassign [fitSquare $points] area edge
        dict set result cmimArea cap_mim_m3_1 fit $corner [Round $area]
        dict set result cmimEdge cap_mim_m3_1 fit $corner [Round $edge]

        # drive currents, keyed by process section
        set section [dict get $setting process]
        dict for {tag drive} $drives {
            lassign $drive name device width length
            foreach t {0 1} {
                foreach c {0 1} {
                    foreach a {0 1} {
                        set current [Figure $figures $run "idrive_${tag}_t${t}_c${c}_a$a"]
                        if {$current <= 0} {
                            error "deck $run: idrive_${tag}_t${t}_c${c}_a$a = $current, a drive current must be above 0"
                        }
                        dict set result $name $device [Size $width $length] $section \
                                [Key [lindex [dict get $ends temp] $t]] \
                                [Key [lindex [dict get $ends vccd] $c]] \
                                [Key [lindex [dict get $ends vdda] $a]] \
                                [Round [expr {$current / $width}]]
                    }
                }
            }
        }
    }

    # corner ratios of the resistor
    foreach width [ResWidths] {
        set key [Key $width]
        dict for {corner setting} [dict get $spec corners] {
            foreach {ratio name} {rbodyRatio rbody rheadRatio rhead} {
                dict set result $ratio res_high_po $key $corner \
                        [Round [expr {[dict get $result $name res_high_po $key $corner] / [dict get $result $name res_high_po $key tt]}]]
            }
        }
    }

    # mismatch
    set points {}
    foreach width [ResWidths] {
        foreach length $resLengths {
            set run "mm_[Tag $width]_[Tag $length]"
            set values {}
            for {set index 0} {$index < $mismatchCount} {incr index} {
                lappend values [Figure $figures $run [format rmm_%03d $index]]
            }
            lassign [spread $values] mean sigma
            set size [Size $width $length]
            dict set result rmean res_high_po $size tt [Round $mean]
            dict set result rsigma res_high_po $size tt [Round $sigma]
            lappend points [list $width $length \
                    [expr {[dict get $result rbody res_high_po [Key $width] tt] * $length}] \
                    [dict get $result rhead res_high_po [Key $width] tt] $sigma]
        }
    }
    lassign [fitMismatch $points] body head
    dict set result amatch res_high_po body tt [Round $body]
    dict set result amatch res_high_po head tt [Round $head]
    return $result
}

# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

proc ::ocodacsizer::char::write {path spec stamp coefficients} {
    variable units
    set lines {}
    lappend lines "# [string repeat - 78]"
    lappend lines [format "# %-18s measured device coefficients of %s" [file tail $path] [dict get $spec kit]]
    lappend lines "# [string repeat - 78]"
    lappend lines "# Generated by ocodacsizer characterise from the decks in char/. Not edited."
    lappend lines ""
    lappend lines "set char \{"
    lappend lines "    stamp [list $stamp]"
    lappend lines "    units [list [string trim [regsub -all {\s+} $units " "]]]"
    set corners [dict create]
    dict for {name corner} [dict get $spec corners] {
        dict set corners $name [dict create process [dict get $corner process] \
                res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}] \
                cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}] \
                temp [dict get $corner temp] vdda [dict get $corner vdd] vccd [dict get $corner params vccd]]
    }
    lappend lines "    corners [list $corners]"
    lappend lines "    ends [list [ends $spec]]"
    lappend lines "    coefficients \{"
    dict for {coefficient devices} $coefficients {
        lappend lines "        $coefficient \{"
        dict for {device sizes} $devices {
            lappend lines "            $device \{"
            dict for {size leaf} $sizes {
                lappend lines "                [list $size] [list $leaf]"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    lappend lines "\}"
    lappend lines ""
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Reads a coefficient file and returns its dictionary.
proc ::ocodacsizer::char::load {path} {
    set char [::ocodacsizer::spec::readDictionary $path char "characterisation file" " (make char writes it)"]
    foreach key {stamp corners ends coefficients} {
        if {![dict exists $char $key]} {
            error "characterisation file $path: no entry $key"
        }
    }
    return $char
}

# One coefficient: value char rsheet res_high_po 2.85 tt, with further keys
# for the curves (supply, tap).
proc ::ocodacsizer::char::value {char coefficient device size corner args} {
    if {[string is double -strict $size]} {
        set size [Key $size]
    }
    set path [list coefficients $coefficient $device $size $corner]
    foreach key $args {
        lappend path [expr {[string is double -strict $key] ? [Key $key] : $key}]
    }
    set have {}
    foreach key $path {
        lappend have $key
        if {![dict exists $char {*}$have]} {
            error "characterisation has no [join [lrange $path 1 end] { }] ([lindex $have end] is missing)"
        }
    }
    return [dict get $char {*}$path]
}
