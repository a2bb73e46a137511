* ----------------------------------------------------------------------------
* iref_source.spice : bench reference current, a pfet mirror on vdd
* ----------------------------------------------------------------------------

* Stands in for the chip bias generator. Its 100 uA reference is a
* behavioural source that falls to zero as pd rises, so the generator
* powers down with the LNA and the pin can never rise above vdd.
.subckt lna_iref_source iref pd vdd vss
bref  gate vss i = {100u*max(0, min(1, 1 - v(pd, vss)/vdd))}
xmg1  gate gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=280 nf=28
+     ad=40.6 as=43.5 pd=288.1 ps=308.7
xmg2  iref gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=280 nf=28
+     ad=40.6 as=43.5 pd=288.1 ps=308.7
.ends lna_iref_source
