# ----------------------------------------------------------------------------
# lna_core.tcl : Magic layout of input stage, feedback and bias
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# Writes build/layout/lna_core.gds. Every device comes from the kit's
# generators; wires are boxes at explicit coordinates, in um, with the core's
# lower left corner at 0 0. Between the blocks horizontal wires run on
# met2 and vertical ones on met1 or met3. It also writes
# build/layout/lna_core.plates, the DC plates for the layout test.
#
# Counts that the drawing is meant to give, for the resistance estimates
# of the top level (cuts as the kit's cut arrays fill the drawn areas):
#   M1 gate network, net gate1
#     gate fingers                 140 of 2 um, L 0.15, contacted at both
#                                  ends (4 dummies more, on m1src)
#     licon cuts a finger end      2, stacked along the finger in a head of
#                                  0.27 um: 560 in all. The second cut lies
#                                  behind about 0.3 um of head poly (some
#                                  40 to 60 ohm), so a pair acts as about
#                                  1.8 cuts.
#     mcon                         560, two over each finger end
#     via1                         578: 261 along each bus, 28 in each side
#                                  of the ring
#     via2                         208: 203 from the bottom bus to the
#                                  gate1 plate, 5 at the middle strap
#     via3                         817: 812 in the gate1 plate, 5 at the
#                                  middle strap
#     bus and plate                gate1 plate of met3 and met4, 81.56 by
#                                  2.0 um (40.8 squares), fed at its left
#                                  end; top bus of met1 (0.62 um) and
#                                  met2 (0.40 um), 81.56 um long, fed at
#                                  both ends and its middle. Referred to
#                                  the whole gate current 0.32 ohm in the
#                                  plate and 0.21 ohm in the top bus for
#                                  the top ends.
#   g1 route, Cin's plate (net gsum) to pin g1
#     Cin's plate                  met4, 29.6 um square, from Rf's joint at
#                                  the middle of its right edge to 3.2 um
#                                  of its bottom edge at the left corner
#     side run                     met3 and met4, 4.12 um wide, 10.1 um from
#                                  its head to the gate1 plate's left end
#                                  (2.5 squares each)
#   M1 sources, net m1src
#     licon                        426, six on each of 71 source strips
#     mcon                         213, three a strip
#     via1                         142, two a strip
#     via2                         195, met2 strip to met3 strip
#     via3                         187, met3 strip to the met4 plate
#     plate                        met4, 78.96 by 2.68 um, 29.5 squares
#                                  end to end, pin m1src at both ends
#   Reference ground, net refgnd (xm1r's one source strip, two fingers)
#     licon 6, mcon 5, via1 2, via2 2, via3 3
#     strap                        met3 riser 4.5 um of 0.6 um (7.5 squares)
#                                  and met4 strap 19.4 um of 1.6 um (12.1
#                                  squares) to pin refgnd: 19.6 squares

set outdir build/layout
file mkdir $outdir
units internal
snap internal
cellname create lna_core
load lna_core

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source layout/draw.tcl

# met1 to met3 at a point, as a stack of via1 and via2
proc up13 {x y} {
    via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Bands from the bottom up: decoupling capacitors, bias resistors, bias
# devices over their tap rail, the wiring channel, the pfet array, the
# input stack, and Cin, Rf and Cf at the top. Values are centre lines in um.

set tracks {vdd nbf ntr ncas npg vcas nref refgnd pdb pd iref ncf vb vbt vbf}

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
set ym1    [expr {$yr1 + 14.36}]                  ;# M1 row, 10 um over the n-well
set ym2    [expr {$ym1 + 4.0}]                    ;# M2 row
set ymim   [expr {$ym2 + 19.6}]                   ;# Cin and Cf centre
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
# Input stack: M1 row under the M2 row, the mirror reference at the right end
# ----------------------------------------------------------------------------
# The M1 row is one generator cell of 144 fingers of 2 um: a dummy pair, M1
# (140) and a dummy pair, strips k = 0..144. Even strips and the two dummy
# middles (k = 1, 143) are m1src, the other odd strips nc; the dummies'
# gates sit on m1src. The generator draws the diffusion, the poly and one
# column of six licon a strip; every other contact is drawn here.
#
# Gate: each finger ends in a poly head at both ends, 0.27 um wide, with
# two licon cuts stacked along the finger, an li pad and two mcon over
# them. A met1 bus (0.62 um) runs over each row of heads, a narrower met2
# bus beside it is kept 0.58 um off the strips' met2, and a via1 array
# joins them along the whole row; at the row's ends met1 and met2 verticals
# close the buses into a ring. The bottom met2 bus reaches down to a via2
# array under a gate1 plate of met3 and met4 (2 um) joined by a via3
# array, which runs the whole row 1.1 um below the source plate and carries
# pin gate1 at its left end, g1 beside it. From the plate a met4 strap climbs
# at the row's middle, through a gap in the source plate, to the top bus,
# which is thus fed at both ends and at its middle.
#
# Sources: three mcon and two via1 a strip on its lower half, with the
# strip's met1 narrow and only there, so that it stays clear of the gate
# poly beside it; a met2 strip along the row, a via2 array to a met3 strip,
# a via3 array to the m1src plate on met4 (2.68 um, over the row), which
# carries pin m1src at both ends. Its gap at the middle carries no current:
# each half returns to its own end.
# Drains: the same on the upper half, to a met2 strip and a via2 array to
# a met3 strip, which meets the M2 sources' met3 strip through eighteen
# met3 straps over the top gate bus. M2 (140 fingers over M1's) has its
# gate contacts at the top only, on vcas; its drains climb through a via2
# array to the d2 plate on met3.
#
# The reference xm1r (2 fingers, drain, source, drain) stands apart from
# the row's right end under xm2r; its one source strip serves both
# fingers, as each inner strip of M1 does. Its source, refgnd, climbs on
# met3 to a met4 strap that ends in pin refgnd beside the m1src plate.
# The plate is fed along its whole length and tapped at both ends, so its
# drop along it is v(x) = i r x (L - x) / 2 for a current i a unit length
# and r a unit length; its mean is i r L^2 / 12, which v(x) equals at
# x / L = (1 - sqrt(1/3)) / 2 = 0.211. Pin refgnd stands there, 21 % of
# the plate's length from its right end, where the top level joins it to
# the plate's mean drop through its estimate. No metal joins m1src, refgnd
# and vss in the cell, and neither m1src nor refgnd has a substrate tap.
#
# A p-tap ring on vss encloses M1, M2 and the reference, tied along its
# whole length by mcon to a met1 ring and by via1 to a met2 ring.

set pitch  0.54
set xs     46.0                                   ;# M1 row centre, strip 72

proc sx {k} { global xs pitch; expr {$xs + ($k - 72) * $pitch} }
proc gx {i} { global xs pitch; expr {$xs + ($i - 71.5) * $pitch} }

# strip contacts, with met1 kept narrow (0.26 um) so that it stays clear of
# the gate poly beside it: met1 encloses along the strip only
proc smcon {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint mcon
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}
proc svia1 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint via1
    rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect m2 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
}

