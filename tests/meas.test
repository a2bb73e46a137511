# ----------------------------------------------------------------------------
# meas.test : S-parameter, supply rejection and noise measurement scripts
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
package require math::complexnumbers

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-meas-[pid]-[clock milliseconds]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Files and processes
# ----------------------------------------------------------------------------

source [file join $here helpers.tcl]

# ----------------------------------------------------------------------------
# Data files written here
# ----------------------------------------------------------------------------

# complex {re im} of a number or a pair
proc cx {v} {
    expr {[llength $v] == 2 ? $v : [list $v 0.0]}
}

# ngspice-style line of numbers
proc row {args} {
    set line ""
    foreach v $args { append line [format "  %.8e" $v] }
    return "$line\n"
}

# drive files TAG-1.txt and TAG-2.txt from rows {f s11 s21 s12 s22}
proc sfiles {tag rows} {
    set head " frequency  v(rfin)  v(rfin)  v(rfout)  v(rfout)\n"
    set t1 $head
    set t2 $head
    foreach r $rows {
        lassign $r f s11 s21 s12 s22
        lassign [cx $s11] a b;  lassign [cx $s21] c d
        lassign [cx $s12] e g;  lassign [cx $s22] h i
        append t1 [row $f [expr {($a + 1) / 2.0}] [expr {$b / 2.0}] \
                          [expr {$c / 2.0}] [expr {$d / 2.0}]]
        append t2 [row $f [expr {$e / 2.0}] [expr {$g / 2.0}] \
                          [expr {($h + 1) / 2.0}] [expr {$i / 2.0}]]
    }
    list [spit [scratch $tag-1.txt] $t1] [spit [scratch $tag-2.txt] $t2]
}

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
# Networks by hand (source and load 50 ohm)
# ----------------------------------------------------------------------------

namespace eval net {
    namespace import ::math::complexnumbers::*
}

proc net::par {a b} {
    / [* $a $b] [+ $a $b]
}

# S11 and S21 of a pi network: shunt za, series zs, shunt zb
proc net::pi {za zs zb} {
    set z0  [complex 50 0]
    set zl  [par $zb $z0]
    set z2  [+ $zs $zl]
    set zin [par $za $z2]
    set v1  [/ $zin [+ $zin $z0]]
    set v2  [/ [* $v1 $zl] $z2]
    list [/ [- $zin $z0] [+ $zin $z0]] [* [complex 2 0] $v2]
}

proc net::db {z} {
    expr {20 * log10([mod $z])}
}

# resistive pi: {s11_db s21_db s22_db}
proc net::pads {ra rs rb} {
    lassign [lmap r [list $ra $rs $rb] {expr {double($r)}}] ra rs rb
    lassign [pi [complex $ra 0] [complex $rs 0] [complex $rb 0]] s11 s21
    lassign [pi [complex $rb 0] [complex $rs 0] [complex $ra 0]] s22
    list [db $s11] [db $s21] [db $s22]
}

# rlc.sp at f: {s11_db s21_db s22_db}
proc net::rlc {f} {
    set w    [expr {2 * acos(-1) * $f}]
    set open [complex 1e30 0]
    set zs   [complex 10 [expr {$w * 2e-9}]]
    set zc   [complex 0 [expr {-1 / ($w * 0.5e-12)}]]
    lassign [pi $open $zs $zc] s11 s21
    lassign [pi $zc $zs $open] s22
    list [db $s11] [db $s21] [db $s22]
}

# noise figure of a matched pad of S21 (dB) at tc Celsius
proc nf_pad {s21db tc} {
    set loss [expr {10 ** (-$s21db / 10)}]
    expr {10 * log10(1 + ($loss - 1) * ($tc + 273.15) / 290)}
}

# ----------------------------------------------------------------------------
# S-parameters: matched pi pads
# ----------------------------------------------------------------------------

