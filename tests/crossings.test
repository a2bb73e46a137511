# ----------------------------------------------------------------------------
# crossings.test : the crossings generator on recorded signoff sim runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases crossings]
set tool    [file join $root crossings crossings.tcl]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-crossings-[pid]-[clock milliseconds]]
file mkdir $scratch

source $tool

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# a recorded run without its banner
proc record {name} {
    set text ""
    foreach line [split [slurp [file join $::cases $name.txt]] \n] {
        if {![string match #* $line]} { append text $line \n }
    }
    return $text
}

# status of a recorded run parsed as BENCH at ss_cold with an exit code
proc status {bench name code} {
    dict get [crossings::parse $bench ss_cold [record $name] $code] status
}

# error message of crossings::cases on a configuration, or "" if none
proc cases_error {name} {
    if {[catch {crossings::cases [file join $::cases $name]} msg]} {
        return $msg
    }
    return ""
}

# run the generator with the replaying signoff first on PATH; records is
# a list of {bench case name}: record NAME, taken at ss_cold, replayed as
# BENCH at CASE. dict code out err csv
proc generate {config records} {
    set replay [file join $::scratch replay-[incr ::replays]]
    file mkdir $replay
    foreach {bench case name} $records {
        set fd [open [file join $replay ${bench}_$case.txt] w]
        puts -nonewline $fd [string map [list ss_cold $case] \
                                 [slurp [file join $::cases $name.txt]]]
        close $fd
    }
    set out [file join $replay crossings.csv]
    set saved $::env(PATH)
    set ::env(PATH) "[file join $::cases fake]:$saved"
    set ::env(CROSSINGS_REPLAY) $replay
    set code [catch {exec [info nameofexecutable] $::tool \
                          [file join $::cases $config] $out \
                          >[file join $replay out.txt] \
                          2>[file join $replay err.txt]} msg opts]
    set ::env(PATH) $saved
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    dict create code $code \
        out [slurp [file join $replay out.txt]] \
        err [slurp [file join $replay err.txt]] \
        csv [expr {[file exists $out] ? [slurp $out] : ""}]
}
set replays 0

# the four benches of one case, each from a record
proc records {case sparam noise supply headroom} {
    list sparam $case $sparam noise $case $noise \
         supply $case $supply headroom $case $headroom
}

# ----------------------------------------------------------------------------
# Parsing one run
# ----------------------------------------------------------------------------

test parse-1.1 {a passing sparam run: figures and status} {
    set r [crossings::parse sparam ss_cold [record sparam_pass] 0]
    list [dict get $r status] [dict get $r figures s21_db] \
         [dict get $r figures k_min] [dict size [dict get $r figures]]
} {pass 14.442 2.7574 7}

test parse-1.2 {missed rows are named in the status} {
    status sparam sparam_miss 1
} {miss s21 s11}

test parse-1.2b {the rows of drawn blocks, met and missed, are read alike} {
    list [status sparam sparam_drawn_miss 1] \
         [dict get [crossings::parse sparam ss_cold [record sparam_drawn_miss] 1] figures s11_max_db]
} {{miss s21} -17.934}

test parse-1.3 {a stretch row that missed, with exit 0, still passes} {
    list [status noise noise_stretch 0] [status noise noise_stretch 1]
} {{pass; stretch missed nf_stretch} {miss nf_stretch}}

test parse-1.4 {a failed simulation is an error, not a pass} {
    string match "error: unread figure line: ngspice: Error*" \
        [status sparam sparam_error 1]
} 1

test parse-1.5 {a garbled figure is an error} {
    string match "error: unread figure line*" [status sparam sparam_garbled 0]
} 1

test parse-1.6 {a figure the bench must print is missing} {
    status sparam sparam_short 0
} {error: no k_min}

test parse-1.7 {an unknown line is an error} {
    string match "error: unread line: sparam ss_cold mismatch*" \
        [status sparam sparam_stray 0]
} 1

test parse-1.8 {no output at all, and the figures of another case} {
    list [dict get [crossings::parse noise ss_cold "" 0] status] \
         [dict get [crossings::parse noise ff_hot [record noise_pass] 0] status]
} {{error: no figure line for noise ss_cold} {error: unread line: noise ss_cold: onoise_spectrum=3.0313e-09; rf_onoise=1.0722e-09; rf_share_pct=12.511; nf_db=3.4313; no figure line for noise ff_hot}}

test parse-1.9 {a non-zero exit without a reason is an error} {
    status noise noise_pass 1
} {error: exit status 1}

test parse-2.1 {headroom: targets of 100 mV, and 150 mV on M2} {
    list [status headroom headroom_pass 0] [status headroom headroom_low 0]
} {pass {miss hr_min_mv hr_m2_mv}}

test parse-2.2 {CSV line: figures in their columns, blanks elsewhere} {
    set error [crossings::line ss_cold sparam \
                   [crossings::parse sparam ss_cold [record sparam_error] 1]]
    list [crossings::line ss_cold headroom \
              [crossings::parse headroom ss_cold [record headroom_pass] 0]] \
         [string match "ss_cold,sparam,,,,,,,error: unread figure line: ngspice: Error: *" \
              $error] \
         [llength [split $error ,]]
} {ss_cold,headroom,,,,,,118.84,pass 1 9}

# ----------------------------------------------------------------------------
# Reading the configuration
# ----------------------------------------------------------------------------

test config-1.1 {the corners written in the file, in order} {
    crossings::cases [file join $cases two.toml]
} {ss_cold ff_hot}

test config-1.2 {bad configurations: missing, nameless, none, garbled} {
    list [string match "no such file*" [cases_error nosuch.toml]] \
         [string match "*line 11: \\\[\\\[corner\\\]\\\] without a name" \
              [cases_error nameless.toml]] \
         [string match "*no \\\[\\\[corner\\\]\\\] table" [cases_error none.toml]] \
         [string match "*line 8: cannot read the corner name*" \
              [cases_error garbled.toml]]
} {1 1 1 1}

test config-1.3 {the crossings configuration of the project} {
    crossings::cases [file join $root crossings lna.toml]
} {ss_cold ff_hot ss_high_passives ff_low_passives}

# ----------------------------------------------------------------------------
# The whole generator on recorded runs
# ----------------------------------------------------------------------------

test generate-1.1 {every run passes: exit 0, header, command, eight lines} {
    set r [generate two.toml [concat \
        [records ss_cold sparam_pass noise_pass supply_pass headroom_pass] \
        [records ff_hot  sparam_pass noise_pass supply_pass headroom_pass]]]
    set lines [split [string trimright [dict get $r csv] \n] \n]
    list [dict get $r code] [llength $lines] [lindex $lines 0] \
         [string match "# written by make crossings: tclsh crossings/crossings.tcl *two.toml *crossings.csv" \
              [lindex $lines 1]] \
         [lindex $lines 2] [lindex $lines 4]
} {0 10 case,bench,s21_db,s11_max_db,k_min,nf_db,s21_spread_db,hr_min_mv,status 1 ss_cold,sparam,14.442,-26.197,2.7574,,,,pass ss_cold,supply,,,,,0.44,,pass}

test generate-1.2 {a failed run is recorded and the exit is non-zero} {
    set r [generate two.toml [concat \
        [records ss_cold sparam_error noise_pass supply_pass headroom_pass] \
        [records ff_hot  sparam_pass noise_pass supply_pass headroom_low]]]
    set lines [split [string trimright [dict get $r csv] \n] \n]
    list [dict get $r code] [llength $lines] \
         [string match "ss_cold,sparam,,,,,,,error: *" [lindex $lines 2]] \
         [lindex $lines end] [string match "*missed or failed*" [dict get $r err]]
} {1 10 1 {ff_hot,headroom,,,,,,87.5,miss hr_min_mv hr_m2_mv} 1}

test generate-1.3 {a run signoff refuses is an error line, not a skip} {
    set r [generate two.toml [concat \
        [records ss_cold sparam_pass noise_pass supply_pass headroom_pass] \
        [list sparam ff_hot sparam_pass noise ff_hot noise_pass \
              supply ff_hot supply_pass]]]
    set lines [split [string trimright [dict get $r csv] \n] \n]
    list [dict get $r code] [llength $lines] \
         [string match "ff_hot,headroom,,,,,,,error: unread line: SIGNOFF ERROR: no record for sim *; no figure line for headroom ff_hot" \
              [lindex $lines end]]
} {1 10 1}

test generate-1.4 {bad input: no arguments, a missing configuration} {
    set none [catch {exec [info nameofexecutable] $tool 2>@1} msg opts]
    set r [generate nosuch.toml {}]
    list [lindex [dict get $opts -errorcode] 2] \
         [string match "crossings: error: expected CONFIG OUT*" $msg] \
         [dict get $r code] \
         [string match "crossings: error: no such file*" [dict get $r err]] \
         [dict get $r csv]
} {2 1 2 1 {}}

# ----------------------------------------------------------------------------
# End
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
