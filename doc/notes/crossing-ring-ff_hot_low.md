# Ring start at ff and 125 °C with R and C +20 %

The ring rows that carry R and C at +20 % (ring_divide_ff_rc_high, iq_range_low_ff_rc_high, iq_range_high_ff_rc_high and band_overlap_ff_rc_high) keep that point under a crossing, so at ff_hot_low the ring testbench also ran with ff devices at 125 °C, 0.665 V and R and C +20 %. It stopped at band 5, vctrl 0.20 V, because the ring period was not steady over the measurement window, and none of the four rows got a figure. The same testbench at ff_hot_low with the corner's own R and C (-20 %), and at ff_rc_high (-40 °C, 0.735 V), met every ring row.

The ring is weak in every band it reached. The table gives the differential swing between op and on over the last 0.5 ns of each point, in the run with R and C at +20 % and in the run with the corner's own R and C.

| Band | 0.20 V, R and C +20 % | 0.50 V, R and C +20 % | 0.20 V, R and C -20 % | 0.50 V, R and C -20 % |
|---|---|---|---|---|
| 0 | 1 mV, i and q stopped | 100 mV | 163 mV | 202 mV |
| 1 | 13 mV | 121 mV | 175 mV | 212 mV |
| 2 | 42 mV | 137 mV | 183 mV | 223 mV |
| 3 | 80 mV | 156 mV | 194 mV | 237 mV |
| 4 | 102 mV | 172 mV | 203 mV | 250 mV |
| 5 | 123 mV, still growing | not run | 214 mV | 267 mV |

At band 0 the oscillation dies out from its start kick, and at band 5 it is still growing after the 1.5 ns settle, which is what the testbench reported. The point of band 0 at vctrl 0.20 V was run again from the testbench's own deck with one condition changed at a time (ff devices, schematic):

| Temperature | Supply | R and C | Swing | i and q | Ring current | vbn |
|---|---|---|---|---|---|---|
| 125 °C | 0.665 V | +20 % | 1 mV | stopped | 3.42 mA | 0.149 V |
| 125 °C | 0.735 V | +20 % | 3 mV | stopped | 3.44 mA | 0.150 V |
| 25 °C | 0.665 V | +20 % | 265 mV | 1.166 GHz | 3.14 mA | 0.177 V |
| -40 °C | 0.665 V | +20 % | 230 mV | 1.152 GHz | 2.52 mA | 0.194 V |
| 125 °C | 0.665 V | nominal | 83 mV | 1.690 GHz | 4.13 mA | 0.158 V |
| 125 °C | 0.665 V | -20 % | 163 mV | 1.787 GHz | 5.22 mA | 0.169 V |

The supply plays no part. The failure needs fast devices, high temperature and the resistors at their high end together. At 125 °C the swing loop settles vbn, and with it the held load bias vbl, lower than when cold, and the smaller current from vi with R at +20 % takes it down to 0.15 V (0.169 V with R at -20 %, 0.194 V at -40 °C). The load device on vbl then carries little of the stage current, the lvt diode sets the load, and the stage gain falls below what three stages need to oscillate. This is the regime of the design note "Load diode and vbn range", although the split of current between the two load devices was not measured here. Even with nominal resistors the swing at band 0 is only 83 mV at ff and 125 °C.

This is a failure of the ring, not of the testbench, and the point lies inside the specification's ranges. No fix is obvious within the present ring and vi. The swing loop would have to keep vbn high enough for the load device to conduct at ff and 125 °C with R at +20 %, which means a change of the load or of the swing target, and every corner and the mismatch runs would have to be repeated after it.
