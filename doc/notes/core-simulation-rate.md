# Closed-loop simulation rate

A 20 ns slice of the whole transistor core at tt, with every block as first cut and a 2 ps largest step, took 420 CPU seconds. That is 21 s per simulated ns, so the 1 µs loop run would need about six hours. BSIM-CMG through OSDI costs about 8 µs per device evaluation here (a 102-device inverter ring took 13.5 s of load time for 16,424 iterations), and the core had about 1,080 devices, most of them repeated instances that the mismatch model asks for.

Devices that share every terminal, model and length are now joined into one device with the summed fin count before the loop runs (`merge_parallel` in fellowphase/spice.py). That is exact without mismatch and brings the core to about 720 devices. A 30 ns slice of the merged core then took 330 CPU seconds (11 s per ns, about three hours for 1 µs), measured while the ring had not started, so the rate with the ring running may be higher. The remaining cost is in blocks with many distinct devices (the PFD with its two window samplers, the pump with its replica, the two duty detectors and trim cells), and in the step count, which the 6 GHz edges hold near 2 ps.
