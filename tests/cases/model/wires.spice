* ----------------------------------------------------------------------------
* wires.spice : lna_wires with known resistances, for the estimates step
* ----------------------------------------------------------------------------
* The pins of blocks/lna_wires.spice, each estimate as plain resistors in
* series or in parallel: the route from gsum to g1 4, rg 0.5, rs1 0.25,
* feed of Ld 2, rgf 12.5, rsf 0.75 and rt 0.4 ohm. The reference's tap
* and the feed of vddbuf end on pins that the step does not drive, so
* they carry no current.

.subckt lna_wires rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout
+ m1src refgnd vdd vddld vddbuf vss fsrc src tailgnd gate fgate

rr_a     gsum  nr1   1.5
rr_b     nr1   g1    2.5
rg_a     g1    ng1   0.3
rg_b     ng1   gate1 0.2
rs_a     m1src ntap  0.5
rs_b     m1src ntap  0.5
rs_c     ntap  vss   1e-9
rk_a     refgnd ntap 7
rf_ld    vdd   vddld 2
rf_buf   vdd   vddbuf 1
rgf_a    gate  ngf1  10
rgf_b    ngf1  fgate 2.5
rb_a     fsrc  src   0.75
rt_a     tailgnd vss 0.4
cw_d2    d2    vss   5f

.ends lna_wires
