# ------------------------------------------------------------------------------
# budget.test     regression of the interface's reference budget
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require ocodacsizer::budget
package require ocodacsizer::toml

set budget [::ocodacsizer::budget::compute]

proc figure {bandwidth name} {
    return [::ocodacsizer::budget::mode $::budget $bandwidth $name]
}

# 1 when value lies within tolerance of target, else both numbers
proc near {value target tolerance} {
    if {abs($value - $target) <= $tolerance} {
        return 1
    }
    return [list $value $target]
}

proc relative {value target} {
    return [near [expr {$value / $target}] 1.0 1e-9]
}

# ------------------------------------------------------------------------------
# Figures of the interface paper
# ------------------------------------------------------------------------------
# Values as printed in section II of the paper, each to its printed digits.

test budget-paper-half-lsb {half LSB is 9.77 uV} -body {
    near [expr {[dict get $budget halfLsb] * 1e6}] 9.77 0.005
} -result 1

# The paper's 1.954 is its rounded 9.77 over 5, not 1.9531 rounded.
test budget-paper-density {noise densities are 9.77 and 1.954 uV/rtHz} -body {
    list [near [expr {[figure 1 density] * 1e6}] 9.77 0.005] \
         [near [expr {[figure 25 density] * 1e6}] 1.954 0.001]
} -result {1 1}

test budget-paper-rms {reference rms noise is about 220 and 156 uV} -body {
    list [near [expr {[figure 1 rms] * 1e6}] 220 2.2] \
         [near [expr {[figure 25 rms] * 1e6}] 156 1.56]
} -result {1 1}

