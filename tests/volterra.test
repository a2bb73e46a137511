# ----------------------------------------------------------------------------
# volterra.test : Volterra IIP3 of the LNA model's parameters
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
package require math::complexnumbers

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases volterra]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-volterra-[pid]-[clock milliseconds]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Files and processes
# ----------------------------------------------------------------------------

source [file join $here helpers.tcl]

# path of a case file
proc case {name} {
    file join $::cases $name.params
}

# copy of a case with the lines of some parameters rewritten ("" drops
# one) and lines added at the end
proc rewrite {name tag changes {extra {}}} {
    set lines [split [string trimright [slurp [case $name]] \n] \n]
    foreach {param line} $changes {
        set i [lsearch -regexp $lines "^$param\\s*="]
        if {$i < 0} { error "$name.params has no $param" }
        set lines [expr {$line eq "" ? [lreplace $lines $i $i] : [lreplace $lines $i $i $line]}]
    }
    spit [scratch $tag.params] "[join [concat $lines $extra] \n]\n"
}

# copy of a case with parameters set
proc derive {name tag changes} {
    rewrite $name $tag [dict map {param value} $changes { string cat "$param = $value" }]
}

# figures of a case file
proc volterra {path} {
    figures [meas volterra $path]
}

# "" if the script refuses its arguments with one line "volterra.tcl:
# error: ..." matching pattern
proc refused {pattern args} {
    fails "volterra.tcl: error: $pattern" volterra {*}$args
}

# {name want tol ...} from a dict of expected figures
proc within {want tol} {
    set spec {}
    dict for {name value} $want { lappend spec $name $value $tol }
    return $spec
}

# ----------------------------------------------------------------------------
# Intercept of a pair of kernels
# ----------------------------------------------------------------------------
#
# Two tones of EMF peak A: the tone at rfout is A |H1|, the product
# (3/4) A^3 |H3|, so they meet at A^2 = (4/3) |H1 / H3|. The available
# power of that EMF is (A/2)^2 / (2 rs), here with rs = 50 ohm:
# P = A^2 / 400 W, or 2.5 A^2 mW.

namespace eval closed {
    namespace import ::math::complexnumbers::*
    variable rs 50.0
    variable pi [expr {acos(-1)}]
}

proc closed::dbm {h1 h3} {
    variable rs
    expr {10 * log10(4.0 / 3 * abs($h1 / $h3) / 4 / (2 * $rs) / 1e-3)}
}

# ----------------------------------------------------------------------------
# Memoryless closed form (polynomial.params, feedback.params)
# ----------------------------------------------------------------------------
#
# cin, cc and cout of 1 F are shorts at the tones and their products, lg
# of 1 H is open, every other capacitor is 0, and rsum = 0 puts Cin and Rf
# on g1. So rfin = g1, d2 = fg and src = rfout; gate1 = g1 since rg
# carries no current. M2 has no gds and
# passes M1's whole current into d2, where R_D = rld || rb = 200 ohm.
# rf joins g1 to d2 when cf shorts fb to d2, and hangs open when cf = 0.
# With x = V(g1), v = V(d2), e the EMF, Gs = 1/rs = 0.02 S, Gf = 1/rf,
# GD = 1/R_D = 0.005 S, gm = gm1 = 0.05 S and i_n = g2 x^2 + g3 x^3 the
# nonlinear current of M1, drawn from d2 through M2:
#   g1:  (Gs + Gf) x - Gf v        = Gs e
#   d2:  (gm - Gf) x + (Gf + GD) v = -i_n
# det = (Gs + Gf)(Gf + GD) + Gf (gm - Gf), and
#   x = alpha e + beta i_n,   alpha = Gs (Gf + GD) / det,  beta = -Gf / det
#   v = gamma e + delta i_n,  gamma = -(gm - Gf) Gs / det, delta = -(Gs + Gf) / det
# As power series in e: x1 = alpha, x2 = beta g2 alpha^2, and
#   x3 = beta (g3 alpha^3 + 2 g2 x1 x2) = beta alpha^3 (g3 + 2 beta g2^2)
#   v3 = delta alpha^3 (g3 + 2 beta g2^2)
# where 2 beta g2^2 is the square's current fed back through rf to the
# gate and mixed with the tone there once more.
#
# Follower into GL = gdst + gdsf + 1/rs = 0.03 S with gmf = 0.03 S: the
# current gmf u + f3 u^3 into src equals GL y + t3 y^3 out of it, with
# u = v - y (f3 = gmf_3, t3 = gdst_3, both square terms 0). First order
# y1 = b1 v, b1 = gmf / (gmf + GL) = 1/2, u1 = v/2; third order
#   -(gmf + GL) y3 = t3 y1^3 - f3 u1^3
#   b3 = (f3 GL^3 - t3 gmf^3) / (gmf + GL)^4 = (f3 - t3) / 0.48
#      = (-0.0018 - 0.0006) / 0.48 = -0.005 per V^2.
# The follower sees v only to first order in the third-order product,
# since its own square term is 0:
#   H1 = b1 gamma,  H3 = b1 v3 (M1) + b3 gamma^3 (buffer)

