* psr.sp : supply tone from vdd to the 50 ohm output
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply carries the tone, reference and pd
vdd   vdd  0    dc {vdd} ac 1
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source

* both ports terminated
rp1   rfin 0    50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rfout)
ac dec 20 1e6 100e6
wrdata psr.txt v(vdd) v(rfout)
.endc
.end