test sparam-1.1 {6.02 dB pi pad: S21 exact, S11 and S22 low} {
    set d [spice pipad.sp pad602]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    lassign [net::pads 150 37.5 150] - s21
    set bad [compare $f [list s21_db $s21 0.01 s21_db -6.0206 0.01]]
    foreach name {s11_max_db s22_max_db} {
        if {[dict get $f $name] > -60} { lappend bad "$name not below -60" }
    }
    set bad
} {}

test sparam-1.2 {6.00 dB pi pad (150.48, 37.35 ohm)} {
    set d [spice pipad.sp pad600 {
        ".param r_shunt=150 r_series=37.5" ".param r_shunt=150.48 r_series=37.35"
    }]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    lassign [net::pads 150.48 37.35 150.48] - s21
    compare $f [list s21_db $s21 0.01 s21_db -6.00 0.01]
} {}

test sparam-1.3 {all seven figures, nothing else} {
    set d [spice pipad.sp pad602]
    lsort [dict keys [figures [meas sparam $d/drive1.txt $d/drive2.txt]]]
} {delta_max delta_max_freq_ghz k_min k_min_freq_ghz s11_max_db s21_db s22_max_db}

test sparam-1.4 {pad is reciprocal and stable: K and delta} {
    set d [spice pipad.sp pad602]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    # S11 = S22 = 0: delta = |S21|^2, K = (1 + |S21|^4) / (2 |S21|^2)
    set g2 [expr {10 ** ([dict get $f s21_db] / 10)}]
    compare $f [list delta_max $g2 1e-4 k_min [expr {(1 + $g2**2) / (2 * $g2)}] 1e-4]
} {}

# ----------------------------------------------------------------------------
# S-parameters: unequal ports, drive and column order
# ----------------------------------------------------------------------------

test sparam-2.1 {unequal pi: S11 and S22 as computed by hand} {
    set d [spice asym.sp asym]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    lassign [net::pads 100 40 300] s11 s21 s22
    compare $f [list s11_max_db $s11 0.01 s21_db $s21 0.01 s22_max_db $s22 0.01]
} {}

test sparam-2.2 {unequal pi: drives swapped swap S11 and S22} {
    set d [spice asym.sp asym]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    set r [figures [meas sparam -in rfout -out rfin $d/drive2.txt $d/drive1.txt]]
    set bad [compare $r [list s11_max_db [dict get $f s22_max_db] 1e-4 \
                              s22_max_db [dict get $f s11_max_db] 1e-4 \
                              s21_db     [dict get $f s21_db]     1e-4]]
    if {abs([dict get $f s11_max_db] - [dict get $f s22_max_db]) < 1} {
        lappend bad "S11 and S22 too close to tell apart"
    }
    set bad
} {}

test sparam-2.3 {unequal pi: v(rfout) before v(rfin) gives the same} {
    set d [spice asym.sp asym]
    set a [meas sparam $d/drive1.txt $d/drive2.txt]
    set b [meas sparam $d/drive1_rev.txt $d/drive2_rev.txt]
    set c [meas sparam $d/drive1.txt $d/drive2_rev.txt]
    figures $a
    list [expr {[dict get $b out] eq [dict get $a out]}] \
         [expr {[dict get $c out] eq [dict get $a out]}]
} {1 1}

test sparam-2.4 {lossy RL with shunt C: complex S at f0 and in band} {
    set d [spice rlc.sp rlc]
    set f [figures [meas sparam $d/drive1.txt $d/drive2.txt]]
    lassign [net::rlc 4.95e9] - s21
    set s11 -1e9
    set s22 -1e9
    foreach fb {4.9e9 4.95e9 5.0e9} {
        lassign [net::rlc $fb] a - b
        set s11 [expr {max($s11, $a)}]
        set s22 [expr {max($s22, $b)}]
    }
    compare $f [list s21_db $s21 0.01 s11_max_db $s11 0.01 s22_max_db $s22 0.01]
} {}

