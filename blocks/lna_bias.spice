* ----------------------------------------------------------------------------
* lna_bias.spice : reference mirror, RC filters and power-down switches
* ----------------------------------------------------------------------------

.subckt lna_bias iref pd vcas vb vbt vbf ncas vdd vss

* pd inverter
xmpi  pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* iref series switch, opened by pd so the pin draws nothing. A pfet with
* its well on the pin: the pin sits near 1 V, where an nfet would not
* turn on from a 1.62 V gate and a well on vdd would add body effect.
xmsw  nref pd   iref iref sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=10
+     ad=2.9 as=3.48 pd=22.9 ps=27.48

* M1 reference: two fingers of M1 under two of M2, so both see the same VDS
xm2r  nref vcas nrc  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+     ad=0.58 as=1.16 pd=4.58 ps=9.16
xm1r  nrc  nref vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+     ad=0.58 as=1.16 pd=4.58 ps=9.16

* vb filter, 5 kohm and 5 pF: still 60 dB down on reference noise at
* 4.95 GHz, and fast enough for wake-up within 0.5 us
xrvb  nref vb   vss  sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvb  vb   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pfet branch at 50 uA a leg; long L so the legs barely follow vdd
xmn3  npg  nref vss  vss  sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1  npg  npg  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=70 nf=14
+     ad=10.15 as=11.6 pd=74.06 ps=84.64
xmp2  ncas npg  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=70 nf=14
+     ad=10.15 as=11.6 pd=74.06 ps=84.64
xmp3  ntr  npg  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=70 nf=14
+     ad=10.15 as=11.6 pd=74.06 ps=84.64
xmp4  nbf  npg  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=70 nf=14
+     ad=10.15 as=11.6 pd=74.06 ps=84.64

* follower tail reference, one finger of the tail
xmtr  ntr  ntr  vss  vss  sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvbt ntr  vbt  vss  sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvbt vbt  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* follower gate bias, 50 uA into 26 kohm
xrbf  nbf  vss  vss  sky130_fd_pr__res_high_po w=0.69 l=54.1
xrvbf nbf  vbf  vss  sky130_fd_pr__res_high_po w=0.69 l=9.5
xcvbf vbf  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* power-down pulls
xmpdr nref pd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdb vb   pd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdt vbt  pd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdf vbf  pd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu  npg  pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
