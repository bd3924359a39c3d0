// Gotlume driver model

`include "disciplines.vams"

// Capacitance of each state node, against which the conductances set the time constants
// Each time constant divides a conductance rather than scaling ddt. OpenVAF turns a ddt with a
// state-dependent factor into an implicit equation, on which ngspice stopped with timestep too small.
`define UNIT 1e-12

// Share of the rising time constant, smoothly 1 while the state climbs and 0 while it falls
`define RISING(difference) (0.5 * (1 + tanh((difference) / 0.01)))

module gotlume(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical early, late, first, second;

    // Levels
    parameter real full_scale = 32e-3 from (0:inf);
    parameter real bias = 8e-3 from [0:inf);

    // Delay and poles of each transition, as the fit gives them
    parameter real rise_delay = 100e-12 from (0:inf);
    parameter real fall_delay = 75e-12 from (0:inf);
    parameter real rise_fast = 36e-12 from (0:inf);
    parameter real rise_slow = 36e-12 from (0:inf);
    parameter real fall_fast = 43e-12 from (0:inf);
    parameter real fall_slow = 43e-12 from (0:inf);

    // Input and output
    parameter real termination = 100 from (0:inf);
    parameter real limit_voltage = 0.1 from (0:inf);
    parameter real knee_voltage = 0.3 from (0:inf);

    real data, target, rising, tau, level, room_p, room_n;

    analog begin
        // Terminate and limit the data
        I(inp, inn) <+ V(inp, inn) / termination;
        data = tanh(V(inp, inn) / limit_voltage);

        // Delay in two slew-limited stages
        // Each stage ramps between -1 and 1 at one unit per half delay, so it crosses zero half a delay
        // after its input and is settled again within one delay, well inside a bit at 800 MHz.
        // A pole in its place would carry the previous bit into the next crossing. The small linear term
        // gives the operating point a slope where the tanh has saturated.
        rising = `RISING(data - V(early));
        tau = 0.5 * (rising * rise_delay + (1 - rising) * fall_delay);
        I(early) <+ -`UNIT / tau * (tanh((data - V(early)) / 0.05) + 1e-3 * (data - V(early)));
        I(early) <+ ddt(`UNIT * V(early));

        target = tanh(V(early) / 0.05);
        rising = `RISING(target - V(late));
        tau = 0.5 * (rising * rise_delay + (1 - rising) * fall_delay);
        I(late) <+ -`UNIT / tau * (tanh((target - V(late)) / 0.05) + 1e-3 * (target - V(late)));
        I(late) <+ ddt(`UNIT * V(late));

        // Fast pole
        target = tanh(V(late) / 0.05);
        rising = `RISING(target - V(first));
        tau = rising * rise_fast + (1 - rising) * fall_fast;
        I(first) <+ `UNIT / tau * (V(first) - target);
        I(first) <+ ddt(`UNIT * V(first));

        // Slow pole
        rising = `RISING(V(first) - V(second));
        tau = rising * rise_slow + (1 - rising) * fall_slow;
        I(second) <+ `UNIT / tau * (V(second) - V(first));
        I(second) <+ ddt(`UNIT * V(second));

        // Steer the current, falling off as each drain nears vss
        level = 0.5 * (1 + V(second));
        room_p = tanh(V(outp, vss) / knee_voltage);
        room_n = tanh(V(outn, vss) / knee_voltage);
        I(outp, vss) <+ (bias + full_scale * level) * room_p;
        I(outn, vss) <+ full_scale * (1 - level) * room_n;
    end
endmodule
