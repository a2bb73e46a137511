* no_m1.spice : cells whose core lacks M1, for the model bench's tests
.subckt lna_core rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd vdd vss m1src refgnd
xcin  gsum rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm2   d2   vcas nc   vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=140 m=140
.ends lna_core
.subckt lna_casgate ncas vcas vss
xcdec vcas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends lna_casgate
.subckt lna_buffer d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate
xcc   gate d2   sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends lna_buffer