set xm0    [sx 0]
set xm144  [sx 144]
set rowfet {w 2 l 0.15 guard 0 min_allc 0 min_effl 0.25 viagate 0 viadrn 0 viasrc 0}
device xm1 sky130_fd_pr__nfet_01v8 $xs $ym1 0 [concat $rowfet {nf 144 topc 0 botc 0}]

# strip contacts: six mcon over the li strip, via1 on one half
proc m1net {k} {
    if {$k % 2 == 0 || $k == 1 || $k == 143} { return m1src }
    return nc
}
for {set k 0} {$k <= 144} {incr k} {
    set x [sx $k]
    if {[m1net $k] eq "m1src"} {
        smcon [expr {$x - 0.085}] [expr {$ym1 - 0.98}] [expr {$x + 0.085}] [expr {$ym1 - 0.08}]
        svia1 [expr {$x - 0.13}] [expr {$ym1 - 0.82}] [expr {$x + 0.13}] [expr {$ym1 - 0.13}]
    } else {
        smcon [expr {$x - 0.085}] [expr {$ym1 + 0.08}] [expr {$x + 0.085}] [expr {$ym1 + 0.98}]
        svia1 [expr {$x - 0.13}] [expr {$ym1 + 0.13}] [expr {$x + 0.13}] [expr {$ym1 + 0.82}]
    }
}

# gate heads, both ends of every finger; side +1 top, -1 bottom
foreach side {1 -1} {
    set ya1 [expr {$ym1 + $side * 1.27}]
    set ya2 [expr {$ym1 + $side * 1.80}]
    set yp1 [expr {$ym1 + $side * 1.11}]
    set yp2 [expr {$ym1 + $side * 1.88}]
    for {set i 0} {$i < 144} {incr i} {
        set x [gx $i]
        rect poly [expr {$x - 0.135}] [expr {min($yp1, $yp2)}] [expr {$x + 0.135}] [expr {max($yp1, $yp2)}]
        at [expr {$x - 0.085}] [expr {min($ya1, $ya2)}] [expr {$x + 0.085}] [expr {max($ya1, $ya2)}]
        paint pc
        if {$i >= 2 && $i <= 141} { paint mcon }
    }
    # li bars: M1's on gate1; each dummy pair's tied to its middle strip
    for {set i 2} {$i <= 141} {incr i} {
        rect li [expr {[gx $i] - 0.085}] [expr {min($ya1, $ya2) - 0.08}] [expr {[gx $i] + 0.085}] [expr {max($ya1, $ya2) + 0.08}]
    }
    foreach {i k} {0 1 142 143} {
        rect li [expr {[gx $i] - 0.165}] [expr {min($ya1, $ya2)}] [expr {[gx [expr {$i + 1}]] + 0.165}] [expr {max($ya1, $ya2)}]
        rect li [expr {[sx $k] - 0.085}] [expr {min($ym1 + $side * 0.9, $ya1)}] [expr {[sx $k] + 0.085}] [expr {max($ym1 + $side * 0.9, $ya1)}]
    }
    # met1 bus over the heads, a met2 bus over its outer half kept clear of
    # the strips' met2, a via1 array along their overlap
    set yb1 [expr {$ym1 + $side * 1.24}]
    set yb2 [expr {$ym1 + $side * 1.86}]
    set yb3 [expr {$ym1 + $side * 1.46}]
    rect m1 [expr {$xm0 - 1.9}] [expr {min($yb1, $yb2)}] [expr {$xm144 + 1.9}] [expr {max($yb1, $yb2)}]
    avia1 [expr {$xm0 - 1.84}] [expr {min($yb3, $yb2) + 0.06}] [expr {$xm144 + 1.84}] [expr {max($yb3, $yb2) - 0.06}]
}
# ring sides: met1 and met2 verticals at both ends of the row
foreach {ax bx} [list [expr {$xm0 - 1.84}] [expr {$xm0 - 0.46}] [expr {$xm144 + 0.46}] [expr {$xm144 + 1.84}]] {
    avia1 $ax [expr {$ym1 - 1.80}] $bx [expr {$ym1 + 1.80}]
}

# the bottom met2 bus reaches down to the gate1 plate's via2 array
rect m2 [expr {$xm0 - 1.9}] [expr {$ym1 - 2.60}] [expr {$xm144 + 1.9}] [expr {$ym1 - 1.46}]

