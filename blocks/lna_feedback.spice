* ----------------------------------------------------------------------------
* lna_feedback.spice : shunt-shunt feedback from d2 to the input node
* ----------------------------------------------------------------------------

.subckt lna_feedback d2 gsum vss

* DC block, bottom plate on the low-impedance drain side
xcf  fb   d2    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Rf of 655 ohm in two equal segments; wide poly keeps the head share small
xrf1 fb   mid   vss sky130_fd_pr__res_high_po w=5.73 l=4.5
xrf2 mid  gsum  vss sky130_fd_pr__res_high_po w=5.73 l=4.5

.ends lna_feedback
