* ----------------------------------------------------------------------------
* lna_buffer.spice : AC-coupled source follower into 50 ohm
* ----------------------------------------------------------------------------

.subckt lna_buffer d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate

* The follower's gate (fgate), its sources (fsrc) and the tail's sources
* (tailgnd) end on pins of their own, apart from Cc's plate (gate), the
* output node src and vss: the top level joins them through the drawing's
* resistance estimates

* Cc and Rb of 430 ohm: a high-pass near 170 MHz against ripple on d2,
* and Rb is part of the d2 load that sets gain and match
xcc   gate d2    sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrb   vbf  gate  vss sky130_fd_pr__res_high_po w=2.85 l=2.5

* follower, 32 fingers at about 165 uA each: well into strong inversion,
* where its third-order term is far smaller than at the first cut's 40 uA.
* 32 rather than 25: its gm (23 against 19 mS at ss) divides the tail's
* noise, 15 % of the output noise at ss, and NF at ss falls 0.15 dB; the
* gain rises 0.9 dB at fs, and IIP3 there falls as much (doc/failures.rst)
* Many-finger devices here are one 2 um finger times m, the form in which
* the drawn core is simulated: the kit's nf form takes its VTH corner
* shift from the whole width and hangs every finger's junctions on one
* finger's body resistance (doc/failures.rst, entry 31)
xmf   vdd  fgate fsrc fsrc sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+     ad=0.3016 as=0.3016 pd=2.382 ps=2.382 mult=32 m=32

* The follower sits in an isolated p-well over deep n-well, its body on
* its source, so body effect neither costs gain nor adds distortion. Its
* well junctions are diodes of the top level's estimates: extraction
* gives them as capacitance only.

* tail, 214 fingers at 25 uA each, a copy of its two-finger reference:
* the low density keeps VDSAT near 0.15 V, so the source can swing, and
* L of 0.4 um holds the current over the supply range. 214 rather than
* 220 held power at tt to 23.2 mW with the core's drawn resistances; L of
* 0.6 um would cut its noise but costs 0.7 dB of IIP3 at fs
* (doc/failures.rst, entry 41). Drawn, its own return takes about 2.5 %
* off its current; more fingers would need a longer row and ring
* (entry 51)
xmt   src  vbt   tailgnd vss sky130_fd_pr__nfet_01v8 l=0.4 w=2 nf=1
+     ad=0.29 as=0.2926 pd=2.29 ps=2.311 mult=214 m=214

* output held at vss under pd; floating, it leaves the p-well junction at
* a few picoamperes, where ngspice needs 18 iterations a step
xmpd  src  pd    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* about 20 kohm to vss, 20 uA in operation. Until the tail starts in a
* supply ramp nothing else holds the source and its p-well. At sf the
* kit's p-well diode then drives current into the well at small forward
* bias, the well rose above vdd and the transient stalled; 100 kohm did
* not hold it.
xrsrc src  vss   vss  sky130_fd_pr__res_high_po w=0.35 l=24

* output DC block, bottom plate on the 50 ohm side
xcout src  rfout sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends lna_buffer
