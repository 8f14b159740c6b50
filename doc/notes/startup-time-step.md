# Power-up run stops at a larger time step

The startup testbench runs the whole core with the time step limited to 2 ps, and almost every accepted step is exactly 2 ps, so the run costs about 19 CPU s per simulated nanosecond at tt (development run, 425 s for 22 ns). Larger limits were tried to cut that cost, and every one ended in a time step too small:

| Step limit | Corner | Stopped at | Node |
|---|---|---|---|
| 4 ps from the start, rebuilt trim cell | tt | 1.65 ns | en |
| 4 ps from the start, earlier trim cell | tt | 1.99 ns | en |
| 2 ps to 4 ns, then 4 ps (Verilog-A step bound) | tt | 4.27 ns | en, and ref when it was driven through 200 Ω |
| 2 ps to 4 ns, then 3 ps | ff | 4.05 ns | en |

The same 2 ps to 4 ns and 3 ps schedule finished at tt and ss, but it moved the final ring frequency at tt from 4.960 GHz to 4.996 GHz. Both failing nodes are inputs that a resistor holds at a fixed level, and each failure came within 0.3 ns of a larger step being allowed. The cause was not traced further.

The testbench therefore stays at 2 ps and stops each corner at least 5 ns after its last settling event (28 ns at tt, 46 ns at ss).

At ff even 2 ps is not enough with the present netlists. The run stopped at 10.30 ns (stop time 18 ns) with the rebuilt trim cell and at 7.69 ns (stop time 12 ns) with the earlier trim cell, both times at node en, while the startup testbench finished at ff in the sign-off run at commit 4fdb4cc, before the present changes to the bias block, the ring and the dividers. Because both trim cells fail, the trim cell is not the cause. This is not fixed, and the startup rows have no value at ff until it is.
