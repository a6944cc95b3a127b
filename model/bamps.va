// BAMPS channel model

`include "disciplines.vams"

module bamps(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical p1, p2, p3, a, s1, s2, s3, s4, o;

    // preamplifier: transimpedance rf, feedback pole tau1 closed by the loop (taul)
    parameter real rf = 51e3 from (0:inf);
    parameter real tau1 = 8.4e-9 from (0:inf);
    parameter real taul = 3.7e-9 from (0:inf);
    parameter real tauz1 = 2.4e-9 from [0:inf);
    parameter real taup = 0.7e-9 from [0:inf);

    // shaper: tau2 and gain per trim code
    parameter integer code = 4 from [0:7];
    parameter real tau2_0 = 16e-9 from (0:inf);
    parameter real tau2_1 = 14e-9 from (0:inf);
    parameter real tau2_2 = 12e-9 from (0:inf);
    parameter real tau2_3 = 10e-9 from (0:inf);
    parameter real tau2_4 = 9e-9 from (0:inf);
    parameter real tau2_5 = 8e-9 from (0:inf);
    parameter real tau2_6 = 7e-9 from (0:inf);
    parameter real tau2_7 = 6e-9 from (0:inf);
    parameter real ks_0 = 15.6 from (0:inf);
    parameter real ks_1 = 15.6 from (0:inf);
    parameter real ks_2 = 15.5 from (0:inf);
    parameter real ks_3 = 15.5 from (0:inf);
    parameter real ks_4 = 15.4 from (0:inf);
    parameter real ks_5 = 15.2 from (0:inf);
    parameter real ks_6 = 15.0 from (0:inf);
    parameter real ks_7 = 14.7 from (0:inf);

    // shaper: fixed poles (mirror and P node, sh node) and the right-half-plane zero
    parameter real taua = 2.9e-9 from (0:inf);
    parameter real taub = 2.7e-9 from (0:inf);
    parameter real tauc = 1.85e-9 from (0:inf);
    parameter real taud = 0.73e-9 from (0:inf);
    parameter real tauz2 = 1.5e-9 from [0:inf);

    // output stage: gain and pole
    parameter real ko = 0.99 from (0:inf);
    parameter real tauo = 1.8e-9 from [0:inf);

    // large signal: gain beyond xl relative to the small signal, swing above and below the baseline, knee width
    parameter real gl = 1 from (0:inf);
    parameter real xl = 1 from (0:inf);
    parameter real yhi = 0.55 from (0:inf);
    parameter real ylo = 0.1 from (0:inf);
    parameter real ysoft = 0.02 from (0:inf);

    // baseline, and the leakage drawn from in: baseline shift and tau2 change per ampere
    parameter real out0 = 0.93;
    parameter real il = 0;
    parameter real kleak = 0;
    parameter real ktau = 0;

    // input conductance: in is a virtual ground
    parameter real gin = 1 from (0:inf);

    real isig, tau2, ks, y;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog begin
        case (code)
            0: begin tau2 = tau2_0; ks = ks_0; end
            1: begin tau2 = tau2_1; ks = ks_1; end
            2: begin tau2 = tau2_2; ks = ks_2; end
            3: begin tau2 = tau2_3; ks = ks_3; end
            4: begin tau2 = tau2_4; ks = ks_4; end
            5: begin tau2 = tau2_5; ks = ks_5; end
            6: begin tau2 = tau2_6; ks = ks_6; end
            default: begin tau2 = tau2_7; ks = ks_7; end
        endcase

        tau2 = tau2*(1 + ktau*il);

        // signal current, drawn from in
        I(in, vss) <+ gin*V(in, vss);
        isig = -gin*V(in, vss);

        // preamplifier: rf (1 + s tauz1) / ((1 + s tau1 + s^2 tau1 taul) (1 + s taup))
        I(p1) <+ V(p1) - rf*isig + ddt(tau1*V(p1)) + ddt(tau1*taul*V(p2));
        I(p2) <+ V(p2) - ddt(V(p1));
        I(p3) <+ V(p3) - V(p1) - tauz1*V(p2) + ddt(taup*V(p3));

        // node A: diode-held integrator
        I(a) <+ V(a) - V(p3) + ddt(tau2*V(a));

        // mirror, P and sh: two second-order sections and the zero
        I(s1) <+ V(s1) - V(a) + ddt(taua*V(s1)) + ddt(taua*taub*V(s2));
        I(s2) <+ V(s2) - ddt(V(s1));
        I(s3) <+ V(s3) - ks*(V(s1) - tauz2*V(s2)) + ddt(tauc*V(s3)) + ddt(tauc*taud*V(s4));
        I(s4) <+ V(s4) - ddt(V(s3));

        // output follower
        I(o) <+ V(o) - ko*V(s3) + ddt(tauo*V(o));

        // large-signal gain, then a soft clamp between the floor (-ylo) and the ceiling (yhi)
        y = gl*V(o) + (1 - gl)*xl*tanh(V(o)/xl);
        y = y - ysoft*softplus((y - yhi)/ysoft) + ysoft*softplus((-ylo - y)/ysoft)
            + ysoft*softplus(-yhi/ysoft) - ysoft*softplus(-ylo/ysoft);
        V(out, vss) <+ out0 + kleak*il + y;
    end
endmodule
