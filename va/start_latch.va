// Artrise start latch: M1 on while armed, until MS_START or the time limit
`include "disciplines.vams"

module start_latch(vddl, vgnd, arm, ms_start, on);
    inout vddl, vgnd, arm, ms_start, on;
    electrical vddl, vgnd, arm, ms_start, on;
    electrical elapsed, seen;

    parameter real limit = 6e-9 from (0:inf);     // s, arm to the time limit
    parameter real delay = 2e-10 from (0:inf);    // s, MS_START to the latch output

    real supply, armed, start, late, set;

    analog begin
        // floored, so the first iterations of an operating point stay finite
        supply = max(V(vddl, vgnd), 0.1);
        armed = 0.5 * (1 + tanh(20 * (V(arm, vgnd) / supply - 0.5)));
        start = 0.5 * (1 + tanh(20 * (V(ms_start, vgnd) / supply - 0.5)));

        // time limit: a ramp that reaches 1 after limit while armed, reset at once when disarmed;
        // the 1 us leak only keeps the operating point regular while arm is undecided
        I(elapsed) <+ 1e-12 * (ddt(V(elapsed)) - armed / limit + (1 - armed) * V(elapsed) / 1e-10
                               + V(elapsed) / 1e-6);
        late = 0.5 * (1 + tanh(40 * (V(elapsed) - 1)));

        // set by MS_START or the limit while armed, cleared with arm
        set = armed * (1 - (1 - start) * (1 - late) * (1 - V(seen)));
        I(seen) <+ 1e-3 * (V(seen) - set);
        I(seen) <+ ddt(1e-3 * delay / ln(2) * V(seen));

        V(on, vgnd) <+ supply * armed * (1 - V(seen));
    end
endmodule
