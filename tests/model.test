# ----------------------------------------------------------------------------
# model.test : Verilog-A model against its circuit, model bench bad input
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases model]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-model-[pid]-[clock milliseconds]]
file mkdir $scratch

source [file join $here helpers.tcl]

# parameters of a file as a dict
proc params {path} {
    set p [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set p $k $v }
    }
    return $p
}

# ----------------------------------------------------------------------------
# The model's circuit in plain SPICE elements
# ----------------------------------------------------------------------------
# Each line of model/lna.va as a linear element: conductances as resistors,
# transconductances as G sources, a transcapacitance c dv/dt as a capacitor
# fed by a copy of v whose current an F source repeats. Channel noise is a
# noisy resistor of 1/(gamma g) beside a noiseless one of -1/(gamma g).

# M1's source node is ns1: the deck names its source node s1. The route
# from gsum to g1 (rsum) and the follower's gate network (rgf) are each
# the resistor with its noise, or as a slip {name how ...} gives it (how a
# multiple of the resistance, or "noiseless" to drop its noise), for the
# tests that show that a slip there would be seen
proc equivalent {p {slip {}}} {
    dict with p {}
    foreach name {rsum rgf} {
        set r($name) [set $name]
        set quiet($name) ""
    }
    foreach {name how} $slip {
        if {$how eq "noiseless"} {
            set quiet($name) " noisy=0"
        } else {
            set r($name) [expr {$how * $r($name)}]
        }
    }
    set t [expr {$temp - 273.15}]
    set lines [list "* lna.va as linear elements" ".temp $t"]
    set n 0
    # transcapacitance: current c d(v(a)-v(b))/dt from node x to node y
    set trans {apply {{n c a b x y} {
        list "etc$n tca$n 0 $a $b 1" "ctc$n tca$n tcb$n $c" "vtc$n tcb$n 0 0" "ftc$n $x $y vtc$n 1"
    }}}
    # channel noise 4 k T gamma g from x to y
    set noise {apply {{n gamma g x y} {
        set r [expr {1.0 / ($gamma * $g)}]
        list "rnz$n $x $y $r" "rnc$n $x $y [expr {-$r}] noisy=0"
    }}}
    lappend lines \
        "evs vdds0 0 vdd 0 1" "vvs vdds vdds0 dc [expr {-$vdd0}]" \
        "c1 rfin gsum $cin" "c2 rfin 0 $c_rfin" "c29 gsum 0 $c_gsum" \
        "r30 gsum g1 $r(rsum)$quiet(rsum)" \
        "r1 g1 lgm $rlg" "l1 lgm vb $lg" "c3 vb 0 $c_vb" "r2 vb 0 $r_vb noisy=0" \
        "c4 g1 0 $c_g1" "r3 g1 gate1 $rg" "c5 gate1 0 $c_gate1" \
        "c6 gate1 nc $c_gn" "c7 gate1 d2 $c_gd" \
        "r4 gsum fb $rf" "c8 fb 0 $c_fb" "c9 fb d2 $cf" \
        "r27 ns1 0 $rs1" \
        "g1 nc ns1 gate1 ns1 $gm1" "r5 nc ns1 [expr {1.0 / $gds1}] noisy=0" \
        "c10 nc 0 $c_nc" "c11 nc d2 $c_nd" \
        "g2 d2 nc nc 0 [expr {-$gm2}]" "g3 d2 nc vcas 0 $gm2g" \
        "r6 d2 nc [expr {1.0 / $gds2}] noisy=0" \
        "c12 nc vcas $c_gs2" "c13 d2 vcas $c_gd2" "c14 vcas 0 $c_vcas" \
        "r7 vcas 0 $r_vcas noisy=0" \
        "r8 d2 ldm $rld" "l2 ldm vdds $ld" "c15 d2 0 $c_d2" \
        "c16 d2 fg $cc" "r9 fg vbf $rb" "c17 vbf 0 $c_vbf" "r10 vbf 0 $r_vbf noisy=0" \
        "c18 fg 0 $c_fg" "r29 fg fgate $r(rgf)$quiet(rgf)" "c28 fgate 0 $c_fgate" \
        "g4 vdds fs fgate fs $gmf" "r11 fs vdds [expr {1.0 / $gdsf}] noisy=0" \
        "c19 fgate fs $c_gsf" "c20 fgate vdds $c_gdf" \
        "c27 fs 0 $c_fs" "c24 fs vdds $c_sv" "r28 fs src $rsf" \
        "r12 src 0 [expr {1.0 / $gdst}] noisy=0" "g5 src 0 vbt 0 $gmt" \
        "c21 src vbt $c_gdt" "c22 vbt 0 $c_vbt" "r13 vbt 0 $r_vbt noisy=0" \
        "c23 src 0 $c_src" \
        "c25 src rfout $cout" "c26 rfout 0 $c_rfout"
    lappend lines {*}[{*}$trans 1 $c_m1 gate1 ns1 nc 0]
    lappend lines {*}[{*}$trans 2 $c_m2 nc 0 d2 nc]
    lappend lines {*}[{*}$trans 3 $c_m2g vcas 0 d2 nc]
    lappend lines {*}[{*}$trans 4 $c_mf fgate fs vdds fs]
    lappend lines {*}[{*}$trans 5 $c_mt vbt 0 src 0]
    lappend lines {*}[{*}$noise 1 $gamma1 $gm1 nc ns1]
    lappend lines {*}[{*}$noise 2 $gamma2 $gm2 d2 nc]
    lappend lines {*}[{*}$noise 3 $gammaf $gmf vdds fs]
    lappend lines {*}[{*}$noise 4 $gammat $gmt src 0]
    join $lines \n
}

