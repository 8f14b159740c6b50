# Seeded-transient check of the ring noise estimate

ngspice devices are silent in transient, so the ring's share of the random-jitter budget is an estimate (fellowphase/noise.py). It has two parts. The stage outputs' own device noise reaches the phase through the impulse sensitivity, with each harmonic's noise taken at that harmonic and the six outputs independent. The noise on `vbp`, `vbn` and the segment gates reaches it through the ring's quasi-static frequency sensitivity. `make noise-check` tests both parts against one transient. It injects known white currents into a transient of vi, ring and d2c at the tt lock point, and compares the ring's measured phase spectrum with the spectrum that the estimate's own inputs predict for those currents.

The check is a make target that is run once and recorded. It is not part of CI and has no row in the sign-off configuration.

## Testbench

The deck (benches/noise_check.cir) holds vi, the ring with its stage outputs and segment gates brought out as ports, and d2c with its loads, as in model/isf.cir. vctrl is held at the lock voltage through 1 kΩ, bias_fast is low, en is high and the band bits are driven through 300 Ω. The lock point comes from `tuning.lock_point` as in the model bench. `noise.ring_noise`, `noise.frequency_sensitivity` and `noise.bias_noise` then give the estimate's inputs at that point.

Eight current sources are injected. Each is a sequence of independent Gaussian samples, zero at time zero, with straight lines between samples. This is the waveform of ngspice's `trnoise(NA NT 0 0)`, whose one-sided density is 2·NA²·NT at low frequency with a sinc⁴(f·NT) shape.

| Node | Sample step | One-sided density (A²/Hz) | RMS sample (A) |
|---|---|---|---|
| x1n, x1p, x2n, x2p, op, on (each) | 4 ps | 2.137e-21 | 1.634e-5 |
| vbp | 0.5 ns | 4.848e-20 | 6.963e-6 |
| vbn | 0.5 ns | 2.235e-22 | 4.727e-7 |

The stage sources carry ten times the mean over the bias points of `ring_noise`'s node density at the ring frequency (2.137e-22 A²/Hz). The factor is not needed against the numerical floor, which lies more than 67 dB below the seeded run. At tt the estimate's bias part is about 12 dB above its stage part, and the factor lets the stage sources lead above 500 MHz, where the bias sources' sinc⁴ falls. Each bias source is sized to give the ring half of `bias_noise`'s total frequency noise at 10 MHz (7.87e5 Hz²/Hz), so the two together match it.

ngspice 45 cannot seed `trnoise`. Its samples come from a Gaussian pool that ngspice fills from its process id at start-up, and two runs of a small deck differed with `.option seed`, with `setseed` in the control block and with `set rndseed` in the control block or in .spiceinit. The bench therefore draws the samples from numpy's generator (seed 1), writes them to a file and reads them through the XSPICE `filesource` model, which interpolates linearly between samples. Two runs of a small deck with seed 1 gave identical waves, and seed 2 differed. The bias samples are laid onto the 4 ps grid, which keeps their straight lines exact. `filesource` sets no breakpoints. With steps of 2 ps or less against 4 ps samples, the smoothing between time points lies far above the tenth harmonic of the ring.

## Prediction

The stage part is `noise.node_phase_spectrum` with the measured impulse sensitivity and a node density that is the same at every bias point, equal to the injected density times sinc⁴(f·4 ps). The bias part comes from two `.ac` runs of the same deck at its DC balance point, each with 1 A into `vbp` or `vbn`. The output is `fm`, the sum of `vbp`, `vbn` and the gates weighted by the measured sensitivities (`noise.weighted_sum` and `noise.gate_weights`). The frequency noise is |H|² times the injected density times sinc⁴(f·0.5 ns), and the phase spectrum is that over f². The phase is read once a ring period, so the images of the sum at f + m·f0 for m from -3 to 3 are added.

## Measurement

The rising zero crossings of v(op) - v(on) are taken after a 10 ns settle, over 4000 ring periods. The phase error against a straight line fitted to the crossing times gives one sample a period. `measure.phase_spectrum` takes its first difference through Welch's method (Hann window, segments of 1024 periods, half overlap) and divides the difference's response out again, because a 1/f² spectrum otherwise leaks into the lowest bins. Each band's level is the mean over its bins, both for the measurement and for the prediction at the same frequencies. The same deck with every source at zero amplitude runs for 1600 periods and gives the numerical floor. The longest time step is 2 ps.

With segments of 1024 periods the bins are 5.87 MHz apart, so the lowest band holds only two bins. The scatter column gives the one-sigma spread of the band level of a synthetic random walk of the same length through the same measurement.

## Result

