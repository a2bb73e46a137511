#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# volterra.tcl : IIP3 of the LNA model by Volterra series
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

set usage "volterra.tcl PARAMS"

# The method of nonlinear currents on the nodal admittance matrix Y(w) of
# the model's seventeen-node small-signal circuit, after "5 GHz CMOS
# LNA/Receiver Design for Wireless Local Area Networks" (J. S. Fairbanks,
# 2003), sections IV.2 Grounded-Source Nonlinear Transfer Function, IV.2.3
# Third-Order Intermodulation Distortion in Volterra Transfer Form and IV.3
# The Effect of Shunt Feedback on Linearity. Kernels are node voltages per
# volt of source EMF. Each nonlinear element is a current i = k1 x + k2 x^2
# + k3 x^3 of its control voltage x (gm1, gm1_2, gm1_3 for M1), with k1 in
# Y(w):
#   V1(w)        = Y(w)^-1 b,  b = 1/rs into rfin
#   I2(a, b)     = k2 X1(a) X1(b)
#   I3(a, a, -b) = k3 X1(a)^2 X1(-b)
#                + (2/3) k2 [2 X1(a) X2(a, -b) + X1(-b) X2(a, a)]
# each I driven into Y at the sum of its frequencies. X2 holds the second-
# order products of every element, so what Rf and the capacitances feed
# back at 2 f and at the difference frequency enters the third order.
# Cin and Rf meet at gsum, which the route rsum joins to g1, where Lg and
# M1's gate network start; the route is linear and only shapes the kernels.
# M1's source s1 returns to ground through rs1 and the follower's source
# fs to the output node src through rsf, so each control voltage carries
# the drop of its own current there: both devices are degenerated, their
# square terms feeding their cubes through that drop. The follower's gate
# fgate hangs from Cc's plate fg through rgf, so its control voltage also
# carries the drop of its gate current, which its Cgs takes from the
# products at its source.
# Two tones of EMF peak A give a product of (3/4) A^3 |H3| beside a tone of
# A |H1|, so the input intercept is A^2 = (4/3) |H1| / |H3|, of available
# power (A/2)^2 / (2 rs).

namespace eval volterra {
    variable pi    [expr {acos(-1)}]
    # bias nets first: each on its own decoupling, they are eliminated
    # before the signal nodes, so that an open written as 1e18 ohm to one of
    # them leaves no pivot of its own among the signal nodes
    variable nodes {vb vcas vbf vbt rfin gsum g1 gate1 s1 fb nc d2 fg fgate fs src rfout}

    # parameter and its range
    variable ranges {
        rs      positive    f1      positive    f2      positive
        temp    positive    vdd0    positive
        cin     nonnegative c_rfin  nonnegative c_gsum  nonnegative
        rsum    nonnegative lg      nonnegative
        rlg     positive    c_g1    nonnegative rg      positive
        rs1     nonnegative
        c_gate1 nonnegative c_gn    nonnegative c_gd    nonnegative
        rf      positive    c_fb    nonnegative cf      nonnegative
        gm1     positive    gm1_2   any         gm1_3   any
        gds1    nonnegative c_nc    nonnegative c_nd    nonnegative
        gm2     positive    gds2    nonnegative c_m1    any
        c_m2    any         gm2g    nonnegative c_m2g   any
        c_gs2   nonnegative c_gd2   nonnegative c_vcas  nonnegative
        r_vcas  positive    c_vb    nonnegative r_vb    positive
        c_vbf   nonnegative r_vbf   positive    c_mf    any
        c_mt    any         c_gdt   nonnegative c_vbt   nonnegative
        r_vbt   positive
        ld      nonnegative rld     positive    c_d2    nonnegative
        cc      nonnegative rb      positive    c_fg    nonnegative
        rgf     nonnegative c_fgate nonnegative
        gmf     positive    gmf_2   any         gmf_3   any
        gdsf    nonnegative c_gsf   nonnegative c_gdf   nonnegative
        rsf     nonnegative c_fs    nonnegative
        gdst    nonnegative gdst_2  any         gdst_3  any
        c_src   nonnegative c_sv    nonnegative cout    nonnegative
        c_rfout nonnegative
        gamma1  nonnegative gamma2  nonnegative gammaf  nonnegative
        gammat  nonnegative gmt     nonnegative
    }

