# ----------------------------------------------------------------------------
# fingers.test : merge of an extracted netlist's parallel fingers
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases fingers]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-fingers-[pid]-[clock milliseconds]]
file mkdir $scratch

source [file join $here helpers.tcl]

# run layout/fingers.tcl on IN; dict code out err, the merged text in text
proc merge {in name} {
    set out  [scratch $name]
    set tool [file join $::root layout fingers.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $tool $in $out \
            >[scratch merge.out] 2>[scratch merge.err]} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    set text [expr {[file exists $out] ? [slurp $out] : ""}]
    dict create code $code err [string trim [slurp [scratch merge.err]]] \
        text $text out $out
}

# device and element lines of a netlist, comments and subckt lines left out
proc body {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^[XxCcRr]} $line]} { lappend kept $line }
    }
    join $kept \n
}

# "" if fingers.tcl failed cleanly on a bad input: non-zero exit, one
# stderr line matching the pattern
proc refused {in pattern} {
    set run [merge $in bad.spice]
    if {[dict get $run code] == 0} { return "exit 0" }
    set err [dict get $run err]
    if {[llength [split $err \n]] != 1 || ![string match $pattern $err]} {
        return "stderr not one line matching $pattern: $err"
    }
    return ""
}

# copy of the raw case with one line replaced
proc variant {name from to} {
    set text [slurp [file join $::cases raw.spice]]
    if {[string first $from $text] < 0} { error "raw.spice has no \"$from\"" }
    spit [scratch $name] [string map [list $from $to] $text]
}

# figures of the bench on one netlist: op current, output voltage, AC gain
# and output noise, run with the kit's settings in a .spiceinit of its own
proc bench {netlist tag} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $kit]} { error "no kit library at $kit" }
    set dir [scratch $tag]
    file mkdir $dir
    spit [file join $dir .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    spit [file join $dir bench.sp] [string map [list KIT $kit NETLIST $netlist] \
        [slurp [file join $::cases bench.sp]]]
    set back [pwd]
    cd $dir
    set rc [catch {exec env SPICE_USERINIT_DIR=$dir ngspice -b bench.sp \
        >ngspice.log 2>@1} msg]
    cd $back
    if {$rc} { error "ngspice failed on $netlist: $msg (log in $dir)" }
    set figs [dict create]
    foreach line [split [slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^(supply_ua|out_v|gain|out_noise) = (\S+)$} $line -> k v]
                && [string is double -strict $v]} {
            dict set figs $k $v
        }
    }
    foreach k {supply_ua out_v gain out_noise} {
        if {![dict exists $figs $k]} { error "$tag: no $k in ngspice.log" }
    }
    return $figs
}

# largest relative difference of two figure sets
proc spread {a b} {
    set worst 0.0
    dict for {k v} $a {
        set w [dict get $b $k]
        set d [expr {abs($v - $w) / max(abs($v), abs($w))}]
        if {$d > $worst} { set worst $d }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Text of the merge
# ----------------------------------------------------------------------------

test fingers-text {fingers become one finger of averaged areas, repeated by m and mult} -body {
    set run [merge [file join $cases raw.spice] merged.spice]
    if {[dict get $run code] != 0} { error [dict get $run err] }
    set got  [body [dict get $run text]]
    set want [string trim [slurp [file join $cases merged.expected]]]
    expr {$got eq $want ? "" : "got:\n$got\nwant:\n$want"}
} -result ""

test fingers-subckt {the subckt and ends lines stand as they were} -body {
    set text [dict get [merge [file join $cases raw.spice] merged.spice] text]
    list [regexp -line {^\.subckt stage out in vbp vdd vss$} $text] \
         [regexp -line {^\.ends stage$} $text]
} -result {1 1}

# ----------------------------------------------------------------------------
# The merged netlist is the same circuit in the kit's models
# ----------------------------------------------------------------------------

# The end fingers carry more junction area than the inner ones, and the
# merge gives each finger the average: 1.6e-5 apart in gain here, against
# 2 % for the nf form below
test fingers-same-circuit {merged and one device a finger agree in op, AC and noise at ss} -body {
    set merged [dict get [merge [file join $cases raw.spice] merged.spice] out]
    set a [bench [file join $cases raw.spice] raw]
    set b [bench $merged merged]
    set d [spread $a $b]
    expr {$d < 1e-4 ? "" : "relative difference $d: $a against $b"}
} -result ""

# the reason for the form: the kit's nf form is another circuit
test fingers-nf-form-differs {the kit's nf form of the same fingers moves the stage by over 1 %} -body {
    set a [bench [file join $cases raw.spice] raw]
    set c [bench [file join $cases nfform.spice] nfform]
    set d [spread $a $c]
    expr {$d > 0.01 ? "" : "relative difference only $d"}
} -result ""

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test fingers-missing {a missing netlist fails} -body {
    refused [scratch nothing.spice] "fingers.tcl: error: no netlist at *"
} -result ""

test fingers-garbled {a width that is not a number fails} -body {
    refused [variant garbled.spice "X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 " \
        "X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2x "] \
        "fingers.tcl: error: *garbled.spice:9: \"2x\" is not a number"
} -result ""

test fingers-truncated {a netlist cut before .ends fails} -body {
    refused [variant truncated.spice ".ends stage" ""] \
        "fingers.tcl: error: *expected one .subckt and one .ends*"
} -result ""

test fingers-already-merged {a device that already has m fails} -body {
    refused [variant multiplied.spice "ps=2.29 w=2 l=0.15\nC0" "ps=2.29 w=2 l=0.15 m=2\nC0"] \
        "fingers.tcl: error: *has m already"
} -result ""

test fingers-no-area {a device without its junction area fails} -body {
    refused [variant noarea.spice "X5 vdd vbp out vdd sky130_fd_pr__pfet_01v8 ad=0.29 " \
        "X5 vdd vbp out vdd sky130_fd_pr__pfet_01v8 "] \
        "fingers.tcl: error: *X5 has no ad"
} -result ""

file delete -force $scratch
cleanupTests
