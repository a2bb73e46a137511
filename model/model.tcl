#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl : model parameters from the transistors, model against them
# ----------------------------------------------------------------------------
# The model bench of signoff/lna.toml, run at each corner with
# $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set by signoff, from
# the project's root. Three ngspice runs:
#
#   1. the LNA on the signed-off netlist: operating point, S21, S11 and the
#      stage split at 4.95 GHz, NF by .noise, the supply tone to the output;
#   2. copies of M1, M2, the follower, the tail and each passive, every
#      terminal held at its operating point by a source: DC sweeps for gm,
#      gm2 and gm3 (and the tail's output terms), AC at 4.95 GHz for the
#      capacitances and conductances, .noise for the channel-noise factors;
#      and lna_buffer whole, for its gain against the model's buffer;
#      the drawing's resistance estimates of blocks/lna_wires.spice at the
#      corner, of which the route from gsum to g1, M1's gate network and
#      source return, the follower's gate network and its source return
#      are resistors of the model;
#   3. model/lna.va with those parameters: S21, S11, NF and the supply
#      tone, then two tones of -30 dBm.
#
# Wiring capacitances come from the netlist's capacitors, nets at AC ground
# dropped. meas/volterra.tcl gives the IIP3 from the same parameters; a
# two-tone transient of the model stands beside it.
# Prints "name = value" lines; exits 1 with one stderr line when a file is
# missing or unread, or a simulation fails.
#
# tclsh model/model.tcl -roles NETLIST prints which element of a netlist
# of the three cells has which role, which net is which node of the model
# and the wiring capacitance that each node and coupling takes, "role =
# elements" a line, without a simulator.
# tclsh model/model.tcl -estimates HEADER [WIRES] prints the estimates of
# blocks/lna_wires.spice (or WIRES) at the corner of a signoff header,
# "key_ohm = value" a line.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

namespace eval model {
    variable f0      4.95e9
    variable pi      [expr {acos(-1)}]
    variable kb      1.380649e-23
    # DC sweeps: half-span and step about the operating point, and the
    # degree of the fitted polynomial
    variable span    0.03
    variable step    0.002
    variable degree  5
}

proc model::fail {msg} {
    return -code error -errorcode MEAS $msg
}

# ----------------------------------------------------------------------------
# Netlist: subcircuits, flattened
# ----------------------------------------------------------------------------

# text with continuation lines joined, comments dropped
proc model::lines {path} {
    if {![file isfile $path]} { fail "no such file: $path" }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { fail "$path: continuation before any line" }
            lset out end "[lindex $out end] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# dict name -> {ports lines params} of every .subckt in a list of lines,
# params the dict of its parameters' defaults
proc model::subckts {lines where} {
    set subs [dict create]
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key   [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$name ne ""} { fail "$where: .subckt $name has no .ends" }
            set name  [lindex $words 1]
            set ports {}
            set defaults [dict create]
            foreach w [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $w -> k v]} {
                    dict set defaults [string tolower $k] $v
                } elseif {[string first = $w] < 0} {
                    lappend ports $w
                }
            }
            set body {}
        } elseif {$key eq ".ends"} {
            if {$name eq ""} { fail "$where: .ends without .subckt" }
            dict set subs $name [list $ports $body $defaults]
            set name {}
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} { fail "$where: .subckt $name has no .ends (truncated?)" }
    return $subs
}

# an instance line as {name nets model params}
proc model::instance {line} {
    set words  [regexp -all -inline {\S+} $line]
    set params {}
    set rest   {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] >= 0} { lappend params $w } else { lappend rest $w }
    }
    list [lindex $words 0] [lrange $rest 0 end-1] [lindex $rest end] $params
}

# Elements of a subcircuit with every child subcircuit of subs expanded:
# list of {name nets model params kind}, names and inner nets in ngspice's
# dotted form (inst.net), ports mapped to the caller's nets. An element's
# parameter written as one of its subcircuit's parameters ({pw_area})
# takes that parameter's value, so that a copy stands outside it.
proc model::flatten {subs top {prefix ""} {map {}} {given {}}} {
    lassign [dict get $subs $top] ports body defaults
    set values [dict merge $defaults $given]
    set out {}
    foreach line $body {
        set first [string tolower [string index $line 0]]
        if {$first eq "."} continue
        if {$first eq "x"} {
            lassign [instance $line] name nets model params
        } elseif {$first in {c r l}} {
            set words  [regexp -all -inline {\S+} $line]
            set name   [lindex $words 0]
            set nets   [lrange $words 1 2]
            set model  $first
            set params [list value=[lindex $words 3]]
        } else {
            fail "$top: element \"$line\" is not read by the model bench"
        }
        set mapped [lmap n $nets {
            if {[dict exists $map $n]} { dict get $map $n } else { string cat $prefix $n }
        }]
        set params [lmap w $params {
            if {[regexp {^([^=]+)=\{?([A-Za-z_][A-Za-z0-9_]*)\}?$} $w -> k v]
                    && [dict exists $values [string tolower $v]]} {
                string cat $k = [dict get $values [string tolower $v]]
            } else {
                set w
            }
        }]
        if {$first eq "x" && [dict exists $subs $model]} {
            set inner [dict create]
            foreach p [lindex [dict get $subs $model] 0] n $mapped {
                if {$p eq "" || $n eq ""} { fail "$top: $name has the wrong number of nets for $model" }
                dict set inner $p $n
            }
            set child [dict create]
            foreach w $params {
                if {[regexp {^([^=]+)=(.+)$} $w -> k v]} { dict set child [string tolower $k] $v }
            }
            lappend out {*}[flatten $subs $model "$prefix[string tolower $name]." $inner $child]
        } else {
            lappend out [list "$prefix$name" $mapped $model $params [kind $model]]
        }
    }
    return $out
}

# device kind of a model name
proc model::kind {model} {
    switch -glob -- [string tolower $model] {
        sky130_fd_pr__nfet_01v8* - sky130_fd_pr__pfet_01v8* { return mos }
        sky130_fd_pr__res_*   { return res }
        sky130_fd_pr__cap_*   { return cap }
        *diode*               { return diode }
        lna_coil              { return coil }
        c                     { return c }
        r                     { return r }
        l                     { return l }
        default               { return other }
    }
}

# the elements that a test script accepts; vars is a dict of the caller's
# values that the test reads, beside name, nets, model, params and kind
proc model::matching {elements test vars} {
    dict with vars {}
    set found {}
    foreach e $elements {
        lassign $e name nets model params kind
        if $test { lappend found $e }
    }
    return $found
}

# the one element that a test script accepts, or an error naming what
proc model::one {elements what test {vars {}}} {
    set found [matching $elements $test $vars]
    if {[llength $found] != 1} {
        fail "$what: found [llength $found] candidates, expected one"
    }
    lindex $found 0
}

# The elements that a test script accepts as a group: one, or several in
# parallel on the same nets (a MIM drawn as several plates, a device whose
# fingers differ in size); or an error naming what
proc model::group {elements what test {vars {}}} {
    set found [matching $elements $test $vars]
    if {![llength $found]} { fail "$what: found 0 candidates, expected one" }
    lassign [lindex $found 0] - nets0 - - kind0
    foreach e $found {
        if {[lsort [lindex $e 1]] ne [lsort $nets0] || [lindex $e 4] ne $kind0} {
            fail "$what: found [llength $found] candidates, expected one or parallel ones"
        }
    }
    return $found
}

# Resistors (kind res) in series from net a to net b, each inner net
# reached by no other: {elements mids}, mids the inner nets. The first
# element may be given.
proc model::series {flat a b what {first {}}} {
    set chain {}
    set mids {}
    set at $a
    while {$at ne $b} {
        if {[llength $first]} {
            set next $first
            set first {}
        } else {
            set next [one $flat "$what, segment at $at" {
                $kind eq "res" && $at in [lrange $nets 0 1] && $e ni $chain} [list at $at chain $chain]]
        }
        lappend chain $next
        set at [lindex [lsearch -all -inline -not -exact [lrange [lindex $next 1] 0 1] $at] 0]
        if {$at ne $b} {
            if {$at in $mids || $at eq $a || $at eq "0"} { fail "$what: no resistor path from $a to $b" }
            lappend mids $at
        }
        if {[llength $chain] > 16} { fail "$what: no resistor path from $a to $b" }
    }
    list $chain $mids
}

# The resistors (kind r) on the simple paths from net a to net b through
# nets inside lna_wires: the network of one estimate of
# blocks/lna_wires.spice, in series or with branches in parallel. The
# estimate's value comes from model::estimates; this finds its elements.
proc model::chain {elements a b what} {
    set paths [list [list $a {} [list $a]]]
    set found {}
    set count 0
    while {[llength $paths]} {
        set next {}
        foreach path $paths {
            lassign $path at used seen
            foreach e $elements {
                lassign $e name nets model params kind
                if {$kind ne "r" || $at ni $nets || $e in $used} continue
                set other [lindex [lsearch -all -inline -not -exact $nets $at] 0]
                if {$other eq $b} {
                    incr count
                    foreach u [concat $used [list $e]] { if {$u ni $found} { lappend found $u } }
                    continue
                }
                if {[string match xlna.xwires.* $other] && $other ni $seen} {
                    lappend next [list $other [concat $used [list $e]] [concat $seen [list $other]]]
                }
            }
        }
        set paths $next
        if {[llength $paths] > 64} { fail "$what: too many resistor paths from $a" }
    }
    if {$count == 0} {
        fail "$what: found no resistor path from $a to $b"
    }
    return $found
}

