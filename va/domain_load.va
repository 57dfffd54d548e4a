// Artrise gated domain: decoupling, leakage, metastable and clocked current
`include "disciplines.vams"

module domain_load(vvdd, vgnd, clk, ready);
    inout vvdd, vgnd, clk, ready;
    electrical vvdd, vgnd, clk, ready;
    electrical follow;

    parameter real c0 = 20e-12 from (0:inf);      // F at 0 V
    parameter real c1 = 0.0;                      // F/V
    parameter real gleak = 0.0 from [0:inf);      // S
    parameter real imeta = 0.0 from [0:inf);      // A, peak of the metastable current
    parameter real vmeta = 0.9;                   // V, where it peaks
    parameter real wmeta = 0.2 from (0:inf);      // V, its width
    parameter real qidle = 0.0 from [0:inf);      // C per clock edge at full rail, in reset
    parameter real qrun = 0.0 from [0:inf);       // C per clock edge at full rail, running
    parameter real vnom = 1.8 from (0:inf);       // V, rail at which the charges were taken
    parameter real vclk = 0.5 from (0:inf);       // V, rail at which the clock buffer starts to pass edges
    parameter real cin = 0.0 from [0:inf);        // F, clock input
    parameter real tedge = 5e-11 from (0:inf);    // s, time constant of the clock edge

    real v, running, edge_rate, edges, passes;

    analog begin
        v = V(vvdd, vgnd);

        // charge, leakage and the window
        I(vvdd, vgnd) <+ ddt(c0 * v + 0.5 * c1 * v * v);
        I(vvdd, vgnd) <+ gleak * v;
        I(vvdd, vgnd) <+ imeta * exp(-pow((v - vmeta) / wmeta, 2));

        // clocked charge, drawn on both clock edges and scaled with the rail
        running = 0.5 * (1 + tanh(20 * (V(ready, vgnd) / vnom - 0.5)));
        passes = 0.5 * (1 + tanh((v - vclk) / 0.05));

        // The edge rate comes from a lagged copy of the clock, without ddt, and its magnitude is
        // rounded below 10 mV/ns; a ddt inside the magnitude made the time step collapse at a
        // clock edge at ff.
        I(follow) <+ 1e-3 * (V(follow) - V(clk, vgnd));
        I(follow) <+ ddt(1e-3 * tedge * V(follow));
        edge_rate = (V(clk, vgnd) - V(follow)) / tedge;
        edges = sqrt(edge_rate * edge_rate + 1e14) / vnom;
        I(vvdd, vgnd) <+ passes * (v / vnom) * (qidle + running * qrun) * edges;

        // clock input, returned to VGND
        I(clk, vgnd) <+ ddt(cin * V(clk, vgnd));
    end
endmodule