# ----------------------------------------------------------------------------
# S-parameters: worst points, hand-made data
# ----------------------------------------------------------------------------
#
# Set A, real S values; K and |delta| by hand:
#   f (GHz)  S11  S21  S12  S22   |delta|   K
#   0.1      0.9  0.5  0.2  0.5   0.35      0.3125
#   4.9      0.3  0.5  0.4  0.05  0.185     2.3543125
#   4.95     0.1  0.5  0.4  0.1   0.19      2.54025
#   5.0      0.2  0.5  0.4  0.25  0.15      2.3
#   20       0    0.5  0.8  0     0.4       1.45
# In band: S11 worst 0.3 (-10.4576 dB) at 4.9, S22 worst 0.25 (-12.0412 dB)
# at 5.0.  Set B holds the same rows with 0.1 <-> 20 and 4.9 <-> 5.0
# exchanged, so every worst moves to the other end.

set rowsA {
    {0.1e9  0.9 0.5 0.2 0.5}
    {4.9e9  0.3 0.5 0.4 0.05}
    {4.95e9 0.1 0.5 0.4 0.1}
    {5.0e9  0.2 0.5 0.4 0.25}
    {20e9   0   0.5 0.8 0}
}
set rowsB {}
foreach f {0.1e9 4.9e9 4.95e9 5.0e9 20e9} r [lreverse $rowsA] {
    lappend rowsB [lreplace $r 0 0 $f]
}

test sparam-3.1 {set A: K least at the low end, delta greatest at the high} {
    set f [figures [meas sparam {*}[sfiles setA $rowsA]]]
    compare $f {
        k_min       0.3125   1e-5   k_min_freq_ghz     0.1   1e-9
        delta_max   0.4      1e-6   delta_max_freq_ghz 20    1e-9
        s11_max_db -10.4576  1e-3   s22_max_db        -12.0412 1e-3
        s21_db     -6.0206   1e-3
    }
} {}

test sparam-3.2 {set B: K least at the high end, delta greatest at the low} {
    set f [figures [meas sparam {*}[sfiles setB $rowsB]]]
    compare $f {
        k_min       0.3125   1e-5   k_min_freq_ghz     20    1e-9
        delta_max   0.4      1e-6   delta_max_freq_ghz 0.1   1e-9
        s11_max_db -10.4576  1e-3   s22_max_db        -12.0412 1e-3
    }
} {}

test sparam-3.3 {set A with -span from 1 GHz: K least at 20 GHz} {
    set f [figures [meas sparam -span {1e9 20e9} {*}[sfiles setA $rowsA]]]
    compare $f {k_min 1.45 1e-5 k_min_freq_ghz 20 1e-9 delta_max 0.4 1e-6}
} {}

test sparam-3.4 {set A with -band holding only 4.95 GHz} {
    set f [figures [meas sparam -band {4.95e9 4.95e9} {*}[sfiles setA $rowsA]]]
    compare $f {s11_max_db -20 1e-3 s22_max_db -20 1e-3}
} {}

test sparam-3.5 {complex S21 interpolated at f0; S12 = 0 gives K 1e30} {
    set files [sfiles setC {
        {0.1e9 0 {1 0} 0 0}
        {4.9e9 0 {1 0} 0 0}
        {5.0e9 0 {0 1} 0 0}
        {20e9  0 {0 1} 0 0}
    }]
    set run [meas sparam {*}$files]
    set bad [compare [figures $run] {s21_db -3.0103 1e-3 k_min 1e30 1e24}]
    if {![string match *note* [dict get $run err]]} { lappend bad "no note on K" }
    set bad
} {}

# ----------------------------------------------------------------------------
# S-parameters: bad input
# ----------------------------------------------------------------------------

test sparam-4.1 {missing file} {
    set d [spice pipad.sp pad602]
    fails "*no such file*" sparam $d/drive1.txt [scratch nosuch.txt]
} {}

test sparam-4.2 {empty file} {
    set d [spice pipad.sp pad602]
    fails "*empty file*" sparam $d/drive1.txt [spit [scratch empty.txt] ""]
} {}

