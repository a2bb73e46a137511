.. ----------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=================================
trishunt-front design failures
=================================

Each entry below is a failure seen in a run of the schematic, with its
cause and the change that cleared it. Entries 1 to 6 come from typical-corner
runs of the first cut, entries 7 on from the replica bias at the corner or
crossing they name. Figures come from hand runs of the benches
(``signoff sim signoff/lna.toml BENCH --corner tt``, or
``crossings/lna.toml`` for a crossing) on the schematic. Entries 15 on come
from drawing lna_core: DRC and LVS from ``signoff run
signoff/lna_core.toml`` and ``signoff extract``, figures from hand runs of
``signoff sim signoff/lna.toml`` on the extracted core. Entries 44 on
come from drawing lna_casgate and lna_buffer, with the figures of the
configuration that each names, and entry 52 from the core's g1 route.

1. iref switch that never turned on
===================================

The series switch in the iref path was first an nfet with its gate on the
inverted pd. The switch sits at about 0.9 V, where body effect lifts the nfet
threshold to about the gate drive, so it barely conducted. The pin rose to
1.66 V, the bench reference went into triode and M1 drew 3.4 mA instead of
6 mA. The switch is now a pfet with its gate on pd and its well tied to the
pin, which turns on fully at 1.62 V and stays off under pd.

2. pfet mirror legs in triode
=============================

The pfet legs that feed the cascode gate, the tail reference and vbf were
first 16 um by 1 um. Their source-gate voltage reached 1.4 V with a VDSAT of
0.36 V, so the cascode-gate leg ran in triode, vcas settled at 1.16 V and
M1 had 0.29 V across it. The legs were widened to 35 um at L = 0.5 um, then
to 70 um at L = 1 um (see entry 5), each carrying 50 uA.

3. Noise figure set by the input device
=======================================

With M1 as 60 fingers at 100 uA each (gm 38 mS) the noise figure was 4.96 dB
at tt, against a budget of 3.5 dB. The .noise breakdown gave 65 % of the
output noise to the channel noise of M1, whose excess factor is close to 2
at L = 0.15 um in this kit. M1 and M2 became 120 fingers at 50 uA each
(gm 58 mS at the same 6 mA), Rf rose from 425 to 655 ohm and Rb fell from
700 to 430 ohm to hold the match. NF is now 3.64 dB and S21 15.8 dB.

4. Cascode gate lost with the wider M1
======================================

Doubling M1 lowered the reference gate voltage to 0.91 V, which cut the
current of the long-channel device that feeds the pfet legs to 39 uA. vcas
fell to 0.99 V and M1 was left with 0.15 V. That device was widened from
3 um to 5 um, which restored 50 uA a leg, vcas of 1.27 V and 0.39 V on M1.

5. Gain following the supply
============================

The first supply run moved M1 by 4.6 % and the tail by 7.0 % from 1.62 to
1.98 V, for an S21 change of 0.60 dB against a budget of 0.5 dB. The bench
reference (pfets at L = 0.5 um) and the bias pfet legs followed vdd through
their output conductance. The bench reference was given L = 2 um and the
legs L = 1 um. M1 now moves 1.6 %, the tail 3.2 % and S21 0.40 dB.

6. Slow wake-up
===============

With 20 kohm in each bias filter the gain 0.5 us after pd fell was 13.2 dB,
2.5 dB short of the settled 15.7 dB, and vbf was still rising at 1.1 us.
The filters now have 5 kohm, which still leaves the reference noise 60 dB
down at 4.95 GHz, and the vbf capacitor was cut from 4 to 2 pF. The gain is
within 0.02 dB of its final value 0.5 us after release.

7. Follower that limited the intercept
======================================
A two-tone run of the first cut (-30 dBm a tone at 4.945 and 4.955 GHz,
200 ns coherent window) gave an IIP3 of -9.2 dBm at tt and -11.4 dBm at ff.
The third-order products stood 53 dB below the tones at d2 but only 42 dB
below them at rfout, so the follower set the intercept. Its 100 fingers ran
at 40 uA each, 60 mV above threshold, where the device is nearly
exponential, and its body effect cost 2 dB of gain.

The first repair put the follower in an isolated p-well with its body on
its source and kept its size. That made it worse (-10.6 dBm at tt and
-12.6 dBm at ff), because the products at d2 rose to 47 dB below the tones:
the large gate of a device in moderate inversion loads d2 nonlinearly. The
follower became 25 fingers at about 210 uA each, still with its body on
its source, over a tail of 5.3 mA. With the core of entry 8 and the follower
source held at 0.4 V by hand, the two-tone runs gave -5.9 dBm at tt and
-7.8 dBm at ff. With the bias of entries 15 and 16 in place,
``make twotone`` gave at -30 dBm a tone (schematic, runs/twotone.csv):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - fs
     - sf
   * - Gain (dB)
     - 13.8
     - 10.8
     - 16.5
     - 15.2
     - 12.3
   * - IIP3 (dBm)
     - -5.9
     - -4.4
     - -7.4
     - -9.6
     - -3.0

The -7 dBm target is missed at ff by 0.4 dB and at fs by 2.6 dB after three
recorded attempts (entry 9 lists the third). At fs the core itself sets
most of it: the products at d2 stand 58 dB below the tones against 61 dB at
ff, with M1 cold and slow in moderate inversion. Raising M1's VDS by 80 mV
through three more triode fingers in the cascode-gate stack moved fs by
under 0.1 dB, and raising the follower source by 50 mV at fs moved it by
1.1 dB at the cost of the pfet leg's headroom at ss, so neither was kept.
The stretch target of -6 dBm at tt is met.

8. Noise figure at the slow hot corner
======================================

With the smaller follower the noise figure at ss rose from 4.96 to 5.29 dB,
since the follower lost 2 dB more gain and S21 at ss fell to 9.7 dB. At ss
the .noise breakdown gave 64 % of the output noise to M1's channel, 12 % to
Rf, 7 % to M2, 9 % to the follower and its tail, 3 % to Lg and 2 % each to
Rb and the gate resistance. M1 and M2 grew to 140 fingers at 50 uA each
(7 mA), M1's gate resistance fell to 0.38 ohm with contacts at both ends of
every finger, Lg fell to 4.0 nH and Ld rose to 6.0 nH to retune the smaller
capacitance at d2. NF at ss came to 4.84 dB, S21 at ss to 11.1 dB.

9. Noise and intercept traded against power
===========================================

NF at ss and IIP3 at ff pull against each other through the gain and the
current of M1 and of the follower. The third attempt varied them with the
follower source held at 0.4 V. Each row is one set of hand runs of the AC,
noise and two-tone decks at ss and ff.

