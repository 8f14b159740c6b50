# Feedback divider load on the I clock

The core hung the feedback divider's clock input (18 gate fins) on i only. In the div2iq testbench with the real divider on i at divide by 12, the loads were balanced in three ways, and the I-to-Q spacing error was read at the latch outputs (i, q) and after the trim cells and output buffers (clk_i, clk_q). All runs are from the schematic at 6 GHz without mismatch, over 12 I cycles after the first 1 to 1.5 ns (development runs of benches/div2iq.py and its deck).

| q load | Corner | Latch spacing error | Output spacing error |
|---|---|---|---|
| second divider held in reset | tt | 0.74 to 1.04° | 1.04 to 1.54° |
| second divider running | tt | 0.16 to 0.36° | 0.12 to 0.53° |
| second divider running | ss | -0.04 to 0.63° | -0.23 to 0.99° |

A divider held in reset loads its clock less than a running one, because its internal nodes stand still and the clocked devices see no Miller swing, so I was about 0.8 ps late. A running copy balanced the mean, but the gate load of the TSPC input devices depends on the state of the divider, and the I edge moved with the prescaler state from one cycle to the next (0.08° and 0.5° in alternate cycles at ss). The two dividers count in unrelated phases, so a copy cannot cancel that pattern.

The divider now has a clock input buffer of two inverters (2P/2N, then 6P/4N into the 18 clocked gate fins), so the divider state never reaches i, and the copy on q in the core is held in reset. At ss the latch spacing error is 0.175 to 0.185° with the held copy and the same with a running copy, and the cycle-to-cycle pattern is below 0.01°. The held copy draws 2.6 µW at tt with q at 3 GHz, almost all of it in its input buffer, against 6.4 µW for a running copy, and the buffer adds the same 2.6 µW to the real divider. The buffer adds its delay (about 10 ps) to the path from i to fb, which the loop absorbs.

The remaining error (0.18° at the latches and 0.32° at the outputs at ss) belonged to the divide-by-2 itself and is treated in the design note "Divide-by-2 data input copies".
