* ----------------------------------------------------------------------------
* lna_wires.spice : wire loads and resistance estimates of the drawing
* ----------------------------------------------------------------------------

.subckt lna_wires rfin g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout
+ m1src refgnd vdd vddld vddbuf vss
+ gate_fingers=140 gate_w=2 gate_l=0.15 gate_end_cuts=2
+ gate_mcon=400 gate_via1=200 gate_via2=100 gate_via3=50 gate_bus_sq=0.5
+ src_licon=426 src_mcon=426 src_via1=284 src_via2=142 src_plate_sq=5
+ ref_licon=12 ref_mcon=8 ref_via1=8 ref_via2=4 ref_strap_sq=20
+ feed_sq=4 feed_via4=40

* Extraction is capacitance only, so these resistances of the drawing are
* estimates from its counts and squares on the kit's r+c parameters and
* contact models, each at the corner's values and temperature. The counts
* above are what the drawing must give at least (squares at most);
* tests/layout.test recounts them on the built GDS.

* ----------------------------------------------------------------------------
* M1 gate network, g1 to the fingers
* ----------------------------------------------------------------------------
* Both ends of every finger contacted; a finger's distributed poly is
* rp1 w / (12 l), the two ends' cuts in parallel.

rg_via3  g1    ng3   mrcvia3 m={gate_via3}
rg_via2  ng3   ng2   mrcvia2 m={gate_via2}
rg_via1  ng2   ng1   mrcvia  m={gate_via1}
rg_bus   ng1   ngm   {rm1*gate_bus_sq} tc1={tc1sky130_fd_pr__res_generic_m1}
rg_mcon  ngm   ngl   mrcl1   m={gate_mcon}
rg_licon ngl   ngp   mrcp1   m={2*gate_end_cuts*gate_fingers}
rg_poly  ngp   gate1 {rp1*gate_w/(12*gate_l)/gate_fingers}
+        tc1={tc1sky130_fd_pr__res_generic_pobody}

* ----------------------------------------------------------------------------
* M1 sources to the vss pin, and the Kelvin tap of the reference
* ----------------------------------------------------------------------------
* The kit's nfet carries rsh nrs of diffusion (about 34 ohm a 2 um finger)
* but no contact, so the stripe contacts are counted here. The plate is
* fed by the stripes along its length and reaches vss at both ends: its
* mean drop is a twelfth of its end-to-end resistance. The reference's
* ground, refgnd, joins the plate at that mean drop through its own cuts
* and strap.

rs_licon m1src ns1   mrcn    m={src_licon}
rs_mcon  ns1   ns2   mrcl1   m={src_mcon}
rs_via1  ns2   ns3   mrcvia  m={src_via1}
rs_via2  ns3   ntap  mrcvia2 m={src_via2}
rs_plate ntap  vss   {rm3*src_plate_sq/12} tc1={tc1sky130_fd_pr__res_generic_m3}

rk_licon refgnd nk1  mrcn    m={ref_licon}
rk_mcon  nk1   nk2   mrcl1   m={ref_mcon}
rk_via1  nk2   nk3   mrcvia  m={ref_via1}
rk_via2  nk3   nk4   mrcvia2 m={ref_via2}
rk_strap nk4   ntap  {rm3*ref_strap_sq} tc1={tc1sky130_fd_pr__res_generic_m3}

* ----------------------------------------------------------------------------
* vdd feeds of Ld and of the follower drain
* ----------------------------------------------------------------------------
* Planned met4 runs of the top level, which is not drawn

rf_ld    vdd   nfl   mrcvia3 m={feed_via4}
rf_ldm   nfl   vddld {rm4*feed_sq} tc1={tc1sky130_fd_pr__res_generic_m4}
rf_buf   vdd   nfb   mrcvia3 m={feed_via4}
rf_bufm  nfb   vddbuf {rm4*feed_sq} tc1={tc1sky130_fd_pr__res_generic_m4}

* ----------------------------------------------------------------------------
* Wire loads to substrate
* ----------------------------------------------------------------------------
* The drawn core's own nets are extracted with it; d2 keeps its run from
* the core's edge to Ld and Cc, about 50 um of met4

cw_rfin  rfin  vss 20f
cw_d2    d2    vss 5f
cw_rfout rfout vss 20f

* MIM bottom plates of lna_buffer to substrate, met3 at 12.37 aF/um2 and
* 40.99 aF/um from the Magic tech file: Cc 33 um square on d2, Cout
* 27.4 um square on rfout. The kit's MIM model leaves them out.
cb_cc    d2    vss 19f
cb_cout  rfout vss 14f

.ends lna_wires
