# Trim cell silent after power-up at ss

In the whole core at ss, started from a supply ramp, clk_i stayed at 5 mV for the whole 40 ns open-loop run of the loop bench while fb, which the divider takes from the I latch before the trim cell, toggled normally. The I path therefore stops in the trim cell or the output buffer. The trim cell's pull-up current comes from a switched capacitor charged once per input cycle, so it is near zero until that rate reference has built up, and the block bench hides this because it waits 10 ns with the clock already running before it measures. The same power-up at tt and ff gave a running clk_i.

The trim cell was rebuilt to cut its rising delay spread (design note "Rising delay spread of the trim cell"), and the new cell has no rate reference. Every node is driven by static gates from the supply and the input, so the cell passes the first input edge after power-up, and a redesign without a rate reference removes this failure.

The startup testbench now runs the whole core from the supply ramp and checks that clk_i and clk_q toggle rail to rail to the end of the run. The start time of each clock is the first rising edge after which every clock period is within 1 % of twice the ring period around it, counted from the start of the supply ramp (schematic, development runs, vctrl held at the point the bench gives for each corner).

| Corner | clk_i start | clk_q start | Ring start | Bias settled |
|---|---|---|---|---|
| tt | 15.58 ns | 15.48 ns | 18.64 ns | 20.75 ns |
| ss | 23.95 ns | 23.85 ns | 33.83 ns | 34.39 ns |
| ff | no value | no value | no value | no value |

Both clocks run at half the ring frequency well before the ring has settled to within 1 % of its final frequency. At ff the run stops on a time step too small before the ring starts, with this trim cell and with the earlier one (design note "Power-up run stops at a larger time step"), so the clocks are not yet shown to start at ff.