    # nonlinear element: current from, to; control + and -; k2, k3
    variable elements {
        m1          {nc   s1   gate1  s1   gm1_2   gm1_3}
        follower    {0    fs   fgate  fs   gmf_2   gmf_3}
        tail        {src  0    src    0    gdst_2  gdst_3}
    }

    # elements whose k2 and k3 each figure keeps
    variable groups {
        iip3        {m1 follower tail}
        iip3_m1     {m1}
        iip3_buffer {follower tail}
    }

    # A pivot under this share of the terms that made it keeps fewer than
    # three digits. A short written as 1 F beside 50 ohm leaves about four.
    variable pivot_floor 5e-14
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# dict of every parameter, checked against its range
proc volterra::params {path} {
    variable ranges
    if {![file exists $path]} { wrdata::fail "no such file: $path" }
    if {[catch {open $path r} fd]} { wrdata::fail "cannot read $path: $fd" }
    set text [read $fd]
    close $fd
    if {$text eq ""} { wrdata::fail "$path: empty file" }
    if {[string index $text end] ne "\n"} {
        wrdata::fail "$path: last line has no newline (truncated file?)"
    }

    set values [dict create]
    set lineno 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            wrdata::fail "$path line $lineno: not \"name = value\": \"$line\""
        }
        if {![dict exists $ranges $name]} {
            wrdata::fail "$path line $lineno: unknown parameter $name"
        }
        if {[dict exists $values $name]} {
            wrdata::fail "$path line $lineno: $name repeated\
                          (first on line [lindex [dict get $values $name] 1])"
        }
        if {![wrdata::isnum $value]} {
            wrdata::fail "$path line $lineno: $name is not a finite number: \"$value\""
        }
        set x [expr {double($value)}]
        switch -- [dict get $ranges $name] {
            positive {
                if {$x <= 0} {
                    wrdata::fail "$path line $lineno: $name must be above 0, got $value"
                }
            }
            nonnegative {
                if {$x < 0} {
                    wrdata::fail "$path line $lineno: $name must be at least 0, got $value"
                }
            }
        }
        dict set values $name [list $x $lineno]
    }

    set missing [lmap name [dict keys $ranges] {
        if {[dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing]} {
        wrdata::fail "$path: missing parameter(s): [join $missing {, }]"
    }
    dict map {name entry} $values { lindex $entry 0 }
}

# ----------------------------------------------------------------------------
# Nodal admittance matrix
# ----------------------------------------------------------------------------
#
# A matrix is a dict of {row col} to {value scale}, scale being the sum of
# the magnitudes stamped there, against which a pivot is judged.

# node index; ground is -1, and so is M1's source when rs1 is 0; the
# summing node gsum is g1 when rsum is 0, the follower's source the output
# node src when rsf is 0, and its gate Cc's plate fg when rgf is 0
proc volterra::index {node} {
    variable nodes
    if {$node eq "0" || ($node eq "s1" && "s1" ni $nodes)} { return -1 }
    if {$node eq "gsum" && "gsum" ni $nodes} { set node g1 }
    if {$node eq "fs" && "fs" ni $nodes} { set node src }
    if {$node eq "fgate" && "fgate" ni $nodes} { set node fg }
    lsearch -exact $nodes $node
}

# add y at row i, column j of matrix variable m
proc volterra::add {var i j y} {
    upvar 1 $var m
    if {$i < 0 || $j < 0} return
    lassign [expr {[dict exists $m [list $i $j]]
                   ? [dict get $m [list $i $j]] : {{0.0 0.0} 0.0}}] value scale
    dict set m [list $i $j] [list [wrdata::cadd $value $y] \
                                  [expr {$scale + [wrdata::cabs $y]}]]
}

# admittance y between nodes a and b
proc volterra::branch {var a b y} {
    upvar 1 $var m
    set i [index $a]
    set j [index $b]
    set minus [wrdata::cscale $y -1.0]
    add m $i $i $y
    add m $j $j $y
    add m $i $j $minus
    add m $j $i $minus
}

# current g (V(p) - V(n)) through an element from node a to node b; g
# real or {re im}
proc volterra::controlled {var a b p n g} {
    upvar 1 $var m
    if {[llength $g] == 1} { set g [list $g 0.0] }
    set minus [wrdata::cscale $g -1.0]
    foreach {row k} [list [index $a] $g [index $b] $minus] {
        add m $row [index $p] $k
        add m $row [index $n] [wrdata::cscale $k -1.0]
    }
}

# Y(w) of the linear circuit at angular frequency w
proc volterra::matrix {p w} {
    set m [dict create]
    foreach {kind a b name} {
        c  rfin  0     c_rfin      r  rfin  0     rs
        c  rfin  gsum  cin         c  gsum  0     c_gsum
        c  g1    0     c_g1
        l  g1    vb    {rlg lg}    r  g1    gate1 rg
        c  vb    0     c_vb        r  vb    0     r_vb
        c  gate1 0     c_gate1     c  gate1 nc    c_gn
        c  gate1 d2    c_gd        r  gsum  fb    rf
        c  fb    0     c_fb        c  fb    d2    cf
        g  nc    s1    gds1        c  nc    0     c_nc
        c  nc    d2    c_nd        g  d2    nc    gds2
        l  d2    0     {rld ld}    c  d2    0     c_d2
        c  d2    fg    cc          r  fg    vbf   rb
        c  vbf   0     c_vbf       r  vbf   0     r_vbf
        c  nc    vcas  c_gs2       c  d2    vcas  c_gd2
        c  vcas  0     c_vcas      r  vcas  0     r_vcas
        c  src   vbt   c_gdt       c  vbt   0     c_vbt
        r  vbt   0     r_vbt
        c  fg    0     c_fg        c  fgate 0     c_fgate
        g  fs    0     gdsf
        c  fgate fs    c_gsf       c  fgate 0     c_gdf
        c  fs    0     c_fs        c  fs    0     c_sv
        c  src   0     c_src
        c  src   rfout cout        c  rfout 0     c_rfout
        r  rfout 0     rs
    } {
        switch -- $kind {
            c { set y [list 0.0 [expr {$w * [dict get $p $name]}]] }
            r { set y [list [expr {1.0 / [dict get $p $name]}] 0.0] }
            g { set y [list [dict get $p $name] 0.0] }
            l {
                lassign $name r l
                set z [list [dict get $p $r] [expr {$w * [dict get $p $l]}]]
                set y [wrdata::cdiv {1.0 0.0} $z]
            }
        }
        branch m $a $b $y
    }
    # the route from gsum to g1, M1's source return, the follower's gate
    # network and its source return, each a short when 0
    if {[dict get $p rsum] > 0} {
        branch m gsum g1 [list [expr {1.0 / [dict get $p rsum]}] 0.0]
    }
    if {[dict get $p rs1] > 0} {
        branch m s1 0 [list [expr {1.0 / [dict get $p rs1]}] 0.0]
    }
    if {[dict get $p rgf] > 0} {
        branch m fg fgate [list [expr {1.0 / [dict get $p rgf]}] 0.0]
    }
    if {[dict get $p rsf] > 0} {
        branch m fs src [list [expr {1.0 / [dict get $p rsf]}] 0.0]
    }
    # M1, M2 (-gm2 V(nc) + gm2g V(vcas) from d2 to nc), follower, tail
    # (its output conductance and gmt V(vbt)), each with the
    # transcapacitance that its current takes from its control voltage
    controlled m nc  s1  gate1 s1  [dict get $p gm1]
    controlled m d2  nc  nc    0   [expr {-[dict get $p gm2]}]
    controlled m d2  nc  vcas  0   [dict get $p gm2g]
    controlled m 0   fs  fgate fs  [dict get $p gmf]
    controlled m src 0   src   0   [dict get $p gdst]
    controlled m src 0   vbt   0   [dict get $p gmt]
    foreach {a b pos neg name} {
        nc  0   gate1 s1  c_m1    d2  nc  nc    0   c_m2
        d2  nc  vcas  0   c_m2g   0   fs  fgate fs  c_mf
        src 0   vbt   0   c_mt
    } {
        controlled m $a $b $pos $neg [list 0.0 [expr {$w * [dict get $p $name]}]]
    }
    return $m
}

# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

# LU factors of Y(w) with row pivots, as {lu perm}
proc volterra::factor {p w} {
    variable pi
    variable nodes
    variable pivot_floor
    set n [llength $nodes]
    set m [matrix $p $w]
    set a {}
    set s {}
    for {set i 0} {$i < $n} {incr i} {
        set row_a {}
        set row_s {}
        for {set j 0} {$j < $n} {incr j} {
            lassign [expr {[dict exists $m [list $i $j]]
                           ? [dict get $m [list $i $j]] : {{0.0 0.0} 0.0}}] y scale
            lappend row_a $y
            lappend row_s $scale
        }
        lappend a $row_a
        lappend s $row_s
    }
    set perm [lsearch -all $nodes *]

    for {set k 0} {$k < $n} {incr k} {
        # largest entry not lost to round-off
        set best -1
        set most 0.0
        for {set i $k} {$i < $n} {incr i} {
            set mag [wrdata::cabs [lindex $a $i $k]]
            if {$mag > $pivot_floor * [lindex $s $i $k] && $mag > $most} {
                set best $i
                set most $mag
            }
        }
        if {$best < 0} {
            wrdata::fail "singular circuit: the nodal matrix has no pivot\
                          for V([lindex $nodes $k]) at\
                          [wrdata::hz [expr {$w / (2.0 * $pi)}]]"
        }
        if {$best != $k} {
            foreach var {a s perm} {
                set row [lindex [set $var] $k]
                lset $var $k [lindex [set $var] $best]
                lset $var $best $row
            }
        }
        set pivot [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set l [wrdata::cdiv [lindex $a $i $k] $pivot]
            lset a $i $k $l
            if {[lindex $l 0] == 0.0 && [lindex $l 1] == 0.0} continue
            set size [wrdata::cabs $l]
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                set y [wrdata::csub [lindex $a $i $j] [wrdata::cmul $l [lindex $a $k $j]]]
                lset a $i $j $y
                lset s $i $j [expr {max([lindex $s $i $j],
                                        $size * [lindex $s $k $j],
                                        [wrdata::cabs $y])}]
            }
        }
    }
    list $a $perm
}

