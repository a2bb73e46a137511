* ----------------------------------------------------------------------------
* lna_gm.spice : grounded-source input device, cascode and input DC block
* ----------------------------------------------------------------------------

.subckt lna_gm rfin g1 gate1 vcas d2 vss

* input DC block, top plate on g1 to keep its parasitics off the input
xcin g1   rfin  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 120 fingers of 2 um at 50 uA each: moderate inversion for gm near
* 60 mS at 6 mA, since channel noise at this L sets the noise figure
xm1  nc   gate1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120
+    ad=34.8 as=35.38 pd=274.8 ps=279.4

* cascode as wide as M1, so its replica in lna_bias runs at the same density
xm2  d2   vcas  nc  vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120
+    ad=34.8 as=35.38 pd=274.8 ps=279.4

.ends lna_gm
