// Artrise gate driver: slope-limited first-order ramp towards the target of its control input
`include "disciplines.vams"

module ramp(top, vgnd, ctl, g);
    inout top, vgnd, ctl, g;
    electrical top, vgnd, ctl, g;
    electrical target, offset;

    parameter real von = 0.0;                     // V below top while ctl is high
    parameter real vband = 0.7 from (0:inf);      // V below top at which the segment starts to conduct
    parameter real lag = 1e-10 from (0:inf);      // s, control edge to the start of the ramp
    parameter real dead_fall = 1e9 from (0:inf);  // V/s across the dead band, falling
    parameter real dead_rise = 1e9 from (0:inf);  // V/s across the dead band, rising
    parameter real slope_fall = 1e9 from (0:inf); // V/s in the conducting band
    parameter real tau_fall = 1e-9 from (0:inf);  // s
    parameter real slope_rise = 1e9 from (0:inf);
    parameter real tau_rise = 1e-9 from (0:inf);
    parameter real rout = 10 from (0:inf);        // ohm

    real supply, on, goal, error, level, rising, band_rate, dead_rate, dead, rate;

    analog begin
        // floored, so the first iterations of an operating point stay finite
        supply = max(V(top, vgnd), 0.1);

        // control, delayed by a first-order lag
        on = 0.5 * (1 + tanh(20 * (V(ctl, vgnd) / supply - 0.5)));
        I(target) <+ 1e-3 * (V(target) - on);
        I(target) <+ ddt(1e-3 * lag / ln(2) * V(target));

        // The state is the gate level's offset from its goal, so that the operating point sits
        // at zero, where Newton starts; a state holding the level itself made Newton overshoot
        // wherever the tanh saturates.
        // the goal switches when the lagged control passes half way, so the lag acts as a delay
        goal = supply - 0.5 * (1 + tanh(20 * (V(target) - 0.5))) * von;
        error = -V(offset);
        level = goal + V(offset);
        // rising and falling laws blended over 5 mV, so the Jacobian has no step at the goal
        rising = 0.5 * (1 + tanh(error / 0.005));
        band_rate = rising * slope_rise * tanh(error / (slope_rise * tau_rise))
                    + (1 - rising) * slope_fall * tanh(error / (slope_fall * tau_fall));
        dead_rate = (rising * dead_rise + (1 - rising) * dead_fall) * tanh(error / 0.01);

        // above the band the segment is off and the driver crosses at its own rate
        dead = 0.5 * (1 + tanh((level - (supply - vband)) / 0.01));
        rate = dead * dead_rate + (1 - dead) * band_rate;
        // The gate moves with the top rail and leaves it only at the rate law. A gate that had to
        // slew after a ringing rail let the segment conduct on each swing and pumped the package
        // tank once the neighbour no longer damped it.
        I(offset) <+ 1e-12 * (ddt(V(offset)) + ddt(goal - supply) - rate);

        // output stage, referred to VGND
        I(g, vgnd) <+ (V(g, vgnd) - level) / rout;
    end
endmodule
