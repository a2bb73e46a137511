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
model and the datasheet are not built yet (see section 5).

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
only, parallel fingers merged by layout/fingers.tcl), and lna_casgate and
lna_buffer are on their schematics. Every figure comes from the
continuous-integration run of this revision (`signoff run
signoff/lna.toml`, called by `make test`), except where a row names a make
target. The mismatch row takes 20 fixed-seed samples at each corner.

| Row                               | Limit            | Worst     | Corner | Typical   | Margin   |
|-----------------------------------|------------------|-----------|--------|-----------|----------|
| S21 at 4.95 GHz                   | at least 9 dB    | 10.40 dB  | ss     | 13.43 dB  | 1.40 dB  |
| S21 with mismatch                 | at least 9 dB    | 9.77 dB   | ss     | 12.79 dB  | 0.77 dB  |
| S21 change, 1.62 to 1.98 V        | at most 1 dB     | 0.60 dB   | fs     | 0.51 dB   | 0.40 dB  |
| S11, 4.9 to 5.0 GHz               | at most -8 dB    | -20.3 dB  | ff     | -35.6 dB  | 12.3 dB  |
| Rollett K, 0.1 to 20 GHz          | above 1          | 7.37      | ff     | 8.70      | 6.37     |
| delta, 0.1 to 20 GHz              | below 1          | 0.994     | sf     | 0.992     | 0.006    |
| NF at 4.95 GHz                    | at most 5 dB     | 5.04 dB   | ss     | 3.74 dB   | -0.04 dB |
| NF at typical (stretch)           | at most 4 dB     |           |        | 3.74 dB   | 0.26 dB  |
| Supply rejection, 1 to 100 MHz    | at least 25 dB   | 32.39 dB  | ff     | 33.93 dB  | 7.39 dB  |
| Power, reference branch included  | at most 24 mW    |           |        | 23.28 mW  | 0.72 mW  |
| Supply current under pd           | at most 5 uA     | 0.116 uA  | sf     | 0.059 uA  | 4.88 uA  |
| Transient gain after pd release   | at least 9 dB    | 10.38 dB  | ss     | 13.40 dB  | 1.38 dB  |
| Two-tone IIP3, -30 dBm a tone     | at least -10 dBm | -8.95 dBm | fs     | -5.59 dBm | 1.05 dB  |
| IIP3 at 4.95 GHz, model           | at least -10 dBm | not built |        |           |          |
| Model S21 against the transistors | at most 0.5 dB   | not built |        |           |          |
| Core area, coils excluded         | reported         |           |        | 15341 um2 |          |

NF at ss misses its limit by 0.04 dB on the extracted core (4.84 dB on the
schematic with its wire estimates, before the coils were retuned for the
drawn core). The contacts of M1's gate at both ends of every finger and its
feed put about 90 fF on gate1, and Lg and Ld of 2.6 and 5.0 nH recover
0.2 dB of it (doc/failures.rst, entries 19 and 26). The row stands in
signoff/pending with its figure. The two-tone row is the project's own
(iip3_twotone); runs/twotone.csv holds `make twotone` at -30 and -40 dBm.

The table below gives the figures reported without a limit, from the same
run. S22 is the worst from 4.9 to 5.0 GHz.

| Figure                 | tt       | ss       | ff       | fs       | sf       |
|------------------------|----------|----------|----------|----------|----------|
| S21 (dB)               | 13.43    | 10.40    | 16.19    | 14.79    | 12.03    |
| S21 with mismatch, least (dB) | 12.79 | 9.77 | 15.62    | 14.03    | 11.46    |
| S22 (dB)               | -7.84    | -6.85    | -8.11    | -7.47    | -7.96    |
| NF (dB)                | 3.74     | 5.04     | 2.54     | 2.72     | 4.68     |
| Two-tone IIP3 (dBm)    | -5.59    | -4.11    | -7.04    | -8.95    | -2.90    |
| S21 change over supply (dB) | 0.51 | 0.52    | 0.54     | 0.60     | 0.42     |

S21 spreads 5.8 dB untrimmed, from 10.40 dB at ss to 16.19 dB at ff. The
loop gain of the matched shunt-shunt stage stays below 1 and the follower
lies outside the loop, so about half of a change of M1's gm reaches S21.
The stage split below, from a hand AC run of the schematic at 4.95 GHz,
gives each node against half the source EMF.

| Stage                      | ss       | ff       |
|----------------------------|----------|----------|
| g1                         | +0.2 dB  | -1.0 dB  |
| g1 to d2                   | 19.5 dB  | 23.8 dB  |
| d2 to rfout (Cc, follower, Cout) | -9.2 dB | -6.7 dB |

The headroom bench (`signoff sim crossings/lna.toml headroom --schematic`,
schematic core) gives the least VDS - VDSAT over the corners as 105 mV
(the tail reference cascode at sf); M2 keeps at least 880 mV.
runs/crossings.csv holds `make crossings` (extracted core, headroom on the
schematic core): every row holds at the four crossings, and the pfet leg
to nbf keeps 79 mV at ss with high passives. The design targets missed after
three recorded attempts (NF of 4.5 dB at ss on the schematic, IIP3 of
-7 dBm at every corner, 22 mW, S21 of 10.5 dB at ss with mismatch) are
described in doc/failures.rst. doc/lna_core_layout.png shows the drawn
core, 107 by 144 um.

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
```

The targets install the Debian packages they need when these are missing.
`make test` stops on SIGNOFF FAIL or SIGNOFF ERROR. `make twotone` appends
one line a run to runs/twotone.csv (date, corner, netlist, level, IIP3,
gain and status) and exits non-zero if a run failed.

## 5. Files and open items

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| blocks/     | one subcircuit a file, and the top level lna                   |
| layout/     | Magic script of lna_core, finger merge of its netlist, picture |
| benches/    | ngspice decks sparam, supply, noise, psr, function, twotone, headroom |
| meas/       | Tcl that turns AC, noise and transient output into figures    |
| tests/      | tcltest cases, their decks and the planted fault patches       |
| signoff/    | sign-off configuration, locked limits and the pending list     |
| crossings/  | configuration of the crossings and the script that runs them   |
| doc/        | design review, design failures, picture of the layout          |
| runs/       | records of runs outside CI: twotone.csv, crossings.csv         |

signoff/pending lists every row that is not met yet and every part of the
specification still to be built, and continuous integration prints it.
