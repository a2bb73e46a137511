#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl : benches at each crossing, recorded in a CSV file
# ----------------------------------------------------------------------------

# Runs "signoff sim CONFIG BENCH --corner CASE --samples 0" once for each
# bench at each [[corner]] written in CONFIG itself (not in the files it
# includes), one run at a time, and writes one CSV line per case and
# bench. A run that fails, or prints a line this script cannot read, is
# recorded as an error. Exit 0 when every line passes, 1 when one misses
# or fails, 2 on bad input or an internal error.

namespace eval crossings {
    variable usage   "crossings.tcl CONFIG OUT"
    variable benches {sparam noise supply headroom}
    variable columns {s21_db s11_max_db k_min nf_db s21_spread_db hr_min_mv}

    # figures each bench must print
    variable needs {
        sparam   {s21_db s11_max_db k_min}
        noise    {nf_db}
        supply   {s21_spread_db}
        headroom {hr_min_mv hr_m2_mv}
    }

    # headroom targets in mV, the project's own: none is a sign-off row
    variable targets {hr_min_mv 100 hr_m2_mv 150}

    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

proc crossings::fail {msg} {
    return -code error -errorcode CROSSINGS $msg
}

# names of the [[corner]] tables written in a configuration file
proc crossings::cases {path} {
    if {![file exists $path]} { fail "no such file: $path" }
    if {[catch {open $path r} fd]} { fail "cannot read $path: $fd" }
    set text [read $fd]
    close $fd

    set names  {}
    set inside 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside && $name eq ""} {
                fail "$path line $start: \[\[corner\]\] without a name"
            }
            set inside [expr {$line eq {[[corner]]}}]
            set name   ""
            set start  $lineno
            if {$inside} { lappend names "" }
            continue
        }
        if {!$inside || ![regexp {^name\s*=} $line]} continue
        if {![regexp {^name\s*=\s*"([a-z0-9_]+)"\s*(#.*)?$} $line -> name]} {
            fail "$path line $lineno: cannot read the corner name: $line"
        }
        lset names end $name
    }
    if {$inside && $name eq ""} {
        fail "$path line $start: \[\[corner\]\] without a name"
    }
    if {![llength $names]} { fail "$path: no \[\[corner\]\] table" }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "$path: a corner name appears twice"
    }
    return $names
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# figures and status from the output and exit code of one signoff sim run:
# dict with figures (name value ...) and status: pass (with the stretch
# rows that missed, if any), miss and the rows or targets, or error and why
proc crossings::parse {bench case text code} {
    variable number_re
    variable needs
    variable targets

    set figures {}
    set misses  {}
    set errors  {}
    set found   0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[string first "$bench $case: " $line] == 0} {
            if {$found} { lappend errors "two figure lines"; continue }
            set found 1
            set body [string range $line [string length "$bench $case: "] end]
            foreach pair [split $body ,] {
                set pair [string trim $pair]
                if {![regexp {^([a-z0-9_]+)=(\S+)$} $pair -> name value]
                        || ![regexp $number_re $value]} {
                    lappend errors "unread figure line: [string range $body 0 99]"
                    break
                }
                dict set figures $name $value
            }
        } elseif {[regexp {^row (\S+), met(?: on |: )} $line]} {
            continue
        } elseif {[regexp {^row (\S+), missed(?: on |: )} $line -> row]} {
            lappend misses $row
        } elseif {[string match "Not a sign-off.*" $line]} {
            continue
        } else {
            lappend errors "unread line: [string range $line 0 99]"
        }
    }
    if {!$found} { lappend errors "no figure line for $bench $case" }

    if {![llength $errors]} {
        foreach name [dict get $needs $bench] {
            if {![dict exists $figures $name]} { lappend errors "no $name" }
        }
    }
    # signoff exits 0 when only stretch rows missed
    set stretch {}
    if {![llength $errors] && [llength $misses] && $code == 0} {
        set stretch $misses
        set misses  {}
    }
    if {![llength $errors] && $bench eq "headroom"} {
        foreach {name least} $targets {
            if {[dict get $figures $name] < $least} { lappend misses $name }
        }
    }
    if {![llength $errors] && $code != 0 && ![llength $misses]} {
        lappend errors "exit status $code"
    }

    # no commas: the status is one CSV field
    if {[llength $errors]} {
        set status "error: [string map {, ;} [join $errors {; }]]"
    } elseif {[llength $misses]} {
        set status "miss [join $misses { }]"
    } elseif {[llength $stretch]} {
        set status "pass; stretch missed [join $stretch { }]"
    } else {
        set status pass
    }
    dict create figures $figures status $status
}

# run one bench at one case
proc crossings::run {config bench case} {
    set cmd [list signoff sim $config $bench --corner $case --samples 0]
    if {[catch {open |[concat $cmd [list 2>@1]] r} fd]} {
        # could not start: recorded as a run that printed the reason
        return [parse $bench $case $fd -1]
    }
    set text [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            set code -1
            append text \n$msg
        }
    }
    parse $bench $case $text $code
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# CSV line of one case and bench
proc crossings::line {case bench result} {
    variable columns
    set fields [list $case $bench]
    set figures [dict get $result figures]
    foreach name $columns {
        lappend fields [expr {[dict exists $figures $name]
                              ? [dict get $figures $name] : ""}]
    }
    lappend fields [dict get $result status]
    join $fields ,
}

proc crossings::main {argv} {
    variable usage
    variable benches
    variable columns

    if {[llength $argv] != 2} { fail "expected CONFIG OUT; usage: $usage" }
    lassign $argv config out
    set cases [cases $config]
    if {![file isdirectory [file dirname $out]]} {
        fail "no folder for $out"
    }

    set lines [list [join [concat case bench $columns status] ,] \
                    "# written by make crossings: tclsh crossings/crossings.tcl $config $out"]
    set bad 0
    foreach case $cases {
        foreach bench $benches {
            set result [run $config $bench $case]
            set text   [line $case $bench $result]
            puts $text
            lappend lines $text
            if {![string match pass* [dict get $result status]]} { incr bad }
        }
    }

    # whole file or none
    set fd [open $out.part w]
    puts $fd [join $lines \n]
    close $fd
    file rename -force $out.part $out
    expr {$bad ? 1 : 0}
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} rc opts]} {
        set msg [lindex [split $rc \n] 0]
        if {[lindex [dict get $opts -errorcode] 0] ne "CROSSINGS"} {
            set msg "internal error: $msg"
        }
        puts stderr "crossings: error: $msg"
        exit 2
    }
    if {$rc} { puts stderr "crossings: a run missed or failed; see [lindex $argv 1]" }
    exit $rc
}