# the model as an OSDI instance
proc instance {p osdi} {
    set line ".model lna_model lna"
    dict for {k v} $p { append line " $k=$v" }
    join [list "* lna.va" ".control" "pre_osdi $osdi" ".endc" $line \
        "nlna rfin rfout vdd 0 lna_model"] \n
}

# a deck around a circuit: AC at three frequencies, noise at 4.95 GHz and
# the supply tone at 10 MHz, printed as figures
proc run {tag circuit vdd0} {
    set dir [scratch $tag]
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"
    set deck [join [list $circuit \
        "vdd vdd 0 dc $vdd0 ac 0" "vp1 s1 0 dc 0 ac 1" \
        "rp1 s1 rfin 50 noisy=0" "rp2 rfout 0 50 noisy=0" \
        ".control" \
        "foreach f 1e9 4.95e9 10e9" \
        "  ac lin 1 \$f \$f" \
        "  let out_re = real(v(rfout))" "let out_im = imag(v(rfout))" \
        "  let in_re = real(v(rfin))" "let in_im = imag(v(rfin))" \
        "  print out_re out_im in_re in_im" \
        "end" \
        "noise v(rfout) vp1 lin 1 4.95e9 4.95e9" \
        "let in_noise = inoise_spectrum" "print in_noise" \
        "alter @vp1\[acmag\] = 0" "alter @vdd\[acmag\] = 1" \
        "ac lin 1 10e6 10e6" \
        "let psr_re = real(v(rfout))" "let psr_im = imag(v(rfout))" \
        "print psr_re psr_im" \
        ".endc" ".end"] \n]
    spit [file join $dir deck.sp] $deck
    set back [pwd]
    cd $dir
    set rc [catch {exec env SPICE_USERINIT_DIR=$dir ngspice -b deck.sp >ngspice.log 2>@1} msg]
    cd $back
    if {$rc} { error "ngspice failed on $tag: $msg (log in $dir)" }
    set values {}
    foreach line [split [slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^(out_re|out_im|in_re|in_im|in_noise|psr_re|psr_im) = (\S+)$} $line -> k v]} {
            lappend values $k $v
        }
    }
    if {[llength $values] != 2 * 15} { error "$tag: [expr {[llength $values] / 2}] of 15 figures printed" }
    return $values
}

# ----------------------------------------------------------------------------
# Model against its circuit
# ----------------------------------------------------------------------------

