# Larger steps in the cycles run

The cycles run holds the whole transistor core at a 2 ps largest step (1.5 ps at ff). At tt nearly every accepted point sits at that limit (22,815 points for 45.5 ns), at 4.1 Newton iterations a point, and the core run takes 432 of the bench's 535 CPU seconds. A shorter warm-up would not shorten the run. The step comes one reference period after the last copied fb edge, which must be the second one because the ring has not settled by the first (0.6 to 0.8 ns after the start), and at tt fb rose at 4.78 ns and was still high when the 6.5 ns warm-up ended. The ten cycles end 1 ns after the tenth reference edge.

To cut the point count, the step was kept short only at the start, with the guard of the settling run (`fellowphase/step_guard.va`) on a grounded pair of inputs, so that its `hold` parameter alone bounds the step until a set time and the `.tran` limit applies after it. Every variant stopped with "timestep too small":

| Step after the hold | Hold | Corner | Stopped at | Node named |
|---|---|---|---|---|
| 3.33 ps (50 a ring cycle) | 2 ps to the end of the warm-up (6.5 ns) | tt | 7.32 ns | fb, refs |
| 3 ps | 2 ps to the end of the warm-up | tt | 7.33 ns | refs |
| 2 ps | 1.5 ps until the copy of fb is cut (11.5 ns) | ff | 12.29 ns | fb |

The tt stops fell about 70 ps after a falling edge of i, where the 2 ps run shows the feedback divider changing state and fb moving by about 1 mV while the reference copies it. The divider in the core therefore needs the short step on every I edge, not only while it wakes from 0 V (design note "Reference switch in the cycles run"), and the bench keeps a uniform 2 ps step with 1.5 ps at ff. These were `signoff sim` runs on the schematic at commit 7e0f659.
