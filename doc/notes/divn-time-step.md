# Divider bench stops on a 5 ps step at ff

To bring the divn bench under its CPU budget, its largest time step was raised from 1 ps to 5 ps. The counts, the recovery figures and the maximum clock were unchanged at tt and ss, but the first recovery run at ff (divide by 8, five dividers) stopped with "timestep too small" at 68.5 ps. The node named was the drain of the first clock driver (`xdrv1`, a kit INVx2 driven straight from the ideal clock source). These runs were development runs of that deck on the schematic netlist of the last CI run.

Each of the following moved the stop later without removing it: Gear integration (0.40 ns), trapezoidal damping with `xmu=0.4` (0.83 ns), a 300 Ω resistor between the source and the driver (0.73 ns, with the driver input named) and a 2 ps step held over the first 2 ns (2.14 ns). Every stop fell 7 to 17 ps after the end of a clock source edge, while the driver output was switching. The cause was not found. The named node was always in the kit inverter with its parasitic network.

A uniform 3 ps step ran the whole bench at tt, ss and ff, but took 297 CPU s at tt and 337 at ss on a loaded machine. The bench now bounds the step with a time-step guard (`fellowphase/step_guard.va`, as in the PFD bench) on the clock source and on the en and div_sel drives. It holds 3 ps over the first 0.5 ns and from each source edge until about 60 ps after it, where the drivers and the divider switch, and lets the step grow to 10 ps in between. A shorter window (about 40 ps, with 10 or 20 ps in between) stopped at every corner just after the window ended, with the divider's own nodes (rst, pre_qb) or the driver named, so the divider is still switching 40 ps after a clock edge.

The counts and the recovery figures are the same as with 1 ps. `clk_to_fb_ps` comes out 0.1 to 0.4 ps higher than with 1 ps, while a uniform 2 ps step moved it by only 0.02 ps at tt, so that figure carries a few tenths of a picosecond of step error.
