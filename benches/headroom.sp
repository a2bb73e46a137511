* headroom.sp : VDS - VDSAT of the signal and bias devices
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply, reference and pd
vdd   vdd  0    {vdd}
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source

* ports terminated
rp1   rfin 0    50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

* ----------------------------------------------------------------------------
* Probes for the devices of lna_core, lna_buffer and lna_casgate
* ----------------------------------------------------------------------------
* A drawn block's extracted netlist numbers its devices, so each device is
* read through a one-finger copy whose terminals follow the block's nets,
* read as voltage probes, through ideal buffers. Same L, finger width,
* VGS, VDS and VBS give the same VDSAT; the copy draws nothing from the
* block. The nets carry the names that Magic gives them (instance and net
* joined by an underscore in the core; lna_buffer's and lna_casgate's
* keep their schematic names), so the bench reads the extracted blocks,
* which signoff/lna.toml simulates.

.subckt hr_nfet d g s b l=0.15 w=2
ed    dp   0    d    0    1
eg    gp   0    g    0    1
es    sp   0    s    0    1
eb    bp   0    b    0    1
xdev  dp   gp   sp   bp   sky130_fd_pr__nfet_01v8 l={l} w={w} nf=1
+     ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends hr_nfet

.subckt hr_pfet d g s b l=0.15 w=2
ed    dp   0    d    0    1
eg    gp   0    g    0    1
es    sp   0    s    0    1
eb    bp   0    b    0    1
xdev  dp   gp   sp   bp   sky130_fd_pr__pfet_01v8 l={l} w={w} nf=1
+     ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends hr_pfet

* core nets, read as probes so that the extracted netlist's names serve
bnet_nc     hr_nc     0 v=v(xlna.xcore.xgm_nc)
bnet_gate1  hr_gate1  0 v=v(xlna.gate1)
bnet_d2     hr_d2     0 v=v(xlna.d2)
bnet_vcas   hr_vcas   0 v=v(xlna.vcas)
bnet_nrc    hr_nrc    0 v=v(xlna.xcore.xbias_nrc)
bnet_nref   hr_nref   0 v=v(xlna.xcore.xbias_nref)
bnet_nleg   hr_nleg   0 v=v(xlna.xcore.xbias_nleg)
bnet_npg    hr_npg    0 v=v(xlna.xcore.xbias_npg)
bnet_npd    hr_npd    0 v=v(xlna.xcore.xbias_npd)
bnet_ncas   hr_ncas   0 v=v(xlna.ncas)
bnet_ntc    hr_ntc    0 v=v(xlna.xcore.xbias_ntc)
bnet_ntr    hr_ntr    0 v=v(xlna.xcore.xbias_ntr)
bnet_nbf    hr_nbf    0 v=v(xlna.xcore.xbias_nbf)
bnet_ntd    hr_ntd    0 v=v(xlna.xcore.xbias_ntd)
bnet_nfs    hr_nfs    0 v=v(xlna.xcore.xbias_nfs)

* buffer and cascode-gate nets: the follower's drain behind its feed, its
* gate behind Cc, its source and well on fsrc, the tail's sources on
* their return, and the replica's drain
bnet_vddbuf hr_vddbuf 0 v=v(xlna.vddbuf)
bnet_fgate  hr_fgate  0 v=v(xlna.fgate)
bnet_fsrc   hr_fsrc   0 v=v(xlna.fsrc)
bnet_src    hr_src    0 v=v(xlna.src)
bnet_vbt    hr_vbt    0 v=v(xlna.vbt)
bnet_tgnd   hr_tgnd   0 v=v(xlna.tailgnd)
bnet_cdrn   hr_cdrn   0 v=v(xlna.xcas.drain)

* signal path
xm1     hr_nc    hr_gate1 0        0        hr_nfet l=0.15
xm2     hr_d2    hr_vcas  hr_nc    0        hr_nfet l=0.15

* follower, its body on its source, and its tail
xmf     hr_vddbuf hr_fgate hr_fsrc hr_fsrc  hr_nfet l=0.15
xmt     hr_src   hr_vbt   hr_tgnd  0        hr_nfet l=0.4

* reference column and leg
xm1r    hr_nrc   hr_nref  0        0        hr_nfet l=0.15
xm2r    hr_nref  hr_vcas  hr_nrc   0        hr_nfet l=0.15
xm1leg  hr_nleg  hr_nref  0        0        hr_nfet l=0.15
xm2leg  hr_npg   hr_vcas  hr_nleg  0        hr_nfet l=0.15

* pfet turn-around and its cascodes
xmp1    hr_npd   hr_npg   vdd      vdd      hr_pfet l=0.5
xmp1c   hr_npg   hr_npg   hr_npd   vdd      hr_pfet l=0.15
xmp2    hr_ncas  hr_npg   vdd      vdd      hr_pfet l=0.5
xmp3    hr_ntc   hr_npg   vdd      vdd      hr_pfet l=0.5
xmp3c   hr_ntr   hr_npg   hr_ntc   vdd      hr_pfet l=0.15
xmp4    hr_nbf   hr_npg   vdd      vdd      hr_pfet l=0.5

* tail reference and follower replica
xmtr    hr_ntd   hr_ntr   0        0        hr_nfet l=0.4
xmtc    hr_ntr   hr_nbf   hr_ntd   0        hr_nfet l=0.15
xfollow hr_nbf   hr_nbf   hr_nfs   hr_nfs   hr_nfet l=0.15

* cascode replica of lna_casgate, over its triode fingers
xcasr   hr_ncas  hr_ncas  hr_cdrn  0        hr_nfet l=0.15