# gate1 plate under the bottom bus: via2 array from the bus, met3 and met4
# joined by a via3 array
set xg1a [expr {$xm0 - 1.9}]
set xg1b [expr {$xm144 + 1.9}]
set yg1a [expr {$ym1 - 4.0}]
set yg1b [expr {$ym1 - 2.0}]
avia2 [expr {$xg1a + 0.06}] [expr {$ym1 - 2.54}] [expr {$xg1b - 0.06}] [expr {$yg1b - 0.06}]
rect m3 $xg1a $yg1a $xg1b $yg1b
avia3 [expr {$xg1a + 0.06}] [expr {$yg1a + 0.06}] [expr {$xg1b - 0.06}] [expr {$yg1b - 0.06}]

# m1src: met2 strip, via2 array to a met3 strip, via3 array to the met4
# plate
rect m2 [expr {$xm0 - 0.25}] [expr {$ym1 - 0.88}] [expr {$xm144 + 0.25}] [expr {$ym1 - 0.07}]
avia2 [expr {$xm0 - 0.19}] [expr {$ym1 - 0.82}] [expr {$xm144 + 0.19}] [expr {$ym1 - 0.21}]
set xsa [expr {$xm0 - 0.6}]
set xsb [expr {$xm144 + 0.6}]
set ysa [expr {$ym1 - 0.88}]
set ysb [expr {$ym1 + 1.8}]
# The plate leaves a gap at the row's middle, where no source current
# crosses it, for a met4 strap of gate1 from the gate1 plate to the top
# bus: the top bus is then fed at its middle as well as at its ends. The
# met3 strip below joins the two halves.
set xgs1 [expr {$xs - 1.6}]
set xgs2 [expr {$xs + 0.5}]
rect m4 $xsa $ysa [expr {$xgs1 - 0.3}] $ysb
rect m4 [expr {$xgs2 + 0.3}] $ysa $xsb $ysb
avia3 [expr {$xm0 - 0.19}] [expr {$ym1 - 0.82}] [expr {$xgs1 - 0.36}] [expr {$ym1 - 0.21}]
avia3 [expr {$xgs2 + 0.36}] [expr {$ym1 - 0.82}] [expr {$xm144 + 0.19}] [expr {$ym1 - 0.21}]
rect m4 $xgs1 [expr {$ym1 - 2.1}] $xgs2 [expr {$ym1 + 1.92}]
avia2 [expr {$xgs1 + 0.06}] [expr {$ym1 + 1.52}] [expr {$xgs2 - 0.06}] [expr {$ym1 + 1.80}]
avia3 [expr {$xgs1 + 0.06}] [expr {$ym1 + 1.50}] [expr {$xgs2 - 0.06}] [expr {$ym1 + 1.82}]

# nc: M1's drain strip on met2, via2 array up to the nc plate on met3
rect m2 [expr {[sx 3] - 0.25}] [expr {$ym1 + 0.07}] [expr {[sx 141] + 0.25}] [expr {$ym1 + 0.88}]
avia2 [expr {[sx 3] - 0.19}] [expr {$ym1 + 0.31}] [expr {[sx 141] + 0.19}] [expr {$ym1 + 0.82}]

# M2 row, 140 fingers over M1's; top-only gate contacts lower the diffusion
# 0.155 um off the cell origin. M2's strip j is M1's strip j + 2.
set m2fet {w 2 l 0.15 guard 0 min_allc 0 min_effl 0.25 viagate 0 viadrn 0 viasrc 0 botc 0}
device xm2 sky130_fd_pr__nfet_01v8 [gx 71.5] [expr {$ym2 + 0.155}] 0 [concat $m2fet {nf 140}]
for {set k 2} {$k <= 142} {incr k} {
    set x [sx $k]
    if {$k % 2 == 0} {
        smcon [expr {$x - 0.085}] [expr {$ym2 - 1.0}] [expr {$x + 0.085}] [expr {$ym2 - 0.08}]
        svia1 [expr {$x - 0.13}] [expr {$ym2 - 1.0}] [expr {$x + 0.13}] [expr {$ym2 - 0.13}]
    } else {
        smcon [expr {$x - 0.085}] [expr {$ym2 + 0.08}] [expr {$x + 0.085}] [expr {$ym2 + 0.9}]
        svia1 [expr {$x - 0.13}] [expr {$ym2 + 0.13}] [expr {$x + 0.13}] [expr {$ym2 + 0.9}]
    }
}
# nc: M2's source strip, via2 array, and the nc plate on met3 from M1's
# drains over the top gate bus
rect m2 [expr {[sx 2] - 0.25}] [expr {$ym2 - 1.06}] [expr {[sx 142] + 0.25}] [expr {$ym2 - 0.07}]
avia2 [expr {[sx 2] - 0.19}] [expr {$ym2 - 1.0}] [expr {[sx 142] + 0.19}] [expr {$ym2 - 0.31}]
set xnca [expr {[sx 2] - 0.25}]
set xncb [expr {[sx 142] + 0.25}]
rect m3 $xnca [expr {$ym1 + 0.25}] $xncb [expr {$ym1 + 0.88}]
rect m3 $xnca [expr {$ym2 - 1.15}] $xncb [expr {$ym2 - 0.25}]
for {set k 3} {$k <= 141} {incr k 8} {
    rect m3 [expr {[sx $k] - 0.5}] [expr {$ym1 + 0.88}] [expr {[sx $k] + 0.5}] [expr {$ym2 - 1.15}]
}
# d2: M2's drain strip, via2 array, and the d2 plate on met3 (below)
rect m2 [expr {[sx 3] - 0.25}] [expr {$ym2 + 0.07}] [expr {[sx 141] + 0.25}] [expr {$ym2 + 0.96}]
avia2 [expr {[sx 3] - 0.19}] [expr {$ym2 + 0.21}] [expr {[sx 141] + 0.19}] [expr {$ym2 + 0.90}]