proc closed::memoryless {gf g2 g3} {
    set gs    0.02
    set gd    0.005
    set gm    0.05
    set gmf   0.03
    set gl    0.03
    set f3    -0.0018
    set t3    0.0006
    set det   [expr {($gs + $gf) * ($gf + $gd) + $gf * ($gm - $gf)}]
    set alpha [expr {$gs * ($gf + $gd) / $det}]
    set beta  [expr {-$gf / $det}]
    set gamma [expr {-($gm - $gf) * $gs / $det}]
    set delta [expr {-($gs + $gf) / $det}]
    set v3    [expr {$delta * $alpha**3 * ($g3 + 2 * $beta * $g2**2)}]
    set b1    [expr {$gmf / ($gmf + $gl)}]
    set b3    [expr {($f3 * $gl**3 - $t3 * $gmf**3) / ($gmf + $gl)**4}]
    set h1    [expr {$b1 * $gamma}]
    set m1    [expr {$b1 * $v3}]
    set buf   [expr {$b3 * $gamma**3}]
    set all   [dbm $h1 [expr {$m1 + $buf}]]
    dict create iip3_dbm $all iip3_lower_dbm $all iip3_upper_dbm $all \
                gain_db [expr {20 * log10(2 * abs($h1))}] \
                iip3_m1_dbm [dbm $h1 $m1] iip3_buffer_dbm [dbm $h1 $buf]
}

# ----------------------------------------------------------------------------
# Polynomial with a known intercept
# ----------------------------------------------------------------------------
#
# polynomial.params: Gf = 0, so alpha = 1, beta = 0, gamma = -gm R_D =
# -10, delta = -R_D = -200, and with gm1_3 = 0.2 A/V^3
#   v = -10 e - 40 e^3
#   y = (1/2) v - 0.005 v^3 = -5 e - 20 e^3 + 5 e^3 = -5 e - 15 e^3
# a1 = -5 and a3 = -15, of which M1 gives -20 and the buffer +5.
#   whole   A^2 = (4/3)(5/15) = 4/9  P = 1.1111 mW    0.4576 dBm
#   M1      A^2 = (4/3)(5/20) = 1/3  P = 0.8333 mW   -0.7918 dBm
#   buffer  A^2 = (4/3)(5/5)  = 4/3  P = 3.3333 mW    5.2288 dBm
#   gain    20 log10 (2 * 5) = 20 dB
# Twice a3 moves an intercept by 3.01 dB, the buffer's sign taken the
# other way (a3 = -25) by 2.22 dB.

test volterra-1.1 {memoryless polynomial: 0.4576 dBm, M1 -0.7918, buffer 5.2288, 20 dB} {
    compare [volterra [case polynomial]] {
        iip3_dbm        0.4576  0.001  iip3_lower_dbm  0.4576  0.001
        iip3_upper_dbm  0.4576  0.001  gain_db         20.0    0.001
        iip3_m1_dbm    -0.7918  0.001  iip3_buffer_dbm 5.2288  0.001
    }
} {}

test volterra-1.2 {memoryless polynomial: the closed form at 0.01 dB} {
    compare [volterra [case polynomial]] [within [closed::memoryless 0 0 0.2] 0.01]
} {}

test volterra-1.3 {gm1_3 doubled: the M1 intercept 3.01 dB lower} {
    set f [volterra [derive polynomial double {gm1_3 0.4}]]
    set want [closed::memoryless 0 0 0.4]
    list [compare $f [within $want 0.01]] \
         [expr {abs([dict get $want iip3_m1_dbm] + 0.7918 + 3.0103) < 0.001}]
} {{} 1}

test volterra-1.4 {tones in either order: the same figures} {
    set a [volterra [case polynomial]]
    set b [volterra [derive polynomial swapped {f1 4.955e9 f2 4.945e9}]]
    compare $b [within $a 1e-5]
} {}

# ----------------------------------------------------------------------------
# Source degeneration: M1's return resistance rs1
# ----------------------------------------------------------------------------
#
# polynomial.params with rs1 = R between M1's source and ground. M1's
# current i = g1 u + g2 u^2 + g3 u^3 with u = x - R i, as a series in x
# (k = 1 + g1 R):
#   a1 = g1 / k,  a2 = g2 / k^3,  a3 = (g3 k - 2 g2^2 R) / k^5
# Gf = 0, so x = e and v = -R_D i. With g2 = 0, R = 10 ohm (k = 1.5):
#   M1's intercept rises 30 log10 k = 5.2827 dB to 4.4909 dBm, the gain
#   falls 20 log10 k = 3.5218 dB to 16.4782 dB, and the buffer's intercept
#   rises by the same 3.5218 dB to 8.7506 dBm (it sees gamma^2 less).
#   gamma = -200 / 30 = -6.6667, v3 = -200 * 0.2 / 1.5^4 = -7.9012
#   H1 = -3.3333, H3 = -3.9506 + 1.4815 = -2.4691, A^2 = 1.8  6.5321 dBm
# With g2 = 0.1 A/V^2 the square's current through R subtracts
# 2 g2^2 R = 0.2 from g3 k = 0.3.

proc closed::degenerated {g2 g3 r} {
    set gm    0.05
    set rd    200.0
    set k     [expr {1 + $gm * $r}]
    set a1    [expr {$gm / $k}]
    set a3    [expr {($g3 * $k - 2 * $g2**2 * $r) / $k**5}]
    set b1    0.5
    set b3    -0.005
    set gamma [expr {-$rd * $a1}]
    set h1    [expr {$b1 * $gamma}]
    set m1    [expr {$b1 * -$rd * $a3}]
    set buf   [expr {$b3 * $gamma**3}]
    set all   [dbm $h1 [expr {$m1 + $buf}]]
    dict create iip3_dbm $all iip3_lower_dbm $all iip3_upper_dbm $all \
                gain_db [expr {20 * log10(2 * abs($h1))}] \
                iip3_m1_dbm [dbm $h1 $m1] iip3_buffer_dbm [dbm $h1 $buf]
}

