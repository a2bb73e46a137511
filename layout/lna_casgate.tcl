# ----------------------------------------------------------------------------
# lna_casgate.tcl : Magic layout of the cascode-gate replica stack
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_casgate.tcl
# Writes build/layout/lna_casgate.gds. Every device comes from the kit's
# generators; wires are boxes at explicit coordinates, in um, with the
# block's lower left corner at 0 0.
#
# What the drawing gives:
#   stack row       one generator cell of 11 fingers of 2 um, L 0.15, in
#                   series on shared strips: a dummy, xcascode, xmargin1
#                   to 8, a dummy. Every gate but the right dummy's on
#                   ncas; the left dummy's strips on ncas, the right
#                   dummy's gate and strips on vss: each dummy has its
#                   source, drain and gate on one net, and LVS drops it
#   xcdec           4 plates of 22.5 by 22.5 um, 2025 um2 of capm as the
#                   schematic's 45 by 45 um (the kit's generator stops at
#                   30 um a side; LVS adds parallel areas); top plates on
#                   met4 joined over each column's width and by a bar
#                   above (vcas), bottom plates one met3 sheet
#   guard ring      p-tap on vss around the whole block, 1.2 um of met1,
#                   met2 and met3 along every side, the met3 the bottom
#                   plates' sheet: licon 606, mcon 574, via1 1956, via2
#                   1048 (cuts as the kit's arrays fill the drawn areas)
#   ports           ncas on met1 over the gate bar, vcas on met4 at the
#                   bar's middle, vss on the met3 sheet at the left side
#   area            52.52 by 55.6 um, 2920 um2
#
# Series resistance of the decoupling, vcas pin to vss pin, at rm3, rm4
# of 0.047 ohm a square and rcvia3 of 3.41 ohm: via3 12100 cuts under the
# capm (0.3 mohm); two met4 columns 22.11 by 48.2 um fed along their top
# edge, rm4 (48.2 / 22.11) / 3 each, 0.017 ohm in parallel; the bar, 1.5
# and 0.6 squares in parallel, 0.02 ohm; the met3 sheet, about a square
# spread over the plates, 0.02 ohm. About 0.06 ohm in all.

set outdir build/layout
file mkdir $outdir
units internal
snap internal
cellname create lna_casgate
load lna_casgate

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The capacitor array fills the block; the stack row lies under it. The
# ring runs on centre lines xr1, xr2, yr1, yr2, its metal 1.2 um wide.

set hw    0.6                                     ;# ring metal, half width
set xc    26.36                                   ;# capacitor array centre
set yc    29.5
set xr1   0.6
set xr2   [expr {$xc + 24.96 + $hw}]              ;# past the array's met3
set yr1   0.6
set yr2   [expr {$yc + 24.2}]                     ;# via2 0.36 um off capm
set yrow  3.0                                     ;# stack row, diffusion centre
set pitch 0.54
set xrow  $xc                                     ;# stack row centre

# ----------------------------------------------------------------------------
# Stack row
# ----------------------------------------------------------------------------
# Fingers i = 0..10 between strips k = i and i + 1. Finger 0 is the left
# dummy, 1 xcascode (drain strip 1 on ncas), 2 to 9 xmargin1 to 8, 10 the
# right dummy. Strips 2 to 9 are the stack's inner nodes and take no
# metal. Gate heads at the top only; the generator lowers the diffusion
# 0.155 um off its origin.

proc sx {k} { global xrow pitch; expr {$xrow + ($k - 5.5) * $pitch} }
proc gx {i} { global xrow pitch; expr {$xrow + ($i - 5) * $pitch} }

set rowfet {w 2 l 0.15 nf 11 guard 0 min_allc 0 min_effl 0.25 viagate 0 viadrn 0 viasrc 0 botc 0}
device xstack sky130_fd_pr__nfet_01v8 $xrow [expr {$yrow + 0.155}] 0 $rowfet

set yp1 [expr {$yrow + 1.19}]                     ;# gate pads, li
set yp2 [expr {$yrow + 1.36}]
set ys2 [expr {$yrow + 1.02}]                     ;# top of the strips' li

