# Pump table on the fast ring gain

With the ring's load bias held by the 16 µs filter in vi, the model bench at the old pump table (3, 3, 3, 3, 3, 3, 4, 4, with R2 at 3 kΩ and C1 at 160 pF) gave a mode 2 bandwidth of 14.96 MHz at tt and 17.36 MHz at ff, and 20.96 MHz in mode 0 at ff, against the specification's 3 to 10 MHz (development runs, schematic blocks, fitted model).

## Cause

Over the loop's bandwidth the load bias is now frozen, so the ring follows vctrl through vbp alone. The swing loop used to take back more than half of that change within a few ns, and the model bench now measures the ring's change over its 30 ns bias step at 2.27, 1.91 and 2.39 times the static Kvco at tt, ss and ff (bias_gain). The loop gain at crossover rose by the same factor.

## Fix

The codes were divided by about 2.3 at first (1, 1, 1, 1, 1, 1, 2, 2). The pump's two fixed units keep its current at 3 units for code 1, so at ff the bandwidth stayed at 10.3 MHz in mode 2 and 13.1 MHz in mode 0. R2 fell to 1 kΩ, which also lowers its own noise on the larger gain, and the codes rose by three to keep the bandwidth. The peaking at ff then reached 1.70 dB in mode 2 and 1.83 dB in mode 0, so C1 grew from 160 pF to 240 pF, which moves the zero to 0.66 MHz and brings the peaking near 1.1 dB.

The table is one per band for every corner and mode, so each code is set by the fastest corner that uses the band. Band 6 serves mode 2 at both tt and ss, and ss has the lower gain, so mode 2 at ss runs at 5.7 MHz while tt runs at 8.9 MHz. The table is 4, 5, 5, 6, 8, 8, 9, 9, and the figures it gives at every corner are in the README.
