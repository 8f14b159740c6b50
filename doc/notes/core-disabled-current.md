# Core current with en low

The standby testbench ramps the supply of the whole core in 0.5 ns with en, bias_fast and pump_en low and every other control at a defined level through 1 kΩ, and reads the supply current between 6 and 8 ns. leakage_ua is the expected off-state current: every fin of the core at the off current per fin of its flavour (one-fin device, gate off, full supply across it, same corner), halved because one of the two networks of a static gate is off. It overstates the leakage of stacked and 42 nm devices, which is why it exceeds the measured current at ss.

The first runs, made 4 ns after the ramp with the tail start-up kick already gated (note "Tail start-up kick active while disabled"), drew 2,404 µA at tt, 1,763 µA at ss and 3,478 µA at ff. A diagnostic copy of the core with a separate supply branch for every block put most of the tt current in the trim cells (884 and 764 µA), the output buffers (126 and 120 µA), d2c (221 µA) and div2iq (115 µA). The ring outputs rest at the same voltage with the tails off (0.143 V at tt), so d2c had no input and ck and ckb both sat near vdd.

With the clock path as it now stands the same testbench gives:

| Corner | idd_en_low_ua | leakage_ua | i | ck, ckb |
|---|---|---|---|---|
| tt | 475 | 42.6 | 0.426 V | 0 V, 0.700 V |
| ss | 397 | 765 | 0.059 V | 0 V, 0.665 V |
| ff | 606 | 2.1 | 0.735 V | 0 V, 0 V |

The bias that en leaves running by design is the reference core in vi (about 60 µA) and the pump bias (about 105 µA at tt). At tt the rest is still well above the expected leakage, and i rests at 0.43 V, so a mid-level node remains in the divider or trim path. The disabled state would be fully defined by a ring output pulled to a rail while en is low.
