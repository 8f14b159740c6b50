# Rising delay spread of the trim cell

The design review (RV1) measured 7.3 ps one sigma of rising delay per trim cell at tt, 3 GHz and code 32, with 10 mV of threshold offset per device, against 0.33 ps that the I/Q budget leaves to one cell. In that cell the rising output edge was made by a current-starved stage about 88 ps long. The stage current came through single mirror devices, and a 4-fin slicer read the slow node, so one device offset moved the current by a few percent of a long edge and one slicer offset moved the trip point along a slope of a few millivolts per picosecond.

The cell was rebuilt around two equal stages that discharge a gate-capacitor load through a full-swing NMOS. The fixed stage makes the output rise and the trimmed stage makes it fall, and a select gate passes each edge from its own stage, so the bank never sits on the rising path. Every device that sets the rising edge is drawn as repeated 1-fin devices (32 switch and 32 degeneration devices in the fixed stage, 48 of each type in its slicer, 6 to 16 in each logic stage), so their draws average. The fixed stage's driver sees the full supply on its gate instead of a starved bias, and the whole cell's rising delay is 61 ps at tt.

A development run at tt that shifted each device group by 10 mV in an intermediate cut (32 slicer devices of each type, 8 buffer devices) gave the largest terms as the fixed-stage switches (0.11 ps), the buffer before the fixed stage (0.07 ps), the slicer PMOS (0.07 ps) and the input inverter (0.07 ps), 0.21 ps in total. The present cell gives the figures below (trim testbench, 10 seeds with two cells each, schematic, development runs of the final netlist). The I/Q figure is the one-sigma spread of one cell times the square root of 2.

| Corner | Rising delay | One sigma per cell | I/Q difference, one sigma |
|---|---|---|---|
| tt | 60.8 ps | 0.173 ps | 0.245 ps |
| ss | 73.6 ps | 0.236 ps | 0.334 ps |
| ff | 52.7 ps | 0.142 ps | 0.201 ps |

The spread is largest at ss, where the delay is longest and the overdrive lowest. The cell now draws about 173 to 270 µW at code 32 against 110 µW before, because both slow nodes carry a gate-capacitor load of tens of femtofarads.
