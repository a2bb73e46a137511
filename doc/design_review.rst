.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

================================
trishunt-front design review
================================

1. Scope
========

Findings R1 to R7 were raised against the architecture plan before
design work began, and every one of them changed the plan; R8 to R14 come
from the review of the first cut on transistors, and case 1 from a second
review of the plan. R15 to R23 come from the review of the drawn and
extracted core, R24 to R31 from the review of the plan revised for its
redraw, R32 and R33 from the review of the redrawn core, and R34 from a
resistance count of the drawn core's g1 route. The table in
section 2 gives each finding with the test or run that covers it in this
revision, or the step in which that test comes. Figures are from the
sign-off run ``signoff run signoff/lna.toml``, which simulates lna_core,
lna_buffer and lna_casgate drawn and extracted, unless a hand run is
named; a hand run names its netlist.

2. Findings
===========

The findings, their fixes and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 26 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - fatal
     - Under pd a bias switch that grounds the iref pin, while the bench
       reference keeps flowing, draws about 118 uA from vdd. Leaving the pin
       open drives it far above vdd.
     - A pfet series switch (xmsw in lna_bias) opens the iref path under
       pd. The bench reference is a pfet mirror on vdd whose reference falls
       to zero with pd. power_mw and pd_current_ua both take the whole
       current of the bench vdd source.
     - function bench at every corner: pd_current_ua at most 0.116 uA
       (sf), and iref_pd_max_v printed (at most vdd plus
       13 mV, after the tone). A hand run at sf with the switch removed gave
       0.0053 uA, because the bench reference powers down too, so that slip
       cannot fail power_down here. The planted fault casgate_on_vdd (the
       cascode-gate replica stack fed from vdd) fails power_down instead,
       with 86 to 278 uA.
   * - R2
     - serious
     - A source resistor written temp=16.85 is noisy at 317 K, so NF reads
       low by up to 0.3 dB near the limit.
     - Both port resistors of the noise bench are noiseless, and
       meas/noise.tcl computes F = 1 + inoise^2 / (4 k 290 K 50 ohm).
     - tests/meas.test, cases noise-1.1 and noise-1.2: the bench's method
       on a 6.02 dB resistive pi pad gives 6.73 dB at 85 C and 5.33 dB at
       -40 C within 0.05 dB. The noise bench prints the noise temperature
       of one Rf segment alone (rf_noise_kelvin), the circuit's at every
       corner (358.15 K at ss), without naming the core's devices, which
       the extracted core renumbers.
   * - R3
     - serious
     - A model without the node capacitances at d2 puts its resonance off
       and its S21 0.6 to 0.9 dB below the transistors.
     - The model takes the node capacitances from the operating point and
       the follower as a two-port from an AC run of lna_buffer.
     - model bench (model/model.tcl, a command bench of signoff/lna.toml)
       at every corner on the extracted core: the peak of |d2/g1| from 3
       to 7 GHz lies at 4.514 GHz in the model and 4.512 GHz on the
       transistors at tt (within 0.1 %, d2_peak_ghz), and model_s21 holds
       0.053 dB at worst (fs). The bench also runs lna_buffer whole in AC:
       its gain into 50 ohm agrees with the model's buffer within
       0.01 dB at tt (buffer_gain_db). The model keeps the four bias nets
       on their decoupling and each device's transcapacitance
       (doc/failures.rst, entries 33 and 34); tests/model.test holds
       model/lna.va to the same circuit in plain SPICE elements.
   * - R4
     - serious
     - Headroom sized at the fast-nfet corner leaves M1 and the tail 10 to
       35 mV above VDSAT at the slow-nfet cold corner.
     - Corners set as locked (ss hot with low passives, ff and fs cold with
       high passives, sf hot with low passives). Headroom is sized at fs,
       1.62 V and -40 C.
     - sparam and noise benches pass at every corner in the sign-off run.
       headroom bench on the extracted core (hand runs of ``signoff sim``)
       at every corner and crossing: M1 at least 232 mV above VDSAT (fs)
       and the tail 117 mV (ss, 1.62 V, -40 C). make crossings passes
       sparam, noise and supply at the four crossings and records headroom
       there (runs/crossings.csv).
   * - R5
     - serious
     - vcas taken as a fraction of vdd moves M1 and the tail by 12 to 14 %
       over the supply range, and S21 by 0.65 to 0.85 dB.
     - vcas comes from a replica stack fed by a mirror leg (lna_casgate),
       vss-referred. The tail has L = 0.5 um; the pfet legs have
       L = 0.5 um, with cascodes on the diode and the tail leg.
     - supply bench at every corner in the sign-off run: s21_spread_db at
       most 0.53 dB (fs). From earlier hand runs of the schematic: M1 moves
       at most 2.0 % (ff) and the tail 2.5 % (ss) to 4.5 % (ff) from 1.62
       to 1.98 V, so the 3 % budget is missed by the tail at tt, ff and fs
       (doc/failures.rst, entry 9).
   * - R6
     - minor
     - A single high-pass in the follower path gives 27 to 29 dB of supply
       rejection at 100 MHz, under the 31 dB budget.
     - Cc of 2.2 pF with Rb of 430 ohm to the filtered vbf, then Cout of
       1.5 pF into 50 ohm.
     - psr bench at every corner in the sign-off run: rejection_db at least
       31.8 dB (ff), worst at 100 MHz.
   * - R7
     - minor
     - The CPU budget of 25 minutes of core time misses the extracted
       transients, the model fault and the layout checks.
     - Budget set at 45 minutes of core time. The tone is off during pd and
       circuit faults aim at short benches.
     - The whole continuous-integration run of this revision (``bash
       .ci/run`` on a clean clone, both configurations, lna_core extracted
       with its fingers merged, the model bench at every corner and both
       circuit faults) took 6.5 minutes on 8 cores and 21.2 minutes of
       core time, inside the 45-minute budget. With one device a finger, each function transient
       ran past its 30-minute limit (doc/failures.rst, entry 30).
   * - R8
     - serious
     - Two-tone runs of the first cut gave an IIP3 of -9.2 dBm at tt and
       -11.4 dBm at ff; the follower, with body effect and in moderate
       inversion, set it, so a model of M1 alone would read about -3 dBm.
     - The follower has its body on its source in an isolated p-well
       (pw2dn and ps2dn junctions at their estimated areas), 32 fingers at
       about 165 uA each over a 5.3 mA tail of 214 fingers
       (doc/failures.rst, entries 7 to 9, 15 and 41). The model takes the follower's own gm, gm2 and gm3
       and the tail's output terms from DC sweeps of their copies.
     - meas/twotone.tcl with tests/twotone.test (a cubic with a known
       intercept, unequal products in both orders, bad files). make twotone
       on the schematic at every corner (runs/twotone.csv): -5.2, -4.0,
       -6.2, -9.3 and -2.0 dBm at tt, ss, ff, fs and sf at -30 dBm a tone.
       The iip3_twotone row of signoff/lna.toml holds -10 dBm at every
       corner on the extracted core (worst -8.97 dBm at fs in the sign-off
       run). The -7 dBm target is missed at ff and fs. In the same run the
       model reads -5.84 dBm at tt against -6.53 dBm on the transistors,
       0.69 dB apart (doc/failures.rst, entry 35 gives the terms the model
       leaves out; make twotone records the same pair in runs/twotone.csv).
       A planted fault, the tail
       with half its fingers, fails iip3 on the model (tests/faults).
       meas/volterra.tcl computes the IIP3 from the model's parameters
       with the follower's and the tail's terms, and prints M1's and the
       buffer's intercepts apart (iip3_m1_dbm, iip3_buffer_dbm);
       tests/volterra.test holds it to closed forms and, with every
       element in place, to a two-tone transient of the same circuit.
   * - R9
     - serious
     - Each bias leg ran from a long device gated by the reference node into
       a poly resistor, so the tail sat 15 mV above VDSAT at ss and the
       pfet legs to ncas and nbf fell into triode at fs.
     - Every leg is a copy of iref through a finger of the reference column
       (xm1leg under xm2leg). vbf comes from a follower replica over tail
       fingers in triode, vcas from an M2 replica over M1 fingers in
       triode (lna_casgate); both drops track VDSAT over the corners. The
       tail reference sits under a follower finger at the tail's drain
       voltage.
     - headroom bench on the extracted core, a bench of signoff/lna.toml
       without a row (``signoff run`` notes it as not run), by hand runs of
       ``signoff sim signoff/lna.toml headroom`` at every corner: every
       device at least 93.5 mV above VDSAT (the pfet leg to nbf at ss,
       6.5 mV short of the target; 116 mV at sf, tail reference cascode). make crossings (runs/crossings.csv): the same leg
       has 65 mV at ss with high passives, 35 mV short (doc/failures.rst,
       entries 16 and 32).
   * - R10
     - serious
     - S21 spans 12.6 dB (ss) to 18.1 dB (ff) in the first cut; the matched
       shunt-shunt loop has a loop gain below 1 and the follower lies
       outside it, so gain does not follow the resistor ratio.
     - The spread is reported untrimmed, with its split by stage, in
       README.md section 3.
     - sparam at every corner on the extracted core in the sign-off run,
       and at the crossings by make crossings; the stage split at ss and ff
       from a hand AC run of the sparam deck on the extracted core.
   * - R11
     - serious
     - NF at ss with 30 to 60 fF of extraction at g1, nc and d2 rises past
       5.0 dB, and retuning Lg and Ld recovers almost nothing.
     - M1 and M2 at 140 fingers (doc/failures.rst, entries 8 and 9). In the
       drawn core M1's gate is contacted at both ends of every finger and
       fed by a met4 bus, M2's contacts lie on its top, out of the channel
       between the rows, and each strip's met1 covers only the half where
       its via lands (entry 26).
     - noise bench at every corner on the extracted core in the sign-off
       run, with the drawing's resistances: NF 4.98 dB at ss, 0.02 dB
       inside the limit; 3.78 dB at tt and 2.65 dB at ff. The fingers of the extracted core are simulated as
       one finger repeated by m; the kit's nf form read 5.04 dB at ss
       (doc/failures.rst, entry 31, and tests/fingers.test). gate1 carries
       103 fF of wiring in the redrawn core (doc/failures.rst, entry 36),
       and d2 about 90 fF besides Cf's plates, for which Ld is 4.2 nH.
   * - R12
     - minor
     - The kit's cap_mim_m3_1 has no bottom-plate parasitic; about 36 fF
       lands on d2 with Cf, and Cc and Cout stay schematic.
     - Labelled estimates in lna_wires for the capacitors of lna_buffer
       (cb_cc, cb_cout). The drawn core's capacitors, Cin and Cf among
       them, are extracted with their bottom plates.
     - sparam and noise benches at every corner on the extracted core:
       Cf's bottom plate and the d2 wiring give d2 21 fF to vss, Cin's
       bottom plate 19 fF to vss on rfin.
   * - R13
     - minor
     - The function bench never asserts pd after operation, so the
       discharge at that edge and the pin voltage there go unseen.
     - The function bench asserts pd again after the tone (tone off from
       then on), and pd_current_ua and iref_pd_max_v are the worse of the
       two pd windows. The first pd window runs in coarse steps; 5 ps steps
       start at release.
     - function bench at every corner (hand runs of ``signoff sim``):
       pd_current_ua at most 0.111 uA (sf, in the CI run), gain 0.5 us
       after release within 0.03 dB of its final value.
   * - R14
     - minor
     - S22 is -4.6 to -6.5 dB and has no row.
     - Reported; the follower without body effect raises it.
     - sparam prints s22_max_db at every corner, given in README.md
       section 3.
   * - Case 1
     - serious
     - Second review of the plan: the IIP3 row leaves out the follower's
       distortion, so it can pass while the LNA misses -10 dBm. The same
       fault as R8.
     - The follower was made more linear (R8), and a two-tone row on the
       transistors holds the whole chain in continuous integration.
     - iip3_twotone in signoff/lna.toml (twotone bench, -30 dBm a tone)
       at every corner on the extracted core. meas/volterra.tcl reads the
       follower's and the tail's gm2 and gm3 beside M1's and prints
       iip3_buffer_dbm (tests/volterra.test); the model bench measures
       them at every corner, and the buffer sets the model's intercept
       (-5.45 dBm for the buffer alone against 6.15 dBm for M1 at tt).
       Line on the case: fixed.
   * - R15
     - serious
     - M1's gate network was about 2.0 ohm referred to g1 against the
       0.38 ohm then written, with one licon a finger end and the bus fed
       through single vias at nine points.
     - Every finger contacted at both ends with two licon cuts, met1 and
       met2 buses along both ends closed into a ring, the top bus fed at
       its ends and its middle, the bottom bus over a via2 array to a met3
       and met4 gate1 plate; the estimate in lna_wires (g1 to gate1) is a
       network of the kit's contact models and sheet resistances times the
       drawing's counts.
     - tests/layout.test (layout-3.3) counts on the built GDS 140
       fingers, 560 licon at the finger ends (two an end, the second
       behind 1.26 squares of head poly), 560 mcon, 578 via1, 208 via2
       and 817 via3 on gate1 and the bus and plate squares. The estimate,
       its plate fed from its end, is 1.17 ohm at tt, 0.99 at ss and 1.26
       at the res-high corners, over the 0.6 ohm budget (doc/failures.rst,
       entries 42 and 52); noise bench at every corner with it in place,
       NF at ss 4.98 dB.
   * - R16
     - serious
     - M1's sources returned through one 2.43 um met2 plate with the pin at
       one end, about 1.4 ohm with the diffusion contacts.
     - Source strips strapped on met1, met2 and met3 to a met4 plate
       (2.68 um) with pin m1src at both ends; the estimate m1src to vss
       counts the diffusion contacts, which the kit's nfet model leaves
       out (it carries the diffusion's sheet resistance only).
     - layout-3.4: 426 licon, 213 mcon, 142 via1, 195 via2 and 187 via3 on
       M1's source strips, 28.5 squares of met4 plate. The estimate is
       0.66 ohm at tt (budget 0.7), 0.42 at ss and 1.00 at the res-high
       corners; noise and sparam benches at every corner with it; a hand
       run at ss with it at zero moves NF by 0.10 dB (doc/failures.rst,
       entry 40).
   * - R17
     - serious
     - The mirror reference took its ground at the far end of the source
       plate, 15.6 mV above M1's mean source drop; power about 25.9 mW at
       tt.
     - Pin refgnd, the ground of xm1r and xm1leg, stands beside the m1src
       plate 21 % of its length from its end, where the drop of a plate
       fed along its length and tapped at both ends equals its mean; the
       top level joins it to the plate's mean drop through its own
       estimate.
     - function bench at tt with the drop in place: power 23.23 mW, above
       the 23.0 mW that this finding's test names and inside the 23.3 mW
       of R29; refgnd lies 0.76 mV below m1src at tt and 1.45 mV at the
       res-high corners (budget 2 mV). Hand runs at tt with the Kelvin
       estimate at zero read 22.84 mW (doc/failures.rst, entry 40).
   * - R18
     - serious (reliability)
     - The d2 plate carried 5.0 mA/um on met2 against the kit's 2.8 mA/um
       at 90 C.
     - d2 on a met3 strip (2.85 um), a met3 tab and a met4 pad; plates
       sized to half the kit's figure.
     - layout-4.ss and layout-4.sf take each DC plate of
       build/layout/lna_core.plates (written by the layout script), check
       its box lies in its net's metal on the GDS, and print its density
       from the currents of the headroom bench at ss and sf: at most
       1.75 mA/um on met3 and met4 (the d2 pad at sf, limit 3.4) and
       0.50 mA/um on met2 (the vdd track, limit 1.4). The per-cut current
       on vias, from the drawn counts by hand: at most 0.09 mA on mcon and
       via1 and 0.07 mA on via2 and via3, under half the kit's figures;
       no test counts it. lna_buffer's plates (build/layout/lna_buffer.plates)
       are held the same way by layout-6.ss and layout-6.sf with the tail
       current of the headroom bench: at most 2.43 mA/um on met3 (the vdd
       plate's ends at sf) and 1.04 mA/um on met1 (a drain strip); the
       per-cut current of its via3 riser to Cout, 0.17 mA a cut at 6 mA,
       is worked by hand in the header of layout/lna_buffer.tcl.
   * - R19
     - minor
     - The vdd n-well lay 2.5 um from M1, and M1's p-taps landed on its own
       source plate.
     - A p-tap guard ring on vss around M1, M2 and the reference, tied by
       mcon, met1, via1 and a met2 ring along its length; the pfet n-well
       11.1 um from M1's diffusion behind an n-tap ring on vdd; no tap on
       m1src or refgnd.
     - layout-3.6 (n-well 11.1 um from M1, at least 10) and layout-3.7
       (the ring 200.7 um long, its longest run without a tie 1.04 um,
       no n-well inside); psr bench at every corner, least 31.8 (ff) dB.
   * - R20
     - serious
     - A 10 us supply ramp with pd low left the bias off until 14 us after
       the ramp at fs: vcas charged only through the pfet switch xmcs.
     - xmcsn, an nfet gated by pdb beside xmcs, makes the vcas switch a
       transmission gate; xrsrc holds the follower's source and well while
       the bias is off (doc/failures.rst, entries 38 and 39).
     - startup bench and row (at most 2 us at every corner): worst
       0.82 us at fs on the extracted core. The planted fault
       vcas_pd_switch_only removes xmcsn from the schematic and the
       drawing and fails spec:startup (14.86 us at fs in a hand run). At
       fs the bias still starts only as the ramp reaches 1.62 V (entry 38).
   * - R21
     - minor (reported figure)
     - The two-tone IIP3 depends on the level, and the model lies 0.5 to
       1.5 dB above the two-tone.
     - Step 6 of the architecture: make twotone at -35 and -30 dBm with
       the IM3 slope in runs/, and the model's gm against drain voltage.
     - Not answered in this revision: runs/twotone.csv holds make twotone
       at -30 and -40 dBm only, and no run takes -35 dBm or the IM3 slope.
       The -40 dBm figures there scatter (-11.5 to -4.9 dBm), which is the
       level dependence of this finding. The iip3_twotone row at -30 dBm
       runs at every corner (-8.97 dBm at fs), with the model bench
       beside it.
   * - R22
     - minor (reported figure)
     - A 2.45 GHz blocker and the 1 dB compression point are in no record.
     - Step 6: make compression and make blocker records in runs/ and a
       datasheet section on large signals.
     - Not answered in this revision; no bench runs them yet.
   * - R23
     - minor (record)
     - The pending row signoff_label blamed signoff for a label that its
       help documents.
     - The row is removed; README.md says which blocks are extracted and
       which resistances are estimates.
     - signoff/pending and README.md. With lna_buffer and lna_casgate
       drawn, signoff labels the rows of signoff/lna.toml as met, not met
       on the schematic.
   * - R24
     - serious
     - A source return of 0.3 ohm cannot be drawn, and the gate network
       with one cut an end is about 1.6 ohm; with both NF at ss reached
       4.96 to 5.07 dB.
     - Source return budgeted at 0.7 ohm and gate network at 0.6 ohm, NF
       margin at ss from the circuit: the follower of 32 fingers, whose gm
       divides the tail's noise, and Ld retuned to 4.2 nH for the drawn
       d2 (doc/failures.rst, entry 41).
     - noise bench at every corner with the estimates: NF at ss 4.98 dB
       against 5.0, the design target of 4.85 dB missed after the
       attempts of entry 41; layout-3.3 and 3.4.
   * - R25
     - serious
     - An estimate between a labelled plate and vss is shorted in a
       capacitance-only extraction where metal joins them, and LVS fails
       on two shorted pins.
     - gsum and g1, g1 and gate1, m1src, refgnd and vss are separate nets
       of the drawn core, each with its own pin, and lna joins them through the
       estimates; no substrate tap lies on m1src or refgnd.
     - LVS of lna_core (signoff/lna_core.toml) with the separate pins;
       layout-3.2 finds each of them as one labelled net; hand runs at ss
       with each estimate at zero and at its value move NF and S21
       (doc/failures.rst, entry 40). lna_buffer keeps gate and fgate,
       fsrc and src, tailgnd and vss, and vdd apart in the same way: LVS
       of signoff/lna_buffer.toml and layout-5.1; a hand run at ss with
       the follower's gate network in series moved NF by 0.034 dB
       (entry 50).
   * - R26
     - serious
     - An estimate fixed at typical values hides the corners' r+c sets.
     - Each estimate is a network of the kit's contact models (mrcn,
       mrcp1, mrcl1, mrcvia to mrcvia4) and of rm1, rm3, rm4 and rp1 with
       their temperature coefficients, times the drawn counts and squares.
     - noise bench at the five corners and make crossings
       (runs/crossings.csv: NF 4.78 dB at ss with high passives on the
       three extracted blocks); the core's estimates at each corner in
       doc/failures.rst, entry 40, the buffer's in entry 50 and in the
       model bench's log (rgf, rsf and the tail's return at each corner);
       layout-3.3 to 3.5 and 5.2 to 5.5 and 5.8 check counts, squares and
       well areas, not ohms.
   * - R27
     - minor
     - From nominal Cc, Rb and Cout, supply rejection at 100 MHz comes to
       27.8 to 29.8 dB, under a 30 dB budget.
     - None needed.
     - psr bench at every corner: least 31.8 (ff) dB.
   * - R28
     - minor
     - lna_casgate's own psr row cannot fail for that block.
     - lna_casgate's own row is S21 with the block drawn (s21_casgate).
     - sparam in signoff/lna_casgate.toml at every corner, with the stack
       drawn and extracted: s21_casgate at least 11.39 dB (ss). A hand run
       on a copy of the drawing without the MIM read 8.52 dB at ss and
       about 3 dB less than the drawn stack at every corner, and that
       copy failed LVS as well.
   * - R29
     - minor
     - 0.40 mA for the bias is short.
     - Bias budgeted at 0.6 mA and power at 23.3 mW.
     - function bench at tt: power 23.23 mW; the supply current less M1's
       and the tail's (headroom bench at tt) is 0.53 mA with the bench
       reference's two 100 uA branches.
   * - R30
     - minor
     - A Kelvin tap matches only the plate's drop; M1's inner strips carry
       two fingers through their contacts.
     - xm1r is drawn drain-source-drain with one source strip shared by its
       two fingers, as M1's inner strips are, and the reference's cuts and
       strap are an estimate to the plate's mean drop.
     - headroom bench at every corner (M1 from 6.96 mA at fs to 7.19 mA
       at sf); function bench at tt (power).
   * - R31
     - minor
     - The CPU budget left out the twotone bench at every corner.
     - The longest runs of one whole run are timed.
     - One whole run of ``bash .ci/run`` on a clean clone, with the three
       blocks drawn: 8 min 55 s of wall time and 25.5 min of core time
       (user 1474 s, system 57 s) for the tests and the four
       configurations; signoff run of signoff/lna.toml took 108 s for its
       spec check and 220 s for its three faults, and the two new
       configurations 5 to 10 s each. Per run, from the times of each run
       folder's files at tt and fs: function 74 to 81 s, twotone 26 to
       31 s, startup 12 s. The model bench was not timed this way (its
       folder's files are written at the end). Every bench gates a row, so
       none moved to a make target.
   * - R32
     - serious (a record of step 6)
     - The twotone bench has an output IM3 floor near -101 dBm, and the
       -40 dBm rows of runs/twotone.csv sit within a few dB of it.
     - The floor measured at each corner with one tone; only levels whose
       IM3 stands 30 dB above it compared; a tenfold tighter reltol moves
       the lowest level by under 0.1 dB.
     - Not answered in this revision: no run measures the floor, and
       runs/twotone.csv still holds -40 dBm rows. Listed in
       signoff/pending as twotone_floor.
   * - R33
     - minor (reported figure)
     - Above the floor the IIP3 still falls with level, from fifth-order
       terms, so a model tuned to the -30 dBm figure would be wrong at
       small signals.
     - The model compared at the lowest level 30 dB above the floor, with
       the slope there; iip3_twotone stays at -30 dBm.
     - iip3_twotone at -30 dBm at every corner (-9.78 dBm at fs); the
       records at -35 and -25 dBm with slopes are not run in this
       revision. Listed in signoff/pending as twotone_floor.
   * - R34
     - serious
     - Cin's plate to pin g1, 85 squares of met4, lay in no netlist: NF
       5.19 dB at ss.
     - Pin gsum, the route's estimate in lna_wires, and a route to the
       gate1 plate's end.
     - layout-3.9; noise bench: NF 4.98 dB at ss.
