* ----------------------------------------------------------------------------
* lna_bias.spice : reference mirror, replica legs, filters, pd switches
* ----------------------------------------------------------------------------

.subckt lna_bias iref pd vcas vb vbt vbf ncas refgnd vdd vss

* pd inverter
xmpi    pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xmni    pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58

* iref series switch, opened by pd so the pin draws nothing. A pfet with
* its well on the pin: the pin sits near 1 V, where an nfet would not
* turn on from a 1.62 V gate and a well on vdd would add body effect.
xmsw    nref  pd    iref  iref  sky130_fd_pr__pfet_01v8 l=0.15 w=20  nf=10
+       ad=2.9   as=3.48  pd=22.9   ps=27.48

* M1 reference: two fingers of M1 under two of M2, so both see the same
* VDS. Its one source stripe serves both fingers, as each inner stripe of
* M1 does, so its contacts drop what M1's do. Its ground, refgnd, is
* M1's plate at the mean drop of M1's sources (a Kelvin tap in the top
* level's estimates), and the leg below sits on it too.
xm2r    nref  vcas  nrc   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=4   nf=2
+       ad=0.58  as=1.16  pd=4.58   ps=9.16
xm1r    nrc   nref  refgnd vss  sky130_fd_pr__nfet_01v8 l=0.15 w=4   nf=2
+       ad=1.16  as=0.58  pd=9.16   ps=4.58

* vb filter, 5 kohm and 5 pF: still 60 dB down on reference noise at
* 4.95 GHz, and fast enough for wake-up within 0.5 us
xrvb    nref  vb    vss   sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvb    vb    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* leg: one finger of the reference column, iref/2 into the pfet diode
xm2leg  npg   vcas  nleg  vss   sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xm1leg  nleg  nref  refgnd vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58

* Start-up. With vcas at vss the reference column and the leg are off,
* iref lifts nref and this follower charges the vcas stack. In operation
* its gate lies 0.3 V or more below its source.
xstart  vdd   nref  ncas  vss   sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58

* pfet turn-around, 50 uA a leg. L of 0.5 um, not the reference's 0.15:
* there the legs, and the tail current with them, would follow vdd through
* their output conductance. Not longer, and wide: the VSG of a longer or
* narrower pfet leaves the leg cascode xm2leg under 100 mV of headroom at
* 1.62 V and -40 C.
* xmp2 has six fingers fewer: without a cascode its higher VSD would take
* the cascode-gate branch 3 % over its 50 uA at tt.
xmp1    npd   npg   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.5  w=288 nf=144
+       ad=41.76 as=42.34 pd=329.76 ps=334.34
xmp2    ncas  npg   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.5  w=276 nf=138
+       ad=40.02 as=40.6  pd=316.02 ps=320.6
xmp3    ntc   npg   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.5  w=288 nf=144
+       ad=41.76 as=42.34 pd=329.76 ps=334.34
xmp4    nbf   npg   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.5  w=288 nf=144
+       ad=41.76 as=42.34 pd=329.76 ps=334.34

* Cascodes on the diode and the tail leg, gated with them: their lower VSG
* holds xmp1 and xmp3 0.12 V or more above VDSAT, so the tail leg does
* not follow vdd. The stack legs have no room for one at 1.62 V.
xmp1c   npg   npg   npd   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=288 nf=144
+       ad=41.76 as=42.34 pd=329.76 ps=334.34
xmp3c   ntr   npg   ntc   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=288 nf=144
+       ad=41.76 as=42.34 pd=329.76 ps=334.34

* follower tail reference: two fingers of the tail (25 uA each, as in the
* tail) under a cascode gated from nbf, which holds them near the tail's
* drain voltage. Body on vss: the body effect lifts its VGS and keeps it
* out of triode at sf.
xmtc    ntr   nbf   ntd   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xmtr    ntd   ntr   vss   vss   sky130_fd_pr__nfet_01v8 l=0.4  w=4   nf=2
+       ad=0.58  as=1.16  pd=4.58   ps=9.16
xrvbt   ntr   vbt   vss   sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvbt   vbt   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Follower replica over its tail: a follower finger, body on source in its
* own p-well, over three fingers in series that nbf holds in triode and a
* poly trim. The follower runs at about 200 uA a finger against the
* replica's 50 uA, and the stack makes up the difference in VGS. The trim
* is high and the triode fingers are low at the cold corners, where the
* tail needs most room for swing; at ss, 1.62 V, the pfet leg sets the top.
* The tail sits 105 to 240 mV above its VDSAT over the corners.
xfollow nbf   nbf   nfs   nfs   sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xtail1  nfs   nbf   tail1 vss   sky130_fd_pr__nfet_01v8 l=0.5  w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xtail2  tail1 nbf   tail2 vss   sky130_fd_pr__nfet_01v8 l=0.5  w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xtail3  tail2 nbf   tail3 vss   sky130_fd_pr__nfet_01v8 l=0.5  w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xrtrim  tail3 vss   vss   sky130_fd_pr__res_high_po w=0.69 l=3.5
xrvbf   nbf   vbf   vss   sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvbf   vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vcas filter, opened by pd while a pull-up holds vcas at vdd, so that
* the reference column conducts as soon as pd falls. The switch is a
* transmission gate: the pfet alone, its gate at pd = 0, hardly conducts
* while the supply ramps, and at fs cold vcas then came up 14 us late.
xrvcas  ncas  ncf   vss   sky130_fd_pr__res_high_po w=0.69 l=9.5
xmcs    vcas  pd    ncf   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcsn   vcas  pdb   ncf   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcu    vcas  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1
+       ad=0.58  as=0.58  pd=4.58   ps=4.58

* power-down pulls
xmpdr   nref  pd    vss   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpdb   vb    pd    vss   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpdt   vbt   pd    vss   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpdf   vbf   pd    vss   vss   sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpu    npg   pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 l=0.15 w=1   nf=1
+       ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends lna_bias