test volterra-1.5 {rs1 of 10 ohm: M1 4.4909 dBm, buffer 8.7506, whole 6.5321, 16.4782 dB} {
    compare [volterra [derive polynomial degenerated {rs1 10}]] {
        iip3_dbm        6.5321  0.001  iip3_lower_dbm  6.5321  0.001
        iip3_upper_dbm  6.5321  0.001  gain_db         16.4782 0.001
        iip3_m1_dbm     4.4909  0.001  iip3_buffer_dbm 8.7506  0.001
    }
} {}

test volterra-1.6 {rs1 with a square term: the closed form at 0.01 dB} {
    list [compare [volterra [derive polynomial degsquare {rs1 10 gm1_2 0.1}]] \
              [within [closed::degenerated 0.1 0.2 10] 0.01]] \
         [compare [volterra [derive polynomial degsmall {rs1 0.5 gm1_2 0.1}]] \
              [within [closed::degenerated 0.1 0.2 0.5] 0.01]]
} {{} {}}

# ----------------------------------------------------------------------------
# Follower degeneration: its source return rsf
# ----------------------------------------------------------------------------
#
# polynomial.params with rsf = R from the follower's source fs to the
# output node, gdsf moved into gdst (0.01 S, so GL stays 0.03 S). The
# follower's current i = gmf u + f2 u^2 + f3 u^3 with u = w - R i, w the
# gate's voltage over the output node, is as M1's above (k = 1 + gmf R):
#   a1 = gmf / k,  a2 = f2 / k^3,  a3 = (f3 k - 2 f2^2 R) / k^5
# Into GL with the tail's t3, u1 = GL / (a1 + GL) v, y1 = b1 v with
# b1 = a1 / (a1 + GL), and the square's second-order output feeds back
# through w = v - y once more:
#   b3 = ((a3 - 2 a2^2 / (a1 + GL)) (GL / (a1 + GL))^3 - t3 b1^3) / (a1 + GL)
# M1's product passes at b1: H1 = b1 gamma, H3 = b1 v3 + b3 gamma^3.
# With f2 = 0 and R = 20 ohm (k = 1.6): b1 = 0.384615, b3 = -0.00201323,
#   H1 = -3.84615  gain 17.7211 dB
#   buffer H3 = 2.01323   A^2 = 2.54729  8.0401 dBm
#   M1     H3 = -15.3846  A^2 = 0.33333 -0.7918 dBm
#   whole  H3 = -13.3714  A^2 = 0.38352 -0.1827 dBm
# R halved or doubled moves the buffer's intercept by 1.3 and 2.2 dB.
# With f2 = 0.01 A/V^2 the square's terms take the buffer to 4.0843 dBm.

proc closed::follower {f2 r} {
    set gmf   0.03
    set gl    0.03
    set f3    -0.0018
    set t3    0.0006
    set k     [expr {1 + $gmf * $r}]
    set a1    [expr {$gmf / $k}]
    set a2    [expr {$f2 / $k**3}]
    set a3    [expr {($f3 * $k - 2 * $f2**2 * $r) / $k**5}]
    set g     [expr {$a1 + $gl}]
    set b1    [expr {$a1 / $g}]
    set b3    [expr {(($a3 - 2 * $a2**2 / $g) * ($gl / $g)**3 - $t3 * $b1**3) / $g}]
    set gamma -10.0
    set h1    [expr {$b1 * $gamma}]
    set m1    [expr {$b1 * -40.0}]
    set buf   [expr {$b3 * $gamma**3}]
    set all   [dbm $h1 [expr {$m1 + $buf}]]
    dict create iip3_dbm $all iip3_lower_dbm $all iip3_upper_dbm $all \
                gain_db [expr {20 * log10(2 * abs($h1))}] \
                iip3_m1_dbm [dbm $h1 $m1] iip3_buffer_dbm [dbm $h1 $buf]
}

test volterra-1.7 {rsf of 20 ohm: buffer 8.0401 dBm, M1 -0.7918, whole -0.1827, 17.7211 dB} {
    compare [volterra [derive polynomial follower {rsf 20 gdsf 0 gdst 0.01}]] {
        iip3_dbm        -0.1827 0.001  iip3_lower_dbm  -0.1827 0.001
        iip3_upper_dbm  -0.1827 0.001  gain_db         17.7211 0.001
        iip3_m1_dbm     -0.7918 0.001  iip3_buffer_dbm  8.0401 0.001
    }
} {}

test volterra-1.8 {rsf with the follower's square term: the closed form, and R halved or doubled is 1 dB off} {
    set f [volterra [derive polynomial fsquare {rsf 20 gdsf 0 gdst 0.01 gmf_2 0.01}]]
    set got [dict get $f iip3_buffer_dbm]
    set far {}
    foreach r {10 40} {
        lappend far [expr {abs($got - [dict get [closed::follower 0.01 $r] iip3_buffer_dbm]) > 1.0}]
    }
    list [compare $f [within [closed::follower 0.01 20] 0.001]] \
         [expr {abs($got - 4.0843) < 0.001}] $far
} {{} 1 {1 1}}

test volterra-1.9 {rsf of 0: the follower's source is the output node, c_fs as c_src} {
    set a [volterra [derive polynomial on_src {c_src 1e-12}]]
    set b [volterra [derive polynomial on_fs {rsf 0 c_fs 1e-12}]]
    list [compare $b [within $a 1e-9]] \
         [expr {abs([dict get $a gain_db] - 20.0) > 0.01}]
} {{} 1}