# Reference: xm1r under xm2r, 3.3 um off the row's last strip
set xr0  [expr {$xm144 + 3.3}]
set refs {w 2 l 0.15 guard 0 min_allc 0 min_effl 0.25 viagate 0 viadrn 0 viasrc 0 nf 2}
device xm1r sky130_fd_pr__nfet_01v8 $xr0 $ym1 0 $refs
device xm2r sky130_fd_pr__nfet_01v8 $xr0 [expr {$ym2 + 0.155}] 0 [concat $refs {botc 0}]
foreach j {-1 0 1} {
    set x [expr {$xr0 + $j * $pitch}]
    amcon [expr {$x - 0.085}] [expr {$ym1 - 0.9}] [expr {$x + 0.085}] [expr {$ym1 + 0.9}]
    amcon [expr {$x - 0.085}] [expr {$ym2 - 1.0}] [expr {$x + 0.085}] [expr {$ym2 + 0.9}]
    if {$j == 0} {
        avia1 [expr {$x - 0.13}] [expr {$ym1 - 0.9}] [expr {$x + 0.13}] [expr {$ym1 - 0.13}]   ;# refgnd
        avia1 [expr {$x - 0.13}] [expr {$ym2 + 0.13}] [expr {$x + 0.13}] [expr {$ym2 + 0.9}]   ;# nref
    } else {
        avia1 [expr {$x - 0.13}] [expr {$ym1 + 0.13}] [expr {$x + 0.13}] [expr {$ym1 + 0.9}]   ;# nrc
        avia1 [expr {$x - 0.13}] [expr {$ym2 - 1.0}] [expr {$x + 0.13}] [expr {$ym2 - 0.13}]   ;# nrc
    }
}
# nrc: one met2 plate between the two
rect m2 [expr {$xr0 - $pitch - 0.25}] [expr {$ym1 + 0.07}] [expr {$xr0 + $pitch + 0.25}] [expr {$ym2 - 0.07}]

# nref: xm1r's gate bars at both ends to a met1 strap on the right, xm2r's
# drain down onto it on met2, then on met3 to its channel stub
set xnref [expr {$xr0 + 1.3}]
foreach y [list [expr {$ym1 + 1.19}] [expr {$ym1 - 1.36}]] {
    mcon [expr {$xr0 - 0.435}] $y [expr {$xr0 + 0.435}] [expr {$y + 0.17}]
    rect m1 [expr {$xr0 - 0.4}] [expr {$y - 0.03}] [expr {$xnref + 0.15}] [expr {$y + 0.2}]
}
rect m1 [expr {$xnref - 0.15}] [expr {$ym1 - 1.45}] [expr {$xnref + 0.15}] [expr {$ym1 + 1.39}]
rect m2 [expr {$xr0 - 0.2}] [expr {$ym2 + 0.07}] [expr {$xnref + 0.15}] [expr {$ym2 + 0.96}]
rect m2 [expr {$xnref - 0.15}] [expr {$ym1 + 1.1}] [expr {$xnref + 0.15}] [expr {$ym2 + 0.96}]
via1 [expr {$xnref - 0.15}] [expr {$ym1 + 1.125}] [expr {$xnref + 0.15}] [expr {$ym1 + 1.425}]
up13 $xnref [expr {$ym1 - 1.275}]
set xnrefs 93.9                                   ;# its channel stub
rect m3 [expr {$xnref - 0.15}] [expr {$ym1 - 1.425}] [expr {$xnrefs + 0.15}] [expr {$ym1 - 1.125}]

# vcas: M2's and xm2r's gate bar to the right, up to met3 and across to its
# channel stub
set xvi   [expr {$xnref + 0.8}]
set xvcas 94.8
mcon [expr {[gx 2] - 0.165}] [expr {$ym2 + 1.19}] [expr {$xr0 + 0.435}] [expr {$ym2 + 1.36}]
rect m1 [expr {[gx 2] - 0.2}] [expr {$ym2 + 1.16}] [expr {$xvi + 0.15}] [expr {$ym2 + 1.39}]
up13 $xvi [expr {$ym2 + 1.275}]
rect m3 [expr {$xvi - 0.15}] [expr {$ym2 + 1.125}] [expr {$xvcas + 0.15}] [expr {$ym2 + 1.425}]

# refgnd: the source strip through via2 to a met3 riser, up to the met4
# strap and down to its channel stub
set xrefs 93.0
rect m2 [expr {$xr0 - 0.2}] [expr {$ym1 - 0.96}] [expr {$xr0 + 0.2}] [expr {$ym1 - 0.07}]
avia2 [expr {$xr0 - 0.14}] [expr {$ym1 - 0.9}] [expr {$xr0 + 0.14}] [expr {$ym1 - 0.13}]
rect m3 [expr {$xr0 - 0.3}] [expr {$ym1 - 2.35}] [expr {$xr0 + 0.3}] [expr {$ym1 + 4.8}]
rect m3 [expr {$xr0 - 0.2}] [expr {$ym1 - 2.35}] [expr {$xrefs + 0.15}] [expr {$ym1 - 2.05}]
set yrs1  [expr {$ym1 + 3.2}]
set yrs2  [expr {$ym1 + 4.8}]
set xrpin [expr {$xsb - 0.2113 * ($xsb - $xsa)}]  ;# the plate's mean drop
avia3 [expr {$xr0 - 0.24}] [expr {$yrs1 + 0.2}] [expr {$xr0 + 0.24}] [expr {$yrs2 - 0.2}]
rect m4 [expr {$xrpin - 0.5}] $yrs1 [expr {$xr0 + 0.4}] $yrs2

