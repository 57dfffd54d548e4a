// Artrise header segment: pfet law scaled by width, with its gate charge
`include "disciplines.vams"

module segment(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    parameter real width = 1.0 from (0:inf);      // um
    parameter real vth = 0.7;                     // V
    parameter real kp = 1e-4 from (0:inf);        // A / V^alpha / um
    parameter real alpha = 1.5 from [1:2];
    parameter real kv = 1.0 from (0:inf);         // saturation voltage per overdrive
    parameter real lambda = 0.0 from [0:inf);     // 1/V
    parameter real nvt = 0.04 from (0:inf);       // V, subthreshold slope
    parameter real cg = 1e-15 from [0:inf);       // F / um

    real vsg, vsd, dir, arg, vov, vdsat, idsat, x, id;

    analog begin
        // source is the higher of s and d
        if (V(s, d) >= 0) begin
            vsg = V(s, g);
            vsd = V(s, d);
            dir = 1;
        end else begin
            vsg = V(d, g);
            vsd = V(d, s);
            dir = -1;
        end

        // overdrive, smooth through threshold
        arg = (vsg - vth) / nvt;
        if (arg > 40)
            vov = vsg - vth;
        else
            vov = nvt * ln(1 + exp(arg));

        // saturation and triode
        // below threshold the current still saturates within a few kT/q, which nvt stands for
        vdsat = kv * vov + nvt;
        idsat = kp * width * pow(vov, alpha) * (1 + lambda * vsd);
        x = vsd / vdsat;
        if (x < 1)
            id = idsat * x * (2 - x);
        else
            id = idsat;

        I(s, d) <+ dir * id;

        // gate charge, split between source and drain
        I(g, s) <+ ddt(0.5 * cg * width * V(g, s));
        I(g, d) <+ ddt(0.5 * cg * width * V(g, d));
    end
endmodule
