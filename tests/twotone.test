# ----------------------------------------------------------------------------
# twotone.test : two-tone IIP3 measurement script
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-twotone-[pid]-[clock milliseconds]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Files and processes
# ----------------------------------------------------------------------------

source [file join $here helpers.tcl]

# copy of a file cut just after the first field of its last row
proc midrow {src name} {
    set text [string trimright [slurp $src]]
    set last [lindex [split $text \n] end]
    regexp {^\s*\S+} $last head
    spit [scratch $name] "[string range $text 0 end-[string length $last]]$head\n"
}

# copy of a file with its lines passed through a script on var "lines"
proc mangle {src name script} {
    set lines [split [string trimright [slurp $src] \n] \n]
    eval $script
    spit [scratch $name] "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Closed form of y = a1 x + a3 x^3
# ----------------------------------------------------------------------------
#
# x = A1 sin(w1 t) + A2 sin(w2 t), w1 < w2.  x^3 holds, in phase with the
# sines of x:
#   at w1        (3/4) A1^3 + (3/2) A1 A2^2
#   at w2        (3/4) A2^3 + (3/2) A2 A1^2
#   at 2w1 - w2  (3/4) A1^2 A2
#   at 2w2 - w1  (3/4) A1 A2^2
# For A1 = A2 = A each tone is a1 A + (9/4) a3 A^3, each product
# (3/4) a3 A^3, and the input intercept amplitude is sqrt(4/3 |a1/a3|).
# x is the EMF, so the available power of a tone of peak A is
# (A/2)^2 / (2 R).

namespace eval cubic {
    variable a1 4.0
    variable a3 [expr {-4.0 / 0.03}]
}

proc cubic::dbm {amp r} {
    expr {10 * log10($amp**2 / (2.0 * $r) / 1e-3)}
}

# figures for tone peaks A1 and A2; options -a3, -r, and -extra_low and
# -extra_high, which add to the products in phase
proc cubic::expect {A1 A2 args} {
    variable a1
    set opts [dict merge [dict create -a3 $cubic::a3 -r 50.0 \
                              -extra_low 0.0 -extra_high 0.0] $args]
    dict with opts {}
    set tone_low  [expr {abs($a1 * $A1 + ${-a3} * (0.75 * $A1**3 + 1.5 * $A1 * $A2**2))}]
    set tone_high [expr {abs($a1 * $A2 + ${-a3} * (0.75 * $A2**3 + 1.5 * $A2 * $A1**2))}]
    set im3_low   [expr {abs(0.75 * ${-a3} * $A1**2 * $A2 + ${-extra_low})}]
    set im3_high  [expr {abs(0.75 * ${-a3} * $A1 * $A2**2 + ${-extra_high})}]
    set in_low    [dbm [expr {$A1 / 2.0}] ${-r}]
    set in_high   [dbm [expr {$A2 / 2.0}] ${-r}]
    set lower     [expr {$in_low  + 10 * log10($tone_low / $im3_low)}]
    set upper     [expr {$in_high + 10 * log10($tone_high / $im3_high)}]
    dict create \
        iip3_dbm       [expr {min($lower, $upper)}] \
        iip3_lower_dbm $lower \
        iip3_upper_dbm $upper \
        gain_db        [expr {(20 * log10($tone_low / ($A1 / 2.0))
                               + 20 * log10($tone_high / ($A2 / 2.0))) / 2}] \
        pin_dbm        [expr {($in_low + $in_high) / 2}] \
        im3_dbc        [expr {max(20 * log10($im3_low / $tone_low),
                                  20 * log10($im3_high / $tone_high))}]
}

# compare spec of every figure in a dict, within tol
proc within {want tol} {
    set spec {}
    dict for {name value} $want { lappend spec $name $value $tol }
    return $spec
}

# ----------------------------------------------------------------------------
# Data written here
# ----------------------------------------------------------------------------

# wrdata file of the polynomial at the given times, tones as in cubic.sp
proc cubicfile {name times {A1 0.02} {A2 0.02}} {
    set pi   [expr {acos(-1)}]
    set text " time  v(src)  v(rfout)\n"
    foreach t $times {
        set x [expr {$A1 * sin(2 * $pi * 4.945e9 * $t)
                     + $A2 * sin(2 * $pi * 4.955e9 * $t)}]
        set y [expr {$cubic::a1 * $x + $cubic::a3 * $x**3}]
        append text [format "  %.12e  %.12e  %.12e\n" $t $x $y]
    }
    spit [scratch $name] $text
}

# times from start to stop, each step nominal times 1 + spread u(t), with
# u from "random" (fixed seed), "beat" (a 10 MHz cosine) or "carrier" (a
# cosine at twice the tones, as a simulator's step control would give)
proc steps {start stop nominal spread kind} {
    expr {srand(7)}
    set pi [expr {acos(-1)}]
    set t  $start
    set ts [list $t]
    while {$t < $stop} {
        switch -- $kind {
            random  { set u [expr {2 * rand() - 1}] }
            beat    { set u [expr {cos(2 * $pi * 10e6 * $t)}] }
            carrier { set u [expr {cos(2 * $pi * 9.9e9 * $t)}] }
        }
        set t [expr {min($t + $nominal * (1 + $spread * $u), $stop)}]
        lappend ts $t
    }
    return $ts
}

# ----------------------------------------------------------------------------
# Polynomial with a known intercept
# ----------------------------------------------------------------------------

test twotone-1.1 {equal tones at -30 dBm: every figure in closed form} {
    set d [spice cubic.sp equal]
    set f [figures [meas twotone $d/twotone.txt]]
    compare $f [within [cubic::expect 0.02 0.02] 0.01]
} {}

test twotone-1.2 {equal tones at -30 dBm: -10.13 dBm, -30 dBm, 17.80 dB} {
    set d [spice cubic.sp equal]
    set f [figures [meas twotone $d/twotone.txt]]
    compare $f {iip3_dbm -10.1323 0.01 pin_dbm -30 0.001 gain_db 17.7972 0.01
                im3_dbc -39.7354 0.01}
} {}

test twotone-1.3 {at -50 dBm the intercept sqrt(4/3 |a1/a3|), -10 dBm} {
    set A [expr {sqrt(8 * 50 * 1e-8)}]
    set d [spice cubic.sp equal50 [list "amp_low=20m amp_high=20m" \
                                        "amp_low=$A amp_high=$A"]]
    set f [figures [meas twotone $d/twotone.txt]]
    set aip [expr {sqrt(4.0 / 3 * abs($cubic::a1 / $cubic::a3))}]
    compare $f [list iip3_dbm [cubic::dbm [expr {$aip / 2}] 50] 0.01 \
                     pin_dbm  -50 0.001]
} {}

test twotone-1.4 {twice a3 moves IIP3 by 3.01 dB} {
    set d [spice cubic.sp double [list "a3=-133.33333333333333" \
                                       "a3=-266.66666666666667"]]
    set f [figures [meas twotone $d/twotone.txt]]
    compare $f [within [cubic::expect 0.02 0.02 -a3 -266.66666666666667] 0.01]
} {}

test twotone-1.5 {unequal tones: each product against the tone on its side} {
    set d [spice cubic.sp unequal {"amp_low=20m amp_high=20m"
                                   "amp_low=20m amp_high=10m"}]
    set f [figures [meas twotone $d/twotone.txt]]
    set want [cubic::expect 0.02 0.01]
    set bad [compare $f [within $want 0.01]]
    # a pairing across the sides would be off by about 6 dB
    if {abs([dict get $want iip3_lower_dbm] - [dict get $want iip3_upper_dbm]) < 5} {
        lappend bad "sides too close to tell apart"
    }
    set bad
} {}

test twotone-1.6 {-r 100 on the same data: powers 3.01 dB lower, gain kept} {
    set d [spice cubic.sp equal]
    set f [figures [meas twotone -r 100 $d/twotone.txt]]
    compare $f [within [cubic::expect 0.02 0.02 -r 100.0] 0.01]
} {}

# ----------------------------------------------------------------------------
# Unequal sides: the worse one is taken
# ----------------------------------------------------------------------------
#
# extra of -0.8 mV doubles one product of -0.8 mV, so that side's IIP3
# falls 3.01 dB and the other side keeps the symmetric figure.

test twotone-2.1 {lower product doubled: the lower side, in both tone orders} {
    set d [spice cubic.sp lower {"extra=0 fextra=4.935e9" "extra=-0.8m fextra=4.935e9"}]
    set want [cubic::expect 0.02 0.02 -extra_low -0.8e-3]
    set a [figures [meas twotone $d/twotone.txt]]
    set b [figures [meas twotone -f1 4.955e9 -f2 4.945e9 $d/twotone.txt]]
    list [compare $a [within $want 0.01]] [compare $b [within $want 0.01]] \
         [expr {[dict get $a iip3_dbm] == [dict get $a iip3_lower_dbm]}] \
         [expr {[dict get $b iip3_dbm] == [dict get $b iip3_lower_dbm]}] \
         [expr {[dict get $a iip3_upper_dbm] - [dict get $a iip3_lower_dbm] > 3}]
} {{} {} 1 1 1}

test twotone-2.2 {upper product doubled: the upper side, in both tone orders} {
    set d [spice cubic.sp upper {"extra=0 fextra=4.935e9" "extra=-0.8m fextra=4.965e9"}]
    set want [cubic::expect 0.02 0.02 -extra_high -0.8e-3]
    set a [figures [meas twotone $d/twotone.txt]]
    set b [figures [meas twotone -f1 4.955e9 -f2 4.945e9 $d/twotone.txt]]
    list [compare $a [within $want 0.01]] [compare $b [within $want 0.01]] \
         [expr {[dict get $a iip3_dbm] == [dict get $a iip3_upper_dbm]}] \
         [expr {[dict get $b iip3_dbm] == [dict get $b iip3_upper_dbm]}] \
         [expr {[dict get $a iip3_lower_dbm] - [dict get $a iip3_upper_dbm] > 3}]
} {{} {} 1 1 1}

test twotone-2.3 {im3_dbc is the larger product, on either side} {
    set lo [spice cubic.sp lower {"extra=0 fextra=4.935e9" "extra=-0.8m fextra=4.935e9"}]
    set hi [spice cubic.sp upper {"extra=0 fextra=4.935e9" "extra=-0.8m fextra=4.965e9"}]
    set lo [figures [meas twotone $lo/twotone.txt]]
    set hi [figures [meas twotone $hi/twotone.txt]]
    set sym [dict get [cubic::expect 0.02 0.02] im3_dbc]
    compare [dict create lower [dict get $lo im3_dbc] upper [dict get $hi im3_dbc]] \
        [list lower [expr {$sym + 6.0206}] 0.01 upper [expr {$sym + 6.0206}] 0.01]
} {}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

test twotone-3.1 {a burst before the last common period is left out} {
    set d [spice cubic.sp burst {"burst=0" "burst=0.1" "250n 49.9n" "250n 0"}]
    set f [figures [meas twotone $d/twotone.txt]]
    compare $f [within [cubic::expect 0.02 0.02] 0.01]
} {}

test twotone-3.2 {-periods 2 over 400 ns} {
    set d [spice cubic.sp long {"250n 49.9n" "450n 49.9n"}]
    list [compare [figures [meas twotone -periods 2 $d/twotone.txt]] \
                  [within [cubic::expect 0.02 0.02] 0.01]] \
         [fails "*window of 3 common period*longer than the data*" \
                twotone -periods 3 $d/twotone.txt]
} {{} {}}

test twotone-3.3 {uneven steps, random within 40 %: trapezoid rule} {
    set file [cubicfile random.txt [steps 40e-9 250e-9 2.5e-12 0.4 random]]
    compare [figures [meas twotone $file]] [within [cubic::expect 0.02 0.02] 0.01]
} {}

test twotone-3.4 {uneven steps that follow the 10 MHz beat} {
    set file [cubicfile beat.txt [steps 40e-9 250e-9 2.5e-12 0.4 beat]]
    compare [figures [meas twotone $file]] [within [cubic::expect 0.02 0.02] 0.01]
} {}

test twotone-3.5 {uneven steps at twice the tones, 5 ps within 40 %} {
    set file [cubicfile carrier.txt [steps 40e-9 250e-9 5e-12 0.4 carrier]]
    compare [figures [meas twotone $file]] [within [cubic::expect 0.02 0.02] 0.05]
} {}

test twotone-3.6 {columns in another order, renamed by option} {
    set d [spice cubic.sp equal]
    set file [mangle $d/twotone.txt renamed.txt {
        set lines [lmap line $lines {
            lassign [regexp -all -inline {\S+} $line] t s o
            if {$t eq "time"} { set s v(in); set o v(out) }
            format "  %s  %s  %s" $t $o $s
        }]
    }]
    compare [figures [meas twotone -out out -source in $file]] \
            [within [figures [meas twotone $d/twotone.txt]] 1e-9]
} {}

# ----------------------------------------------------------------------------
# No intercept
# ----------------------------------------------------------------------------

test twotone-4.1 {linear: a product that is zero} {
    set d [spice cubic.sp linear {"a3=-133.33333333333333" "a3=0"}]
    fails "*third-order product at 4.935e+09 Hz in v(rfout) is zero*" \
        twotone $d/twotone.txt
} {}

test twotone-4.2 {one tone missing from the source} {
    set d [spice cubic.sp onetone {"amp_low=20m amp_high=20m" "amp_low=20m amp_high=0"}]
    fails "*no tone at 4.955e+09 Hz in v(src)*" twotone $d/twotone.txt
} {}

test twotone-4.3 {no output} {
    set d [spice cubic.sp dead {"a1=4 a3=-133.33333333333333" "a1=0 a3=0"}]
    fails "*no tone at 4.945e+09 Hz in v(rfout)*" twotone $d/twotone.txt
} {}

test twotone-4.4 {tone option off the data} {
    set d [spice cubic.sp equal]
    fails "*no tone at 4.975e+09 Hz in v(src)*" twotone -f2 4.975e9 $d/twotone.txt
} {}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test twotone-5.1 {missing file, empty file, header only} {
    set d [spice cubic.sp equal]
    set head [lindex [split [slurp $d/twotone.txt] \n] 0]
    list [fails "*no such file*" twotone [scratch nosuch.txt]] \
         [fails "*empty file*" twotone [spit [scratch empty.txt] ""]] \
         [fails "*header but no data rows*" twotone [spit [scratch head.txt] "$head\n"]]
} {{} {} {}}

test twotone-5.2 {truncated mid-row} {
    set d [spice cubic.sp equal]
    set text [slurp $d/twotone.txt]
    set cut  [spit [scratch cut.txt] [string range $text 0 end-25]]
    list [fails "*fields*truncated file*" twotone $cut] \
         [fails "*fields*truncated file*" twotone [midrow $d/twotone.txt mid.txt]]
} {{} {}}

test twotone-5.3 {truncated at a whole row: 150 ps short of the window} {
    set d [spice cubic.sp equal]
    set short [mangle $d/twotone.txt short.txt { set lines [lrange $lines 0 end-30] }]
    fails "*window of 1 common period*2e-07 s*longer than the data*" twotone $short
} {}

test twotone-5.4 {garbled number, garbled header} {
    set d [spice cubic.sp equal]
    set g [mangle $d/twotone.txt garbled.txt {
        lset lines 100 [regsub {e-(\d)} [lindex $lines 100] {e-O\1}]
    }]
    set h [mangle $d/twotone.txt header.txt {
        lset lines 0 [string map {v(rfout) {v(rf out)}} [lindex $lines 0]]
    }]
    list [fails "*line 101: not a number*" twotone $g] \
         [fails "*line 2: 3 fields, header has 4*" twotone $h]
} {{} {}}

test twotone-5.5 {times not increasing} {
    set d [spice cubic.sp equal]
    set s [mangle $d/twotone.txt swapped.txt {
        set lines [lreplace $lines 20 21 [lindex $lines 21] [lindex $lines 20]]
    }]
    fails "*times not increasing*" twotone $s
} {}

test twotone-5.6 {missing columns: out, source, time} {
    set d [spice cubic.sp equal]
    set freq [spit [scratch freq.txt] \
        " frequency  v(src)  v(rfout)\n  4.9e9  1  1\n  5.0e9  1  1\n"]
    list [fails "*no column v(lna_out)*" twotone -out lna_out $d/twotone.txt] \
         [fails "*no column v(emf)*" twotone -source emf $d/twotone.txt] \
         [fails "*no column time*" twotone $freq]
} {{} {} {}}

test twotone-5.7 {steps too coarse for the products} {
    set d [spice cubic.sp coarse {"tran 5p 250n 49.9n 5p" "tran 50p 250n 49.9n 50p"}]
    fails "*step of*exceeds*" twotone $d/twotone.txt
} {}

test twotone-5.8 {bad options} {
    set d [spice cubic.sp equal]
    set file $d/twotone.txt
    list [fails "*periods must be a whole number*" twotone -periods 0 $file] \
         [fails "*periods must be a whole number*" twotone -periods 1.5 $file] \
         [fails "*f1 must be positive*" twotone -f1 0 $file] \
         [fails "*f1 and f2 are both*" twotone -f1 4.955e9 $file] \
         [fails "*whole number of hertz*" twotone -f2 4.9550000005e9 $file] \
         [fails "*lower product*not above 0 Hz*" twotone -f1 2e9 $file] \
         [fails "*r must be positive*" twotone -r -50 $file] \
         [fails "*unknown option -f3*" twotone -f3 5e9 $file] \
         [fails "*expected 1 data file*" twotone]
} {{} {} {} {} {} {} {} {} {}}

# ----------------------------------------------------------------------------
# End
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