`make noise-check` at tt on the working tree of commit 6b0523e plus the check's own files not yet committed (schematic). Band 6 locks at 0.32130 V. The ring ran at 6.0004 GHz in the tuning point, 6.0080 GHz in the impulse sensitivity run and 6.0074 GHz in the seeded run. The ring alone gave -111.9 GHz/V to `vbp` and -117.0 GHz/V to `vbn`. Levels are L(f) of the ring's own phase in dBc/Hz, not of the I output, and they hold only the injected sources.

| Band (MHz) | Measured | Predicted | Stage part | Bias part | Floor | Difference (dB) | Scatter (dB) |
|---|---|---|---|---|---|---|---|
| 10 to 20 | -84.33 | -84.69 | -88.77 | -86.84 | -182.63 | +0.36 | 1.5 |
| 20 to 50 | -91.55 | -91.99 | -96.12 | -94.11 | -192.31 | +0.43 | 1.3 |
| 50 to 100 | -98.05 | -98.91 | -103.07 | -101.01 | -202.85 | +0.86 | 0.8 |
| 100 to 200 | -105.15 | -105.16 | -109.14 | -107.37 | -195.55 | +0.01 | 0.7 |
| 200 to 500 | -111.98 | -112.57 | -116.00 | -115.20 | -202.44 | +0.59 | 0.4 |
| 500 to 1000 | -120.73 | -120.90 | -122.81 | -125.40 | -188.06 | +0.18 | 0.3 |

Every band agrees within 3 dB. Weighted by the scatter, the measurement lies 0.3 dB (± 0.2 dB) above the prediction, and no band differs by more than 1.5 times its scatter. The floor is at least 67 dB below the seeded run. An earlier run of the same deck with another draw of the samples gave differences from -0.6 to +1.7 dB and about the same weighted mean. This supports the one-sided density convention of the node noise, the harmonic sum over six independent outputs, and the quasi-static frequency sensitivity with the bias transfer up to 1 GHz, at tt.

The two parts are close in every band, because both fall as 1/f² and only the bias sources' sinc⁴ separates them. The bias part leads by 1.9 dB in the lowest band and the stage part by 2.6 dB in the highest. A fit of one scale factor to each part over the six bands gives 0.94 ± 0.23 for the stage part and 1.23 ± 0.26 for the bias part (one sigma, correlation -0.9). The check therefore bounds the sum of the two parts to a few tenths of a dB, but each part alone only to about 1 dB. A part that the estimate puts 3 dB too high or too low (a scale of 0.5 or 2) lies about 2 sigma or more from the fit.

The check does not test the device noise that the estimate reads from `.noise`, because it injects its own currents. It injects white, stationary noise, so the flicker term and the weighting of the node noise over the cycle are not tested either.

## Cost

The run took 1192 CPU s on one thread: 37 s for the lock point, 40 s for the estimate's inputs, 727 s for the seeded run and 387 s for the floor run. The same floor run took 279 s in the earlier run, so CPU figures on this machine vary by up to a third between runs. The seeded run needed about 1.1 CPU s per simulated ns at a 2 ps step. A short development run of the same deck at a 1 ps step needed 2.6 CPU s per ns.

## Result on the held load bias

`make noise-check` at tt on commit cd11132 (schematic), after the ring's loads moved to the held bias `vbl`, the ring to three times its fins and the reference and decoder to quieter devices. The bias sources go into `vbp` and `vbl`. Band 6 locks at 0.32388 V, the ring alone gives -112.0 GHz/V to `vbp` and -117.1 GHz/V to its load bias, and the mean node density at the ring frequency is 6.39e-22 A²/Hz, three times that of the first run because the ring carries three times the current. The bias noise that sizes the bias sources is now 8.84e3 Hz²/Hz at 10 MHz, 89 times below the first run, so the stage part leads every band by 14 dB or more and this run tests it alone.

| Band (MHz) | Measured | Predicted | Stage part | Bias part | Floor | Difference (dB) |
|---|---|---|---|---|---|---|
| 10 to 20 | -90.63 | -93.07 | -93.24 | -107.32 | -181.22 | +2.44 |
| 20 to 50 | -100.29 | -100.47 | -100.58 | -116.29 | -203.75 | +0.18 |
| 50 to 100 | -107.71 | -107.44 | -107.53 | -123.97 | -204.36 | -0.28 |
| 100 to 200 | -112.97 | -113.52 | -113.61 | -130.74 | -206.42 | +0.55 |
| 200 to 500 | -120.34 | -120.40 | -120.47 | -138.66 | -187.11 | +0.07 |
| 500 to 1000 | -127.73 | -127.24 | -127.27 | -148.50 | -197.90 | -0.49 |

Every band agrees within 3 dB, the lowest band by 2.44 dB against a scatter of about 1.5 dB there, and the floor is at least 66.8 dB below. The run took 1104 CPU s.
