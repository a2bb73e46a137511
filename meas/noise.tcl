#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl : noise figure from an ngspice .noise run
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval noise {
    variable usage "noise.tcl ?-rs 50? ?-f0 4.95e9? ?-column inoise_spectrum? FILE"
    variable k     1.380649e-23
    variable t0    290.0
}

# noise figure in dB at each point of a read run
proc noise::figures {data column rs} {
    variable k
    variable t0

    # The port resistors are noiseless, so inoise holds no source noise and
    # F is referred to a 290 K source at any circuit temperature.
    set nf {}
    foreach v [wrdata::real $data $column] {
        if {$v < 0} {
            wrdata::fail "[dict get $data file]: negative noise density $v"
        }
        lappend nf [expr {10 * log10(1 + $v**2 / (4 * $k * $t0 * $rs))}]
    }
    return $nf
}

# ----------------------------------------------------------------------------
# Figure at f0
# ----------------------------------------------------------------------------

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::main noise {
        set opts [wrdata::options $argv {
            -rs     50
            -f0     4.95e9
            -column inoise_spectrum
        } 1 $noise::usage]
        set rs   [wrdata::positive rs [dict get $opts -rs]]
        set f0   [wrdata::positive f0 [dict get $opts -f0]]
        set file [lindex [dict get $opts files] 0]

        # f0 must be a point of the sweep, never a value between two
        set data [wrdata::read $file]
        set nf   [noise::figures $data [dict get $opts -column] $rs]
        list nf_db [wrdata::exact $data $nf $f0]
    }
}
