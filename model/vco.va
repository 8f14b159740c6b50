`include "constants.vams"
`include "disciplines.vams"

module fellowphase_vco(vtune, outi, outq, phase);
    input vtune;
    output outi, outq;
    inout phase;
    electrical vtune, outi, outq, phase;

    parameter real f0 = 6.0e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real kvco = 5.5e9;
    parameter real kvco2 = 0.0;
    parameter real fmin = 1.0e8 from (0:inf);
    parameter real vmid = 0.35;
    parameter real amplitude = 0.35 from (0:inf);
    parameter real landing = 0.05e-12 from (0:inf);

    // phase is in cycles of I, and the node is scaled by tscale so that its
    // currents stay near one ampere rather than the frequency in hertz
    real tscale;
    real offset;
    real ring;
    real frequency;
    real fraction;

    analog begin
        tscale = 1.0e-9;
        offset = V(vtune) - v0;
        ring = f0 + kvco * offset + kvco2 * offset * offset;
        frequency = 0.5 * max(ring, fmin);

        // phase integrator
        I(phase) <+ tscale * ddt(V(phase));
        I(phase) <+ -tscale * frequency;

        // outputs
        V(outi) <+ vmid + amplitude * sin(`M_TWO_PI * V(phase));
        V(outq) <+ vmid - amplitude * cos(`M_TWO_PI * V(phase));

        // a time point just after every upward crossing of outi, so that the
        // bridge that samples it posts the edge within the landing time
        fraction = V(phase) - floor(V(phase));
        $bound_step((1.0 - fraction) / frequency + landing);
    end
endmodule
