* ----------------------------------------------------------------------------
* lna_buffer.spice : AC-coupled source follower into 50 ohm
* ----------------------------------------------------------------------------

.subckt lna_buffer d2 rfout vbf vbt vdd vss

* Cc and Rb of 430 ohm: a high-pass near 170 MHz against ripple on d2,
* and Rb is part of the d2 load that sets gain and match
xcc   gate d2    sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrb   vbf  gate  vss sky130_fd_pr__res_high_po w=2.85 l=2.5

* follower, 100 fingers of 2 um for gm near 40 mS at 4 mA
xmf   vdd  gate  src  vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=100
+     ad=29 as=29.58 pd=229 ps=233.6

* tail, L of 0.5 um so its current holds over the supply range
xmt   src  vbt   vss  vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=80
+     ad=23.2 as=23.78 pd=183.2 ps=187.8

* output DC block
xcout rfout src  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends lna_buffer
