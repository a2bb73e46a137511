.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

================================
trishunt-front design review
================================

1. Scope
========

The findings below were raised against the architecture plan before
design work began, and every one of them changed the plan. The
table in section 2 gives each finding with the test or run that covers it
in this revision, or the step in which that test comes. Figures are from
the sign-off run ``signoff run signoff/lna.toml`` of this revision on the
schematic, unless a hand run is named.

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
     - function bench at every corner: pd_current_ua at most 0.0052 uA
       (sf), and iref_pd_max_v printed (0.63 V at tt). A hand run at sf with
       the switch removed gave 0.0053 uA, because the bench reference powers
       down too, so that slip cannot fail power_down here. The planted fault
       casgate_on_vdd (divider fed from vdd) fails power_down instead, with
       54 to 83 uA.
   * - R2
     - serious
     - A source resistor written temp=16.85 is noisy at 317 K, so NF reads
       low by up to 0.3 dB near the limit.
     - Both port resistors of the noise bench are noiseless, and
       meas/noise.tcl computes F = 1 + inoise^2 / (4 k 290 K 50 ohm).
     - tests/meas.test, cases noise-1.1 and noise-1.2: the bench's method
       on a 6.02 dB resistive pi pad gives 6.73 dB at 85 C and 5.33 dB at
       -40 C within 0.05 dB. The noise bench prints the Rf share of the
       output noise (10.5 % at tt).
   * - R3
     - serious
     - A model without the node capacitances at d2 puts its resonance off
       and its S21 0.6 to 0.9 dB below the transistors.
     - The model takes the node capacitances from the operating point and
       the follower as a two-port from an AC run of lna_buffer.
     - Comes with the model in a later step (model bench, model_s21 at
       every corner). Listed in signoff/pending.
   * - R4
     - serious
     - Headroom sized at the fast-nfet corner leaves M1 and the tail 10 to
       35 mV above VDSAT at the slow-nfet cold corner.
     - Corners set as locked (ss hot with low passives, ff and fs cold with
       high passives, sf hot with low passives). Headroom is sized at fs,
       1.62 V and -40 C.
     - sparam and noise benches pass at every corner in the sign-off run.
       The operating-point check at fs, 1.62 V and -40 C and make crossings
       come in the next step, and are listed in signoff/pending.
   * - R5
     - serious
     - vcas taken as a fraction of vdd moves M1 and the tail by 12 to 14 %
       over the supply range, and S21 by 0.65 to 0.85 dB.
     - vcas comes from a mirror leg into a vss-referred divider
       (lna_casgate). The tail has L = 0.5 um, the bias pfet legs L = 1 um.
     - supply bench at every corner: s21_spread_db at most 0.61 dB (ss).
       At tt M1 moves 1.6 % and the tail 3.2 % from 1.62 to 1.98 V. The
       0.5 dB budget is missed at ss and the 3 % budget by the tail.
   * - R6
     - minor
     - A single high-pass in the follower path gives 27 to 29 dB of supply
       rejection at 100 MHz, under the 31 dB budget.
     - Cc of 2.2 pF with Rb of 430 ohm to the filtered vbf, then Cout of
       1.5 pF into 50 ohm.
     - psr bench at every corner: rejection_db at least 31.8 dB (ff), worst
       at 100 MHz.
   * - R7
     - minor
     - The CPU budget of 25 minutes of core time misses the extracted
       transients, the model fault and the layout checks.
     - Budget set at 45 minutes of core time. The tone is off during pd and
       circuit faults aim at short benches.
     - The whole continuous-integration run of this revision took 6.1
       minutes of core time (77 s on 8 cores). Each function transient took
       29 to 37 s. The extracted runs come in the next step.
