# trishunt-front

trishunt-front is a low-noise amplifier for the 4.9 to 5.0 GHz receive path
of a WLAN radio in SKY130. A grounded-source input device M1 under a cascode
M2 drives a coil load, and resistive shunt-shunt feedback from the cascode
drain d2 to the gate node g1 sets the input match and the gain by a resistor
ratio. A shunt coil at g1 resonates the input capacitance and carries the
gate bias, and an AC-coupled source follower drives the 50 ohm output. It
runs from the 1.8 V supply that it shares with digital logic, takes a
100 uA reference current, and turns every branch off when pd is asserted.

This revision is the first-cut circuit on transistors. Every block is a
hand-written SPICE subcircuit, simulated from its schematic with junction
areas, estimated wire loads and a labelled estimate of the M1 gate
resistance. The layout, the Verilog-A model and the datasheet are not built
yet (see section 5).

## 1. Block diagram

The signal runs from left to right. Lg and Ld are lumped coils with a Q of
8 at 4.95 GHz and lie outside the core.

```
                                          vdd
                                           |
                                        Ld 4.5 nH
                                           | d2
 rfin --||-- g1 --[Rg]-- M1 --- M2 --------+--||--+-- follower --||-- rfout
        Cin  |                  | vcas     |  Cc  |   + tail     Cout
             +---- Rf 655 -||---|----------+      Rb
             |        lna_feedback         |      | vbf
          Lg 4.5 nH                 lna_casgate   |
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

The table below gives the worst figure over the corners tt, ss, ff, fs and
sf for each row of the specification. Every figure comes from the
schematic, in the continuous-integration run of this revision
(`signoff run signoff/lna.toml`, called by `make test`). The mismatch row
takes 20 fixed-seed samples at each corner.

| Row                               | Limit            | Worst     | Corner | Typical  |
|-----------------------------------|------------------|-----------|--------|----------|
| S21 at 4.95 GHz                   | at least 9 dB    | 12.59 dB  | ss     | 15.76 dB |
| S21 with mismatch                 | at least 9 dB    | 11.95 dB  | ss     |          |
| S21 change, 1.62 to 1.98 V        | at most 1 dB     | 0.61 dB   | ss     | 0.40 dB  |
| S11, 4.9 to 5.0 GHz               | at most -8 dB    | -15.97 dB | ss     | -22.8 dB |
| Rollett K, 0.1 to 20 GHz          | above 1          | 2.20      | ff     | 2.52     |
| delta, 0.1 to 20 GHz              | below 1          | 0.995     | ss     | 0.994    |
| NF at 4.95 GHz                    | at most 5 dB     | 4.96 dB   | ss     | 3.64 dB  |
| NF at typical (stretch)           | at most 4 dB     |           |        | 3.64 dB  |
| Supply rejection, 1 to 100 MHz    | at least 25 dB   | 31.83 dB  | ff     | 33.38 dB |
| Power, reference branch included  | at most 24 mW    |           |        | 18.79 mW |
| Supply current under pd           | at most 5 uA     | 0.0052 uA | sf     |          |
| Transient gain after pd release   | at least 9 dB    | 12.51 dB  | ss     | 15.69 dB |
| IIP3 at 4.95 GHz, model           | at least -10 dBm | not built |        |          |
| Model S21 against the transistors | at most 0.5 dB   | not built |        |          |

The figures are not yet judged on an extracted layout, and NF at ss lies
0.04 dB inside its limit.

## 4. Use

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice 45, tclsh 8.6 with tcllib, and the SKY130
PDK under $PDK_ROOT. The last line that `signoff run` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending.

```
make            # every bench at the typical corner, through signoff sim
make test       # the measurement tests, then signoff run on each configuration
make twotone    # two-tone IIP3 at every corner, -30 and -40 dBm a tone
make crossings  # sparam, noise, supply, headroom at each crossing, outside CI
```

The targets install the Debian packages they need when these are missing.
`make test` stops on SIGNOFF FAIL or SIGNOFF ERROR. `make twotone` appends
one line a run to runs/twotone.csv (date, corner, netlist, level, IIP3,
gain and status) and exits non-zero if a run failed.

## 5. Files and open items

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| blocks/     | one subcircuit a file, and the top level lna                   |
| benches/    | ngspice decks sparam, supply, noise, psr, function, twotone, headroom |
| meas/       | Tcl that turns AC, noise and transient output into figures    |
| tests/      | tcltest cases, their decks and the planted fault patches       |
| signoff/    | sign-off configuration, locked limits and the pending list     |
| crossings/  | configuration of the crossings and the script that runs them   |
| doc/        | design review and design failures                              |
| runs/       | records of runs outside CI: twotone.csv, crossings.csv         |

signoff/pending lists every row that is not met yet and every part of the
specification still to be built, and continuous integration prints it.
