* noise.sp : noise figure from 4.0 to 6.0 GHz from .noise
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

* One Rf segment alone, fed from a current source: the product of its
* output and input noise, over 4k, is its noise temperature. This checks
* that the kit's poly resistor makes thermal noise without naming the
* core's devices, which an extracted core renumbers.
ichk  0    nchk dc 0 ac 1
xrchk nchk 0    0 sky130_fd_pr__res_high_po w=5.73 l=4.5

.control
set wr_singlescale
set wr_vecnames

* No save list here: with one, .noise finds nothing to write and aborts.
* 50 MHz steps put a point on 4.95 GHz, where meas/noise.tcl reads nf_db.
noise v(rfout) vp1 lin 41 4.0e9 6.0e9 1
setplot noise1
wrdata noise.txt inoise_spectrum

print onoise_spectrum

* the Rf segment alone at 1 MHz, its spectrum the current plot; its
* noise temperature is the circuit's
noise v(nchk) ichk lin 1 1e6 1e6 1
let rf_noise_kelvin = onoise_spectrum*inoise_spectrum/(4*1.380649e-23)
print rf_noise_kelvin
.endc
.end
