# Bias lags read from the ring frequency

The loop model's two bias lags were fitted to vbp after a 10 mV vctrl step (design note "Bias step is two lags, not one pole"). At ss they put 41 % of the change into a 58 ps lag and the rest into 3.8 ns. The ring frequency does not follow vbp that closely. In a run of vi, ring and d2c at ss (band 7, vctrl 0.4106 V, step of 10 mV at 5 ns, development run, schematic) the frequency first fell, by 2.7 MHz 1 ns after the step, was 2.6 MHz up at 2 ns, 18.7 MHz at 5 ns, 36.0 MHz at 11.5 ns and about 42 MHz at 20 ns. vbp moves at once, but the swing loop moves vbn after it, and the frequency depends on both.

The model was therefore ahead of the transistors after the phase step. On one whole-core run at ss the model's edge error had fallen by 113 ps after ten cycles and the transistors' by 85 ps, an agreement of 49.7 %.

The lags are now fitted to the ring frequency, taken period by period, in a run that lasts 10 ns after the step instead of 4.5 ns. The initial dip appears as a negative fast part, that is a slow share above 1, so the fit accepts slow shares up to 3, and the fast lag may reach 2 ns. At ss the fit gives 4.86 ns and 0.98 ns with a slow share of 1.51. The same transistor run at ss then agrees with the model within 17.1 % (model rerun alone on the stored run). At ff the lags become 1.0 ns and 0.29 ns with a share of 1.16, and at tt 2.35 ns and 0.24 ns with a share of 1.18. The whole bench then agrees within 4.54 % at tt, 17.24 % at ss and 1.14 % at ff (`signoff sim`, schematic against the fitted model).

The model bench at ss (development run, fitted model) now gives a loop bandwidth of 6.96 MHz (6.44 MHz before), 1.02 dB of peaking (0.54 dB), 53.0 degrees of phase margin, 7.2 % step agreement and a random jitter estimate of 10.24 ps (9.58 ps).
