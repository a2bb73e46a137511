# ----------------------------------------------------------------------------
# lna_core.tcl : Magic layout of input stage, feedback and bias
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# Writes build/layout/lna_core.gds. Every device comes from the kit's
# generators; wires are boxes at explicit coordinates, in um, with the core's
# lower left corner at 0 0. Between the blocks horizontal wires run on
# met2 and vertical ones on met1 or met3.

set outdir build/layout
file mkdir $outdir
units internal
snap internal
cellname create lna_core
load lna_core

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc at {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# paint a layer over a box
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# the kit's contacts, each over a box
proc mcon {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::mcon_draw }
proc via1 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via1_draw }
proc via2 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via2_draw }
proc via3 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via3_draw }

# met1 to met3 at a point, as a stack of via1 and via2
proc up13 {x y} {
    via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# port label on a metal, at a point, over a square of that metal in the top
# cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    at $x $y $x $y
    label $name c $layer
    port make
}

# A device from the kit's generator, its origin placed at x y. Identical
# parameters reuse one generated cell.
set generated [dict create]
proc device {name type x y orient params} {
    global generated
    set key [list $type $params]
    if {![dict exists $generated $key]} {
        at 0 0 0 0
        set p [dict merge [sky130::${type}_defaults] $params]
        magic::gencell sky130::$type $name {*}$p
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $generated $key] $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Bands from the bottom up: decoupling capacitors, bias resistors, bias
# devices over their tap rail, the wiring channel, the pfet array, the
# input stack, and Cin, Rf and Cf at the top. Values are centre lines in um.

set tracks {vdd nbf ntr ncas npg vcas nref pdb pd iref ncf vb vbt vbf}

set ybot   0.6                                    ;# substrate ring, bottom side
set ybar   [expr {$ybot + 1.4}]                   ;# capacitor bottom plates, met4
set ymb    [expr {$ybar + 0.9}]                   ;# capacitor arrays, lower edge
set ymc    [expr {$ymb + 26.6}]                   ;# capacitor arrays, centre
set ymt    [expr {$ymc + 26.6}]                   ;# capacitor arrays, upper edge
set yb     [expr {$ymt + 3.2}]                    ;# bias resistors
set yrail  [expr {$yb + 2.6}]                     ;# tap rail under the devices
set ya     [expr {$yrail + 2.4}]                  ;# bias devices
set ychan  [expr {$ya + 3.0 + 0.6 * [llength $tracks]}]  ;# first channel track
set yr8    [expr {$ychan + 3.2}]                  ;# lowest pfet row
set yr1    [expr {$yr8 + 22.4}]                   ;# highest pfet row
set ym1    [expr {$yr1 + 5.8}]                    ;# M1 row
set ym2    [expr {$ym1 + 2.8}]                    ;# M2 row
set ymim   [expr {$ym2 + 2.6 + 15.2}]             ;# Cin and Cf centre
set ytop   [expr {$ymim + 15.2 + 1.3}]            ;# substrate ring, top side

set xcvb   [expr {2.5 + 27.46}]                   ;# capacitor arrays
set xcvbt  [expr {$xcvb + 27.46 + 1.5 + 11.17}]
set xcvbf  [expr {$xcvbt + 11.17 + 1.5 + 11.17}]
set xright [expr {$xcvbf + 11.17 + 1.6}]          ;# substrate ring, right side

# ----------------------------------------------------------------------------
# Substrate ring on vss around the whole core
# ----------------------------------------------------------------------------
# Drawn first: the kit's ring paints substrate over its inside, which the
# wells drawn later replace.

set xmid [expr {($xright + 0.6) / 2}]
set ymid [expr {($ytop + $ybot) / 2}]
at $xmid $ymid $xmid $ymid
sky130::guard_ring [expr {$xright - 0.6}] [expr {$ytop - $ybot}] [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub
    viagb 100 viagt 100 viagl 100 viagr 100}]
