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
    parameter real share = 0.5 from [0:1];        // part of the gate charge on the source, saturated

    real vsg, vsd, dir, arg, vov, vdsat, idsat, x, id, saturated, csource, cdrain;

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

        // gate charge, shared equally in triode and by share in saturation; csource is the
        // terminal s, which is the drain when the segment conducts backwards
        if (x < 1)
            saturated = x * (2 - x);
        else
            saturated = 1;
        csource = cg * width * (0.5 + (share - 0.5) * saturated);
        if (dir < 0)
            csource = cg * width - csource;
        cdrain = cg * width - csource;
        I(g, s) <+ csource * ddt(V(g, s));
        I(g, d) <+ cdrain * ddt(V(g, d));
    end
endmodule