# ----------------------------------------------------------------------------
# Follower gate network: rgf from Cc's plate to the follower's gate
# ----------------------------------------------------------------------------
#
# polynomial.params with rgf = R from fg to the gate fgate and c_fgate = C
# from fgate to ground, and cin, cc and cout shorts of 1 uF: beside the
# memory of R and C, the round-off of 1 F shorts reaches 0.002 dB. cc
# shorts fg to d2 and the follower draws no gate current (c_gsf, c_gdf and
# c_mf are 0), so R and C only divide the follower's drive and load d2:
#   T(w)  = 1 / (1 + j w R C)                  V(fgate) over V(d2)
#   Z(w)  = 1 / (1/R_D + j w C T(w))           at d2, R_D = 200 ohm
#   K(w)  = -gm1 Z(w) T(w)                     V(fgate) per volt of EMF
# and, the follower memoryless (b1 = 1/2, b3 = -0.005 per V^2), for the
# side of tone a against tone b with w3 = 2 wa - wb:
#   H1 = b1 K(wa)
#   H3 = -b1 gm1_3 Z(w3) T(w3)  +  b3 K(wa)^2 conj(K(wb))
# With R = 100 ohm and C = 0.3 pF (w R C about 0.93), |T| is about 0.73:
#   lower -0.6752, upper -0.6592 dBm, M1 -0.7996 (lower), buffer 14.6910,
#   gain 10.5378 dB
# M1's product passes the same T as the tone, so its intercept hardly
# moves with R; the buffer's sees T three times against once, and R
# halved or doubled moves its intercept and the gain by more than 1 dB
# (13.3184 dBm and 11.9104 dB at 50 ohm, 16.9692 dBm and 8.2596 dB at
# 200 ohm).

proc closed::gatenet {w r c} {
    set jw  [complex 0 $w]
    set one [complex 1 0]
    set t   [/ $one [+ $one [* $jw [complex [expr {$r * $c}] 0]]]]
    set z   [/ $one [+ [complex 0.005 0] [* [* $jw [complex $c 0]] $t]]]
    list $t $z
}

proc closed::gatedrive {w r c} {
    lassign [gatenet $w $r $c] t z
    * [complex -0.05 0] [* $z $t]
}

proc closed::gate {r c} {
    variable pi
    foreach {name fa fb} {lower 4.945e9 4.955e9 upper 4.955e9 4.945e9} {
        set wa [expr {2 * $pi * $fa}]
        set wb [expr {2 * $pi * $fb}]
        lassign [gatenet [expr {2 * $wa - $wb}] $r $c] t3 z3
        set ka [gatedrive $wa $r $c]
        set h1 [* [complex 0.5 0] $ka]
        set m1 [* [complex [expr {-0.5 * 0.2}] 0] [* $z3 $t3]]
        set bf [* [complex -0.005 0] [* [* $ka $ka] [conj [gatedrive $wb $r $c]]]]
        set g($name)   [expr {20 * log10(2 * [mod $h1])}]
        set all($name) [dbm [mod $h1] [mod [+ $m1 $bf]]]
        set one($name) [dbm [mod $h1] [mod $m1]]
        set buf($name) [dbm [mod $h1] [mod $bf]]
    }
    dict create iip3_dbm       [expr {min($all(lower), $all(upper))}] \
                iip3_lower_dbm $all(lower) \
                iip3_upper_dbm $all(upper) \
                gain_db        [expr {($g(lower) + $g(upper)) / 2}] \
                iip3_m1_dbm    [expr {min($one(lower), $one(upper))}] \
                iip3_buffer_dbm [expr {min($buf(lower), $buf(upper))}]
}

test volterra-1.10 {rgf of 100 ohm into 0.3 pF: buffer 14.6910 dBm, whole -0.6752, 10.5378 dB} {
    set f [volterra [derive polynomial gatenet {rgf 100 c_fgate 0.3e-12 cin 1e-6 cc 1e-6 cout 1e-6}]]
    list [compare $f [within [closed::gate 100 0.3e-12] 0.001]] \
         [compare $f {
             iip3_dbm        -0.6752 0.001  iip3_lower_dbm  -0.6752 0.001
             iip3_upper_dbm  -0.6592 0.001  gain_db         10.5378 0.001
             iip3_m1_dbm     -0.7996 0.001  iip3_buffer_dbm 14.6910 0.001
         }]
} {{} {}}

test volterra-1.11 {rgf halved or doubled: the buffer's intercept and the gain more than 1 dB off} {
    set f [volterra [derive polynomial gatenet {rgf 100 c_fgate 0.3e-12 cin 1e-6 cc 1e-6 cout 1e-6}]]
    set far {}
    foreach r {50 200} {
        set want [closed::gate $r 0.3e-12]
        foreach name {iip3_buffer_dbm gain_db} {
            lappend far [expr {abs([dict get $f $name] - [dict get $want $name]) > 1.0}]
        }
    }
    set far
} {1 1 1 1}

test volterra-1.12 {rgf of 0: the follower's gate is Cc's plate, c_fgate as c_fg} {
    set a [volterra [derive polynomial gate_on_fg {c_fg 1e-12}]]
    set b [volterra [derive polynomial gate_short {rgf 0 c_fgate 1e-12}]]
    list [compare $b [within $a 1e-9]] \
         [expr {abs([dict get $a gain_db] - 20.0) > 0.01}]
} {{} 1}

