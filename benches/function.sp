* function.sp : power-down, release, a -30 dBm tone, power-down again
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* pd released at trel and asserted again at tpd, 800 ns (3960 periods of
* the tone) later. The first run holds pd to 300 ns in coarse steps; the
* second starts from the same operating point and releases at 20 ns.
.param trel=300n tpd={trel+800n}

* supply and reference
vdd   vdd  0    {vdd}
xref  iref pd   vdd 0 lna_iref_source

* pd through 1 kohm with 100 ps edges
vpd   pdin 0    pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {tpd} 0 {tpd+100p} {vdd})
rpd   pdin pd   1k

* -30 dBm available from 50 ohm (20 mV EMF) from trel; the same tone in
* antiphase from tpd, a whole number of periods later, turns it off
vp1   s1   s0   dc 0 sin(0 20m 4.95e9 {trel})
vp1n  s0   0    dc 0 sin(0 -20m 4.95e9 {tpd})
rp1   s1   rfin 50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

.control
save v(rfout) v(iref) v(vdd) i(vdd)

* pd held from the operating point, tone off
tran 1n 300n
meas tran i_pd          avg i(vdd)   from=200n  to=300n
meas tran iref_held_v   max v(iref)  from=0     to=300n
set held = ( "$&i_pd" "$&iref_held_v" )

* released at 20 ns, 5 ps steps for the tone, pd again at 820 ns
alterparam trel=20n
reset
tran 5p 1.22u
meas tran vpp_wake      pp  v(rfout) from=520n  to=570n
meas tran vpp           pp  v(rfout) from=770n  to=820n
meas tran i_on          avg i(vdd)   from=770n  to=820n
meas tran v_on          avg v(vdd)   from=770n  to=820n
meas tran i_pd_again    avg i(vdd)   from=1.12u to=1.22u
meas tran iref_again_v  max v(iref)  from=820n  to=1.22u

* the worse of the two pd windows, by magnitude; gain against the 10 mV peak that a
* matched load would take
let pd_both       = vector(2)
let pd_both[0]    = abs($held[1])
let pd_both[1]    = abs(i_pd_again)
let iref_both     = vector(2)
let iref_both[0]  = $held[2]
let iref_both[1]  = iref_again_v
let pd_current_ua = 1e6*vecmax(pd_both)
let iref_pd_max_v = vecmax(iref_both)
let power_mw      = -1e3*i_on*v_on
let gain_db       = 20*log10(vpp/2/0.01)
let gain_wake_db  = 20*log10(vpp_wake/2/0.01)
print pd_current_ua iref_pd_max_v power_mw gain_db gain_wake_db
.endc
.end
