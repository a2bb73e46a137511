* ----------------------------------------------------------------------------
* lna_wires.spice : wire loads and resistance estimates of the drawing
* ----------------------------------------------------------------------------

.subckt lna_wires rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout
+ m1src refgnd vdd vddld vddbuf vss fsrc src tailgnd gate fgate
+ route_cin_sq=2.6 route_down_sq=1.8
+ gate_fingers=140 gate_w=2 gate_l=0.15 gate_end_cuts=2 gate_head_sq=1.3
+ gate_mcon=560 gate_via1=578 gate_via2=208 gate_via3=812
+ gate_bus_sq=40.5 gate_plate_sq=21.1
+ src_licon=426 src_mcon=213 src_via1=142 src_via2=195 src_via3=187
+ src_plate_sq=30
+ ref_licon=12 ref_mcon=10 ref_via1=6 ref_via2=3 ref_via3=3 ref_strap_sq=20
+ feed_sq=4 feed_via4=40
+ fsrc_licon=324 fsrc_mcon=180 fsrc_via1=180 fsrc_via2=324 fsrc_plate_sq=13.9
+ tail_licon=654 tail_mcon=327 tail_via1=327 tail_via2=1508 tail_plate_sq=43.0
+ tail_join_sq=0.86
+ fdrn_licon=96 fdrn_mcon=80 fdrn_via1=276 fdrn_via2=146 fdrn_plate_sq=15.7
+ fdrn_strip_sq=8.4
+ fgate_fingers=32 fgate_w=2 fgate_l=0.15 fgate_end_cuts=2 fgate_head_sq=1.1
+ fgate_mcon=164 fgate_bar_sq=32.8
+ pw_area=108.54 pw_perim=73.48 dnw_area=221.8 dnw_perim=84.92

* Extraction is capacitance only, so these resistances of the drawing are
* estimates from its counts and squares on the kit's r+c parameters and
* contact models, each at the corner's values and temperature. The counts
* above are what the drawing of layout/lna_core.tcl gives at least
* (squares at most); tests/layout.test recounts them on the built GDS.

* ----------------------------------------------------------------------------
* g1 route, the summing node of Cin and Rf (gsum) to pin g1
* ----------------------------------------------------------------------------
* Rf's head joins Cin's top plate (met4, 29.6 um square) at the middle of
* its right edge, and the route leaves the plate through 3.2 um of its
* bottom edge at the left corner, where the drawing keeps a gap with pin
* gsum on the plate and g1 on the route's head. The spread across the
* plate from the joint to that corner, a square with the crowding at both
* ends, is counted as route_cin_sq, for an exit of at least 3.2 um (the
* plate route_exit of layout/lna_core.tcl). The route, met3 and met4 joined by
* via3 arrays, runs down the core's left side to pin g1 beside the gate1
* plate's left end (route_down_sq, squares of met4 with met3 beside it at
* its sheet ratio, and the turn out of the head). The top level's joins
* across the 0.4 um gaps under Cin (3.2 um wide) and from g1 to gate1
* (2 um wide) are left out, 0.13 and 0.2 squares of met4.

rr_cin   gsum  nr1   {rm4*route_cin_sq} tc1={tc1sky130_fd_pr__res_generic_m4}
rr_down  nr1   g1    {rm4*route_down_sq} tc1={tc1sky130_fd_pr__res_generic_m4}

* ----------------------------------------------------------------------------
* M1 gate network, g1 to the fingers
* ----------------------------------------------------------------------------
* Pin gate1 stands at the left end of a met3 and met4 plate (via3 between
* them) under the bottom gate bus, which a via2 array feeds along its
* length. The plate carries the bottom ends' half of the gate current,
* drawn evenly, and feeds the top bus at its two ends (an eighth of the
* current each) and at its middle (a quarter): the mean drop at the gates
* is 0.32 of the plate's end-to-end resistance, counted as a third of its
* squares (gate_plate_sq, met3 and met4 in parallel). The met1 and met2
* top bus is fed at its ends and its middle; its two segments
* (gate_bus_sq each, end feed to middle feed) carry the top ends' half of
* the current, drawn evenly and fed at both ends (a twelfth), a quarter
* of the current each: a 48th of a segment's squares, referred to the
* whole current. Every finger end has
* gate_end_cuts licon cuts stacked along it; the first lies at the
* finger, each further one behind at most gate_head_sq squares of head
* poly. A finger's distributed poly, contacted at both ends, is
* rp1 w / (12 l). The li pad and the via stacks' short runs are left out
* (under a milliohm).

