* ----------------------------------------------------------------------------
* lna.spice : trishunt-front top level
* ----------------------------------------------------------------------------

.include lna_gm.spice
.include lna_feedback.spice
.include lna_bias.spice
.include lna_core.spice
.include lna_casgate.spice
.include lna_buffer.spice
.include lna_coil.spice
.include lna_wires.spice

.subckt lna rfin rfout vdd vss iref pd

* core, coils outside it. Ld of 4.2 nH tunes d2 with the drawn core's
* 90 fF more than its schematic: with 5.0 nH the peak of d2 over g1 lay at
* 4.15 GHz on the extracted core against 4.81 on the schematic at tt
xcore  rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd vdd vss m1src
+      refgnd lna_core
xlg    g1   vb                                            lna_coil l=2.6n
xld    vddld d2                                           lna_coil l=4.2n

* cascode gate and output buffer
xcas   ncas vcas vss                                      lna_casgate
xbuf   d2   rfout vbf vbt pd vddbuf vss fsrc src tailgnd gate fgate
+      lna_buffer

* wire loads, and the drawing's resistances: g1 route, gate network,
* source return, Kelvin tap, vdd feeds, the follower's gate and source, the
* tail's return
xwires rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd rfout
+      m1src refgnd vdd vddld vddbuf vss fsrc src tailgnd gate fgate
+      lna_wires

.ends lna
