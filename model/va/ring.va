// ----------------------------------------------------------------------------
// ring.va  behavioural ring oscillator, phase integrator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ring(tune, out);
    input tune;
    output out;
    electrical tune, out;

    // tune is the frequency in units of fscale
    parameter real fscale = 1e9  from (0:inf);
    parameter real vdd    = 0.7  from (0:inf);
    parameter real sharp  = 4.0  from (0:inf);
    parameter real phase0 = -0.25;
    parameter real steps  = 50   from (0:inf);
    parameter real lag    = 0.05e-12 from (0:inf);

    real phase, frequency, next_edge;

    analog begin
        // phase in cycles; a rising mid-rail crossing at every whole cycle.
        // The start phase is added outside idt, whose initial condition holds
        // at the operating point only and is lost in the first time step.
        frequency = fscale * V(tune);
        phase = phase0 + idt(frequency, 0.0);
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharp * sin(2.0 * `M_PI * phase)));
        // A time point is placed just past each rising crossing, so a bridge
        // on the output sees the edge within lag instead of within a step.
        frequency = max(frequency, 1e6);
        next_edge = (1.0 - (phase - floor(phase))) / frequency;
        $bound_step(min(1.0 / (steps * frequency), next_edge + lag));
    end
endmodule
