// ----------------------------------------------------------------------------
// lna.va : small-signal and weakly nonlinear model of the LNA
// ----------------------------------------------------------------------------
//
// The circuit of blocks/lna.spice about its operating point, every voltage a
// deviation from it. model/model.tcl measures each parameter on the
// transistors and passives of the signed-off netlist at one corner and
// writes them, a line each, for this model and meas/volterra.tcl. The bias
// nets that end the signal path (vb under Lg, vcas on M2's gate, vbf under
// Rb, vbt on the tail's gate) keep their decoupling capacitance; vdd enters
// only through its deviation from vdd0, so the model's nodes sit at 0 V
// when vdd is at vdd0.

`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;

    // internal nodes of the circuit
    electrical gsum, g1, gate1, s1, fb, nc, d2, fg, fgate, fs, src;
    // bias nets, each on its decoupling capacitance and the resistance of
    // the filter that feeds it (noiseless: the filters' noise is not kept)
    electrical vb, vcas, vbf, vbt;
    // supply deviation, series nodes of the coils and their currents, and
    // the rates of change that drive the transcapacitances
    electrical vdds, lgm, ldm, ilg, ild, rg1, rnc, rcas, rgs, rbt;

    // ports, tones and environment
    parameter real rs     = 50      from (0:inf);
    parameter real f1     = 4.945e9 from (0:inf);
    parameter real f2     = 4.955e9 from (0:inf);
    parameter real temp   = 300.15  from (0:inf);
    parameter real vdd0   = 1.8     from (0:inf);

    // input network: Cin and Rf meet at gsum, Cin's plate, which the
    // drawing's route (rsum) joins to g1, where Lg and M1's gate network
    // start; c_gsum is the wiring on gsum
    parameter real cin    = 1.8e-12 from [0:inf);
    parameter real c_rfin = 0       from [0:inf);
    parameter real c_gsum = 0       from [0:inf);
    parameter real rsum   = 1       from (0:inf);
    parameter real lg     = 2.6e-9  from [0:inf);
    parameter real rlg    = 10      from (0:inf);
    parameter real c_g1   = 0       from [0:inf);
    parameter real rg     = 0.38    from (0:inf);
    parameter real c_gate1 = 0      from [0:inf);
    parameter real c_gn   = 0       from [0:inf);
    parameter real c_gd   = 0       from [0:inf);
    parameter real c_vb   = 1e-11   from [0:inf);
    parameter real r_vb   = 1e4     from (0:inf);

    // feedback
    parameter real rf     = 655     from (0:inf);
    parameter real c_fb   = 0       from [0:inf);
    parameter real cf     = 1.8e-12 from [0:inf);

    // M1, its source returned to vss through the drawing's plate
    parameter real rs1    = 0.5     from (0:inf);
    parameter real gm1    = 50e-3   from (0:inf);
    parameter real gm1_2  = 0;
    parameter real gm1_3  = 0;
    parameter real gds1   = 0       from [0:inf);
    parameter real c_nc   = 0       from [0:inf);
    parameter real c_nd   = 0       from [0:inf);
    // drain charge's share of the gate beyond Cgd (BSIM's Cdg - Cgd)
    parameter real c_m1   = 0;

    // M2, cascode
    parameter real gm2    = 50e-3   from (0:inf);
    parameter real gds2   = 0       from [0:inf);
    parameter real c_m2   = 0;
    parameter real gm2g   = 50e-3   from [0:inf);
    parameter real c_m2g  = 0;
    parameter real c_gs2  = 0       from [0:inf);
    parameter real c_gd2  = 0       from [0:inf);
    parameter real c_vcas = 1e-11   from [0:inf);
    parameter real r_vcas = 1e4     from (0:inf);

    // load
    parameter real ld     = 5e-9    from [0:inf);
    parameter real rld    = 20      from (0:inf);
    parameter real c_d2   = 0       from [0:inf);

    // buffer: Cc and Rb on fg, the follower's gate network, the follower,
    // its source return, tail, Cout
    parameter real cc     = 2.2e-12 from [0:inf);
    parameter real rb     = 430     from (0:inf);
    parameter real c_fg   = 0       from [0:inf);
    // Cc's plate (fg) to the follower's gate (fgate), the drawing's bar,
    // contacts and gate poly, and the wiring on fgate
    parameter real rgf    = 12      from (0:inf);
    parameter real c_fgate = 0      from [0:inf);
    parameter real c_vbf  = 1e-11   from [0:inf);
    parameter real r_vbf  = 1e4     from (0:inf);
    parameter real gmf    = 50e-3   from (0:inf);
    parameter real gmf_2  = 0;
    parameter real gmf_3  = 0;
    parameter real gdsf   = 0       from [0:inf);
    parameter real c_mf   = 0;
    parameter real c_gsf  = 0       from [0:inf);
    parameter real c_gdf  = 0       from [0:inf);
    // follower source and p-well (fs) to the output node, the drawing's
    // contacts and plate
    parameter real rsf    = 2       from (0:inf);
    parameter real c_fs   = 0       from [0:inf);
    parameter real gdst   = 0       from [0:inf);
    parameter real gdst_2 = 0;
    parameter real gdst_3 = 0;
    parameter real gmt    = 0       from [0:inf);
    parameter real c_mt   = 0;
    parameter real c_gdt  = 0       from [0:inf);
    parameter real c_vbt  = 1e-11   from [0:inf);
    parameter real r_vbt  = 1e4     from (0:inf);
    parameter real c_src  = 0       from [0:inf);
    parameter real c_sv   = 0       from [0:inf);
    parameter real cout   = 1.5e-12 from [0:inf);
    parameter real c_rfout = 0      from [0:inf);

    // channel noise: excess factors
    parameter real gamma1 = 1       from [0:inf);
    parameter real gamma2 = 1       from [0:inf);
    parameter real gammaf = 1       from [0:inf);
    parameter real gammat = 1       from [0:inf);

    // a stiff conductance holds vdds to vdd's deviation
    parameter real gsense = 1e6     from (0:inf);

    real kt4, x, u, w, tau;

    analog begin
        kt4 = 4 * `P_K * temp;
        // A transcapacitance c takes its current c dv/dt from a node whose
        // voltage is tau dv/dt: OpenVAF 23.5 gave a dead output when ddt
        // terms of two devices met on nc (doc/failures.rst, entry 33)
        tau = 1e-10;
        I(rg1) <+ V(rg1) - tau * ddt(V(gate1, s1));
        I(rnc) <+ V(rnc) - tau * ddt(V(nc, vss));
        I(rcas) <+ V(rcas) - tau * ddt(V(vcas, vss));
        I(rbt) <+ V(rbt) - tau * ddt(V(vbt, vss));
        I(rgs) <+ V(rgs) - tau * ddt(V(fgate, fs));

        // supply deviation
        I(vdds, vss) <+ gsense * (V(vdds, vss) - (V(vdd, vss) - vdd0));

        // input: Cin, the pad, the route to g1, Lg with its loss to vb,
        // gate resistance
        I(rfin, gsum) <+ cin * ddt(V(rfin, gsum));
        I(rfin, vss)  <+ c_rfin * ddt(V(rfin, vss));
        I(gsum, vss)  <+ c_gsum * ddt(V(gsum, vss));
        I(gsum, g1)   <+ V(gsum, g1) / rsum;
        I(gsum, g1)   <+ white_noise(kt4 / rsum, "rsum");
        I(g1, lgm)    <+ V(g1, lgm) / rlg;
        I(g1, lgm)    <+ white_noise(kt4 / rlg, "rlg");
        I(lgm, vb)    <+ V(ilg);                       // coil current
        I(ilg)        <+ V(lgm, vb) - lg * ddt(V(ilg)); // V = lg dI/dt
        I(vb, vss)    <+ c_vb * ddt(V(vb, vss)) + V(vb, vss) / r_vb;
        I(g1, vss)    <+ c_g1 * ddt(V(g1, vss));
        I(g1, gate1)  <+ V(g1, gate1) / rg;
        I(g1, gate1)  <+ white_noise(kt4 / rg, "rg");
        I(gate1, vss) <+ c_gate1 * ddt(V(gate1, vss));
        I(gate1, nc)  <+ c_gn * ddt(V(gate1, nc));
        I(gate1, d2)  <+ c_gd * ddt(V(gate1, d2));

        // shunt-shunt feedback: Rf and Cf from d2 to gsum
        I(gsum, fb)   <+ V(gsum, fb) / rf;
        I(gsum, fb)   <+ white_noise(kt4 / rf, "rf");
        I(fb, vss)    <+ c_fb * ddt(V(fb, vss));
        I(fb, d2)     <+ cf * ddt(V(fb, d2));

        // M1: cubic transconductor from its gate to its source, drain at
        // nc, source on the return to vss
        x = V(gate1, s1);
        I(nc, s1)     <+ gm1 * x + gm1_2 * x * x + gm1_3 * x * x * x;
        // its transcapacitance returns to vss, as its capacitances do: s1
        // holds no capacitance, and c_m1 (negative) into s1 would put a
        // pole at (1 + gm1 rs1) / (rs1 c_m1), in the right half plane
        I(nc, vss)    <+ c_m1 / tau * V(rg1);
        I(nc, s1)     <+ gds1 * V(nc, s1);
        I(nc, s1)     <+ white_noise(kt4 * gamma1 * gm1, "m1");
        I(s1, vss)    <+ V(s1, vss) / rs1;
        I(s1, vss)    <+ white_noise(kt4 / rs1, "rs1");
        I(nc, vss)    <+ c_nc * ddt(V(nc, vss));
        I(nc, d2)     <+ c_nd * ddt(V(nc, d2));

        // M2: current buffer from nc to d2, its gate on vcas
        I(d2, nc)     <+ -gm2 * V(nc, vss) + gm2g * V(vcas, vss) + gds2 * V(d2, nc);
        I(d2, nc)     <+ c_m2 / tau * V(rnc) + c_m2g / tau * V(rcas);
        I(nc, vcas)   <+ c_gs2 * ddt(V(nc, vcas));
        I(d2, vcas)   <+ c_gd2 * ddt(V(d2, vcas));
        I(vcas, vss)  <+ c_vcas * ddt(V(vcas, vss)) + V(vcas, vss) / r_vcas;
        I(d2, nc)     <+ white_noise(kt4 * gamma2 * gm2, "m2");

        // load: Ld with its loss to vdd, and d2's capacitance
        I(d2, ldm)    <+ V(d2, ldm) / rld;
        I(d2, ldm)    <+ white_noise(kt4 / rld, "rld");
        I(ldm, vdds)  <+ V(ild);
        I(ild)        <+ V(ldm, vdds) - ld * ddt(V(ild));
        I(d2, vss)    <+ c_d2 * ddt(V(d2, vss));

        // buffer input: Cc from d2, Rb to vbf, the gate network from Cc's
        // plate to the follower's gate
        I(d2, fg)     <+ cc * ddt(V(d2, fg));
        I(fg, vbf)    <+ V(fg, vbf) / rb;
        I(fg, vbf)    <+ white_noise(kt4 / rb, "rb");
        I(vbf, vss)   <+ c_vbf * ddt(V(vbf, vss)) + V(vbf, vss) / r_vbf;
        I(fg, vss)    <+ c_fg * ddt(V(fg, vss));
        I(fg, fgate)  <+ V(fg, fgate) / rgf;
        I(fg, fgate)  <+ white_noise(kt4 / rgf, "rgf");
        I(fgate, vss) <+ c_fgate * ddt(V(fgate, vss));

        // follower: cubic in its gate-source voltage, drain at vdd, body on
        // its source fs, whose p-well junction (c_sv) reaches vdd; fs
        // returns to the output node through rsf
        u = V(fgate, fs);
        I(vdds, fs)   <+ gmf * u + gmf_2 * u * u + gmf_3 * u * u * u;
        I(vdds, fs)   <+ c_mf / tau * V(rgs);
        I(vdds, fs)   <+ white_noise(kt4 * gammaf * gmf, "follower");
        I(fs, vdds)   <+ gdsf * V(fs, vdds);
        I(fgate, fs)  <+ c_gsf * ddt(V(fgate, fs));
        I(fgate, vdds) <+ c_gdf * ddt(V(fgate, vdds));
        I(fs, vss)    <+ c_fs * ddt(V(fs, vss));
        I(fs, vdds)   <+ c_sv * ddt(V(fs, vdds));
        I(fs, src)    <+ V(fs, src) / rsf;
        I(fs, src)    <+ white_noise(kt4 / rsf, "rsf");

        // tail: cubic in its drain voltage, its gate on vbt; its sources'
        // return (about 0.5 ohm against 1/gmt of about 22 ohm) is left out,
        // their copy held at the operating point
        w = V(src, vss);
        I(src, vss)   <+ gdst * w + gdst_2 * w * w + gdst_3 * w * w * w;
        I(src, vss)   <+ gmt * V(vbt, vss) + c_mt / tau * V(rbt);
        I(src, vbt)   <+ c_gdt * ddt(V(src, vbt));
        I(vbt, vss)   <+ c_vbt * ddt(V(vbt, vss)) + V(vbt, vss) / r_vbt;
        I(src, vss)   <+ white_noise(kt4 * gammat * gmt, "tail");
        I(src, vss)   <+ c_src * ddt(V(src, vss));

        // output DC block and the output pad
        I(src, rfout)   <+ cout * ddt(V(src, rfout));
        I(rfout, vss)   <+ c_rfout * ddt(V(rfout, vss));
    end
endmodule