# p-tap guard ring on vss around the stack: li and p+ tap under mcon strips
# along every side, a met1 ring over them, via1 strips to a met2 ring
set grx1 [expr {$xm0 - 3.0}]
set grx2 [expr {$xvi + 1.0}]
set gry1 [expr {$ym1 - 7.0}]
set gry2 [expr {$ym2 + 2.2}]
foreach {ax ay bx by} [list $grx1 $gry1 $grx2 $gry1  $grx1 $gry2 $grx2 $gry2 \
        $grx1 $gry1 $grx1 $gry2  $grx2 $gry1 $grx2 $gry2] {
    tapside $ax $ay $bx $by
    rect m1 [expr {$ax - 0.4}] [expr {$ay - 0.4}] [expr {$bx + 0.4}] [expr {$by + 0.4}]
    avia1 [expr {$ax - 0.34}] [expr {$ay - 0.34}] [expr {$bx + 0.34}] [expr {$by + 0.34}]
}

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

# d2: a met3 plate over the M2 drains (2.85 um, for the drains left of the
# tab), a tab from it up to Cf's bottom plate, and a met4 pad on a via3
# array right of Cf for the pin, so that the core current reaches the
# bottom plate through many cuts
set tab1 [expr {$xcf - 15.0}]
set tab2 [expr {[sx 141] + 0.25}]
set yd2a [expr {$ym2 + 0.15}]
set yd2b [expr {$ym2 + 3.0}]
rect m3 [expr {[sx 3] - 0.25}] $yd2a $tab2 $yd2b
rect m3 $tab1 $yd2a $tab2 [expr {$ymim - 15.0}]
set xd2a [expr {$xcf + 16.0}]
set xd2b [expr {$xcf + 19.6}]
rect m3 [expr {$xcf + 15.5}] [expr {$ymim - 10.0}] $xd2b [expr {$ymim + 10.0}]
avia3 [expr {$xd2a + 0.06}] [expr {$ymim - 9.94}] [expr {$xd2b - 0.06}] [expr {$ymim + 9.94}]
rect m4 [expr {$xcf + 15.5}] [expr {$ymim - 10.0}] $xd2b [expr {$ymim + 10.0}]

# g1: from under Cin's top plate down the core's left side to the gate1
# plate's left end, where pin g1 stands beside pin gate1, as met3 and met4
# joined by via3 arrays, as wide as the space left of the stack allows. A
# gap keeps the route off Cin's plate (gsum) and another off the gate1
# plate: the top level joins each pair across its gap, the first through
# the route's estimate, the second through the gate network's.
set xrtl 0.7                                      ;# left edge
set xrtr [expr {$xg1a - 0.4}]                     ;# side run, right edge
set xrth 7.55                                     ;# head, right edge
set yrtb [expr {$ym1 - 4.2}]                      ;# under the gate1 plate
set yrtt [expr {$ymim - 15.205}]                  ;# head's top, 0.4 um under Cin's plate
set yrt3 [expr {$ymim - 16.36}]                   ;# met3's top, 1.34 um under Cin's capm
rect m3 $xrtl $yrtb $xrtr $yrt3
rect m4 $xrtl $yrtb $xrtr [expr {$yrtt - 0.335}]  ;# clear of rfin's strip
rect m3 $xrtr [expr {$ym1 + 0.25}] $xrth $yrt3
rect m4 3.4 [expr {$ym1 + 2.2}] $xrth $yrtt
avia3 [expr {$xrtl + 0.06}] [expr {$yrtb + 0.06}] [expr {$xrtr - 0.06}] [expr {$yrt3 - 0.06}]
avia3 [expr {$xrtr + 0.06}] [expr {$ym1 + 2.26}] [expr {$xrth - 0.06}] [expr {$yrt3 - 0.06}]

# ----------------------------------------------------------------------------
# Pfet mirror array under the stack
# ----------------------------------------------------------------------------
# Eight rows in one nwell on vdd, all gates on npg. Each row is one
# generator cell. The cascodes xmp1c and xmp3c take the top and bottom
# rows; between them the four legs xmp1 (npd), xmp3 (ntc), xmp4 (nbf) and
# xmp2 (ncas), L = 0.5 um, lie interleaved in six rows of four segments
# with a common centroid: the segment of a leg in row b and quarter c has
# its twin in row 7 - b, quarter 5 - c. Each leg has six segments of 24
# fingers, xmp2 two of 21 at the ends of the outer rows. Sources join on a
# met2 bar over the lower half of a row, from the vdd spine at the left to
# the one at the right; a segment's drains on a met2 piece over the upper
# half. Over each quarter a met3 line for each leg drops a via2 onto that
# leg's pieces and climbs over the n-tap ring to the leg's met2 collector
# above the array, which reaches its spine. npg runs on met1 between the
# rows, down a strap at the left end.

set xa       46.0                                 ;# array centre
set rowpitch 3.2
set xnpg     6.75                                 ;# npg strap
set xspine   [dict create vdd 2.2 npd 3.2 nbf 4.2 vddr 88.5 ntc 89.5 ntr 90.5 ncas 91.5]

#        row  L     nf   source drain
set rows {
    1    0.15  144  npd    npg
    8    0.15  144  ntc    ntr
}

