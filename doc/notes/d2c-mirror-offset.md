# d2c mirror offset

With 16 single-fin pair devices and 8 to 16 NMOS mirror devices a side, the input-referred offset was 5 to 7 mV one sigma over ten seeds. Shifting every device of one group by 10 mV showed that the mirror contributed about as much as the pair, because at roughly 5 µA a fin both are in weak inversion and have the same gm/Id.

The mirror is now slvt, which leaves room for a 2 kΩ source resistor on each side (about 50 mV drop) without pushing the pair out of saturation. The degeneration halves the mirror's share, and with 24 pair copies and 12 mirror copies a side the pooled offset is 3.2 mV (ff), 3.5 mV (tt) and 4.6 mV (ss) one sigma over ten seeds and both converters. The margin at ss is small, because the pair's gm/Id falls at 125 °C.
