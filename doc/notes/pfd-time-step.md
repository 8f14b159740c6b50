# PFD bench stops on a coarse step after the operating point

The PFD bench was moved from a uniform 1 ps step to a time-step guard (`fellowphase/step_guard.va`, the settling run's guard with a third step size), which bounds the step at 1 ps for about 150 ps after every edge of ref or fb, at 2 ps up to about 400 ps and at 20 ps in between. The run passed at tt, but at ss it stopped with "timestep too small" at 160 ps, before the first clock edge, on the drain of the ref input inverter. The ff run stopped as well. These were development runs on the schematic netlist of the last CI run.

A 1 ps run at ss showed the cause. The operating point leaves the flip-flops slightly off their rails (`up` at 7 mV), and they settle between 70 and 170 ps, which moves ref and fb by about 0.4 mV. That settling fell on a 20 ps step.

The guard now holds the step at 2 ps over the first nanosecond as well (its `hold` parameter), and the bench passed at tt, ss and ff. The reset widths agree with the 1 ps bench within 0.03 ps at every corner.
