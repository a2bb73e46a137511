* ----------------------------------------------------------------------------
* full.sp : two tones through the model's small-signal circuit
* ----------------------------------------------------------------------------
* The circuit of meas/volterra.tcl as elements, each nonlinear
* current a polynomial B source. The test writes the values of full.params
* as .param lines in place of the line below.
* ----------------------------------------------------------------------------

* parameters

* two tones of -45 dBm available power, peak EMF 2 sqrt(2 rs P)
.param amp = {2 * sqrt(2 * rs * 1e-3 * pwr(10, -4.5))}
v1      emf     mid     dc 0 sin(0 {amp} {f1})
v2      mid     0       dc 0 sin(0 {amp} {f2})
rsource emf     rfin    {rs}

* input network: Cin and Rf at gsum, the route to g1
ccin    rfin    gsum    {cin}
crfin   rfin    0       {c_rfin}
cgsum   gsum    0       {c_gsum}
rrsum   gsum    g1      {rsum}
llg     g1      nlg     {lg}
rrlg    nlg     0       {rlg}
cg1     g1      0       {c_g1}
rrg     g1      gate1   {rg}
cgate1  gate1   0       {c_gate1}
cgn     gate1   nc      {c_gn}
cgd     gate1   d2      {c_gd}

* feedback
rrf     gsum    fb      {rf}
cfb     fb      0       {c_fb}
ccf     fb      d2      {cf}

* M1, x^2 and x^3 as products
bm1     nc      0       i = {gm1} * v(gate1) + {gm1_2} * v(gate1) * v(gate1)
+                           + {gm1_3} * v(gate1) * v(gate1) * v(gate1)
rgds1   nc      0       {1 / gds1}
cnc     nc      0       {c_nc}
cnd     nc      d2      {c_nd}

* M2, -gm2 V(nc) from d2 to nc
gcas    d2      nc      nc 0 {-gm2}
rgds2   d2      nc      {1 / gds2}

* load
lld     d2      nld     {ld}
rrld    nld     0       {rld}
cd2     d2      0       {c_d2}

* buffer, the follower's gate behind its gate network
ccc     d2      fg      {cc}
rrb     fg      0       {rb}
cfg     fg      0       {c_fg}
rrgf    fg      fgate   {rgf}
cfgate  fgate   0       {c_fgate}
bf      0       fs      i = {gmf} * (v(fgate) - v(fs))
+                           + {gmf_2} * (v(fgate) - v(fs)) * (v(fgate) - v(fs))
+                           + {gmf_3} * (v(fgate) - v(fs)) * (v(fgate) - v(fs)) * (v(fgate) - v(fs))
rgdsf   fs      0       {1 / gdsf}
cgsf    fgate   fs      {c_gsf}
cgdf    fgate   0       {c_gdf}
cfs     fs      0       {c_fs}
csv     fs      0       {c_sv}
rrsf    fs      src     {rsf}
bt      src     0       i = {gdst} * v(src) + {gdst_2} * v(src) * v(src)
+                           + {gdst_3} * v(src) * v(src) * v(src)
csrc    src     0       {c_src}
ccout   src     rfout   {cout}
crfout  rfout   0       {c_rfout}
rload   rfout   0       {rs}

* Newton tolerance far below the products, 85 dB under the tones; output
* on the 2.5 ps grid
.options reltol=1e-9 vntol=1e-12 abstol=1e-15 interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2.5p 250n 49.9n 2.5p
wrdata twotone.txt v(emf) v(rfout)
.endc

.end
