// Artrise bias: the current that the mirror, references and detectors draw from VDDA
`include "disciplines.vams"

module bias_load(vdda, vgnd, en, nl);
    inout vdda, vgnd, en, nl;
    electrical vdda, vgnd, en, nl;
    electrical lag0, lag1, lag2, elapsed;

    parameter real delay = 1e-10 from (0:inf);    // s, det_en to the bias waking
    parameter real idd = 0.0 from [0:inf);        // A, settled
    parameter real iboost = 0.0 from [0:inf);     // A, extra while the M2 boost window is open
    parameter real window = 1e-8 from (0:inf);    // s, nl_on to the close of the boost window
    parameter real qstart = 0.0 from [0:inf);     // C, start pulse of the references
    parameter real tstart = 2e-10 from (0:inf);   // s, its rise time

    real supply, enable, awake, boosting, open, pulse;

    analog begin
        // floored, so the first iterations of an operating point stay finite
        supply = max(V(vdda, vgnd), 0.1);
        enable = 0.5 * (1 + tanh(20 * (V(en, vgnd) / supply - 0.5)));
        boosting = 0.5 * (1 + tanh(20 * (V(nl, vgnd) / supply - 0.5)));

        // the bias wakes once a lagged enable passes half way
        I(lag0) <+ 1e-3 * (V(lag0) - enable);
        I(lag0) <+ ddt(1e-3 * delay / ln(2) * V(lag0));
        awake = 0.5 * (1 + tanh(20 * (V(lag0) - 0.5)));

        // start pulse: the charge qstart at the rate of a twice-lagged wake, a smooth bump
        // that peaks tstart after it
        I(lag1) <+ 1e-3 * (V(lag1) - awake);
        I(lag1) <+ ddt(1e-3 * tstart * V(lag1));
        I(lag2) <+ 1e-3 * (V(lag2) - V(lag1));
        I(lag2) <+ ddt(1e-3 * tstart * V(lag2));
        pulse = qstart * max(V(lag1) - V(lag2), 0) / tstart;

        // boost window: a ramp that reaches 1 after window while nl_on is high, reset when it falls
        I(elapsed) <+ 1e-12 * (ddt(V(elapsed)) - boosting / window + (1 - boosting) * V(elapsed) / 1e-10
                               + V(elapsed) / 1e-6);
        open = boosting * 0.5 * (1 + tanh(40 * (1 - V(elapsed))));

        I(vdda, vgnd) <+ awake * idd + open * iboost + pulse;
    end
endmodule
