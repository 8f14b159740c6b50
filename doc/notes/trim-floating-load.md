# Floating off units in the fixed trim load

The first cut of the rebuilt trim cell loaded the fixed stage with a copy of the bank at code 32: 32 gate-capacitor units behind switches held on and 31 behind switches held off, each group joined into one device. A development run at tt that shifted one device group at a time by 10 mV showed the off switch moving the rising delay by 0.49 ps and the joined on capacitor by 0.21 ps, the two largest terms of a 0.63 ps one sigma per cell.

The 31 off units share one node that no device drives. Its level is set by the leakage of the off switch against the channel of the capacitors, so the threshold of that one switch decides how much of the off capacitance the rising edge sees. The same floating nodes made the operating point of a two-cell mismatch deck need gmin stepping (2,200 iterations).

The fixed load now holds on units only. 37 units stand for the 32 on units and the pull of the 31 off units at tt, and each is drawn as its own device, so their draws average. The switches of the 37 units are joined, because their threshold only sets a small series resistance.

The off units of the bank still float. After a 20 ns cold start at code 32 their nodes swing around 0.23 V at tt and 0.18 V at ss, and the level drifts with leakage. This moves only the falling edge, which the duty loop trims, so it is not fixed.
