# Model phase integrator has no operating point

The oscillator's phase node integrates a frequency that is never zero, so it has no DC solution. Without `uic` the operating point failed with a singular matrix at the phase node, gmin and source stepping failed too, and the transient that followed did not run at a usable rate.

The phase node is now a terminal of the oscillator, so a deck can set it with `.ic`. In a run with transistors, whose bias must start from a real operating point, `.ic` holds the phase node (and vctrl and C1) while the operating point is found and releases it for the transient. The behavioural loop in `model/` still runs with `uic`, because every other node of its deck is algebraic or digital.