# ----------------------------------------------------------------------------
# Route from the summing node: rsum from gsum to g1
# ----------------------------------------------------------------------------
#
# polynomial.params with rsum = R from gsum, where Cin and Rf meet, to g1
# and c_gsum = C from gsum to ground; lg = 0 leaves Lg as rlg = RL =
# 50 ohm from g1 to vb, which c_vb holds; cin, cc and cout are shorts of
# 1 uF. Rf hangs open (cf = 0) and the gate draws no current, so C loads
# gsum and the route divides its voltage with RL:
#   X(w) = Gs / (Gs + j w C + 1/(R + RL)) * RL / (R + RL)
# V(g1) per volt of EMF, Gs = 1/rs. Past g1 the circuit is memoryless as
# in section 1 (v = -10 x - 40 x^3 at d2, the buffer's b1 = 1/2 and b3 =
# -0.005 per V^2), so for the side of tone a against tone b
#   H1 = -5 X(wa),  H3 = (-20 + 5) X(wa)^2 conj(X(wb))
# of which M1 gives -20 and the buffer +5: each intercept lies
# 10 log10 (|X(wa)| |X(wb)|) below its memoryless value, on both sides
# alike. With R = 25 ohm and C = 1 pF:
#   whole 11.1362, M1 9.8868, buffer 15.9074 dBm, gain 9.3214 dB
# R halved or doubled moves every figure by more than 1.2 dB (whole
# 9.9226 and 13.1698 dBm); R = 0 gives 8.5318 dBm and 11.9258 dB.

proc closed::divide {w r c} {
    set y [+ [complex [expr {0.02 + 1.0 / ($r + 50)}] 0] [complex 0 [expr {$w * $c}]]]
    * [/ [complex 0.02 0] $y] [complex [expr {50.0 / ($r + 50)}] 0]
}

proc closed::route {r c} {
    variable pi
    foreach {name fa fb} {lower 4.945e9 4.955e9 upper 4.955e9 4.945e9} {
        set xa [divide [expr {2 * $pi * $fa}] $r $c]
        set xb [divide [expr {2 * $pi * $fb}] $r $c]
        set h1 [* [complex -5 0] $xa]
        set x3 [* [* $xa $xa] [conj $xb]]
        set m1 [* [complex -20 0] $x3]
        set bf [* [complex 5 0] $x3]
        set g($name)   [expr {20 * log10(2 * [mod $h1])}]
        set all($name) [dbm [mod $h1] [mod [+ $m1 $bf]]]
        set one($name) [dbm [mod $h1] [mod $m1]]
        set buf($name) [dbm [mod $h1] [mod $bf]]
    }
    dict create iip3_dbm       [expr {min($all(lower), $all(upper))}] \
                iip3_lower_dbm $all(lower) \
                iip3_upper_dbm $all(upper) \
                gain_db        [expr {($g(lower) + $g(upper)) / 2}] \
                iip3_m1_dbm    [expr {min($one(lower), $one(upper))}] \
                iip3_buffer_dbm [expr {min($buf(lower), $buf(upper))}]
}

# polynomial.params with the route's circuit and rsum = r
proc routed {tag r} {
    derive polynomial $tag [list rsum $r c_gsum 1e-12 lg 0 rlg 50 cin 1e-6 cc 1e-6 cout 1e-6]
}

test volterra-1.13 {rsum of 25 ohm from 1 pF into 50 ohm: whole 11.1362 dBm, M1 9.8868, buffer 15.9074, 9.3214 dB} {
    set f [volterra [routed route 25]]
    list [compare $f [within [closed::route 25 1e-12] 0.001]] \
         [compare $f {
             iip3_dbm        11.1362 0.001  iip3_lower_dbm  11.1362 0.001
             iip3_upper_dbm  11.1362 0.001  gain_db          9.3214 0.001
             iip3_m1_dbm      9.8868 0.001  iip3_buffer_dbm 15.9074 0.001
         }]
} {{} {}}

test volterra-1.14 {rsum halved or doubled: the intercept and the gain more than 1 dB off} {
    set f [volterra [routed route 25]]
    set far {}
    foreach r {12.5 50} {
        set want [closed::route $r 1e-12]
        foreach name {iip3_dbm gain_db} {
            lappend far [expr {abs([dict get $f $name] - [dict get $want $name]) > 1.0}]
        }
    }
    set far
} {1 1 1 1}

test volterra-1.15 {rsum of 0: gsum is g1, c_gsum as c_g1; the closed form at 0 ohm and a micro-ohm alike} {
    set a [volterra [derive polynomial sum_on_g1 {c_g1 1e-12}]]
    set b [volterra [derive polynomial sum_short {rsum 0 c_gsum 1e-12}]]
    set c [volterra [routed route0 0]]
    set d [volterra [routed route1u 1e-6]]
    list [compare $b [within $a 1e-9]] \
         [expr {abs([dict get $a gain_db] - 20.0) > 0.01}] \
         [compare $c [within [closed::route 0 1e-12] 0.001]] \
         [compare $d [within $c 1e-5]]
} {{} 1 {} {}}

# ----------------------------------------------------------------------------
# Shunt feedback with a closed form
# ----------------------------------------------------------------------------
#
# feedback.params: rf = 500 ohm from g1 to d2 (Gf = 0.002 S), gm1_2 =
# 0.1 A/V^2, gm1_3 = -0.1 A/V^3.
#   det   = 0.022 * 0.007 + 0.002 * 0.048 = 2.5e-4
#   alpha = 0.02 * 0.007 / det = 0.56     beta  = -0.002 / det = -8 ohm
#   gamma = -0.048 * 0.02 / det = -3.84   delta = -0.022 / det = -88 ohm
#   g3 + 2 beta g2^2 = -0.1 - 16 * 0.01 = -0.26 A/V^3
#   v3    = -88 * 0.56^3 * -0.26 = 4.01809 V/V^3
#   H1    = -1.92, gain 20 log10 3.84 = 11.6866 dB
#   M1     H3 = 2.00905   A^2 = 1.27422  P = 3.1856 mW   5.0319 dBm
#   buffer H3 = -0.005 * (-3.84)^3 = 0.28312
#                         A^2 = 9.04220  P = 22.605 mW  13.5422 dBm
#   whole  H3 = 2.29216   A^2 = 1.11685  P = 2.7921 mW   4.4593 dBm
# The term fed back sets M1's intercept: left out (-0.1) it reads 4.15 dB
# higher, with its sign turned (+0.06) 6.37 dB higher, doubled (-0.42)
# 2.08 dB lower, halved (-0.18) 1.60 dB higher.