rg_plate g1    ng4   {rm3*gate_plate_sq/3}
+        tc1={tc1sky130_fd_pr__res_generic_m3}
rg_via3  ng4   ng3   mrcvia3 m={gate_via3}
rg_via2  ng3   ng2   mrcvia2 m={gate_via2}
rg_via1  ng2   ng1   mrcvia  m={gate_via1}
rg_bus   ng1   ngm   {rm1*gate_bus_sq/48} tc1={tc1sky130_fd_pr__res_generic_m1}
rg_mcon  ngm   ngl   mrcl1   m={gate_mcon}
rg_lic1  ngl   ngp   mrcp1   m={2*gate_fingers}
rg_lic2  ngl   ngh   mrcp1   m={2*gate_fingers*(gate_end_cuts-1)}
rg_head  ngh   ngp   {rp1*gate_head_sq/(2*gate_fingers*(gate_end_cuts-1))}
+        tc1={tc1sky130_fd_pr__res_generic_pobody}
rg_poly  ngp   gate1 {rp1*gate_w/(12*gate_l)/gate_fingers}
+        tc1={tc1sky130_fd_pr__res_generic_pobody}

* ----------------------------------------------------------------------------
* M1 sources to the vss pin, and the Kelvin tap of the reference
* ----------------------------------------------------------------------------
* The kit's nfet carries rsh nrs of diffusion (about 34 ohm a 2 um finger)
* but no contact, so the stripe contacts are counted here: six licon, three
* mcon and two via1 on each of M1's 71 source strips (the dummies' strips,
* also on m1src, are not counted), then via2 and via3 arrays up to the met4
* plate. The plate is fed along its length and reaches the m1src pins at
* both ends, with a gap at its middle that no source current crosses: its
* mean drop is a twelfth of its end-to-end resistance. The reference's
* ground, refgnd, joins the plate at that mean drop through its own cuts
* and strap (a met3 riser and a met4 strap in series, at equal sheet
* resistance). Its cuts carry xm1r's and xm1leg's current as one, with
* both sources on refgnd. In the drawing xm1r's 100 uA cross its own six
* licon (3.0 mV at typical, as on M1's inner strips), while xm1leg's 50 uA
* cross its own six (1.5 mV) and 69 um of 0.3 um met2 to the riser
* (about 29 ohm, 1.4 mV): the two sources stand within 0.1 mV of each
* other, so the mirror ratio holds, and about 0.3 mV above this lumped
* figure, about 0.3 % of M1's current.

rs_licon m1src ns1   mrcn    m={src_licon}
rs_mcon  ns1   ns2   mrcl1   m={src_mcon}
rs_via1  ns2   ns3   mrcvia  m={src_via1}
rs_via2  ns3   ns4   mrcvia2 m={src_via2}
rs_via3  ns4   ntap  mrcvia3 m={src_via3}
rs_plate ntap  vss   {rm4*src_plate_sq/12} tc1={tc1sky130_fd_pr__res_generic_m4}

rk_licon refgnd nk1  mrcn    m={ref_licon}
rk_mcon  nk1   nk2   mrcl1   m={ref_mcon}
rk_via1  nk2   nk3   mrcvia  m={ref_via1}
rk_via2  nk3   nk4   mrcvia2 m={ref_via2}
rk_via3  nk4   nk5   mrcvia3 m={ref_via3}
rk_strap nk5   ntap  {rm3*ref_strap_sq} tc1={tc1sky130_fd_pr__res_generic_m3}

* ----------------------------------------------------------------------------
* vdd feeds of Ld and of the follower drain
* ----------------------------------------------------------------------------
* Planned met4 runs of the top level, which is not drawn. The follower's
* feed goes on through lna_buffer's vdd plate, its cuts and its drain
* strips to its fingers, whose end is the buffer's vdd pin. The plate
* (met3, fdrn_plate_sq end to end) is fed at both ends, where the buffer
* has its two vdd pins, and drawn evenly along its length: its mean drop
* is a twelfth of its end-to-end resistance. Each of the 16 drain strips
* carries a sixteenth of the current on met1 from the vdd bar over the
* deep n-well's edge to the far end of its diffusion (fdrn_strip_sq, the
* whole strip, more than its mean).

rf_ld    vdd   nfl   mrcvia4 m={feed_via4}
rf_ldm   nfl   vddld {rm4*feed_sq} tc1={tc1sky130_fd_pr__res_generic_m4}
rf_buf   vdd   nfb   mrcvia4 m={feed_via4}
rf_bufm  nfb   nfd1  {rm4*feed_sq} tc1={tc1sky130_fd_pr__res_generic_m4}
rf_dplat nfd1  nfd2  {rm3*fdrn_plate_sq/12} tc1={tc1sky130_fd_pr__res_generic_m3}
rf_dvia2 nfd2  nfd3  mrcvia2 m={fdrn_via2}
rf_dvia1 nfd3  nfd4  mrcvia  m={fdrn_via1}
rf_dstrp nfd4  nfd6  {rm1*fdrn_strip_sq/16} tc1={tc1sky130_fd_pr__res_generic_m1}
rf_dmcon nfd6  nfd5  mrcl1   m={fdrn_mcon}
rf_dlic  nfd5  vddbuf mrcn   m={fdrn_licon}

