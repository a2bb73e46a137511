#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sparam.tcl : S-parameters, Rollett K and delta from AC runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval sparam {
    variable usage "sparam.tcl ?-in NODE? ?-out NODE? ?-f0 4.95e9?\
                    ?-band {4.9e9 5.0e9}? ?-span {0.1e9 20e9}? DRIVE1 DRIVE2"
    # K taken where |S12 S21| is exactly 0
    variable kinf  1e30
}

# ----------------------------------------------------------------------------
# Curves of two read runs
# ----------------------------------------------------------------------------

# S-parameters, K and delta at each point of two runs, port 1 then port 2
# driven, as a dict of lists: freq, s11 s21 s12 s22 as {re im}, s11_db
# s21_db s22_db, k, delta, and infinite (points where K is taken as kinf)
proc sparam::curves {d1 d2 in out} {
    variable kinf
    set file1 [dict get $d1 file]
    set file2 [dict get $d2 file]
    set v1    "v($in)"
    set v2    "v($out)"

    # the two runs on the same points
    set freq [dict get $d1 freq]
    if {[llength $freq] != [llength [dict get $d2 freq]]} {
        wrdata::fail "$file1 and $file2 differ in number of frequency points"
    }
    foreach f $freq g [dict get $d2 freq] {
        if {abs($f - $g) > 1e-9 * abs($f)} {
            wrdata::fail "$file1 and $file2 differ in frequency\
                          ([wrdata::hz $f] vs [wrdata::hz $g])"
        }
    }

    # Each port is driven by a 1 V EMF behind the port resistance, so the
    # incident wave is E/2 and S11 = 2 V1/E - 1, S21 = 2 V2/E.
    set e      1.0
    set curves [dict create freq $freq infinite 0]
    foreach a1 [wrdata::complex $d1 $v1] b1 [wrdata::complex $d1 $v2] \
            a2 [wrdata::complex $d2 $v1] b2 [wrdata::complex $d2 $v2] {
        set s11 [wrdata::cscale $a1 [expr {2 / $e}] -1.0]
        set s21 [wrdata::cscale $b1 [expr {2 / $e}]]
        set s22 [wrdata::cscale $b2 [expr {2 / $e}] -1.0]
        set s12 [wrdata::cscale $a2 [expr {2 / $e}]]
        set t   [wrdata::cabs [wrdata::cmul $s12 $s21]]
        set dlt [wrdata::cabs [wrdata::csub [wrdata::cmul $s11 $s22] \
                                            [wrdata::cmul $s12 $s21]]]
        set m11 [wrdata::cabs $s11]
        set m22 [wrdata::cabs $s22]
        if {$t == 0} {
            set k $kinf
            dict incr curves infinite
        } else {
            set k [expr {(1 - $m11**2 - $m22**2 + $dlt**2) / (2 * $t)}]
        }
        dict lappend curves s11    $s11
        dict lappend curves s21    $s21
        dict lappend curves s12    $s12
        dict lappend curves s22    $s22
        dict lappend curves s11_db [wrdata::db $m11]
        dict lappend curves s21_db [wrdata::db [wrdata::cabs $s21]]
        dict lappend curves s22_db [wrdata::db $m22]
        dict lappend curves k      $k
        dict lappend curves delta  $dlt
    }
    return $curves
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::main sparam {
        set opts [wrdata::options $argv {
            -in     rfin
            -out    rfout
            -f0     4.95e9
            -band   {4.9e9 5.0e9}
            -span   {0.1e9 20e9}
        } 2 $sparam::usage]
        set f0 [wrdata::positive f0 [dict get $opts -f0]]
        lassign [wrdata::range band [dict get $opts -band]] blo bhi
        lassign [wrdata::range span [dict get $opts -span]] slo shi
        lassign [dict get $opts files] file1 file2

        set d1     [wrdata::read $file1]
        set d2     [wrdata::read $file2]
        set curves [sparam::curves $d1 $d2 [dict get $opts -in] [dict get $opts -out]]
        wrdata::covers $d1 $slo $shi 1e-6 span
        set freq   [dict get $curves freq]
        set ninf   [dict get $curves infinite]
        if {$ninf} {
            puts stderr "sparam: note: |S12 S21| is 0 at $ninf point(s),\
                         K taken as $sparam::kinf"
        }

        set s21db [wrdata::db [wrdata::cabs [wrdata::at $d1 [dict get $curves s21] $f0]]]

        set s11max {}
        set s22max {}
        foreach f $freq a [dict get $curves s11_db] b [dict get $curves s22_db] {
            if {![wrdata::inside $f $blo $bhi 1e-9]} continue
            if {$s11max eq {} || $a > $s11max} { set s11max $a }
            if {$s22max eq {} || $b > $s22max} { set s22max $b }
        }
        if {$s11max eq {}} {
            wrdata::fail "$file1: no frequency point in band\
                          [wrdata::hz $blo] to [wrdata::hz $bhi]"
        }

        set kmin {}
        set dmax {}
        foreach f $freq k [dict get $curves k] d [dict get $curves delta] {
            if {![wrdata::inside $f $slo $shi 1e-6]} continue
            if {$kmin eq {} || $k < $kmin} { set kmin $k; set kf $f }
            if {$dmax eq {} || $d > $dmax} { set dmax $d; set df $f }
        }

        list s21_db             $s21db \
             s11_max_db         $s11max \
             s22_max_db         $s22max \
             k_min              $kmin \
             k_min_freq_ghz     [expr {$kf / 1e9}] \
             delta_max          $dmax \
             delta_max_freq_ghz [expr {$df / 1e9}]
    }
}