.control
save v(rfout)
op

* device paths; pfets give magnitudes
set n    = msky130_fd_pr__nfet_01v8
set p    = msky130_fd_pr__pfet_01v8

* VDS - VDSAT in mV. M2 needs 150 mV, 100 of them for the swing at d2;
* every other device 100 mV. The triode fingers under the replicas work as
* resistors and carry no figure.
let hr_m1_mv                     = 1e3*(abs(@m.xm1.xdev.{$n}[vds])     - abs(@m.xm1.xdev.{$n}[vdsat]))
let hr_m2_mv                     = 1e3*(abs(@m.xm2.xdev.{$n}[vds])     - abs(@m.xm2.xdev.{$n}[vdsat]))
let hr_follower_mv               = 1e3*(abs(@m.xmf.xdev.{$n}[vds])     - abs(@m.xmf.xdev.{$n}[vdsat]))
let hr_tail_mv                   = 1e3*(abs(@m.xmt.xdev.{$n}[vds])     - abs(@m.xmt.xdev.{$n}[vdsat]))
let hr_m1_reference_mv           = 1e3*(abs(@m.xm1r.xdev.{$n}[vds])    - abs(@m.xm1r.xdev.{$n}[vdsat]))
let hr_m2_reference_mv           = 1e3*(abs(@m.xm2r.xdev.{$n}[vds])    - abs(@m.xm2r.xdev.{$n}[vdsat]))
let hr_m1_leg_mv                 = 1e3*(abs(@m.xm1leg.xdev.{$n}[vds])  - abs(@m.xm1leg.xdev.{$n}[vdsat]))
let hr_m2_leg_mv                 = 1e3*(abs(@m.xm2leg.xdev.{$n}[vds])  - abs(@m.xm2leg.xdev.{$n}[vdsat]))
let hr_pfet_diode_mv             = 1e3*(abs(@m.xmp1.xdev.{$p}[vds])    - abs(@m.xmp1.xdev.{$p}[vdsat]))
let hr_pfet_diode_cascode_mv     = 1e3*(abs(@m.xmp1c.xdev.{$p}[vds])   - abs(@m.xmp1c.xdev.{$p}[vdsat]))
let hr_pfet_cascode_leg_mv       = 1e3*(abs(@m.xmp2.xdev.{$p}[vds])    - abs(@m.xmp2.xdev.{$p}[vdsat]))
let hr_pfet_tail_leg_mv          = 1e3*(abs(@m.xmp3.xdev.{$p}[vds])    - abs(@m.xmp3.xdev.{$p}[vdsat]))
let hr_pfet_tail_cascode_mv      = 1e3*(abs(@m.xmp3c.xdev.{$p}[vds])   - abs(@m.xmp3c.xdev.{$p}[vdsat]))
let hr_pfet_follower_leg_mv      = 1e3*(abs(@m.xmp4.xdev.{$p}[vds])    - abs(@m.xmp4.xdev.{$p}[vdsat]))
let hr_tail_reference_mv         = 1e3*(abs(@m.xmtr.xdev.{$n}[vds])    - abs(@m.xmtr.xdev.{$n}[vdsat]))
let hr_tail_reference_cascode_mv = 1e3*(abs(@m.xmtc.xdev.{$n}[vds])    - abs(@m.xmtc.xdev.{$n}[vdsat]))
let hr_follower_replica_mv       = 1e3*(abs(@m.xfollow.xdev.{$n}[vds]) - abs(@m.xfollow.xdev.{$n}[vdsat]))
let hr_cascode_replica_mv        = 1e3*(abs(@m.xcasr.xdev.{$n}[vds])   - abs(@m.xcasr.xdev.{$n}[vdsat]))

compose hr_all values hr_m1_mv hr_m2_mv hr_follower_mv hr_tail_mv
+ hr_m1_reference_mv hr_m2_reference_mv hr_m1_leg_mv hr_m2_leg_mv
+ hr_pfet_diode_mv hr_pfet_diode_cascode_mv hr_pfet_cascode_leg_mv
+ hr_pfet_tail_leg_mv hr_pfet_tail_cascode_mv hr_pfet_follower_leg_mv
+ hr_tail_reference_mv hr_tail_reference_cascode_mv hr_follower_replica_mv
+ hr_cascode_replica_mv
let hr_min_mv = vecmin(hr_all)

print hr_m1_mv hr_m2_mv hr_follower_mv hr_tail_mv
print hr_m1_reference_mv hr_m2_reference_mv hr_m1_leg_mv hr_m2_leg_mv
print hr_pfet_diode_mv hr_pfet_diode_cascode_mv hr_pfet_cascode_leg_mv
print hr_pfet_tail_leg_mv hr_pfet_tail_cascode_mv hr_pfet_follower_leg_mv
print hr_tail_reference_mv hr_tail_reference_cascode_mv hr_follower_replica_mv
print hr_cascode_replica_mv
print hr_min_mv

* DC currents in mA, for the current density of the drawn plates: M1's
* sources and the reference's ground through their estimates in lna_wires
* (rs_plate carries both to vss, rk_strap the reference's alone), and the
* follower tail through its return (rt_plate, from tailgnd to vss)
let i_ref_ma  = 1e3*@r.xlna.xwires.rk_strap[i]
let i_m1_ma   = 1e3*@r.xlna.xwires.rs_plate[i] - i_ref_ma
let i_tail_ma = 1e3*@r.xlna.xwires.rt_plate[i]
print i_m1_ma i_ref_ma i_tail_ma
.endc
.end
