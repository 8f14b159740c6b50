# Model divider start state

The first run from lock began with about 1 ns of phase error instead of none. With `i_count=0` the XSPICE `d_fdiv` raises its output on the first rising input edge, and the oscillator's I output crossed upward 83 ps after the start, so the first feedback edge came long before the first reference edge and the loop pulled vctrl away from its preset before the phase step was applied.

The divider now starts at `i_count` of the divide ratio minus three, so its output rises on the fourth I edge, and the oscillator starts a quarter cycle before its first upward crossing (`phase0=-0.25`). The reference's first edge is placed at that fourth I edge plus the divider's 2 ps delay, and the loop shows no error before the step.
