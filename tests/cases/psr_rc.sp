* ----------------------------------------------------------------------------
* psr_rc.sp : RC high-pass and low-pass from a supply tone
* ----------------------------------------------------------------------------
* 1 kohm and 15.9155 pF (corner 10 MHz): node hp rejects least at the
* top of the band, node lp at the bottom.
* ----------------------------------------------------------------------------

vsup  vdd   0      dc 1.8 ac 1

* high-pass
chp   vdd   hp     15.9155e-12
rhp   hp    0      1e3

* low-pass
rlp   vdd   lp     1e3
clp   lp    0      15.9155e-12

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1e5 1e9
wrdata psr.txt v(vdd) v(hp) v(lp)
.endc
.end
