# Guard window of the settling run

At tt the closed run of the settle bench takes 475 of the bench's 621 CPU seconds, for 108,246 accepted points at 3.2 Newton iterations a point. Of those points, 70,440 sit at the 3 ps fine step inside the guard's windows, about 400 ps after every rising and falling edge of ref and fb, and they cover only a fifth of the run. The quiet stretches between windows take about 20,000 points at up to 40 ps.

Three changes to the windows and the coarse step were run at tt with the fit of the bench unchanged:

| Change | Outcome |
|---|---|
| the guard watches copies of ref and fb at 0.15 V that fall over 1.5 ns, with a 40 ps low-pass (a window of about 110 ps after each rising edge), coarse step 100 ps | stopped at 1.36 ns on "timestep too small" at node ref, 235 ps after the first reference edge, on a 29 ps step |
| the guard watches copies of ref and fb at half their rate, so only rising edges open a window, 80 ps low-pass, coarse step 100 ps | stopped at 3.35 ns at node ref, 220 ps after a falling edge, on a 37 ps step, with singular matrices at the drain of the delay chain's gate-load devices (xpfd.nce4) |
| coarse step 100 ps, windows as before | ran, 98,979 points and 351,633 iterations (4 % fewer), closed run 460 CPU s against 475, static_error_ps 0.91 against 0.92, settled_ns 32 as before |

The two stops confirm the design note "Larger steps in the settling run": the delayed sampling clock of the PFD flips its latches 220 to 290 ps after every rising and falling edge, so both edges need the whole window. The larger coarse step saves too little for the change it makes to the static offset, and the bench keeps its settings (3 ps fine step, 2 ps at ff, 40 ps coarse step, 80 ps low-pass). These were `signoff sim` runs on the schematic at commit 7e0f659.
