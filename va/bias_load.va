// Artrise bias: the current that the mirror, references and detectors draw from VDDA
`include "disciplines.vams"

module bias_load(vdda, vgnd, en, nl);
    inout vdda, vgnd, en, nl;
    electrical vdda, vgnd, en, nl;
    electrical lag0, since, share;

    parameter real delay = 1e-10 from (0:inf);    // s, det_en to the bias waking
    parameter real idd = 0.0 from [0:inf);        // A, settled, with det_en alone
    parameter real isink = 0.0 from [0:inf);      // A, the M2 gate diode's sinks, with nl_on
    parameter real sink_rise = 1e-9 from (0:inf); // s, time constant of the sinks switching on
    parameter real sink_fall = 1e-8 from (0:inf); // s, time constant of their retiring
    parameter real cen = 0.0 from [0:inf);        // F, load on det_en
    parameter real cnl = 0.0 from [0:inf);        // F, load on nl_on
    // start transient of the references and switches: amplitudes of Gaussians spaced 0.25 ns apart
    parameter real a0 = 0.0, a1 = 0.0, a2 = 0.0, a3 = 0.0, a4 = 0.0, a5 = 0.0, a6 = 0.0, a7 = 0.0;   // A
    parameter real a8 = 0.0, a9 = 0.0, a10 = 0.0, a11 = 0.0, a12 = 0.0, a13 = 0.0, a14 = 0.0, a15 = 0.0;

    real supply, enable, sinking, awake, start, x;

    analog begin
        // floored, so the first iterations of an operating point stay finite
        supply = max(V(vdda, vgnd), 0.1);
        enable = 0.5 * (1 + tanh(20 * (V(en, vgnd) / supply - 0.5)));
        sinking = 0.5 * (1 + tanh(20 * (V(nl, vgnd) / supply - 0.5)));

        // the bias wakes once a lagged enable passes half way
        I(lag0) <+ 1e-3 * (V(lag0) - enable);
        I(lag0) <+ ddt(1e-3 * delay / ln(2) * V(lag0));
        awake = 0.5 * (1 + tanh(20 * (V(lag0) - 0.5)));

        // time since the bias woke, in ns, held at zero while it sleeps
        I(since) <+ 1e-12 * (ddt(V(since)) - awake * 1e9 + (1 - awake) * V(since) / 1e-10);
        x = V(since) / 0.25;
        start = awake * (a0 * exp(-pow(x, 2)) + a1 * exp(-pow(x - 1, 2)) + a2 * exp(-pow(x - 2, 2))
                         + a3 * exp(-pow(x - 3, 2)) + a4 * exp(-pow(x - 4, 2)) + a5 * exp(-pow(x - 5, 2))
                         + a6 * exp(-pow(x - 6, 2)) + a7 * exp(-pow(x - 7, 2)) + a8 * exp(-pow(x - 8, 2))
                         + a9 * exp(-pow(x - 9, 2)) + a10 * exp(-pow(x - 10, 2)) + a11 * exp(-pow(x - 11, 2))
                         + a12 * exp(-pow(x - 12, 2)) + a13 * exp(-pow(x - 13, 2)) + a14 * exp(-pow(x - 14, 2))
                         + a15 * exp(-pow(x - 15, 2)));

        // The share of the sinks that are on follows nl_on as a first-order lag, with its own time
        // constant each way. A straight ramp stopped by a tanh at 0 and 1 collapsed the time step
        // at ready on every run at ff.
        I(share) <+ 1e-12 * (ddt(V(share)) - sinking * (1 - V(share)) / sink_rise
                             + (1 - sinking) * V(share) / sink_fall);

        I(vdda, vgnd) <+ awake * idd + V(share) * isink + start;

        // the enables' input charge, so that their edges are as slow as on the transistors
        I(en, vgnd) <+ ddt(cen * V(en, vgnd));
        I(nl, vgnd) <+ ddt(cnl * V(nl, vgnd));
    end
endmodule
