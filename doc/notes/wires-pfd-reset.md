# PFD reset width under doubled wire load

With every local net at 0.3 fF instead of 0.15 fF the PFD's reset pulse grew from 77.34 to 105.38 ps at ss, against at most 80 ps, and at tt from 57.43 to 76.47 ps (doubled wire-load study at acb7573, schematic). At ss the −250 ps case of pwin_both_sides then also read as inside the lock window, because pwin's sampling delay is built the same way.

The reset delay is a chain of five single-fin inverters, three of them with 42 nm channels, chosen so that the chain alone sets about 55 ps at tt. Each of their nodes carries only the next gate and the wire load, so the wire load is a large part of every node's capacitance, and doubling it adds about a third to the delay. The chain has no margin for the wire load that a layout would add.

A delay that holds under layout loads needs its own defined load on each node (a gate of a known fin count, or a MOS capacitor) large against the wire, with the devices resized to keep 55 ps. The chain was not changed, so the row stands in the pending list under the doubled wire load.
