#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# twotone.tcl : IIP3 from a two-tone transient
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

set usage "twotone.tcl ?-f1 4.945e9? ?-f2 4.955e9? ?-r 50? ?-out rfout?\
           ?-source src? ?-periods 1? FILE"

namespace eval twotone {
    variable pi         [expr {acos(-1)}]
    # tones below this share of their column's peak count as absent
    variable tone_floor 1e-6
    # products below this share of their tone count as zero
    variable im3_floor  1e-9
    # samples a period of the highest product, at least
    variable per_period 10
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# tone frequency as whole hertz
proc twotone::hertz {what value} {
    set f [wrdata::positive $what $value]
    set n [expr {round($f)}]
    if {abs($f - $n) > 1e-6} {
        wrdata::fail "$what must be a whole number of hertz, got $value"
    }
    return $n
}

# greatest common divisor of two positive integers
proc twotone::gcd {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# power in dBm of a peak amplitude across r
proc twotone::dbm {amp r} {
    expr {10.0 * log10($amp**2 / (2.0 * $r) / 1e-3)}
}

# ----------------------------------------------------------------------------
# Window and single-bin DFT
# ----------------------------------------------------------------------------

# Window from t0 to the last sample as {first times weights}, first being
# the index of the first sample inside. t0 need not be a sample: it is put
# in front, and columns take their value there between its neighbours.
# Trapezoid weights integrate uneven steps as they are.
proc twotone::window {times t0} {
    set tol   [expr {1e-9 * ([lindex $times end] - $t0)}]
    set first 0
    while {[lindex $times $first] < $t0 - $tol} { incr first }
    set inside [lrange $times $first end]
    if {abs([lindex $inside 0] - $t0) > $tol} {
        set inside [linsert $inside 0 $t0]
    }
    # half the span from the sample before to the sample after
    set before  [linsert [lrange $inside 0 end-1] 0 [lindex $inside 0]]
    set after   [linsert [lrange $inside 1 end] end [lindex $inside end]]
    set weights [lmap a $before b $after { expr {($b - $a) / 2.0} }]
    list $first $inside $weights
}

# column values on a window
proc twotone::clip {times values window} {
    lassign $window first inside
    set clipped [lrange $values $first end]
    if {[llength $clipped] < [llength $inside]} {
        lassign [lrange $times  $first-1 $first] ta tb
        lassign [lrange $values $first-1 $first] va vb
        set t0 [lindex $inside 0]
        set clipped [linsert $clipped 0 [expr {$va + ($vb - $va) * ($t0 - $ta) / ($tb - $ta)}]]
    }
    return $clipped
}

# weights times cos and sin of the phase at f, over a window
proc twotone::kernel {window f} {
    variable pi
    lassign $window - inside weights
    set t0      [lindex $inside 0]
    set w       [expr {2.0 * $pi * $f}]
    set cosines {}
    set sines   {}
    foreach t $inside weight $weights {
        set phase [expr {$w * ($t - $t0)}]
        lappend cosines [expr {$weight * cos($phase)}]
        lappend sines   [expr {$weight * sin($phase)}]
    }
    list $cosines $sines
}

# peak amplitude of a column at the frequency of a kernel
proc twotone::amplitude {window kernel values} {
    lassign $window - inside
    lassign $kernel cosines sines
    set re 0.0
    set im 0.0
    foreach x $values c $cosines s $sines {
        set re [expr {$re + $x * $c}]
        set im [expr {$im + $x * $s}]
    }
    expr {2.0 * hypot($re, $im) / ([lindex $inside end] - [lindex $inside 0])}
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

wrdata::main twotone {
    set opts [wrdata::options $argv {
        -f1      4.945e9
        -f2      4.955e9
        -r       50
        -out     rfout
        -source  src
        -periods 1
    } 1 $usage]
    set f1      [twotone::hertz f1 [dict get $opts -f1]]
    set f2      [twotone::hertz f2 [dict get $opts -f2]]
    set r       [wrdata::positive r [dict get $opts -r]]
    set periods [dict get $opts -periods]
    if {![string is entier -strict $periods] || $periods < 1} {
        wrdata::fail "periods must be a whole number of at least 1, got $periods"
    }
    set vout    "v([dict get $opts -out])"
    set vsrc    "v([dict get $opts -source])"
    set file    [lindex [dict get $opts files] 0]

    # ------------------------------------------------------------------------
    # Tones and products, each side by the lower or upper tone
    # ------------------------------------------------------------------------
    if {$f1 == $f2} { wrdata::fail "f1 and f2 are both [wrdata::hz $f1]" }
    set freq(tone_low)  [expr {min($f1, $f2)}]
    set freq(tone_high) [expr {max($f1, $f2)}]
    set freq(im3_low)   [expr {2 * $freq(tone_low) - $freq(tone_high)}]
    set freq(im3_high)  [expr {2 * $freq(tone_high) - $freq(tone_low)}]
    if {$freq(im3_low) <= 0} {
        wrdata::fail "lower product 2 f_low - f_high is\
                      [wrdata::hz $freq(im3_low)], not above 0 Hz"
    }
    set common [expr {1.0 / [twotone::gcd $freq(tone_low) $freq(tone_high)]}]
    set span   [expr {$periods * $common}]

    # ------------------------------------------------------------------------
    # Read and window the run
    # ------------------------------------------------------------------------
    set data  [wrdata::read $file time]
    set times [dict get $data time]
    set out   [wrdata::real $data $vout]
    set emf   [wrdata::real $data $vsrc]
    set first [lindex $times 0]
    set last  [lindex $times end]
    set t0    [expr {$last - $span}]
    if {$t0 < $first - 1e-9 * $span} {
        wrdata::fail "$file: window of $periods common period(s),\
                      [wrdata::sec $span], is longer than the data\
                      ([wrdata::sec $first] to [wrdata::sec $last])"
    }
    set window [twotone::window $times $t0]
    set out    [twotone::clip $times $out $window]
    set emf    [twotone::clip $times $emf $window]

    # a coarse step aliases the products
    set limit [expr {1.0 / ($twotone::per_period * $freq(im3_high))}]
    set prev  {}
    foreach t [lindex $window 1] {
        if {$prev ne {} && $t - $prev > $limit * (1 + 1e-9)} {
            wrdata::fail "$file: step of [wrdata::sec [expr {$t - $prev}]]\
                          at [wrdata::sec $prev] exceeds [wrdata::sec $limit]\
                          ($twotone::per_period samples a period at\
                          [wrdata::hz $freq(im3_high)])"
        }
        set prev $t
    }

    # ------------------------------------------------------------------------
    # Amplitudes
    # ------------------------------------------------------------------------
    set peak_out 0.0
    set peak_emf 0.0
    foreach o $out e $emf {
        set peak_out [expr {max($peak_out, abs($o))}]
        set peak_emf [expr {max($peak_emf, abs($e))}]
    }
    foreach name {tone_low tone_high im3_low im3_high} {
        set kernel         [twotone::kernel $window $freq($name)]
        set amp_out($name) [twotone::amplitude $window $kernel $out]
        set amp_emf($name) [twotone::amplitude $window $kernel $emf]
    }
    foreach name {tone_low tone_high} {
        if {$amp_emf($name) <= $twotone::tone_floor * $peak_emf} {
            wrdata::fail "$file: no tone at [wrdata::hz $freq($name)] in $vsrc"
        }
        if {$amp_out($name) <= $twotone::tone_floor * $peak_out} {
            wrdata::fail "$file: no tone at [wrdata::hz $freq($name)] in $vout"
        }
    }
    foreach name {im3_low im3_high} tone {tone_low tone_high} {
        if {$amp_out($name) <= $twotone::im3_floor * $amp_out($tone)} {
            wrdata::fail "$file: third-order product at\
                          [wrdata::hz $freq($name)] in $vout is zero,\
                          no intercept"
        }
    }

    # ------------------------------------------------------------------------
    # Powers and figures
    # ------------------------------------------------------------------------

    # available power is (E/2)^2 / (2 R) for an EMF of peak E behind R
    foreach name {tone_low tone_high} {
        set pin($name)  [twotone::dbm [expr {$amp_emf($name) / 2.0}] $r]
    }
    foreach name {tone_low tone_high im3_low im3_high} {
        set pout($name) [twotone::dbm $amp_out($name) $r]
    }

    set lower [expr {$pin(tone_low)  + ($pout(tone_low)  - $pout(im3_low))  / 2.0}]
    set upper [expr {$pin(tone_high) + ($pout(tone_high) - $pout(im3_high)) / 2.0}]
    set gain  [expr {($pout(tone_low)  - $pin(tone_low)
                      + $pout(tone_high) - $pin(tone_high)) / 2.0}]
    set im3   [expr {max($pout(im3_low)  - $pout(tone_low),
                         $pout(im3_high) - $pout(tone_high))}]

    list iip3_dbm       [expr {min($lower, $upper)}] \
         iip3_lower_dbm $lower \
         iip3_upper_dbm $upper \
         gain_db        $gain \
         pin_dbm        [expr {($pin(tone_low) + $pin(tone_high)) / 2.0}] \
         im3_dbc        $im3
}
