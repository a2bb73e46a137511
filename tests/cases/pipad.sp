* ----------------------------------------------------------------------------
* pipad.sp : matched 50 ohm resistive pi pad, both drive runs
* ----------------------------------------------------------------------------
* Port 1 (rfin) and port 2 (rfout) each see a 1 V AC EMF behind a
* noiseless 50 ohm resistor; one EMF is on per run.
* ----------------------------------------------------------------------------
.param r_shunt=150 r_series=37.5

* ports
v1    s1    0      dc 0 ac 1
rs1   s1    rfin   50 noisy=0
v2    s2    0      dc 0 ac 0
rs2   s2    rfout  50 noisy=0

* pad
rp1   rfin  0      {r_shunt}
rser  rfin  rfout  {r_series}
rp2   rfout 0      {r_shunt}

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
