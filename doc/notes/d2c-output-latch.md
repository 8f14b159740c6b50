# Converter output latch against the clock overlap

Three ways of keeping ck and ckb from overlapping high inside d2c were tried before the divider was changed instead (development runs at tt unless stated, schematic, d2c and div2iq testbench decks with the converter swapped). None was kept, and d2c is unchanged.

Cross-coupled NOR gates in place of the output inverters (ck = NOR(mid_a, ckb)) made the divider divide at band 0 at 0.20 V and band 2 at 0.32 V at ff, and at band 7 at 0.50 V and bands 0 and 3 at 0.20 V at tt. With the sine sources of the 6 GHz run, though, the raw converter outputs still overlap a little, so the latch is active there and the rising edge of ck is timed by the falling edge of ckb. The falling edges carry the divider's uneven dynamic load, and the I/Q spacing error moved from -0.014° to 0.249° at the latches and from 0.052° to 0.317° at the outputs, over the 0.3° limit. Stronger output devices did not change it (0.252° and 0.306°). The duty of ck fell to 46.7 %.

Raising the trip of the first inverter (two PMOS fins against one NMOS fin) kept the latch idle at full swing and brought the spacing back to 0.007° and 0.063°, but it left a dead zone around the balanced input. The offset sigma rose to 4.92 mV at tt, and at ss one seed gave no ck or ckb trip at all within ±40 mV. A ratio of three to two gave 4.29 mV at tt with the same failure at ss.

A NAND latch in place of the first inverters, with the output inverters kept, drove the latch from internal nodes free of the divider's load. The spacing came to -0.063° and -0.023° and the offset sigma to 3.41 mV. The latch has hysteresis wherever both amplifier outputs sit above its trip, which was 11.9 mV at ss, and at the ring's own levels at ss (0.044 to 0.110 V at 6.96 GHz) ck and ckb missed 65 edges over 34 cycles, with i and q stopped at the top point. Balancing the stack (two fins in each position) still gave 28 missed edges.

The converter's trip sits in a narrow window between its balanced output level and the top of its output swing, and that window moves with the corner, so any latch or gate behind the first stage either adds hysteresis or a dead zone at one corner or another.