# The nets that the resistors (kind r) of lna_wires reach from net a
# through their own inner nets: the far ends of the estimates that start
# at a
proc model::reach {elements a} {
    set ends {}
    set seen [list $a]
    set todo [list $a]
    while {[llength $todo]} {
        set todo [lassign $todo at]
        foreach e $elements {
            lassign $e name nets model params kind
            if {$kind ne "r" || $at ni $nets} continue
            foreach other $nets {
                if {$other in $seen} continue
                lappend seen $other
                if {[string match xlna.xwires.* $other]} {
                    lappend todo $other
                } else {
                    lappend ends $other
                }
            }
        }
    }
    return $ends
}

# SPICE value with a scale suffix
proc model::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set t [string tolower $text]
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $t -> num suf]} {
        set v [expr {double($num)}]
        if {$suf ne ""} { set v [expr {$v * [dict get $scale $suf]}] }
        return $v
    }
    fail "\"$text\" is not a value"
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# run a deck in the work folder; fail with its first error line
proc model::ngspice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    set back [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck >$log 2>@1} msg]
    cd $back
    set fd [open $log r]
    set text [read $fd]
    close $fd
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small|no convergence} $line]} {
            fail "ngspice on $deck: [string trim $line] (log $log)"
        }
    }
    if {$rc} { fail "ngspice on $deck failed: $msg (log $log)" }
    return $text
}

# write a deck into the work folder and run it; returns its log
proc model::run {dir name deck} {
    set fd [open [file join $dir $name] w]
    puts $fd $deck
    close $fd
    ngspice $dir $name
}

# "name = value" lines of a text as a dict, for the names wanted
proc model::printed {text names where} {
    set got [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> k v] && $k in $names} {
            if {![wrdata::isnum $v]} { fail "$where: $k = $v is not a number" }
            dict set got $k [expr {double($v)}]
        }
    }
    foreach k $names {
        if {![dict exists $got $k]} { fail "$where: no value printed for $k" }
    }
    return $got
}

# columns of a DC sweep written by wrdata, as a dict name -> list
proc model::columns {path} {
    if {![file isfile $path]} { fail "no such file: $path" }
    set fd [open $path r]
    set rows [split [string trim [read $fd]] \n]
    close $fd
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set cols [dict create]
    foreach h $header { dict set cols $h {} }
    foreach row [lrange $rows 1 end] {
        set f [regexp -all -inline {\S+} $row]
        if {[llength $f] != [llength $header]} { fail "$path: truncated row \"$row\"" }
        foreach h $header v $f {
            if {![wrdata::isnum $v]} { fail "$path: \"$v\" is not a number" }
            dict lappend cols $h [expr {double($v)}]
        }
    }
    return $cols
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# least-squares polynomial of a degree through x, y: coefficients c0..cn
proc model::polyfit {xs ys degree} {
    set n [expr {$degree + 1}]
    if {[llength $xs] < $n} { fail "polyfit: [llength $xs] points for degree $degree" }
    set scale [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $u ** ($i + $j)}]
            }
            set a($i,$n) [expr {$a($i,$n) + $y * $u ** $i}]
        }
    }
    # Gauss-Jordan with partial pivots
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs($a($r,$c)) > abs($a($p,$c))} { set p $r }
        }
        if {$a($p,$c) == 0} { fail "polyfit: singular" }
        for {set j 0} {$j <= $n} {incr j} {
            lassign [list $a($c,$j) $a($p,$j)] t a($c,$j)
            set a($p,$j) $t
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [expr {$a($r,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set a($r,$j) [expr {$a($r,$j) - $k * $a($c,$j)}]
            }
        }
    }
    set coef {}
    for {set i 0} {$i < $n} {incr i} {
        lappend coef [expr {$a($i,$n) / $a($i,$i) / $scale ** $i}]
    }
    return $coef
}

# admittance of a capacitance at 4.95 GHz
proc model::jwc {c} {
    variable f0
    variable pi
    list 0.0 [expr {2 * $pi * $f0 * $c}]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# the lna top level of blocks/lna.spice, its cells left to the netlist
proc model::top {netsubs} {
    variable ::root
    set path  [file join $::root blocks lna.spice]
    set lines [lines $path]
    set text {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set file [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            set defined [dict keys [subckts [lines $file] $file]]
            set cells   [lmap d $defined { if {[dict exists $netsubs $d]} { set d } else continue }]
            if {[llength $cells]} continue
            append text ".include $file\n"
            continue
        }
        append text "$line\n"
    }
    return $text
}

# the signed-off top level as one flat element list, for reading wiring
proc model::elements {netsubs} {
    variable ::root
    set subs $netsubs
    set path [file join $::root blocks lna.spice]
    set lines [lines $path]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set file [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            # coils stay whole: the model takes each as L with its loss
            dict for {name def} [subckts [lines $file] $file] {
                if {$name ne "lna_coil" && ![dict exists $subs $name]} { dict set subs $name $def }
            }
        }
    }
    set subs [dict merge $subs [subckts $lines $path]]
    if {![dict exists $subs lna]} { fail "$path: no .subckt lna" }
    # the bench's nets for the ports, as in benches/sparam.sp
    flatten $subs lna "xlna." [dict create rfin rfin rfout rfout vdd vdd vss 0 iref iref pd pd]
}

