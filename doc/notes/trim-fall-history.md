# Curved code response at ss

At ss the duty step grew from 0.14 % at low codes to 0.26 % at high codes. With a large bank the slow node did not reach the rail within half a cycle, so the following fast edge started from a lower voltage and finished earlier. That shortened the fast edge by an amount that grew with the code and bent the response upwards.

A 4-fin PMOS keeper on each slow node, driven by the slicer output, lifts the node to the rail once the slicer has switched. Every fast edge then starts from vdd. Some curvature remains at ss, where the step grows from about 0.2 % at low codes to 0.27 % at high codes.

The cell that this note describes was replaced to cut its rising delay spread (design note "Rising delay spread of the trim cell"). Its slow nodes are refilled by 32-fin PMOS devices and reach the rail within half a cycle.