test volterra-2.1 {shunt feedback: 4.4593 dBm, M1 5.0319, buffer 13.5422, 11.6866 dB} {
    compare [volterra [case feedback]] {
        iip3_dbm        4.4593  0.001  iip3_lower_dbm  4.4593  0.001
        iip3_upper_dbm  4.4593  0.001  gain_db         11.6866 0.001
        iip3_m1_dbm     5.0319  0.001  iip3_buffer_dbm 13.5422 0.001
    }
} {}

test volterra-2.2 {shunt feedback: the closed form at 0.01 dB} {
    compare [volterra [case feedback]] [within [closed::memoryless 0.002 0.1 -0.1] 0.01]
} {}

test volterra-2.3 {the term fed back through rf, wrong in sign or size, is 1.5 dB off} {
    set got [dict get [volterra [case feedback]] iip3_m1_dbm]
    set far {}
    # g3 + k beta g2^2 for k = 0, -2, 4 and 1 in place of 2
    foreach term {-0.1 0.06 -0.42 -0.18} {
        set wrong [closed::dbm -1.92 [expr {0.5 * -88 * 0.56**3 * $term}]]
        lappend far [expr {abs($got - $wrong) > 1.5}]
    }
    set far
} {1 1 1 1}

test volterra-2.4 {gm1_2 with its sign turned: the same figures} {
    # the term fed back goes as g2^2
    set a [volterra [derive feedback square {gm1_2 -0.1}]]
    compare $a [within [closed::memoryless 0.002 -0.1 -0.1] 0.01]
} {}

# ----------------------------------------------------------------------------
# Memory: unequal sides
# ----------------------------------------------------------------------------
#
# tank_low.params and tank_high.params keep the memoryless input and
# follower of polynomial.params (b1 = 1/2, b3 = -0.005 per V^2; cin and
# cout are shorts of 1 uF, 32 micro-ohm beside 50 ohm) with gm1 = 0.01 S
# and gm1_3 = 0.04 A/V^3, and put at d2 a tank: c_d2 beside ld = 2 nH
# with rld = 0.5 ohm, and cc = 10 pF into rb = 5200 ohm, Q about 50.
# The follower draws no current, so
#   Z(w) = 1 / (j w c_d2 + 1/(rld + j w ld) + 1/(rb + 1/(j w cc)))
#   T(w) = rb / (rb + 1/(j w cc))          V(fg) over V(d2), coupling
#   K(w) = -gm1 Z(w) T(w)                   V(fg) per volt of EMF, drive
# and for the side of tone a against tone b, with w3 = 2 wa - wb:
#   H1 = b1 K(wa)
#   H3 = -b1 gm1_3 Z(w3) T(w3)  +  b3 K(wa)^2 conj(K(wb))
# M1's product sees the tank at w3, its tone at wa; the buffer's term
# has the same size on both sides.
#   c_d2 = 527.5 fF, 4.90 GHz:  lower 10.491, upper 4.913 dBm,
#     M1 -1.2215 (lower), buffer -1.4880, gain 26.7168 dB
#   c_d2 = 506.6 fF, 5.00 GHz:  lower 4.2414, upper 8.4671 dBm,
#     M1 -1.2176 (upper), buffer -1.6514, gain 26.8802 dB

proc closed::impedance {w cd2} {
    set jw [complex 0 $w]
    set y  [+ [* $jw [complex $cd2 0]] [/ [complex 1 0] [+ [complex 0.5 0] [* $jw [complex 2e-9 0]]]]]
    set y  [+ $y [/ [complex 1 0] [+ [complex 5200 0] [/ [complex 1 0] [* $jw [complex 10e-12 0]]]]]]
    /  [complex 1 0] $y
}

proc closed::coupling {w} {
    set jw [complex 0 $w]
    / [complex 5200 0] [+ [complex 5200 0] [/ [complex 1 0] [* $jw [complex 10e-12 0]]]]
}

proc closed::drive {w cd2} {
    * [complex -0.01 0] [* [impedance $w $cd2] [coupling $w]]
}

# {h1 m1 buffer} of one side
proc closed::side {cd2 fa fb} {
    variable pi
    set wa [expr {2 * $pi * $fa}]
    set wb [expr {2 * $pi * $fb}]
    set w3 [expr {2 * $wa - $wb}]
    set ka [drive $wa $cd2]
    set h1 [* [complex 0.5 0] $ka]
    set m1 [* [complex [expr {-0.5 * 0.04}] 0] [* [impedance $w3 $cd2] [coupling $w3]]]
    set bf [* [complex -0.005 0] [* [* $ka $ka] [conj [drive $wb $cd2]]]]
    list $h1 $m1 $bf
}

proc closed::tank {cd2} {
    foreach {name fa fb} {lower 4.945e9 4.955e9 upper 4.955e9 4.945e9} {
        lassign [side $cd2 $fa $fb] h1 m1 bf
        set g($name)   [expr {20 * log10(2 * [mod $h1])}]
        set all($name) [dbm [mod $h1] [mod [+ $m1 $bf]]]
        set one($name) [dbm [mod $h1] [mod $m1]]
        set buf($name) [dbm [mod $h1] [mod $bf]]
    }
    dict create iip3_dbm       [expr {min($all(lower), $all(upper))}] \
                iip3_lower_dbm $all(lower) \
                iip3_upper_dbm $all(upper) \
                gain_db        [expr {($g(lower) + $g(upper)) / 2}] \
                iip3_m1_dbm    [expr {min($one(lower), $one(upper))}] \
                iip3_buffer_dbm [expr {min($buf(lower), $buf(upper))}]
}

