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

.control
save v(rfout)
op

* device paths; pfets give magnitudes
set n    = msky130_fd_pr__nfet_01v8
set p    = msky130_fd_pr__pfet_01v8
set gm   = xlna.xcore.xgm
set buf  = xlna.xbuf
set bias = xlna.xcore.xbias
set cas  = xlna.xcas

* VDS - VDSAT in mV: signal path. M2 needs 150 mV, 100 of them for the
* swing at d2; every other device 100 mV
let hr_m1_mv                     = 1e3*(abs(@m.{$gm}.xm1.{$n}[vds])       - abs(@m.{$gm}.xm1.{$n}[vdsat]))
let hr_m2_mv                     = 1e3*(abs(@m.{$gm}.xm2.{$n}[vds])       - abs(@m.{$gm}.xm2.{$n}[vdsat]))
let hr_follower_mv               = 1e3*(abs(@m.{$buf}.xmf.{$n}[vds])      - abs(@m.{$buf}.xmf.{$n}[vdsat]))
let hr_tail_mv                   = 1e3*(abs(@m.{$buf}.xmt.{$n}[vds])      - abs(@m.{$buf}.xmt.{$n}[vdsat]))

* bias legs. The triode fingers under the replicas work as resistors
* and carry no figure.
let hr_m1_reference_mv           = 1e3*(abs(@m.{$bias}.xm1r.{$n}[vds])    - abs(@m.{$bias}.xm1r.{$n}[vdsat]))
let hr_m2_reference_mv           = 1e3*(abs(@m.{$bias}.xm2r.{$n}[vds])    - abs(@m.{$bias}.xm2r.{$n}[vdsat]))
let hr_m1_leg_mv                 = 1e3*(abs(@m.{$bias}.xm1leg.{$n}[vds])  - abs(@m.{$bias}.xm1leg.{$n}[vdsat]))
let hr_m2_leg_mv                 = 1e3*(abs(@m.{$bias}.xm2leg.{$n}[vds])  - abs(@m.{$bias}.xm2leg.{$n}[vdsat]))
let hr_pfet_diode_mv             = 1e3*(abs(@m.{$bias}.xmp1.{$p}[vds])    - abs(@m.{$bias}.xmp1.{$p}[vdsat]))
let hr_pfet_diode_cascode_mv     = 1e3*(abs(@m.{$bias}.xmp1c.{$p}[vds])   - abs(@m.{$bias}.xmp1c.{$p}[vdsat]))
let hr_pfet_cascode_leg_mv       = 1e3*(abs(@m.{$bias}.xmp2.{$p}[vds])    - abs(@m.{$bias}.xmp2.{$p}[vdsat]))
let hr_pfet_tail_leg_mv          = 1e3*(abs(@m.{$bias}.xmp3.{$p}[vds])    - abs(@m.{$bias}.xmp3.{$p}[vdsat]))
let hr_pfet_tail_cascode_mv      = 1e3*(abs(@m.{$bias}.xmp3c.{$p}[vds])   - abs(@m.{$bias}.xmp3c.{$p}[vdsat]))
let hr_pfet_follower_leg_mv      = 1e3*(abs(@m.{$bias}.xmp4.{$p}[vds])    - abs(@m.{$bias}.xmp4.{$p}[vdsat]))
let hr_tail_reference_mv         = 1e3*(abs(@m.{$bias}.xmtr.{$n}[vds])    - abs(@m.{$bias}.xmtr.{$n}[vdsat]))
let hr_tail_reference_cascode_mv = 1e3*(abs(@m.{$bias}.xmtc.{$n}[vds])    - abs(@m.{$bias}.xmtc.{$n}[vdsat]))
let hr_follower_replica_mv       = 1e3*(abs(@m.{$bias}.xfollow.{$n}[vds]) - abs(@m.{$bias}.xfollow.{$n}[vdsat]))
let hr_cascode_replica_mv        = 1e3*(abs(@m.{$cas}.xcascode.{$n}[vds]) - abs(@m.{$cas}.xcascode.{$n}[vdsat]))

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
.endc
.end
