# Ring stage gain with a 0.25 V swing

The first ring used pair devices of 64 to 128 fins a side in moderate inversion. It did not oscillate: every output settled at the balanced point. With the load behaving as a resistor that drops the swing at full tail current, the small-signal stage gain is (gm/Id) times Vsw/2, which is only about 1.6 at gm/Id of 13 per volt. A three-stage ring needs a gain of 2 at its 60 degree point, so the loop gain at the oscillation frequency was below one.

The pair now runs in weak inversion (two instances of 3500 fins a side at l=42n), which puts gm/Id near 25 per volt and the stage gain near 3 at every band. The large gate area also sets the node capacitance that brings the ring down to the 3 to 9 GHz range at about 2 mA a stage, and it lowers the pair's flicker noise.
