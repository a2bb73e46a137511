#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# psr.tcl : worst supply rejection over a band
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

set usage "psr.tcl ?-supply vdd? ?-out rfout? ?-band {1e6 100e6}? FILE"

wrdata::main psr {
    set opts [wrdata::options $argv {
        -supply vdd
        -out    rfout
        -band   {1e6 100e6}
    } 1 $usage]
    lassign [wrdata::range band [dict get $opts -band]] lo hi
    set file [lindex [dict get $opts files] 0]

    set data [wrdata::read $file]
    set vs   [wrdata::complex $data "v([dict get $opts -supply])"]
    set vo   [wrdata::complex $data "v([dict get $opts -out])"]
    wrdata::covers $data $lo $hi 1e-6 band

    # worst point in band
    set rinf 1e30
    set worst {}
    foreach f [dict get $data freq] s $vs o $vo {
        if {![wrdata::inside $f $lo $hi 1e-6]} continue
        set ms [wrdata::cabs $s]
        set mo [wrdata::cabs $o]
        if {$ms == 0} { wrdata::fail "$file: no supply tone at [wrdata::hz $f]" }
        set r [expr {$mo == 0 ? $rinf : 20.0 * log10($ms / $mo)}]
        if {$worst eq {} || $r < $worst} { set worst $r; set wf $f }
    }
    if {$worst == $rinf} {
        puts stderr "psr: note: output is 0 over the band, rejection taken as $rinf"
    }

    list rejection_db       $worst \
         rejection_freq_mhz [expr {$wf / 1e6}]
}
