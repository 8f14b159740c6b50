# Bench settling of the rate bias

The rate bias settles in about 5 ns at ss, because its filter time constant grows with `rscale` and `cscale`. The first bench measured code 32 after a 6 ns warm-up, so the duty was still rising during the window, code 32 read low and the bench reported a non-monotonic response that the cell does not have.

The testbench now warms up for 10 ns at code 0 and steps through the codes in rising order, with three settling cycles after each code change. The bias is a function of the clock only, so code changes do not disturb it.

The cell that this note describes was replaced to cut its rising delay spread (design note "Rising delay spread of the trim cell"). The new cell settles within a cycle, and the testbench now warms up for three cycles.
