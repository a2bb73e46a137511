#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl : run every test file, weigh failures against misses
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# test files under a folder, sorted
proc testfiles {dir} {
    set found [glob -nocomplain -types f -directory $dir *.test]
    foreach sub [glob -nocomplain -types d -directory $dir *] {
        lappend found {*}[testfiles $sub]
    }
    lsort $found
}

# names in the misses file, one a line, # for comments
proc misses {path} {
    if {![file exists $path]} { return {} }
    set fd [open $path r]
    set names {}
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend names $line }
    }
    close $fd
    return $names
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set listed   [misses [file join $here misses]]
set passed   0
set failed   0
set misses_failed 0
set skipped  0
set bad      0
set passes   {}
set failures {}

foreach file [testfiles $here] {
    set name [file tail $file]
    set cmd  [list [info nameofexecutable] $file -verbose bpse 2>@1]
    set fd   [open |$cmd r]
    set out  [read $fd]
    set rc   [catch {close $fd}]

    # test names by outcome
    set fails {}
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> t]} { lappend passes $t }
        if {[regexp {^==== (\S+) FAILED$} $line -> t]}    { lappend fails $t }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $out -> total p s f]} {
        # the file itself broke: count it as one unlisted failure
        puts "==== $name did not finish (exit status $rc)\n$out"
        incr failed
        incr bad
        continue
    }
    incr passed  $p
    incr skipped $s
    incr failed  $f

    # failures in full, from the tcltest report
    foreach t $fails {
        set from [string first "==== $t " $out]
        set end  "==== $t FAILED"
        set to   [string first "$end\n" $out $from]
        if {$t in $listed} {
            incr misses_failed
            puts "listed miss (fails as listed): $t"
        } else {
            incr bad
            puts "FAILED $name: $t"
        }
        if {$from >= 0 && $to > $from} {
            puts [string range $out $from [expr {$to + [string length $end] - 1}]]
        }
        lappend failures $t
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

foreach t $listed {
    if {$t in $passes} {
        puts "listed miss passes now: $t"
    } elseif {$t ni $failures} {
        puts "listed miss not run: $t"
    }
}
# a skipped case could not run, so it fails
if {$skipped} {
    puts "$skipped skipped, which fails the run"
    incr bad
}
# listed misses fail as listed and do not fail the run
puts "$passed passed, [expr {$failed - $misses_failed}] failed, $misses_failed listed misses"
exit [expr {$bad > 0}]
