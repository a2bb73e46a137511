#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl : noise figure from an ngspice .noise run
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

set usage "noise.tcl ?-rs 50? ?-f0 4.95e9? ?-column inoise_spectrum? FILE"

wrdata::main noise {
    set opts [wrdata::options $argv {
        -rs     50
        -f0     4.95e9
        -column inoise_spectrum
    } 1 $usage]
    set rs   [wrdata::positive rs [dict get $opts -rs]]
    set f0   [wrdata::positive f0 [dict get $opts -f0]]
    set file [lindex [dict get $opts files] 0]

    # The port resistors are noiseless, so inoise holds no source noise and
    # F is referred to a 290 K source at any circuit temperature.
    set k    1.380649e-23
    set t0   290.0
    set data [wrdata::read $file]
    set fs   {}
    foreach v [wrdata::real $data [dict get $opts -column]] {
        if {$v < 0} { wrdata::fail "$file: negative noise density $v" }
        lappend fs [expr {1 + $v**2 / (4 * $k * $t0 * $rs)}]
    }

    list nf_db [expr {10 * log10([wrdata::at $data $fs $f0])}]
}