.. list-table::
   :header-rows: 1

   * - M1 fingers
     - Follower fingers, tail mA
     - Other
     - NF ss (dB)
     - S21 ss (dB)
     - IIP3 ff (dBm)
     - M1 and tail (mA)
   * - 140
     - 30, 4.8
     -
     - 4.75
     - 11.9
     - -9.6
     - 11.8
   * - 140
     - 25, 5.3
     -
     - 4.84
     - 11.1
     - -7.8
     - 12.3
   * - 150
     - 25, 4.8
     - Lg 3.8 nH
     - 4.70
     - 11.4
     - -9.0
     - 12.3
   * - 140
     - 22, 5.3
     -
     - 4.91
     - 10.5
     - -7.0
     - 12.3
   * - 140
     - 25, 5.8
     -
     - 4.85
     - 11.1
     - -7.1
     - 12.8
   * - 140
     - 25, 5.3
     - Rf 9 % longer
     - 4.76
     - 11.5
     - -8.3
     - 12.3

No set meets both the 4.5 dB target for NF at ss and the -7 dBm target for
IIP3 at ff within the current that the 24 mW limit leaves, so the second
row was kept: it holds the locked limits with the most room on IIP3 while
NF at ss stays 0.16 dB inside 5.0 dB. Both targets stay missed, and the
extracted core must be retuned (Lg, Ld) if extraction costs more than
0.16 dB of NF at ss. The power at tt is 23.3 mW (function bench), over the
22 mW target and 0.7 mW inside the limit of 24 mW.

10. A second operating point at fs
==================================

The first start-up device of the replica bias was an nfet from the pfet
diode to vcas, gated by nref. At fs its source and drain swapped: with vcas
low, iref lifted nref to 1.56 V, the device ran from vcas into the pfet
diode and the circuit settled with vcas at 0.86 V, the pfet mirror at 9 uA
and M1 236 mV inside triode. It is now a follower from vdd into the vcas
stack, gated by nref, which cannot draw from the stack; in operation its
gate lies 0.3 V or more below its source.

11. Leg cascode without headroom at 1.62 V and -40 C
====================================================

With the pfet turn-around at L = 1 um the pfet diode needed 1.22 V of VSG
at ss, 1.62 V and -40 C (the pfet threshold in this kit rises steeply with
L above 0.15 um), so the leg cascode xm2leg kept 68 mV above VDSAT. The
pfets are now 144 fingers of 2 um at L = 0.5 um, for 1.08 V of VSG and
135 mV on the leg cascode at that crossing.

12. Tail current following vdd
==============================

With the legs as copies of iref the tail moved 4.2 % at tt and 4.8 % at fs
from 1.62 to 1.98 V. Three causes added up: the pfet leg's output
conductance, the tail reference diode at its VGS (0.95 V) while the tail
sits at 0.4 V, and the leg cascode of the reference's L, whose drain is
the pfet diode and follows vdd. The diode and the tail leg got pfet
cascodes gated with them, and the tail reference now sits under a
follower finger at the tail's drain voltage. The tail moves 2.5 % to 4.5 %
(ff); the rest is the leg cascode, which has no room for a second device
at 1.62 V.

13. Gain lost to a low cascode gate
===================================

With six triode fingers in the vcas stack, M1 had 0.34 V of VDS instead of
0.43 V and the tail reference sat at its VGS. S21 at tt fell from 15.76 to
15.56 dB (M1's gm down 1.2 %, its output conductance up 12 %, the tail at
3.71 mA instead of 3.88 mA). Eight fingers and the tail reference at the
tail's drain voltage brought it back to 15.73 dB.

14. Slow wake-up of the replica bias
====================================

Under pd the vcas stack lost its current and vcas fell to about 0.4 V, so
at release the reference column and the leg waited for the start-up
follower. At fs that follower lifts the stack only to nref less its VGS,
about 0.8 V, where the leg draws a few microamperes from the 5.5 pF of the
pfet gates: the gain 0.5 us after release was -33 dB against 17.1 dB
settled (at tt, with a smaller follower, 16.70 dB against 15.70 dB). Under
pd a pfet now holds vcas at vdd while another opens its filter from the
stack, so the reference column conducts as soon as pd falls. The gain 0.5
us after release is within 0.03 dB of its final value at every corner.

15. Follower bias for a dense follower
======================================

The replica of entry 10 matched a follower finger at 50 uA, while the
repaired follower runs at about 210 uA a finger, so its VGS was 0.2 V short
and the tail fell into triode (37 mV below VDSAT at ss). A 0.42 um replica
finger at 50 uA reached the right density but its narrow-width threshold
lifted vbf by 150 mV, which left the pfet leg to nbf 27 mV above VDSAT at
ss, 1.62 V. The replica stays a 2 um finger, the tail became 220 fingers at
25 uA (VDSAT near 0.15 V) at L 0.4 um, and a fourth element in the triode
stack makes up the VGS difference. That element is a res_high_po trim: the
trim is high and the triode fingers are low at the cold corners, where the
tail needs room for swing, so the tail keeps 150 mV at fs while the pfet
leg keeps 107 mV at ss. The tail reference cascode got its body on vss to
stay 105 mV out of triode at sf.

16. Pfet leg at the crossing ss with high passives
==================================================

``make crossings`` gave the pfet leg that feeds nbf 79 mV above VDSAT at ss,
1.62 V, 85 C with res and cap high, against the 100 mV target: the trim
resistor is high there while the follower's VGS is at its largest. Every
row of the specification still holds at that crossing (runs/crossings.csv).
Three trims were tried at the corners (3.5, 4 and 6 um of res_high_po):
the longer ones took the same leg to 97 and 61 mV at ss, so the 3.5 um
trim was kept and the crossing stays 21 mV short of its target.

17. Function bench slowed by a floating follower source
=======================================================

With the follower in its isolated p-well the function bench took 650 s a
corner instead of about 35 s. Once pd was asserted again the follower and
its tail were both off, the source node floated on the p-well junction at a
few picoamperes, and ngspice needed 18 Newton iterations a time step. A
1 um nfet now pulls the follower source to vss under pd, which also gives
the output a defined state, and the bench takes 65 s a corner at tt.

18. Two-tone products near the simulator's floor
================================================