* ----------------------------------------------------------------------------
* Follower gate network, Cc's plate (gate) to the fingers (fgate)
* ----------------------------------------------------------------------------
* Pin fgate stands at the left end of a met1 bar over the fingers' top
* ends (fgate_bar_sq end to end), which takes the current down through
* fgate_mcon mcon along its length: drawn evenly and fed at one end, it
* acts as a third of its squares. Each finger is contacted at its top end
* only, with fgate_end_cuts licon stacked along a head, the first at the
* finger, each further one behind at most fgate_head_sq squares of head
* poly. A finger's distributed poly, fed from one end, is rp1 w / (3 l).
* The li between the mcon and the cuts, which share their rows, is left
* out (under 0.05 ohm).

rgf_bar  gate  ngf1  {rm1*fgate_bar_sq/3} tc1={tc1sky130_fd_pr__res_generic_m1}
rgf_mcon ngf1  ngfl  mrcl1   m={fgate_mcon}
rgf_lic1 ngfl  ngfp  mrcp1   m={fgate_fingers}
rgf_lic2 ngfl  ngfh  mrcp1   m={fgate_fingers*(fgate_end_cuts-1)}
rgf_head ngfh  ngfp  {rp1*fgate_head_sq/(fgate_fingers*(fgate_end_cuts-1))}
+        tc1={tc1sky130_fd_pr__res_generic_pobody}
rgf_poly ngfp  fgate {rp1*fgate_w/(3*fgate_l)/fgate_fingers}
+        tc1={tc1sky130_fd_pr__res_generic_pobody}

* ----------------------------------------------------------------------------
* Follower source and tail return of lna_buffer
* ----------------------------------------------------------------------------
* The kit's nfet carries its diffusion's sheet resistance but no contact,
* so the follower's source strips are counted from fsrc to the plate that
* meets Cout and the tail's drains (src), and the tail's source strips
* from tailgnd to the vss pin. The counts are what layout/lna_buffer.tcl
* gives at least, the squares at most.
*
* The follower's 18 source strips have three licon columns each; ten mcon
* and ten via1 a strip reach a met2 plate over the row and a via2 array
* the fsrc plate on met3 (fsrc_plate_sq end to end), which the top level
* joins to src at its middle, under the riser to Cout: each half is drawn
* evenly along its length, so the two halves act as a twelfth of the
* plate's squares. The tail's source strips reach each row's met3 plate
* (tail_plate_sq end to end, row A) through a met2 plate and a via2
* array; both rows' plates end in a met3 bar at each end of the rows,
* where the two tailgnd pins stand. A row fed evenly and tapped at both
* ends acts as a twelfth of its squares, the two rows in parallel as a
* 24th; each of the four bar pieces from a row to its pin (tail_join_sq)
* carries a quarter of the current.

rb_slic  fsrc  nb1   mrcn    m={fsrc_licon}
rb_smcon nb1   nb2   mrcl1   m={fsrc_mcon}
rb_svia1 nb2   nb3   mrcvia  m={fsrc_via1}
rb_svia2 nb3   nb4   mrcvia2 m={fsrc_via2}
rb_splat nb4   src   {rm3*fsrc_plate_sq/12} tc1={tc1sky130_fd_pr__res_generic_m3}

rt_lic   tailgnd nt1 mrcn    m={tail_licon}
rt_mcon  nt1   nt2   mrcl1   m={tail_mcon}
rt_via1  nt2   nt3   mrcvia  m={tail_via1}
rt_via2  nt3   nt4   mrcvia2 m={tail_via2}
rt_plate nt4   vss   {rm3*(tail_plate_sq/24+tail_join_sq/4)} tc1={tc1sky130_fd_pr__res_generic_m3}

* Junctions of the follower's isolated p-well (on fsrc) to its deep
* n-well (on the buffer's vdd) and of the deep n-well to the substrate,
* from the drawn well areas and perimeters: the p-well is the deep n-well
* less its n-well ring, the tub the deep n-well with its ring (the ring
* reaches 0.4 um past it). Magic extracts no well diode, only each well's
* area capacitance (120 aF/um2), so these diodes carry the junctions' DC
* current, which a supply ramp at the hot corners forward-biases, and
* their sidewalls; the area part is counted twice, about 13 fF on fsrc and
* 27 fF on the buffer's vdd.
xdpw     fsrc  vddbuf sky130_fd_pr__model__parasitic__diode_pw2dn area={pw_area} perim={pw_perim}
xdnw     vss   vddbuf sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perim}

* ----------------------------------------------------------------------------
* Wire loads to substrate
* ----------------------------------------------------------------------------
* The drawn core's own nets are extracted with it; d2 keeps its run from
* the core's edge to Ld and Cc, about 50 um of met4

cw_rfin  rfin  vss 20f
cw_d2    d2    vss 5f
cw_rfout rfout vss 20f

.ends lna_wires
