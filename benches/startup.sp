* startup.sp : supply ramp with pd low, then a -30 dBm tone
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8

* The first run starts at the powered-up operating point (ramp = 0) and
* adds the tone at ttone in 5 ps steps; that point is the final state.
* The second run ramps vdd from 0 in tramp with pd held low and the tone
* off, in steps of at most 20 ns, to tramp + 30 us.
.param tramp=10u ramp=0 ttone=20n
.csparam tramp={tramp}

* supply and reference; the reference is a pfet mirror on vdd, so it rises
* with the supply
vdd   vdd  0    pwl(0 {(1-ramp)*vdd} {tramp} {vdd})
xref  iref pd   vdd 0 lna_iref_source

* pd held low through 1 kohm
vpd   pdin 0    0
rpd   pdin pd   1k

* -30 dBm available from 50 ohm (20 mV EMF) from ttone
vp1   s1   0    dc 0 sin(0 20m 4.95e9 {ttone})
rp1   s1   rfin 50
rp2   rfout 0   50

xlna  rfin rfout vdd 0 iref pd lna

.control
save i(vdd) v(vdd) v(xlna.vcas) v(xlna.vb) v(xlna.vbt) v(xlna.vbf) v(rfout)

* operating point and tone: gain over 50 ns against the 10 mV peak that a
* matched load would take
tran 5p 150n
meas tran i_final    find i(vdd)       at=0
meas tran vcas_final find v(xlna.vcas) at=0
meas tran vb_final   find v(xlna.vb)   at=0
meas tran vbt_final  find v(xlna.vbt)  at=0
meas tran vbf_final  find v(xlna.vbf)  at=0
meas tran vpp        pp   v(rfout)     from=100n to=150n
let gain_db = 20*log10(vpp/2/0.01)
set final = ( "$&i_final" "$&vcas_final" "$&vb_final" "$&vbt_final" "$&vbf_final" "$&gain_db" )

* the ramp, tone off
alterparam ramp=1
alterparam ttone=1
reset
tran 20n 40u

* Start-up ends at the first sample after the last one at which the supply
* current lies more than 5 % from the operating point's, or a bias net
* more than 10 mV from its own; it counts from the end of the ramp, and is
* zero if all had settled by then. A bias that stays off, or settles
* elsewhere, reads the whole 30 us.
let off_i    = abs(i(vdd) - $final[1]) gt 0.05*abs($final[1])
let off_vcas = abs(v(xlna.vcas) - $final[2]) gt 0.01
let off_vb   = abs(v(xlna.vb) - $final[3]) gt 0.01
let off_vbt  = abs(v(xlna.vbt) - $final[4]) gt 0.01
let off_vbf  = abs(v(xlna.vbf) - $final[5]) gt 0.01
let off_any  = (off_i + off_vcas + off_vb + off_vbt + off_vbf) gt 0
let samples  = length(time)
let last_off = vecmax(off_any*vector(samples))
let settled  = last_off + 1
if settled ge samples
  let settled = samples - 1
end
let startup_us = 1e6*(time[settled] - tramp)
if startup_us lt 0
  let startup_us = 0
end

* supply at which the current first reaches half of its final value
let bias_on  = abs(i(vdd)) ge 0.5*abs($final[1])
let bias_on_v = vecmin(v(vdd) + 10*(1 - bias_on))

let gain_db = $final[6]
print startup_us bias_on_v gain_db
.endc
.end