#        row  segments (leg, fingers), left to right          offset
set legs {
    2    {npd 24 ntc 24 nbf 24 ncas 21}                       0
    3    {nbf 24 ncas 24 npd 24 ntc 24}                       0
    4    {ntc 24 npd 24 ncas 24 nbf 24}                       0
    5    {nbf 24 ncas 24 npd 24 ntc 24}                       0
    6    {ntc 24 npd 24 ncas 24 nbf 24}                       0
    7    {ncas 21 nbf 24 ntc 24 npd 24}                       3
}
set legidx [dict create npd 0 ntc 1 nbf 2 ncas 3]
set plegs  0.79
set xlegs  [expr {$xa - 48 * $plegs}]             ;# strip 0 of a full row
proc legline {leg c} {
    global xlegs plegs legidx
    expr {$xlegs + 24 * $c * $plegs + 3.0 + 4.0 * [dict get $legidx $leg]}
}
proc collector {leg} {
    global yr1 legidx
    expr {$yr1 + 2.8 + 0.6 * [dict get $legidx $leg]}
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

# npg band over a row's top pads up to the next row, and its strip vias:
# sources (parity par) on the lower half, drains on the upper
proc rowmetal {r y x0 nf p par} {
    global xnpg rowpitch
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        if {$k % 2 != $par} { set y1 [expr {$y + 0.2}] } else { set y1 [expr {$y - 0.85}] }
        via1 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] [expr {$y1 + 0.65}]
    }
    set x1 [expr {$x0 + $nf * $p}]
    set top [expr {$r == 1 ? $y + 1.435 : $y + $rowpitch - 1.205}]
    rect m1 [expr {$xnpg - 0.15}] [expr {$y + 1.205}] $x1 $top
    if {$r == 8} { rect m1 [expr {$xnpg - 0.15}] [expr {$y - 1.435}] $x1 [expr {$y - 1.205}] }
}

# cascode rows
foreach {r l nf src drn} $rows {
    set y  [expr {$yr1 - ($r - 1) * $rowpitch}]
    set p  0.48
    set x0 [expr {$xa - $nf / 2.0 * $p}]            ;# strip 0
    set x1 [expr {$xa + $nf / 2.0 * $p}]            ;# last strip
    device xp$r sky130_fd_pr__pfet_01v8 $xa $y 0 [list w 2 l $l nf $nf guard 0]
    rowmetal $r $y $x0 $nf $p 0
    set xe [barend $src [expr {$y - 0.5}]]
    rect m2 [expr {min($xe, $x0) - 0.2}] [expr {$y - 1.0}] [expr {max($xe, $x1) + 0.2}] [expr {$y - 0.07}]
    set xe [barend $drn [expr {$y + 0.5}]]
    rect m2 [expr {min($xe, $x0) - 0.2}] [expr {$y + 0.07}] [expr {max($xe, $x1) + 0.2}] [expr {$y + 1.0}]
}

# leg rows
set lows [dict create]
foreach {r segs off} $legs {
    set y  [expr {$yr1 - ($r - 1) * $rowpitch}]
    set p  $plegs
    set nf 0
    foreach {leg n} $segs { incr nf $n }
    set x0 [expr {$xlegs + $off * $p}]
    device xp$r sky130_fd_pr__pfet_01v8 [expr {$x0 + $nf / 2.0 * $p}] $y 0 \
        [list w 2 l 0.5 nf $nf guard 0]
    # a segment boundary is a source strip
    set par [expr {[lindex $segs 1] % 2}]
    rowmetal $r $y $x0 $nf $p $par
    set xl [barend vdd  [expr {$y - 0.5}]]
    set xr [barend vddr [expr {$y - 0.5}]]
    rect m2 [expr {$xl - 0.2}] [expr {$y - 1.0}] [expr {$xr + 0.2}] [expr {$y - 0.07}]
    set k0 0
    set c  0
    foreach {leg n} $segs {
        set k1 [expr {$k0 + $n}]
        set d0 [expr {$k0 % 2 == $par ? $k0 + 1 : $k0}]
        set d1 [expr {$k1 % 2 == $par ? $k1 - 1 : $k1}]
        rect m2 [expr {$x0 + $d0 * $p - 0.2}] [expr {$y + 0.07}] [expr {$x0 + $d1 * $p + 0.2}] [expr {$y + 1.0}]
        set xv [legline $leg $c]
        via2 [expr {$xv - 0.15}] [expr {$y + 0.4}] [expr {$xv + 0.15}] [expr {$y + 0.7}]
        set key "$leg $c"
        if {![dict exists $lows $key] || [dict get $lows $key] > $y} { dict set lows $key $y }
        set k0 $k1
        incr c
    }
}
rect m1 [expr {$xnpg - 0.15}] [expr {$yr8 - 1.65}] [expr {$xnpg + 0.15}] [expr {$yr1 + 1.435}]

# leg lines up to the collectors, and the collectors to their spines:
# npd and ntc on to the cascode rows' source bars, nbf and ncas down to
# the channel
dict for {key ylow} $lows {
    lassign $key leg c
    set xv [legline $leg $c]
    set yc [collector $leg]
    rect m3 [expr {$xv - 0.2}] [expr {$ylow + 0.3}] [expr {$xv + 0.2}] [expr {$yc + 0.2}]
    via2 [expr {$xv - 0.15}] [expr {$yc - 0.15}] [expr {$xv + 0.15}] [expr {$yc + 0.15}]
}
foreach leg {npd ntc nbf ncas} {
    set yc [collector $leg]
    set xsp [dict get $xspine $leg]
    set xls {}
    for {set c 0} {$c < 4} {incr c} { lappend xls [legline $leg $c] }
    lappend xls $xsp
    rect m2 [expr {[tcl::mathfunc::min {*}$xls] - 0.2}] [expr {$yc - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xls] + 0.2}] [expr {$yc + 0.15}]
    via2 [expr {$xsp - 0.15}] [expr {$yc - 0.15}] [expr {$xsp + 0.15}] [expr {$yc + 0.15}]
}
foreach {leg bottom} [list npd [expr {$yr1 - 0.5}] ntc [expr {$yr8 - 0.5}]] {
    set x [dict get $xspine $leg]
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {[collector $leg] + 0.2}]
}

