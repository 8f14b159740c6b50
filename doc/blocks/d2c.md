# Differential-to-CMOS converter

The converter turns the ring's differential output (op, on in the core) into the rail-to-rail clocks ck and ckb for the divider. It holds two identical converters with their inputs swapped, so ck is high while ip is above in and ckb while in is above ip. Each converter is a PMOS source-coupled pair (24 single-fin copies a side) with an NMOS mirror load (12 slvt copies a side, 2 kΩ degeneration), followed by two inverters. One 1-fin PMOS diode with 20 kΩ to vss (about 12 µA) biases both tails, and each tail is eight single-fin copies of it.

| Port | Direction | Function |
|---|---|---|
| ip, in | in | ring outputs (0.016 to 0.112 V at band 7 and 0.50 V, tt) |
| ck | out | high while ip > in |
| ckb | out | high while in > ip |
| vdd, vss | supply | |

The block has 193 transistors and no enable. The many single-fin copies set the input offset, and the degeneration halves the mirror's share of it.

## Duty and overlap

The mirror pulls its output down quickly and releases it slowly, so the rising edge of ck comes late. The first inverter of each converter has a 1-fin PMOS against a 2-fin NMOS (four copies), and its low trip brings the duty of ck to about 50 % at full swing (design note "d2c duty"). Because ck and ckb come from identical converters, the residual duty error does not move the spacing of their rising edges.

At the ring's own swing (differential peaks of 75 to 95 mV at some points) the outputs cross slowly and ck and ckb overlap high by up to about 27 ps at each crossing. The converter leaves that overlap in place, and div2iq holds both latches while both clocks are high. Latches and gates inside the converter were tried and dropped, because each added hysteresis, a dead zone or an I/Q spacing error at one corner (design note "Converter output latch against the clock overlap").

## Results

From development runs of benches/d2c.py at each corner (schematic). The 6 GHz run uses sines from 0.01 to 0.25 V behind 300 Ω with div2iq and two kit INVx1 inputs on each of i and q as load. The top run counts missed and extra edges over 34 input cycles at 1.1 times the ring frequency of band 7 at vctrl 0.50 V, at the ring's own levels there. The offset is one sigma over ten fixed seeds of 10 mV per device, from DC sweeps of ±40 mV about the common mode. The ring runs drive the converter from the ring itself at band 7 and vctrl 0.50 V and at one more band 7 point (0.35 V at tt, 0.20 V at ss and ff), with div2iq and divn behind it. A lower band costs about 40 CPU s a point, so the lower bands are left to the ring testbench.

| Corner | duty_ck_pct_6p0g | rise_spacing_error_ps_6p0g | delay_ps_6p0g | errors_at_top | offset_sigma_mv | divide_errors | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 49.75 | -0.002 | 20.0 | 0 | 3.46 | 0 | 137 |
| ss | 49.56 | -0.003 | 25.8 | 0 | 4.57 | 0 | 132 |
| ff | 49.81 | -0.001 | 16.0 | 0 | 3.15 | 0 | 135 |

The offset must stay at or below 5 mV.