test volterra-3.1 {tank below the tones: the upper side, 4.913 dBm} {
    set f [volterra [case tank_low]]
    list [compare $f [within [closed::tank 527.5e-15] 0.001]] \
         [compare $f {iip3_dbm 4.913 0.001 iip3_lower_dbm 10.491 0.001}] \
         [expr {[dict get $f iip3_dbm] == [dict get $f iip3_upper_dbm]}]
} {{} {} 1}

test volterra-3.2 {tank above the tones, upper tone first: the lower side, 4.241 dBm} {
    set f [volterra [case tank_high]]
    list [compare $f [within [closed::tank 506.6e-15] 0.001]] \
         [compare $f {iip3_dbm 4.2414 0.001 iip3_upper_dbm 8.4671 0.001}] \
         [expr {[dict get $f iip3_dbm] == [dict get $f iip3_lower_dbm]}]
} {{} {} 1}

test volterra-3.3 {each tank with its tones in the other order: the same figures} {
    set a [volterra [case tank_low]]
    set b [volterra [derive tank_low low_swapped {f1 4.955e9 f2 4.945e9}]]
    set c [volterra [case tank_high]]
    set d [volterra [derive tank_high high_swapped {f1 4.945e9 f2 4.955e9}]]
    list [compare $b [within $a 1e-5]] [compare $d [within $c 1e-5]]
} {{} {}}

# ----------------------------------------------------------------------------
# Singular circuit and no intercept
# ----------------------------------------------------------------------------
#
# singular.params: the follower with c_gsf = Cg = 100 fF, c_src = Cs =
# 200 fF, gmf = 0.02 S and no tail conductance drives cout = 1 pF into
# rs = 50 ohm. Its source admittance is Ys = j w Cs + 1/(rs + 1/(j w
# cout)), and its gate shows
#   Z_fg = 1/(j w Cg) + 1/Ys + gmf / (j w Cg Ys)
# of negative real part. With cc = 1 pF, rb open (1e18 ohm) and nothing
# else on d2 (c_gd, cf, c_nd, gds2, c_d2 all 0), the coil
#   rld + j w ld = -(Z_fg + 1/(j w cc))
# at w = 2 pi 4.945 GHz cancels the loop's impedance: rld = 194.34 ohm,
# ld = 19.271 nH. V(d2), V(fg), V(src) and V(rfout) then solve Y v = 0.

# {rld ld} that close the loop
proc closed::loop {} {
    variable pi
    set w   [expr {2 * $pi * 4.945e9}]
    set jw  [complex 0 $w]
    set one [complex 1 0]
    set cg  [* $jw [complex 100e-15 0]]
    set ys  [+ [* $jw [complex 200e-15 0]] \
               [/ $one [+ [complex 50 0] [/ $one [* $jw [complex 1e-12 0]]]]]]
    set zfg [+ [+ [/ $one $cg] [/ $one $ys]] [/ [complex 0.02 0] [* $cg $ys]]]
    set z   [+ $zfg [/ $one [* $jw [complex 1e-12 0]]]]
    list [expr {-[real $z]}] [expr {-[imag $z] / $w}]
}

test volterra-4.1 {singular circuit: fails at 4.945 GHz} {
    refused "*singular circuit*at 4.945e+09 Hz" [case singular]
} {}

test volterra-4.2 {singular.params holds the closed form's rld and ld} {
    lassign [closed::loop] rld ld
    set text [slurp [case singular]]
    regexp -line {^rld\s*=\s*(\S+)$} $text -> file_rld
    regexp -line {^ld\s*=\s*(\S+)$}  $text -> file_ld
    list [expr {abs($file_rld / $rld - 1) < 1e-12}] [expr {abs($file_ld / $ld - 1) < 1e-12}] \
         [expr {abs($rld - 194.34) < 0.01}] [expr {abs($ld - 19.271e-9) < 0.001e-9}]
} {1 1 1 1}

test volterra-4.3 {rld 1 % off the loop: a circuit that solves} {
    set f [volterra [derive singular offloop {rld 196.28}]]
    llength [dict keys $f]
} {6}

test volterra-4.4 {M1 linear, then the buffer linear: no intercept for that figure} {
    list [refused "*iip3_m1: third-order product at 4.935e+09 Hz is zero, no intercept" \
                [derive polynomial linear_m1 {gm1_3 0}]] \
         [refused "*iip3_buffer: third-order product at 4.935e+09 Hz is zero, no intercept" \
                [derive polynomial linear_buffer {gmf_3 0 gdst_3 0}]]
} {{} {}}

# ----------------------------------------------------------------------------
# Every element in place: against a two-tone transient
# ----------------------------------------------------------------------------
#
# No closed form holds with every capacitance in place, so full.params is
# checked against ngspice: full.sp holds the same circuit as elements and
# polynomial B sources, two tones at -45 dBm, and meas/twotone.tcl reads
# the intercept of each side. At -45 dBm the fifth-order terms move the
# measured intercept by about 0.01 dB from the small-signal limit that the
# Volterra kernels give (0.05 dB at -40 dBm, 0.47 dB at -30 dBm).

# figures of the two-tone transient of full.sp on full.params
proc fulltran {} {
    set lines {}
    foreach line [split [slurp [case full]] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]
                && $name ni {temp vdd0 gamma1 gamma2 gammaf gammat gmt}} {
            lappend lines ".param $name = $value"
        }
    }
    set d [spice full.sp full [list "* parameters\n" "[join $lines \n]\n"]]
    figures [meas twotone -source emf $d/twotone.txt]
}