foreach {x1 y1 x2 y2} [list 0.6 $ybot $xright $ybot 0.6 $ytop $xright $ytop \
        0.6 $ybot 0.6 $ytop $xright $ybot $xright $ytop] {
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# ----------------------------------------------------------------------------
# Input stack: M1 row under the M2 row, references at the right end
# ----------------------------------------------------------------------------
# One M1 row of 148 fingers of 2 um: dummy pair, M1 (140), dummy pair,
# xm1r (2), dummy pair. Strips k = 0..148; even ones and the dummy strips
# are vss, odd ones in M1 are nc, strip 145 is nrc. The M2 row above has
# M2 (140) over M1's fingers and xm2r (2) over xm1r's. Gate contacts are
# bars of mcon over the generator's poly pads: M1 and xm1r at both ends,
# M2 and xm2r at the top only.

set pitch  0.54
set xs     46.0

proc sx {k} { global xs pitch; expr {$xs + ($k - 74) * $pitch} }
proc gx {i} { global xs pitch; expr {$xs + ($i - 73.5) * $pitch} }

# Strip met1 only on the half where its via lands (even strips low, odd
# ones high), so that neighbouring strips do not face each other on met1
set rowfet {w 2 l 0.15 guard 0 min_allc 0 min_effl 0.25 viagate 0 viadrn +45 viasrc -45}
device xm1   sky130_fd_pr__nfet_01v8 $xs $ym1 0 [concat $rowfet {nf 148}]
# top-only gate contacts lower the diffusion 0.155 um off the cell origin
device xm2   sky130_fd_pr__nfet_01v8 [expr {[gx 71.5]}] [expr {$ym2 + 0.155}] 0 \
    [concat $rowfet {nf 140 botc 0}]
device xm2r  sky130_fd_pr__nfet_01v8 [expr {[gx 144.5]}] [expr {$ym2 + 0.155}] 0 \
    [concat $rowfet {nf 2 botc 0}]

# gate bars
foreach {from to y} [list \
        2   141 [expr {$ym1 + 1.19}] \
        2   141 [expr {$ym1 - 1.36}] \
        144 145 [expr {$ym1 + 1.19}] \
        144 145 [expr {$ym1 - 1.36}] \
        2   145 [expr {$ym2 + 1.19}]] {
    mcon [expr {[gx $from] - 0.165}] $y [expr {[gx $to] + 0.165}] [expr {$y + 0.17}]
}

# dummy pairs: both gates tied by li to the strip between them
foreach i {0 142 146} {
    set k [expr {$i + 1}]
    foreach y [list [expr {$ym1 + 1.19}] [expr {$ym1 - 1.36}]] {
        rect li [expr {[gx $i] - 0.165}] $y [expr {[gx $k] + 0.165}] [expr {$y + 0.17}]
    }
    rect li [expr {[sx $k] - 0.085}] [expr {$ym1 - 1.19}] [expr {[sx $k] + 0.085}] [expr {$ym1 + 1.19}]
    mcon [expr {[sx $k] - 0.085}] [expr {$ym1 - 0.85}] [expr {[sx $k] + 0.085}] [expr {$ym1 - 0.31}]
}

# strip vias: lower half of a row (low) or upper half (high)
proc stripvia {k y half} {
    if {$half eq "low"} { set y1 [expr {$y - 0.85}] } else { set y1 [expr {$y + 0.25}] }
    via1 [expr {[sx $k] - 0.13}] $y1 [expr {[sx $k] + 0.13}] [expr {$y1 + 0.6}]
}
for {set k 0} {$k <= 148} {incr k} {
    if {$k >= 3 && $k <= 141 && $k % 2} {
        stripvia $k $ym1 high                     ;# M1 drain, nc
        stripvia $k $ym2 high                     ;# M2 drain, d2
    } elseif {$k == 145} {
        stripvia $k $ym1 high                     ;# xm1r drain, nrc
        stripvia $k $ym2 high                     ;# xm2r drain, nref
    } else {
        stripvia $k $ym1 low                      ;# vss
    }
    if {($k >= 2 && $k <= 142 && $k % 2 == 0) || $k == 144 || $k == 146} {
        stripvia $k $ym2 low                      ;# M2 and xm2r sources
    }
}

# met2 plates
rect m2 [expr {[sx 0] - 0.2}]   [expr {$ym1 - 1.0}]  [expr {[sx 148] + 0.2}] [expr {$ym1 - 0.07}]   ;# vss
rect m2 [expr {[sx 2] - 0.2}]   [expr {$ym1 + 0.07}] [expr {[sx 142] + 0.2}] [expr {$ym2 - 0.07}]   ;# nc
rect m2 [expr {[sx 144] - 0.2}] [expr {$ym1 + 0.07}] [expr {[sx 146] + 0.2}] [expr {$ym2 - 0.07}]   ;# nrc
rect m2 [expr {[sx 3] - 0.2}]   [expr {$ym2 + 0.07}] [expr {[sx 141] + 0.2}] [expr {$ym2 + 1.0}]    ;# d2
rect m2 [expr {[sx 145] - 0.2}] [expr {$ym2 + 0.07}] [expr {[sx 148] + 0.75}] [expr {$ym2 + 0.9}]   ;# nref

# substrate tap under the stack, vss plate down onto it
set ytap [expr {$ym1 - 2.3}]
at 4.5 [expr {$ytap - 0.13}] 87.0 [expr {$ytap + 0.13}]
sky130::subconn_draw
mcon 4.5 [expr {$ytap - 0.13}] 87.0 [expr {$ytap + 0.13}]
rect m2 0.45 [expr {$ytap - 0.2}] [expr {[sx 148] + 0.2}] [expr {$ym1 - 0.07}]
via1 [expr {[sx 0]}] [expr {$ytap - 0.13}] [expr {[sx 148]}] [expr {$ytap + 0.13}]
via1 0.47 [expr {$ytap - 0.13}] 0.73 [expr {$ym1 - 0.2}]                 ;# to the ring

# gate1: both bars to a strap at the left end
set xg1 [expr {[sx 0] - 0.6}]
rect m1 [expr {$xg1 - 0.15}] [expr {$ym1 - 1.39}] [expr {[gx 2]}] [expr {$ym1 - 1.16}]
rect m1 [expr {$xg1 - 0.15}] [expr {$ym1 + 1.16}] [expr {[gx 2]}] [expr {$ym1 + 1.39}]
rect m1 [expr {$xg1 - 0.15}] [expr {$ym1 - 1.39}] [expr {$xg1 + 0.15}] [expr {$ym1 + 1.39}]

# gate1 feed: a met4 bus over the lower (vss) half of the M1 row drops onto
# both bars in the middle of every group of 16 fingers, through holes in
# the met2 plates. The bars then add about 0.04 ohm and the bus, fed at
# its middle, about 0.2 ohm to the gate resistance that the top level
# estimates from the poly alone; over the vss half it does not load gate1
# with Miller capacitance to nc.
rect m4 [expr {$xg1 - 0.3}] [expr {$ym1 - 1.5}] [expr {[gx 137] + 0.4}] [expr {$ym1 - 0.1}]
for {set i 9} {$i <= 137} {incr i 16} {
    set x [gx $i]
    rect m4 [expr {$x - 0.3}] [expr {$ym1 - 1.5}] [expr {$x + 0.3}] [expr {$ym1 + 1.5}]
    foreach y [list [expr {$ym1 - 1.275}] [expr {$ym1 + 1.275}]] {
        at [expr {$x - 0.29}] [expr {$y - 0.34}] [expr {$x + 0.29}] [expr {$y + 0.34}]
        erase m2
        via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# nref: xm1r's bars to a strap at the right end, xm2r's drain down onto it,
# then down on met3
set xnref [expr {[sx 148] + 0.6}]
rect m1 [expr {[gx 145]}] [expr {$ym1 - 1.39}] [expr {$xnref + 0.15}] [expr {$ym1 - 1.16}]
rect m1 [expr {[gx 145]}] [expr {$ym1 + 1.16}] [expr {$xnref + 0.15}] [expr {$ym1 + 1.39}]
rect m1 [expr {$xnref - 0.15}] [expr {$ym1 - 1.45}] [expr {$xnref + 0.15}] [expr {$ym1 + 1.39}]
rect m2 [expr {$xnref - 0.15}] [expr {$ym1 + 1.1}] [expr {$xnref + 0.15}] [expr {$ym2 + 0.9}]
via1 [expr {$xnref - 0.15}] [expr {$ym1 + 1.125}] [expr {$xnref + 0.15}] [expr {$ym1 + 1.425}]
up13 $xnref [expr {$ym1 - 1.275}]

# vcas: M2's bar to the right, up to met3 and down
set xvcas [expr {$xnref + 0.9}]
rect m1 [expr {[gx 145]}] [expr {$ym2 + 1.16}] [expr {$xvcas + 0.2}] [expr {$ym2 + 1.39}]
up13 $xvcas [expr {$ym2 + 1.275}]

# ----------------------------------------------------------------------------
# Feedback network and input DC block above the stack
# ----------------------------------------------------------------------------
# Cin at the left with its bottom plate strip (rfin) on the core's edge, Cf at
# the right with its bottom plate (met3) over the M2 drains, Rf in two
# horizontal segments between their top plates (met4).

set xcin   [expr {2.5 + 15.93}]
set xrf2   [expr {$xcin + 15.93 + 5.35}]          ;# g1 segment
set xrf1   [expr {$xrf2 + 10.6}]                  ;# fb segment
set xcf    [expr {$xrf1 + 5.35 + 15.93}]

set rfres  {l 4.5 guard 0}
device xcin sky130_fd_pr__cap_mim_m3_1     $xcin $ymim 180 {w 30 l 30}
device xrf2 sky130_fd_pr__res_high_po_5p73 $xrf2 $ymim 90  $rfres
device xrf1 sky130_fd_pr__res_high_po_5p73 $xrf1 $ymim 90  $rfres
device xcf  sky130_fd_pr__cap_mim_m3_1     $xcf  $ymim 0   {w 30 l 30}

# Rf heads: met1 2.045 um by 5.69 um, 2.225 um to 4.27 um off the centre
proc head {x side} { expr {$x + $side * 3.2475} }
set hy1 [expr {$ymim - 2.6}]
set hy2 [expr {$ymim + 2.6}]

# mid: between the segments
rect m1 [expr {[head $xrf2 1] - 0.5}] $hy1 [expr {[head $xrf1 -1] + 0.5}] $hy2

# g1 and fb: via stacks from each outer head to met4, met4 to the top plate
foreach {x plate} [list [head $xrf2 -1] [expr {$xcin + 14.0}] [head $xrf1 1] [expr {$xcf - 15.4}]] {
    via1 [expr {$x - 0.6}] $hy1 [expr {$x + 0.6}] $hy2
    via2 [expr {$x - 0.6}] $hy1 [expr {$x + 0.6}] $hy2
    via3 [expr {$x - 0.6}] $hy1 [expr {$x + 0.6}] $hy2
    rect m4 [expr {min($x, $plate) - 0.7}] $hy1 [expr {max($x, $plate) + 0.7}] $hy2
}

# d2: met3 tab from Cf's bottom plate down over the M2 drain bar
set tab1 [expr {$xcf - 15.0}]
set tab2 [expr {[sx 141] - 0.2}]
rect m3  $tab1 [expr {$ym2 + 0.2}] $tab2 [expr {$ymim - 15.0}]
via2 $tab1 [expr {$ym2 + 0.35}] $tab2 [expr {$ym2 + 0.75}]

# ----------------------------------------------------------------------------
# Pfet mirror array under the stack
# ----------------------------------------------------------------------------
# Eight rows in one nwell on vdd, all gates on npg. Each row is one
# generator cell; its even strips are sources, joined on a met2 bar over
# the lower half, its odd strips drains, on a bar over the upper half. Bars
# end on met3 spines at the array's sides. npg runs on met1 between the
# rows, down a strap at the left end. Mixed rows split their drain bar at
# the middle strip.

set xa       46.0                                 ;# array centre
set rowpitch 3.2
set xnpg     6.75                                 ;# npg strap
set xspine   [dict create vdd 2.2 npd 3.2 nbf 4.2 vddr 88.5 ntc 89.5 ntr 90.5 ncas 91.5]

#        row  L     nf   source drain  split drain
set rows {
    1    0.15  144  npd    npg    {}
    2    0.5   96   vdd    npd    {}
    3    0.5   96   vdd    npd    ntc
    4    0.5   96   vdd    ntc    {}
    5    0.15  144  ntc    ntr    {}
    6    0.5   96   vdd    nbf    {}
    7    0.5   96   vdd    nbf    ncas
    8    0.5   90   vdd    ncas   {}
}

# bar end on its spine (or on the npg strap)
proc barend {net y} {
    global xspine xnpg
    if {$net eq "npg"} {
        via1 [expr {$xnpg - 0.15}] [expr {$y - 0.15}] [expr {$xnpg + 0.15}] [expr {$y + 0.15}]
        return $xnpg
    }
    set x [dict get $xspine $net]
    via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return $x
}

foreach {r l nf src drn split} $rows {
    set y  [expr {$yr1 - ($r - 1) * $rowpitch}]
    set p  [expr {$l > 0.2 ? 0.79 : 0.48}]
    set x0 [expr {$xa - $nf / 2.0 * $p}]            ;# strip 0
    set x1 [expr {$xa + $nf / 2.0 * $p}]            ;# last strip
    device xp$r sky130_fd_pr__pfet_01v8 $xa $y 0 [list w 2 l $l nf $nf guard 0]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        if {$k % 2} { set y1 [expr {$y + 0.2}] } else { set y1 [expr {$y - 0.85}] }
        via1 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] [expr {$y1 + 0.65}]
    }
    # source bar, to both sides when on vdd
    set yv [expr {$y - 0.5}]
    if {$src eq "vdd"} {
        set xl [barend vdd $yv]
        set xr [barend vddr $yv]
    } else {
        set xe [barend $src $yv]
        set xl [expr {min($xe, $x0)}]
        set xr [expr {max($xe, $x1)}]
    }
    rect m2 [expr {$xl - 0.2}] [expr {$y - 1.0}] [expr {$xr + 0.2}] [expr {$y - 0.07}]
    # drain bar, split at the middle strip where two devices share the row
    set yv [expr {$y + 0.5}]
    if {$split eq ""} {
        set xe [barend $drn $yv]
        set xl [expr {min($xe, $x0)}]
        set xr [expr {max($xe, $x1)}]
        rect m2 [expr {$xl - 0.2}] [expr {$y + 0.07}] [expr {$xr + 0.2}] [expr {$y + 1.0}]
    } else {
        set xm [expr {$xa}]
        set xe [barend $drn $yv]
        rect m2 [expr {$xe - 0.2}] [expr {$y + 0.07}] [expr {$xm - $p + 0.2}] [expr {$y + 1.0}]
        set xe [barend $split $yv]
        rect m2 [expr {$xm + $p - 0.2}] [expr {$y + 0.07}] [expr {$xe + 0.2}] [expr {$y + 1.0}]
    }
    # npg band over the top pads, and between rows
    set top [expr {$r == 1 ? $y + 1.435 : $y + $rowpitch - 1.205}]
    rect m1 [expr {$xnpg - 0.15}] [expr {$y + 1.205}] $x1 $top
    if {$r == 8} { rect m1 [expr {$xnpg - 0.15}] [expr {$y - 1.435}] $x1 [expr {$y - 1.205}] }
}
rect m1 [expr {$xnpg - 0.15}] [expr {$yr8 - 1.435}] [expr {$xnpg + 0.15}] [expr {$yr1 + 1.435}]

# spines
foreach {net top bottom} [list \
        npd  [expr {$yr1 - 0.5}] [expr {$yr1 - 2 * $rowpitch + 0.5}] \
        ntc  [expr {$yr1 - 2 * $rowpitch + 0.5}] [expr {$yr1 - 4 * $rowpitch - 0.5}]] {
    set x [dict get $xspine $net]
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}

# nwell and its tap ring, tied to vdd at the second row's source bar
at 5.6 [expr {$yr8 - 2.0}] 85.3 [expr {$yr1 + 2.0}]
sky130::nwell_draw
mcon 85.215 [expr {$yr1 - $rowpitch - 0.75}] 85.385 [expr {$yr1 - $rowpitch - 0.25}]
via1 85.15 [expr {$yr1 - $rowpitch - 0.8}] 85.45 [expr {$yr1 - $rowpitch - 0.2}]

# ----------------------------------------------------------------------------
# Wiring channel under the array
# ----------------------------------------------------------------------------
# One met2 track a net. Devices below reach it on met1 (or met3) stubs,
# spines above on met3; each stub ends in a via on its own track. Tracks of
# ports run on to the core's right edge.

set ytrack [dict create]
set i 0
foreach net $tracks {
    dict set ytrack $net [expr {$ychan - 0.6 * $i}]
    incr i
}
set reach [dict create]

# vertical stub from a point to a track, on met1 or met3
proc stub {net x y {layer m1}} {
    global ytrack reach
    set yt [dict get $ytrack $net]
    if {$y < $yt} { set y2 [expr {$yt + 0.15}] } else { set y2 [expr {$yt - 0.15}] }
    rect $layer [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y2
    if {$layer eq "m1"} {
        via1 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    } else {
        via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    }
    dict lappend reach $net $x
}

# spines down from the array
foreach {net top} [list \
        vdd  [expr {$yr1 - $rowpitch - 0.5}] \
        vddr [expr {$yr1 - $rowpitch - 0.5}] \
        nbf  [expr {$yr8 + 2 * $rowpitch + 0.5}] \
        ntr  [expr {$yr8 + 3 * $rowpitch + 0.5}] \
        ncas [expr {$yr8 + $rowpitch + 0.5}]] {
    set track [expr {$net eq "vddr" ? "vdd" : $net}]
    stub $track [dict get $xspine $net] $top m3
}
stub npg  $xnpg  [expr {$yr8 - 1.3}] m1
stub nref $xnref [expr {$ym1 - 1.275}] m3
stub vcas $xvcas [expr {$ym2 + 1.275}] m3

# ----------------------------------------------------------------------------
# Bias devices in one row under the channel
# ----------------------------------------------------------------------------
# Each device has its fingers upright. Its even strips join on a met2 bar
# over the lower half, which ends to the left in a via to a met1 stub (net
# a); its odd strips join over the upper half, ending to the right (net b).
# The gate pads along the top join on a met1 bar with a stub up at the
# centre (net g). A stub on vss or vdd runs down to the tap rail under the
# row instead. An empty net leaves that bar out.


#       name     type  x     w   l     nf  a     b     g
set fets {
    xfollow  n  5.9   2   0.15  1   nbf   nfs   nbf
    xtail    n  12.0  2   0.5   3   nfs   tail3 nbf
    xmtc     n  16.8  2   0.15  1   ntr   ntd   nbf
    xmtr     n  21.0  2   0.4   2   vss   ntd   ntr
    xm1leg   n  25.0  2   0.15  1   vss   nleg  nref
    xm2leg   n  28.6  2   0.15  1   nleg  npg   vcas
    xstart   n  32.4  2   0.15  1   ncas  vdd   nref
    xmpdr    n  36.2  1   0.15  1   vss   nref  pd
    xmpdb    n  39.8  1   0.15  1   vss   vb    pd
    xmpdt    n  43.4  1   0.15  1   vss   vbt   pd
    xmpdf    n  47.0  1   0.15  1   vss   vbf   pd
    xmni     n  50.6  1   0.15  1   vss   pdb   pd
    xmpi     p  56.0  2   0.15  1   vdd   pdb   pd
    xmcu     p  59.6  2   0.15  1   vdd   vcas  pdb
    xmpu     p  63.2  1   0.15  1   vdd   npg   pdb
    xmcs     p  66.8  2   0.15  1   ncf   vcas  pd
    xmsw     p  74.0  2   0.15  10  iref  nref  pd
}

foreach {name t x w l nf a b g} $fets {
    set type [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set params [list w $w l $l nf $nf guard [expr {$name in {xfollow xmsw}}]]
    if {$l < 0.26 && $nf > 1} { lappend params min_allc 0 min_effl 0.25 }
    device $name $type $x $ya 0 $params
    set p    [expr {$l < 0.26 ? ($nf > 1 ? 0.54 : 0.44) : $l + 0.29}]
    set x0   [expr {$x - $nf / 2.0 * $p}]
    set xn   [expr {$x + $nf / 2.0 * $p}]
    set hw   [expr {$w / 2.0}]
    set reach_out [expr {$name in {xfollow xmsw} ? 1.5 : 1.0}]
    set xl   [expr {$x0 - $reach_out}]
    set xr   [expr {$xn + $reach_out}]
    set ylo  [expr {$ya - $hw / 2}]
    set yhi  [expr {$ya + $hw / 2}]
    # strip vias; the tail stack takes only its two end strips
    set xeven $x0
    set xodd  $xn
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        set high [expr {$k % 2 == 1}]
        if {$name eq "xtail"} {
            if {$k > 0 && $k < $nf} continue
            set high [expr {$k == $nf}]
        }
        if {$high} {
            via1 [expr {$xk - 0.13}] [expr {$ya + 0.19}] [expr {$xk + 0.13}] [expr {$ya + $hw - 0.05}]
            set xodd [expr {min($xodd, $xk)}]
        } else {
            via1 [expr {$xk - 0.13}] [expr {$ya - $hw + 0.05}] [expr {$xk + 0.13}] [expr {$ya - 0.19}]
            set xeven [expr {max($xeven, $xk)}]
        }
    }
    rect m2 [expr {$xl - 0.15}] [expr {$ya - $hw}] [expr {$xeven + 0.2}] [expr {$ya - 0.07}]
    rect m2 [expr {$xodd - 0.2}] [expr {$ya + 0.07}] [expr {$xr + 0.15}] [expr {$ya + $hw}]
    # gate bars over the pads at both ends, a stub up from the top one
    set off [expr {$hw + ($t eq "n" ? 0.275 : 0.32)}]
    set gx1 [expr {$x0 + $p / 2 - 0.15}]
    set gx2 [expr {$xn - $p / 2 + 0.15}]
    rect m1 $gx1 [expr {$ya + $off - 0.115}] $gx2 [expr {$ya + $off + 0.115}]
    rect m1 $gx1 [expr {$ya - $off - 0.315}] $gx2 [expr {$ya - $off + 0.115}]
    stub $g $x [expr {$ya + $off}]
    # a and b: down to the rail under the row, or up to the channel
    set rail [expr {$t eq "n" ? "vss" : "vdd"}]
    foreach {net xe ye} [list $a $xl $ylo $b $xr $yhi] {
        if {![dict exists $ytrack $net] && $net ne $rail} continue
        via1 [expr {$xe - 0.15}] [expr {$ye - 0.15}] [expr {$xe + 0.15}] [expr {$ye + 0.15}]
        if {$net eq $rail} {
            rect m1 [expr {$xe - 0.15}] [expr {$yrail - 0.1}] [expr {$xe + 0.15}] $ye
        }
        if {[dict exists $ytrack $net] && ($net ne $rail || $name eq "xmpi")} {
            stub $net $xe $ye
        }
    }
}

# local links: nfs, ntd and nleg on met2, tail3 down on met3
proc at_fet {name} { global fets; set i [lsearch $fets $name]; lindex $fets [expr {$i + 2}] }
rect m2 [expr {[at_fet xfollow] + 1.5}] [expr {$ya - 1.0}] [expr {[at_fet xtail] - 2.0}] [expr {$ya + 1.0}]  ;# nfs
rect m2 [expr {[at_fet xmtc] + 1.0}] [expr {$ya + 0.07}] [expr {[at_fet xmtr] + 0.2}] [expr {$ya + 1.0}]       ;# ntd
rect m2 [expr {[at_fet xm1leg] + 1.07}] [expr {$ya - 1.0}] [expr {[at_fet xm2leg] - 1.07}] [expr {$ya + 1.0}]  ;# nleg

# tap rings of xfollow (its p-well, nfs) and xmsw (its n-well, iref)
foreach {name side} {xfollow 1 xmsw -1} {
    set xring [expr {[at_fet $name] + $side * ($name eq "xmsw" ? 3.27 : 0.79)}]
    set yring [expr {$ya + $side * 0.5}]
    mcon [expr {$xring - 0.085}] [expr {$yring - 0.085}] [expr {$xring + 0.085}] [expr {$yring + 0.085}]
    via1 [expr {$xring - 0.13}] [expr {$yring - 0.13}] [expr {$xring + 0.13}] [expr {$yring + 0.13}]
}

# xfollow in an isolated p-well: deep n-well, its n-well ring on vdd
set xf [at_fet xfollow]
at [expr {$xf - 3.3}] [expr {$ya - 3.4}] [expr {$xf + 3.3}] [expr {$ya + 3.4}]
sky130::deep_nwell_draw
mcon [expr {$xf - 3.0}] [expr {$ya + 3.345}] [expr {$xf - 2.6}] [expr {$ya + 3.515}]
stub vdd [expr {$xf - 2.8}] [expr {$ya + 3.43}]

# tap rails under the row: vss under the nfets, vdd under the pfets in
# their n-well
set xp1 [expr {[at_fet xmpi] - 1.8}]
set xp2 [expr {[at_fet xmcs] + 1.6}]
at [expr {[at_fet xtail] - 1.6}] [expr {$yrail - 0.13}] [expr {$xp1 - 1.3}] [expr {$yrail + 0.13}]
sky130::subconn_draw
mcon [expr {[at_fet xtail] - 1.6}] [expr {$yrail - 0.13}] [expr {$xp1 - 1.3}] [expr {$yrail + 0.13}]
rect nwell $xp1 [expr {$yrail - 0.6}] $xp2 [expr {$ya + 1.9}]
at [expr {$xp1 + 0.4}] [expr {$yrail - 0.13}] [expr {$xp2 - 0.4}] [expr {$yrail + 0.13}]
paint nsc
at [expr {$xp1 + 0.28}] [expr {$yrail - 0.13}] [expr {$xp2 - 0.28}] [expr {$yrail + 0.13}]
paint nsd
mcon [expr {$xp1 + 0.4}] [expr {$yrail - 0.13}] [expr {$xp2 - 0.4}] [expr {$yrail + 0.13}]

# ----------------------------------------------------------------------------
# Bias resistors in a row under the devices
# ----------------------------------------------------------------------------
# Segments of 0.69 um lie across the row; each head climbs to its track on
# met3. tail3 goes straight up to the tail stack, the trim's vss head to
# the tap rail.


#       name     x     l    left  right
set resistors {
    xrtrim   16.93  3.5  tail3 vss
    xrvbf    29.0   9.5  nbf   vbf
    xrvbt    44.0   9.5  ntr   vbt
    xrvb     59.0   9.5  nref  vb
    xrvcas   74.0   9.5  ncas  ncf
}
foreach {name x l left right} $resistors {
    device $name sky130_fd_pr__res_high_po_0p69 $x $yb 90 [list l $l guard 0]
    set d [expr {$l / 2 + 0.9975}]                ;# head centre off the middle
    foreach {net xh} [list $left [expr {$x - $d}] $right [expr {$x + $d}]] {
        if {$net eq "vss"} {
            rect m1 [expr {$xh - 0.15}] $yb [expr {$xh + 0.15}] [expr {$yrail + 0.1}]
        } elseif {$net eq "tail3"} {
            up13 $xh $yb
            rect m3 [expr {$xh - 0.15}] $yb [expr {$xh + 0.15}] [expr {$ya + 0.5}]
            via2 [expr {$xh - 0.15}] [expr {$ya + 0.35}] [expr {$xh + 0.15}] [expr {$ya + 0.65}]
        } else {
            up13 $xh $yb
            stub $net $xh $yb m3
        }
    }
}

# ----------------------------------------------------------------------------
# Decoupling capacitors at the bottom
# ----------------------------------------------------------------------------
# Cvb as four 25 um squares, Cvbt and Cvbf as two 20.48 by 25 um plates
# each. Top plates meet on met4 over the array and climb to their tracks
# on met3; bottom plates meet on met4 under it and drop to the ring.

device xcvb  sky130_fd_pr__cap_mim_m3_1 $xcvb  $ymc 0 {w 25 l 25 nx 2 ny 2}
device xcvbt sky130_fd_pr__cap_mim_m3_1 $xcvbt $ymc 0 {w 20.48 l 25 nx 1 ny 2}
device xcvbf sky130_fd_pr__cap_mim_m3_1 $xcvbf $ymc 0 {w 20.48 l 25 nx 1 ny 2}

# top plates
rect m4 [expr {$xcvb - 15.02}] [expr {$ymt + 0.6}] [expr {$xcvb + 13.56}] [expr {$ymt + 1.2}]
foreach x [list [expr {$xcvb - 14.76}] [expr {$xcvb + 13.3}]] {
    rect m4 [expr {$x - 0.26}] [expr {$ymt - 0.5}] [expr {$x + 0.26}] [expr {$ymt + 1.2}]
}
foreach {net x} [list vb [expr {$xcvb - 4.96}] vbt [expr {$xcvbt - 0.73}] vbf [expr {$xcvbf - 0.73}]] {
    rect m4 [expr {$x - 0.3}] [expr {$ymt - 0.5}] [expr {$x + 0.3}] [expr {$ymt + 1.2}]
    via3 [expr {$x - 0.2}] [expr {$ymt + 0.6}] [expr {$x + 0.2}] [expr {$ymt + 1.0}]
    stub $net $x [expr {$ymt + 0.8}] m3
}

# bottom plates
rect m4 [expr {$xcvb - 1.12}] [expr {$ybar - 0.3}] [expr {$xcvbf + 11.17}] [expr {$ybar + 0.3}]
foreach x [list [expr {$xcvb - 0.86}] [expr {$xcvb + 27.2}] [expr {$xcvbt + 10.91}] [expr {$xcvbf + 10.91}]] {
    rect m4 [expr {$x - 0.26}] [expr {$ybar - 0.3}] [expr {$x + 0.26}] [expr {$ymb + 0.5}]
}

# ----------------------------------------------------------------------------
# Channel tracks, guard ring and ports
# ----------------------------------------------------------------------------

set ports  {vb vcas vbt vbf ncas iref pd vdd}
foreach net $tracks {
    set xs1 [tcl::mathfunc::min {*}[dict get $reach $net]]
    set xs2 [tcl::mathfunc::max {*}[dict get $reach $net]]
    if {$net in $ports} { set xs2 [expr {$xright - 0.8}] }
    set y [dict get $ytrack $net]
    rect m2 [expr {$xs1 - 0.15}] [expr {$y - 0.15}] [expr {$xs2 + 0.15}] [expr {$y + 0.15}]
    if {$net in $ports} { pin $net metal2 [expr {$xright - 1.0}] $y }
}

# vss links to the ring: stack tap, row rail, capacitor bottom plates
rect m1 0.6 [expr {$ytap - 0.2}] 4.6 [expr {$ytap + 0.2}]
set xrl [expr {[at_fet xtail] - 1.5}]
via1 [expr {$xrl - 0.15}] [expr {$yrail - 0.15}] [expr {$xrl + 0.15}] [expr {$yrail + 0.15}]
rect m2 0.45 [expr {$yrail - 0.15}] [expr {$xrl + 0.15}] [expr {$yrail + 0.15}]
via1 0.45 [expr {$yrail - 0.15}] 0.75 [expr {$yrail + 0.15}]
foreach x [list 35.0 55.0 75.0 100.0] {
    via3 [expr {$x - 0.2}] [expr {$ybar - 0.2}] [expr {$x + 0.2}] [expr {$ybar + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ybar + 0.2}]
    up13 $x $ybot
}

# ports of the signal path
pin rfin  metal4 [expr {$xcin - 15.67}] $ymim
# gate1 fed at the middle of its bus, where g1 meets it through the top
# level's gate-resistance estimate: a quarter of the bus resistance of a
# feed at the end
pin g1    metal4 [expr {$xcin + 13.0}]  [expr {$ymim - 13.5}]
pin gate1 metal4 [gx 73] [expr {$ym1 - 0.8}]
pin d2    metal4 [expr {$xcf + 15.67}]  $ymim
pin vss   metal2 1.0 [expr {$ym1 - 1.2}]

select top cell
gds write $outdir/lna_core.gds
quit -noprompt