test sparam-4.3 {truncated mid-row} {
    set d [spice pipad.sp pad602]
    set text [slurp $d/drive2.txt]
    set cut  [spit [scratch cut.txt] [string range $text 0 end-30]]
    list [fails "*fields*truncated*" sparam $d/drive1.txt $cut] \
         [fails "*fields*truncated*" sparam [midrow $d/drive1.txt mid1.txt] $d/drive2.txt]
} {{} {}}

test sparam-4.4 {truncated at a whole row before the span end} {
    set d [spice pipad.sp pad602]
    set a [mangle $d/drive1.txt short1.txt { set lines [lrange $lines 0 300] }]
    set b [mangle $d/drive2.txt short2.txt { set lines [lrange $lines 0 300] }]
    fails "*do not cover the span*" sparam $a $b
} {}

test sparam-4.5 {garbled number} {
    set d [spice pipad.sp pad602]
    set g [mangle $d/drive1.txt garbled.txt {
        lset lines 5 [string map {e-01 e-0l} [lindex $lines 5]]
    }]
    fails "*line 6: not a number*" sparam $g $d/drive2.txt
} {}

test sparam-4.6 {missing column} {
    set d [spice pipad.sp pad602]
    fails "*no column v(lna_out)*" sparam -out lna_out $d/drive1.txt $d/drive2.txt
} {}

test sparam-4.7 {no header line} {
    set d [spice pipad.sp pad602]
    set h [mangle $d/drive1.txt nohead.txt { set lines [lrange $lines 1 end] }]
    fails "*no header*" sparam $h $d/drive2.txt
} {}

test sparam-4.8 {frequencies not increasing} {
    set d [spice pipad.sp pad602]
    set swap {
        set lines [lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10]]
    }
    fails "*not increasing*" sparam [mangle $d/drive1.txt swap1.txt $swap] \
                                    [mangle $d/drive2.txt swap2.txt $swap]
} {}

test sparam-4.9 {drive files on different frequency points} {
    lassign [sfiles setA $rowsA] a1
    lassign [sfiles setD [lreplace $rowsA 2 2 {4.96e9 0.1 0.5 0.4 0.1}]] - d2
    fails "*differ in frequency*" sparam $a1 $d2
} {}

test sparam-4.10 {drive files with different point counts} {
    lassign [sfiles setA $rowsA] a1
    lassign [sfiles setE [lrange $rowsA 0 3]] - e2
    fails "*differ in number*" sparam $a1 $e2
} {}

test sparam-4.11 {f0 outside the data} {
    fails "*outside the data*" sparam -f0 25e9 -span {1e9 10e9} {*}[sfiles setA $rowsA]
} {}

test sparam-4.12 {no point in band} {
    fails "*no frequency point in band*" sparam -band {4.91e9 4.92e9} \
        {*}[sfiles setA $rowsA]
} {}

test sparam-4.13 {unknown option, missing file argument} {
    list [fails "*unknown option -z1*" sparam -z1 50 {*}[sfiles setA $rowsA]] \
         [fails "*expected 2 data file*" sparam [lindex [sfiles setA $rowsA] 0]]
} {{} {}}

# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------
#
# RC sections of 1 kohm, 15.9155 pF, x = 2 pi f R C:
#   high-pass rejection 10 log10(1 + 1/x^2), least at the band top
#   low-pass  rejection 10 log10(1 + x^2),   least at the band bottom
# The sweep runs a decade beyond each band end, where rejection is lower
# still, so points outside the band must be ignored.

proc rc_x {f} {
    expr {2 * acos(-1) * $f * 1e3 * 15.9155e-12}
}

test psr-1.1 {high-pass: worst rejection at 100 MHz} {
    set d [spice psr_rc.sp psr]
    set f [figures [meas psr -out hp $d/psr.txt]]
    compare $f [list rejection_db [expr {10 * log10(1 + 1 / [rc_x 100e6]**2)}] 1e-4 \
                     rejection_freq_mhz 100 1e-9]
} {}