test volterra-5.1 {full circuit: each side within 0.03 dB of the transient} {
    set tran [fulltran]
    set want {}
    foreach name {iip3_lower_dbm iip3_upper_dbm gain_db} {
        lappend want $name [dict get $tran $name] 0.03
    }
    compare [volterra [case full]] $want
} {}

# The gate network of full.params (rgf = 100 ohm) moves the intercept by
# about 0.2 dB, so the transient tells it from half of it or none
test volterra-5.2 {full circuit with rgf halved or left out: each side over 0.06 dB from the transient} {
    set tran [fulltran]
    set far {}
    foreach r {50 0} {
        set f [volterra [derive full gate$r [list rgf $r]]]
        foreach name {iip3_lower_dbm iip3_upper_dbm} {
            lappend far [expr {abs([dict get $f $name] - [dict get $tran $name]) > 0.06}]
        }
    }
    set far
} {1 1 1 1}

# So does the route of full.params (rsum = 8 ohm, about 0.25 dB)
test volterra-5.3 {full circuit with rsum halved or left out: each side over 0.06 dB from the transient} {
    set tran [fulltran]
    set far {}
    foreach r {4 0} {
        set f [volterra [derive full sum$r [list rsum $r]]]
        foreach name {iip3_lower_dbm iip3_upper_dbm} {
            lappend far [expr {abs([dict get $f $name] - [dict get $tran $name]) > 0.06}]
        }
    }
    set far
} {1 1 1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test volterra-6.1 {missing file, empty file} {
    list [refused "*no such file*" [scratch nosuch.params]] \
         [refused "*empty file" [spit [scratch empty.params] ""]]
} {{} {}}

test volterra-6.2 {garbled value} {
    refused "*garbled.params line 31: gm1 is not a finite number: \"0.O5\"" \
        [case garbled]
} {}

test volterra-6.3 {truncated inside a value, truncated at a line end} {
    list [refused "*truncated.params: last line has no newline (truncated file?)" \
                [case truncated]] \
         [refused "*missing parameter(s): gamma1, gamma2, gammaf, gammat, gmt" \
                [rewrite polynomial cut {gamma1 {} gamma2 {} gammaf {} gammat {} gmt {}}]]
} {{} {}}

test volterra-6.4 {missing parameter} {
    refused "*missing.params: missing parameter(s): rg" [case missing]
} {}

test volterra-6.5 {unknown parameter} {
    refused "*unknown.params line 34: unknown parameter gm3" [case unknown]
} {}

test volterra-6.6 {repeated parameter} {
    refused "*line 101: rf repeated (first on line 28)" \
        [rewrite polynomial repeated {} {"rf = 500"}]
} {}

test volterra-6.7 {values that are not finite numbers} {
    list [refused "*rf is not a finite number: \"inf\"" [derive polynomial inf {rf inf}]] \
         [refused "*rf is not a finite number: \"nan\"" [derive polynomial nan {rf nan}]] \
         [refused "*rf is not a finite number: \"1e999\"" [derive polynomial big {rf 1e999}]] \
         [refused "*c_gd is not a finite number: \"12f\"" [derive polynomial suffix {c_gd 12f}]]
} {{} {} {} {}}

test volterra-6.8 {lines not of the form name = value} {
    list [refused "*line 33: not \"name = value\": \"gm1 0.05\"" \
                [rewrite polynomial noequals {gm1 "gm1 0.05"}]] \
         [refused "*line 33: not \"name = value\": \"gm1 = 0.05 S\"" \
                [derive polynomial unit {gm1 "0.05 S"}]] \
         [refused "*line 33: not \"name = value\": \"gm1 = 0.05 # M1\"" \
                [derive polynomial comment {gm1 "0.05 # M1"}]]
} {{} {} {}}

test volterra-6.9 {values out of range} {
    list [refused "*rs must be above 0, got 0" [derive polynomial rs0 {rs 0}]] \
         [refused "*gm1 must be above 0, got -0.05" [derive polynomial gm1neg {gm1 -0.05}]] \
         [refused "*c_gd must be at least 0, got -1e-15" [derive polynomial cgdneg {c_gd -1e-15}]] \
         [refused "*gmt must be at least 0, got -0.01" [derive polynomial gmtneg {gmt -0.01}]]
} {{} {} {} {}}

test volterra-6.10 {tones equal, lower product not above 0 Hz} {
    list [refused "*f1 and f2 are both 4.945e+09 Hz" \
                [derive polynomial equal {f2 4.945e9}]] \
         [refused "*lower product 2 f_low - f_high is -1.011e+10 Hz, not above 0 Hz" \
                [derive polynomial far {f2 2e10}]]
} {{} {}}

test volterra-6.11 {usage: no file, two files, an option} {
    set file [case polynomial]
    list [refused "*expected 1 data file(s), got 0*"] \
         [refused "*expected 1 data file(s), got 2*" $file $file] \
         [refused "*unknown option -f1*" -f1 4.9e9 $file]
} {{} {} {}}

test volterra-6.12 {a file without the summing node, a route below 0 ohm} {
    list [refused "*nosum.params: missing parameter(s): c_gsum, rsum" \
                [rewrite polynomial nosum {rsum {} c_gsum {}}]] \
         [refused "*rsum must be at least 0, got -1" [derive polynomial rsumneg {rsum -1}]] \
         [refused "*c_gsum must be at least 0, got -1e-15" [derive polynomial cgsumneg {c_gsum -1e-15}]]
} {{} {} {}}

# ----------------------------------------------------------------------------
# End
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
