# Feedback divider output-stage dip

The first cut used the plain nine-transistor TSPC flip-flop for the counter bits and for the retiming stage on clk. Its output stage pulls qb down through the clock device and the device on the precharged node b, and at every rising clock edge b is still high for a few picoseconds, including the edges where it is about to fall and qb should stay high. With the two kit INVx1 inputs on fb the divider still counted, but with a single 2-fin inverter as the fb load the retiming node fell to about 0.2 V on every clk edge where it should have stayed high. fb then showed a false rising edge on each of those edges (intervals of 1 and 7 clocks instead of 12 at 4.6 GHz, tt). The counter outputs qb1 and qb2 also dipped through mid-rail on every counter clock, which did not yet miscount but fed a glitch into the next bit's input.

Each output stage now has a third series NMOS that conducts only when qb is meant to fall. It is gated by the inverted stage-1 node (c0_d, c2_d), or by q0 where q0 stays settled for at least one counter clock after the sampling edge. Every high qb now stays above 0.64 V at tt and 4.6 GHz with the single-inverter load, and the clk-to-fb delay with the two INVx1 loads is unchanged at 11.2 ps (tt).