# ncas: one li and met1 bar over the pads of fingers 0 to 9, the left
# dummy's outer strip and xcascode's drain strip joined to it in li
mcon [expr {[gx 0] - 0.165}] $yp1 [expr {[gx 9] + 0.165}] $yp2
rect m1 [expr {[gx 0] - 0.2}] [expr {$yp1 - 0.03}] [expr {[gx 9] + 0.2}] [expr {$yp2 + 0.03}]
rect li [expr {[sx 0] - 0.085}] $yp1 [expr {[gx 0] + 0.165}] $yp2
foreach k {0 1} {
    rect li [expr {[sx $k] - 0.085}] $ys2 [expr {[sx $k] + 0.085}] $yp2
}

# vss: the right dummy's pad tied to its outer strip in li; both vss
# strips through mcon to a met1 plate down to the ring
rect li [expr {[gx 10] - 0.165}] $yp1 [expr {[sx 11] + 0.085}] $yp2
rect li [expr {[sx 11] - 0.085}] $ys2 [expr {[sx 11] + 0.085}] $yp2
foreach k {10 11} {
    mcon [expr {[sx $k] - 0.085}] [expr {$yrow - 0.92}] [expr {[sx $k] + 0.085}] [expr {$yrow + 0.92}]
}
rect m1 [expr {[sx 10] - 0.115}] [expr {$yr1 - $hw}] [expr {[sx 11] + 0.115}] [expr {$yrow + 0.98}]

# ----------------------------------------------------------------------------
# Decoupling capacitor array
# ----------------------------------------------------------------------------
# Columns of the generator's array: top plates on met4 over the capm, the
# bottom plates' met4 strip right of each column. The top plates climb to
# a met4 bar above the array; the gaps between the four met3 bottom
# plates are filled, and the sheet runs out over the ring on the left,
# top and right.

device xcdec sky130_fd_pr__cap_mim_m3_1 $xc $yc 0 {w 22.5 l 22.5 nx 2 ny 2}

# vcas: the generator joins a column's two top plates by a 0.52 um link;
# here they meet over the column's whole width, and climb to the bar 0.4
# um clear of the bottom strips' ends
set ybar1 [expr {$yc + 24.5}]
set ybar2 [expr {$yc + 26.1}]
foreach {x1 x2} {-24.565 -2.455 0.995 23.105} {
    rect m4 [expr {$xc + $x1}] [expr {$yc - 1.0}] [expr {$xc + $x2}] [expr {$yc + 1.0}]
    rect m4 [expr {$xc + $x1}] [expr {$yc + 23.0}] [expr {$xc + $x2}] $ybar2
}
rect m4 [expr {$xc - 24.565}] $ybar1 [expr {$xc + 23.105}] $ybar2

# vss: one met3 sheet under the array, out to the ring's outer edges
rect m3 [expr {$xc - 24.96}] [expr {$yc - 23.5}] [expr {$xc + 24.96}] [expr {$yc + 23.5}]
rect m3 [expr {$xr1 - $hw}] [expr {$yc - 23.5}] [expr {$xc - 24.96}] [expr {$yr2 + $hw}]
rect m3 [expr {$xc + 24.96}] [expr {$yc - 23.5}] [expr {$xr2 + $hw}] [expr {$yr2 + $hw}]
rect m3 [expr {$xr1 - $hw}] [expr {$yc + 23.5}] [expr {$xr2 + $hw}] [expr {$yr2 + $hw}]

# ----------------------------------------------------------------------------
# Guard ring on vss
# ----------------------------------------------------------------------------
# p+ tap under a li strip and an mcon array along every side, met1, met2
# and met3 bands over it joined by via1 and via2 arrays. The met3 band is
# the bottom plates' sheet on the left, top and right.

set e [expr {$hw - 0.06}]
foreach {ax ay bx by} [list $xr1 $yr1 $xr2 $yr1  $xr1 $yr2 $xr2 $yr2 \
        $xr1 $yr1 $xr1 $yr2  $xr2 $yr1 $xr2 $yr2] {
    tapside $ax $ay $bx $by
    rect m1 [expr {$ax - $hw}] [expr {$ay - $hw}] [expr {$bx + $hw}] [expr {$by + $hw}]
    avia1 [expr {$ax - $e}] [expr {$ay - $e}] [expr {$bx + $e}] [expr {$by + $e}]
    avia2 [expr {$ax - $e}] [expr {$ay - $e}] [expr {$bx + $e}] [expr {$by + $e}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin ncas metal1 [gx 5] [expr {($yp1 + $yp2) / 2}]
pin vcas metal4 $xc [expr {($ybar1 + $ybar2) / 2}]
pin vss  metal3 $xr1 $yc

select top cell
gds write $outdir/lna_casgate.gds
quit -noprompt
