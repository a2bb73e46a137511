* ----------------------------------------------------------------------------
* lna_casgate.spice : decoupled cascode-gate divider
* ----------------------------------------------------------------------------

.subckt lna_casgate ncas vcas vss

* 50 uA from the mirror into a vss-referred divider, so vcas ignores vdd
xrtop ncas vcas vss sky130_fd_pr__res_high_po w=0.69 l=1.0
xrbot vcas vss  vss sky130_fd_pr__res_high_po w=0.69 l=54.1

* 4 pF, 2 ohm at 20 GHz, keeps the cascode gate at AC ground
xcdec vcas vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends lna_casgate