# mismatches of two runs' figures, each complex figure within 1e-6 of its
# magnitude
proc mismatches {a b} {
    set bad {}
    set pairs [dict create]
    foreach {k x} $a {k2 y} $b {
        if {$k ne $k2} { error "figures out of order: $k and $k2" }
        lappend pairs [regsub {_(re|im)$} $k ""] [list $x $y]
    }
    set i 0
    while {$i < [llength $pairs]} {
        set name [lindex $pairs $i]
        if {$name eq "in_noise"} {
            lassign [lindex $pairs $i+1] x y
            if {abs($x - $y) > 1e-6 * abs($x)} { lappend bad "in_noise: $x against $y" }
            incr i 2
            continue
        }
        lassign [lindex $pairs $i+1] xr yr
        lassign [lindex $pairs $i+3] xi yi
        set mag [expr {hypot($xr, $xi)}]
        if {hypot($xr - $yr, $xi - $yi) > 1e-6 * $mag} {
            lappend bad "$name: ($xr, $xi) against ($yr, $yi)"
        }
        incr i 4
    }
    return $bad
}

# the model compiled once, and its run on params.txt
proc modelrun {} {
    set p [params [file join $::cases params.txt]]
    set osdi [scratch lna.osdi]
    if {![file exists $osdi]
            && [catch {exec openvaf [file join $::root model lna.va] -o $osdi} msg]
            && ![file exists $osdi]} {
        error "openvaf: $msg"
    }
    if {![info exists ::modelfigs]} {
        set ::modelfigs [run model [instance $p $osdi] [dict get $p vdd0]]
    }
    list $p $::modelfigs
}

test model-equations {lna.va agrees with its circuit in plain elements: S21, S11, noise, supply} -body {
    lassign [modelrun] p a
    set b [run circuit [equivalent $p] [dict get $p vdd0]]
    join [mismatches $a $b] "; "
} -result ""

# rgf or rsum halved or doubled, or without its noise, in the plain
# circuit must show in rfout's voltage or in the input noise
test model-equations-rgf {rgf halved, doubled or noiseless in the circuit: the model disagrees} -body {
    lassign [modelrun] p a
    set out {}
    foreach {tag how want} {half 0.5 out double 2 out quiet noiseless in_noise} {
        set b [run $tag [equivalent $p [list rgf $how]] [dict get $p vdd0]]
        set names [lmap m [mismatches $a $b] { lindex [split $m :] 0 }]
        lappend out [expr {$want in $names}]
    }
    set out
} -result {1 1 1}

test model-equations-rsum {rsum halved, doubled or noiseless in the circuit: the model disagrees} -body {
    lassign [modelrun] p a
    set out {}
    foreach {tag how want} {sum_half 0.5 out sum_double 2 out sum_quiet noiseless in_noise} {
        set b [run $tag [equivalent $p [list rsum $how]] [dict get $p vdd0]]
        set names [lmap m [mismatches $a $b] { lindex [split $m :] 0 }]
        lappend out [expr {$want in $names}]
    }
    set out
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Model bench: bad input
# ----------------------------------------------------------------------------

# run model/model.tcl with an environment; dict code out err
proc bench {env} {
    set tool [file join $::root model model.tcl]
    set code 0
    if {[catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
            {*}$env [info nameofexecutable] $tool >[scratch b.out] 2>[scratch b.err]} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    dict create code $code out [slurp [scratch b.out]] err [string trim [slurp [scratch b.err]]]
}

proc refused {env pattern} {
    set run [bench $env]
    if {[dict get $run code] == 0} { return "exit 0" }
    if {[dict get $run out] ne ""} { return "figures printed: [dict get $run out]" }
    set err [dict get $run err]
    if {[llength [split $err \n]] != 1 || ![string match $pattern $err]} {
        return "stderr not one line matching $pattern: $err"
    }
    return ""
}

test model-no-signoff {the bench run outside signoff fails} -body {
    refused {} "model: error: SIGNOFF_HEADER is not set*"
} -result ""

test model-missing-netlist {a missing netlist fails} -body {
    refused [list SIGNOFF_HEADER=[scratch h.spice] SIGNOFF_NETLIST=[scratch none.spice] \
        SIGNOFF_DIR=$scratch SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt] \
        "model: error: no such file: *none.spice"
} -result ""

test model-no-m1 {a netlist whose core has no device on gate1 fails} -body {
    refused [list SIGNOFF_HEADER=[scratch h.spice] \
        SIGNOFF_NETLIST=[file join $cases no_m1.spice] \
        SIGNOFF_DIR=$scratch SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt] \
        "model: error: M1 (MOS gated by gate1): found 0 candidates, expected one"
} -result ""

test model-truncated {a netlist cut inside a subcircuit fails} -body {
    set text [slurp [file join $cases no_m1.spice]]
    spit [scratch cut.spice] [string range $text 0 [string first ".ends lna_core" $text]-1]
    refused [list SIGNOFF_HEADER=[scratch h.spice] SIGNOFF_NETLIST=[scratch cut.spice] \
        SIGNOFF_DIR=$scratch SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt] \
        "model: error: *has no .ends (truncated?)"
} -result ""

# ----------------------------------------------------------------------------
# Model bench: roles found by nets, in the schematic and in a drawn form
# ----------------------------------------------------------------------------

# model.tcl -roles on a netlist (or another mode): dict code, and the
# printed lines as a dict
proc roles {path {mode -roles}} {
    set tool [file join $::root model model.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $tool $mode {*}$path >[scratch r.out] 2>[scratch r.err]} \
            msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    set found [dict create]
    foreach line [split [string trim [slurp [scratch r.out]]] \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> k v]} { dict set found $k $v }
    }
    dict create code $code roles $found err [string trim [slurp [scratch r.err]]]
}