test budget-paper-jitter {jitter limits are 2.43 us and 97 ns} -body {
    list [near [expr {[figure 1 jitter] * 1e6}] 2.43 0.005] \
         [near [expr {[figure 25 jitter] * 1e9}] 97 0.5]
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand calculations written another way
# ------------------------------------------------------------------------------

test budget-hand-half-lsb {half LSB is one LSB of 80 mV over 4096 codes, halved} -body {
    set lsb [expr {0.080 / 4096}]
    relative [dict get $budget halfLsb] [expr {$lsb / 2}]
} -result 1

# The allowed density fills the signal band with exactly one half LSB rms.
test budget-hand-density {density squared over the signal band is the half LSB squared} -body {
    lmap bandwidth {1 25} {
        relative [expr {[figure $bandwidth density] ** 2 * $bandwidth}] [expr {[dict get $budget halfLsb] ** 2}]
    }
} -result {1 1}

# Trapezoid sum of the density squared over the Nyquist band, of which the
# reference takes half the power.
test budget-hand-rms-integral {rms noise equals the integral of the density squared} -body {
    lmap bandwidth {1 25} nyquist {1024 12800} {
        set white [list frequency [list expr [figure $bandwidth density]]]
        set steps 1000
        set width [expr {double($nyquist) / $steps}]
        set power 0.0
        for {set i 0} {$i < $steps} {incr i} {
            set low  [expr {[apply $white [expr {$i * $width}]] ** 2}]
            set high [expr {[apply $white [expr {($i + 1) * $width}]] ** 2}]
            set power [expr {$power + ($low + $high) / 2 * $width}]
        }
        relative [figure $bandwidth rms] [expr {sqrt(0.5 * $power)}]
    }
} -result {1 1}

test budget-hand-rms-density {rms noise is the density times the root of half the Nyquist band} -body {
    list [relative [figure 1 rms] [expr {9.765625e-6 * sqrt(512)}]] \
         [relative [figure 25 rms] [expr {1.953125e-6 * sqrt(6400)}]]
} -result {1 1}

# The jitter put back into SNR = -20 log(2 pi f dt) gives 16 bits of 6.02 dB.
test budget-hand-jitter {jitter limits give back an SNR of 96.33 dB} -body {
    set pi [expr {acos(-1)}]
    lmap bandwidth {1 25} {
        set snr [expr {-20 * log10(2 * $pi * $bandwidth * [figure $bandwidth jitter])}]
        near $snr [expr {16 * 20 * log10(2)}] 1e-9
    }
} -result {1 1}

test budget-hand-jitter-ratio {the 1 Hz jitter limit is 25 times the 25 Hz one} -body {
    relative [expr {[figure 1 jitter] / [figure 25 jitter]}] 25.0
} -result 1

# ------------------------------------------------------------------------------
# Mode order
# ------------------------------------------------------------------------------

test budget-order {modes given in either order give the same figures} -body {
    set reversed [::ocodacsizer::budget::compute {bandwidths {25 1} nyquist {12800 1024}}]
    set differ {}
    foreach bandwidth {1 25} {
        foreach name {bandwidth nyquist density rms jitter snr} {
            if {[figure $bandwidth $name] != [::ocodacsizer::budget::mode $reversed $bandwidth $name]} {
                lappend differ $bandwidth.$name
            }
        }
    }
    set differ
} -result {}

test budget-mode-absent {asking for a mode not in the budget fails} -body {
    figure 5 rms
} -returnCodes error -match glob -result {*no mode of 5 Hz*}

# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

# The locked noise row is the 25 Hz figure rounded to the microvolt.
test budget-noise-row {the noise row of the specification is the 25 Hz rms figure} -body {
    set table [::ocodacsizer::toml::read [file join $::projectRoot signoff rdac8.limits.toml]]
    foreach row [dict get $table spec] {
        if {[dict get $row name] eq "noise"} {
            set noise $row
        }
    }
    list [dict get $noise unit] [near [dict get $noise max] [expr {[figure 25 rms] * 1e6}] 0.5]
} -result {uV 1}

# ------------------------------------------------------------------------------
# Inputs past their range
# ------------------------------------------------------------------------------

foreach {name inputs message} {
    bits-zero       {bits 0}                        {*bits = '0'*}
    bits-negative   {bits -1}                       {*bits = '-1'*}
    bits-large      {bits 33}                       {*bits = '33'*}
    bits-fraction   {bits 12.5}                     {*bits = '12.5'*}
    bits-word       {bits twelve}                   {*bits = 'twelve'*}
    range-zero      {range 0}                       {*range = '0'*}
    range-negative  {range -1e-12}                  {*range = '-1e-12'*}
    range-word      {range 80mV}                    {*range = '80mV'*}
    range-infinite  {range Inf}                     {*range = 'Inf'*}
    band-zero       {bandwidths {0 25}}             {*bandwidths entry = '0'*}
    band-negative   {bandwidths {1 -25}}            {*bandwidths entry = '-25'*}
    nyquist-zero    {nyquist {1024 0}}              {*nyquist entry = '0'*}
    nyquist-below   {nyquist {1024 24.99}}          {*24.99 Hz does not exceed the signal bandwidth 25 Hz*}
    nyquist-short   {nyquist {1024}}                {*one length*}
    bands-empty     {bandwidths {} nyquist {}}      {*one length*}
    bands-twice     {bandwidths {25 25.0}}          {*names a mode twice*}
    share-zero      {share 0}                       {*share = '0'*}
    share-over      {share 1.000001}                {*share = '1.000001'*}
    share-nan       {share NaN}                     {*share = 'NaN'*}
    jitter-zero     {jitterBits 0}                  {*jitterBits = '0'*}
    unknown         {ranges 0.08}                   {*'ranges' is unknown*}
    garbled         {bits}                          {*not a dictionary*}
} {
    test budget-input-$name "budget input $name fails" -body {
        ::ocodacsizer::budget::compute $inputs
    } -returnCodes error -match glob -result $message
}

test budget-input-nyquist-equal {a Nyquist bandwidth equal to the signal bandwidth fails} -body {
    ::ocodacsizer::budget::compute {bandwidths {1 25} nyquist {1024 25}}
} -returnCodes error -match glob -result {*25 Hz does not exceed the signal bandwidth 25 Hz*}

test budget-input-edges {inputs at the edge of their range pass} -body {
    set edge [::ocodacsizer::budget::compute {bits 1 share 1 bandwidths {1} nyquist {1.001}}]
    dict size [dict get $edge modes]
} -result 1

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test budget-cli-table {ocodacsizer budget prints both modes} -body {
    lassign [runTool budget] code output errors
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(1|25)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> mode nyquist density rms jitter]} {
            lappend rows [list $mode $nyquist $density $rms $jitter]
        }
    }
    list $code $errors $rows
} -result {0 {} {{1 1024 9.7656 220.97 2428.51} {25 12800 1.9531 156.25 97.14}}}

test budget-cli-dict {ocodacsizer budget -dict prints the computed dictionary} -body {
    lassign [runTool budget -dict -bits 10] code output errors
    list $code [expr {[string trim $output] eq [::ocodacsizer::budget::compute {bits 10}]}]
} -result {0 1}

test budget-cli-garbled {a garbled budget input exits 1 with one line} -body {
    lassign [runTool budget -bits twelve] code output errors
    list $code $output [llength [split [string trimright $errors \n] \n]] \
         [string match "ocodacsizer: error: *bits = 'twelve'*" $errors]
} -result {1 {} 1 1}

test budget-cli-no-value {a budget option without a value exits 1} -body {
    lassign [runTool budget -range] code output errors
    list $code [string match "*option -range needs a value*" $errors]
} -result {1 1}

test budget-cli-unknown {an unknown budget option exits 1} -body {
    lassign [runTool budget -spec specs/rdac8.tcl] code output errors
    list $code [string match "*unknown budget option '-spec'*" $errors]
} -result {1 1}

cleanupTests