# nwell and its n-tap ring: mcon strips along every side under a met1
# ring, tied by via1 to each vdd source bar where it crosses the ring
set nwx1 5.6
set nwx2 85.3
set nwy1 [expr {$yr8 - 2.0}]
set nwy2 [expr {$yr1 + 2.0}]
at $nwx1 $nwy1 $nwx2 $nwy2
sky130::nwell_draw
foreach {ax ay bx by} [list $nwx1 $nwy1 $nwx2 $nwy1  $nwx1 $nwy2 $nwx2 $nwy2 \
        $nwx1 $nwy1 $nwx1 $nwy2  $nwx2 $nwy1 $nwx2 $nwy2] {
    set h [expr {$ay == $by}]
    amcon [expr {$ax - ($h ? -0.3 : 0.085)}] [expr {$ay - ($h ? 0.085 : -0.3)}] \
          [expr {$bx + ($h ? -0.3 : 0.085)}] [expr {$by + ($h ? 0.085 : -0.3)}]
    rect m1 [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
}
foreach {r segs off} $legs {
    set y [expr {$yr1 - ($r - 1) * $rowpitch}]
    foreach x [list $nwx1 $nwx2] {
        avia1 [expr {$x - 0.13}] [expr {$y - 0.9}] [expr {$x + 0.13}] [expr {$y - 0.2}]
    }
}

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
        nbf  [collector nbf] \
        ntr  [expr {$yr8 + 0.5}] \
        ncas [collector ncas]] {
    set track [expr {$net eq "vddr" ? "vdd" : $net}]
    stub $track [dict get $xspine $net] $top m3
}
up13 $xnpg [expr {$yr8 - 1.5}]
stub npg    $xnpg   [expr {$yr8 - 1.5}] m3
stub nref   $xnrefs [expr {$ym1 - 1.275}] m3
stub vcas   $xvcas  [expr {$ym2 + 1.275}] m3
stub refgnd $xrefs  [expr {$ym1 - 2.2}] m3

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
    xm1leg   n  25.0  2   0.15  1   refgnd nleg nref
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
    xmcsn    n  70.6  2   0.15  1   ncf   vcas  pdb
    xmsw     p  77.0  2   0.15  10  iref  nref  pd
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

# substrate tap beside xmcsn, which stands apart from the vss rail
at [expr {[at_fet xmcsn] - 0.5}] [expr {$yrail - 0.13}] [expr {[at_fet xmcsn] + 0.5}] [expr {$yrail + 0.13}]
sky130::subconn_draw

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

# the vdd track, which feeds the pfet legs, widened to 0.6 um
set yv [dict get $ytrack vdd]
rect m2 [tcl::mathfunc::min {*}[dict get $reach vdd]] $yv [expr {$xright - 0.8}] [expr {$yv + 0.45}]

# vss links to the ring: the stack's guard ring, row rail, capacitor
# bottom plates
set yvss [expr {$ym1 - 3.0}]
rect m2 0.45 [expr {$yvss - 0.3}] [expr {$grx1 + 0.4}] [expr {$yvss + 0.3}]
avia1 0.47 [expr {$yvss - 0.24}] 0.73 [expr {$yvss + 0.24}]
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
# gate1 at the left end of its plate, g1 beside it: the top level joins
# them through the gate network's estimate
pin gate1 metal4 [expr {$xg1a + 0.4}] [expr {$ym1 - 3.0}]
pin g1    metal4 [expr {$xrtr - 0.4}] [expr {$ym1 - 3.0}]
# gsum where Rf's head joins Cin's plate and at the plate's corner, g1 at
# the route's top across the gap from it
pin gsum  metal4 [expr {[head $xrf2 -1] - 1.5}] $ymim
pin gsum  metal4 [expr {$xrth - 1.0}] [expr {$yrtt + 0.6}]
pin g1    metal4 [expr {$xrth - 1.0}] [expr {$yrtt - 0.3}]
pin d2    metal4 [expr {($xd2a + $xd2b) / 2}] $ymim
pin vss   metal2 2.0 $yvss
# m1src at both ends of its plate, refgnd beside it at the mean drop
pin m1src  metal4 [expr {$xsa + 0.4}] [expr {$ym1 + 0.9}]
pin m1src  metal4 [expr {$xsb - 0.4}] [expr {$ym1 + 0.9}]
pin refgnd metal4 $xrpin [expr {($yrs1 + $yrs2) / 2}]

# ----------------------------------------------------------------------------
# DC plates, for the layout test
# ----------------------------------------------------------------------------
# One line a plate that carries a bias or core current: a box inside the
# drawn metal, the axis across which its width is measured and the current
# it carries. The d2 plate over M2 carries, at the tab's left edge, the
# drains left of it.