At -40 dBm a tone the third-order products lie 65 to 75 dB below the
tones, about 10 uV at the output, which is the size of the error that a
relative tolerance of 1e-5 leaves on nodes near 1 V. A run at ss with
reltol 1e-7 moved the -40 dBm intercept from -7.8 to -5.9 dBm while the
-30 dBm figure moved by 0.1 dB (-4.4 dBm), and at -45 dBm even reltol 1e-7
gave a floor. The iip3_twotone row therefore reads the -30 dBm run, and the
-40 dBm lines of runs/twotone.csv are marked by this note as limited by the
floor. Between -35 and -25 dBm the ss intercept stays within 0.7 dB
(-5.0, -4.4 and -5.0 dBm); at fs it falls from -9.0 to -10.8 dBm over the
same range, a sign of fifth-order terms that the -30 dBm figure includes.

19. Noise figure lost to extraction
===================================

The first extracted core gave NF 5.11 dB at ss against the locked 5.0 dB
(4.84 dB on the schematic with its wire estimates) and S11 of -12.7 dB,
because the drawn core adds more capacitance at g1, gate1 and d2 than the
estimates held and detuned both coils. A scan of the coils at ss
(``signoff sim signoff/lna.toml noise --corner ss`` and ``sparam``, Lg from
2.4 to 3.8 nH and Ld from 5.0 to 6.0 nH) gave the least NF at the smallest
Lg and Ld. Lg became 2.6 nH and Ld 5.0 nH: NF at ss is 4.92 dB on Magic's own
extracted netlist, S11 -23.4 dB and S21 10.76 dB. On the netlist that the
sign-off simulates, with parallel fingers merged (entry 30), the
continuous-integration run gives 5.04 dB, so the locked row misses by
0.04 dB and stands in signoff/pending (entry 26 gives the causes). The
4.5 dB target for the schematic stays missed (entry 9). Extraction and
the smaller coils also cost S21: 10.40 dB at ss and 9.77 dB in the worst of
its 20 mismatch samples, under the 10.5 dB target and 0.77 dB inside the
locked 9 dB.

20. Ports on the generators' metal
==================================

The first extraction found no label for rfin, g1 and d2. They sat on the
met4 of Cin and Cf, which the generator draws in its own cell, so the top
cell held no shape under them. Each port now sits on a small square of its
metal painted in the top cell over the net's shape.

21. Floating wells of xmsw and xfollow
======================================

The first LVS run found two extra nets: the n-well of xmsw, which belongs
on iref, and the isolated p-well of xfollow, which belongs on nfs. Each
tap ring was tied by a via on the half of the device that carries the
other terminal's bar, where no bar reached. Each via now sits under the
bar of the well's own net, the source bar in both devices.

22. Wells wiped by the substrate ring
=====================================

Drawing the substrate ring last gave nwell.4, nwell.2a, hvi.5 and dnwell.5
errors across the pfet array and at the deep n-well. The kit's
sky130::guard_ring paints substrate over the whole inside of the ring,
which replaced every well already painted in the top cell. The ring is now
drawn first, and the wells painted after it stand.

23. Rf too close to the MIM capacitors
======================================

capm.11: the via stacks that take Rf's outer heads up to the top plates
put met3 1.2 um from the capacitor edge, inside the 1.34 um that the kit
asks between a MIM and met3 of another net. Each segment moved 0.5 um away
from its capacitor.

24. Small metal on unused gate pads
===================================

met1.6 and met1.2 in the bias row. The generator's bottom gate pads carry
0.067 um2 of met1, under the 0.083 um2 minimum when nothing joins them, and
the gate stubs began 0.15 um below their pad, 0.125 um from the strips'
met1. A met1 bar now joins the bottom pads of each device, stretched
0.2 um downwards, and each stub begins at its pad.

25. Tap ring inside the deep n-well's ring
==========================================

nwell.5a and an overlap error at xfollow: its p-tap ring, the body on nfs,
and the substrate marker around it reached into the 1.03 um that the
n-well ring takes inside the deep n-well's edge. The deep n-well grew from
6.0 to 6.8 um in height.

26. Noise figure of the extracted core
======================================

The first extracted core gave an NF of 5.03 dB at ss, against 4.84 dB on
the schematic with its wire estimates and 4.81 dB without them, and S11
rose from -21.4 to -12.1 dB. gate1 carried 76 fF, nc 162 fF and d2 95 fF
besides Cf's own plates. Hand runs at ss that added the extracted
couplings to the schematic one at a time gave: gate1 to vss 45 fF,
+0.12 dB; gate1 to nc 22 fF, +0.10 dB (Miller); nc to vss 35 fF,
+0.01 dB; d2 to nc 35 fF, -0.02 dB.

Two changes took what the drawing allowed. M2's gate contacts moved from
its bottom to its top, which took vcas out of the channel between the rows
(gate1 to vcas from 13 to 4 fF) and narrowed the channel from 3.1 to
2.8 um. Each strip's met1 now covers only the half where its via lands, so
neighbouring strips no longer face each other on met1: nc fell to 100 fF
and d2 to nc from 63 to 35 fF. The rest on gate1 is its contacts at both
ends, 280 poly pads and two 78 um bars of li and met1, about 50 fF of
perimeter capacitance by the kit's Magic coefficients.

The bars alone would have fed the gate badly. Runs with rgate raised gave
+0.063 dB of NF at ss for each ohm, and the two met1 bars fed from one end
would add about 7 ohm that a capacitance-only extraction never shows. A
met4 bus over the vss half of the row now drops onto both bars in every
group of 16 fingers: about 0.2 ohm fed at its middle, for 16 fF more on
gate1. NF at ss is then 5.11 dB on Magic's netlist, and 5.25 dB with its
fingers merged (entry 30), with Lg and Ld still at 4.0 and 6.0 nH. Hand
runs with Lg of 3.6 nH or Ld of 5.3 nH recovered at most 0.05 dB; the
wider scan of entry 19 took it to 5.04 dB, so the row stays missed on the
extracted core by 0.04 dB and stands in signoff/pending.

27. Noise bench that named the core's devices
=============================================

On the extracted core the noise bench stopped with an ngspice error: it
took Rf's share of the output noise from onoise_r.xlna.xcore.xfb.xrf1.rbody
and its three siblings, and extraction renumbers the core's devices. The
bench now checks one Rf segment alone beside the LNA, fed from a current
source. The product of its output and input noise over 4k is its noise
temperature, which equals the circuit's: 358.15 K at ss, 300.15 K at tt.

28. Met1 of the dummy strips
============================

met1.2 at the dummy pairs once each strip's met1 covered only its via's
half. The middle strip of a dummy pair is odd, so the generator gives it
met1 in the upper half, but it takes its vss via in the lower half; the
mcon added for that via came 0.09 um from the generator's met1. The added
mcon now stops 0.31 um below the row's centre and the strip vias 0.25 um
from it.

