* ----------------------------------------------------------------------------
* structure_wires.spice : the estimate parameters that structure.py's
* drawing meets exactly
* ----------------------------------------------------------------------------
* The layout test reads the parameters of this subcircuit as it reads
* blocks/lna_wires.spice, with gate1, src and drn in the roles of gate1,
* m1src and refgnd. The body is empty: only the counts matter here. The
* reference strap is drawn on met1 as two pieces in series, 2 squares
* each, which count as 10.64 squares of met3 (0.125 against 0.047 ohm a
* square), the metal of ref_strap_sq. The gate plate is the met3 pad on
* gate1, 0.4 by 0.7 um: 1.75 squares. The fgate_ parameters take gate1 in
* the role of the follower's gate, its upper met1 bar as fgate_bar.

.subckt lna_wires a b
+ gate_fingers=4 gate_w=1 gate_l=0.15 gate_end_cuts=2 gate_head_sq=0.7
+ gate_mcon=6 gate_via1=2 gate_via2=1 gate_via3=0 gate_bus_sq=14
+ gate_plate_sq=1.75
+ src_licon=6 src_mcon=3 src_via1=3 src_via2=2 src_plate_sq=1.5 src_via3=0
+ ref_licon=2 ref_mcon=1 ref_via1=0 ref_via2=0 ref_strap_sq=11 ref_via3=0
+ feed_sq=4 feed_via4=40
+ fgate_fingers=4 fgate_w=1 fgate_l=0.15 fgate_end_cuts=2 fgate_head_sq=0.7
+ fgate_mcon=6 fgate_bar_sq=14
.ends lna_wires
