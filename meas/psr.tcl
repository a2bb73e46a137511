#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# psr.tcl : worst supply rejection over a band
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval psr {
    variable usage "psr.tcl ?-supply vdd? ?-out rfout? ?-band {1e6 100e6}? FILE"
    # rejection taken for an output of exactly 0
    variable rinf  1e30
}

# rejection in dB at each point of a read run
proc psr::rejection {data supply out} {
    variable rinf
    set file [dict get $data file]
    set vs   [wrdata::complex $data "v($supply)"]
    set vo   [wrdata::complex $data "v($out)"]
    set db   {}
    foreach f [dict get $data freq] s $vs o $vo {
        set ms [wrdata::cabs $s]
        set mo [wrdata::cabs $o]
        if {$ms == 0} { wrdata::fail "$file: no supply tone at [wrdata::hz $f]" }
        lappend db [expr {$mo == 0 ? $rinf : 20.0 * log10($ms / $mo)}]
    }
    return $db
}

# ----------------------------------------------------------------------------
# Worst point in band
# ----------------------------------------------------------------------------

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::main psr {
        set opts [wrdata::options $argv {
            -supply vdd
            -out    rfout
            -band   {1e6 100e6}
        } 1 $psr::usage]
        lassign [wrdata::range band [dict get $opts -band]] lo hi
        set file [lindex [dict get $opts files] 0]

        set data [wrdata::read $file]
        set db   [psr::rejection $data [dict get $opts -supply] [dict get $opts -out]]
        wrdata::covers $data $lo $hi 1e-6 band

        set worst {}
        foreach f [dict get $data freq] r $db {
            if {![wrdata::inside $f $lo $hi 1e-6]} continue
            if {$worst eq {} || $r < $worst} { set worst $r; set wf $f }
        }
        if {$worst == $psr::rinf} {
            puts stderr "psr: note: output is 0 over the band, rejection taken as $psr::rinf"
        }

        list rejection_db       $worst \
             rejection_freq_mhz [expr {$wf / 1e6}]
    }
}