29. Met3 notch in the planted fault
===================================

The first draft of the planted fault, Cf's plates swapped, failed DRC as
well as LVS: m3.2 on the cut-short d2 tab, where the met3 margins of a
via2 and a via3 stood out 0.05 um at both ends, 0.225 um apart. The via3
now stops 0.1 um inside the tab, so that the fault fails LVS alone.

30. Function transients past 30 minutes
=======================================

The first sign-off run on the extracted core stopped every function
transient at its 30-minute limit, against 29 to 37 s on the schematic, and
took 19 minutes a corner for the two-tone run. Magic writes each finger as
a device of its own: 1177 MOS devices in the core, against about 45 in the
schematic. make extracted now merges the parallel fingers of each device
(layout/fingers.tcl), as the schematic writes them, with nf and summed
junction areas, and lna.toml simulates that netlist; the function run at
tt takes 3.2 minutes. The merged form reads 0.09 dB more NF at ss than the
single fingers (5.25 against 5.11 dB); on the schematic the same split
gave 4.76 against 4.81 dB, so the kit's model reads a multi-finger device a
little noisier than its fingers apart. The schematic and the benches keep
the multi-finger form.

31. The kit's multi-finger form is another circuit
==================================================

The merge of entry 30 wrote each device as the kit's nf form (one instance,
width summed, nf fingers), and the core read 5.04 dB of NF at ss in the
continuous-integration run against 4.92 dB on Magic's own netlist of one
device a finger, and 0.36 dB less S21. The nfet_01v8 and pfet_01v8
wrappers of the kit's continuous model set, read under $PDK_ROOT, explain
it:

- the corner shift of VTH is scaled by ``0.035*7/w + 0.965`` with w the
  instance's width, so a 280 um nf-form device takes 0.966 of the shift
  and each 2 um finger 1.088 of it. A copy and its reference of different
  finger counts no longer share a VTH at the skewed corners;
- the model has rbodymod 1, and its body resistances are one instance's,
  so in the nf form every finger's junctions sit behind one finger's body
  network. Its loss at 4.95 GHz shows at nc and d2.

A noise run at ss on the merged netlist, one device at a time written back
as its fingers, put the gap on M2 (0.30 dB of gain), M1 (its body
resistance noise) and the tail reference beside the buffer's tail. The
merge now writes one finger, its junction areas the average of the
group's, with m (ngspice's instance multiplier) and mult (the kit's, which
scales its mismatch) set to the finger count. On the core at ss it gives
the same input and output noise as Magic's netlist to 3e-7; tests/fingers.test
runs a four-finger stage both ways at ss (agreement within 1e-4) and in
the nf form (2 % apart). lna_buffer, which stays a schematic, writes its
follower and its tail the same way, so that the tail and its reference in
the core are both 2 um fingers. The lna_core schematic keeps the nf form
that LVS compares.

Hand runs at ss (``signoff sim signoff/lna.toml noise --corner ss`` and
``sparam``, extracted core): NF 5.04 dB with the nf-form merge, 4.92 dB with
the core merged by m, 4.90 dB with the buffer written by m as well; S21
10.40, 10.76 and 11.08 dB. Two-tone IIP3 at fs went from -8.95 to
-8.91 dBm.

32. Pfet leg to nbf on the extracted core
=========================================

With the headroom bench on the extracted core (its probes now read the
nets by the names Magic gives them) and the devices written as fingers
(entry 31), the pfet leg that feeds nbf sits 93 mV above VDSAT at ss and
65 mV at the crossing ss with high passives (``make crossings``,
runs/crossings.csv), against the 100 mV target; the schematic had given
107 and 79 mV. The 2 um fingers of the replica and of the tail reference
now take the kit's full corner shift of VTH, which lifts vbf at ss. Hand
runs of the headroom and two-tone benches on the extracted core, with the
trim shortened in the netlist and the schematic alike:

.. list-table::
   :header-rows: 1

   * - Trim length (um)
     - Pfet leg at ss (mV)
     - Tail at fs (mV)
     - Least at sf (mV)
     - Pfet leg, ss with high passives (mV)
     - Two-tone IIP3 at fs (dBm)
   * - 3.5
     - 93
     - 153
     - 116
     - 65
     - -8.91
   * - 3.0
     - 103
     - 140
     - 126
     -
     - -9.22
   * - 2.5
     - 114
     - 128
     - 137
     - 90
     - -9.53

A shorter trim buys the pfet leg its room from the tail, and the tail's
room at fs is what holds the follower's intercept there, where the
locked IIP3 row has the least margin. The 3.5 um trim is kept; the
headroom target stays missed at ss by 7 mV and at that crossing by 35 mV,
with every row of the specification held at both (runs/crossings.csv).