test psr-1.2 {low-pass: worst rejection at 1 MHz} {
    set d [spice psr_rc.sp psr]
    set f [figures [meas psr -out lp $d/psr.txt]]
    compare $f [list rejection_db [expr {10 * log10(1 + [rc_x 1e6]**2)}] 1e-4 \
                     rejection_freq_mhz 1 1e-9]
} {}

test psr-1.3 {high-pass with -band up to 10 MHz: 3.01 dB at 10 MHz} {
    set d [spice psr_rc.sp psr]
    set f [figures [meas psr -out hp -band {1e6 10e6} $d/psr.txt]]
    compare $f {rejection_db 3.0103 1e-3 rejection_freq_mhz 10 1e-9}
} {}

test psr-1.4 {hand-made file: worst inside the band, out-of-band ignored} {
    set file [spit [scratch psr-hand.txt] [join [list \
        " frequency  v(rfout)  v(rfout)  v(vdd)  v(vdd)\n" \
        [row 0.5e6 0.9 0 1 0] [row 1e6 0.01 0 1 0] [row 10e6 0 0.1 0 1] \
        [row 100e6 0.001 0 1 0] [row 200e6 1 0 1 0]] ""]]
    compare [figures [meas psr $file]] {rejection_db 20 1e-6 rejection_freq_mhz 10 1e-9}
} {}

test psr-2.1 {missing file, empty file, missing column} {
    set d [spice psr_rc.sp psr]
    list [fails "*no such file*" psr [scratch nosuch.txt]] \
         [fails "*empty file*" psr [spit [scratch empty.txt] "\n\n"]] \
         [fails "*no column v(vbat)*" psr -supply vbat -out hp $d/psr.txt]
} {{} {} {}}

test psr-2.2 {truncated mid-row, and at a whole row before 100 MHz} {
    set d [spice psr_rc.sp psr]
    set text [slurp $d/psr.txt]
    set cut  [spit [scratch psr-cut.txt] [string range $text 0 end-40]]
    set short [mangle $d/psr.txt psr-short.txt { set lines [lrange $lines 0 25] }]
    list [fails "*fields*" psr -out hp $cut] \
         [fails "*do not cover the band*" psr -out hp $short]
} {{} {}}

test psr-2.3 {garbled number} {
    set d [spice psr_rc.sp psr]
    set g [mangle $d/psr.txt psr-garbled.txt {
        lset lines 3 [regsub {e-0(\d)} [lindex $lines 3] {e-0\1.5}]
    }]
    fails "*line 4: not a number*" psr -out hp $g
} {}

# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

test noise-1.1 {6.02 dB pad at 85 C: 6.73 dB} {
    set d [spice pipad_noise.sp noise85 {".temp 27" ".temp 85"}]
    lassign [net::pads 150 37.5 150] - s21
    set f [figures [meas noise $d/noise.txt]]
    compare $f [list nf_db 6.73 0.05 nf_db [nf_pad $s21 85] 0.005]
} {}

test noise-1.2 {6.02 dB pad at -40 C: 5.33 dB} {
    set d [spice pipad_noise.sp noise-40 {".temp 27" ".temp -40"}]
    lassign [net::pads 150 37.5 150] - s21
    set f [figures [meas noise $d/noise.txt]]
    compare $f [list nf_db 5.33 0.05 nf_db [nf_pad $s21 -40] 0.005]
} {}

test noise-1.3 {6.00 dB pad at 85 C: F = 1 + (L - 1) T / 290} {
    set d [spice pipad_noise.sp noise600 {
        ".temp 27" ".temp 85"
        ".param r_shunt=150 r_series=37.5" ".param r_shunt=150.48 r_series=37.35"
    }]
    lassign [net::pads 150.48 37.35 150.48] - s21
    set f [figures [meas noise $d/noise.txt]]
    compare $f [list nf_db [nf_pad $s21 85] 0.005]
} {}

