* ----------------------------------------------------------------------------
* rlc.sp : lossy series RL with a shunt C at port 2, both drive runs
* ----------------------------------------------------------------------------
* 10 ohm + 2 nH in series, 0.5 pF from port 2 to ground: complex,
* frequency-dependent and unequal at the two ports.
* ----------------------------------------------------------------------------

* ports
v1    s1    0      dc 0 ac 1
rs1   s1    rfin   50 noisy=0
v2    s2    0      dc 0 ac 0
rs2   s2    rfout  50 noisy=0

* network
rser  rfin  mid    10
lser  mid   rfout  2e-9
csh   rfout 0      0.5e-12

.control
set wr_singlescale
set wr_vecnames
ac lin 399 0.1e9 20e9
wrdata drive1.txt v(rfin) v(rfout)
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac lin 399 0.1e9 20e9
wrdata drive2.txt v(rfin) v(rfout)
.endc
.end
