* ----------------------------------------------------------------------------
* lna_casgate.spice : cascode-gate replica stack, filtered and decoupled
* ----------------------------------------------------------------------------

.subckt lna_casgate ncas vcas vss

* 50 uA from the mirror into one finger of M2 over eight of M1 in series,
* which ncas holds in triode. Their drop tracks M1's VDSAT over the
* corners and holds M1 220 to 320 mV above it.
xcascode ncas  ncas  drain vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin1 drain ncas  tap1  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin2 tap1  ncas  tap2  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin3 tap2  ncas  tap3  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin4 tap3  ncas  tap4  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin5 tap4  ncas  tap5  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin6 tap5  ncas  tap6  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin7 tap6  ncas  tap7  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xmargin8 tap7  ncas  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 pF, 2 ohm at 20 GHz, holds the cascode gate at AC ground; the filter
* from ncas and its pd switch sit in lna_bias
xcdec    vcas  vss   sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends lna_casgate
