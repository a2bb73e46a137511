* function.sp : power-down, release and a -30 dBm tone at 4.95 GHz
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* supply and reference
vdd   vdd  0    {vdd}
xref  iref pd   vdd 0 lna_iref_source

* pd held until 300 ns, then released through 1 kohm with 100 ps edges
vpd   pdin 0    pulse({vdd} 0 300n 100p 100p 10u 20u)
rpd   pdin pd   1k

* -30 dBm available from 50 ohm (20 mV EMF), off during pd
vp1   s1   0    dc 0 sin(0 20m 4.95e9 300n)
rp1   s1   rfin 50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

.save v(rfout) v(iref) i(vdd)
.tran 5p 1.1u

* power-down window, then the settled tone
.meas tran i_pd          avg i(vdd)   from=200n  to=300n
.meas tran iref_pd_max_v max v(iref)   from=0     to=300n
.meas tran i_on          avg i(vdd)   from=1.05u to=1.1u
.meas tran vpp_wake      pp  v(rfout) from=800n  to=850n
.meas tran vpp           pp  v(rfout) from=1.05u to=1.1u

* gain against the 10 mV peak that a matched load would take
.meas tran pd_current_ua param='-i_pd*1e6'
.meas tran power_mw      param='-i_on*vdd*1e3'
.meas tran gain_db       param='20*log10(vpp/2/10m)'
.meas tran gain_wake_db  param='20*log10(vpp_wake/2/10m)'
.end
