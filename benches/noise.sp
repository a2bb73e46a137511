* noise.sp : noise figure at 4.95 GHz from .noise
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply, reference and pd
vdd   vdd  0    {vdd}
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source

* Both port resistors are noiseless and F is referred to 290 K in
* meas/noise.tcl. A resistor given temp= would be noisy at temp + tnom.
vp1   s1   0    dc 0 ac 1
rp1   s1   rfin 50 noisy=0
vp2   s2   0    dc 0
rp2   s2   rfout 50 noisy=0

xlna  rfin rfout vdd 0 iref pd lna

.control
set wr_singlescale
set wr_vecnames

* No save list here: with one, .noise finds nothing to write and aborts.
noise v(rfout) vp1 lin 1 4.95e9 4.95e9 1
setplot noise1
wrdata noise.txt inoise_spectrum

* Rf segments, body and heads, against the whole output noise
let rf_body = onoise_r.xlna.xcore.xfb.xrf1.rbody^2 + onoise_r.xlna.xcore.xfb.xrf2.rbody^2
let rf_head = onoise_r.xlna.xcore.xfb.xrf1.rhead^2 + onoise_r.xlna.xcore.xfb.xrf2.rhead^2
let rf_onoise = sqrt(rf_body + rf_head)
let rf_share_pct = 100*rf_onoise^2/onoise_spectrum^2
print onoise_spectrum rf_onoise rf_share_pct
.endc
.end
