* ----------------------------------------------------------------------------
* lna_wires.spice : estimated wire loads and M1 gate resistance
* ----------------------------------------------------------------------------

.subckt lna_wires rfin g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout vss

* M1 gate resistance estimate: 48 ohm/sq poly, 140 fingers of 2 um by
* 0.15 um contacted at both ends, W / (12 L) squares each
rgate g1    gate1 0.38

* wire loads to substrate. The drawn core's own nets are extracted with
* it; d2 keeps its run from the core's edge to Ld and Cc, about 50 um
* of met4
cw_rfin  rfin  vss 20f
cw_d2    d2    vss 5f
cw_rfout rfout vss 20f

* MIM bottom plates of lna_buffer to substrate, met3 at 12.37 aF/um2 and
* 40.99 aF/um from the Magic tech file: Cc 33 um square on d2, Cout
* 27.4 um square on rfout. The kit's MIM model leaves them out.
cb_cc    d2    vss 19f
cb_cout  rfout vss 14f

.ends lna_wires
