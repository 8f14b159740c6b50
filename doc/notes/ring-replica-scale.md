# Replica scale

The swing replica is a quarter of one stage side, so its pair, diode, vbn device and tail each have a quarter of the fins of the ring's devices on one side. In one revision the replica load was made a quarter of a single instance (35 fins) rather than a quarter of the two instances (70 fins). The replica then needed a higher vbn for the same swing, the ring outputs settled at 34 mV on both sides and the ring never started.

The replica sizes are now derived from the total fins of one side (pair 1750, load 70 and 70, tail legs of 2 fins against 8). Any change to the stage must be carried into the replica at the same ratio.