On the redrawn core, with the follower of 32 fingers and the tail of 214
(entry 41), hand runs of ``signoff sim signoff/lna.toml headroom`` at every
corner read the same leg at 93.5 mV at ss, and ``make crossings`` 65.0 mV
at ss with high passives (runs/crossings.csv); every other device holds
at least 116 mV (the tail reference's cascode at sf). The wider follower
lifts its source and so the tail, but not nbf. A trim of 2.5 um on the
schematic of the same revision put the two-tone IIP3 at fs at -9.80 dBm
against -9.48 with 3.5 um, so the trim stays at 3.5 um.

33. A dead output from two transcapacitances
============================================

The first model with the transcapacitances of M1 and M2 written as
``c * ddt(V(...))`` on their current branches gave an S21 of -98 dB at tt
(``signoff sim signoff/lna.toml model --corner tt``) against 14.0 dB
without them. Either line alone worked; the two together, both reaching
the rows of nc, did not, with the coefficients set to zero as well. The
OpenVAF on this machine compiles them wrong. Each transcapacitance now
takes its current from a node whose voltage is tau dv/dt, and
tests/model.test holds the model against the same circuit in plain SPICE
elements (resistors, capacitors, G and F sources) to 1e-6 of each figure
in AC, noise and supply tone.

34. Model gain from the bias nets
=================================

With vcas, vbt, vbf and vb at AC ground the model read S21 0.59 dB above
the transistors at tt: nc 1.2 dB low and the follower's output 0.25 dB
high. The tail's gate sees its own Cgd and the 2 pF on vbt, about 16 ohm
at 4.95 GHz, and its 47 mS of transconductance turns the ripple there into
1.6 mS of extra load at the follower's source; vcas under M2's gate acts
the same way on nc. The model keeps the four bias nets, each with its
decoupling capacitors, the gates on it, its wiring and the resistance of
its filter at 1 MHz. S21 then agrees within 0.025 dB at every corner.

35. Model intercept above the transistors'
==========================================

The model's Volterra IIP3 reads above the two-tone transient of the
extracted core at every corner: -4.83 against -5.72 dBm at tt (0.89 dB,
``make twotone``), and up to 1.46 dB at fs (the model bench and the twotone
bench of the sign-off run). Its own two-tone transient at -30 dBm a tone
lies within 0.3 dB of the Volterra figure, so the gap is in the circuit the
model keeps, not in the series. Hand runs at tt with the internal nodes
saved put the third-order product at d2 3.5 dB higher on the transistors
(-62.9 against -66.4 dBc) and at the follower's source 1.5 dB higher
(-48.5 against -50.1 dBc): the core, which the model holds as a cubic of
M1's gate voltage alone, is the larger part. A sweep of M1's copy gave its
transconductance 33 mA/V^2 of slope against its drain voltage, while nc
swings about 0.8 of the gate; M2's own curvature reaches the current
through nc's 0.5 pF, and the junctions at nc, d2 and the follower's source
are nonlinear. The architecture's model leaves these out. The iip3 row
holds with 2.55 dB of margin on the model, and the two-tone row on the
transistors (iip3_twotone) holds -10 dBm at every corner with 1.09 dB of
margin, so the design does not rest on the model's optimism.

36. Gate capacitance of the redrawn input stage
===============================================

The core redrawn for its resistances (two licon a finger end, met1 and
met2 gate buses along both ends of M1, a gate1 plate, a source plate on
met4, met1 over the whole of each strip) put 144 fF on gate1 in Magic's
netlist: 45 fF to the substrate, 43 fF to m1src and 43 fF to nc, against
89 fF (51 fF to vss with the sources, 28 fF to nc) in a hand extraction of
the previous drawing's GDS with the same Magic commands. With the
estimates of lna_wires as they stood, ``signoff sim signoff/lna.toml noise
--corner ss`` on the extracted core read 5.17 dB, against 4.82 dB with
``--schematic``. Drawings with one part at a time taken out, extracted the
same way, put 17 fF of gate1 to nc on the top bus (its met1, met2 and
via1), whose edges ran 0.15 um from the drains' met1 and met2 along the
whole row, and 20 fF on the gate1 plate, 8 fF of them to m1src, whose
plate ran 0.4 um beside it. The drawing now keeps
each strip's met1 narrow (0.26 um) and only on the half where its via
lands, holds the strips' met2 0.58 um off the buses' met2, draws an li pad
a finger end instead of an li bar, narrows the buses to 0.62 um of met1,
and puts the gate1 plate 1.1 um below the source plate, with nc crossing
the top bus on eighteen met3 straps rather than a plate. gate1 then
carries 103 fF (42 to the substrate, 29 to m1src, 24 to nc) and NF at ss
reads 5.007 dB on the extracted core with the same estimates. A single
stack of met1 to met4 on the bottom bus's footprint, 0.3 um from the
source plate, gave more (121 fF, 5.06 dB) and was dropped. The rest of the
margin at ss is the circuit's.

37. Corner cuts of the core's substrate ring
============================================

The kit's guard ring around the whole core put mcon cuts of two sides
closer than 0.19 um at its top corners (ct.2 in KLayout, mcon.2 in Magic)
for some heights of the core: of four trial heights 0.12 to 0.36 um apart,
two failed and two passed. The top margin of the core was set to one that
passes (1.3 um over Cin and Cf, as in the first drawing), and the DRC of
every sign-off run checks it again.

38. Cascode gate charged only through the pd pfet
=================================================

The startup bench ramps vdd from 0 to the corner's supply in 10 us with pd
held low, and times the bias from the end of the ramp until the supply
current is within 5 % and vcas, vb, vbt and vbf within 10 mV of the
operating point. With vcas charged from ncf only through the pfet switch
xmcs, the bias came up 14.66 us after the ramp at fs. The gate of xmcs sits
at pd = 0, so it conducts only once ncf stands a pfet threshold above vss.
At -40 C the follower xstart, which lifts ncas from nref, held ncf at about
0.81 V at the end of the ramp, under that threshold, and vcas crept up
through the pfet's subthreshold current. The other corners started late in
the ramp, at tt only at 1.80 V.

An nfet, xmcsn, now sits beside xmcs with its gate on pdb, so the switch is
a transmission gate. Its gate follows vdd while pd is low, and at fs it
passes vcas up to about a threshold below vdd from vdd of about 0.8 V. The
figures below come from hand runs of ``signoff sim signoff/lna.toml startup
--corner CORNER --schematic``, with xmcsn removed (the planted fault
vcas_pd_switch_only) and in place. The supply at start is vdd where the
supply current first reaches half of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - fs
     - sf
   * - Start-up without xmcsn (us)
     - 0.40
     - 0.87
     - 0.17
     - 14.66
     - 0
   * - Supply at start without xmcsn (V)
     - 1.80
     - 1.62
     - 1.91
     - 1.62
     - 1.66
   * - Start-up with xmcsn (us)
     - 0
     - 0
     - 0
     - 0.76
     - 0
   * - Supply at start with xmcsn (V)
     - 1.47
     - 1.41
     - 1.53
     - 1.62
     - 1.29

At fs the bias still starts only at the top of the ramp. The nfet passes
vcas to about vdd less 0.84 V there, and the reference column starts near
0.76 V on vcas, so only as vdd reaches 1.62 V. The other nodes with a large
capacitor charge through resistors and coils from nodes that the bias
drives (g1 and Cf's plate from vb, the follower's gate from vbf) and settle
within 0.8 us of the ramp's end. The row holds there with 1.24 us of
margin. Operating points of the same schematic at fs with vdd held at 1.2,
1.3, 1.4 and 1.5 V all find the bias running (11.0 mA at 1.2 V, vcas
1.16 V), so the ramp follows a second, idle state from 1.2 V up to 1.62 V. A
start-up path that lifts vcas without losing a threshold would remove that
state. None is built yet, and no run has tested a ramp that stops short of
1.62 V.

39. Floating follower well in a supply ramp
===========================================

At sf the ramp of the startup bench stalled just past 2.93 us, with vdd at
0.58 V, and ran for over ten minutes of CPU without going on. Until vbt
comes up the tail is off, and with pd low so is xmpd, so nothing held the
follower's source and its isolated p-well. The well rose above vdd, to
0.92 V at 0.58 V, and the time step collapsed. The kit's p-well to deep n-well
diode drives it: in a hand run with 102 kohm on the source, at 1 us, it
carried 18 nA into the well at 34 mV of forward bias. Hand runs of the ramp
at sf ran through with that diode taken out or with an ideal 100 kohm from
the source to vss, but stalled again with the kit resistor of 102 kohm and
with an ideal 1 Mohm.

xrsrc, about 20 kohm of res_high_po (0.35 by 24 um), now ties the source to
vss. The well stays within 0.14 V of vss until the bias starts, and the
whole ramp at sf takes 0.4 s. It carries 15 to 20 uA in operation. In hand
runs of ``signoff sim signoff/lna.toml function --corner tt --schematic``
power went from 23.239 to 23.246 mW and the gain from 13.497 to 13.490 dB.
lna_buffer is not drawn yet, so the resistor joins its drawing with the
block.

40. The drawing's resistances in the figures
============================================

Extraction is capacitance only, so the resistances of the drawn core stand
in blocks/lna_wires.spice as estimates between pins that the drawing keeps
apart (g1 and gate1, m1src, refgnd and vss), each a network of the kit's
contact models and sheet resistances at the corner times the counts and
squares of layout/lna_core.tcl, which tests/layout.test recounts on the
built GDS. The estimates at each corner, from an operating point of
lna_wires alone with the corner's r+c parameters (1 A into each path; the
Kelvin figure with 7 mA into m1src and 0.15 mA into refgnd):

