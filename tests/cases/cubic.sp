* ----------------------------------------------------------------------------
* cubic.sp : two tones through y = a1 x + a3 x^3
* ----------------------------------------------------------------------------
* x is the source EMF v(src), y the voltage on rfout.  extra adds a sine
* at fextra in phase with the product there, so that one side alone
* grows; burst adds a sine at the lower product that ends at 40 ns.
* ----------------------------------------------------------------------------

.param amp_low=20m amp_high=20m
.param a1=4 a3=-133.33333333333333
.param extra=0 fextra=4.935e9
.param burst=0

* tones, lower then upper
v1    src   mid  dc 0 sin(0 {amp_low} 4.945e9)
v2    mid   0    dc 0 sin(0 {amp_high} 4.955e9)

* polynomial into 50 ohm; x^3 as a product, as ^ gives |x|^3 in plain ngspice
b1    rfout 0    v = {a1}*v(src) + {a3}*v(src)*v(src)*v(src)
+                  + {extra}*sin(2*pi*{fextra}*time)
+                  + {burst}*u(40e-9 - time)*sin(2*pi*4.935e9*time)
rl    rfout 0    50

* Newton tolerance far below the products
.options reltol=1e-9 vntol=1e-12 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
tran 5p 250n 49.9n 5p
wrdata twotone.txt v(src) v(rfout)
.endc
.end
