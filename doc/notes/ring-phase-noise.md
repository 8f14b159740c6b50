# Random jitter estimate above the limit

The noise budget of the model bench gives 6.64 ps of random jitter at tt, 9.85 ps at ss and 5.62 ps at ff from 1 to 100 MHz at the I output, against the specification's 4 ps. The figures are estimates from simulated sensitivities and device noise, made by development runs of `benches/model.py` with schematic blocks and the fitted model, and the ff run predates the last change to the vi block. The ring carries 69 to 84 % of the variance and the bias and V-I converter 15 to 29 %. The pump, R2 and the reference are below 3 % together.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 6.64 | 9.85 | 5.62 |
| ring alone, open loop, 1 to 100 MHz (ps) | 7.62 | 11.50 | 6.82 |
| ring phase noise at 1 MHz, at I (dBc/Hz) | -79.8 | -76.2 | -80.7 |
| ring power (mW) | 3.51 | 3.87 | 2.83 |
| ring figure of merit (dB) | 143.8 | 139.9 | 145.7 |
| flicker share of the ring at 1 MHz (%) | 3.3 | 1.3 | 3.4 |

The random jitter line of the architecture's budgets allows 2.5 ps for the ring at a figure of merit of 150 dB with 5 mW, and 1.2 ps for the bias and V-I converter. The ring's estimate is white-noise limited. Its stage outputs swing only between about 0.01 and 0.11 V, and the noise current into each output is 0.3 to 2.1e-21 A²/Hz (tt) from the weak-inversion pair and the two load devices, so the charge swing is small against the noise charge. The measured sensitivity peaks at 3.8 to 5.0e13 rad/C and has a mean of -0.2 to -0.44 times its RMS value over the cycle. The bias and V-I noise referred to `vctrl` falls from 50 nV/√Hz at 1 MHz to 17 nV/√Hz above 10 MHz at tt, and with a Kvco of 7.9 GHz/V it alone gives about 3.5 ps.

Not fixed. The ring needs about 10 dB more figure of merit at ss, which points to a larger swing, more current or less capacitance per unit of swing, and the bias needs lower noise or a smaller Kvco. Each change moves the band plan and the replica loops, so it belongs with the ring and bias blocks.
