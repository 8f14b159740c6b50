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

## I/Q spacing under mismatch

The iq testbench (`benches/iq.py`) measures the untrimmed I/Q spacing of the clock path as the core wires it, with a threshold offset of 10 mV one sigma on every device and nothing joined, over 20 fixed seeds (101 to 120) at each corner. vi and the ring drive d2c, div2iq, the feedback divider on i and its held copy on q, the trim cells at code 32 and the output buffers, and each output carries a BUFx12f_ASAP7_75t_R input, 5 fF and its duty detector with the comparator idle. The kit cells carry no offsets. The band and control voltage are the corner's mode 2 lock point of the nominal die, found once on the joined netlist, and every seed runs at that point, so each ring runs at its own frequency. The ring is started from its own operating point by a 10 ps pull of 2 mA on op.

The spacing is taken between the rising edges of clk_q and clk_i in degrees of the measured I period, positive when Q leads by more than 90°. The first two clk_i edges and every edge before 1 ns are skipped, at least three are measured, and a seed's figure is its worst edge. The same edges are measured at the zero crossings of op - on, at ck and ckb, at i and q and at the trim outputs, so the bench also gives each stage's share. A record that is too short is run again to the length that holds the missing edges. One that is not steady within 0.5°, or whose clocks are not at half the ring within 1 %, is run again with 1.6 times the settle and length. A seed whose ring stops, whose clocks do not toggle, or that stays unsteady counts in failed_seeds and has no figure.

| Figure | tt | ss | ff |
|---|---|---|---|
| error_deg (seed) | 17.68 (117) | 19.83 (117) | 30.39 (117) |
| mean | -0.67° | +0.54° | -1.59° |
| one sigma | 7.25° | 7.67° | 11.19° |
| failed_seeds | 0 | 1 (118) | 0 |
| ring share, one sigma | 6.81° | 7.29° | 9.60° |
| d2c share, one sigma | 2.01° | 2.78° | 3.04° |
| div2iq share, one sigma | 0.57° | 0.88° | 0.58° |
| trim share, one sigma | 0.28° | 0.39° | 0.22° |
| outbuf share, one sigma | 0.20° | 0.32° | 0.13° |
| nominal die | -0.18° | -0.10° | -0.12° |
| ring frequency of the seeds that ran | 4.21 to 8.91 GHz | 4.94 to 6.84 GHz | 2.89 to 9.90 GHz |
| lock point | band 6, 0.3239 V | band 6, 0.3826 V | band 3, 0.3599 V |
| CPU time | 699 s | 699 s | 1,203 s |

These are development runs of `make bench NAME=iq` on the schematic. The row (at most 3°) is missed at every corner. The spread comes from the ring, whose differential output op - on has a duty error under mismatch. ck rises at its rising crossing and ckb at its falling one, so each percent of duty error there moves the spacing by 1.8°. Development runs at tt with offsets on one device group at a time put most of it in the ring's input pairs (two 5250-fin instances a side) of stages 1 and 2, about twice the share of the loads on vbl (eight instances a side), and little in the diode loads. On seed 110 the pairs gave -10.7° of the ring's -11.7°, and those of stage 3 alone -0.6°. d2c is the second term, shared about equally between its input pairs and its mirrors, with its tails and inverters under 0.2°. At ss, seed 118 runs its ring at 7.6 GHz with 40 mV of swing at op, and its spacing drifts from -24.7° to -22.3° over the measured edges.

Each seed costs about 32 CPU s at tt and ss and about 44 at ff (2.27 ns at a 2 ps step, 1.5 ps at ff, for about 1,800 devices), and the lock search and the nominal die about 50 s. A ring that runs more than 20 % slower than the nominal die needs a second, longer run, which happened on four seeds at ff, where the seeds spread from 0.48 to 1.65 times the nominal frequency.
