# ------------------------------------------------------------------------------
# budget.tcl     reference noise and jitter budget of the interface
# ------------------------------------------------------------------------------
#
# The budget follows "A Micropower ΔΣ-Based Interface ASIC for a Capacitive
# 3-Axis Micro-Accelerometer", section II. Every figure is computed from the
# inputs below, so a later figure that borrows from it traces back here.

package require Tcl 8.6
package provide ocodacsizer::budget 1.0

namespace eval ::ocodacsizer::budget {
    namespace export defaults compute mode table

    # interface defaults
    variable defaults [dict create \
        range      0.080 \
        bits       12 \
        bandwidths {1 25} \
        nyquist    {1024 12800} \
        share      0.5 \
        jitterBits 16]
}

proc ::ocodacsizer::budget::defaults {} {
    variable defaults
    return $defaults
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc ::ocodacsizer::budget::Positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} good] || !$good} {
        error "budget input $name = '$value', must be a number above 0"
    }
}

proc ::ocodacsizer::budget::Whole {name value least greatest} {
    if {![string is entier -strict $value] || $value < $least || $value > $greatest} {
        error "budget input $name = '$value', must be a whole number from $least to $greatest"
    }
}

# Fills missing inputs with the interface's and refuses anything else.
proc ::ocodacsizer::budget::Inputs {inputs} {
    variable defaults
    if {[catch {dict size $inputs}]} {
        error "budget inputs are not a dictionary"
    }
    dict for {name value} $inputs {
        if {![dict exists $defaults $name]} {
            error "budget input '$name' is unknown (known: [dict keys $defaults])"
        }
    }
    set inputs [dict merge $defaults $inputs]

    Positive range [dict get $inputs range]
    Whole bits [dict get $inputs bits] 1 32
    Whole jitterBits [dict get $inputs jitterBits] 1 32
    set share [dict get $inputs share]
    if {![string is double -strict $share] || [catch {expr {$share > 0 && $share <= 1}} good] || !$good} {
        error "budget input share = '$share', must be a fraction above 0 and at most 1"
    }

    set bandwidths [dict get $inputs bandwidths]
    set nyquist [dict get $inputs nyquist]
    if {[catch {llength $bandwidths}] || [catch {llength $nyquist}]} {
        error "budget inputs bandwidths and nyquist must be lists"
    }
    if {[llength $bandwidths] == 0 || [llength $bandwidths] != [llength $nyquist]} {
        error "budget inputs bandwidths ($bandwidths) and nyquist ($nyquist) must be lists of one length, one entry a mode"
    }
    foreach bandwidth $bandwidths limit $nyquist {
        Positive "bandwidths entry" $bandwidth
        Positive "nyquist entry" $limit
        if {$limit <= $bandwidth} {
            error "budget inputs: Nyquist bandwidth $limit Hz does not exceed the signal bandwidth $bandwidth Hz"
        }
    }
    if {[llength [lsort -unique -real $bandwidths]] != [llength $bandwidths]} {
        error "budget input bandwidths ($bandwidths) names a mode twice"
    }
    return $inputs
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Returns the budget in SI units: halfLsb (V), and under modes, keyed by the
# signal bandwidth in Hz, the allowed noise density (V/rtHz), the reference's
# rms noise over its Nyquist bandwidth (V), the jitter limit (s) and the SNR
# that sets it (dB).
proc ::ocodacsizer::budget::compute {{inputs {}}} {
    set inputs [Inputs $inputs]
    set pi [expr {acos(-1)}]

    set halfLsb [expr {[dict get $inputs range] / 2.0 ** ([dict get $inputs bits] + 1)}]
    set snr [expr {20.0 * log10(2.0 ** [dict get $inputs jitterBits])}]

    set modes [dict create]
    foreach bandwidth [dict get $inputs bandwidths] nyquist [dict get $inputs nyquist] {
        set density [expr {$halfLsb / sqrt($bandwidth)}]

        # White noise at the full density, of which the reference takes its
        # share of the power over the Nyquist bandwidth.
        set rms [expr {$density * sqrt([dict get $inputs share] * $nyquist)}]

        # SNR = -20 log(2 pi f dt) solved for dt at the mode's top frequency
        set jitter [expr {10.0 ** (-$snr / 20.0) / (2.0 * $pi * $bandwidth)}]

        dict set modes [expr {double($bandwidth)}] [dict create \
            bandwidth $bandwidth nyquist $nyquist \
            density $density rms $rms jitter $jitter snr $snr]
    }
    return [dict create inputs $inputs halfLsb $halfLsb modes $modes]
}

# Figure of one mode, picked by its signal bandwidth in Hz.
proc ::ocodacsizer::budget::mode {budget bandwidth figure} {
    set key [expr {double($bandwidth)}]
    if {![dict exists $budget modes $key]} {
        error "budget has no mode of $bandwidth Hz (modes: [dict keys [dict get $budget modes]])"
    }
    return [dict get $budget modes $key $figure]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc ::ocodacsizer::budget::table {budget} {
    set inputs [dict get $budget inputs]
    set lines {}
    lappend lines [format "%-20s %12.4g mV" "range" [expr {[dict get $inputs range] * 1e3}]]
    lappend lines [format "%-20s %12d" "bits" [dict get $inputs bits]]
    lappend lines [format "%-20s %12.4f uV" "half LSB" [expr {[dict get $budget halfLsb] * 1e6}]]
    lappend lines [format "%-20s %12.4g" "reference share" [dict get $inputs share]]
    lappend lines [format "%-20s %12d bits" "jitter resolution" [dict get $inputs jitterBits]]
    lappend lines ""
    set rowFormat "%10s %14s %18s %12s %14s"
    lappend lines [format $rowFormat "mode (Hz)" "Nyquist (Hz)" "density (uV/rtHz)" "rms (uV)" "jitter (ns)"]
    foreach key [lsort -real [dict keys [dict get $budget modes]]] {
        set mode [dict get $budget modes $key]
        lappend lines [format $rowFormat \
                [format %g [dict get $mode bandwidth]] [format %g [dict get $mode nyquist]] \
                [format %.4f [expr {[dict get $mode density] * 1e6}]] \
                [format %.2f [expr {[dict get $mode rms] * 1e6}]] \
                [format %.2f [expr {[dict get $mode jitter] * 1e9}]]]
    }
    return [join $lines \n]
}