# mismatches of the roles of a run against {role want ...}
proc roles_are {run want} {
    if {[dict get $run code] != 0} { return "exit [dict get $run code]: [dict get $run err]" }
    set bad {}
    foreach {k v} $want {
        set got [expr {[dict exists $run roles $k] ? [dict get $run roles $k] : "(none)"}]
        if {$got ne $v} { lappend bad "$k = $got, want $v" }
    }
    return $bad
}

# "" if a -roles run failed with one stderr line matching pattern
proc roles_refused {path pattern {mode -roles}} {
    set run [roles $path $mode]
    if {[dict get $run code] == 0} { return "exit 0" }
    set err [dict get $run err]
    if {[llength [split $err \n]] != 1 || ![string match $pattern $err]} {
        return "stderr not one line matching $pattern: $err"
    }
    return ""
}

# a copy of a case netlist with string-map edits, each of which must apply
proc edited {name tag edits} {
    set text [slurp [file join $::cases $name]]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} { error "$name has no \"$from\"" }
    }
    spit [scratch $tag.spice] [string map $edits $text]
}

# the elements of lna_wires whose names start with a prefix, as the -roles
# line prints them, in sorted order
proc wires_named {prefix} {
    set names [regexp -all -inline -line "^${prefix}\\S+" [slurp [file join $::root blocks lna_wires.spice]]]
    if {![llength $names]} { error "lna_wires.spice has no $prefix elements" }
    lsort [lmap n $names { string cat xlna.xwires. $n }]
}

# the follower's gate network (rgf_) and the route from gsum to g1 (rr_)
proc gate_network {} { wires_named rgf_ }
proc route {} { wires_named rr_ }

# a -roles run with the rgf and rsum lines sorted
proc roles_sorted {path} {
    set run [roles $path]
    foreach key {rgf rsum} {
        if {[dict exists $run roles $key]} { dict set run roles $key [lsort [dict get $run roles $key]] }
    }
    return $run
}

test model-roles-schematic {the schematic: Cin and Rf at gsum and the route to g1; follower, its gate network and source return, tail and its return} -body {
    roles_are [roles_sorted [file join $root blocks lna_buffer.spice]] [list \
        rgf [gate_network] rsum [route] {*}{
        cin xlna.xcore.xgm.xcin  rf {xlna.xcore.xfb.xrf2 xlna.xcore.xfb.xrf1}
        node.gsum xlna.gsum  node.g1 xlna.g1  node.mids xlna.xcore.xfb.mid
        mf xlna.xbuf.xmf  mt xlna.xbuf.xmt  mpd xlna.xbuf.xmpd  cc xlna.xbuf.xcc
        cout xlna.xbuf.xcout  rb xlna.xbuf.xrb  loads xlna.xbuf.xrsrc
        diodes xlna.xwires.xdpw
        rsf {xlna.xwires.rb_slic xlna.xwires.rb_smcon xlna.xwires.rb_svia1 xlna.xwires.rb_svia2 xlna.xwires.rb_splat}
        rt {xlna.xwires.rt_lic xlna.xwires.rt_mcon xlna.xwires.rt_via1 xlna.xwires.rt_via2 xlna.xwires.rt_plate}
        node.fg xlna.gate  node.fgate xlna.fgate  node.fs xlna.fsrc  node.fd xlna.vddbuf
        node.src xlna.src  node.tg xlna.tailgnd  node.rbmids {}
    }]
} -result ""

