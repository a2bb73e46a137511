* ----------------------------------------------------------------------------
* lna_wires.spice : estimated wire loads and M1 gate resistance
* ----------------------------------------------------------------------------

.subckt lna_wires rfin g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout vss

* M1 gate resistance estimate: 48 ohm/sq poly, 120 fingers of 2 um by
* 0.15 um contacted on one side, W / (3 L) squares each
rgate g1    gate1 1.8

* wire loads to substrate
cw_rfin  rfin  vss 20f
cw_g1    g1    vss 10f
cw_d2    d2    vss 15f
cw_vb    vb    vss 5f
cw_vcas  vcas  vss 10f
cw_vbt   vbt   vss 10f
cw_vbf   vbf   vss 10f
cw_ncas  ncas  vss 5f
cw_iref  iref  vss 5f
cw_pd    pd    vss 5f
cw_rfout rfout vss 20f

.ends lna_wires
