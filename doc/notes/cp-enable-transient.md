# Pump enable dumps charge onto vctrl

A 300 ns closed run of the whole transistor core at tt was made with the loop bench's deck and functions (band 3, pump code 4, C1 and C3 preset at 0.3946 V, which the open-loop run put within 0.23 mV of 6 GHz, and a 250 ps step applied as pump_en rises). It took 3,782 CPU seconds (12.6 s per ns). Within 1 ns of pump_en rising, vctrl fell from 0.3945 V to 0.387 V, and it reached 0.332 V after 25 ns before the loop pulled it back. The ring slowed by several percent, the phase error grew from 250 ps to 2 ns and slipped one reference cycle near 70 ns, and the loop then recovered: vctrl was back at 0.395 V by 200 ns, and the error decayed slowly on the R2·C1 tail from 291 ps at 200 ns to 220 ps at 331 ns. The direction of every correction was right, and the locked core drew 5.0 mW.

The drop starts as soon as the pump is enabled, before the first up or dn pulse, so the pump's own enable path is the cause (the bias and replica of the sources, or the idle node and its hold capacitor, coming up against vctrl). It is not fixed yet. The pump must come up with no net charge into vctrl (keep its bias alive and steer into the idle node while disabled, for example), and a pump bench must check the charge moved by an enable edge at every corner.