# inoise giving noise factor F with Rs = 50 ohm
proc inoise {nf} {
    expr {sqrt(($nf - 1) * 4 * 1.380649e-23 * 290 * 50)}
}

test noise-1.4 {F read at its own row, never between rows: F 2 and 4} {
    set file [spit [scratch noise-two.txt] [join [list \
        " frequency  inoise_spectrum\n" \
        [row 4.9e9 [inoise 2]] [row 5.0e9 [inoise 4]]] ""]]
    list [compare [figures [meas noise -f0 4.9e9 $file]] {nf_db 3.0103 1e-4}] \
         [compare [figures [meas noise -f0 5.0e9 $file]] {nf_db 6.0206 1e-4}] \
         [fails "*no row at f0 = 4.95e+09 Hz" noise $file]
} {{} {} {}}

test noise-1.5 {-rs and -column options} {
    set file [spit [scratch noise-rs.txt] [join [list \
        " frequency  onoise_spectrum  inoise_spectrum\n" \
        [row 4.95e9 1 [inoise 2]]] ""]]
    list [compare [figures [meas noise $file]] {nf_db 3.0103 1e-4}] \
         [compare [figures [meas noise -rs 100 $file]] {nf_db 1.7609 1e-4}] \
         [fails "*no column zz*" noise -column zz $file]
} {{} {} {}}

# The bench's sweep, 4.0 to 6.0 GHz in 41 points, with F = 1 + (i + 1) / 20
# at point i: every row differs, so a neighbour or a value between two
# rows is caught. 4.95 GHz is point 19, F 2.
proc sweep {name {drop {}}} {
    set text " frequency  inoise_spectrum\n"
    for {set i 0} {$i < 41} {incr i} {
        set f [expr {4.0e9 + $i * 50e6}]
        if {$f == $drop} continue
        append text [row $f [inoise [expr {1 + ($i + 1) / 20.0}]]]
    }
    spit [scratch $name] $text
}

test noise-1.6 {41-point sweep: the 4.95 GHz row, and other rows by -f0} {
    set file [sweep noise-sweep.txt]
    set d    [spice pipad_noise.sp noise85-sweep {
        ".temp 27" ".temp 85"
        "lin 1 4.95e9 4.95e9 1" "lin 41 4.0e9 6.0e9 1"
    }]
    lassign [net::pads 150 37.5 150] - s21
    list [compare [figures [meas noise $file]]            {nf_db 3.0103 1e-4}] \
         [compare [figures [meas noise -f0 4.0e9 $file]]  {nf_db 0.2119 1e-4}] \
         [compare [figures [meas noise -f0 6.0e9 $file]]  {nf_db 4.8430 1e-4}] \
         [compare [figures [meas noise $d/noise.txt]] [list nf_db [nf_pad $s21 85] 0.005]] \
         [llength [split [string trim [slurp $d/noise.txt]] \n]]
} {{} {} {} {} 42}

test noise-1.7 {sweep without its 4.95 GHz row fails} {
    fails "*no row at f0 = 4.95e+09 Hz" noise [sweep noise-gap.txt 4.95e9]
} {}

test noise-2.1 {bad input: missing, empty, cut, garbled, off f0} {
    set d [spice pipad_noise.sp noise85 {".temp 27" ".temp 85"}]
    set text [slurp $d/noise.txt]
    list [fails "*no such file*" noise [scratch nosuch.txt]] \
         [fails "*empty file*" noise [spit [scratch empty.txt] ""]] \
         [fails "*fields*" noise [midrow $d/noise.txt noise-cut.txt]] \
         [fails "*not a number*" noise [spit [scratch noise-bad.txt] \
                                      [string map {e-09 e-O9} $text]]] \
         [fails "*outside the data*" noise -f0 4.9e9 $d/noise.txt]
} {{} {} {} {} {}}

# ----------------------------------------------------------------------------
# End
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
