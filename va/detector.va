// Artrise detector: comparator with its reference, hysteresis held on an internal state node
`include "disciplines.vams"

module detector(vdda, vgnd, inp, en, out);
    inout vdda, vgnd, inp, en, out;
    electrical vdda, vgnd, inp, en, out;
    electrical state;

    parameter real vtrip = 0.7;                   // V, rising trip above VGND, or below VDDA if from_top
    parameter integer from_top = 0 from [0:1];
    parameter real hyst = 0.04 from [0:inf);      // V
    parameter real delay = 1e-9 from (0:inf);     // s, input crossing to output at half swing
    parameter real gain = 200 from (0:inf);       // 1/V, steepness of the decision

    real supply, enable, threshold, drive;

    analog begin
        // floored, so the first iterations of an operating point stay finite
        supply = max(V(vdda, vgnd), 0.1);
        enable = 0.5 * (1 + tanh(20 * (V(en, vgnd) / supply - 0.5)));
        if (from_top)
            threshold = supply - vtrip;
        else
            threshold = vtrip;

        // hysteresis: a set state lowers the threshold by hyst
        drive = enable * 0.5 * (1 + tanh(gain * (V(inp, vgnd) - threshold + V(state) * hyst)));

        // state relaxes towards the decision with a time constant that gives the delay
        I(state) <+ 1e-3 * (V(state) - drive);
        I(state) <+ ddt(1e-3 * delay / ln(2) * V(state));

        V(out, vgnd) <+ supply * V(state);
    end
endmodule
