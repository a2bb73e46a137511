* twotone.sp : two-tone intermodulation at 4.945 and 4.955 GHz
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply, reference and pd
vdd   vdd  0    {vdd}
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source

* two tones of pin_dbm available each, EMF peak sqrt(8 R P), one 50 ohm
* source; pin_dbm stands in braces of its own, where signoff looks for it
.param pin_dbm=-30
.param tone_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
vt1   src  mid  dc 0 sin(0 {emf} 4.945e9)
vt2   mid  0    dc 0 sin(0 {emf} 4.955e9)
rp1   src  rfin 50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

* Newton tolerance far below the products. trtol keeps every step at the
* 5 ps maximum: a step that follows the 10 MHz beat makes products of its
* own, and reltol alone would shorten steps at the beat peaks.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 trtol=700

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* 50 ns to settle, then one 200 ns window; saved from 100 ps early, as
* the first step lands just past tstart
tran 5p 250n 49.9n 5p
wrdata twotone.txt v(src) v(rfout)
.endc
.end
