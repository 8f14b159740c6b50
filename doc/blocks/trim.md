# Duty trim cell

The trim cell sits between a divider output (I or Q) and its output buffer and moves the duty of the clock by a 6-bit code. The output rise is made by a fixed path and the output fall by a trimmed path, so the switched bank never sits on the rising edge that the I/Q spacing depends on. Each path has a slow stage, an NMOS pull-down into a load of NMOS gate capacitors, and a select gate (z = !(b·yq + a·s)) passes the rising edge of the fixed path and the falling edge of the trimmed path. Output follows input. The block has 40 devices after parallel devices are joined, and 309 as drawn.

| Port | Direction | Function |
|---|---|---|
| in | in | clock from the divider, CMOS, 2.0 to 3.0 GHz, 14 gate fins |
| code0 to code5 | in | trim code, code5 is the MSB, static between duty-loop steps |
| out | out | trimmed clock to the output buffer, same polarity as in |
| vdd, vss | supply | |

## Signal path

| Edge | Path |
|---|---|
| output rise | in rises, a falls, b rises, yp falls slowly (fixed load), yq rises, z falls, out rises |
| output fall | in falls, a rises, ys falls slowly (bank), sb rises, s falls, z rises, out falls |

Both paths have six stages of the same types, and the two slow stages are the same circuit: a 32-fin NMOS switch over a 32-fin NMOS degeneration device (gate at vdd) discharges the node, and a 32-fin PMOS refills it within half a cycle at ss. The fixed stage is driven by b and the trimmed stage by a, and each slow node is read by a slicer of 48 NMOS and 48 PMOS fins. The select gate holds z low through a·s while the input falls and high through its PMOS stack while the input rises, so its output never floats and the cell needs no start-up.

The devices that make the output rise are drawn as repeated 1-fin devices (32 switches and 32 degeneration devices in the fixed stage, 48 of each type in its slicer, 16 in the PMOS of b, 8 in the input NMOS, the select and the output PMOS), so their threshold offsets average. Every device of the trimmed path that moves only the output fall is drawn once with the same fins. Without mismatch the joined netlist is the same circuit.

## Bank

The bank hangs on ys. A unit is a 27-fin NMOS whose gate is ys and whose source and drain are joined on a node that a 4-fin NMOS switch ties to vss. With the switch on, the channel of the unit is inverted through the whole slow fall and the unit adds its gate capacitance. With the switch off, its node floats and the unit adds little. Bit k is 2^k units joined into one capacitor device, one switch and one node carrying one `cwire` a unit. Every code step adds exactly one unit, so the response is monotonic by construction.

The fixed load on yp is 37 units held on, which stand for the 32 on units and the pull of the 31 off units at code 32 at tt. It has no off units, because their floating node would put the leakage of one switch on the rising edge (design note "Floating off units in the fixed trim load").

The bank is gate capacitance and the driver is a full-swing transistor, so the duty range in picoseconds moves by less than 10 % over corners and needs no rate reference. The duty step in percent is therefore proportional to the clock frequency, and at 2.0 GHz the range is two thirds of the 3.0 GHz figure below.

## Results

From benches/trim.py at 3 GHz (schematic, development runs of the final netlist). The input is driven through an 8-fin inverter pair, and the output buffer is the load, each of its outputs carrying 7.3 fF (5 fF and the effective input capacitance of a BUFx12f_ASAP7_75t_R, 2.3 fF at tt from its switching charge). The range is the smaller of the two excursions from code 32, and the step is the largest mean step between the measured codes (0, 16, 31, 32, 33, 48, 63). The delay is from in to out on rising edges at code 32. Its spread comes from 10 seeds with two cells on one input, each device drawing a threshold offset of 10 mV one sigma, on the first rising edge after a cold start, and the I/Q figure is that spread times the square root of 2. The power is that of the cell alone at code 32.

| Corner | range_pct | step_max_pct | monotonic | Code 32 minus input duty | Rising delay | Delay sigma per cell | I/Q delay sigma | Power | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.55 | 0.235 | yes | -0.08 % | 60.8 ps | 0.173 ps | 0.245 ps | 207 µW | 129 s |
| ss | 7.20 | 0.261 | yes | +0.65 % | 73.6 ps | 0.236 ps | 0.334 ps | 173 µW | 141 s |
| ff | 6.23 | 0.216 | yes | -0.49 % | 52.7 ps | 0.142 ps | 0.201 ps | 270 µW | 127 s |

The range of at least 5 % is met with 25 % margin at ff, the step of at most 0.35 % with 25 % margin at ss, and the I/Q delay sigma of at most 0.46 ps with 27 % margin at ss. The cell settles within a cycle of a code change and from a cold start.

The off units of the bank float, and their level drifts with leakage after a code change. This moves only the falling edge, which the duty loop trims.
