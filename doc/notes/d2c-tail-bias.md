# d2c tail bias

The first cut tied the gate of each PMOS tail to vss, because the block has no bias port. The tail then sat at about 0.2 V source-drain with 0.7 V of gate drive, deep in triode, and behaved as a resistor. The common source followed the inputs, the pair gain at the balanced point fell to about 1, and the converter output did not reach the inverter trip inside a 40 mV input sweep.

Each tail is now eight single-fin copies of a one-fin PMOS diode whose current is set by a 20 kΩ resistor to vss (about 12 µA). The tails run in saturation, and because the bias current and the mirror degeneration use resistors of the one kind, the mirror levels do not move with the resistor corner.
