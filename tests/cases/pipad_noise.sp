* ----------------------------------------------------------------------------
* pipad_noise.sp : noise of the 50 ohm resistive pi pad
* ----------------------------------------------------------------------------
* Source and load resistors are noiseless, so the input-referred noise
* holds the pad's own noise only.
* ----------------------------------------------------------------------------
.param r_shunt=150 r_series=37.5
.temp 27

* ports
v1    s1    0      dc 0 ac 1
rs1   s1    rfin   50 noisy=0
rl    rfout 0      50 noisy=0

* pad
rp1   rfin  0      {r_shunt}
rser  rfin  rfout  {r_series}
rp2   rfout 0      {r_shunt}

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) v1 lin 1 4.95e9 4.95e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
