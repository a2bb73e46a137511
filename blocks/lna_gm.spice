* ----------------------------------------------------------------------------
* lna_gm.spice : grounded-source input device, cascode and input DC block
* ----------------------------------------------------------------------------

.subckt lna_gm rfin gsum gate1 vcas d2 m1src vss

* input DC block, top plate on the summing node with Rf to keep its
* parasitics off the input
xcin gsum rfin  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 140 fingers of 2 um at 50 uA each: moderate inversion, and the gm that
* holds the noise figure at the slow hot corner, where channel noise of
* this L sets it. Fingers of 1 um would cut the gate poly's 0.38 ohm to a
* quarter, but in this kit they give 6 % less gm at the same current
* (55.3 against 59.0 mS at ss), which costs more noise than the
* resistance they save (doc/failures.rst, entry 42).
* Sources on their own plate, m1src, which the top level returns to vss
* through the drawing's estimate; the body is the substrate on vss.
xm1  nc   gate1 m1src vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=140
+    ad=40.6 as=41.18 pd=320.6 ps=325.18

* cascode as wide as M1, so its replica in lna_bias runs at the same density
xm2  d2   vcas  nc  vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=140
+    ad=40.6 as=41.18 pd=320.6 ps=325.18

.ends lna_gm
