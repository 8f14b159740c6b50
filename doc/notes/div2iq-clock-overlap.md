# Divider follows ck when ck and ckb overlap

With div2iq and divn driven by the ring through d2c, as in the core, i and q often run at the ring frequency, or between it and half of it, instead of at half. The ring testbench (8 bands at vctrl 0.20 and 0.50 V, schematic, tuning range as in the note "Band 0 too fast at ff") found this at 5 of 16 points at ss (band 4 and 5 at 0.50 V, band 6 at both ends, band 7 at 0.20 V) and at none at tt and ff, with div2iq as it is after its data input copies and a copy of the divider's clock buffer on q. With the earlier div2iq and a 5 and 4 fin inverter on q, it happened at 15 of 16 points at ff and at 2 of 16 at ss, so the outcome moves with small load changes. The first-cut ring and bias show the same at ss (band 3 at 0.20 V, 3.74 GHz) and at ff (band 0 at 0.20 V, 4.81 GHz), so the fault does not come from the change of tuning range.

The ring's differential swing at the converter input is small, with peaks of 75 to 95 mV in these cases (91 mV at the top of band 7 at tt), so the converter outputs cross slowly. Both ck and ckb then sit above vdd/2 for about 27 ps at each crossing (55 ps per ring cycle at ss in band 3 at 0.20 V and at ff in band 0 at 0.20 V, against 38 ps at ss in band 0, where the divider worked). While both clocks are high, both latches are transparent and the loop through master, slave and the feedback inverter is closed, so the divider toggles once more within the overlap and i follows ck. During the ring start-up, when ck and ckb are both high for a long time, the divider oscillates on its own with a period of about 96 ps.

The div2iq testbench does not see this because its sources are sines from 0.01 to 0.25 V (240 mV differential peak) behind 300 Ω, which is more than twice the ring's own swing. In the core the feedback divider then counts ring cycles rather than I cycles, so the band search and the loop see twice the I frequency.

The divider now holds while both clocks are high. Every pull-up of the master is in series with a PMOS gated by ck, and every pull-up of the slave with one gated by ckb (the data input copies carry the same devices). During an overlap neither latch can charge a node, so neither passes new data. With the ring driving d2c, i and q then ran at half the ring at band 0 at 0.20 V at ff, where they had run at the ring frequency (3.694 GHz, development run of the band search deck with the old and the new divider), and at every ring point of the d2c and div2iq testbenches at tt, ss and ff (band 7 at 0.50 V at every corner, band 7 at 0.20 and 0.35 V at tt, at 0.20 and 0.408 V at ss and at 0.20 V at ff, and in earlier runs of the same testbenches band 0 at 0.20 V at tt and band 3 at 0.20 V at ss). With the old divider, band 7 at 0.20 and 0.35 V at ff had i and q at the ring frequency as well (development run). The I/Q spacing error at 6 GHz became -0.115°, -0.095° and -0.106° at the latches and -0.111°, -0.084° and -0.121° at the outputs (tt, ss, ff, div2iq testbench), and the duty of i and q at 6 GHz fell from 50.3 % to 48.7 % at tt, because the precharge of each latch now waits for the other clock to fall. Each clock carries 14 more PMOS gate fins.

Latches and gates in the converter were tried first and dropped, as the design note "Converter output latch against the clock overlap" describes. Both testbenches now print `divide_errors`, the number of ring points where i or q is not at half the ring, and the ring testbench's `iq_divide_errors` covers every band at both ends of the window.
