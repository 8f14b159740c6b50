# Lock window flag set at 100 ps

With ten 42 nm inverters in the sampling clock path, each loaded by a 2-fin gate, `pwin` was asserted for a phase error of 100 ps on both sides. The UP pulse sampled on the delayed reference clock ends one reset width and one clock-to-output delay after the feedback edge, so the window edge for a late feedback clock is the clock delay minus about 80 ps, not the clock delay itself. The 91 ps chain therefore gave a window of about 20 ps. The DN side had the same fault, since its 6-stage delay of 56 ps put the early edge near 85 ps.

Each delay stage now drives the gate of a 14-fin 42 nm transistor, which gives about 23 ps a stage without an ideal capacitor, so the delay does not follow `cscale`. Ten stages delay the reference clock by about 245 ps at tt and six stages delay DN by about 135 ps. From these delays the window edges are estimated near 160 ps at tt, 200 ps at ss and 130 ps at ff. The testbench checks only that 100 ps is inside and 250 ps outside on both sides, which holds at all three corners.