test model-roles-drawn {numbered devices, plates in parallel, chains and dummies: each role by its nets} -body {
    roles_are [roles_sorted [file join $cases drawn.spice]] [list rgf [gate_network] rsum [route] {*}{
        node.gsum xlna.gsum
        m1 xlna.xcore.X0  m2 xlna.xcore.X1  mf xlna.xbuf.X3  mt xlna.xbuf.X7
        mpd xlna.xbuf.X10  cin xlna.xcore.X6  cf xlna.xcore.X5
        cc {xlna.xbuf.X0 xlna.xbuf.X1 xlna.xbuf.X2 xlna.xbuf.X4}
        cout {xlna.xbuf.X13 xlna.xbuf.X14}
        rf {xlna.xcore.X3 xlna.xcore.X4}  rb {xlna.xbuf.X6 xlna.xbuf.X5}
        decaps {xlna.xcore.X7 xlna.xcore.X8 xlna.xcore.X9 xlna.xcas.X2 xlna.xcas.X3}
        loads {xlna.xbuf.X9 {xlna.xbuf.X11 xlna.xbuf.X12}}
        diodes xlna.xwires.xdpw
        node.fg xlna.gate  node.fgate xlna.fgate  node.fs xlna.fsrc  node.src xlna.src
        node.tg xlna.tailgnd  node.rbmids xlna.xbuf.rb_mid  node.mids xlna.xcore.net_1
    }]
} -result ""

# drawn.spice's wiring on the follower's gate and Cc's plate: fgate to vdd
# (1.5 fF) to ground at fgate; fgate and Cc's plate to fsrc (3.0 and
# 1.2 fF) as the gate to its source; d2 to Cc's plate (2.1 fF) with Cc;
# Cc's plate to fgate (0.5 fF), across rgf, left out; Rb's inner net to
# vss (0.1 fF) half on Cc's plate
test model-roles-gate-wiring {wiring on the follower's gate apart from Cc's plate} -body {
    roles_are [roles [file join $cases drawn.spice]] {
        wiring.fgate {1.5 fF}  wiring.gsf {4.2 fF}  wiring.cc {2.1 fF}  wiring.fg {0.05 fF}
    }
} -result ""

# drawn.spice's wiring at the input: gsum to vss (4.0 fF) on gsum; gsum
# and g1 to rfin (0.8 and 0.07 fF) with Cin; g1 to vss (3.0 fF) on g1;
# gsum to g1 (0.2 fF, across the route), gate1 to gsum (0.01 fF, across
# the route and the gate network) and gsum to Rf's inner net (0.15 fF,
# across Rf's head) left out; Rf's inner net to vss (0.6 fF) half on gsum
# and half on fb
test model-roles-input-wiring {wiring at the summing node apart from g1} -body {
    roles_are [roles [file join $cases drawn.spice]] {
        wiring.gsum {4.3 fF}  wiring.cin {0.87 fF}  wiring.g1 {3 fF}  wiring.fb {0.3 fF}
    }
} -result ""

test model-roles-cin-on-g1 {a core with Cin on g1, no summing node apart from it, fails} -body {
    roles_refused [edited drawn.spice cinong1 {"X6 gsum rfin" "X6 g1 rfin"}] \
        "model: error: Cin (capacitor from rfin to gsum): found 0 candidates, expected one"
} -result ""

test model-roles-rf-on-g1 {a core whose Rf ends on g1, not on the summing node, fails} -body {
    roles_refused [edited drawn.spice rfong1 {"X3 gsum net_1" "X3 g1 net_1"}] \
        "model: error: Rf, segment at xlna.gsum: found 0 candidates, expected one"
} -result ""

test model-roles-old-core {a core without the gsum pin fails} -body {
    roles_refused [edited drawn.spice oldcore {
        "rfin gsum g1 gate1" "rfin g1 gate1" "X6 gsum rfin" "X6 g1 rfin" "X3 gsum net_1" "X3 g1 net_1"}] \
        "model: error: lna: xcore has the wrong number of nets for lna_core"
} -result ""

