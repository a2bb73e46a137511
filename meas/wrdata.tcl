# ----------------------------------------------------------------------------
# wrdata.tcl : shared reader and helpers for ngspice wrdata files
# ----------------------------------------------------------------------------

# Files come from wrdata with wr_singlescale and wr_vecnames. A complex
# vector takes two adjacent columns of one name, real then imaginary.

namespace eval wrdata {
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Errors, options and output
# ----------------------------------------------------------------------------

# raise a measurement error
proc wrdata::fail {msg} {
    return -code error -errorcode MEAS $msg
}

# run a script body, print its figures or one error line
proc wrdata::main {tool body} {
    if {[catch {uplevel #0 $body} figures opts]} {
        set msg [lindex [split $figures \n] 0]
        if {[lindex [dict get $opts -errorcode] 0] ne "MEAS"} {
            set msg "internal error: $msg"
        }
        puts stderr "$tool: error: $msg"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    exit 0
}

# parse "?-opt value ...? file ..." against a dict of defaults
proc wrdata::options {argv defaults nfiles usage} {
    set opts $defaults
    while {[llength $argv] && [string match -* [lindex $argv 0]]} {
        set argv [lassign $argv opt]
        if {![dict exists $defaults $opt]} {
            fail "unknown option $opt; usage: $usage"
        }
        if {![llength $argv]} {
            fail "option $opt needs a value; usage: $usage"
        }
        set argv [lassign $argv value]
        dict set opts $opt $value
    }
    if {[llength $argv] != $nfiles} {
        fail "expected $nfiles data file(s), got [llength $argv]; usage: $usage"
    }
    dict set opts files $argv
    return $opts
}

# true for a finite decimal number
proc wrdata::isnum {s} {
    variable number_re
    expr {[regexp $number_re $s] && ![catch {expr {double($s)}} x]
          && abs($x) < Inf}
}

# check one number
proc wrdata::number {what value} {
    if {![isnum $value]} {
        fail "$what is not a finite number: \"$value\""
    }
    expr {double($value)}
}

# check a positive number
proc wrdata::positive {what value} {
    set x [number $what $value]
    if {$x <= 0} { fail "$what must be positive, got $value" }
    return $x
}

# check a range {lo hi} with 0 < lo <= hi
proc wrdata::range {what value} {
    if {[catch {llength $value} n] || $n != 2} {
        fail "$what must be two numbers {lo hi}, got \"$value\""
    }
    lassign $value lo hi
    set lo [positive "$what low end" $lo]
    set hi [positive "$what high end" $hi]
    if {$lo > $hi} { fail "$what low end $lo exceeds high end $hi" }
    return [list $lo $hi]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# read a file into a dict: file names rows, and freq or time by its scale
proc wrdata::read {path {scale frequency}} {
    switch -- $scale {
        frequency { set key freq; set plural frequencies; set unit hz }
        time      { set key time; set plural times;       set unit sec }
        default   { fail "unknown scale $scale: frequency or time" }
    }
    if {![file exists $path]} { fail "no such file: $path" }
    if {[catch {open $path r} fd]} { fail "cannot read $path: $fd" }
    set text [::read $fd]
    close $fd

    set header {}
    set rows   {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {![llength $header]} {
            if {[isnum [lindex $fields 0]]} {
                fail "$path: no header line (line $lineno starts with a number)"
            }
            set header [string tolower $fields]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path line $lineno: [llength $fields] fields,\
                  header has [llength $header] (truncated file?)"
        }
        foreach f $fields {
            if {![isnum $f]} { fail "$path line $lineno: not a number: \"$f\"" }
        }
        lappend rows [lmap f $fields {expr {double($f)}}]
    }
    if {![llength $header]} { fail "$path: empty file" }
    if {![llength $rows]}   { fail "$path: header but no data rows" }

    set data   [dict create file $path names $header rows $rows]
    set values [real $data $scale]
    set prev   {}
    foreach x $values {
        if {$prev ne {} && $x <= $prev} {
            fail "$path: $plural not increasing ([$unit $prev] then [$unit $x])"
        }
        set prev $x
    }
    dict set data $key $values
    return $data
}

# column indices of a vector name
proc wrdata::where {data name} {
    set name [string tolower $name]
    set idx  [lsearch -all -exact [dict get $data names] $name]
    if {![llength $idx]} {
        fail "[dict get $data file]: no column $name\
              (columns: [lsort -unique [dict get $data names]])"
    }
    if {[llength $idx] > 2 || ([llength $idx] == 2
            && [lindex $idx 1] != [lindex $idx 0] + 1)} {
        fail "[dict get $data file]: column $name appears [llength $idx] times"
    }
    return $idx
}

# real vector as a list of numbers
proc wrdata::real {data name} {
    set idx [where $data $name]
    if {[llength $idx] != 1} {
        fail "[dict get $data file]: column $name is complex, expected real"
    }
    lmap row [dict get $data rows] { lindex $row $idx }
}

# complex vector as a list of {re im}; a real column has im 0
proc wrdata::complex {data name} {
    lassign [where $data $name] ire iim
    lmap row [dict get $data rows] {
        list [lindex $row $ire] [expr {$iim eq "" ? 0.0 : [lindex $row $iim]}]
    }
}

# ----------------------------------------------------------------------------
# Frequency helpers
# ----------------------------------------------------------------------------

# frequency for messages
proc wrdata::hz {f} {
    format "%.6g Hz" $f
}

# time for messages
proc wrdata::sec {t} {
    format "%.6g s" $t
}

# true if f lies in [lo, hi] with relative tolerance tol
proc wrdata::inside {f lo hi tol} {
    expr {$f >= $lo - $tol * abs($lo) && $f <= $hi + $tol * abs($hi)}
}

# fail unless the data reach both ends of [lo, hi]
proc wrdata::covers {data lo hi tol what} {
    set freq  [dict get $data freq]
    set first [lindex $freq 0]
    set last  [lindex $freq end]
    if {$first > $lo + $tol * abs($lo) || $last < $hi - $tol * abs($hi)} {
        fail "[dict get $data file]: data span [hz $first] to [hz $last],\
              do not cover the $what [hz $lo] to [hz $hi]"
    }
}

# index of the row at f0, or -1 between rows; f0 outside the data fails
proc wrdata::row {data f0} {
    set freq [dict get $data freq]
    set tol  1e-9
    set i    [lsearch -exact [lmap f $freq { expr {abs($f - $f0) <= $tol * abs($f0)} }] 1]
    if {$i < 0 && ($f0 < [lindex $freq 0] || $f0 > [lindex $freq end])} {
        fail "[dict get $data file]: f0 = [hz $f0] is outside the data\
              ([hz [lindex $freq 0]] to [hz [lindex $freq end]])"
    }
    return $i
}

# value at f0, linear between neighbours; values are numbers or {re im}
proc wrdata::at {data values f0} {
    set i [row $data $f0]
    if {$i >= 0} { return [lindex $values $i] }
    set freq [dict get $data freq]
    set i 0
    while {[lindex $freq $i+1] < $f0} { incr i }
    set fa [lindex $freq $i]
    set fb [lindex $freq $i+1]
    set t  [expr {($f0 - $fa) / ($fb - $fa)}]
    lmap a [lindex $values $i] b [lindex $values $i+1] {
        expr {$a + ($b - $a) * $t}
    }
}

# value at the row of f0 itself, with no interpolation
proc wrdata::exact {data values f0} {
    set i [row $data $f0]
    if {$i < 0} { fail "[dict get $data file]: no row at f0 = [hz $f0]" }
    lindex $values $i
}

# ----------------------------------------------------------------------------
# Complex arithmetic on {re im}
# ----------------------------------------------------------------------------

proc wrdata::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc wrdata::cadd {args} {
    set re 0.0
    set im 0.0
    foreach a $args {
        set re [expr {$re + [lindex $a 0]}]
        set im [expr {$im + [lindex $a 1]}]
    }
    list $re $im
}

proc wrdata::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# a / b, scaled by the larger part of b so that |b|^2 cannot overflow
proc wrdata::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    if {$br == 0 && $bi == 0} { fail "division by a complex zero" }
    if {abs($br) >= abs($bi)} {
        set r [expr {$bi / $br}]
        set d [expr {$br + $bi * $r}]
        list [expr {($ar + $ai * $r) / $d}] [expr {($ai - $ar * $r) / $d}]
    } else {
        set r [expr {$br / $bi}]
        set d [expr {$bi + $br * $r}]
        list [expr {($ar * $r + $ai) / $d}] [expr {($ai * $r - $ar) / $d}]
    }
}

# a * k + c for real k and c
proc wrdata::cscale {a k {c 0.0}} {
    list [expr {[lindex $a 0] * $k + $c}] [expr {[lindex $a 1] * $k}]
}

proc wrdata::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# 20 log10 |a|, floored at -400 dB for a zero
proc wrdata::db {mag} {
    expr {$mag > 0 ? 20.0 * log10($mag) : -400.0}
}
