# Model edge resolution and time step

The phase integrator in the Verilog-A oscillator is linear, so nothing in the deck limits the time step below the simulator's default, which is the 0.1 ns print step. An `adc_bridge` only tests its input at accepted time points and posts its event at that point, so every I edge, and with it every feedback edge and pump pulse, came late by up to one step. Run that way, the 250 ps step read 533 ns of settling instead of 65 ns, because the quantization alone moved the error by tens of picoseconds from cycle to cycle.

The largest step is now set in the `tran` line and defaults to 2 ps, which is also the edge resolution. A 1 µs run then costs about 8 s of CPU. At 1 ps it costs 14 s and at 5 ps 3 s, and the settling time moved by one reference cycle (64.8, 64.8 and 60.8 ns). Most of the cost is ngspice's own work for each step, part of it OpenMP overhead in the OSDI load that remains with one thread.

The oscillator now bounds the time step itself (`$bound_step`) so that a time point falls 0.05 ps after every upward crossing of its I output, and the bridge posts each I edge at once whatever the largest step. The reference in `model/` is still sampled by a bridge on a PWL source, so its edges keep the 2 ps largest step as their resolution.
