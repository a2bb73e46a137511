* nfform.spice : the stage of raw.spice in the kit's nf form, widths and
* junction areas summed, as a schematic writes a many-finger device
.subckt stage out in vbp vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=13.74 as=1.16 ps=9.16 w=8 l=0.15 nf=4
C0 out vss 3f
X4 out vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=9.16 as=0.58 ps=4.58 w=4 l=0.15 nf=2
.ends stage
