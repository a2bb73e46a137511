# trishunt-front

trishunt-front is a low-noise amplifier for the 4.9 to 5.0 GHz receive path
of a WLAN radio in SKY130. A grounded-source input device M1 under a cascode
M2 drives a coil load, and resistive shunt-shunt feedback from the cascode
drain d2 to the gate node g1 sets the input match and the gain by a resistor
ratio. A shunt coil at g1 resonates the input capacitance and carries the
gate bias, and an AC-coupled source follower drives the 50 ohm output. It
runs from the 1.8 V supply that it shares with digital logic, takes a
100 uA reference current, and turns every branch off when pd is asserted.

Every block is a hand-written SPICE subcircuit. The core (lna_core: input
stage, feedback network and bias) is drawn in Magic from the kit's device
generators, clean in DRC and LVS, and every sign-off bench simulates its extracted
netlist; lna_casgate and lna_buffer stay schematic with estimated wire
loads, and the M1 gate resistance is a labelled estimate. The Verilog-A
model is not built yet, so the datasheet, whose generator reads the model's
figures, is not generated yet (see section 5).

## 1. Block diagram

The signal runs from left to right. Lg and Ld are lumped coils with a Q of
8 at 4.95 GHz and lie outside the core.

```
                                          vdd
                                           |
                                        Ld 5.0 nH
                                           | d2
 rfin --||-- g1 --[Rg]-- M1 --- M2 --------+--||--+-- follower --||-- rfout
        Cin  |                  | vcas     |  Cc  |   + tail     Cout
             +---- Rf 655 -||---|----------+      Rb
             |        lna_feedback         |      | vbf
          Lg 2.6 nH                 lna_casgate   |
             | vb                      ^ ncas     | vbt
             +---- lna_bias (reference, RC filters, pd switches) <-- iref, pd

 lna_core = lna_gm (Cin, M1, M2) + lna_feedback (Rf, Cf) + lna_bias
```

## 2. Ports

The top-level subcircuit lna (blocks/lna.spice) has the ports below.

| Port  | Direction | Function                                              |
|-------|-----------|-------------------------------------------------------|
| rfin  | input     | RF input from 50 ohm, DC-blocked on chip              |
| rfout | output    | RF output into 50 ohm, DC-blocked on chip             |
| vdd   | supply    | 1.62 to 1.98 V                                        |
| vss   | ground    | substrate and signal ground                           |
| iref  | input     | 100 uA from a pfet mirror on vdd, off under pd        |
| pd    | input     | power-down, active high, 1.8 V CMOS level             |

## 3. Results

The table below gives, for each row of the specification, the worst figure
over the corners tt, ss, ff, fs and sf with its corner, the typical figure
and the margin to the limit. lna_core is drawn and extracted (capacitance
only; layout/fingers.tcl writes each group of parallel fingers as one
finger repeated by m, which gives the same AC and noise as Magic's netlist
of one device a finger), and lna_casgate and lna_buffer are on their
schematics. Every figure comes from the continuous-integration run of this
revision (`signoff run signoff/lna.toml`, called by `make test`), except
where a row names a make target. The mismatch row takes 20 fixed-seed
samples at each corner.

| Row                               | Limit            | Worst     | Corner | Typical   | Margin   |
|-----------------------------------|------------------|-----------|--------|-----------|----------|
| S21 at 4.95 GHz                   | at least 9 dB    | 11.08 dB  | ss     | 13.98 dB  | 2.08 dB  |
| S21 with mismatch                 | at least 9 dB    | 10.39 dB  | ss     | 13.26 dB  | 1.39 dB  |
| S21 change, 1.62 to 1.98 V        | at most 1 dB     | 0.53 dB   | fs     | 0.45 dB   | 0.47 dB  |
| S11, 4.9 to 5.0 GHz               | at most -8 dB    | -18.5 dB  | ff     | -28.5 dB  | 10.5 dB  |
| Rollett K, 0.1 to 20 GHz          | above 1          | 6.41      | ff     | 7.12      | 5.41     |
| delta, 0.1 to 20 GHz              | below 1          | 0.994     | sf     | 0.992     | 0.006    |
| NF at 4.95 GHz                    | at most 5 dB     | 4.90 dB   | ss     | 3.61 dB   | 0.10 dB  |
| NF at typical (stretch)           | at most 4 dB     |           |        | 3.61 dB   | 0.39 dB  |
| Supply rejection, 1 to 100 MHz    | at least 25 dB   | 32.41 dB  | ff     | 33.93 dB  | 7.41 dB  |
| Power, reference branch included  | at most 24 mW    |           |        | 23.58 mW  | 0.42 mW  |
| Supply current under pd           | at most 5 uA     | 0.111 uA  | sf     | 0.060 uA  | 4.89 uA  |
| Transient gain after pd release   | at least 9 dB    | 11.05 dB  | ss     | 13.96 dB  | 2.05 dB  |
| Two-tone IIP3, -30 dBm a tone     | at least -10 dBm | -8.91 dBm | fs     | -5.72 dBm | 1.09 dB  |
| IIP3 at 4.95 GHz, model           | at least -10 dBm | not built |        |           |          |
| Model S21 against the transistors | at most 0.5 dB   | not built |        |           |          |
| Core area, coils excluded         | reported         |           |        | 15341 um2 |          |

