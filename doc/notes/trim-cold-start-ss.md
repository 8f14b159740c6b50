# Trim cell silent after power-up at ss

In the whole core at ss, started from a supply ramp, clk_i stayed at 5 mV for the whole 40 ns open-loop run of the loop bench while fb, which the divider takes from the I latch before the trim cell, toggled normally. The I path therefore stops in the trim cell or the output buffer. The trim cell's pull-up current comes from a switched capacitor charged once per input cycle, so it is near zero until that rate reference has built up, and the block bench hides this because it waits 10 ns with the clock already running before it measures. The same power-up at tt and ff gave a running clk_i.

This is not fixed yet. The trim cell needs a start-up path (a small fixed pull-up that the rate reference overrides, for example) and a bench that starts from power-up at every corner. Until then the loop bench fails at ss in its open-loop run.
