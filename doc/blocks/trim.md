# Duty trim cell

The trim cell sits between a divider output (I or Q) and its output buffer and moves the duty of the clock by a 6-bit code. It has two identical slow-rise stages. Each charges its node through a PMOS current source and a series switch and discharges it through a strong NMOS, so a load on the node delays only the rising edge. The first stage carries a fixed load and delays the rising edge of the output, and the second carries the switched bank and delays the falling edge of the output. The duty therefore rises with the code, and at code 32 the two loads are equal, so the cell leaves the duty as it found it. Output follows input (six inversions). The block has 29 transistors.

| Port | Direction | Function |
|---|---|---|
| in | in | clock from the divider, CMOS, 2.0 to 3.0 GHz; 14 gate fins |
| code0 to code5 | in | trim code, code5 is the MSB; static between duty-loop steps |
| out | out | trimmed clock to the output buffer, same polarity as in |
| vdd, vss | supply | |

## Signal path

The path is: input inverter, first stage (node x), slicer, driver, second stage (node y) and output slicer. The input inverter also switches the rate reference. A 4-fin PMOS keeper on each slow node, driven by its slicer output, lifts the node to the rail after the slicer has switched, so every fast edge starts from vdd whatever the code.

## Bank

The bank hangs on y. Each unit is a capacitor from y to its own node and a 1-fin NMOS switch from that node to vss. A unit whose switch is off is left in series with the small capacitance of its node and adds little load. Bit 0 is one half unit (0.5 fF), and bit k is 2^(k-1) units of 1 fF, so every bit is made of whole units with their own wire load, and the wire load of the units that turn off at a carry equals that of the units that turn on. All bank capacitors are scaled by `cscale`.

In the netlist the units of one bit are merged into one capacitor, one switch with one fin a unit, and one node carrying one `cwire` a unit. Without mismatch this is exactly the same circuit, and it cuts the cell from 55 to 29 transistors and its simulation cost by about 40 %. The switch threshold only sets the on-resistance of a unit, so merging its mismatch draw does not matter.

| Bit | Units | Capacitance (nominal) |
|---|---|---|
| code0 | one half unit | 0.5 fF |
| code1 | 1 | 1 fF |
| code2 | 2 | 2 fF |
| code3 | 4 | 4 fF |
| code4 | 8 | 8 fF |
| code5 | 16 | 16 fF |

The fixed load on x is a merged copy of the bank at code 32. It has 16 fF through a 16-fin switch held on and 15.5 fF through a 16-fin switch held off, with 16 wire loads on each merged node, so that the transistor and wire capacitance of the two nodes track over corners.

## Rate reference

The pull-up current of both stages is mirrored from a switched-capacitor reference. A 16 fF capacitor is filled from the rail while the input is high and emptied into an NMOS diode while it is low, so the diode carries f·Cs·(vdd - Vgs), about 19 µA at 3 GHz. The diode voltage is filtered (60 fF on the diode, then 20 kΩ into 50 fF) and copied into a PMOS diode with 40 fF to vdd whose gate drives the two 32-fin sources, a gain of 8. Because the step goes as the bank capacitance over Cs and the charging current is proportional to the clock rate, the duty step in percent depends neither on `cscale` nor on the clock frequency. The bias settles about 5 ns after the clock starts (ss), and the cell draws no bias current while the clock is stopped.

## Results

From benches/trim.py with a 3 GHz clock driven through an 8-fin inverter and the output buffer (loaded by a BUFx12f_ASAP7_75t_R and 5 fF on each output) as the load. The range is the smaller of the two excursions from code 32, and the step is the largest mean step between the measured codes (0, 16, 31, 32, 33, 48, 63). The power is that of the cell alone at code 32. Each corner simulates 25.3 ns, and the CPU time includes the output buffer and its loads. The cell alone costs about 0.7 s per ns at tt.

| Corner | range_pct | step_max_pct | monotonic | Code 32 minus input duty | Power | CPU time |
|---|---|---|---|---|---|---|
| tt | 6.32 | 0.207 | yes | -0.46 % | 110 µW | 2.8 s per ns |
| ss | 7.35 | 0.270 | yes | -0.63 % | 106 µW | 2.2 s per ns |
| ff | 5.82 | 0.206 | yes | -0.32 % | 111 µW | 2.3 s per ns |

The range of at least ±5 % is met at ff and the step of at most 0.35 % is met at ss. Every carry turns on exactly as many unit wire loads as it turns off and adds half a unit of bank capacitance, so the response is monotonic by construction.

Because the bench takes mean steps between sparse codes, it reads the largest step low. A run over all 64 codes at ss (`TRIM_ALL_CODES=1`, 158 ns, 480 s of CPU time before the bank units were merged) found every step positive, from 0.151 % (code 1 to 2) to 0.294 % (code 61 to 62), so the response is monotonic and the step limit is met with 16 % margin. The mean step grows from about 0.2 % at low codes to 0.27 % at high codes.

With a 2 GHz clock the same bench gives a range of 6.75 % and a largest step of 0.221 % at ss, and 6.10 % and 0.220 % at ff, with 74 µW and 75 µW.