NF at ss holds its limit by 0.10 dB on the extracted core. The netlist of
the previous revision wrote each finger group in the kit's nf form, which
hangs every finger's junctions on one finger's body resistance and scales
the corner shift of VTH by the whole width; it read 5.04 dB there
(doc/failures.rst, entry 31). The two-tone row is the project's own
(iip3_twotone); runs/twotone.csv holds `make twotone` at -30 and -40 dBm.

The table below gives the figures reported without a limit, from the same
run. S22 is the worst from 4.9 to 5.0 GHz.

| Figure                 | tt       | ss       | ff       | fs       | sf       |
|------------------------|----------|----------|----------|----------|----------|
| S21 (dB)               | 13.98    | 11.08    | 16.62    | 15.47    | 12.48    |
| S21 with mismatch, least (dB) | 13.26 | 10.39 | 15.97    | 14.62    | 11.84    |
| S22 (dB)               | -8.17    | -7.03    | -8.43    | -7.91    | -8.19    |
| NF (dB)                | 3.61     | 4.90     | 2.43     | 2.65     | 4.49     |
| Two-tone IIP3 (dBm)    | -5.72    | -4.26    | -7.36    | -8.91    | -3.27    |
| S21 change over supply (dB) | 0.45 | 0.46    | 0.50     | 0.53     | 0.39     |

S21 spreads 5.5 dB untrimmed, from 11.08 dB at ss to 16.62 dB at ff. The
loop gain of the matched shunt-shunt stage stays below 1 and the follower
lies outside the loop, so about half of a change of M1's gm reaches S21.
The stage split below, from a hand AC run at 4.95 GHz of the sparam
bench's deck on the extracted core, gives g1 against half the source EMF
and each stage after it against the node before.

| Stage                      | ss       | ff       |
|----------------------------|----------|----------|
| g1                         | +1.2 dB  | -0.4 dB  |
| g1 to d2                   | 18.7 dB  | 23.5 dB  |
| d2 to rfout (Cc, follower, Cout) | -8.9 dB | -6.5 dB |

The headroom bench reads VDS - VDSAT of every signal and bias device of the
extracted core. It is a bench of signoff/lna.toml without a row, which
`signoff run` notes as not run; its figures come from hand runs (`signoff
sim signoff/lna.toml headroom --corner C`) and from `make crossings`. The
least over the corners is 93 mV, the pfet leg to nbf at ss (116 mV at sf,
153 mV at fs, 187 mV at tt, 220 mV at ff); M2 keeps at least 905 mV.
runs/crossings.csv holds `make crossings` on the extracted core: every row
holds at the four crossings, and the same pfet leg keeps 65 mV at ss with
high passives. The design targets missed after three recorded attempts
(NF of 4.5 dB at ss on the schematic, IIP3 of -7 dBm at every corner,
22 mW, S21 of 10.5 dB at ss with mismatch, 100 mV of headroom at ss and at
one crossing) are described in doc/failures.rst. doc/lna_core_layout.png
shows the drawn core, 107 by 144 um.

The LNA has no logic: pd is a level input that acts through transistor
switches.

## 4. Use

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice 45, tclsh 8.6 with tcllib, and the SKY130
PDK under $PDK_ROOT. The last line that `signoff run` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending.

```
make              # every bench at the typical corner, through signoff sim
make test         # the tests, the core's layout and netlist, then signoff run on each configuration
make layout       # build/layout/lna_core.gds from layout/lna_core.tcl in Magic
make extracted    # the core's extracted netlist, fingers merged, for the benches
make layout-plot  # doc/lna_core_layout.png
make twotone      # two-tone IIP3 at every corner, -30 and -40 dBm a tone
make crossings    # sparam, noise, supply, headroom at each crossing, outside CI
make datasheet    # doc/datasheet.md and doc/plots/*.png from build/signoff and runs/
```

The targets install the Debian packages they need when these are missing.
`make test` stops on SIGNOFF FAIL or SIGNOFF ERROR. `make twotone` appends
one line a run to runs/twotone.csv (date, corner, netlist, level, IIP3,
gain and status) and exits non-zero if a run failed.

`tclsh meas/volterra.tcl PARAMS` prints the Volterra IIP3 of a parameter
file of the model bench: the whole LNA on each side and the worse of the
two, the gain, and the intercepts of M1 and of the buffer apart. It needs
no simulator.

## 5. Files and open items

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| blocks/     | one subcircuit a file, and the top level lna                   |
| layout/     | Magic script of lna_core, finger merge of its netlist, picture |
| benches/    | ngspice decks sparam, supply, noise, psr, function, twotone, headroom |
| meas/       | Tcl that turns runs into figures, and the Volterra IIP3        |
| tests/      | tcltest cases, their decks and the planted fault patches       |
| signoff/    | sign-off configuration, locked limits and the pending list     |
| crossings/  | configuration of the crossings and the script that runs them   |
| doc/        | review, failures, datasheet generator, plots, layout picture   |
| runs/       | records of runs outside CI: twotone.csv, crossings.csv         |

signoff/pending lists every row that is not met yet and every part of the
specification still to be built, and continuous integration prints it.