# common lines of the transistor decks
proc model::head {title} {
    return "* $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# ----------------------------------------------------------------------------
# Circuit: which element is which
# ----------------------------------------------------------------------------

# Elements of the flat lna by their role, found by their nets, and the
# nodes of the model: dict role -> group of elements (one, or parallel
# ones), node role -> net. Nothing is found by an instance name, since a
# drawn block's extraction numbers its devices.
proc model::roles {flat} {
    set r [dict create]
    set n [dict create rfin rfin rfout rfout gsum xlna.gsum g1 xlna.g1 gate1 xlna.gate1 \
                       d2 xlna.d2 vbt xlna.vbt vbf xlna.vbf pd pd vdd vdd]
    set m1 [group $flat "M1 (MOS gated by gate1)" {
        $kind eq "mos" && [lindex $nets 1] eq "xlna.gate1"}]
    # its source is vss or m1src, the plate that the top level returns to vss
    lassign [lindex $m1 0 1] d - s
    if {$d in {0 xlna.m1src}} { lassign [list $s $d] d s }
    dict set n nc $d
    dict set n s1 $s
    set nc [dict get $n nc]
    set m2 [group $flat "M2 (MOS from nc to d2)" {
        $kind eq "mos" && [lindex $nets 1] eq "xlna.vcas"
        && [lsort [lrange $nets 0 2]] eq [lsort [list xlna.d2 xlna.vcas $nc]]} [list nc $nc]]
    # Cf and Cc leave d2: Cc to the plate (fg) from which the follower's
    # gate network, a chain of lna_wires resistors, reaches a MOS gate
    # (fgate); Cf to Rf
    set gates [lsort -unique [lmap e $flat {
        if {[lindex $e 4] eq "mos"} { lindex $e 1 1 } else continue
    }]]
    set cf {}
    set cc {}
    foreach e $flat {
        lassign $e name nets model params kind
        if {$kind ne "cap" || "xlna.d2" ni $nets} continue
        set other [lindex [lsearch -all -inline -not -exact $nets xlna.d2] 0]
        if {$other in $gates} {
            fail "Cc's plate $other is a MOS gate: lna_buffer has no fgate pin apart from gate"
        }
        set far [lmap net [reach $flat $other] { if {$net in $gates} { set net } else continue }]
        if {[llength $far]} { lappend cc [list $other {*}$far] } else { lappend cf $other }
    }
    set cc [lsort -unique $cc]
    set cf [lsort -unique $cf]
    if {[llength $cf] != 1 || [llength $cc] != 1} {
        fail "found capacitors from d2 to [llength $cf] nets of Rf and to [llength $cc] nets\
              with a gate network to a MOS gate, expected one each"
    }
    lassign [lindex $cc 0] fg fgate extra
    if {$extra ne ""} {
        fail "Cc's plate $fg reaches the gates of [llength [lrange [lindex $cc 0] 1 end]] nets\
              through lna_wires, expected one"
    }
    set fb [lindex $cf 0]
    dict set n fg $fg
    dict set n fgate $fgate
    dict set n fb $fb
    dict set r cf [group $flat "Cf (capacitor from d2 to Rf)" {
        $kind eq "cap" && [lsort $nets] eq [lsort [list xlna.d2 $fb]]} [list fb $fb]]
    dict set r cc [group $flat "Cc (capacitor from d2 to the follower)" {
        $kind eq "cap" && [lsort $nets] eq [lsort [list xlna.d2 $fg]]} [list fg $fg]]
    dict set r m1 $m1
    dict set r m2 $m2
    # Cin and Rf meet at the summing node gsum, which the route joins to g1
    dict set r cin [group $flat "Cin (capacitor from rfin to gsum)" {
        $kind eq "cap" && [lsort $nets] eq [lsort {rfin xlna.gsum}]}]
    # Rf: resistors in series from gsum to fb
    lassign [series $flat xlna.gsum $fb "Rf"] chain mids
    dict set r rf $chain
    dict set n mids $mids
    # Rb: resistors in series from the follower's gate to vbf
    lassign [series $flat $fg xlna.vbf "Rb"] rb rbmids
    dict set r rb $rb
    dict set n rbmids $rbmids
    set mf [group $flat "follower (MOS gated through the gate network from Cc)" {
        $kind eq "mos" && [lindex $nets 1] eq $fgate} [list fgate $fgate]]
    dict set r mf $mf
    # the drawing's estimate from Cc's plate to the follower's gate
    dict set r rgf [chain $flat $fg $fgate "follower's gate network"]
    # its drain on vdd, or on vddbuf behind the top level's feed estimate;
    # its source and body on fs (the buffer's fsrc pin)
    lassign [lindex $mf 0 1] d - s
    if {$s in {vdd xlna.vddbuf}} { lassign [list $s $d] d s }
    if {$d ni {vdd xlna.vddbuf}} { fail "follower's drain on $d, not on vdd or vddbuf" }
    set fs $s
    dict set n fs $fs
    dict set n fd $d
    # the output node src: Cout's plate away from rfout
    set cout [group $flat "Cout (capacitor on rfout)" {$kind eq "cap" && "rfout" in $nets}]
    set src [lindex [lsearch -all -inline -not -exact [lindex $cout 0 1] rfout] 0]
    if {$src eq $fs} {
        fail "the follower's source $fs is the output node: lna_buffer has no fsrc pin apart from src"
    }
    dict set n src $src
    dict set r cout $cout
    # the drawing's estimate from the follower's source to src
    dict set r rsf [chain $flat $fs $src "follower's source return"]
    # tail: drain on src, source on its return (tailgnd) or on vss
    set mt [group $flat "tail (MOS from src gated by vbt)" {
        $kind eq "mos" && [lindex $nets 1] eq "xlna.vbt" && $src in [lrange $nets 0 2]} [list src $src]]
    dict set r mt $mt
    lassign [lindex $mt 0 1] d - s
    if {$s eq $src} { lassign [list $s $d] d s }
    if {$d ne $src || $s eq $src} { fail "tail's drain and source both on $src" }
    dict set n tg $s
    dict set r rt [expr {$s eq "0" ? {} : [chain $flat $s 0 "tail's return"]}]
    dict set r mpd [group $flat "output pull-down (MOS from src gated by pd)" {
        $kind eq "mos" && [lindex $nets 1] eq "pd" && $src in $nets} [list src $src]]
    # junctions on the follower's source and well (fs) or on src, each
    # with the net it is driven from
    set diodes {}
    foreach e $flat {
        lassign $e name nets model params kind
        if {$kind ne "diode"} continue
        foreach net [list $fs $src] {
            if {$net in $nets} { lappend diodes [list $e $net]; break }
        }
    }
    dict set r diodes $diodes
    dict set r lg [group $flat "Lg (coil at g1)" {$kind eq "coil" && "xlna.g1" in $nets}]
    dict set r ld [group $flat "Ld (coil at d2)" {$kind eq "coil" && "xlna.d2" in $nets}]
    # resistance estimates of the top level: the route from gsum to g1, the
    # gate network, the source return and the vdd feed of Ld, each a chain
    # of resistors
    dict set r rsum [chain $flat xlna.gsum xlna.g1 "g1 route"]
    dict set r rg [chain $flat xlna.g1 xlna.gate1 "gate network"]
    set s1 [dict get $n s1]
    dict set r rs1 [expr {$s1 eq "0" ? {} : [chain $flat $s1 0 "M1's source return"]}]
    set top [lsearch -all -inline -not -exact [lindex [dict get $r ld] 0 1] xlna.d2]
    dict set r feed [expr {$top eq "vdd" ? {} : [chain $flat vdd $top "vdd feed of Ld"]}]
    dict set n ldtop $top
    # decoupling capacitors of the bias nets that end the signal path
    set decaps {}
    foreach e $flat {
        lassign $e name nets model params kind
        if {$kind eq "cap" && "0" in $nets
                && [lsearch -all -inline -not -exact $nets 0] in {xlna.vb xlna.vcas xlna.vbf xlna.vbt}} {
            lappend decaps $e
        }
    }
    foreach net {xlna.vb xlna.vcas xlna.vbf xlna.vbt} {
        set on [lmap e $decaps { if {$net in [lindex $e 1]} { set e } else continue }]
        if {![llength $on]} { fail "no decoupling capacitor on $net" }
    }
    dict set r decaps $decaps

    set known [concat {*}[lmap key {m1 m2 mf mt mpd cin cf cc cout lg ld rsum rg rf rb rgf rsf rt} {
        dict get $r $key
    }] [lmap d [dict get $r diodes] { lindex $d 0 }] $decaps]
    # loads on fs and src beside the roles above: resistors in series to
    # ground (a leak that holds the follower's source and well while the
    # bias is off) and devices that carry no current (drain on source, as
    # a dummy finger), each {elements net free}, free the chain's inner nets
    set loads {}
    foreach net [list $fs $src] {
        foreach e $flat {
            lassign $e name nets model params kind
            if {$e in $known || $net ni $nets} continue
            if {$kind eq "res" && $net in [lrange $nets 0 1]} {
                lassign [series $flat $net 0 "leak from $net" $e] leak inner
                lappend known {*}$leak
                lappend loads [list $leak $net $inner]
            } elseif {$kind eq "mos" && [lindex $nets 0] eq [lindex $nets 2]} {
                lappend known $e
                lappend loads [list [list $e] $net {}]
            }
        }
    }
    dict set r loads $loads

    # every element on a signal net must have a role or be a wiring capacitor
    set signal [list rfin rfout xlna.gsum xlna.g1 xlna.gate1 $nc xlna.d2 $fb $fg $fgate $fs $src \
        {*}$mids {*}$rbmids]
    foreach e $flat {
        lassign $e name nets model params kind
        if {$kind eq "c" || $e in $known} continue
        foreach net $nets {
            if {$net in $signal} { fail "$name ($model) on $net has no place in the model" }
        }
    }
    dict set r nodes $n
    dict set r signal $signal
    return $r
}

# ports of lna_buffer in the netlist, which must be the top level's
proc model::bufports {netsubs} {
    set want {d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate}
    if {![dict exists $netsubs lna_buffer]} { fail "the netlist has no lna_buffer" }
    set ports [lindex [dict get $netsubs lna_buffer] 0]
    if {[lsort $ports] ne [lsort $want]} {
        fail "lna_buffer has ports $ports, not $want"
    }
    return $ports
}

# Wiring capacitance of the netlist's capacitors as a dict: node role ->
# capacitance to ground, gn, nd, gd, gsf for the couplings that the model
# keeps, and cin, cf, cc, cout for those across the MIMs (the plates'
# fringe). A capacitor to an AC-ground net counts to ground; one between
# two signal nets that the model does not couple counts to ground at both
# ends; one across the g1 route or M1's gate network (or both, gsum to
# gate1), the follower's gate network, Rf, Rb or the follower's source
# return is left out; the inner nets of Rf and Rb give half to each end.
# The follower's gate to src counts with its gate to fs, src lying within
# rsf of fs, Cc's plate (fg) counts as the follower's gate (fgate) towards
# fs, src and d2, fg lying within rgf of fgate, and g1 counts as gsum
# towards rfin and Rf's inner nets, g1 lying within rsum of gsum (ohms,
# against the kilohms of a few femtofarads).
proc model::wiring {flat roles} {
    set n [dict get $roles nodes]
    set role [dict create]
    foreach k {rfin rfout gsum g1 gate1 nc d2 fb fg fgate fs src} { dict set role [dict get $n $k] $k }
    foreach m [dict get $n mids] { dict set role $m mid }
    foreach m [dict get $n rbmids] { dict set role $m rbmid }
    foreach k {vb vcas vbf vbt} { dict set role xlna.$k $k }
    set c [dict create]
    foreach k {rfin rfout gsum g1 gate1 nc d2 fb fg fgate fs src gn nd gd gsf cin cf cc cout vb vcas vbf vbt} {
        dict set c $k 0.0
    }
    foreach e $flat {
        lassign $e name nets model params kind
        if {$kind ne "c"} continue
        set v [value [string range [lindex $params 0] 6 end]]
        set ends [lmap net $nets { expr {[dict exists $role $net] ? [dict get $role $net] : "ground"} }]
        set pair [lsort $ends]
        switch -- $pair {
            {gate1 nc} { dict set c gn [expr {[dict get $c gn] + $v}]; continue }
            {d2 nc}    { dict set c nd [expr {[dict get $c nd] + $v}]; continue }
            {d2 gate1} { dict set c gd [expr {[dict get $c gd] + $v}]; continue }
            {gsum rfin} - {g1 rfin} { dict set c cin [expr {[dict get $c cin] + $v}]; continue }
            {d2 fb}    { dict set c cf [expr {[dict get $c cf] + $v}]; continue }
            {d2 fg} - {d2 fgate} { dict set c cc [expr {[dict get $c cc] + $v}]; continue }
            {rfout src} { dict set c cout [expr {[dict get $c cout] + $v}]; continue }
            {fg fs} - {fg src} - {fgate fs} - {fgate src} {
                dict set c gsf [expr {[dict get $c gsf] + $v}]; continue
            }
            {g1 gsum} - {gate1 gsum} - {g1 gate1} - {fb mid} - {gsum mid} - {g1 mid} - {mid mid} -
            {fs src} - {ground ground} - {fg fgate} - {fg rbmid} - {rbmid vbf} - {rbmid rbmid} continue
        }
        foreach end $ends {
            if {$end eq "ground"} continue
            if {$end eq "mid"} {
                dict set c gsum [expr {[dict get $c gsum] + $v / 2}]
                dict set c fb [expr {[dict get $c fb] + $v / 2}]
            } elseif {$end eq "rbmid"} {
                dict set c fg  [expr {[dict get $c fg] + $v / 2}]
                dict set c vbf [expr {[dict get $c vbf] + $v / 2}]
            } else {
                dict set c $end [expr {[dict get $c $end] + $v}]
            }
        }
    }
    return $c
}

# ----------------------------------------------------------------------------
# Pass 1: the LNA
# ----------------------------------------------------------------------------

# control lines that the LNA and the model share, port 1 driven: AC at
# 4.95 GHz and from 3 to 7 GHz, noise, then the tone on vdd
proc model::analyses {g1 d2} {
    variable f0
    list \
        "ac lin 1 $f0 $f0" \
        "wrdata ac.txt v(rfin) v(rfout) $g1 $d2" \
        "ac lin 81 3e9 7e9" \
        "wrdata sweep.txt $g1 $d2" \
        "noise v(rfout) vp1 lin 1 $f0 $f0" \
        "let lna_inoise = inoise_spectrum" \
        "print lna_inoise" \
        "alter @vp1\[acmag\] = 0" \
        "alter @vdd\[acmag\] = 1" \
        "ac dec 20 1e6 100e6" \
        "wrdata psr.txt v(vdd) v(rfout)"
}

proc model::pass1 {dir top roles} {
    variable f0
    # every net that a copy holds, and the supply, which the follower's
    # drain reaches only through its feed
    set nets {vdd}
    foreach copy [copies $roles] {
        lassign $copy tag elements free
        foreach e $elements {
            foreach net [lindex $e 1] { if {$net ni $free} { lappend nets $net } }
        }
    }
    lappend nets [dict get $roles nodes tg]
    set nets [lsort -unique [lsearch -all -inline -not -exact $nets 0]]
    set deck [head "model bench: the LNA on the signed-off netlist"]
    append deck $top
    append deck ".include [file join $::root benches iref_source.spice]\n"
    append deck [join {
        "vdd   vdd  0    {vdd} ac 0"
        "vpd   pdin 0    0"
        "rpd   pdin pd   1k"
        "xref  iref pd   vdd 0 lna_iref_source"
        "vp1   s1   0    dc 0 ac 1"
        "rp1   s1   rfin 50 noisy=0"
        "rp2   rfout 0   50 noisy=0"
        "xlna  rfin rfout vdd 0 iref pd lna"
        "ivb   0 xlna.vb   dc 0 ac 0"
        "ivcas 0 xlna.vcas dc 0 ac 0"
        "ivbf  0 xlna.vbf  dc 0 ac 0"
        "ivbt  0 xlna.vbt  dc 0 ac 0"
        ".control"
        "set wr_singlescale"
        "set wr_vecnames"
        "op"
    } \n]
    append deck "\n"
    foreach net $nets { append deck "print v($net)\n" }
    append deck [join [analyses v(xlna.g1) v(xlna.d2)] \n]
    append deck "\nalter @vdd\[acmag\] = 0\n"
    # each bias net's resistance at 1 MHz, from a current into it
    foreach k {vb vcas vbf vbt} {
        append deck "alter @i$k\[acmag\] = 1\nac lin 1 1e6 1e6\nwrdata bias_$k.txt v(xlna.$k)\nalter @i$k\[acmag\] = 0\n"
    }
    append deck ".endc\n.end\n"
    set log [run $dir lna.sp $deck]
    set op [dict create 0 0.0]
    foreach line [split $log \n] {
        if {[regexp {^v\((\S+)\) = (\S+)$} $line -> net v] && [wrdata::isnum $v]} {
            dict set op $net [expr {double($v)}]
        }
    }
    foreach net $nets {
        if {![dict exists $op $net]} { fail "lna.sp: no operating point printed for $net" }
    }
    set noise [printed $log lna_inoise lna.log]
    list $op [dict get $noise lna_inoise]
}

# S21, S11, split and rejection from the files of a run
proc model::figures {dir inoise {g1 v(xlna.g1)} {d2 v(xlna.d2)}} {
    variable f0
    variable kb
    set ac  [wrdata::read [file join $dir ac.txt]]
    set vin [lindex [wrdata::complex $ac v(rfin)] 0]
    set vout [lindex [wrdata::complex $ac v(rfout)] 0]
    set fig [dict create]
    dict set fig s21 [wrdata::db [expr {2 * [wrdata::cabs $vout]}]]
    dict set fig s11 [wrdata::db [wrdata::cabs [wrdata::cscale $vin 2 -1]]]
    set g1 [lindex [wrdata::complex $ac $g1] 0]
    set d2 [lindex [wrdata::complex $ac $d2] 0]
    dict set fig split_g1 [wrdata::db [expr {2 * [wrdata::cabs $g1]}]]
    dict set fig split_d2 [wrdata::db [expr {[wrdata::cabs $d2] / [wrdata::cabs $g1]}]]
    dict set fig split_out [wrdata::db [expr {[wrdata::cabs $vout] / [wrdata::cabs $d2]}]]
    # F = 1 + inoise^2 / (4 k 290 K 50 ohm), as the noise bench
    dict set fig nf [expr {10 * log10(1 + $inoise ** 2 / (4 * $kb * 290.0 * 50.0))}]
    set psr  [wrdata::read [file join $dir psr.txt]]
    set worst Inf
    foreach s [wrdata::complex $psr v(vdd)] o [wrdata::complex $psr v(rfout)] {
        set rej [expr {-[wrdata::db [expr {[wrdata::cabs $o] / [wrdata::cabs $s]}]]}]
        set worst [expr {min($worst, $rej)}]
    }
    dict set fig rejection $worst
    return $fig
}

# ----------------------------------------------------------------------------
# The drawing's resistance estimates at the corner
# ----------------------------------------------------------------------------

# lna_wires alone at the corner of a signoff header, each estimate driven
# by 1 mA at one end with the other held: dict rsum rg rs1 feed_ld rgf rsf
# rt in ohm (the route from gsum to g1, M1's gate network, its source
# return, the feed of Ld, the follower's gate network from Cc's plate, its
# source return to src and the tail's return to vss). Its values are
# expressions of the corner's r+c parameters and contact models, so
# ngspice evaluates them. The model keeps the follower's drain on vdd, so
# the feed of vddbuf has no key. 1 mA rather than 1 A leaves the p-well
# junction on fsrc at 2 mV. The current into gsum runs through the route
# and on through the gate network to gate1, so rg is read at g1 and the
# route across gsum and g1.
proc model::estimates {dir header {path ""}} {
    if {$path eq ""} { set path [file join $::root blocks lna_wires.spice] }
    if {![file isfile $header]} { fail "no such file: $header" }
    set subs [subckts [lines $path] $path]
    if {![dict exists $subs lna_wires]} { fail "$path: no .subckt lna_wires" }
    set ports [lindex [dict get $subs lna_wires] 0]
    foreach port {gsum g1 gate1 m1src vss vdd vddld gate fgate fsrc src tailgnd} {
        if {$port ni $ports} { fail "lna_wires has no port $port" }
    }
    set deck "* model bench: the drawing's resistance estimates\n.include $header\n"
    append deck ".include $path\n"
    append deck "xw [join [lmap port $ports { string cat w_ $port }]] lna_wires\n"
    foreach port $ports {
        switch -- $port {
            gate1 - vss - vdd - fgate - src { append deck "vh_$port w_$port 0 dc 0\n" }
            gsum - m1src - vddld - gate - fsrc - tailgnd { append deck "ih_$port 0 w_$port dc 1m\n" }
            default                     { append deck "rh_$port w_$port 0 1e12\n" }
        }
    }
    set keys {
        rsum {v(w_gsum) - v(w_g1)}  rg {v(w_g1)}  rs1 {v(w_m1src)}  feed_ld {v(w_vddld)}
        rgf {v(w_gate)}  rsf {v(w_fsrc)}  rt {v(w_tailgnd)}
    }
    append deck ".control\nop\n"
    foreach {key drop} $keys { append deck "let ohm_$key = ($drop) / 1e-3\nprint ohm_$key\n" }
    append deck ".endc\n.end\n"
    set log [run $dir estimates.sp $deck]
    set out [dict create]
    foreach {key drop} $keys {
        set v [dict get [printed $log ohm_$key estimates.log] ohm_$key]
        if {$v <= 0} { fail "estimates.sp: $key of $v ohm" }
        dict set out $key $v
    }
    return $out
}

# ----------------------------------------------------------------------------
# Pass 2: copies of the devices at their operating points
# ----------------------------------------------------------------------------

# A copy of a group of elements (one, parallel ones or a chain), each of
# their nets but ground and the free ones held by a source at its
# operating point; a free net is the copy's own. Returns {lines sources}
# with sources a dict net -> name.
proc model::copy {tag elements op {free {}}} {
    set sources [dict create]
    set lines {}
    set k 0
    set i 0
    foreach element $elements {
        lassign $element name nets model params kind
        if {$kind in {c r l other}} { fail "$name ($model) cannot be copied" }
        set nodes {}
        foreach net $nets {
            if {$net eq "0"} { lappend nodes 0; continue }
            if {![info exists node_of($net)]} {
                if {$net in $free} {
                    set node_of($net) "f_${tag}_[incr k]"
                } else {
                    set node "r_${tag}_[incr k]"
                    set src  "v${tag}_$k"
                    dict set sources $net $src
                    lappend lines [format "%-10s %-10s 0 dc %.10g ac 0" $src $node [dict get $op $net]]
                    set node_of($net) $node
                }
            }
            lappend nodes $node_of($net)
        }
        lappend lines "x${tag}_[incr i] [join $nodes] $model [join $params]"
    }
    list $lines $sources
}

# The copies of the devices and passives, as {tag elements free}: the
# roles' groups, Rf and Rb with their inner nets free, the junctions, the
# loads and the decoupling capacitors
proc model::copies {roles} {
    set n [dict get $roles nodes]
    set out {}
    foreach tag {m1 m2 mf mt mpd cin cf cc cout lg ld} {
        lappend out [list $tag [dict get $roles $tag] {}]
    }
    lappend out [list rf [dict get $roles rf] [dict get $n mids]]
    lappend out [list rb [dict get $roles rb] [dict get $n rbmids]]
    set k 0
    foreach d [dict get $roles diodes] { lappend out [list d[incr k] [list [lindex $d 0]] {}] }
    set k 0
    foreach d [dict get $roles loads] { lappend out [list l[incr k] [lindex $d 0] [lindex $d 2]] }
    set k 0
    foreach d [dict get $roles decaps] { lappend out [list c[incr k] [list $d] {}] }
    return $out
}

proc model::pass2 {dir roles op ohms} {
    variable f0
    variable span
    variable step
    set n [dict get $roles nodes]
    set deck [head "model bench: the devices at their operating points"]
    append deck ".include [file join $::root blocks lna_coil.spice]\n"
    set src [dict create]
    set decaps {}
    foreach item [copies $roles] {
        lassign $item tag elements free
        lassign [copy $tag $elements $op $free] lines s
        append deck [join $lines \n] \n
        dict set src $tag $s
        if {[string match {c[0-9]*} $tag]} {
            lappend decaps $tag [lsearch -all -inline -not -exact [lindex $elements 0 1] 0]
        }
    }
    # lna_buffer whole, rfout into 50 ohm, Cc's plate joined to the
    # follower's gate by the estimate rgf, its source to src by rsf and
    # its well junctions beside it, as the model has them; the other ports
    # held, the tail's return at its operating point
    set ports {}
    set held [dict create vdd [dict get $n fd] fsrc [dict get $n fs] src [dict get $n src] \
        tailgnd [dict get $n tg]]
    foreach port [dict get $roles bufports] {
        switch -- $port {
            vss       { lappend ports 0 }
            rfout     { lappend ports r_bout }
            gate - fgate - fsrc - src { lappend ports r_b$port }
            default {
                lappend ports r_b$port
                set net [expr {[dict exists $held $port] ? [dict get $held $port]
                               : $port eq "pd" ? $port : "xlna.$port"}]
                append deck [format "vbuf_%s r_b%s 0 dc %.10g ac 0\n" $port $port [dict get $op $net]]
            }
        }
    }
    append deck "xbuf [join $ports] lna_buffer\nrbuf_out r_bout 0 50\n"
    append deck [format "rbuf_gf r_bgate r_bfgate %.10g\n" [dict get $ohms rgf]]
    append deck [format "rbuf_sf r_bfsrc r_bsrc %.10g\n" [dict get $ohms rsf]]
    set j 0
    set bufnet [dict create 0 0]
    dict for {port net} $held { dict set bufnet $net r_b$port }
    foreach d [dict get $roles diodes] {
        lassign [lindex $d 0] name nets model params
        set mapped [lmap net $nets {
            if {![dict exists $bufnet $net]} { fail "junction $name on $net, which lna_buffer does not reach" }
            dict get $bufnet $net
        }]
        append deck "xbuf_d[incr j] [join $mapped] $model [join $params]\n"
    }

    # the drives of the two AC runs: a device's first port, then its second
    set src_of {apply {{src tag net} { dict get $src $tag $net }}}
    set first [list \
        [{*}$src_of $src m1 [dict get $n gate1]] [{*}$src_of $src m2 [dict get $n nc]] \
        [{*}$src_of $src mf [dict get $n fgate]] [{*}$src_of $src mt xlna.vbt] \
        [{*}$src_of $src cin [dict get $n gsum]] [{*}$src_of $src cf [dict get $n d2]] \
        [{*}$src_of $src cc [dict get $n d2]] [{*}$src_of $src cout [dict get $n src]] \
        [{*}$src_of $src rb [dict get $n fg]] [{*}$src_of $src lg [dict get $n g1]] \
        [{*}$src_of $src ld [dict get $n d2]] [{*}$src_of $src rf [dict get $n gsum]]]
    set second [list \
        [{*}$src_of $src m1 [dict get $n nc]] [{*}$src_of $src m2 [dict get $n d2]] \
        [{*}$src_of $src mf [dict get $n fs]] [{*}$src_of $src mt [dict get $n src]] \
        [{*}$src_of $src mpd [dict get $n src]]]
    set j 0
    foreach d [dict get $roles diodes] {
        lappend second [{*}$src_of $src d[incr j] [lindex $d 1]]
    }
    set j 0
    foreach d [dict get $roles loads] {
        lappend second [{*}$src_of $src l[incr j] [lindex $d 1]]
    }
    foreach {tag net} $decaps { lappend first [{*}$src_of $src $tag $net] }
    lappend first vbuf_d2
    # third run: M2's gate
    set third [list [{*}$src_of $src m2 xlna.vcas]]
    set currents [lsort -unique [concat {*}[lmap {t s} $src { dict values $s }]]]
    set ilist [join [lmap s $currents { string cat "i($s)" }]]
    append ilist " i(vbuf_d2) v(r_bout)"

    # DC sweeps about the operating point
    set sweeps [list \
        m1 [dict get $n gate1] [dict get $n nc] \
        mf [dict get $n fgate] [dict get $n fd] \
        mt [dict get $n src]   [dict get $n src]]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach {tag swept read} $sweeps {
        set s  [dict get $src $tag $swept]
        set v0 [dict get $op $swept]
        append deck [format "dc %s %.10g %.10g %.10g\n" $s \
            [expr {$v0 - $span}] [expr {$v0 + $span + $step / 2}] $step]
        append deck "wrdata dc_$tag.txt i([dict get $src $tag $read])\n"
    }
    foreach s $first  { append deck "alter @$s\[acmag\] = 1\n" }
    append deck "ac lin 1 $f0 $f0\nwrdata ac_first.txt $ilist\n"
    foreach s $first  { append deck "alter @$s\[acmag\] = 0\n" }
    foreach s $second { append deck "alter @$s\[acmag\] = 1\n" }
    append deck "ac lin 1 $f0 $f0\nwrdata ac_second.txt $ilist\n"
    foreach s $second { append deck "alter @$s\[acmag\] = 0\n" }
    foreach s $third  { append deck "alter @$s\[acmag\] = 1\n" }
    append deck "ac lin 1 $f0 $f0\nwrdata ac_third.txt $ilist\n"
    foreach s $third  { append deck "alter @$s\[acmag\] = 0\n" }
    # channel noise: each drain current through a 1 ohm transresistance
    foreach {tag input} [list m1 [dict get $n gate1] m2 [dict get $n nc] mf [dict get $n fgate] mt xlna.vbt] {
        set s [dict get $src $tag $input]
        append deck "noise v(nn_$tag) $s lin 1 $f0 $f0\n"
        append deck "let noise_$tag = onoise_spectrum\nprint noise_$tag\n"
    }
    append deck ".endc\n"
    foreach {tag drain} [list m1 [dict get $n nc] m2 [dict get $n d2] mf [dict get $n fd] mt [dict get $n src]] {
        append deck "hn_$tag nn_$tag 0 [dict get $src $tag $drain] 1\n"
    }
    append deck ".end\n"
    set log [run $dir devices.sp $deck]
    set noise [printed $log {noise_m1 noise_m2 noise_mf noise_mt} devices.log]
    list $src $noise $decaps
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# current into a copy at a net in an AC run, {re im} per volt of drive
proc model::into {ac src tag net} {
    set s [dict get $src $tag $net]
    wrdata::cscale [lindex [wrdata::complex $ac "i($s)"] 0] -1.0
}

# Taylor coefficients c1 c2 c3 of the current into a copy at read, against
# the swept net's deviation from its operating point
proc model::taylor {dir src tag swept read op} {
    variable degree
    set cols [columns [file join $dir dc_$tag.txt]]
    set name "i([dict get $src $tag $read])"
    if {![dict exists $cols $name] || ![dict exists $cols v-sweep]} {
        fail "dc_$tag.txt: no columns v-sweep and $name"
    }
    set v0 [dict get $op $swept]
    set xs [lmap v [dict get $cols v-sweep] { expr {$v - $v0} }]
    set ys [lmap i [dict get $cols $name] { expr {-$i} }]
    lrange [polyfit $xs $ys $degree] 1 3
}

proc model::parameters {dir roles op src noise wires decaps ohms} {
    variable f0
    variable pi
    variable kb
    set w  [expr {2 * $pi * $f0}]
    set n  [dict get $roles nodes]
    set a  [wrdata::read [file join $dir ac_first.txt]]
    set b  [wrdata::read [file join $dir ac_second.txt]]
    set c  [wrdata::read [file join $dir ac_third.txt]]
    set im {apply {{y w} { expr {[lindex $y 1] / $w} }}}
    set p  [dict create]
    set t  [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    dict set p rs   50.0
    dict set p f1   4.945e9
    dict set p f2   4.955e9
    dict set p temp $t
    dict set p vdd0 [dict get $op vdd]

    # M1: gate, then drain driven
    set y11 [into $a $src m1 [dict get $n gate1]]
    set y12 [into $b $src m1 [dict get $n gate1]]
    set y22 [into $b $src m1 [dict get $n nc]]
    lassign [taylor $dir $src m1 [dict get $n gate1] [dict get $n nc] $op] g1 g2 g3
    set y21 [into $a $src m1 [dict get $n nc]]
    set m1_gn   [expr {-[{*}$im $y12 $w]}]
    set m1_gate [expr {[{*}$im $y11 $w] - $m1_gn}]
    set m1_nc   [expr {[{*}$im $y22 $w] - $m1_gn}]
    # the drain's transcapacitance beyond Cgd: Im(y21) = w (c_m1 - Cgd)
    dict set p c_m1 [expr {[{*}$im $y21 $w] + $m1_gn}]
    dict set p gm1 $g1
    dict set p gm1_2 $g2
    dict set p gm1_3 $g3
    dict set p gds1 [lindex $y22 0]

    # M2: source (nc), then drain (d2) driven
    set y11 [into $a $src m2 [dict get $n nc]]
    set y21 [into $a $src m2 [dict get $n d2]]
    set y12 [into $b $src m2 [dict get $n nc]]
    set y22 [into $b $src m2 [dict get $n d2]]
    set m2_nd [expr {-[{*}$im $y12 $w]}]
    set m2_d2 [expr {[{*}$im $y22 $w] - $m2_nd}]
    # Im(y21) = w (c_m2 - Cds), Im(y11) = w (Cnc - c_m2 + Cds)
    set c_m2  [expr {[{*}$im $y21 $w] + $m2_nd}]
    set m2_nc [expr {[{*}$im $y11 $w] + $c_m2 - $m2_nd}]
    dict set p c_m2 $c_m2
    # its gate: Cgs and Cgd from the gate's current with nc, then d2,
    # driven; gm and the transcapacitance with the gate driven
    set c_gs2 [expr {-[{*}$im [into $a $src m2 xlna.vcas] $w]}]
    set c_gd2 [expr {-[{*}$im [into $b $src m2 xlna.vcas] $w]}]
    set ydg   [into $c $src m2 [dict get $n d2]]
    set ygg   [into $c $src m2 xlna.vcas]
    dict set p gm2g  [lindex $ydg 0]
    dict set p c_m2g [expr {[{*}$im $ydg $w] + $c_gd2}]
    dict set p c_gs2 $c_gs2
    dict set p c_gd2 $c_gd2
    set m2_nc [expr {$m2_nc - $c_gs2}]
    set m2_d2 [expr {$m2_d2 - $c_gd2}]
    set m2_gate [expr {[{*}$im $ygg $w] - $c_gs2 - $c_gd2}]
    dict set p gds2 [lindex $y22 0]
    dict set p gm2 [expr {-[lindex $y21 0] - [lindex $y22 0]}]

    # follower: gate, then source driven; drain at vdd, body on source
    set y11 [into $a $src mf [dict get $n fgate]]
    set y12 [into $b $src mf [dict get $n fgate]]
    set y22 [into $b $src mf [dict get $n fs]]
    lassign [taylor $dir $src mf [dict get $n fgate] [dict get $n fd] $op] f1 f2 f3
    set y21 [into $a $src mf [dict get $n fs]]
    set c_gsf [expr {-[{*}$im $y12 $w]}]
    # Im(y21) = -w (c_mf + Cgs)
    set c_mf  [expr {-[{*}$im $y21 $w] - $c_gsf}]
    dict set p c_mf $c_mf
    dict set p gmf $f1
    dict set p gmf_2 $f2
    dict set p gmf_3 $f3
    dict set p gdsf [expr {max(0.0, [lindex $y22 0] - $f1)}]
    dict set p c_gsf $c_gsf
    dict set p c_gdf [expr {[{*}$im $y11 $w] - $c_gsf}]
    set mf_fs [expr {[{*}$im $y22 $w] - $c_gsf - $c_mf}]

    # tail: gate driven for its gm, drain for the rest
    set y21 [into $a $src mt [dict get $n src]]
    set y22 [into $b $src mt [dict get $n src]]
    set ygg [into $a $src mt xlna.vbt]
    set c_gdt [expr {-[{*}$im [into $b $src mt xlna.vbt] $w]}]
    lassign [taylor $dir $src mt [dict get $n src] [dict get $n src] $op] t1 t2 t3
    dict set p gdst $t1
    dict set p gdst_2 $t2
    dict set p gdst_3 $t3
    dict set p gmt [lindex $y21 0]
    dict set p c_mt [expr {[{*}$im $y21 $w] + $c_gdt}]
    dict set p c_gdt $c_gdt
    set mt_src  [expr {[{*}$im $y22 $w] - $c_gdt}]
    set mt_gate [expr {[{*}$im $ygg $w] - $c_gdt}]
    set mpd_src [{*}$im [into $b $src mpd [dict get $n src]] $w]

    # junctions on fs: to the follower's drain supply they are c_sv, to
    # ground part of c_fs; on src, part of c_src
    set c_sv 0.0
    set d_fs 0.0
    set d_src 0.0
    set k 0
    foreach d [dict get $roles diodes] {
        lassign $d e net
        set c [{*}$im [into $b $src d[incr k] $net] $w]
        if {$net eq [dict get $n src]} {
            if {[dict get $n fd] in [lindex $e 1]} {
                fail "junction [lindex $e 0] from src to the supply has no place in the model"
            }
            set d_src [expr {$d_src + $c}]
        } elseif {[dict get $n fd] in [lindex $e 1]} {
            set c_sv [expr {$c_sv + $c}]
        } else {
            set d_fs [expr {$d_fs + $c}]
        }
    }
    # linear loads to ground: on src, conductance beside the tail's and
    # capacitance into c_src; on fs, beside the follower's own
    set k 0
    foreach d [dict get $roles loads] {
        set net [lindex $d 1]
        set y [into $b $src l[incr k] $net]
        if {$net eq [dict get $n src]} {
            dict set p gdst [expr {[dict get $p gdst] + [lindex $y 0]}]
            set d_src [expr {$d_src + [{*}$im $y $w]}]
        } else {
            dict set p gdsf [expr {[dict get $p gdsf] + [lindex $y 0]}]
            set d_fs [expr {$d_fs + [{*}$im $y $w]}]
        }
    }

    # passives: the admittance seen at their signal end
    foreach {tag net} [list cin [dict get $n gsum] cf [dict get $n d2] cc [dict get $n d2] cout [dict get $n src]] {
        dict set p $tag [{*}$im [into $a $src $tag $net] $w]
    }
    foreach tag {cin cf cc cout} {
        dict set p $tag [expr {[dict get $p $tag] + [dict get $wires $tag]}]
    }
    dict set p c_gsf [expr {[dict get $p c_gsf] + [dict get $wires gsf]}]
    foreach {tag net l r} [list lg [dict get $n g1] lg rlg ld [dict get $n d2] ld rld] {
        set z [wrdata::cdiv {1.0 0.0} [into $a $src $tag $net]]
        dict set p $l [expr {[lindex $z 1] / $w}]
        dict set p $r [lindex $z 0]
    }
    # a resistor's through-conductance, and its own capacitance half at each end
    set yin  [into $a $src rf [dict get $n gsum]]
    set yout [into $a $src rf [dict get $n fb]]
    dict set p rf [expr {-1.0 / [lindex $yout 0]}]
    set rf_c [{*}$im [wrdata::cadd $yin $yout] $w]
    set yin  [into $a $src rb [dict get $n fg]]
    set yout [into $a $src rb xlna.vbf]
    dict set p rb [expr {-1.0 / [lindex $yout 0]}]
    set rb_c [{*}$im [wrdata::cadd $yin $yout] $w]
    dict set p rsum [dict get $ohms rsum]
    dict set p rg  [dict get $ohms rg]
    dict set p rs1 [dict get $ohms rs1]
    dict set p rgf [dict get $ohms rgf]
    dict set p rsf [dict get $ohms rsf]
    # the feed of Ld sits in series with the coil's loss
    if {[llength [dict get $roles feed]]} {
        dict set p rld [expr {[dict get $p rld] + [dict get $ohms feed_ld]}]
    }

    # node capacitances: wiring plus the devices'
    dict set p c_rfin  [dict get $wires rfin]
    dict set p c_gsum  [expr {[dict get $wires gsum] + $rf_c / 2}]
    dict set p c_g1    [dict get $wires g1]
    dict set p c_gate1 [expr {[dict get $wires gate1] + $m1_gate}]
    dict set p c_gn    [expr {[dict get $wires gn] + $m1_gn}]
    dict set p c_gd    [dict get $wires gd]
    dict set p c_fb    [expr {[dict get $wires fb] + $rf_c / 2}]
    dict set p c_nc    [expr {[dict get $wires nc] + $m1_nc + $m2_nc}]
    dict set p c_nd    [expr {[dict get $wires nd] + $m2_nd}]
    dict set p c_d2    [expr {[dict get $wires d2] + $m2_d2}]
    dict set p c_fg    [expr {[dict get $wires fg] + $rb_c}]
    dict set p c_fgate [dict get $wires fgate]
    dict set p c_fs    [expr {[dict get $wires fs] + $mf_fs + $d_fs}]
    dict set p c_sv    $c_sv
    dict set p c_src   [expr {[dict get $wires src] + $mt_src + $mpd_src + $d_src}]
    dict set p c_rfout [dict get $wires rfout]

    # bias nets: their decoupling, wiring and the gates on them
    foreach k {vb vcas vbf vbt} { set dec($k) 0.0 }
    foreach {tag net} $decaps {
        set k [string range $net 5 end]
        set dec($k) [expr {$dec($k) + [{*}$im [into $a $src $tag $net] $w]}]
    }
    # the filters' resistance: the conductance of the net at 1 MHz
    foreach k {vb vcas vbf vbt} {
        set z [lindex [wrdata::complex [wrdata::read [file join $dir bias_$k.txt]] v(xlna.$k)] 0]
        dict set p r_$k [expr {1.0 / [lindex [wrdata::cdiv {1.0 0.0} $z] 0]}]
    }
    dict set p c_vb   [expr {$dec(vb) + [dict get $wires vb]}]
    dict set p c_vcas [expr {$dec(vcas) + [dict get $wires vcas] + $m2_gate}]
    dict set p c_vbf  [expr {$dec(vbf) + [dict get $wires vbf]}]
    dict set p c_vbt  [expr {$dec(vbt) + [dict get $wires vbt] + $mt_gate}]

    # channel-noise factors, S = 4 k T gamma g
    foreach {tag g} {m1 gm1 m2 gm2 mf gmf mt gmt} name {gamma1 gamma2 gammaf gammat} {
        set s [expr {[dict get $noise noise_$tag] ** 2}]
        dict set p $name [expr {$s / (4 * $kb * $t * [dict get $p $g])}]
    }
    return $p
}

# The buffer at 4.95 GHz with vbf and vbt held, as the model has it:
# {gain yin}, gain the voltage from d2 to rfout into rs and yin the
# admittance into Cc, the follower's Cgs taken at its gain. With Gm the
# follower's transadmittance, Yf the rest at fs and Ys the load at src,
#   V(src) / V(fgate) = Gm / ((1 + rsf Ys)(Gm + Yf) + Ys)
# and V(fs) = (1 + rsf Ys) V(src). The gate, of admittance Yg, hangs from
# Cc's plate fg through rgf:
#   V(fgate) / V(fg) = 1 / (1 + rgf Yg)
proc model::buffer {p} {
    variable f0
    variable pi
    set w [expr {2 * $pi * $f0}]
    dict with p {}
    set ycout [jwc $cout]
    set yrs   [wrdata::cadd [list [expr {1.0 / $rs}] 0.0] [jwc $c_rfout]]
    set yout  [wrdata::cdiv {1.0 0.0} [wrdata::cadd [wrdata::cdiv {1.0 0.0} $ycout] [wrdata::cdiv {1.0 0.0} $yrs]]]
    set gm    [wrdata::cadd [list $gmf 0.0] [jwc [expr {$c_gsf + $c_mf}]]]
    set yf    [wrdata::cadd [list $gdsf 0.0] [jwc [expr {$c_fs + $c_sv}]]]
    set ys    [wrdata::cadd [list $gdst 0.0] [jwc [expr {$c_src + $c_gdt}]] $yout]
    set lift  [wrdata::cadd {1.0 0.0} [wrdata::cscale $ys $rsf]]
    set follow [wrdata::cdiv $gm [wrdata::cadd [wrdata::cmul $lift [wrdata::cadd $gm $yf]] $ys]]
    set miller [wrdata::cscale [wrdata::csub {1.0 0.0} [wrdata::cmul $lift $follow]] $c_gsf]
    set yg    [wrdata::cadd [jwc [expr {$c_fgate + $c_gdf}]] \
        [list [expr {-$w * [lindex $miller 1]}] [expr {$w * [lindex $miller 0]}]]]
    set gate  [wrdata::cdiv {1.0 0.0} [wrdata::cadd {1.0 0.0} [wrdata::cscale $yg $rgf]]]
    set yfg   [wrdata::cadd [list [expr {1.0 / $rb}] 0.0] [jwc $c_fg] [wrdata::cmul $yg $gate]]
    set ycc   [jwc $cc]
    set yin   [wrdata::cdiv {1.0 0.0} [wrdata::cadd [wrdata::cdiv {1.0 0.0} $ycc] [wrdata::cdiv {1.0 0.0} $yfg]]]
    set fg    [wrdata::cdiv $ycc [wrdata::cadd $ycc $yfg]]
    set out   [wrdata::cdiv $ycout [wrdata::cadd $ycout $yrs]]
    list [wrdata::cmul [wrdata::cmul [wrdata::cmul $fg $gate] $follow] $out] $yin
}

# The load at d2 at 4.95 GHz with the feedback branch left out: Ld with
# its loss, d2's capacitance with M2's drain, and the buffer
proc model::load {p} {
    variable f0
    variable pi
    set w [expr {2 * $pi * $f0}]
    dict with p {}
    set ybuf [lindex [buffer $p] 1]
    set yld  [wrdata::cdiv {1.0 0.0} [list $rld [expr {$w * $ld}]]]
    set y    [wrdata::cadd $yld [jwc [expr {$c_d2 + $c_gd2 + $c_nd}]] [list $gds2 0.0] $ybuf]
    wrdata::cdiv {1.0 0.0} $y
}

# the parameter file, one "name = value" a line
proc model::write_params {path p} {
    set fd [open $path w]
    puts $fd "# model parameters at corner $::env(SIGNOFF_CORNER), written by model/model.tcl"
    dict for {k v} $p { puts $fd [format "%s = %.10g" $k $v] }
    close $fd
}

# ----------------------------------------------------------------------------
# Pass 3: the model
# ----------------------------------------------------------------------------

# run a deck of model/lna.va in the model folder: the .model line of the
# parameters, then the lines given; returns its log
proc model::simulate {dir p name title lines} {
    set deck "* model bench: $title\n.model lna_model lna"
    dict for {k v} $p { append deck [format " %s=%.10g" $k $v] }
    append deck "\n[join $lines \n]\n"
    file mkdir [file join $dir model]
    run [file join $dir model] $name $deck
}

proc model::pass3 {dir p} {
    variable f0
    set log [simulate $dir $p lna.sp "model/lna.va, loaded by the osdi line of \[spice\]" [list \
        [format "vdd   vdd  0    dc %.10g ac 0" [dict get $p vdd0]] \
        "vp1   s1   0    dc 0 ac 1" \
        "rp1   s1   rfin 50 noisy=0" \
        "rp2   rfout 0   50 noisy=0" \
        "nlna  rfin rfout vdd 0 lna_model" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}[analyses v(nlna#g1) v(nlna#d2)] \
        ".endc" ".end"]]
    dict get [printed $log lna_inoise model/lna.log] lna_inoise
}

# IIP3 of the model from a two-tone transient, as benches/twotone.sp runs
# the transistors, read by meas/twotone.tcl
proc model::twotone {dir p} {
    simulate $dir $p twotone.sp "two tones of -30 dBm into model/lna.va" [list \
        [format "vdd   vdd  0    dc %.10g" [dict get $p vdd0]] \
        ".param emf=\{sqrt(8*50*1e-3*pwr(10, -30/10))\}" \
        "vt1   src  mid  dc 0 sin(0 \{emf\} 4.945e9)" \
        "vt2   mid  0    dc 0 sin(0 \{emf\} 4.955e9)" \
        "rp1   src  rfin 50" \
        "rp2   rfout 0   50" \
        "nlna  rfin rfout vdd 0 lna_model" \
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-14 trtol=700" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(src) v(rfout)" \
        "tran 5p 250n 49.9n 5p" \
        "wrdata twotone.txt v(src) v(rfout)" \
        ".endc" ".end"]
    set tool [file join $::root meas twotone.tcl]
    if {[catch {exec [info nameofexecutable] $tool [file join $dir model twotone.txt]} out]} {
        fail "twotone.tcl on the model's run: [lindex [split $out \n] 0]"
    }
    dict get [printed $out iip3_dbm model/twotone.txt] iip3_dbm
}

# frequency of the peak of |d2 / g1| in a sweep, between its neighbours
proc model::peak {path g1 d2} {
    set data [wrdata::read $path]
    set f    [dict get $data freq]
    set gain [lmap a [wrdata::complex $data $g1] b [wrdata::complex $data $d2] {
        expr {[wrdata::cabs $b] / [wrdata::cabs $a]}
    }]
    set i 0
    for {set k 1} {$k < [llength $gain]} {incr k} {
        if {[lindex $gain $k] > [lindex $gain $i]} { set i $k }
    }
    if {$i == 0 || $i == [llength $gain] - 1} { fail "$path: no peak of |d2/g1| inside the sweep" }
    lassign [lrange $gain $i-1 $i+1] ya yb yc
    set step [expr {[lindex $f $i+1] - [lindex $f $i]}]
    expr {[lindex $f $i] + $step * 0.5 * ($ya - $yc) / ($ya - 2 * $yb + $yc)}
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# engineering units of the printed parameters: name suffix and scale
namespace eval model {
    variable units {
        cin ff 1e15 c_rfin ff 1e15 c_gsum ff 1e15 rsum ohm 1
        lg nh 1e9 rlg ohm 1 c_g1 ff 1e15 rg ohm 1 rs1 ohm 1
        c_gate1 ff 1e15 c_gn ff 1e15 c_gd ff 1e15 rf ohm 1 c_fb ff 1e15 cf ff 1e15
        gm1 ms 1e3 gm1_2 ma_per_v2 1e3 gm1_3 ma_per_v3 1e3 gds1 ms 1e3
        c_nc ff 1e15 c_nd ff 1e15 c_m1 ff 1e15 gm2 ms 1e3 gds2 ms 1e3 c_m2 ff 1e15
        gm2g ms 1e3 c_m2g ff 1e15 c_gs2 ff 1e15 c_gd2 ff 1e15 c_vcas ff 1e15 c_vb ff 1e15
        ld nh 1e9 rld ohm 1 c_d2 ff 1e15 cc ff 1e15 rb ohm 1 c_fg ff 1e15
        c_fgate ff 1e15
        gmf ms 1e3 gmf_2 ma_per_v2 1e3 gmf_3 ma_per_v3 1e3 gdsf ms 1e3
        c_gsf ff 1e15 c_gdf ff 1e15 c_mf ff 1e15 rgf ohm 1 rsf ohm 1 c_fs ff 1e15
        gdst ms 1e3 gdst_2 ma_per_v2 1e3
        gdst_3 ma_per_v3 1e3 c_src ff 1e15 c_sv ff 1e15 cout ff 1e15
        c_rfout ff 1e15 gamma1 {} 1 gamma2 {} 1 gammaf {} 1 gammat {} 1
        gmt ms 1e3 c_mt ff 1e15 c_gdt ff 1e15 c_vbt ff 1e15 c_vbf ff 1e15
        r_vb ohm 1 r_vcas ohm 1 r_vbf ohm 1 r_vbt ohm 1
    }
}

# -roles NETLIST: the roles, nodes and wiring as lines, or one error line
proc model::show {argv} {
    if {[llength $argv] != 2} { fail "usage: model.tcl -roles NETLIST" }
    set path    [lindex $argv 1]
    set netsubs [subckts [lines $path] $path]
    bufports $netsubs
    set flat    [elements $netsubs]
    set roles   [roles $flat]
    set out {}
    foreach key {m1 m2 mf mt mpd cin cf cc cout lg ld rf rb rsum rg rs1 rgf rsf rt feed decaps} {
        lappend out "$key = [lmap e [dict get $roles $key] { lindex $e 0 }]"
    }
    lappend out "diodes = [lmap d [dict get $roles diodes] { lindex $d 0 0 }]"
    lappend out "loads = [lmap d [dict get $roles loads] { lmap e [lindex $d 0] { lindex $e 0 } }]"
    dict for {k v} [dict get $roles nodes] { lappend out "node.$k = $v" }
    dict for {k v} [wiring $flat $roles] { lappend out [format "wiring.%s = %.6g fF" $k [expr {$v * 1e15}]] }
    join $out \n
}

# -estimates HEADER [WIRES]: the estimates at a corner as lines, or one
# error line
proc model::ohms {argv} {
    if {[llength $argv] ni {2 3}} { fail "usage: model.tcl -estimates HEADER \[WIRES\]" }
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        model-estimates-[pid]]
    file mkdir $dir
    try {
        set ohms [estimates $dir [file normalize [lindex $argv 1]] \
            [expr {[llength $argv] == 3 ? [file normalize [lindex $argv 2]] : ""}]]
    } finally {
        file delete -force $dir
    }
    join [lmap {k v} $ohms { format "%s_ohm = %.6g" $k $v }] \n
}

if {[lindex $argv 0] in {-roles -estimates}} {
    set mode [expr {[lindex $argv 0] eq "-roles" ? "show" : "ohms"}]
    if {[catch {model::$mode $argv} text opts]} {
        set msg [lindex [split $text \n] 0]
        if {[lindex [dict get $opts -errorcode] 0] ne "MEAS"} { set msg "internal error: $msg" }
        puts stderr "model: error: $msg"
        exit 1
    }
    puts $text
    exit 0
}

wrdata::main model {
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($var)]} { model::fail "$var is not set (run by signoff)" }
    }
    set dir $::env(SIGNOFF_DIR)
    set netsubs [model::subckts [model::lines $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_NETLIST)]
    set bufports [model::bufports $netsubs]
    set top     [model::top $netsubs]
    set flat    [model::elements $netsubs]
    set roles   [model::roles $flat]
    dict set roles bufports $bufports
    set wires   [model::wiring $flat $roles]

    lassign [model::pass1 $dir $top $roles] op ref_inoise
    set ref [model::figures $dir $ref_inoise]
    set ohms [model::estimates $dir $::env(SIGNOFF_HEADER)]
    lassign [model::pass2 $dir $roles $op $ohms] src noise decaps
    set p [model::parameters $dir $roles $op $src $noise $wires $decaps $ohms]
    model::write_params [file join $dir params.txt] $p
    set inoise [model::pass3 $dir $p]
    set fig [model::figures [file join $dir model] $inoise v(nlna#g1) v(nlna#d2)]
    set tool [file join $::root meas volterra.tcl]
    if {[catch {exec [info nameofexecutable] $tool [file join $dir params.txt]} out]} {
        model::fail "volterra.tcl: [lindex [split $out \n] 0]"
    }
    set volterra [model::printed $out {iip3_dbm iip3_m1_dbm iip3_buffer_dbm gain_db} params.txt]
    set transient [model::twotone $dir $p]
    set peak     [model::peak [file join $dir model sweep.txt] v(nlna#g1) v(nlna#d2)]
    set peak_ref [model::peak [file join $dir sweep.txt] v(xlna.g1) v(xlna.d2)]
    set zl       [model::load $p]
    # The block is run with rfout into 50 ohm alone, so its pad stays out
    # and its own wiring on rfout and d2 goes in; its elements are those
    # under the follower's instance
    set name     [lindex [dict get $roles mf] 0 0]
    set inside   [string range $name 0 [string last . $name]]
    set bufwires [model::wiring [lmap e $flat {
        if {[string match $inside* [lindex $e 0]]} { set e } else continue
    }] $roles]
    lassign [model::buffer [dict replace $p c_rfout [dict get $bufwires rfout]]] bgain byin
    set byin [wrdata::cadd $byin [model::jwc [dict get $bufwires d2]]]
    set ac [wrdata::read [file join $dir ac_first.txt]]
    set bgain_ref [lindex [wrdata::complex $ac v(r_bout)] 0]
    set byin_ref  [wrdata::cscale [lindex [wrdata::complex $ac i(vbuf_d2)] 0] -1.0]
    set w [expr {2 * $model::pi * $model::f0}]

    set out [list \
        iip3_dbm         [dict get $volterra iip3_dbm] \
        iip3_m1_dbm      [dict get $volterra iip3_m1_dbm] \
        iip3_buffer_dbm  [dict get $volterra iip3_buffer_dbm] \
        s21_db           [dict get $fig s21] \
        s21_ref_db       [dict get $ref s21] \
        s21_error_db     [expr {abs([dict get $fig s21] - [dict get $ref s21])}] \
        s11_db           [dict get $fig s11] \
        s11_ref_db       [dict get $ref s11] \
        nf_db            [dict get $fig nf] \
        nf_ref_db        [dict get $ref nf] \
        rejection_db     [dict get $fig rejection] \
        rejection_ref_db [dict get $ref rejection] \
        iip3_transient_dbm $transient \
        d2_peak_ghz      [expr {$peak / 1e9}] \
        d2_peak_ref_ghz  [expr {$peak_ref / 1e9}] \
        buffer_gain_db     [wrdata::db [wrdata::cabs $bgain]] \
        buffer_gain_ref_db [wrdata::db [wrdata::cabs $bgain_ref]] \
        buffer_g_ms        [expr {1e3 * [lindex $byin 0]}] \
        buffer_g_ref_ms    [expr {1e3 * [lindex $byin_ref 0]}] \
        buffer_c_ff        [expr {1e15 * [lindex $byin 1] / $w}] \
        buffer_c_ref_ff    [expr {1e15 * [lindex $byin_ref 1] / $w}] \
        rl_ohm           [lindex $zl 0] \
        tail_return_ohm  [dict get $ohms rt] \
        xl_ohm           [lindex $zl 1] \
        split_g1_db      [dict get $ref split_g1] \
        split_d2_db      [dict get $ref split_d2] \
        split_out_db     [dict get $ref split_out] \
        model_split_g1_db  [dict get $fig split_g1] \
        model_split_d2_db  [dict get $fig split_d2] \
        model_split_out_db [dict get $fig split_out]]
    foreach {name unit scale} $model::units {
        set label [expr {$unit eq "" ? $name : "${name}_$unit"}]
        lappend out $label [expr {[dict get $p $name] * $scale}]
    }
    set out
}
