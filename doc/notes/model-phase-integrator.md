# Model phase integrator has no operating point

The oscillator's phase node integrates a frequency that is never zero, so it has no DC solution. Without `uic` the operating point fails with a singular matrix at the phase node, gmin and source stepping fail too, and the transient that follows does not run at a usable rate.

The transient runs with `uic`, and `.ic` sets vctrl, the node between R2 and C1 and the oscillator's control input to the lock voltage computed from f0, v0 and kvco. The phase node starts at zero and the start phase of the outputs is a model parameter (`phase0`). Every other node of the deck is algebraic or digital, so `uic` leaves nothing else undefined.