.. list-table::
   :header-rows: 1

   * - Estimate
     - Counts and squares
     - tt (ohm)
     - ss and sf (ohm)
     - ff and fs (ohm)
   * - M1's gate network, g1 to gate1
     - 140 fingers of 2 um, 2 licon a finger end (the second behind 1.26
       squares of head poly), 560 mcon, 578 via1, 208 via2, 812 via3, a
       top bus segment of 38.4 squares of met1, half a gate plate of 10.5
       squares of met3
     - 0.92
     - 0.73
     - 1.05
   * - M1's sources to vss
     - 426 licon, 213 mcon, 142 via1, 195 via2, 187 via3, a met4 plate of
       28.5 squares end to end, pins at both ends
     - 0.66
     - 0.42
     - 1.00
   * - refgnd above m1src
     - 12 licon, 10 mcon, 6 via1, 3 via2, 3 via3, 19.6 squares of strap
     - -0.76 mV
     - -0.37 mV
     - -1.45 mV
   * - vdd to Ld, vdd to the follower drain
     - 40 via4 and 4 squares of met4 each, planned top-level runs
     - 0.20
     - 0.20
     - 0.18

Hand runs of ``signoff sim signoff/lna.toml noise --corner ss``, ``sparam
--corner ss`` and ``function --corner tt`` on the extracted core, with one
estimate at a time shorted by a 1 micro-ohm resistor in a copy of
lna_wires, show that each estimate reaches the extracted runs:

.. list-table::
   :header-rows: 1

   * - Estimates
     - NF at ss (dB)
     - S21 at ss (dB)
     - Power at tt (mW)
   * - all at their values
     - 4.889
     - 12.104
     - 23.235
   * - gate network at zero
     - 4.828
     - 12.128
     - 23.237
   * - source return at zero
     - 4.788
     - 12.296
     - 23.797
   * - Kelvin tap at zero (refgnd on the plate's mean drop)
     - 4.913
     - 12.070
     - 22.839
   * - vdd feeds at zero
     - 4.887
     - 12.118
     - 23.239
   * - all at zero
     - 4.749
     - 12.301
     - 23.385

The gate network costs 0.06 dB of NF at ss and the source return 0.10 dB
with its change of M1's current. The source return and the Kelvin tap act
against each other on the power: M1's contacts drop about as much as the
reference's, so with both in place power is within 0.15 mW of both at
zero. The gate network is over its budget of 0.6 ohm (entry 42).

41. NF at ss against its design target
======================================

With the drawing's resistances in the figures, NF at ss on the extracted
core reads 4.889 dB against the locked 5.0 dB, and misses the design
target of 4.85 dB by 0.04 dB. The noise at ss (a hand .noise run at
4.95 GHz of the noise bench's deck on the extracted core, with every
device's contribution) is 49 % M1's channel, 13 % Rf, 11 % the follower's
tail, 8 % the loss of Lg, 4.5 % M2, 3.5 % the follower and 2.6 % the
estimates. The redrawn core adds 0.21 dB over its schematic (4.70 dB),
most of it the 103 fF of wiring on gate1 (entry 36). Attempts, each from
hand runs of the noise, twotone and function benches on the extracted
core unless named:

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF at ss (dB)
     - Two-tone IIP3 at fs (dBm)
     - Power at tt (mW)
     - Kept
   * - follower of 25 fingers, as drawn before (schematic: 4.820 dB),
       with the estimates' earlier counts
     - 5.007
     - -8.81 (schematic)
     - 23.24 (schematic)
     - no
   * - follower of 32 fingers: its gm divides the tail's noise
       (schematic: 4.667 dB)
     - 4.909
     - -8.86
     - 23.49
     - yes
   * - Lg of 2.4 and 2.2 nH against 2.6 nH, to retune the input with
       gate1's wiring
     - 4.897 and 4.901
     - not run
     - not run
     - no: S11 at ss -15.4 and -14.6 dB
   * - tail and its reference at L of 0.6 um, for less gm at the same
       current
     - 4.853
     - -9.53
     - 23.73
     - no
   * - tail of 216 and 214 fingers against 220, for the power target
     - 4.907 and 4.906
     - -8.94 and -8.98
     - 23.31 and 23.22
     - 214
   * - Ld of 4.2 nH against 5.0 nH, to retune d2 with the drawing's
       90 fF (its peak had fallen to 4.15 GHz at tt)
     - 4.889
     - -8.97
     - 23.24
     - yes

Every remaining lever raises the gain at fs or the current: a wider
follower or a larger Rf costs intercept at fs, where the two-tone IIP3
stands 0.03 dB inside its -9 dBm target, and more current in M1 costs
power, which stands 0.07 mW inside its 23.3 mW target. NF at ss keeps
0.11 dB of margin to the locked row. The target stays missed.

42. Gate network over its budget
================================

The budget of 0.6 ohm for M1's gate network cannot be met with fingers of
2 um: their distributed poly, contacted at both ends, is rp1 w / (12 l)
over 140 fingers, 0.38 ohm at typical, and the licon cuts of the finger
ends add 0.31 ohm with two cuts an end. The drawing before this one had
one cut an end and a bus fed at nine points (1.58 ohm as a floor from its
counts). Two cuts an end fit only stacked along the finger, the second
behind 1.26 squares of head poly, and the estimate with the buses and the
gate plate reads 0.92 ohm at typical, 0.73 at ss and 1.05 at the res-high
corners. Fingers of 1 um would bring the poly to 0.10 ohm, but on the
schematic they gave 6 % less gm at ss (55.3 against 59.0 mS) and 0.19 dB
more NF there, three times what the whole gate network costs (0.06 dB,
entry 40). The budget stays missed; the source return holds its 0.7 ohm
at typical (0.66) and reaches 1.00 ohm at the res-high corners, which
are cold and have the least NF.

43. A pole in the right half plane of the model
===============================================

With M1's source return in the model as a node s1 and a resistor rs1 to
vss, the first model wrote M1's transcapacitance c_m1 (negative, -56 fF
at tt) from nc to s1, beside its transconductance. s1 holds no
capacitance of its own, so its voltage followed rs1 times M1's current,
and the term put a pole at (1 + gm1 rs1) / (rs1 c_m1), in the right half
plane: the model's two-tone transient at tt (``signoff sim signoff/lna.toml
model --corner tt --schematic``) ran away to 1e4 V at rfout and twotone.tcl
refused its times. The AC figures did not show it. The transcapacitance now
returns to vss, as the device's capacitances do in the model; M1's current
and its channel noise still return through rs1. The model bench then read
S21 within 0.19 dB of the transistors at tt on the schematic, and
tests/model.test and tests/volterra.test hold lna.va, its circuit in plain
elements and meas/volterra.tcl to the same form.