# node voltages for injected currents b at w; factors kept by w
proc volterra::solve {p w b} {
    variable factors
    set key [format %.17g $w]
    if {![info exists factors($key)]} { set factors($key) [factor $p $w] }
    lassign $factors($key) a perm
    set n [llength $b]

    # forward, then back substitution
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set sum [lindex $b [lindex $perm $i]]
        for {set j 0} {$j < $i} {incr j} {
            set sum [wrdata::csub $sum [wrdata::cmul [lindex $a $i $j] [lindex $y $j]]]
        }
        lappend y $sum
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [wrdata::csub $sum [wrdata::cmul [lindex $a $i $j] [lindex $x $j]]]
        }
        lset x $i [wrdata::cdiv $sum [lindex $a $i $i]]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Kernels
# ----------------------------------------------------------------------------

# voltage of a node in a solution; ground is 0
proc volterra::at {v node} {
    set i [index $node]
    expr {$i < 0 ? {0.0 0.0} : [lindex $v $i]}
}

# control voltage of a nonlinear element
proc volterra::control {v element} {
    variable elements
    lassign [dict get $elements $element] - - cp cn
    wrdata::csub [at $v $cp] [at $v $cn]
}

# current i from node to node, into the injected currents var
proc volterra::inject {var from to i} {
    upvar 1 $var rhs
    foreach {node sign} [list $from -1.0 $to 1.0] {
        set k [index $node]
        if {$k >= 0} {
            lset rhs $k [wrdata::cadd [lindex $rhs $k] [wrdata::cscale $i $sign]]
        }
    }
}

