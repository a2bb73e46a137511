# ----------------------------------------------------------------------------
# lna_buffer.tcl : Magic layout of the output follower and its tail
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_buffer.tcl
# Writes build/layout/lna_buffer.gds and build/layout/lna_buffer.plates,
# the DC plates for the layout test. Every device comes from the kit's
# generators; wires are boxes at explicit coordinates, in um, with the
# block's lower left corner at 0 0.
#
# Counts that the drawing is meant to give, for the resistance estimates
# of the top level (cuts as the kit's cut arrays fill the drawn areas):
#   Follower sources, net fsrc (32 fingers of 2 um, L 0.15)
#     licon                        324, three columns of six on each of 18
#                                  source strips (15 more on the p-taps)
#     mcon, via1                   180 each, ten a strip (15 more on the
#                                  p-taps)
#     via2                         324, met2 plate to the fsrc plate
#     plate                        met3, 32.8 by 2.37 um, 13.8 squares end
#                                  to end, joined to src at its middle
#   Tail return, net tailgnd (214 fingers of 2 um, L 0.4, in two rows)
#     licon                        654, six on each of 109 source strips
#                                  (24 more on the dummies' outer strips)
#     mcon, via1                   327 each, three a strip (12 more on the
#                                  dummies)
#     via2                         1508, met2 plates to the met3 plates
#     plates                       met3, row A 76.4 by 1.78 um, 42.9
#                                  squares end to end, pin tailgnd at both
#                                  ends; end bar from row A to the pin 2.2
#                                  by 2.6 um, 0.85 squares
#   Follower drains, net vdd
#     licon                        96, six on each of 16 drain strips
#     mcon                         80 on the drains, five a strip (95 more
#                                  tie the deep n-well's ring)
#     via1, via2                   276 and 146, met1 bar to the vdd plate
#     plate                        met3, 34.4 by 2.19 um, 15.7 squares end
#                                  to end, pin vdd at both ends
#     drain strip                  met1, 0.32 um wide, 8.3 squares from
#                                  the vdd bar to the diffusion's far end
#   Follower gate network, net fgate (the 32 fingers, contacted at the
#   top end only)
#     licon                        64, two stacked along each finger's
#                                  head, 0.34 um apart in a 0.33 um head:
#                                  1.03 squares of head poly
#     mcon                         164, two rows along the li bar
#     bar                          met1, 31.1 by 0.95 um, 32.8 squares end
#                                  to end, pin fgate at its left end
#   Wells of the follower
#     p-well (deep n-well less its n-well ring) 33.5 by 3.24 um, 108.5 um2,
#     73.5 um; tub (deep n-well with its ring) 36.36 by 6.1 um, 221.8 um2,
#     84.9 um
#
# Current per cut at 6 mA, the most that the hot corners give, against
# half the kit's figure at 90 C (mcon 0.18, via 0.14, via2 and via3 0.24
# mA): a follower strip carries two fingers, 0.375 mA, over ten mcon and
# ten via1 on a source strip and five mcon on a drain strip; a tail strip
# 0.06 mA over three; via1 and via2 of the plates are arrays of a hundred
# and more; the riser's via3 array (35 cuts) carries the whole current.

set outdir build/layout
file mkdir $outdir
units internal
snap internal
cellname create lna_buffer
load lna_buffer

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source layout/draw.tcl

# met1 to met4 at a point: via1, via2 and via3 stacked
proc up14 {x y} {
    via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Bands from the bottom up: the tail's two rows with the output plate
# between them, the follower in its deep n-well with Rb to its left and
# xmpd to its right, and Cc and Cout on top with xrsrc beside Cout. A
# p-tap ring on vss encloses the block. Values in um.

set xright 81.86                                   ;# substrate ring, right side
set ytop   56.3                                   ;# substrate ring, top side

# ----------------------------------------------------------------------------
# Substrate ring on vss around the whole block
# ----------------------------------------------------------------------------
# Drawn first: the kit's ring paints substrate over its inside, which the
# deep n-well drawn later replaces.

set xmid [expr {($xright + 0.6) / 2}]
set ymid [expr {($ytop + 0.6) / 2}]
at $xmid $ymid $xmid $ymid
sky130::guard_ring [expr {$xright - 0.6}] [expr {$ytop - 0.6}] [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub
    viagb 100 viagt 100 viagl 100 viagr 100}]
