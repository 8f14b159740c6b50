# PFD reset pulse too short at the fast corner

The first cut had three minimum inverters between the reset NAND and the flip-flop clear. At tt the UP and DN pulses at zero phase error were 40 ps wide, which leaves nothing for the fast corner, whose gate delays are about 0.75 of typical. The pulse width is the whole loop from the second flip-flop's output through the NAND, the delay chain and the clear back to that output, and every stage of it scales with the corner by roughly the same factor (ss about 1.35, ff about 0.75 of tt), so the 40 to 80 ps window only fits when the tt width sits near 57 ps.

The chain now has five inverters, the first three with 42 nm channels, and the clear of both slaves is driven by a 2-fin inverter after it. With the pump switches as load the width is about 57 ps at tt, 77 ps at ss and 44 ps at ff. The ss end has the smaller margin, so a heavier load on `qu` or `qd` must be checked against the ss corner first.
