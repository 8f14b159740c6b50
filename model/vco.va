`include "constants.vams"
`include "disciplines.vams"

module fellowphase_vco(vtune, outi, outq, ring);
    input vtune;
    output outi, outq, ring;
    electrical vtune, outi, outq, ring;
    electrical phase;

    parameter real f0 = 6.0e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real kvco = 5.5e9;
    parameter real phase0 = 0.0;
    parameter real vmid = 0.35;
    parameter real amplitude = 0.35 from (0:inf);

    // phase is in cycles of I; the node is scaled by tscale so its
    // currents stay near one ampere rather than the frequency in hertz
    real tscale;
    real frequency;
    real theta;

    analog begin
        tscale = 1.0e-9;
        frequency = 0.5 * (f0 + kvco * (V(vtune) - v0));

        // phase integrator
        I(phase) <+ tscale * ddt(V(phase));
        I(phase) <+ -tscale * frequency;

        // outputs
        theta = `M_TWO_PI * (V(phase) + phase0);
        V(outi) <+ vmid + amplitude * sin(theta);
        V(outq) <+ vmid - amplitude * cos(theta);
        V(ring) <+ vmid + amplitude * sin(2.0 * theta);
    end
endmodule