# first-order kernel: node voltages per volt of EMF
proc volterra::first {p w} {
    variable nodes
    set b [lrepeat [llength $nodes] {0.0 0.0}]
    lset b [index rfin] [list [expr {1.0 / [dict get $p rs]}] 0.0]
    solve $p $w $b
}

# second-order kernel at (wa, wb) with the k2 of the kept elements
proc volterra::second {p kept wa wb} {
    variable nodes
    variable elements
    set rhs [lrepeat [llength $nodes] {0.0 0.0}]
    set va  [first $p $wa]
    set vb  [first $p $wb]
    dict for {name element} $elements {
        if {$name ni $kept} continue
        lassign $element from to - - k2
        set i [wrdata::cmul [control $va $name] [control $vb $name]]
        inject rhs $from $to [wrdata::cscale $i [dict get $p $k2]]
    }
    solve $p [expr {$wa + $wb}] $rhs
}

# third-order kernel H3(wa, wa, -wb) at rfout
proc volterra::third {p kept wa wb} {
    variable nodes
    variable elements
    set rhs  [lrepeat [llength $nodes] {0.0 0.0}]
    set va   [first $p $wa]
    set vb   [first $p [expr {-$wb}]]
    set vaa  [second $p $kept $wa $wa]
    set vab  [second $p $kept $wa [expr {-$wb}]]
    dict for {name element} $elements {
        if {$name ni $kept} continue
        lassign $element from to - - k2 k3
        set xa    [control $va $name]
        set xb    [control $vb $name]
        set cubic [wrdata::cmul [wrdata::cmul $xa $xa] $xb]
        set mixed [wrdata::cadd \
            [wrdata::cscale [wrdata::cmul $xa [control $vab $name]] 2.0] \
            [wrdata::cmul $xb [control $vaa $name]]]
        set i     [wrdata::cadd [wrdata::cscale $cubic [dict get $p $k3]] \
                    [wrdata::cscale $mixed [expr {2.0 / 3.0 * [dict get $p $k2]}]]]
        inject rhs $from $to $i
    }
    at [solve $p [expr {2.0 * $wa - $wb}] $rhs] rfout
}

