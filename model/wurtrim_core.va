// Wurtrim core, behavioural model: the two-stage Miller OTA with its offset-trim DAC, drawn as it is built.
// Same ports as the subcircuit wurtrim_core. Every parameter is taken per corner by the model bench
// (python3 -m wurtrim.model) from simulations of the core's transistors: DC sweeps of each stage and
// the admittances between its nets at the closed loop's operating point.
// Continuous-time only, as OpenVAF requires: no cross, timer, transition, idtmod or absdelay.
//
// Nets: tail (the pair's sources), n1 (mirror diode), n2 (first-stage output), nz (between Rz and Cc),
// cas (between XM6 and its cascode XM8) and vcn (the cascode's gate). vbp is the core's own diode XM12,
// fed by a current that the bias block sinks through the port: the tail and second-stage sources follow
// it, and the output's swing couples back into it. vbt only sets the DAC, whose effect is the offset
// vos(code).

`include "disciplines.vams"
`include "constants.vams"

// EKV-style drain current: is * ln(1 + exp(x))^2 with x = (v - vth) / (2 nu); weak to strong inversion
`define SOFTPLUS(x) ((x) > 40 ? (x) : ln(1 + exp(x)))
`define EKV(v, is, vth, nu) ((is) * pow(`SOFTPLUS(((v) - (vth)) / (2 * (nu))), 2))
// a current's share that is left as the voltage across its device falls to a few vknee and below zero
`define COMPLIANCE(v) tanh(`SOFTPLUS((v) / vknee))

module wurtrim_core_va(vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical tail, n1, n2, nz, cas, vcn;
    // lag states, as voltages: each pair device's control, the mirror output's gate, the second stage's gate
    electrical lag1, lag2, lag4, lag6;

    // operating point of the closed loop at 0.325 V in, V to vss
    parameter real vbp0 = 0.8;
    parameter real vout0 = 0.65;
    parameter real vcn0 = 0.9;

    // input pair, each side: EKV law on vsg + eta (v(tail) - v(vdd)), lagged by tau_pair
    parameter real is_pair = 10e-6 from (0:inf);
    parameter real vth_pair = 0.4;
    parameter real nu_pair = 0.04 from (0:inf);
    parameter real eta_pair = 0.15 from [0:inf);
    parameter real tau_pair = 0 from [0:inf);
    parameter real cgs_pair = 0.8e-12 from [0:inf);      // gate to tail in strong inversion
    parameter real cgs_centre = 0;                       // inversion x at which cgs is half of cgs_pair
    parameter real cgs_width = 1 from (0:inf);           // spread of that rise in x
    parameter real cgd_pair = 15e-15 from [0:inf);       // gate to its drain
    parameter real cgb_pair = 0.2e-12 from [0:inf);      // gate to the n-well (vdd) at the operating point
    parameter real cgb_inversion = 0;                    // its fall over the whole of cgs's sigmoid
    parameter real cgb_share = 0.5 from (0:1);           // the operating point's place on that sigmoid
    parameter real c_inputs = 0 from [0:inf);            // inp to inn
    parameter real c_tail = 0.2e-12 from [0:inf);        // tail to vss

    // tail source from vbp
    parameter real i_tail = 50e-6 from (0:inf);
    parameter real gm_tail = 300e-6 from [0:inf);

    // NMOS mirror: XM3 a diode on n1, XM4 its copy into n2 with a lag
    parameter real is_mirror = 10e-6 from (0:inf);
    parameter real vth_mirror = 0.4;
    parameter real nu_mirror = 0.04 from (0:inf);
    parameter real ratio_mirror = 1 from (0:inf);
    parameter real tau_mirror = 0 from [0:inf);
    parameter real c_n1 = 0.5e-12 from [0:inf);          // n1 to vss
    parameter real c_n1n2 = 0 from [0:inf);              // n1 to n2
    parameter real g_n2 = 10e-6 from [0:inf);            // first-stage output conductance, in XM4 as V(n2, n1) moves
    parameter real c_n2 = 1e-12 from [0:inf);            // n2 to vss

    // Miller compensation
    parameter real rz = 2.5e3 from (0:inf);
    parameter real cc = 1.2e-12 from (0:inf);
    parameter real c_nz = 0 from [0:inf);

    // second stage: XM6 (EKV law on n2, lagged by tau_stage, with its reverse term on n_stage cas) into cas,
    // under the cascode XM8 (EKV law on vcn less (1 + eta_cascode) cas, reverse term on out), against XM7 from vbp
    parameter real cas0 = 0.2;
    parameter real is_stage = 100e-6 from (0:inf);
    parameter real vth_stage = 0.4;
    parameter real nu_stage = 0.04 from (0:inf);
    parameter real n_stage = 1.3 from (0:inf);           // XM6's slope factor, for its reverse term in triode
    parameter real lambda_stage = 0 from [0:inf);        // XM6's relative current per volt of cas
    parameter real tau_stage = 0 from [0:inf);
    parameter real c_n2cas = 0 from [0:inf);             // n2 to cas (XM6's gate to drain)
    parameter real c_cas = 0.2e-12 from [0:inf);         // cas to vss
    parameter real is_cascode = 100e-6 from (0:inf);
    parameter real vth_cascode = 0.4;
    parameter real nu_cascode = 0.04 from (0:inf);
    parameter real eta_cascode = 0.2 from [0:inf);
    parameter real g_cascode = 0 from [0:inf);           // XM8's output conductance, out to cas
    parameter real c_vcncas = 0 from [0:inf);            // vcn to cas (XM8's gate to source)
    parameter real c_outvcn = 0 from [0:inf);            // out to vcn (XM8's gate to drain)
    parameter real c_outcas = 0 from [0:inf);            // out to cas
    parameter real i_source = 400e-6 from (0:inf);
    parameter real gm_source = 2e-3 from [0:inf);
    parameter real g_out = 10e-6 from [0:inf);           // XM7's output conductance
    parameter real c_out = 0.2e-12 from [0:inf);
    parameter real c_outvbp = 0 from [0:inf);            // out to vbp (XM7's gate to drain)
    parameter real cx_outvbp = 0;                        // charge into out per volt of vbp, beyond c_outvbp

    // cascode gate vcn: its own conductance to vss and XM9's current from vbp
    parameter real g_vcn = 50e-6 from (0:inf);
    parameter real gm_vcn = 50e-6;
    parameter real c_vcn = 0.2e-12 from [0:inf);         // vcn to vss

    // vbp: the diode XM12, linear about its operating point, and the gates of XM5, XM7, XM9 and XM12 to vdd
    parameter real i_vbp = 40e-6 from (0:inf);          // XM12's current at the operating point, A
    parameter real g_vbp = 400e-6 from (0:inf);         // its conductance, S
    parameter real vsg_vbp0 = 1.0;                       // its source-gate voltage at the operating point, V
    parameter real c_vbp = 1e-12 from [0:inf);

    // offset against the trim code, supply current
    parameter real vos0 = 0;                             // input offset at code 0, V
    parameter real lsb_lower = 0.6e-3 from [0:inf);      // offset step of one magnitude LSB with sign 0, V
    parameter real lsb_raise = 0.6e-3 from [0:inf);      // offset step of one magnitude LSB with sign 1, V
    parameter real iq = 0.45e-3 from [0:inf);            // the core's whole supply current at the operating point, A
    parameter real vlogic = 0.05 from (0:inf);           // width of a trim pin's threshold, V
    parameter real glag = 1e-3 from (0:inf);             // scale of the lag states' currents, S
    parameter real vknee = 0.02 from (0:inf);            // voltage below which a source, the pair or XM4 fades, V

    real half, sign, magnitude, vos, body, u1, u2, ushare, q1, q2, i1, i2, i3, i4, i6, i8, drain6, drain8, isource, itail;

    analog begin
        // trim pins: static levels from the fuses, read against half the supply
        half = 0.5 * V(vdd, vss);
        sign = 0.5 * (1 + tanh((V(trim5, vss) - half) / vlogic));
        magnitude = 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / vlogic))
                  + 8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / vlogic))
                  + 4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / vlogic))
                  + 2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / vlogic))
                  + 1 * 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic));

        // offset against the code: sign 0 lowers the output, sign 1 raises it
        vos = vos0 + magnitude * (sign * lsb_raise - (1 - sign) * lsb_lower);

        // current sources mirrored from vbp, bounded at zero and twice their current; each fades out as its
        // drain nears vdd, so that no net of the model can be driven above the supply
        itail = i_tail * (1 - tanh(gm_tail / i_tail * (V(vbp, vss) - vbp0))) * `COMPLIANCE(V(vdd, tail));
        isource = i_source * (1 - tanh(gm_source / i_source * (V(vbp, vss) - vbp0))) * `COMPLIANCE(V(vdd, out));

        // input pair: the offset sits on inp's gate, and each device's control lags by tau_pair
        body = eta_pair * V(tail, vdd);
        I(lag1, vss) <+ glag * (V(lag1, vss) - (V(tail, inn) + body));
        I(lag1, vss) <+ glag * tau_pair * ddt(V(lag1, vss));
        I(lag2, vss) <+ glag * (V(lag2, vss) - (V(tail, inp) - vos + body));
        I(lag2, vss) <+ glag * tau_pair * ddt(V(lag2, vss));
        i1 = `EKV(V(lag1, vss), is_pair, vth_pair, nu_pair);
        i2 = `EKV(V(lag2, vss), is_pair, vth_pair, nu_pair);
        I(vdd, tail) <+ itail;
        // each device fades out as its drain reaches the tail, as the mirror output does at vss
        I(tail, n1) <+ i1 * `COMPLIANCE(V(tail, n1));
        I(tail, n2) <+ i2 * `COMPLIANCE(V(tail, n2));
        // gate to tail: cgs_pair sigmoid((x - cgs_centre) / cgs_width) with x the device's inversion, so a
        // device that turns off lets go of its gate charge
        u2 = ((V(tail, inp) - vos + body - vth_pair) / (2 * nu_pair) - cgs_centre) / cgs_width;
        u1 = ((V(tail, inn) + body - vth_pair) / (2 * nu_pair) - cgs_centre) / cgs_width;
        I(tail, inp) <+ ddt(cgs_pair * 2 * nu_pair * cgs_width * `SOFTPLUS(u2));
        I(tail, inn) <+ ddt(cgs_pair * 2 * nu_pair * cgs_width * `SOFTPLUS(u1));
        I(inp, n2) <+ cgd_pair * ddt(V(inp, n2));
        I(inn, n1) <+ cgd_pair * ddt(V(inn, n1));
        // Gate to well: the well takes the gate's charge over as the channel empties, along the same sigmoid
        // as cgs, below the operating point's inversion; above it the capacitance stays at cgb_pair. The
        // charge leaves the operating point's small-signal capacitances as they are.
        ushare = ln(cgb_share / (1 - cgb_share));
        q2 = (u2 < ushare) ? `SOFTPLUS(u2) - cgb_share * u2 : `SOFTPLUS(ushare) - cgb_share * ushare;
        q1 = (u1 < ushare) ? `SOFTPLUS(u1) - cgb_share * u1 : `SOFTPLUS(ushare) - cgb_share * ushare;
        I(inp, vdd) <+ ddt(cgb_pair * V(inp, vdd) + cgb_inversion * 2 * nu_pair * cgs_width * q2);
        I(inn, vdd) <+ ddt(cgb_pair * V(inn, vdd) + cgb_inversion * 2 * nu_pair * cgs_width * q1);
        I(inp, inn) <+ c_inputs * ddt(V(inp, inn));
        I(tail, vss) <+ c_tail * ddt(V(tail, vss));

        // mirror load
        I(lag4, vss) <+ glag * (V(lag4, vss) - V(n1, vss));
        I(lag4, vss) <+ glag * tau_mirror * ddt(V(lag4, vss));
        i3 = `EKV(V(n1, vss), is_mirror, vth_mirror, nu_mirror);
        i4 = ratio_mirror * `EKV(V(lag4, vss), is_mirror, vth_mirror, nu_mirror);
        I(n1, vss) <+ i3 + c_n1 * ddt(V(n1, vss));
        // the first stage's output conductance is carried by XM4, so that its current leaves the two load
        // nets and the mirror passes on the whole of the pair's signal
        I(n2, vss) <+ i4 * `COMPLIANCE(V(n2, vss)) + g_n2 * V(n2, n1) + c_n2 * ddt(V(n2, vss));
        I(n1, n2) <+ c_n1n2 * ddt(V(n1, n2));

        // Miller compensation, Rz then Cc
        I(n2, nz) <+ V(n2, nz) / rz;
        I(nz, out) <+ cc * ddt(V(nz, out));
        I(nz, vss) <+ c_nz * ddt(V(nz, vss));

        // second stage and its cascode
        I(lag6, vss) <+ glag * (V(lag6, vss) - V(n2, vss));
        I(lag6, vss) <+ glag * tau_stage * ddt(V(lag6, vss));
        // The reverse terms see cas no lower than vss and out no lower than cas, so that neither device
        // conducts backwards: the model has no junctions to stop a net that falls below them.
        drain6 = vknee * `SOFTPLUS(V(cas, vss) / vknee);
        drain8 = V(cas, vss) + vknee * `SOFTPLUS(V(out, cas) / vknee);
        i6 = (`EKV(V(lag6, vss), is_stage, vth_stage, nu_stage)
              - `EKV(V(lag6, vss) - n_stage * drain6, is_stage, vth_stage, nu_stage))
             * (1 + lambda_stage * (V(cas, vss) - cas0));
        i8 = `EKV(V(vcn, vss) - (1 + eta_cascode) * V(cas, vss), is_cascode, vth_cascode, nu_cascode)
             - `EKV(V(vcn, vss) - (1 + eta_cascode) * drain8, is_cascode, vth_cascode, nu_cascode);
        I(cas, vss) <+ i6 + c_cas * ddt(V(cas, vss));
        I(out, cas) <+ i8 + g_cascode * (V(out, cas) - (vout0 - cas0));
        I(n2, cas) <+ c_n2cas * ddt(V(n2, cas));
        I(vcn, cas) <+ c_vcncas * ddt(V(vcn, cas));
        I(out, vcn) <+ c_outvcn * ddt(V(out, vcn));
        I(out, cas) <+ c_outcas * ddt(V(out, cas));
        I(vdd, out) <+ isource;
        I(out, vss) <+ g_out * (V(out, vss) - vout0) + c_out * ddt(V(out, vss));
        I(out, vbp) <+ c_outvbp * ddt(V(out, vbp));
        I(out, vss) <+ cx_outvbp * ddt(V(vbp, vss));
        I(vbp, vdd) <+ c_vbp * ddt(V(vbp, vdd));
        I(vdd, vbp) <+ i_vbp + g_vbp * (V(vdd, vbp) - vsg_vbp0);

        // cascode gate
        I(vcn, vss) <+ g_vcn * (V(vcn, vss) - vcn0) + gm_vcn * (V(vbp, vss) - vbp0) + c_vcn * ddt(V(vcn, vss));

        // the rest of the supply current: the cascode bias, the DAC and its buffers
        I(vdd, vss) <+ iq - i_tail - i_source - i_vbp;
    end
endmodule
