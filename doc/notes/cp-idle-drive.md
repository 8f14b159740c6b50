# Idle node not held while one source pumps

The unity-gain amplifier on the idle node is a pair of 5-transistor amplifiers with 4 µA tails. When both sources are steered to the idle node their currents cancel there and the amplifier has almost nothing to carry. When only UP is steered to `vctrl`, the whole DN current is drawn from the idle node, which is 30 to 80 µA against a 4 µA tail, so in the DC sweep the idle node falls to about 15 mV. DN then restarts from a collapsed drain when it is next switched to `vctrl`, and the extra charge shared onto `vctrl` shows up as a cycle of phase error.

A 200 fF capacitor (scaled by `cscale`) is placed on the idle node. A 250 ps UP-only interval at 33 µA moves it about 40 mV, and the amplifier restores it at about 20 mV/ns, well inside a reference period. This covers the lock condition and the loop testbench's 250 ps step. Longer one-sided pulses during acquisition still drive the node to a rail and cost a few nanoseconds of recovery. A class-AB output stage would remove this and is not built.