44. The decoupling MIM drawn at 30 um
=====================================

lna_casgate's schematic holds its 4 pF as one cap_mim_m3_1 of 45 by 45 um.
The kit's generator stops at 30 um a side and drew a 30 by 30 um plate
when asked for 45 by 45, without a message: a probe run of the generator
showed it before the block was drawn. The drawing now has four plates of
22.5 by 22.5 um, 2025 um2 as the schematic, which LVS adds in parallel,
as the core's vb capacitor already does.

45. Series resistance of the vcas decoupling
============================================

The generator joins the two top plates of a MIM column by a met4 link of
0.52 by 1.99 um, about 0.18 ohm in series with half the capacitance, and
the first cut of lna_casgate returned the bottom plates to its vss pin
through about 10 um of met1 and met2 of the guard ring, 0.5 to 0.8 ohm by
hand. M2's gate sees that resistance in series with its decoupling. The
top plates are now joined by met4 over each column's whole width and a bar
above the array, the bottom plates are one met3 sheet that runs over the
guard ring with via2 along every side, and the vss pin sits on that sheet:
about 0.06 ohm from the counts and squares in the header of
layout/lna_casgate.tcl. The review of the redrawn core found that 2.5 ohm
there moves S21 by 0.07 dB, so 0.06 ohm is worth about 0.002 dB, and it
is not an estimate of lna_wires.

46. DRC of the buffer's first drawings
======================================

Figures of the buffer come from ``signoff run signoff/lna_buffer.toml
--only drc`` and ``--only lvs`` and from ``signoff extract`` on
successive drawings of layout/lna_buffer.tcl.

- The kit's guard ring centres each side's mcon array on that side, so at
  most ring sizes the end cuts of two sides land 0.09 um apart (ct.2 and
  mcon.2, eight of each). The ring is now 81.26 by 55.7 um, a size at
  which the corners clear, found by DRC over a few sizes.
- The middle fingers of the follower lay more than 15 um from the taps at
  the row's ends (LU.2.1). The row is now two halves with a third p-tap
  strip between them.
- The via stacks' met3 pads of 0.4 um were under the least met3 area
  (met3.6), and a 0.025 um notch was left between xrsrc's head and
  xmpd's drain on met1 (met1.2). The pads are 0.6 um, and one met1 pad
  covers both.

47. The follower's body on a floating well
==========================================

LVS first reported that port fsrc lacked the follower's body. The p-taps
of its isolated p-well were drawn with via1 areas 0.14 um wide, under the
0.26 um that one cut needs, so Magic drew no via1 and the well was tied to
nothing. The areas are 0.26 um wide, and the well joins fsrc.

48. Output node loaded by the tail's wiring
===========================================

In the first extraction of lna_buffer the output node src carried 101 fF
to tailgnd: each tail strip's metal ran the strip's whole height and the
tailgnd plates lay over the drains. With the buffer extracted and the
other blocks on their schematics (``signoff sim signoff/lna_buffer.toml
sparam --corner tt``) that cost 0.17 dB of S21 and about 0.8 dB of S22.
Each strip's metal now stays on its own half of the strip and the plates
stay off the drain half: 45 fF, and S21 at tt rose from 13.83 to 13.94 dB,
S22 from -7.00 to -7.44 dB.

49. The model bench on the new pins of lna_buffer
=================================================

Once the follower's source (fsrc) and the tail's return (tailgnd) had pins
of their own, the model bench stopped with "tail (MOS from src gated by
vbt): found 0 candidates": it took the follower's source for the output
node. Each role is now found by its nets: the output node from Cout's
other plate, the follower's source from the follower, its source
resistance as the chain of lna_wires resistors between them, and the tail
as the device with its drain on the output node.

The estimates step then read the follower's source resistance as 1.65
ohm against 2.29 ohm from the counts of that drawing: it drove 1 A into
fsrc, which forward-biased the p-well junction that now sits in lna_wires
on that net. It drives 1 mA, which leaves 2 mV across the junction.

With the buffer extracted, the bench's comparison of lna_buffer alone
against the model's buffer read 66.8 fF of input capacitance against
92.2 fF and a gain 0.043 dB high, because the block now carries its own
wiring on d2 (24 fF) and rfout (14 fF), which the comparison left out. It
counts that wiring, and the two agree to 93.4 and 92.7 fF and 0.012 dB.

The model leaves out the follower's drain feed and the tail's return.
Hand runs on a copy with each set near zero made the model read about
0.012 to 0.013 dB high at tt for each, most of the rise of s21_error_db
from about 0.035 to about 0.07 dB with the buffer drawn. Both stay out of
the model, well inside the 0.5 dB of model_s21.

50. The follower's gate network outside the figures
===================================================

The first drawing of lna_buffer contacted the follower's 32 fingers at
their top ends only, one licon a finger end, on a bar joined to Cc's top
plate and Rb, so its gate network (about 15.7 ohm at tt from its counts)
was inside one extracted net and in no figure. A hand run of the noise
bench at ss with 15 ohm in series with the follower's gate, on a copy of
the extracted buffer, raised NF from 4.910 to 4.943 dB, against 0.09 dB
of margin to the row: the resistance's noise reaches the input divided
only by the core's gain.

