# Why steps above 2 ps stop the clock-path runs

Every transient deck that carries the converter or the dividers stops on "timestep too small" when its largest step is raised above 2 ps (1.5 ps at ff). ngspice names an unrelated node each time (band0, en, fb, vdd, xd2c.bias), cuts the step by eight fourteen times to about 5e-24 s, and the run log shows no rejected point before that cascade. The design note "Ring mismatch benches and their time step" showed that neither the band inputs nor the divider power-up cause it.

## Cause

The stop is a NaN in the Newton solution, not a step that is too long for the waveform.

- With `set ngdebug` the log reports "non-convergence, node ... is nan" at every retry of the failing point.
- The stop does not move with the Newton limit. With `itl4` at 3, 20, 40 or 100 the band 0 point and the test decks below stop at the same time, so the NaN appears in the first iterations of the first attempt.
- Tolerances and the solver do not move it either. reltol 1e-2, abstol 1e-6, pivtol 1e-9, pivrel 0.5, gmin 1e-9, rshunt 1e6 or none, KLU, trap and chgtol 1e-10 all stop at the same time.
- A two-inverter chain alone reproduces it: 4 p / 8 n fins driving 8 / 8 fins, input edges of 16 ps, gear, largest step 4 ps, stopped at 276 ps. The same chain runs with 2 or 8 ps steps, with 5 or 10 ps input edges, or with 1 fF on either inverter output (0.15 fF is not enough). The converter alone, driven by a 2.8 GHz differential sine, stops with 2, 4 and 8 ps steps, and runs once its second inverter is taken out.
- The kit's devices give no NaN at any bias that a converged circuit reaches. Twenty thousand random biases of nmos_lvt and pmos_lvt (8 fins) within ±1.5 V on drain and gate and ±0.5 V on the source, and DC sweeps of drain and gate over ±200 V with the source on the bulk, give finite currents. A run of random biases over ±30 V on all four terminals stopped at a point with the bulk more than 15 V from the source. So the NaN comes from an iterate far outside the supply.

ngspice's published source (the OSDI load and the transient and Newton loops of the imr/ngspice repository, read in the stored copy; the build on this machine, ngspice 45, was not read) shows why one bad iterate ends the run. Built-in device models begin each new time point, and each retry of it, from terminal voltages extrapolated from the accepted time points. OSDI devices are always evaluated at the last Newton iterate, and after a non-converged attempt that iterate is still in place. So a NaN at the first attempt is also the starting point of every retry with a shorter step, and each retry fails the same way.

## What was measured against it

These were development runs of the band 0 ring point at 0.20 V (`fellowphase/ring_point.cir`, nominal die, 1.5 ns settle and 3.5 ns window, kick 0.2 V) at commit 3dfb9f2, on the schematic.

| Change | tt | ff |
|---|---|---|
| 2 ps (1.5 ps at ff), as in the benches | 2.7893 GHz, 12.8 CPU s | 3.3687 GHz, 17.1 CPU s |
| 1 ps | 2.7900 GHz, 22.4 CPU s | |
| 2.2, 2.4, 2.6, 2.8 ps | run | stop at 0.29 to 0.42 ns |
| 3.0 ps | stop at 1.72 ns | stop at 1.00 ns |
| 2.0 ps after 1.5 ps through the divider power-up (0.6 ns) | | stop at 2.64 ns |
| chgtol 1e-17 and a 10 ps limit (the truncation test sets the step) | 2.7788 GHz, 17.3 CPU s | 3.3584 GHz, 21.2 CPU s |
| chgtol 1e-18 and a 10 ps limit | 2.7845 GHz, 26.8 CPU s | |
| 1.5 ps while a converter or divider node is between 0.04 and 0.69 V, 3 ps otherwise | | 3.3671 GHz, 2,970 points and 9,975 iterations against 3,345 and 11,009 |
| the same, 4 ps otherwise | | 3.3659 GHz, 2,922 points |
| the same guard on the converter nodes alone, 3 ps otherwise | | stop at 3.55 ns |

At ss the same point ran to its end with 2.8 and with 3.0 ps.

The truncation test never limits the step in these decks, because the default chgtol of 1e-14 C is far above any device charge here (about 1e-17 C). Lowering it brings the NaN stops to an end, but costs more time than the 2 ps limit and moves the frequency by 0.2 to 0.4 %. The guard that holds 1.5 ps on every switching edge removes the stops at ff, but the dividers' latch nodes are in transition for about a quarter of each cycle, so it saves only 11 % of the points and moves the ring by 0.05 %, beyond the printed digits of the range rows.

## What stays

The benches keep their uniform 2 ps step (1.5 ps at ff, `spice.longest_step`), which also holds the frequency within 0.03 % of a 1 ps run. A cheaper time step needs a predictor for OSDI devices in the simulator, or devices whose model has voltage limiting; neither is a setting of the deck.
