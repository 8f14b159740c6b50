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

## Duty after trim

The duty testbench (benches/duty.py) checks the duty of clk_i and clk_q after the duty loops, with every device drawing a threshold offset of 10 mV one sigma, over seeds 401 to 420 at each corner. Its deck (benches/duty.cir) holds the output half of the core as the core connects it: div2iq clocked at 6 GHz by complementary sources with 20 ps edges behind 200 Ω, the feedback divider on i and its copy held in reset on q, both trim cells, both output buffers, each output loaded by a BUFx12f_ASAP7_75t_R input and 5 fF, and both duty detectors with their averages started at vdd/2. No device is joined. Each seed takes four steps.

1. One transient steps both codes through 0, 16, 32, 48 and 63, one I cycle a code, and gives for each output the duty and the difference of the mean levels of the output and its complement, which is the level that the detector's averages settle to. Each code is set on the divider clock edge that starts its cycle. The codes rise, so a bank bit is switched off only once (bit 4 at code 32), because a unit that has just been switched off floats and reads up to 0.08 % high in its first cycle at ss. Between the measured codes the duty and the detector level are interpolated linearly.
2. Both detectors decide on settled averages (benches/duty_decision.cir), and a bisection over ±48 mV in seven steps finds the differential level at which each one flips in each chop phase, to 0.75 mV (about 0.05 % of duty). The detectors are the first instances in both decks, so they draw the same offsets in both, which the testbench checks.
3. fellowphase/dutyloop.py steps the counter of each output as fp_duty does, with the start code, first step, time-out and decision interval read from rtl/fp_pkg.sv, on decisions that compare the interpolated detector level at the code with the flip level of the chop phase.
4. A second transient at the two final codes gives the duty at clk_i and clk_q. error_pct is the largest |duty - 50 %| over both outputs and all seeds.

The range is the smaller excursion from code 32 to either end and the step is the largest mean step between the measured codes, each the worst over outputs and seeds. The lagged figures come from the same loop when each decision sees the averages DUTY_WAIT - 1 reference cycles (31, or 124 ns) after the code change, as the logic times its decisions, instead of settled. The averaging ladders are stepped exactly on the interpolated levels, and the duty at a lagged code is the confirmed duty moved along the swept curve, without a transient of its own.

From development runs of benches/duty.py (schematic, 20 seeds a corner). The duty columns are confirmed on transistors at the final codes. The flip level columns are the worst over detectors, in duty, for one chop phase and for the mean of the two.

| Corner | error_pct | Worst duty | RMS error | Untrimmed error | Flip level, one phase | Flip level, mean | range_pct | step_max_pct | failed_seeds | lagged_error_pct | lagged_code_moves | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.296 | 49.70 % | 0.136 % | 1.75 % | -2.76 % | -0.34 % | 6.06 | 0.242 | 0 | 0.296 | 2 of 40 | 690 s |
| ss | 0.472 | 49.53 % | 0.201 % | 1.48 % | -3.07 % | -0.44 % | 6.63 | 0.266 | 0 | 0.472 | 2 of 40 | 669 s |
| ff | 0.336 | 49.66 % | 0.137 % | 1.71 % | -2.45 % | -0.27 % | 5.79 | 0.227 | 0 | 0.336 | 0 of 40 | 755 s |

Every loop converges at every corner, and the worst duty after trim is 0.47 % from 50 % at ss, against the limit of 1.5 %. The trimmed duty sits about 0.15 % low on average, because the mean of the two flip levels lies below 50 % on almost every detector. Part of this comes from the clocks, whose mean levels are equal at a duty 0.18 % below 50 % on average at tt and 0.58 % below at ss, from the skew of the complement in the output buffer. The rest is a systematic offset of the detector that chopping does not remove, about -0.02 % at tt, +0.37 % at ss and -0.15 % at ff, with 0.06 % rms from seed to seed. The range holds at least 5.8 % each way from code 32 and the step at most 0.27 %, with every seed monotonic.

The loop ends a phase on the far side of the crossing as seen from code 32, so with no offset it can end one code from the code nearest 50 %. With the averages sampled 124 ns after each code change, the loop ends on another code in at most 2 of the 40 loops at a corner, one code away, and the worst duty does not change. At half that interval the averages would still trail the first steps of 8 by about four codes at ss, and a flip level above code 52 would be passed on the way up.

A seed costs about 35 CPU s at tt: 24 s for the sweep, 10 s for the confirming transient (most of it the 0.65 ns that the dividers need after power-up) and 5 s for the 14 decisions. Twenty seeds cost 670 to 760 CPU s a corner. When a divider powers up in the other phase (seed 411 at ff), the sweep is run again a ck period later.

The closed loop on transistors is `make duty-loop CORNER=tt`, or `SEEDS=401` for one seed (benches/duty_loop.py). It uses the same decks and seeds, so each seed is the same die as in the testbench. Both loops step together on one chop, as the logic runs them. Every code that a loop visits is run on transistors at a held code for one cycle after the warm-up, and each decision is a clocked decision of the transistor detectors whose averages are set to the levels that the ideal averaging ladders reach DUTY_WAIT - 1 reference cycles after the code change. The ladders are stepped exactly between runs from the measured mean levels, so only the ripple of the averages and the charge that each decision kicks back into them are left out. Seed 401 at tt took 17 decisions, 9 transient runs and 90 CPU s, and ended on the testbench's codes (36 and 36) with the same duty. The 20 seeds take about 30 to 40 CPU minutes a corner.
