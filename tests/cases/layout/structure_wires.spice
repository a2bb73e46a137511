* ----------------------------------------------------------------------------
* structure_wires.spice : the estimate parameters that structure.py's
* drawing meets exactly
* ----------------------------------------------------------------------------
* The layout test reads the parameters of this subcircuit as it reads
* blocks/lna_wires.spice, with gate1, src and drn in the roles of gate1,
* m1src and refgnd. The body is empty: only the counts matter here. The
* reference strap is drawn on met1, 4 squares, which count as 10.64
* squares of met3 (0.125 against 0.047 ohm a square), the metal of
* ref_strap_sq.

.subckt lna_wires a b
+ gate_fingers=4 gate_w=1 gate_l=0.15 gate_end_cuts=2
+ gate_mcon=6 gate_via1=2 gate_via2=1 gate_via3=0 gate_bus_sq=14
+ src_licon=6 src_mcon=3 src_via1=3 src_via2=2 src_plate_sq=1.5
+ ref_licon=2 ref_mcon=1 ref_via1=0 ref_via2=0 ref_strap_sq=11
+ feed_sq=4 feed_via4=40
.ends lna_wires
