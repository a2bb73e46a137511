* supply.sp : S21 and bias currents at vdd_min, vdd and vdd_max
* ----------------------------------------------------------------------------

.include ../blocks/lna.spice
.include iref_source.spice
.param vdd=1.8 vdd_min=1.62 vdd_max=1.98

* one S21 fixture, fed from its own supply
.subckt supply_case rfout supply=1.8
vdd   vdd  0    {supply}
vpd   pdin 0    0
rpd   pdin pd   1k
xref  iref pd   vdd 0 lna_iref_source
vp1   s1   0    dc 0 ac 1
rp1   s1   rfin 50
rp2   rfout 0   50
xlna  rfin rfout vdd 0 iref pd lna
.ends supply_case

xlow  out_low  supply_case supply={vdd_min}
xnom  out_nom  supply_case supply={vdd}
xhigh out_high supply_case supply={vdd_max}

.control
save v(out_low) v(out_nom) v(out_high)

* M1 current through the Ld coil, tail current through its return
* estimate in lna_wires (rt_plate, from tailgnd to vss): the extracted
* buffer numbers its devices
op
let m1_ma_low   = 1e3*@r.xlow.xlna.xld.rcoil[i]
let m1_ma_nom   = 1e3*@r.xnom.xlna.xld.rcoil[i]
let m1_ma_high  = 1e3*@r.xhigh.xlna.xld.rcoil[i]
let tail_ma_low  = 1e3*@r.xlow.xlna.xwires.rt_plate[i]
let tail_ma_nom  = 1e3*@r.xnom.xlna.xwires.rt_plate[i]
let tail_ma_high = 1e3*@r.xhigh.xlna.xwires.rt_plate[i]
let m1_change_pct   = 100*(m1_ma_high - m1_ma_low)/m1_ma_nom
let tail_change_pct = 100*(tail_ma_high - tail_ma_low)/tail_ma_nom
print m1_ma_low m1_ma_nom m1_ma_high m1_change_pct
print tail_ma_low tail_ma_nom tail_ma_high tail_change_pct

* S21 with a 1 V EMF: 2 v(out)
ac lin 1 4.95e9 4.95e9
let s21_db_low  = db(2*v(out_low))
let s21_db_nom  = db(2*v(out_nom))
let s21_db_high = db(2*v(out_high))
compose s21_all values s21_db_low s21_db_nom s21_db_high
let s21_spread_db = vecmax(s21_all) - vecmin(s21_all)
print s21_db_low s21_db_nom s21_db_high s21_spread_db
.endc
.end