The follower's gate bar now carries a pin of its own, fgate, apart from
Cc's plate and Rb on gate, and the network is an estimate of lna_wires
(rgf_*) from the drawing's counts: two licon stacked on a head 0.33 um
wide at each finger's top end, 164 mcon and a met1 bar of 0.95 um. It
reads 10.74 ohm at tt, 9.04 at ss and 11.82 at fs. Contacting both ends
of every finger cut it to 4.27 ohm but raised NF at ss to 4.954 dB: the
bottom bar, squeezed between the vdd bar, the drain strips and the fsrc
plate at least spacing, added about 33 fF to the gate node, and on d2
that costs about 0.0012 dB of NF at ss a femtofarad against 0.0031 dB an
ohm. The drawing keeps top contacts, and NF at ss reads 4.935 dB in a
hand run of ``signoff sim signoff/lna.toml noise --corner ss``.

51. Two-tone IIP3 at fs with the buffer drawn
=============================================

With all three blocks extracted the two-tone IIP3 at fs reads -9.82 dBm in
the sign-off run, against -8.97 dBm in the previous revision, which
simulated lna_buffer on its schematic, and against the -9 dBm design
target of the budget. The row iip3_twotone (at least -10 dBm) holds by
0.18 dB. Hand runs of ``signoff sim signoff/lna.toml twotone --corner
fs``, each on a copy of the tree before the follower's gate network had
its own pins, split the loss:

.. list-table::
   :header-rows: 1

   * - Netlist at fs
     - IIP3 (dBm)
     - S21 in the run (dB)
   * - lna_buffer on its schematic, with its new estimates
     - -9.17
     - 15.84
   * - lna_buffer drawn and extracted
     - -9.80
     - 15.37
   * - drawn, its wiring on src and fsrc (src to tailgnd, vbt and vss,
       fsrc to vdd, 113 fF) taken out of the extracted netlist
     - -9.19
     - 15.62
   * - drawn, the wiring on src alone taken out (79 fF)
     - -9.41
     - 15.57
   * - drawn, the wiring on fsrc alone taken out (34 fF)
     - -9.59
     - 15.44

The estimates of the follower's source, drain feed and tail return cost
about 0.2 dB against the previous revision, and the output node's wiring
the remaining 0.6 dB: about 0.005 dB a femtofarad, as the follower must
drive that capacitance beside the 50 ohm load. Most of it lies along the
strips of the tail's 214 fingers and the follower's 32, where each drain
strip's li and metal run beside a source strip's over the finger's
width; keeping each strip's metal to its own half (entry 48) took the
largest part away already.

Three attempts were made to win back margin, each a hand run at fs:

- Ld of 3.8 nH in place of 4.2 nH: -9.78 dBm, 0.02 dB better.
- The tail at 222 fingers (its current 3.7 % up, back above what the
  drawing's tail return took off it), by hand on the extracted netlist
  and the schematic: -9.61 dBm, for about 0.34 mW more at tt (3.7 % of
  the tail's 5.15 mA at 1.8 V, not simulated), which would take the power
  to about 23.33 mW against its 23.3 mW budget. The rows of
  the drawing would need four fingers more each, and the guard ring,
  sized by DRC around them (entry 46), a new size; it was not drawn.
- The follower's fingers contacted at both ends (entry 50): -9.59 dBm,
  only because the gain fell with the gate bar's capacitance on d2,
  while NF at ss rose to 4.954 dB.

None was kept. The -9 dBm target stays missed, with -9.82 dBm as its
best figure in the sign-off run, and the row is met at every corner.

52. The g1 route outside the figures
====================================

The core drew net g1 from Cin's top plate, where Rf's head joins, down
its left side on met4 (1.0 um) and along under the gate1 plate (0.6 um)
to pin g1 at the row's middle: about 85 squares, which lay in series
between the input's summing node and M1's gate network and in no
simulated netlist, since extraction is capacitance only and the gate
network's estimate began at pin g1. With Cin and Rf on a pin of their own
(gsum) and the route's squares in lna_wires, NF at ss read 5.19 dB
against the limit of 5.0 dB (``signoff sim signoff/lna.toml noise
--corner ss``, 4.1 ohm of route at ss). The spread across Cin's plate,
from Rf's joint at the middle of its right edge to the route's corner,
is part of it: a relaxation of the plate's sheet on a 0.5 um grid, run
by hand outside the project, gave 2.5 squares to an exit of 3.3 um and
4.0 to one of 0.6 um.

Hand runs of the noise bench at ss on the extracted core show two costs
that pull apart: a resistance before g1 costs about 0.065 dB an ohm, one
between g1 and the gates about 0.085, as Lg's circulating current
crosses only the latter, and wiring on g1 about 0.002 dB a femtofarad,
as it detunes the input. Each attempt below is a drawing of the route
with its estimate, DRC and LVS clean:

.. list-table::
   :header-rows: 1

   * - Attempt
     - g1 to vss (fF)
     - NF at ss (dB)
     - Kept
   * - route as drawn before, 1.0 and 0.6 um of met4
     - 3.1
     - 5.192
     - no
   * - met3 and met4 with via3 arrays, 4.1 um down the side and 4.8 um
       along to the row's middle (9.4 squares, 0.45 ohm at ss)
     - 19.7
     - 5.002 (4.973 with the route's resistance taken out)
     - no
   * - the run along on met4 alone (13.9 squares)
     - 12.2
     - 5.001
     - no
   * - the run along 1.9 um wide, clear of the guard ring below it
       (16.2 squares)
     - 13.5
     - 5.006
     - no
   * - no run along: pins g1 and gate1 at the gate1 plate's left end,
       the side run of met3 and met4 (4.4 squares with Cin's plate,
       0.21 ohm at ss), the plate fed from its end (0.32 ohm at tt
       against 0.08 from its middle)
     - 5.7
     - 4.981
     - yes

The wide route met three rules of Magic's DRC on its first drawings:
metal3 and metal4 wider than 3 um keep 0.4 um, not 0.3, from other metal
(met3.3d, met4.5b), and metal3 keeps 1.34 um from a MIM's capm (capm.11),
so the route's met3 stops 1.34 um under Cin and its met4 0.4 um under
Cin's plate and rfin's strip. A first script of it reused the names of
the gate1 plate's coordinates, so the plates file gave the gate plate an
empty box; layout-3.3 failed on it, and the route's variables have names
of their own.

The kept drawing holds the limit by 0.02 dB at ss, where the previous
revision held it by 0.07 dB without the route in its figures. M1's gate
network now reads 1.17 ohm at tt against 0.92 (entry 42), as its plate is
fed from one end.