# ----------------------------------------------------------------------------
# Intercepts
# ----------------------------------------------------------------------------

# input intercept in dBm on the side of tone fa against tone fb
proc volterra::intercept {p kept figure fa fb} {
    variable pi
    set wa [expr {2.0 * $pi * $fa}]
    set wb [expr {2.0 * $pi * $fb}]
    set h1 [wrdata::cabs [at [first $p $wa] rfout]]
    set h3 [wrdata::cabs [third $p $kept $wa $wb]]
    if {$h3 == 0.0} {
        wrdata::fail "$figure: third-order product at\
                      [wrdata::hz [expr {2.0 * $fa - $fb}]] is zero, no intercept"
    }
    set amp2 [expr {4.0 / 3.0 * $h1 / $h3}]
    expr {10.0 * log10($amp2 / 4.0 / (2.0 * [dict get $p rs]) / 1e-3)}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# every figure, in printing order
proc volterra::figures {p} {
    variable pi
    variable groups
    variable nodes

    if {[dict get $p rsum] == 0} { set nodes [lsearch -all -inline -not -exact $nodes gsum] }
    if {[dict get $p rs1] == 0} { set nodes [lsearch -all -inline -not -exact $nodes s1] }
    if {[dict get $p rsf] == 0} { set nodes [lsearch -all -inline -not -exact $nodes fs] }
    if {[dict get $p rgf] == 0} { set nodes [lsearch -all -inline -not -exact $nodes fgate] }

    set f1 [dict get $p f1]
    set f2 [dict get $p f2]
    if {$f1 == $f2} { wrdata::fail "f1 and f2 are both [wrdata::hz $f1]" }
    set low  [expr {min($f1, $f2)}]
    set high [expr {max($f1, $f2)}]
    if {2.0 * $low - $high <= 0} {
        wrdata::fail "lower product 2 f_low - f_high is\
                      [wrdata::hz [expr {2.0 * $low - $high}]], not above 0 Hz"
    }

    # transducer gain of each tone
    set gain 0.0
    foreach f [list $low $high] {
        set h1 [wrdata::cabs [at [first $p [expr {2.0 * $pi * $f}]] rfout]]
        if {$h1 == 0.0} { wrdata::fail "no tone at rfout at [wrdata::hz $f]" }
        set gain [expr {$gain + [wrdata::db [expr {2.0 * $h1}]] / 2.0}]
    }

    set figures {}
    dict for {figure kept} $groups {
        set lower [intercept $p $kept $figure $low $high]
        set upper [intercept $p $kept $figure $high $low]
        lappend figures ${figure}_dbm [expr {min($lower, $upper)}]
        if {$figure eq "iip3"} {
            lappend figures iip3_lower_dbm $lower iip3_upper_dbm $upper gain_db $gain
        }
    }
    foreach {name value} $figures {
        if {!([string is double -strict $value] && abs($value) < Inf)} {
            wrdata::fail "$name is not finite: the parameters overflow"
        }
    }
    set figures
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

wrdata::main volterra.tcl {
    set opts [wrdata::options $argv {} 1 $usage]
    set p    [volterra::params [lindex [dict get $opts files] 0]]
    try {
        volterra::figures $p
    } trap ARITH {msg} {
        wrdata::fail "arithmetic out of range ($msg): a parameter far out of scale?"
    }
}