test model-roles-old-buffer {a buffer without the fsrc, src, tailgnd, gate and fgate pins fails} -body {
    roles_refused [edited drawn.spice oldports {
        "vdd vss fsrc src tailgnd gate fgate" "vdd vss"}] \
        "model: error: lna_buffer has ports d2 rfout vbf vbt pd vdd vss, not d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate"
} -result ""

test model-roles-gate-on-plate {a follower gated by Cc's plate, its fgate pin left open, fails} -body {
    roles_refused [edited drawn.spice onplate {
        "X3 fsrc fgate vdd fsrc" "X3 fsrc gate vdd fsrc"}] \
        "model: error: Cc's plate xlna.gate is a MOS gate: lna_buffer has no fgate pin apart from gate"
} -result ""

test model-roles-no-follower {no MOS on the far end of the gate network fails} -body {
    roles_refused [edited drawn.spice nofollower {
        "X3 fsrc fgate vdd fsrc" "X3 fsrc vbf vdd fsrc"}] \
        "model: error: found capacitors from d2 to 2 nets of Rf and to 0 nets with a gate network to a MOS gate, expected one each"
} -result ""

test model-roles-follower-on-src {a follower whose source is the output node fails} -body {
    roles_refused [edited drawn.spice onsrc {
        "X3 fsrc fgate vdd fsrc" "X3 src fgate vdd src"}] \
        "model: error: the follower's source xlna.src is the output node*"
} -result ""

test model-roles-stray {a second device gated by vbt on src, not parallel to the tail, fails} -body {
    roles_refused [edited drawn.spice stray {
        "X10 vss pd src vss" "X15 src vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4\nX10 vss pd src vss"}] \
        "model: error: tail (MOS from src gated by vbt): found 2 candidates, expected one or parallel ones"
} -result ""

test model-roles-unplaced {a device on the follower's source with no role fails} -body {
    roles_refused [edited drawn.spice unplaced {
        "X10 vss pd src vss" "X15 fsrc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX10 vss pd src vss"}] \
        "model: error: xlna.xbuf.X15 (sky130_fd_pr__nfet_01v8) on xlna.fsrc has no place in the model"
} -result ""

# ----------------------------------------------------------------------------
# Model bench: the drawing's estimates at a corner
# ----------------------------------------------------------------------------
# wires.spice stands in for lna_wires with plain resistors of known values
# between the pins of each estimate, a header without the kit

# the route ends on g1, where the gate network starts: each reads its own
# ohms, neither the other's current
test model-estimates {each estimate from its own pins: rsum 4, rg 0.5, rs1 0.25, feed 2, rgf 12.5, rsf 0.75, rt 0.4 ohm} -body {
    set header [spit [scratch header.spice] "* no kit\n"]
    roles_are [roles [list $header [file join $cases wires.spice]] -estimates] {
        rsum_ohm 4  rg_ohm 0.5  rs1_ohm 0.25  feed_ld_ohm 2  rgf_ohm 12.5  rsf_ohm 0.75  rt_ohm 0.4
    }
} -result ""

test model-estimates-no-route {lna_wires without the gsum pin fails} -body {
    set header [spit [scratch header.spice] "* no kit\n"]
    set text [string map {"rfin gsum g1" "rfin g1"} [slurp [file join $cases wires.spice]]]
    set text [regsub -line -all {^rr_.*$} $text ""]
    roles_refused [list $header [spit [scratch noroute.spice] $text]] \
        "model: error: lna_wires has no port gsum" -estimates
} -result ""

test model-estimates-no-gate-network {lna_wires without the gate and fgate pins fails} -body {
    set header [spit [scratch header.spice] "* no kit\n"]
    set text [string map {" gate fgate" ""} [slurp [file join $cases wires.spice]]]
    set text [regsub -line -all {^rgf.*$} $text ""]
    roles_refused [list $header [spit [scratch nogate.spice] $text]] \
        "model: error: lna_wires has no port gate" -estimates
} -result ""

test model-estimates-usage {-estimates without a header fails} -body {
    roles_refused {} "model: error: usage: model.tcl -estimates HEADER \\\[WIRES\\\]" -estimates
} -result ""

file delete -force $scratch
cleanupTests
