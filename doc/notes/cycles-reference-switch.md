# Reference switch in the cycles run

Before the phase step the reference must coincide with the feedback clock, and after it the reference runs on a fixed 4 ns grid placed from the last feedback edge. The bench does this inside one run. The reference is a linear controlled source that copies fb, in series with a pulse source that starts at rest. The control block stops at the first fb edge past the warm-up and measures it, moves the pulse source onto the grid, stops again 3 ns after that edge (fb is low then) and sets the copy's gain to zero, and resumes to the end of the tenth cycle.

The first version used a behavioural source with a time condition in place of the controlled source. At tt with a 3.33 ps largest step (2 ps for about 400 ps after every ref and fb edge) it stopped on "timestep too small" with trouble at its own node, at 0.64 ns without that step guard and at 2.04 ns with it, before any alteration. The linear source passed the same stretch, but the stop, alter and resume sequence then stopped 0.65 ns after the resume. Those runs still started with the pump's vbp above the rail (design note "Whole-core start for the cycles run"). With the start corrected, the 3.33 ps step completed one tt run and stopped at 1.30 ns in the next, again with trouble at the reference node while the dividers woke up from 0 V. The bench therefore keeps a uniform 2 ps step, which costs about 19 CPU seconds per simulated ns of the core against about 15.

Two runs from the same start were also tried: one with the copy, stopped at the edge, and a second with a piecewise-linear reference that followed the first run's fb waveform and then the grid. The second run's fb came 173 ps after the first run's at the last edge before the step (tt, band 5, 0.3383 V), about one ring period. The dividers start from 0 V, and which ring edge they wake on depends on the time steps, which the extra breakpoints of the piecewise-linear source had changed. A replayed reference is therefore not a copy, and the bench keeps the single run.
