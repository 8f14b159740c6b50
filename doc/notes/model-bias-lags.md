# Bias step is two lags, not one pole

The first fit of the bias loop for the model took a second-order response to `vbp` after a 10 mV step of `vctrl` through vi, ring and d2c (development run of the loop model fit at tt). It ran to the edge of its grid, because `vbp` moved about 70 % of the way within 0.2 ns and the rest over several nanoseconds (0.69 mV fast and 0.33 mV slow, out of 1.03 mV). A single pole from the 10 to 90 % rise time would have put the whole change on the slow part.

The fit now takes the step as the sum of two first-order lags and finds both time constants and the share of each by least squares, with the record and every basis function averaged over one ring period. At the lock point it gives 41 ps and 1.6 ns with a slow share of 0.38 at tt, 58 ps and 3.8 ns with 0.59 at ss, and 29 ps and 0.9 ns with 0.19 at ff. The behavioural deck and the linear transfer use the same two lags. At the loop's crossover near 3.5 MHz they cost 0.8 degrees of phase at tt, 2.9 at ss and 0.2 at ff.

## Overshoot of the rebuilt bias

With the swing target from a diode copy of the replica, the target follows the tail current at once while the swing loop follows it over a few ns, so the ring frequency overshoots a vctrl step and settles back. The fit gives this as a negative slow share (-0.17 to -0.39 at tt and ff, +0.31 to +0.38 at ss). The fit range for the share is now -1.5 to 3 and a negative share is kept, since the linear transfer and the behavioural lags take it as it is. The step comes at 6 ns instead of 2 ns, because band 0 at ss still grows from its kick for about 5 ns and its frequency moves with the amplitude, and the run lasts 30 ns so that the fit sees the tail.
