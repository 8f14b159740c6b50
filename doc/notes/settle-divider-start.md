# Divider fit has no operating point at ff

The settling run fits the feedback divider's delay from a short run of div2iq and divn clocked at 6 GHz. At ff the run stopped before its first time point: gmin and source stepping both failed on nodes inside the TSPC latches, whose dynamic nodes have no DC path while the clock stands still at -40 °C. Holding the divider's state nodes with `.ic`, as its block bench does, did not help with the clocks driven through 200 Ω.

The divider run now powers up from a 0.3 ns supply ramp with `uic`, as the dividers do in the core, and the fit uses only feedback edges after 2 ns. The divider counts from whatever state it wakes in and settles to the ratio within two feedback periods (row divider_recovery), so the ratio check on the later edges still holds.
