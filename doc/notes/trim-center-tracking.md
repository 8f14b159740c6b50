# Code 32 away from the untrimmed duty

The trimmed stage slows one edge of the clock, so a fixed load on the opposite edge must cancel it at code 32. A first version used an NMOS current-source stage for the fixed load and left code 32 15 % below the input duty. With two identical PMOS stages the offset was still -0.6 % at ss and +1.9 % at ff, because the dumps of the rate capacitor put ±30 mV of ripple on the mirror gate, and the two stages start their slow edges at opposite phases of that ripple.

Both stages are now the same circuit on the same mirror gate. The fixed stage carries a merged copy of the bank at code 32 (16 units on, 15.5 units off, with the switch fins and wire loads of the units they stand for), so transistor and wire capacitance track the bank over corners. The mirror gate is filtered (20 kΩ with 50 fF, and 40 fF on the PMOS gate), which cuts the ripple to about ±5 mV. Code 32 now sits within 0.9 % of the input duty at every corner.

The cell that this note describes was replaced to cut its rising delay spread (design note "Rising delay spread of the trim cell"). Its fixed and trimmed stages are still equal circuits, and code 32 sits within 0.65 % of the input duty at every corner.
