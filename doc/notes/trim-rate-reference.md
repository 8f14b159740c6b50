# Rate reference that never emptied

In the first rate reference the capacitor was charged through a PMOS switch whose source sat on the PMOS mirror diode. With only about 0.35 V of gate drive that switch left the capacitor at a tenth of its intended swing, so the reference current was set by the switch resistance and moved with the corner like any transistor current.

The capacitor is now filled from the rail by a PMOS with full gate drive and emptied into the NMOS diode through a 16-fin slvt switch. A 60 fF capacitor on the diode node keeps its voltage, and so the switch drive, steady during each dump, and the capacitor now swings within a few millivolts of the diode voltage at every corner.

The cell that this note describes was replaced to cut its rising delay spread (design note "Rising delay spread of the trim cell"). The new cell has no rate reference.
