# Operating point and start of the ring

In bands 0 and 1 the transient operating point failed (gmin and source stepping, then the transient op with "timestep too small") whenever the testbench set both op and on with .ic. A separate singular-matrix warning named an internal node of a load device. The balanced ring is a high-gain loop, and forcing both outputs against a tail current that cannot supply them left Newton without a path. Setting op alone to 0.1 V then converged, but at ss the balanced output level is itself about 0.1 V, so band 0 got no kick, took 2 ns to build up and failed the steady-period check after a 1 ns settle.

The testbench sets only op, to 0.2 V, which is well away from the balanced level at every corner, adds `rshunt=1e10` to the options and allows 1.5 ns before the measurement window. The shunt is 0.1 nA per volt on every node and does not move any result in the fourth digit.