foreach {x1 y1 x2 y2} [list 0.6 0.6 $xright 0.6 0.6 $ytop $xright $ytop \
        0.6 0.6 0.6 $ytop $xright 0.6 $xright $ytop] {
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# ----------------------------------------------------------------------------
# Tail: two rows under the follower
# ----------------------------------------------------------------------------
# xmt is 214 fingers of 2 um, L 0.4 um: row A of 108 and row B of 106, each
# with a dummy finger at both ends, so each generator cell has two fingers
# more. Row A's gates are contacted at the bottom, row B is drawn upside
# down with its gates at the top; the drains of both face the output plate
# between them. A row's strips k = 0 .. nf: odd strips are sources, even
# strips drains, and the two outer strips, on the dummies, sources too. A
# dummy's gate is tied to its outer strip in li, so every terminal of it
# sits on tailgnd and LVS drops it.
#
# Sources: three mcon and via1 on the strip's half next to the gates, to a
# met2 plate over that half and the gate bar, a via2 array to the row's
# tailgnd plate on met3 over the same. The two rows' plates meet a met3
# bar at each end of the rows, which carries pin tailgnd: no metal joins
# tailgnd to vss. Drains: two mcon on the other half, their met1 on into
# a met1 bar between the rows, a via1 array to a met2 bar and a via2 array
# to the output plate src on met3. A met4 riser leaves the plate over its
# via3 array at x 47.5 to 50.5 and climbs to Cout's top plate. Keeping
# each strip's metal to its own half and the tailgnd plates off the drains
# took the output's wiring to tailgnd from 101 to 45 fF (0.1 dB of S21).
# Gates: each row's poly pads meet an li bar under a met1 bar joined by an
# mcon array along it; both bars run on to a met1 riser at the left, which
# carries pin vbt.

set pt     0.69                                   ;# finger pitch, L 0.4
set xt0    4.0                                    ;# strip 0 of row A
set nfa    110
set nfb    108
set ya     3.0                                    ;# row A, diffusion centre
set yb     7.8                                    ;# row B, diffusion centre
set yca    4.4                                    ;# drain collector, bottom
set ycb    6.4                                    ;# drain collector, top
set xrise1 47.5                                   ;# met4 riser to Cout
set xrise2 50.5

# strip k of row A; row B's strip k lies under row A's strip k + 1
proc tx {row k} {
    global xt0 pt
    if {$row eq "a"} { return [expr {$xt0 + $k * $pt}] }
    expr {$xt0 + ($k + 1) * $pt}
}

set tailfet {w 2 l 0.4 guard 0 topc 0 botc 1 viagate 0 viadrn 0 viasrc 0}
device xmta sky130_fd_pr__nfet_01v8 [tx a 55] [expr {$ya - 0.155}] 0 [concat $tailfet [list nf $nfa]]
device xmtb sky130_fd_pr__nfet_01v8 [tx b 54] [expr {$yb + 0.155}] v [concat $tailfet [list nf $nfb]]

foreach {row nf yc side} [list a $nfa $ya -1 b $nfb $yb 1] {
    set dlo [expr {$yc - 1.0}]
    set dhi [expr {$yc + 1.0}]
    # drains reach the collector on the side away from the gates
    set dend [expr {$side < 0 ? $yca + 0.1 : $ycb - 0.1}]
    # sources on the half next to the gates, drains on the half next to
    # the collector
    set yh1 [expr {$side < 0 ? $dlo + 0.09 : $yc - 0.12}]
    set yh2 [expr {$side < 0 ? $yc + 0.12 : $dhi - 0.09}]
    set yd1 [expr {$side < 0 ? $yc + 0.2 : $dlo + 0.09}]
    set yd2 [expr {$side < 0 ? $dhi - 0.09 : $yc - 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [tx $row $k]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            amcon [expr {$x - 0.085}] $yh1 [expr {$x + 0.085}] $yh2
            rect m1 [expr {$x - 0.13}] [expr {$yh1 - 0.06}] [expr {$x + 0.13}] [expr {$yh2 + 0.06}]
            at [expr {$x - 0.13}] $yh1 [expr {$x + 0.13}] $yh2
            paint via1
        } else {
            amcon [expr {$x - 0.085}] $yd1 [expr {$x + 0.085}] $yd2
            rect m1 [expr {$x - 0.115}] [expr {min($yd1 - 0.06, $dend)}] \
                    [expr {$x + 0.115}] [expr {max($yd2 + 0.06, $dend)}]
        }
    }
    # gate pads: li bar, mcon array and met1 bar over the real fingers, on
    # to the vbt riser at the left
    set yg  [expr {$yc + $side * 1.275}]
    set gx1 [expr {[tx $row 1] + $pt / 2 - 0.2}]
    set gx2 [expr {[tx $row [expr {$nf - 1}]] - $pt / 2 + 0.2}]
    rect li $gx1 [expr {$yg - 0.085}] $gx2 [expr {$yg + 0.085}]
    at $gx1 [expr {$yg - 0.085}] $gx2 [expr {$yg + 0.085}]
    paint mcon
    rect m1 1.45 [expr {$yg - 0.145}] [expr {$gx2 + 0.06}] [expr {$yg + 0.145}]
    # dummies: pad tied to the outer strip
    set ytie1 [expr {$side < 0 ? $yg - 0.085 : $dhi - 0.02}]
    set ytie2 [expr {$side < 0 ? $dlo + 0.02 : $yg + 0.085}]
    set x0 [tx $row 0]
    set xn [tx $row $nf]
    rect li [expr {$x0 - 0.085}] $ytie1 [expr {$x0 + 0.3}] $ytie2
    rect li [expr {$xn - 0.3}] $ytie1 [expr {$xn + 0.085}] $ytie2
    # source plate on met2, over the gate bar too, via2 array to the
    # tailgnd plate on met3
    if {$side < 0} {
        set py1 [expr {$yg - 0.275}]
        set py2 $yh2
    } else {
        set py1 $yh1
        set py2 [expr {$yg + 0.275}]
    }
    rect m2 [expr {$x0 - 0.19}] $py1 [expr {$xn + 0.19}] $py2
    avia2 [expr {$x0 - 0.13}] [expr {$py1 + 0.06}] [expr {$xn + 0.13}] [expr {$py2 - 0.06}]
    set tg($row) [list [expr {[tx a 0] - 0.25}] [expr {$py1 - 0.05}] \
                       [expr {[tx a $nfa] + 0.25}] [expr {$py2 + 0.06}]]
    rect m3 {*}$tg($row)
}

# vbt riser at the left
rect m1 1.45 [expr {$ya - 1.42}] 1.75 [expr {$yb + 1.42}]

# drain collector: met1 bar, via1 array, met2 bar, via2 array, src plate
set xc1 [tx a 2]
set xc2 [tx a [expr {$nfa - 2}]]
rect m1 [expr {$xc1 - 0.115}] $yca [expr {$xc2 + 0.115}] $ycb
avia1 $xc1 [expr {$yca + 0.06}] $xc2 [expr {$ycb - 0.06}]
avia2 $xc1 [expr {$yca + 0.06}] $xc2 [expr {$ycb - 0.06}]
set xsrc1 [expr {[lindex $tg(a) 0] + 0.45}]
set xsrc2 [expr {[lindex $tg(a) 2] - 0.45}]
set ysrc1 [expr {$yca - 0.1}]
set ysrc2 [expr {$ycb + 0.1}]
rect m3 $xsrc1 $ysrc1 $xsrc2 $ysrc2
avia3 [expr {$xrise1 + 0.06}] [expr {$ysrc1 + 0.06}] [expr {$xrise2 - 0.06}] [expr {$ysrc2 - 0.06}]

# tailgnd bars at both ends, joining the rows' plates
set yt1 [lindex $tg(a) 1]
set yt2 [lindex $tg(b) 3]
set xtl1 1.3
set xtl2 [expr {[lindex $tg(a) 0] + 0.15}]
set xtr1 [expr {[lindex $tg(a) 2] - 0.15}]
set xtr2 $xright
rect m3 $xtl1 $yt1 $xtl2 $yt2
rect m3 $xtr1 $yt1 $xtr2 $yt2

# ----------------------------------------------------------------------------
# Follower in its isolated p-well
# ----------------------------------------------------------------------------
# xmf is 32 fingers of 2 um, L 0.15 um, drawn as 16 generator cells of two
# fingers (source, drain, source) in two halves of eight, gates contacted at
# the top. Between two cells, and at each half's ends, the source strip is
# widened to 0.97 um of diffusion with three licon columns, so each of the
# 18 source strips has 18 licon where a strip of one 32-finger cell has 6:
# the source sits on its body, so the wider diffusion adds no junction.
# Drains keep the generator's 0.39 um strip and its one column. A p-tap
# strip at both ends of the row and one between the halves hold every
# finger within the kit's 15 um of a tap.
#
# Sources: ten mcon and ten via1 a strip to a met2 plate over the row, a
# via2 array to the fsrc plate on met3, which carries pin fsrc at its
# middle beside the met4 riser of src: the top level joins the two there.
# The p-taps join the met2 plate.
# Drains: five mcon a strip, met1 down across the well's edge to a met1
# bar over the n-tap side of the deep n-well, a via1 array to a met2 bar, a
# via2 array to the vdd plate on met3, which carries pin vdd at both ends.
# The n-well ring's taps are the bar's own mcon.
# Gates: every finger ends at the top in a poly head with two licon
# stacked along it, under an li bar with two rows of mcon and a met1 bar
# (0.95 um) that carries pin fgate at its left end. Pin gate, on the via
# stack of Cc's strap and Rb's head, stands beside it: no metal joins the
# two in the cell, and the top level joins them through the gate
# network's estimate. The bottom ends stay bare: a bar there, between the
# vdd bar, the drain strips and the fsrc plate, added more capacitance to
# the gate than its lower resistance was worth.

set xfc  [expr {($xrise1 + $xrise2) / 2}]         ;# row centre, under the riser
set pf   1.76                                     ;# cell pitch
set dlo  12.5
set dhi  14.5
set yf   [expr {($dlo + $dhi) / 2}]
# source strip j (0 .. 8 left half, 9 .. 17 right half), drain strip of
# cell i (0 .. 15)
proc sx {j} {
    global xfc pf
    if {$j <= 8} { return [expr {$xfc - 1.035 - (8 - $j) * $pf}] }
    expr {$xfc + 1.035 + ($j - 9) * $pf}
}
proc fx {i} { expr {[sx [expr {$i < 8 ? $i : $i + 1}]] + 0.88} }

set flwfet {w 2 l 0.15 nf 2 guard 0 topc 0 botc 0 min_allc 0 min_effl 0.25 viagate 0 viadrn 0 viasrc 0}
for {set i 0} {$i < 16} {incr i} {
    device xmf$i sky130_fd_pr__nfet_01v8 [fx $i] $yf 0 $flwfet
}

# source strips: diffusion, a middle licon column (and an outer one at a
# half's ends), li over all three, mcon and via1 arrays
for {set j 0} {$j <= 17} {incr j} {
    set x [sx $j]
    rect ndiff [expr {$x - 0.485}] $dlo [expr {$x + 0.485}] $dhi
    set cols [list $x]
    if {$j == 0 || $j == 9}  { lappend cols [expr {$x - 0.34}] }
    if {$j == 8 || $j == 17} { lappend cols [expr {$x + 0.34}] }
    foreach xc $cols {
        rect ndc [expr {$xc - 0.085}] [expr {$dlo + 0.06}] [expr {$xc + 0.085}] [expr {$dhi - 0.06}]
    }
    rect li [expr {$x - 0.425}] [expr {$dlo - 0.02}] [expr {$x + 0.425}] [expr {$dhi + 0.02}]
    amcon [expr {$x - 0.36}] [expr {$dlo + 0.09}] [expr {$x + 0.36}] [expr {$dhi - 0.09}]
    avia1 [expr {$x - 0.36}] [expr {$dlo + 0.09}] [expr {$x + 0.36}] [expr {$dhi - 0.09}]
}

# p-taps at both ends and between the halves, on fsrc
set xpw [expr {[sx 0] - 1.035}]
set xpe [expr {[sx 17] + 1.035}]
foreach x [list $xpw $xfc $xpe] {
    rect psd [expr {$x - 0.205}] [expr {$dlo + 0.1}] [expr {$x + 0.205}] [expr {$dhi - 0.1}]
    at [expr {$x - 0.085}] [expr {$dlo + 0.22}] [expr {$x + 0.085}] [expr {$dhi - 0.22}]
    sky130::subconn_draw
    amcon [expr {$x - 0.085}] [expr {$dlo + 0.1}] [expr {$x + 0.085}] [expr {$dhi - 0.1}]
    avia1 [expr {$x - 0.13}] [expr {$dlo + 0.1}] [expr {$x + 0.13}] [expr {$dhi - 0.1}]
}

# source plate on met2, via2 array, fsrc plate on met3
set xfp1 [expr {$xpw - 0.25}]
set xfp2 [expr {$xpe + 0.25}]
rect m2 [expr {$xpw - 0.19}] [expr {$dlo + 0.03}] [expr {$xpe + 0.19}] [expr {$dhi - 0.03}]
avia2 [expr {$xpw - 0.13}] [expr {$dlo + 0.09}] [expr {$xpe + 0.13}] [expr {$dhi - 0.09}]
set yfp1 [expr {$dlo + 0.03}]
set yfp2 [expr {$dhi + 0.4}]
rect m3 $xfp1 $yfp1 $xfp2 $yfp2

# deep n-well, its n-well ring on vdd
set dnx1 [expr {$xpw - 1.63}]
set dnx2 [expr {$xpe + 1.63}]
set dny1 11.0
set dny2 16.3
at $dnx1 $dny1 $dnx2 $dny2
sky130::deep_nwell_draw

# drains: mcon along the strip, met1 down to the vdd bar over the ring's
# lower tap
set yvb1 [expr {$dny1 - 0.2}]
set yvb2 [expr {$dny1 + 0.9}]
for {set i 0} {$i < 16} {incr i} {
    set x [fx $i]
    amcon [expr {$x - 0.085}] [expr {$dlo + 0.09}] [expr {$x + 0.085}] [expr {$dhi - 0.09}]
    rect m1 [expr {$x - 0.16}] [expr {$yvb2 - 0.1}] [expr {$x + 0.16}] [expr {$dhi - 0.03}]
}
set xvb1 [expr {$dnx1 + 0.6}]
set xvb2 [expr {$dnx2 - 0.6}]
amcon $xvb1 [expr {$dny1 - 0.115}] $xvb2 [expr {$dny1 + 0.055}]
rect m1 $xvb1 $yvb1 $xvb2 $yvb2
avia1 [expr {[fx 0] - 0.5}] [expr {$yvb1 + 0.06}] [expr {[fx 15] + 0.5}] [expr {$yvb2 - 0.06}]
avia2 [expr {[fx 0] - 0.5}] [expr {$yvb1 + 0.06}] [expr {[fx 15] + 0.5}] [expr {$yvb2 - 0.06}]
set yvp1 [expr {[lindex $tg(b) 3] + 0.3}]
rect m3 $xvb1 $yvp1 $xvb2 $yvb2

# gates: a head at the top of every finger, 0.33 um wide, two licon (the
# first 0.19 um off the diffusion); li bar, two rows of mcon, met1 bar
# from over the left p-tap to the last head
set gx1 [expr {[fx 0] - 0.435}]
set gx2 [expr {[fx 15] + 0.435}]
for {set i 0} {$i < 16} {incr i} {
    foreach dx {-0.27 0.27} {
        set x [expr {[fx $i] + $dx}]
        rect poly [expr {$x - 0.165}] [expr {$dhi + 0.11}] [expr {$x + 0.165}] [expr {$dhi + 0.80}]
        at [expr {$x - 0.085}] [expr {$dhi + 0.19}] [expr {$x + 0.085}] [expr {$dhi + 0.72}]
        paint pc
    }
}
rect li $gx1 [expr {$dhi + 0.19}] $gx2 [expr {$dhi + 0.72}]
at $gx1 [expr {$dhi + 0.19}] $gx2 [expr {$dhi + 0.72}]
paint mcon
set xgb1 [expr {$xpw - 0.25}]                     ;# bar, left end
set xgb2 [expr {$gx2 + 0.06}]
set ygb1 [expr {$dhi + 0.13}]                     ;# 0.16 um off the strips' met1
set ygb2 [expr {$ygb1 + 0.95}]                   ;# wider costs in capacitance the NF it saves
rect m1 $xgb1 $ygb1 $xgb2 $ygb2

# Cc's strap and Rb's head meet on a via stack left of the bar
set xgs [expr {$xgb1 - 0.6}]
set ygs 15.8
up14 $xgs $ygs

# ----------------------------------------------------------------------------
# Rb, left of the follower; xmpd and xrsrc at the right
# ----------------------------------------------------------------------------
# Rb lies across the band: its right head meets the gate stack on met1, its
# left head runs on met2 to pin vbf at the block's left edge. xmpd's drain
# climbs on met1 to xrsrc's lower head, which reaches Cout's top plate on
# met4; its source runs to the ring and its gate on met2 to pin pd. xrsrc
# stands beside Cout, its upper head on the ring.

set xrb 26.5
set yrb 14.5
device xrb sky130_fd_pr__res_high_po_2p85 $xrb $yrb 90 {l 2.5 guard 0}
rect m1 [expr {$xrb + 2.0}] [expr {$ygs - 0.5}] [expr {$xgs + 0.3}] [expr {$ygs + 0.3}]
set xvbf [expr {$xrb - 2.25}]
via1 [expr {$xvbf - 0.15}] [expr {$yrb - 0.15}] [expr {$xvbf + 0.15}] [expr {$yrb + 0.15}]
rect m2 1.2 [expr {$yrb - 0.15}] [expr {$xvbf + 0.15}] [expr {$yrb + 0.15}]

set xmp 77.0
set ymp 16.5
device xmpd sky130_fd_pr__nfet_01v8 $xmp $ymp 0 {w 1 l 0.15 nf 1 guard 0 viagate 0 viadrn 0 viasrc 0}
set xmd [expr {$xmp - 0.22}]
set xms [expr {$xmp + 0.22}]
amcon [expr {$xmd - 0.085}] [expr {$ymp - 0.41}] [expr {$xmd + 0.085}] [expr {$ymp + 0.41}]
amcon [expr {$xms - 0.085}] [expr {$ymp - 0.41}] [expr {$xms + 0.085}] [expr {$ymp + 0.41}]
set xrs 76.5
set yrs 36.0
device xrsrc sky130_fd_pr__res_high_po_0p35 $xrs $yrs 0 {l 24 guard 0}
# drain up to xrsrc's lower head
rect m1 [expr {$xmd - 0.13}] [expr {$ymp - 0.47}] [expr {$xmd + 0.13}] [expr {$yrs - 13.0}]
rect m1 [expr {$xrs - 0.3}] [expr {$yrs - 14.1}] [expr {$xmd + 0.13}] [expr {$yrs - 12.0}]
up14 $xrs [expr {$yrs - 13.0}]
# source to the ring
rect m1 [expr {$xms - 0.13}] [expr {$ymp - 0.47}] [expr {$xright - 0.1}] [expr {$ymp + 0.47}]
# gate: lower pad, met1 down to a via1, met2 to pin pd
set ypg [expr {$ymp - 0.775}]
mcon [expr {$xmp - 0.085}] [expr {$ypg - 0.085}] [expr {$xmp + 0.085}] [expr {$ypg + 0.085}]
rect m1 [expr {$xmp - 0.13}] [expr {$ypg - 0.9}] [expr {$xmp + 0.13}] [expr {$ypg + 0.115}]
via1 [expr {$xmp - 0.13}] [expr {$ypg - 0.9}] [expr {$xmp + 0.13}] [expr {$ypg - 0.64}]
rect m2 [expr {$xmp - 0.13}] [expr {$ypg - 0.95}] [expr {$xright - 0.7}] [expr {$ypg - 0.59}]
# xrsrc's upper head to the ring
rect m1 [expr {$xrs - 0.15}] [expr {$yrs + 12.0}] [expr {$xrs + 0.15}] $ytop

# ----------------------------------------------------------------------------
# Cc and Cout on top
# ----------------------------------------------------------------------------
# Cc is 2 by 2 plates of 16.5 um (1089 um2, the schematic's 33 um square),
# top plates on the follower's gate, bottom plates on d2. The generator
# joins each column's top plates on met4 and its bottom plates through a
# met4 strip at the column's right; a met4 bar under the array joins the
# top plates and meets the gate strap, one over it joins the bottom plates
# and carries pin d2. Cout (27.4 um) is turned so that its bottom plate's
# strip, rfout, lies at its left; its top plate, src, meets the riser from
# below and the link to xrsrc at its right.

set xcc 21.5
set ycc 36.4
device xcc sky130_fd_pr__cap_mim_m3_1 $xcc $ycc 0 {w 16.5 l 16.5 nx 2 ny 2}
foreach {a b} {-18.565 -2.455 0.995 17.105} {
    rect m4 [expr {$xcc + $a}] [expr {$ycc - 18.9}] [expr {$xcc + $b}] [expr {$ycc - 18.0}]
}
rect m4 [expr {$xcc - 18.565}] [expr {$ycc - 18.9}] [expr {$xcc + 17.105}] [expr {$ycc - 18.4}]
foreach {a b} {-1.12 -0.6 18.44 18.96} {
    rect m4 [expr {$xcc + $a}] [expr {$ycc + 18.0}] [expr {$xcc + $b}] [expr {$ycc + 18.9}]
}
rect m4 [expr {$xcc - 1.12}] [expr {$ycc + 18.4}] [expr {$xcc + 18.96}] [expr {$ycc + 18.9}]
# gate strap from the stack up to the bar
rect m4 [expr {$xgs - 0.5}] [expr {$ygs - 0.3}] [expr {$xgs + 0.5}] [expr {$ycc - 18.4}]

set xco 58.0
set yco 33.0
device xcout sky130_fd_pr__cap_mim_m3_1 $xco $yco 180 {w 27.4 l 27.4}
# riser from the src plate into the top plate
rect m4 $xrise1 $ysrc1 $xrise2 [expr {$yco - 12.5}]
# link to xrsrc's lower head
rect m4 [expr {$xco + 13.5}] [expr {$yrs - 13.4}] [expr {$xrs + 0.3}] [expr {$yrs - 12.6}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin d2      metal4 [expr {$xcc + 9.0}] [expr {$ycc + 18.65}]
pin rfout   metal4 [expr {$xco - 14.37}] $yco
pin vbf     metal2 1.4 $yrb
pin vbt     metal1 1.6 [expr {($ya + $yb) / 2}]
pin pd      metal2 [expr {$xright - 1.0}] [expr {$ypg - 0.77}]
pin vdd     metal3 [expr {$xvb1 + 0.5}] [expr {$yvp1 + 0.5}]
pin vdd     metal3 [expr {$xvb2 - 0.5}] [expr {$yvp1 + 0.5}]
rect m1 0.6 [expr {$ytop / 2 - 0.15}] 1.35 [expr {$ytop / 2 + 0.15}]
pin vss     metal1 1.2 [expr {$ytop / 2}]
pin fsrc    metal3 [expr {$xrise1 - 0.4}] [expr {$dhi + 0.2}]
pin src     metal4 $xfc $yf
pin tailgnd metal3 [expr {($xtl1 + $xtl2) / 2}] [expr {($ycb + $yca) / 2}]
pin tailgnd metal3 [expr {($xtr1 + $xtr2) / 2 - 0.3}] [expr {($ycb + $yca) / 2}]
pin gate    metal4 $xgs [expr {$ygs + 1.0}]
pin fgate   metal1 [expr {$xgb1 + 0.3}] [expr {$ygb1 + 0.3}]

# ----------------------------------------------------------------------------
# DC plates, for the layout test
# ----------------------------------------------------------------------------
# One line a plate that carries the follower's and tail's current: a box
# inside the drawn metal, the axis across which its width is measured and
# the current it carries. The pins at both ends of the vdd and tailgnd
# plates share the current; each plate is checked as if one end took all
# of it. The src plate carries, at the riser's edges, the drains on either
# side of it.

set xc1 [tx a 2]
set xc2 [tx a [expr {$nfa - 2}]]
set srcleft  [expr {($xrise1 - $xc1) / ($xc2 - $xc1)}]
set srcright [expr {($xc2 - $xrise2) / ($xc2 - $xc1)}]
set rowa [expr {(($nfa - 2) / 214.0)}]
set rowb [expr {(($nfb - 2) / 214.0)}]
set plates [list \
    fsrc_left    fsrc    met3 [list [expr {$xfc - 1.6}] $yfp1 [expr {$xfc - 0.6}] $yfp2] y 0.5*i_tail \
    fsrc_right   fsrc    met3 [list [expr {$xfc + 0.6}] $yfp1 [expr {$xfc + 1.6}] $yfp2] y 0.5*i_tail \
    src_left     src     met3 [list [expr {$xrise1 - 1.0}] $ysrc1 $xrise1 $ysrc2] y [format %.3f*i_tail $srcleft] \
    src_right    src     met3 [list $xrise2 $ysrc1 [expr {$xrise2 + 1.0}] $ysrc2] y [format %.3f*i_tail $srcright] \
    src_riser    src     met4 [list $xrise1 [expr {$ysrc2 + 0.5}] $xrise2 [expr {$dlo - 0.5}]] x i_tail \
    vdd_left     vdd     met3 [list $xvb1 $yvp1 [expr {$xvb1 + 1.0}] $yvb2] y i_tail \
    vdd_right    vdd     met3 [list [expr {$xvb2 - 1.0}] $yvp1 $xvb2 $yvb2] y i_tail \
    fdrn_drain   vdd     met1 [list [expr {[fx 0] - 0.16}] [expr {$yvb2 + 0.05}] [expr {[fx 0] + 0.16}] [expr {$dhi - 0.03}]] x 0.0625*i_tail \
    tail_a_left  tailgnd met3 [list [expr {$xtl2 + 0.2}] [lindex $tg(a) 1] [expr {$xtl2 + 1.2}] [lindex $tg(a) 3]] y [format %.3f*i_tail $rowa] \
    tail_a_right tailgnd met3 [list [expr {$xtr1 - 1.2}] [lindex $tg(a) 1] [expr {$xtr1 - 0.2}] [lindex $tg(a) 3]] y [format %.3f*i_tail $rowa] \
    tail_b_left  tailgnd met3 [list [expr {$xtl2 + 0.2}] [lindex $tg(b) 1] [expr {$xtl2 + 1.2}] [lindex $tg(b) 3]] y [format %.3f*i_tail $rowb] \
    tail_b_right tailgnd met3 [list [expr {$xtr1 - 1.2}] [lindex $tg(b) 1] [expr {$xtr1 - 0.2}] [lindex $tg(b) 3]] y [format %.3f*i_tail $rowb] \
    tail_bar_l   tailgnd met3 [list $xtl1 [lindex $tg(a) 3] $xtl2 [lindex $tg(b) 1]] x [format %.3f*i_tail $rowa] \
    tail_bar_r   tailgnd met3 [list $xtr1 [lindex $tg(a) 3] $xtr2 [lindex $tg(b) 1]] x [format %.3f*i_tail $rowa]]
# plates behind the squares of the resistance estimates (no DC current):
# the fsrc plate end to end, row A's tailgnd plate (the longer row) end to
# end and its end bar up to the pin, the vdd plate end to end, one drain
# strip's met1 from the vdd bar to the diffusion's far end, and the
# follower's gate bar end to end
set ypin [expr {($ycb + $yca) / 2}]
lappend plates \
    fsrc_plate   fsrc    met3 [list $xfp1 $yfp1 $xfp2 $yfp2] y 0 \
    tail_plate   tailgnd met3 $tg(a) y 0 \
    tail_join    tailgnd met3 [list $xtl1 [lindex $tg(a) 3] $xtl2 $ypin] x 0 \
    fdrn_plate   vdd     met3 [list $xvb1 $yvp1 $xvb2 $yvb2] y 0 \
    fdrn_strip   vdd     met1 [list [expr {[fx 0] - 0.16}] [expr {$yvb2 - 0.1}] [expr {[fx 0] + 0.16}] [expr {$dhi - 0.03}]] x 0 \
    fgate_bar    fgate   met1 [list $xgb1 $ygb1 $xgb2 $ygb2] y 0

set fd [open $outdir/lna_buffer.plates w]
puts $fd "# written by layout/lna_buffer.tcl: NAME NET LAYER X1 Y1 X2 Y2 WIDTH_AXIS CURRENT, um"
foreach {name net layer box axis current} $plates {
    puts $fd [format "%-13s %-7s %s %s %s %s" $name $net $layer \
        [join [lmap v $box {format %.3f $v}] " "] $axis $current]
}
close $fd

select top cell
gds write $outdir/lna_buffer.gds
quit -noprompt
