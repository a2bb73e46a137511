#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fingers.tcl : merge the parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------
# Usage: tclsh layout/fingers.tcl IN.spice OUT.spice
#
# Magic writes every finger of a MOS as a device of its own: 1177 of them in
# lna_core, against about 45 devices in the schematic, which makes the
# transient benches some fifty times slower. Fingers of one model, length
# and finger width on the same gate, bulk and pair of source and drain nets
# become one finger of that width, with its junction areas and perimeters
# averaged on each net, repeated by m (ngspice's instance multiplier) and
# mult (the kit's, which scales its mismatch). Every other line, the wiring
# capacitance included, is copied as it stands.
#
# The kit's nf form (w summed, nf fingers) is not the same circuit: its
# corner shift of VTH scales with the instance's whole width, and its body
# resistances (rbodymod 1) are one finger's, with every finger's junctions
# behind them. Magic's one device a finger and this form agree to six
# digits in AC and noise; the nf form read 0.36 dB less S21 and 0.12 dB more
# NF at ss (doc/failures.rst, entry 31).

set usage "fingers.tcl IN.spice OUT.spice"
set mos_re {^sky130_fd_pr__[np]fet_01v8$}

proc fail {msg} {
    puts stderr "fingers.tcl: error: $msg"
    exit 1
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: $usage" }
lassign $argv in out
if {![file isfile $in] || [file size $in] == 0} { fail "no netlist at $in" }
set fd [open $in r]
set lines [split [string trimright [read $fd] \n] \n]
close $fd

# a number of the netlist, or an error naming the line
proc number {value where} {
    if {[catch {expr {double($value)}} x] || !($x >= 0 && $x < Inf)} {
        fail "$where: \"$value\" is not a number"
    }
    return $x
}

# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

set kept    {}             ;# output lines, one placeholder a merged group
set groups  [dict create]  ;# key -> first name, nets, sums
set subckts 0
set ends    0
set n 0
foreach line $lines {
    incr n
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt* $line]} { incr subckts }
    if {[string match -nocase .ends* $line]}   { incr ends }
    set model [lindex $words 5]
    if {![string match {[Xx]*} [lindex $words 0]] || ![regexp $mos_re $model]} {
        lappend kept [list line $line]
        continue
    }
    lassign $words name d g s b
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            fail "$in:$n: unread parameter \"$word\""
        }
        dict set params $key [number $value "$in:$n"]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} { fail "$in:$n: $name has no $key" }
    }
    foreach key {nf m mult} {
        if {[dict exists $params $key] && [dict get $params $key] != 1} {
            fail "$in:$n: $name has $key already"
        }
    }
    set pair [lsort [list $d $s]]
    set key  [list $model $g $b [dict get $params l] [dict get $params w] $pair]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name count 0 w 0.0 \
            area [dict create $d 0.0 $s 0.0] perim [dict create $d 0.0 $s 0.0]]
        lappend kept [list group $key]
    }
    set grp [dict get $groups $key]
    dict incr grp count
    dict set grp w [expr {[dict get $grp w] + [dict get $params w]}]
    foreach {net a p} [list $d ad pd $s as ps] {
        dict set grp area  $net [expr {[dict get $grp area $net]  + [dict get $params $a]}]
        dict set grp perim $net [expr {[dict get $grp perim $net] + [dict get $params $p]}]
    }
    dict set groups $key $grp
}
if {$subckts != 1 || $ends != 1} {
    fail "$in: expected one .subckt and one .ends, found $subckts and $ends"
}
if {[dict size $groups] == 0} { fail "$in: no MOS device found" }

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# a shorted device (drain and source on one net) splits its area in two
proc share {grp net other} {
    set a [dict get $grp area $net]
    set p [dict get $grp perim $net]
    if {$net eq $other} { return [list [expr {$a / 2}] [expr {$p / 2}]] }
    list $a $p
}

set fd [open $out w]
set merged 0
foreach item $kept {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $fd $value
        if {[string match -nocase .subckt* $value]} {
            puts $fd "* parallel fingers merged by layout/fingers.tcl"
        }
        continue
    }
    lassign $value model g b l w pair
    set grp [dict get $groups $value]
    lassign $pair d s
    set count [dict get $grp count]
    lassign [share $grp $d $s] ad pd
    lassign [share $grp $s $d] as ps
    puts $fd [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=1 mult=%d m=%d" \
        [dict get $grp name] $d $g $s $b $model \
        [expr {$ad / $count}] [expr {$pd / $count}] \
        [expr {$as / $count}] [expr {$ps / $count}] \
        [expr {[dict get $grp w] / $count}] $l $count $count]
    incr merged $count
}
close $fd
puts "fingers.tcl: $merged fingers into [dict size $groups] devices, $out"
