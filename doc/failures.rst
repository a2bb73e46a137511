.. ----------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=================================
trishunt-front design failures
=================================

Each entry below is a failure seen in a typical-corner run of the first-cut
schematic, with its cause and the change that cleared it. Figures come from
hand runs of the benches at tt (``signoff sim signoff/lna.toml BENCH --corner
tt`` or the same decks with the kit's combined library) on the schematic.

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
