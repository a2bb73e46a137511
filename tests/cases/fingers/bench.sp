* bench.sp : the stage at ss, 1.62 V, 85 C: operating point, gain and
* output noise at 4.95 GHz. NETLIST and KIT are replaced by the test.
.lib KIT ss
.include NETLIST
.temp 85
vdd   vdd  0    1.62
vbp   vbp  0    0.7
vin   in   0    dc 0.85 ac 1
* a resistor to mid-supply holds the output in saturation on both sides
rfb   out  mid  2k
vmid  mid  0    0.8
xst   out  in   vbp vdd 0 stage
.control
op
let supply_ua = -1e6*i(vdd)
let out_v     = v(out)
print supply_ua out_v
ac lin 1 4.95e9 4.95e9
let gain = mag(v(out))
print gain
noise v(out) vin lin 1 4.95e9 4.95e9
setplot noise1
let out_noise = onoise_spectrum
print out_noise
.endc
.end
