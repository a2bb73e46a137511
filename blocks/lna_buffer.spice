* ----------------------------------------------------------------------------
* lna_buffer.spice : AC-coupled source follower into 50 ohm
* ----------------------------------------------------------------------------

.subckt lna_buffer d2 rfout vbf vbt vdd vss

* Cc and Rb of 430 ohm: a high-pass near 170 MHz against ripple on d2,
* and Rb is part of the d2 load that sets gain and match
xcc   gate d2    sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrb   vbf  gate  vss sky130_fd_pr__res_high_po w=2.85 l=2.5

* follower, 25 fingers at about 210 uA each: well into strong inversion,
* where its third-order term is far smaller than at the first cut's 40 uA
xmf   vdd  gate  src  src  sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=25
+     ad=7.54 as=7.54 pd=59.54 ps=59.54

* isolated p-well of the follower, so its body sits on its source and
* body effect neither costs gain nor adds distortion
xdpw  src  vdd   sky130_fd_pr__model__parasitic__diode_pw2dn area=96 perim=44
xdnw  vss  vdd   sky130_fd_pr__model__parasitic__diode_ps2dn area=264 perim=68

* tail, 110 fingers of its 50 uA reference; L of 0.5 um so its current
* holds over the supply range
xmt   src  vbt   vss  vss  sky130_fd_pr__nfet_01v8 l=0.5 w=220 nf=110
+     ad=31.9 as=32.48 pd=251.9 ps=256.48

* output DC block, bottom plate on the 50 ohm side
xcout src  rfout sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends lna_buffer
