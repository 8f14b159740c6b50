# PFD testbench operating point at ss and -40 °C

At the ss_cold crossing (ss devices, 0.665 V, -40 °C, R and C +20 %) the pfd testbench stopped before its first time point with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on internal nodes of the PFD latches and the trouble node inside the kit inverter that drives `ref`. The rows pfd_reset_min, pfd_reset_max and pwin_both_sides got no figure there.

This is the problem of the design note "PFD testbench operating point lost at ff", one step further. ss devices at -40 °C leak even less than ff devices at the same temperature, and the 1 TΩ shunt that the testbench puts on every node no longer defines the latch and stack nodes. The circuit is not at fault, because the PFD only needs some defined state at time zero and the warm-up cycles set it.

A 10 GΩ shunt (`.option rshunt=1e10`, the value of the divn and vi_step testbenches, under 70 pA a node) finds the operating point, while 100 GΩ still fails. The pfd testbench was run in a copy of the working tree at acb7573 with only that option changed (schematic):

| Corner | pfd_reset_min | pfd_reset_max | pwin_both_sides | Same corner with 1 TΩ |
|---|---|---|---|---|
| ss, -40 °C | 61.89 ps | 63.31 ps | 0 | no operating point |
| tt | 56.02 ps | 57.43 ps | 0 | 56.02 / 57.43 ps |
| ss | 74.67 ps | 77.36 ps | 0 | 74.88 / 77.34 ps |
| ff | 43.97 ps | 45.01 ps | 0 | 43.96 / 45.02 ps |

Every row is met at the crossing, and the sign-off corners move by at most 0.21 ps. The testbench now uses the 10 GΩ shunt.
