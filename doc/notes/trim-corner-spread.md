# Trim step spread over corners

The first trim stage charged its load from a PMOS pull-up of fixed size, so the duty step was C·V/I. Over corners the pull-up current of an lvt PMOS changes by a factor of 2.5 from ss to ff, and the bank capacitors follow `cscale` (1.2 at ss, 0.8 at ff), so the step at ss came out about 3.7 times the step at ff. Six bits can hold a step of at most 0.35 % at ss and a range of ±5 % at ff only if that ratio stays below about 2.2, including the unit-to-unit spread of the bank.

The pull-up is now a PMOS current source whose reference is a switched capacitor filled from the rail and emptied into an NMOS diode once every input cycle. The reference current is f·Cs·(vdd - Vgs), so the step goes as C/Cs and no longer depends on `cscale`, and the duty step in percent does not depend on the clock frequency. The largest step at ss (0.294 %, over all 64 codes) is now 1.6 times the mean step at ff (0.188 %).

The cell that this note describes was replaced to cut its rising delay spread (design note "Rising delay spread of the trim cell"). Its step follows the ratio of gate capacitance to driver current, which spreads by about 1.1 from ss to ff, so it needs no rate reference.
