* ----------------------------------------------------------------------------
* drawn.spice : three cells as merged extractions, for role tests
* ----------------------------------------------------------------------------
* Devices numbered as Magic numbers them, drain and source in either
* order, Cc as four plates and Cout as two, Rb and the leak of src in two
* segments each, dummy fingers on tailgnd and on src, wiring capacitors
* across the buffer's devices and from the follower's gate (fgate), apart
* from Cc's plate (gate), and on the summing node of Cin and Rf (gsum),
* apart from g1. Only the nets count: the values are not simulated.

.subckt lna_core rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd vdd vss m1src refgnd
X0 m1src gate1 xgm_nc vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.39 as=0.39 ps=2.39 w=2 l=0.15 nf=1 mult=140 m=140
X1 d2 vcas xgm_nc vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.39 as=0.39 ps=2.39 w=2 l=0.15 nf=1 mult=140 m=140
X2 m1src m1src m1src vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.39 as=0.39 ps=2.39 w=2 l=0.15 nf=1 mult=4 m=4
X3 gsum net_1 vss sky130_fd_pr__res_high_po_5p73 l=4.5
X4 net_1 xfb_fb vss sky130_fd_pr__res_high_po_5p73 l=4.5
X5 xfb_fb d2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 gsum rfin sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 vb vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X8 vbf vss sky130_fd_pr__cap_mim_m3_1 l=25 w=20.48
X9 vbt vss sky130_fd_pr__cap_mim_m3_1 l=25 w=20.48
Cw0 d2 gate1 7.9e-16
Cw1 d2 vss 3.67e-14
Cw2 gsum vss 4.0e-15
Cw3 rfin gsum 0.8e-15
Cw4 g1 rfin 0.07e-15
Cw5 g1 vss 3.0e-15
Cw6 g1 gsum 0.2e-15
Cw7 gate1 gsum 0.01e-15
Cw8 gsum net_1 0.15e-15
Cw9 net_1 vss 0.6e-15
.ends lna_core

.subckt lna_casgate ncas vcas vss
X0 drain ncas ncas vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.39 as=0.39 ps=2.39 w=2 l=0.15 nf=1 mult=1 m=1
X1 drain ncas vss vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.39 as=0.39 ps=2.39 w=2 l=0.15 nf=1 mult=1 m=1
X2 vcas vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X3 vcas vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X4 ncas ncas ncas vss sky130_fd_pr__nfet_01v8 ad=1.07 pd=7.07 as=1.07 ps=7.07 w=2 l=0.15 nf=1 mult=1 m=1
Cw0 vcas vss 2.04e-13
.ends lna_casgate

.subckt lna_buffer d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate
X0 gate d2 sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
X1 gate d2 sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
X2 d2 gate sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
X3 fsrc fgate vdd fsrc sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.4 as=0.3 ps=2.4 w=2 l=0.15 nf=1 mult=32 m=32
X4 gate d2 sky130_fd_pr__cap_mim_m3_1 l=16.5 w=16.5
X5 vbf rb_mid vss sky130_fd_pr__res_high_po_2p85 l=1.25
X6 rb_mid gate vss sky130_fd_pr__res_high_po_2p85 l=1.25
X7 tailgnd vbt src vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.4 nf=1 mult=214 m=214
X8 tailgnd tailgnd tailgnd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.4 nf=1 mult=4 m=4
X9 src vss src vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15 nf=1 mult=2 m=2
X10 vss pd src vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 nf=1 mult=1 m=1
X11 src leak_mid vss sky130_fd_pr__res_high_po_0p35 l=12
X12 leak_mid vss vss sky130_fd_pr__res_high_po_0p35 l=12
X13 rfout src sky130_fd_pr__cap_mim_m3_1 l=19.4 w=19.4
X14 src rfout sky130_fd_pr__cap_mim_m3_1 l=19.4 w=19.4
Cw0 gate fsrc 1.2e-15
Cw1 d2 gate 2.1e-15
Cw2 src rfout 3.0e-15
Cw3 fsrc src 4.0e-15
Cw4 rb_mid vss 1.0e-16
Cw5 src vss 2.2e-14
Cw6 fgate fsrc 3.0e-15
Cw7 fgate vdd 1.5e-15
Cw8 gate fgate 0.5e-15
.ends lna_buffer