proc track_box {net} {
    global ytrack reach ports xright
    set y  [dict get $ytrack $net]
    set x1 [tcl::mathfunc::min {*}[dict get $reach $net]]
    set x2 [tcl::mathfunc::max {*}[dict get $reach $net]]
    if {$net in $ports} { set x2 [expr {$xright - 0.8}] }
    list $x1 [expr {$y - 0.15}] $x2 [expr {$y + ($net eq "vdd" ? 0.45 : 0.15)}]
}
set d2left [expr {double(int(($tab1 - [sx 3]) / (2 * $pitch)) + 1) / 70}]
set plates [list \
    m1src_left   m1src  met4 [list $xsa $ysa [expr {$xsa + 1.0}] $ysb] y 0.5*i_m1 \
    m1src_right  m1src  met4 [list [expr {$xsb - 1.0}] $ysa $xsb $ysb] y 0.5*i_m1 \
    nc_drains    nc     met3 [list $xnca [expr {$ym1 + 0.25}] $xncb [expr {$ym1 + 0.88}]] y 0.03*i_m1 \
    d2_strip     d2     met3 [list [expr {[sx 3] - 0.25}] $yd2a $tab1 $yd2b] y [format %.2f*i_m1 $d2left] \
    d2_tab       d2     met3 [list $tab1 $yd2b $tab2 [expr {$ymim - 15.0}]] x i_m1 \
    d2_pad       d2     met4 [list [expr {$xcf + 15.5}] [expr {$ymim - 10.0}] $xd2b [expr {$ymim + 10.0}]] x i_m1 \
    refgnd_riser refgnd met3 [list [expr {$xr0 - 0.3}] $ym1 [expr {$xr0 + 0.3}] [expr {$ym1 + 3.2}]] x 1.5*i_ref \
    refgnd_strap refgnd met4 [list [expr {$xrpin - 0.5}] $yrs1 [expr {$xr0 + 0.4}] $yrs2] y 1.5*i_ref \
    refgnd_track refgnd met2 [track_box refgnd] y 0.5*i_ref \
    vdd_track    vdd    met2 [track_box vdd] y 2*i_ref \
    vdd_spine    vdd    met3 [list 2.05 [dict get $ytrack vdd] 2.35 [expr {$yr1 - $rowpitch - 0.5}]] x 2*i_ref]
foreach leg {npd ntc nbf ncas} {
    set xls {}
    for {set c 0} {$c < 4} {incr c} { lappend xls [legline $leg $c] }
    lappend xls [dict get $xspine $leg]
    set yc [collector $leg]
    lappend plates collector_$leg $leg met2 \
        [list [tcl::mathfunc::min {*}$xls] [expr {$yc - 0.15}] [tcl::mathfunc::max {*}$xls] [expr {$yc + 0.15}]] \
        y 0.5*i_ref
}
# plates behind the squares of the resistance estimates (no DC current):
# the gate1 plate, met3 and met4 in parallel; the left segment of the top
# gate bus, met1 and met2 in parallel, from the ring to the middle strap;
# the two halves of the m1src plate in series; the reference's met3 riser
# and met4 strap in series; Cin's top plate, and the 3.2 um under its
# lower left corner where the route's head leaves it; the g1 route's side
# run from its head to pin g1, met3 and met4 in parallel
lappend plates \
    gate_plate      gate1 met3 [list $xg1a $yg1a $xg1b $yg1b] y 0 \
    gate_plate.m4   gate1 met4 [list [expr {$xg1a + 0.06}] [expr {$yg1a + 0.06}] [expr {$xg1b - 0.06}] [expr {$yg1b - 0.06}]] y 0 \
    gate_bus        gate1 met1 [list [expr {$xm0 - 1.9}] [expr {$ym1 + 1.24}] $xgs1 [expr {$ym1 + 1.86}]] y 0 \
    gate_bus.m2     gate1 met2 [list [expr {$xm0 - 1.84}] [expr {$ym1 + 1.46}] $xgs1 [expr {$ym1 + 1.86}]] y 0 \
    src_plate+left  m1src met4 [list $xsa $ysa [expr {$xgs1 - 0.3}] $ysb] y 0 \
    src_plate+right m1src met4 [list [expr {$xgs2 + 0.3}] $ysa $xsb $ysb] y 0 \
    ref_strap+riser refgnd met3 [list [expr {$xr0 - 0.3}] [expr {$ym1 - 0.5}] [expr {$xr0 + 0.3}] [expr {$ym1 + 4.0}]] x 0 \
    ref_strap+strap refgnd met4 [list $xrpin $yrs1 $xr0 $yrs2] y 0 \
    route_cin       gsum  met4 [list [expr {$xcin - 14.0}] [expr {$ymim - 14.7}] [expr {$xcin + 15.4}] [expr {$ymim + 14.7}]] y 0 \
    route_exit      g1    met4 [list [expr {$xcin - 14.07}] [expr {$yrtt - 0.2}] $xrth $yrtt] x 0 \
    route_down      g1    met4 [list $xrtl [expr {$ym1 - 3.0}] $xrtr [expr {$yrt3 - 0.1}]] x 0 \
    route_down.m3   g1    met3 [list $xrtl [expr {$ym1 - 3.0}] $xrtr [expr {$yrt3 - 0.1}]] x 0
set nstraps [expr {(141 - 3) / 8 + 1}]
for {set k 3} {$k <= 141} {incr k 8} {
    lappend plates nc_strap_$k nc met3 \
        [list [expr {[sx $k] - 0.5}] [expr {$ym1 + 0.88}] [expr {[sx $k] + 0.5}] [expr {$ym2 - 1.15}]] \
        x [format %.4f*i_m1 [expr {1.0 / $nstraps}]]
}
# a label, not a port, on each internal net that a plate names, at the
# first such plate's centre, so that the layout test can trace the net
set labelled {rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd vdd vss m1src refgnd}
foreach {name net layer box axis current} $plates {
    if {$net in $labelled} continue
    lassign $box x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    at $xc $yc $xc $yc
    label $net c [string map {met metal} $layer]
    lappend labelled $net
}

set fd [open $outdir/lna_core.plates w]
puts $fd "# written by layout/lna_core.tcl: NAME NET LAYER X1 Y1 X2 Y2 WIDTH_AXIS CURRENT, um"
foreach {name net layer box axis current} $plates {
    puts $fd [format "%-15s %-7s %s %s %s %s" $name $net $layer \
        [join [lmap v $box {format %.3f $v}] " "] $axis $current]
}
close $fd

select top cell
gds write $outdir/lna_core.gds
quit -noprompt
