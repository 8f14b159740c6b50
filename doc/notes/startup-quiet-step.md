# Coarse steps in the quiet part of the power-up run

Until the ring starts, the power-up run has nothing that needs a 2 ps step, so a time-step guard now lets the step grow to 10 ps there. Two first versions failed.

With the guard watching only the ring differential and clk_i, and the fine step held for the first 3 ns, the ff run stopped on "timestep too small" at node en at 4.63 ns. The common mode of op and on and the bias node vbp still ring with a period of about 0.12 ns for several nanoseconds after the supply ramp at ff, and the coarse step let that ringing through. Watching op itself did not help while the step was released at 3 ns. The fine step is now held for the first 8 ns, and the ff run then passed its quiet stretch at 10 ps.

With the coarse step allowed until the ring's swing was large enough to detect, the ring started about 2 ns late at tt. The ring grows from the simulator's floor of about 1e-11 V over about 5 ns, and 10 ps steps damp that growth. The coarse step therefore ends a few nanoseconds before the growth begins at each corner (21 ns at tt, 43 ns at ss, 13 ns at ff), and the guard also returns to the fine step as soon as the ring differential exceeds about 0.1 µV.

A fine step of 3 ps from 22 ns stopped at tt on node en between 31.2 and 32.0 ns, as the ring reached its full swing. It did so with Gear and with trapezoidal integration, with 100 fF on en, and with 100 Newton iterations allowed per time point. The ring therefore keeps 2 ps (1.5 ps at ff) while it runs.

The settle times are read against the values at the end of the run, and the bias still creeps at the stop times (vbn moves by 0.2 mV between 70 and 80 ns at tt), so the stop times are unchanged. Cutting the tt run to 70 ns would move startup_ring from 62.30 to 59.79 ns and startup_bias from 59.44 to 57.91 ns.

| Corner | Time points before | Time points after | startup_clk_i before | startup_clk_i after |
|---|---|---|---|---|
| tt | 40,015 | 34,824 | 31.97 ns | 31.81 ns |
| ss | 52,515 | 38,523 | 63.93 ns | 63.71 ns |
| ff | 40,015 | 37,184 | 22.76 ns | 22.51 ns |

The clock start times move by up to 0.25 ns because the ring starts from the simulator's floor, whose size depends on the steps taken before it. The bias and filter rows are unchanged to their printed digits, and startup_ring moves by at most 0.09 ns.
