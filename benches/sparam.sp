* sparam.sp : S-parameters, Rollett K and delta from 0.1 to 20 GHz
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply, reference and pd
vdd   vdd  0    {vdd}
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source

* ports, 1 V EMF behind 50 ohm each
vp1   s1   0    dc 0 ac 1
rp1   s1   rfin 50
vp2   s2   0    dc 0 ac 0
rp2   s2   rfout 50

xlna  rfin rfout vdd 0 iref pd lna

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)

* port 1 driven
ac lin 1991 0.1e9 20e9
wrdata drive1.txt v(rfin) v(rfout)

* port 2 driven
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 1991 0.1e9 20e9
wrdata drive2.txt v(rfin) v(rfout)
.endc
.end
