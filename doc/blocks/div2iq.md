# Divide-by-2 quadrature divider

The divider halves the ring clock into the I and Q phases. It is a master-slave pair of TSPC latches, each with an N-clocked first stage (x) and an N-clocked second stage (y). The master is clocked by ckb and drives q from y_m through a 4 × 2-fin inverter, and the slave is clocked by ck and drives i from y_s the same way. The master reads back, an inverted copy of y_s from a side inverter, so i and q carry equal outside loads. A rising ckb moves q and a rising ck moves i, so the I-to-Q spacing is the ck-to-ckb spacing plus the difference of the two latch delays.

| Port | Direction | Function |
|---|---|---|
| ck, ckb | in | ring clock from d2c, CMOS |
| i | out | I clock, ring frequency / 2 |
| q | out | Q clock, a quarter I period after i |
| vdd, vss | supply | |

The block has 92 transistors. Each of ck and ckb sees 12 NMOS fins (the clocked feet of its own latch and of one data input copy) and 14 PMOS fins (the hold devices of the other latch and of the other copy).

## Hold while both clocks are high

The converter outputs cross slowly when the ring swing is small, and ck and ckb can then both sit above vdd/2 for about 27 ps at each crossing. A plain pair of N-clocked latches is transparent on both sides during that time, and the loop through master, slave and side inverter toggles the divider once more, so i follows ck. The design note "Divider follows ck when ck and ckb overlap" gives the cases.

Every pull-up in the master is therefore in series with a PMOS gated by ck, and every pull-up in the slave with a PMOS gated by ckb. While both clocks are high each latch can only discharge a node whose clocked foot is on, and neither x nor y can charge, so neither latch passes new data and both hold. When the clocks do not overlap the hold devices are on through the whole evaluation, and the latch works as a plain TSPC latch, except that the precharge of x waits until the other clock has fallen. That adds one stage to the rising delay of i and q and lowers their duty to about 48.7 % at 6 GHz (tt), which the trim loop absorbs.

## Data input copies

The slave's data input (y_m) and the master's (back) are clocked latch stages, and the side nodes dummy and y_s each drive a copy of the stage that the other drives, clocked by the opposite phase and with its own hold device. Both data nodes then see the same gate and Miller load, and ck and ckb carry the same extra load. The design note "Divide-by-2 data input copies" describes the spacing error that this removes.

## Results

From development runs of benches/div2iq.py at each corner (schematic, no mismatch). The 6 GHz run uses sines from 0.01 to 0.25 V behind 300 Ω through d2c, with the feedback divider on i, its held copy on q, trim cells at mid code, output buffers and clock tree loads. The top run is at 1.1 times the ring frequency of band 7 at vctrl 0.50 V, at the ring's own levels there. The ring runs drive d2c from the ring itself (vi, ring, d2c, div2iq and divn, as in the band search) at band 7 and vctrl 0.50 V, and also at band 7 at 0.20 V at tt and at the 6 GHz lock point (band 7 at 0.408 V) at ss. The d2c testbench runs one more band 7 point at each corner, and the ring testbench runs every band at both ends of the window.

| Corner | latch_spacing_error_deg | output_spacing_error_deg | duty_i_pct_6p0g | test_top_ghz | errors_at_top | ring points | divide_errors | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | -0.115 | -0.111 | 48.68 | 9.41 | 0 | 2 | 0 | 117 |
| ss | -0.095 | -0.084 | 48.89 | 6.96 | 0 | 2 | 0 | 132 |
| ff | -0.106 | -0.121 | 48.59 | 12.53 | 0 | 1 | 0 | 128 |

The spacing rows must stay within ±0.3°, the systematic share of the I/Q budget. A point counts as a divide error when i or q is more than 1 % away from half the ring frequency or does not toggle.
