# Settling run stops on a PFD latch flip

The first settling runs (transistor PFD, pump and filter with the fitted oscillator and dividers) stopped with "timestep too small" near the first reference edge. The largest step was 50 ps, meant to let the quiet 3.5 ns between reference edges pass in few points.

Removing parts one at a time located it in the PFD. The pump and filter alone ran at a 10 ps largest step with no rejected point, and the oscillator, the bridges and the divider were not involved. The PFD alone failed at ff with any largest step of 5 ps or more, at the moment one of the two `pwin` samplers flipped its slave latch, and once that time point was rejected the step was cut to about 1e-23 s without converging again. The same happened with the samplers rebuilt from clocked inverters in place of pass gates, with the delay chains' MOS capacitors replaced by ideal ones, with Gear integration, with the gate-current models off, and with more Newton iterations per point. At a 2 ps largest step the PFD ran at every corner. The design was left as it is, because the fault is in the convergence of the device model on a regenerative flip and not in the circuit.

A uniform 5 ps step ran at tt and ss (about 1,700 CPU seconds for 1 µs) but stopped at ff, and a uniform 2 ps step took 3,100 CPU seconds at ff. The bench now uses a time-step guard (`benches/settle_guard.va`), a Verilog-A module that watches ref and fb through 80 ps low-passes and holds the step at 2 ps while either input differs from its low-pass by more than 5 mV, which is about 400 ps after every edge of either clock. In between, the step may grow to 20 ps. Every latch flip of the PFD, the sampler clocked by the delayed reference included, falls inside those windows. An 80 ns run took 101 CPU seconds at tt and 129 at ff, with no failure. The oscillator model bounds the step itself at every upward crossing of its I output (`$bound_step`), so the feedback edge is placed within 0.05 ps of its true time whatever the step.

The PFD starts reset (its two flip-flop outputs are held low for the operating point), because the operating point otherwise settled with dn high and the pump pulled vctrl down by about 10 mV before the first reference edge.
