* ----------------------------------------------------------------------------
* asym.sp : pi network with unequal shunt arms, both drive runs
* ----------------------------------------------------------------------------
* 100 ohm at port 1, 40 ohm series, 300 ohm at port 2, so S11 and S22
* differ.  Each run is written with both column orders.
* ----------------------------------------------------------------------------

* ports
v1    s1    0      dc 0 ac 1
rs1   s1    rfin   50 noisy=0
v2    s2    0      dc 0 ac 0
rs2   s2    rfout  50 noisy=0

* network
rp1   rfin  0      100
rser  rfin  rfout  40
rp2   rfout 0      300

.control
set wr_singlescale
set wr_vecnames
ac lin 399 0.1e9 20e9
wrdata drive1.txt     v(rfin) v(rfout)
wrdata drive1_rev.txt v(rfout) v(rfin)
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac lin 399 0.1e9 20e9
wrdata drive2.txt     v(rfin) v(rfout)
wrdata drive2_rev.txt v(rfout) v(rfin)
.endc
.end
