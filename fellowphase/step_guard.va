`include "constants.vams"
`include "disciplines.vams"

module step_guard(a, b);
    input a, b;
    electrical a, b;
    electrical fa, fb;

    parameter real tau = 80e-12 from (0:inf);
    parameter real threshold = 5e-3 from (0:inf);
    parameter real fine_threshold = 0.1 from (0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real middle = 2e-12 from (0:inf);
    parameter real coarse = 20e-12 from (0:inf);
    parameter real hold = 0 from [0:inf);

    real activity;

    analog begin
        // unit-conductance low-pass copies of the two inputs
        I(fa) <+ V(fa) - V(a) + tau * ddt(V(fa));
        I(fb) <+ V(fb) - V(b) + tau * ddt(V(fb));

        activity = max(abs(V(a) - V(fa)), abs(V(b) - V(fb)));
        if (activity > fine_threshold)
            $bound_step(fine);
        else if (activity > threshold || $abstime < hold)
            $bound_step(middle);
        else
            $bound_step(coarse);
    end
endmodule
