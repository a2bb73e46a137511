* ----------------------------------------------------------------------------
* lna_core.spice : drawn core of input stage, feedback and bias
* ----------------------------------------------------------------------------

.subckt lna_core rfin gsum g1 gate1 d2 vb vcas vbt vbf ncas iref pd vdd vss m1src refgnd
xgm   rfin gsum gate1 vcas d2 m1src vss         lna_gm
xfb   d2   gsum vss                             lna_feedback
xbias iref pd vcas vb vbt vbf ncas refgnd vdd vss lna_bias
.ends lna_core
