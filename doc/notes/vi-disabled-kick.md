# Tail start-up kick active while disabled

With en low, Nco pulls vbp to vdd and every tail turns off, so nref falls toward 0 V. The tail start-up detector then released and drove the 16-fin kick device on vbp against the 8-fin pull-up. The kick won. In an operating point of vi and the ring with en low (band 3, vctrl 0.35 V, schematic), vbp settled near 0.4 V, the ring tails and the reference tail conducted again and the bias drew about a milliampere:

| Corner | vi supply current | vbp | nbs | nref |
|---|---|---|---|---|
| tt | 1,108 µA | 0.393 V | 0.511 V | 0.163 V |
| ss | 689 µA | 0.412 V | 0.468 V | 0.114 V |
| ff | 1,558 µA | 0.408 V | 0.533 V | 0.193 V |

The detector pull-up (Nbu1) now has its gate on enb instead of vss, and a 2-fin NMOS (Nboff) holds nbs low while en is low. The same operating point then gives the figures below. The remaining current is the reference core and its start-up pull-up, which en does not turn off.

| Corner | vi supply current | vbp | nbs | nref |
|---|---|---|---|---|
| tt | 59.1 µA | 0.700 V | 0.0 mV | 0.02 mV |
| ss | 59.6 µA | 0.665 V | 0.0 mV | 0.73 mV |
| ff | 67.8 µA | 0.735 V | 0.0 mV | 0.00 mV |

While en is high the gate of Nbu1 is at vss as before, so start-up from a supply ramp is unchanged.

In the whole core (standby testbench, 4 ns after a 0.5 ns supply ramp with en low) vi drew 116 µA before the change and 59 µA after it at tt. That run is too short for nref to fall through the detector's trip point, so it understates the old crowbar. The rest of the core current with en low has its own note.
