// arlclamp behavioural model

`include "disciplines.vams"
`include "constants.vams"

module arlclamp_model(vdd, vss);
    inout vdd, vss;
    electrical vdd, vss;
    electrical body, junction, gate, reverse, drain, source;

    // Coupling and body discharge
    parameter real cc = 1e-12 from [0:inf);
    parameter real vjc = 0.7 from (0:inf);
    parameter real mjc = 0.4 from [0:1);
    parameter real ccw = 0.0 from [0:inf);
    parameter real cb = 1e-13 from [0:inf);
    parameter real rbody = 4e3 from (0:inf);
    parameter real knd = 1e-5 from [0:inf);
    parameter real vtnd = 0.5;
    parameter real isj = 1e-15 from [0:inf);
    parameter real nj = 1.0 from (0:inf);
    parameter real rsj = 1.0 from (0:inf);
    parameter real rsrc = 0.0 from [0:inf);

    // Hold shunt from the body to VSS, gated by the BigFET's gate
    parameter real khold = 0.0 from [0:inf);
    parameter real vthold = 1.0;
    parameter real vholdslope = 0.1 from (0:inf);

    // Controlling stage
    parameter real vth = 0.5;
    parameter real kvth = 0.0;
    parameter real vthsupply = 2.5 from (0:inf);
    parameter real vslope = 0.03 from (0:inf);
    parameter real ghigh = 1.0 from (0:1];
    parameter real tau = 1e-9 from (0:inf);
    parameter real tgate = 0.0 from [0:inf);

    // Guard
    parameter integer guard = 1 from [0:1];
    parameter real vguard = 3.2 from (0:inf);
    parameter real vguardslope = 0.04 from (0:inf);
    parameter real iguard = 0.0 from [0:inf);
    parameter real nguard = 4.0 from (0:inf);
    parameter real kguard1 = 0.0;
    parameter real kguard2 = 0.0;
    parameter real isink = 1e-8 from (0:inf);
    parameter real ksink1 = 0.0;
    parameter real ksink2 = 0.0;

    // BigFET channel
    parameter real kfet = 0.1 from (0:inf);
    parameter real vcrit = 0.05 from (0:inf);
    parameter real vt0 = 0.5;
    parameter real gbody = 0.2;
    parameter real ksat = 0.2 from [0:inf);
    parameter real vsat0 = 0.01 from (0:inf);
    parameter real lambda = 0.05 from [0:inf);
    parameter real vsmooth = 0.0258 from (0:inf);
    parameter real cd = 1e-12 from [0:inf);
    parameter real vjd = 0.7 from (0:inf);
    parameter real mjd = 0.4 from [0:1);
    parameter real cdw = 0.0 from [0:inf);
    parameter real rdrain = 0.0 from [0:inf);
    parameter real rsource = 0.0 from [0:inf);

    // Body current
    parameter real aimp = 1.0 from [0:inf);
    parameter real bimp = 10.0 from [0:inf);
    parameter real kimp = 0.3 from [0:inf);

    // Reverse diode
    parameter real isr = 1e-14 from (0:inf);
    parameter real nr = 1.0 from (0:inf);
    parameter real rrev = 1.0 from (0:inf);

    // Standby leakage
    parameter real gleak = 1e-9 from [0:inf);
    parameter real ileak = 1e-9 from [0:inf);
    parameter real vleak = 0.5 from (0:inf);
    parameter real kleak1 = 0.06;
    parameter real kleak2 = 0.0;
    parameter real tnomleak = 27.0;
    parameter real vnomleak = 1.8;

    real vd, vb, vg, vds, vgs, vbs, vjs, ut, vov, vtb, vsat, id, excess, isub, pull, target, dt, stack, sink, ghold;

    // Junction charge at reverse bias v, continued linearly past half of vj forward
    analog function real junction_charge;
        input v, c0, vj, m;
        real v, c0, vj, m, knee;
        begin
            knee = -0.5 * vj;
            if (v > knee)
                junction_charge = c0 * vj / (1 - m) * (pow(1 + v / vj, 1 - m) - 1);
            else
                junction_charge = c0 * vj / (1 - m) * (pow(0.5, 1 - m) - 1) + c0 * pow(0.5, -m) * (v - knee);
        end
    endfunction

    // Smooth ramp max(x, 0), safe for large x
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog begin
        vd = V(vdd, vss);
        vb = V(body, vss);
        vg = V(gate, vss);
        vds = V(drain, source);
        vgs = V(gate, source);
        vbs = V(body, source);
        ut = $vt;

        // Coupling into the body and its discharge
        I(vdd, body) <+ ddt(junction_charge(V(vdd, body), cc, vjc, mjc) + ccw * V(vdd, body));
        I(body, vss) <+ ddt(cb * vb);
        I(body, vss) <+ vb / rbody;
        I(body, vss) <+ knd * pow(2 * ut * softplus((vb - vtnd) / (2 * ut)), 2);

        // Hold shunt, a conductance that rises with the gate's overdrive past vthold
        ghold = khold * vholdslope * softplus((vg - vthold) / vholdslope);
        I(body, vss) <+ ghold * vb;

        // Stage output after its delay, driven by the pull of Mn and of the guard on pgate.
        // Each pull is in units of the one that lifts the gate to half its high level, and
        // Mn's threshold moves with the supply by kvth from its value vth at vthsupply.
        // A clamp without a guard sets guard to zero.
        pull = limexp((vb - vth - kvth * (vd - vthsupply)) / vslope) + guard * limexp((vd - vguard) / vguardslope);
        target = ghigh * max(vd, 0) * pull / (1 + pull);
        I(gate, vss) <+ vg - target;
        I(gate, vss) <+ ddt(tau * vg);

        // A rising supply lifts the gate through the stage's own coupling by tgate times its slope
        I(gate, vss) <+ -ddt(tgate * vd);

        // Drain and source straps of the BigFET. A strap of zero joins its node to the pin.
        if (rdrain > 0)
            I(vdd, drain) <+ V(vdd, drain) / rdrain;
        else
            V(vdd, drain) <+ 0;
        if (rsource > 0)
            I(source, vss) <+ V(source, vss) / rsource;
        else
            V(source, vss) <+ 0;

        // BigFET channel, velocity saturated, with the threshold lowered by the body
        vtb = vt0 - gbody * vbs;
        vov = vsmooth * softplus((vgs - vtb) / vsmooth);
        vsat = ksat * vov + vsat0;
        id = kfet * vov * vov / (vov + vcrit) * tanh(max(vds, 0) / vsat) * (1 + lambda * max(vds, 0));
        I(drain, source) <+ id;
        I(vdd, vss) <+ ddt(junction_charge(vd, cd, vjd, mjd) + cdw * vd);

        // Impact-ionisation body current that holds the latch, from the drain's
        // excess over saturation
        excess = 0.05 * softplus((vds - kimp * vov) / 0.05) + 1e-3;
        isub = id * aimp * excess * exp(-bimp / excess);
        I(drain, body) <+ isub;

        // BigFET body to source junction with its well resistance. The channel
        // current lifts the source through rsrc, so the junction sees less bias.
        // Limit the junction's step between Newton iterations as SPICE limits its diodes, because
        // without it a latch fed from a weak source stops ngspice on a time step too small.
        I(body, junction) <+ V(body, junction) / rsj;
        vjs = $limit(V(junction, source), "pnjlim", nj * ut, nj * ut * ln(nj * ut / (`M_SQRT2 * isj)));
        I(junction, source) <+ isj * (limexp((vjs - rsrc * id) / (nj * ut)) - 1);

        // Reverse diode with its series resistance, forward only, because its
        // reverse leakage is part of the standby fit below
        I(vss, reverse) <+ isr * max(limexp(V(vss, reverse) / (nr * ut)) - 1, 0);
        I(reverse, vdd) <+ V(reverse, vdd) / rrev;

        // Standby leakage against supply and temperature
        I(vdd, vss) <+ gleak * vd;
        dt = $temperature - 273.15 - tnomleak;
        I(vdd, vss) <+ ileak * limexp((vd - vnomleak) / vleak) * limexp(kleak1 * dt + kleak2 * dt * dt) * tanh(vd / 0.1);

        // Guard's standby current, its stack of pfets limited by its native sink
        stack = iguard * limexp((vd - vnomleak) / (nguard * ut) + kguard1 * dt + kguard2 * dt * dt);
        sink = isink * limexp(ksink1 * dt + ksink2 * dt * dt);
        I(vdd, vss) <+ stack * sink / (stack + sink);
    end
endmodule
