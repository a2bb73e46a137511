#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sparam.tcl : S-parameters, Rollett K and delta from AC runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

set usage "sparam.tcl ?-in NODE? ?-out NODE? ?-f0 4.95e9?\
           ?-band {4.9e9 5.0e9}? ?-span {0.1e9 20e9}? DRIVE1 DRIVE2"

wrdata::main sparam {
    set opts [wrdata::options $argv {
        -in     rfin
        -out    rfout
        -f0     4.95e9
        -band   {4.9e9 5.0e9}
        -span   {0.1e9 20e9}
    } 2 $usage]
    set f0         [wrdata::positive f0 [dict get $opts -f0]]
    lassign [wrdata::range band [dict get $opts -band]] blo bhi
    lassign [wrdata::range span [dict get $opts -span]] slo shi
    set v1         "v([dict get $opts -in])"
    set v2         "v([dict get $opts -out])"
    lassign [dict get $opts files] file1 file2

    # ------------------------------------------------------------------------
    # Read and match the two runs
    # ------------------------------------------------------------------------
    set d1 [wrdata::read $file1]
    set d2 [wrdata::read $file2]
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
    wrdata::covers $d1 $slo $shi 1e-6 span

    # ------------------------------------------------------------------------
    # S-parameters, delta and K at each point
    # ------------------------------------------------------------------------

    # Each port is driven by a 1 V EMF behind the port resistance, so the
    # incident wave is E/2 and S11 = 2 V1/E - 1, S21 = 2 V2/E.
    set e     1.0
    set kinf  1e30
    set ninf  0
    set s21s  {}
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
            incr ninf
        } else {
            set k [expr {(1 - $m11**2 - $m22**2 + $dlt**2) / (2 * $t)}]
        }
        lappend s21s  $s21
        lappend s11db [wrdata::db $m11]
        lappend s22db [wrdata::db $m22]
        lappend ks    $k
        lappend dlts  $dlt
    }
    if {$ninf} {
        puts stderr "sparam: note: |S12 S21| is 0 at $ninf point(s), K taken as $kinf"
    }

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    set s21db [wrdata::db [wrdata::cabs [wrdata::at $d1 $s21s $f0]]]

    set s11max {}
    set s22max {}
    foreach f $freq a $s11db b $s22db {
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
    foreach f $freq k $ks d $dlts {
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
