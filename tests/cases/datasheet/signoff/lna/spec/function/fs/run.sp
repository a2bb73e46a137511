.control
save v(rfout) v(iref) v(vdd) i(vdd)
tran 1n 300n
meas tran i_pd          avg i(vdd)   from=200n  to=300n
meas tran iref_held_v   max v(iref)  from=0     to=300n
set held = ( "$&i_pd" "$&iref_held_v" )
alterparam trel=20n
reset
tran 5p 1.22u
meas tran vpp_wake      pp  v(rfout) from=520n  to=570n
meas tran vpp           pp  v(rfout) from=770n  to=820n
meas tran i_on          avg i(vdd)   from=770n  to=820n
meas tran v_on          avg v(vdd)   from=770n  to=820n
meas tran i_pd_again    avg i(vdd)   from=1.12u to=1.22u
meas tran iref_again_v  max v(iref)  from=820n  to=1.22u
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
