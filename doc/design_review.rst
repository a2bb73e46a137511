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
review of the plan. The table in section 2 gives each finding with the
test or run that covers it in this revision, or the step in which that
test comes. Figures are from the sign-off run ``signoff run
signoff/lna.toml``, which simulates lna_core extracted, unless a hand run
is named; a hand run names its netlist.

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
       to 7 GHz lies at 4.324 GHz in the model and 4.322 GHz on the
       transistors at tt (within 0.1 %, d2_peak_ghz), and model_s21 holds
       0.024 dB at worst (ss). The bench also runs lna_buffer whole in AC:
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
       32.4 dB (ff), worst at 100 MHz.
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
       (pw2dn and ps2dn junctions at their estimated areas), 25 fingers at
       about 210 uA each over a 5.3 mA tail (doc/failures.rst, entries 7
       to 9 and 15). The model takes the follower's own gm, gm2 and gm3
       and the tail's output terms from DC sweeps of their copies.
     - meas/twotone.tcl with tests/twotone.test (a cubic with a known
       intercept, unequal products in both orders, bad files). make twotone
       on the schematic at every corner (runs/twotone.csv): -5.2, -4.0,
       -6.2, -9.3 and -2.0 dBm at tt, ss, ff, fs and sf at -30 dBm a tone.
       The iip3_twotone row of signoff/lna.toml holds -10 dBm at every
       corner on the extracted core (worst -8.91 dBm at fs in the sign-off
       run). The -7 dBm target is missed at ff and fs. make twotone
       records the model's IIP3 at tt beside the extracted two-tone:
       -4.83 against -5.72 dBm, 0.89 dB apart (doc/failures.rst, entry 35
       gives the terms the model leaves out). A planted fault, the tail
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
       device at least 93 mV above VDSAT (the pfet leg to nbf at ss, 7 mV
       short of the target; 116 mV at sf, tail reference cascode) and M2
       at least 905 mV. make crossings (runs/crossings.csv): the same leg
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
       run: NF 4.90 dB at ss, 0.10 dB inside the limit; 3.61 dB at tt and
       2.43 dB at ff. The fingers of the extracted core are simulated as
       one finger repeated by m; the kit's nf form read 5.04 dB at ss
       (doc/failures.rst, entry 31, and tests/fingers.test). gate1 carries
       about 90 fF of wiring, d2 about 72 fF besides Cf's plates.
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
       (-4.30 dBm for the buffer alone against 5.85 dBm for M1 at tt).
       Line on the case: fixed.
