# FELLOWPHASE datasheet

FELLOWPHASE is a quadrature core-clock generator for a many-core accelerator. It is an integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK that takes a 250 MHz reference and delivers I and Q clocks at 2.0, 2.5 or 3.0 GHz, with 50 % duty, to a two-phase datapath. It works at 0.7 V ±5 % from -40 to 125 °C.

A three-state PFD drives a charge pump whose idle node is held at vctrl by a unity-gain amplifier. The pump charges a filter of R2 in series with C1 and a C3 shunt. An NMOS source follower turns vctrl into a current, and a replica bias copies that current into the tails of a three-stage differential ring of PMOS source-coupled pairs with symmetric loads. The replica holds the ring's swing and current against supply steps and device mismatch. The ring runs at twice the output frequency in one of eight current bands. Two differential-to-CMOS converters (d2c) square it into ck and ckb, a master-slave divider by two gives I and Q, and a trim cell and a buffer on each output set its duty. The I clock is divided by 8, 10 or 12 back to the PFD.

Logic clocked by the reference (`fp_ctrl`) starts the core, picks the band by counting the feedback clock, detects lock and runs one duty loop on each output. Each duty detector is an RC average of the output and its complement, read by a clocked comparator that chops its inputs.

```
 ref ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────┐ vbp,vbn ┌─────────────┐ ck,ckb ┌─────┐ i,q ┌───────────┐
       │ PFD ├──────►│ pump+UGA ├──┬───►│ V-I + replica├────────►│ ring 3 x dif├──►D2C─►│ ÷2  ├────►│ trim+buf  ├──► clk_i, clk_q
 fb ──►└──┬──┘       └────▲─────┘  │    └──────▲───────┘         └─────────────┘        │ I/Q │     └─────┬─────┘
  ▲       │ pwin     icp  │      R2,C1,C3      │ band                                   └──┬──┘           │ i,ib / q,qb
  │       ▼               │                    │                                           │ i            ▼
  └──────────────────── ÷8/10/12 ◄──────────────────────────────────────────────────────────┘      RC average + chopped comparator
                       div_sel   logic: sequencer, band search, lock detect, registers, duty loops ◄──── dcmp_i, dcmp_q
```

The design is pre-layout and no analog block is drawn. Every figure comes from the schematic (the transistor netlists under `circuits/`, ideal R and C scaled by the corner, 0.15 fF on every local net, no mismatch unless stated), from the behavioural loop model fitted to those blocks at the same corner, or from both, and every table names its run. The model is shipped with this datasheet. It consists of the Verilog-A oscillator `model/vco.va`, the Python loop model `fellowphase/loopmodel.py` and its bench `benches/model.py` (see "Running the model").

## Modes

| Mode (CTRL[1:0]) | I and Q | Ring | Feedback divider (div_sel) | Total ratio | Lock band at tt, ss, ff | Pump code at tt, ss, ff |
|---|---|---|---|---|---|---|
| 0 | 2.0 GHz | 4.0 GHz | 8 | 16 | 1, 1, 0 | 5, 5, 4 |
| 1 | 2.5 GHz | 5.0 GHz | 10 | 20 | 3, 4, 1 | 6, 8, 5 |
| 2 | 3.0 GHz | 6.0 GHz | 12 | 24 | 6, 6, 3 | 9, 9, 6 |

The lock band is the band in which the model bench's lock search found the mode's ring frequency, in the clean-clone sign-off run at cd11132 (schematic ring points). The settle bench found the same mode 2 bands in the sign-off run at dc3e59a. The logic's own search picks the band whose count at the mid tap is nearest the target, and in the model's cold start in mode 2 it chose bands 5, 7 and 3 at tt, ss and ff (see "Start-up"). Over the corners mode 2 therefore uses bands 3 to 7. Mode 3 is refused by the register block.

Every bench and the logic take the pump code of a band from one table, the reset value of the ICP registers. The pump carries two fixed units besides the code, so code c gives c + 2 units of vref over the pump resistor.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Ring tail legs | 24 | 27 | 30 | 34 | 38 | 43 | 48 | 54 |
| Pump code (reset) | 4 | 5 | 5 | 6 | 8 | 8 | 9 | 9 |
| Pump units | 6 | 7 | 7 | 8 | 10 | 10 | 11 | 11 |

![Tuning curves at tt](plots/tuning_curves_tt.png)

The tuning curves join the two ends of each band, at vctrl 0.20 and 0.50 V.

## Supplies and conditions

| Quantity | Value |
|---|---|
| supply (vdd) | 0.70 V ±5 % |
| temperature | -40 to 125 °C |
| reference | 250 MHz (the benches drive it through 200 Ω with 20 ps edges) |
| output load | each of clk_i and clk_q drives a BUFx12f_ASAP7_75t_R input plus 5 fF |
| control window of vctrl | 0.20 to 0.50 V |
| loop filter at tt | R2 1 kΩ, C1 240 pF, C3 4 pF, all scaled by the corner |
| wire load | 0.15 fF on every local net |
| mismatch | threshold offset of 10 mV one sigma per device |

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | nominal |
| ss | SS | 0.665 V | 125 °C | +20 % |
| ff | FF | 0.735 V | -40 °C | -20 % |

The whole core draws 10.76 mW at tt in lock, and 510.8, 408.5 and 630.1 µA from the supply with en low at tt, ss and ff (clean-clone sign-off run at dc3e59a, schematic, rows power and standby_current).

## Ports of the core

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference |
| en | in | enables bias and ring, and releases the feedback divider from reset |
| bias_fast | in | while the bias settles after en or a band change, shorts the I_fix filter's resistor and the load-bias hold's resistor (the latter for about 300 ns more after it falls), and runs the swing amplifier at sixteen times its current |
| band[2:0] | in | ring band |
| icp[3:0] | in | pump current code, (code + 2) units of vref over the pump resistor, from the ICP register of the selected band |
| div_sel[1:0] | in | 0 selects ÷8, 1 selects ÷10, 2 or 3 selects ÷12 |
| pre, pre_sel[1:0] | in | pre connects C1 to a tap of 0.20, 0.35 or 0.50 V (0.286, 0.500 and 0.714 of vdd) and turns the pump off |
| pump_en | in | pump enable |
| trim_i[5:0], trim_q[5:0] | in | duty trim codes, a higher code gives a higher duty |
| cmp_clk, chop | in | duty comparator clock and chopping phase |
| clk_i, clk_q | out | I and Q clocks, Q a quarter period ahead of I |
| fb | out | feedback clock |
| pwin | out | high when the last reference edge's phase error was outside about ±150 ps |
| dcmp_i, dcmp_q | out | duty comparator decisions, high when the output's duty is above 50 % |
| vctrl | out | control voltage, for observation |

The pre_sel codes select the taps in order, and codes 2 and 3 both select 0.50 V. The taps are fractions of vdd, so a 1 % supply change moves them by 2, 3.5 and 5 mV.

## Logic

The logic under `rtl/` is synthesisable SystemVerilog. It runs on the reference clock, except a 4-bit Gray counter clocked by fb, which is sampled on the falling edge of the reference through a two-flop synchroniser. Its top, `fp_ctrl`, drives every control port of the core and reads fb, pwin, dcmp_i and dcmp_q. The core's controls leave it through one register stage, so no decode glitch reaches the analog blocks. Yosys synthesised it at commit bad150e, whose logic is unchanged since, to about 1,850 generic cells with 329 flip-flops and no latches.

| Module | Function |
|---|---|
| `fp_ctrl` | top with the reset synchroniser, the blocks below and the register stage on the core's controls |
| `fp_regs` | register block and bus, sticky lost and wr_err, restart on a write to CTRL |
| `fp_seq` | sequencer through bias, band search, wait for lock with a time-out, duty trim, ready, fail and relock |
| `fp_band` | band search at the mid tap, the confirming count of the neighbouring band, the count at the window edge for band 0 or 7, and the preset tap |
| `fp_lock` | lock and loss of lock from pwin and the feedback count |
| `fp_duty` | the two duty loops, cmp_clk and chop |
| `fp_fbcount` | Gray counter on fb and its synchroniser |
| `fp_cosim` | the top with one input and one output vector, for ngspice's d_cosim |

Besides the core's control ports, `fp_ctrl` has these ports.

| Port | Dir | Function |
|---|---|---|
| clk | in | the 250 MHz reference |
| rst_n | in | asynchronous reset, active low, released through two flip-flops |
| bus_en, bus_we | in | register access strobe (one cycle) and write enable |
| bus_addr[3:0], bus_wdata[15:0] | in | register address and write data |
| bus_rdata[15:0] | out | read data, valid the cycle after the strobe |
| bus_err | out | high for one cycle after an access to an unknown address or a write with a field out of range |
| locked, lost, cal_fail, duty_fail, ready, state[3:0] | out | status (see "Status outputs") |

## Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | CTRL | [1:0] mode, [2] start, [3] band_ovr_en, [6:4] band_ovr, [7] trim_ovr_en, [8] relock_en | 0x0106 (mode 2, start, relock_en) |
| 0x1 | STATUS | [3:0] state, [4] locked, [5] lost (write 1 to clear), [6] cal_fail, [7] duty_fail, [10:8] band, [11] wr_err (write 1 to clear) | 0x0400 (band 4, every stored bit 0) |
| 0x2 | ICP_LO | pump code of band 0 in [3:0] up to band 3 in [15:12] | 0x6554 |
| 0x3 | ICP_HI | pump code of band 4 in [3:0] up to band 7 in [15:12] | 0x9988 |
| 0x4 | TRIM | [5:0] trim_i, [11:6] trim_q, start or override codes on write, live codes on read | 0x0820 (32, 32) |
| 0x5 | COUNT | [7:0] the last feedback count of the band search | 0x0000 |

A write to an unknown address (0x6 to 0xF) or to CTRL with mode 3 changes nothing, raises bus_err and sets wr_err. Reads of unknown addresses return 0. A write to CTRL that is accepted restarts the sequence when start is 1 and stops the core when it is 0. Because start resets to 1, the sequence runs by itself after reset in mode 2. The reset values of ICP_LO and ICP_HI are the one pump table of the package (`rtl/fp_pkg.sv`), which every bench also reads.

With band_ovr_en set, the search is skipped and band_ovr is counted once at the mid tap to pick the preset tap. With trim_ovr_en set, the duty loops do not run and the codes written to TRIM drive the trim cells.

## Status outputs

| Output | STATUS bit | Meaning |
|---|---|---|
| state[3:0] | [3:0] | sequencer state, coded as in the start-up table |
| locked | [4] | lock claimed, cleared on a loss of lock |
| lost | [5] | sticky, set on a loss of lock |
| cal_fail | [6] | the target lies beyond the reach of band 0 or band 7, or no lock came within 1024 cycles of WAIT_LOCK |
| duty_fail | [7] | a duty loop ran past code 0 or 63, or took more than 64 decisions in one chop phase |
| band | [10:8] | band in use |
| wr_err | [11] | sticky, set by a refused write |
| ready | none | high in READY, locked and trimmed |
| bus_err | none | one cycle after a refused access |

lost and wr_err are cleared by writing 1 to their bits of STATUS, and an event in the same cycle wins over the clear. cal_fail leaves the sequencer in FAIL with the pump off and the preset at the mid tap until CTRL is written. duty_fail does not stop the sequence. The loop that failed keeps its code at the limit and READY is still reached (logic bench case trim_limit). When relock_en is 0, a loss of lock leaves the sequencer in TRIM or READY, so ready stays high while locked is low until lock is claimed again.

## Start-up

After reset release CTRL holds mode 2 with start and relock_en set, so the sequence below runs without a bus access.

| State | Code | Outputs | Length |
|---|---|---|---|
| IDLE | 0 | en low, pump off, preset off | until start |
| BIAS | 1 | en, bias_fast, preset at the mid tap | 288 cycles (1.15 µs) |
| SEARCH | 2 | preset at the mid tap, one step per count with bias_fast for 16 cycles, 16 cycles without it, fb counted over 64 | 97 cycles a count, at most four counts |
| EDGE | 3 | band 0 at the 0.20 V tap or band 7 at the 0.50 V tap, counted once more after 224 cycles on the new tap | 305 cycles, only for band 0 or 7 |
| WAIT_LOCK | 4 | loop closed from the chosen tap, duty loops running; the edge error first decays with R2·C1 while C1 moves from the tap to the lock voltage | until locked, 1024 cycles at most |
| TRIM | 5 | locked, duty loops still running | until both loops are done |
| READY | 6 | locked and trimmed | |
| FAIL | 7 | cal_fail, preset at the mid tap, pump off | until a write to CTRL |

The timing comes from `rtl/fp_pkg.sv` and counts reference cycles of 4 ns.

| Parameter | Cycles | Time |
|---|---|---|
| BIAS_CYCLES, bias phase | 288 | 1.152 µs |
| STEP_FAST and STEP_WAIT, before each count | 16 and 16 | 128 ns |
| COUNT_CYCLES, one count of fb | 64 | 256 ns |
| TAP_WAIT, before the count at the window edge | 224 | 896 ns |
| LOCK_CYCLES, in-window cycles before lock is claimed | 64 | 256 ns |
| LOSS_PWIN, pwin-high cycles in one window that end lock | 8 | 32 ns |
| LOCK_TIMEOUT, WAIT_LOCK before cal_fail | 1024 | 4.096 µs |
| DUTY_WAIT, one duty decision | 32 | 128 ns |
| DUTY_TIMEOUT, decisions in one chop phase | 64 | 8.192 µs |

The bias phase is long enough for the preset to charge C1 from 0 V to the mid tap (1.05 µs at ss, `cp` bench, development run, schematic), and it covers the bias settling of the startup bench (at most 91 ns in the sign-off run at dc3e59a, schematic) three times over. The search is binary over bands 4, then 2 or 6, then the odd band between. The band whose count at the mid tap is nearest 64 wins, between the highest band counted at or below 64 and the one above it, and whichever of the two has no count yet gets one. The chosen band's count also picks the tap from which the loop closes. A count below 61 closes from the 0.50 V tap, above 67 from the 0.20 V tap, and otherwise from the mid tap. When the winner is band 0 or 7 and its count lies beyond the target, a count at the window edge decides whether the target is in reach, and cal_fail is set when it is not. Every band or tap change raises bias_fast, so the load-bias hold is bypassed whenever the ring's band moves.

Lock is claimed after 64 cycles in a row with pwin low and an exact count of 64 over the last 64 cycles. Any other count, or 8 pwin-high cycles in one window, clears locked and sets lost. With relock_en the sequence then starts again from BIAS.

The two duty loops share cmp_clk and chop. Each takes a decision every 32 cycles, and its code moves by a step of 8 that halves at each reversal. Each loop converges once with chop low and once with chop high, and the trim code is the rounded mean of the two, which cancels the comparator's offset. A code that reaches 0 or 63 and is asked to go further, or more than 64 decisions in a phase, sets duty_fail.

The model's cold start in mode 2, from reset release with C1 at 0 V to a locked and trimmed clock, is given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| ready after reset release (coldstart_us) | 4.006 µs | 4.902 µs | 4.390 µs |
| band chosen | 5 | 7 | 3 |
| vctrl at ready, after 70 µs, static lock voltage | 0.366, 0.382, 0.385 V | 0.308, 0.311, 0.312 V | 0.363, 0.360, 0.360 V |
| largest edge error after the first lock claim | 50 ps | 85 ps | 9 ps |
| loss of lock over 70 µs | none | none | none |

These come from `make coldstart-long` at each corner. They are development runs of the fitted model with the logic through d_cosim, on the circuits and logic of commit bad150e, which dc3e59a and acb7573 leave unchanged. The target runs the cold start on for 70 µs until the load-bias hold has settled. The vctrl at ready still carries the hold's lag, and the hold moves it by up to 16 mV afterwards without a loss of lock. The model bench runs the same cold start to 7 µs as the row cold_start, and printed the same times in the clean-clone sign-off run at dc3e59a (stretch row, at most 5 µs).

![Cold start at tt, logic around the fitted model](plots/cold_start_tt.png)

The shading of the cold-start plot marks bias_fast and locked.

## Drift of vctrl over temperature

The pump needs 50 mV inside its window (0.20 to 0.50 V), so lock must stay between 0.25 and 0.45 V. The search chooses the nearest band, which puts the lock voltage within about half a band step (6 %) of the mid tap, about ±60 mV. Temperature moves it by at most 19 mV in the runs below, so even the worst of both leaves about 20 mV to the 0.25 to 0.45 V range. After lock the die can cross the whole temperature range. The `band_drift` bench chooses the band at -40 °C and at 125 °C at each corner's process, supply and passives, and finds the lock voltage of that band at the other temperature.

| Figure (`band_drift` bench, clean-clone sign-off run at dc3e59a, schematic) | tt | ss | ff |
|---|---|---|---|
| band chosen at -40 °C, lock voltage at -40 °C and at 125 °C | 5 (0.348, 0.340 V) | 7 (0.327, 0.310 V) | 3 (0.360, 0.379 V) |
| band chosen at 125 °C, lock voltage at 125 °C and at -40 °C | 5 (0.340, 0.348 V) | 6 (0.383, 0.384 V) | 3 (0.379, 0.360 V) |
| margin to the window's ends (margin_mv, row band_drift at least 50 mV) | 140.4 mV | 109.5 mV | 121.4 mV |

## Results (clean-clone sign-off run at dc3e59a)

Every figure in this table comes from the one `signoff run signoff/fellowphase.toml` named in the heading, made by `.ci/run` on a fresh clone, which ended SIGNOFF OPEN with every failed row on the pending list. The flow rows did not exist at dc3e59a. Their figures are the worse corner of a development run of the flow bench on the unchanged logic (see "Routed logic"). The margin is the distance to the limit in the row's unit, positive when the row is met, and for a two-sided limit the distance to the nearer end. The source column says where each figure comes from.

| Source | Meaning |
|---|---|
| schematic | transistor netlists of the blocks at the corner |
| model | the behavioural loop fitted at the corner to schematic block runs |
| both | the settling run (schematic PFD, pump and filter closed through the fitted oscillator and dividers), or the model compared with the whole transistor core |
| RTL | the logic in Verilator or Icarus, with the fitted model for the closed-loop cases |
| routed logic | the logic's OpenROAD flow |

The rows ending in _ff_rc_high run the ring bench at ff with R and C at +20 %. Rows with figures at one corner only are judged there.

| Row | Limit | tt | margin | ss | margin | ff | margin | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| iq_range_low | ≤ 2 GHz | 1.395 | 0.605 | 1.412 | 0.588 | 1.684 | 0.316 | ring | schematic | met |
| iq_range_high | ≥ 3 GHz | 3.915 | 0.915 | 3.556 | 0.556 | 4.82 | 1.82 | ring | schematic | met |
| band_overlap | ≥ 10 % | 31.25 | 21.25 | 24.16 | 14.16 | 39.26 | 29.26 | ring | schematic | met |
| supply_pushing | ≤ 0.3 % | 0.162 | 0.138 | 0.1227 | 0.1773 | 0.1589 | 0.1411 | supply | schematic | met |
| loop_bandwidth | 3 to 10 MHz | 8.85 | 1.15 | 5.716 | 2.716 | 8.065 | 1.935 | model | model | met |
| loop_peaking | ≤ 2 dB | 0.726 | 1.274 | 0.759 | 1.241 | 1.083 | 0.917 | model | model | met |
| random_jitter | ≤ 4 ps | 2.634 | 1.366 | 3.087 | 0.913 | 2.947 | 1.053 | model | model | met |
| static_phase_error | ≤ 40 ps | 0.92 | 39.08 | 2.82 | 37.18 | 1.14 | 38.86 | settle | both | met |
| duty_after_trim | ≤ 1.5 % | 0.2958 | 1.2042 | 0.472 | 1.028 | 0.3356 | 1.1644 | duty | schematic | met |
| iq_spacing | ≤ 3 deg | 17.68 | −14.68 | 19.83 | −16.83 | 30.39 | −27.39 | iq | schematic | pending |
| lock_typical | ≤ 700 ns | 32 | 668 |  |  |  |  | settle | both | met |
| lock_corners | ≤ 700 ns | 32 | 668 | 44 | 656 | 32 | 668 | settle | both | met |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | cycles | schematic | met |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | cycles | schematic | met |
| power | ≤ 20 mW | 10.76 | 9.24 |  |  |  |  | cycles | schematic | met |
| model_agreement | ≤ 20 % | 0.32 | 19.68 | 0.7 | 19.3 | 0.66 | 19.34 | cycles | both | met |
| logic_bench | ≤ 0 | 0 | 0 |  |  |  |  | logic | RTL | met |
| logic_reset | ≤ 0 | 0 | 0 |  |  |  |  | logic | RTL | met |
| flow_setup_slack | ≥ 0 ns | 1.359 | 1.359 |  |  |  |  | flow | routed logic | met |
| flow_hold_slack | ≥ 0 ns | 0.019 | 0.019 |  |  |  |  | flow | routed logic | met |
| flow_violations | ≤ 0 | 0 | 0 |  |  |  |  | flow | routed logic | met |
| reference_spur | ≤ -35 dBc | -80 | 45 | -90.7 | 55.7 | -76.9 | 41.9 | model | model | stretch, met |
| cold_start | ≤ 5 us | 4.006 | 0.994 | 4.902 | 0.098 | 4.39 | 0.61 | model | model | stretch, met |
| ring_divide | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | ring | schematic | met |
| ring_divide_ff_rc_high | ≤ 0 |  |  |  |  | 0 | 0 | ring | schematic | met |
| iq_range_low_ff_rc_high | ≤ 2 GHz |  |  |  |  | 1.161 | 0.839 | ring | schematic | met |
| iq_range_high_ff_rc_high | ≥ 3 GHz |  |  |  |  | 3.886 | 0.886 | ring | schematic | met |
| band_overlap_ff_rc_high | ≥ 10 % |  |  |  |  | 53.33 | 43.33 | ring | schematic | met |
| iq_range_high_mismatch | ≥ 3 GHz | 2.964 | −0.036 | 2.988 | −0.012 | 3.319 | 0.319 | ring_mismatch | schematic | pending |
| iq_range_low_mismatch | ≤ 2 GHz | 2.041 | −0.041 | 1.463 | 0.537 | 2.8 | −0.8 | ring_mismatch | schematic | pending |
| ring_mismatch_failed_seeds | ≤ 0 | 2 | −2 | 8 | −8 | 3 | −3 | ring_mismatch | schematic | pending |
| bias_release_shift | ≤ 2 % | 0.407 | 1.593 | 0.539 | 1.461 | 0.595 | 1.405 | ring_mismatch | schematic | met |
| duty_failed_seeds | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | duty | schematic | met |
| iq_failed_seeds | ≤ 0 | 0 | 0 | 1 | −1 | 0 | 0 | iq | schematic | pending |
| band_drift | ≥ 50 mV | 140.4 | 90.4 | 109.5 | 59.5 | 121.4 | 71.4 | band_drift | schematic | met |
| cycles_start_in_lock | -5 to 5 ps | -0.13 | 4.87 | -0.12 | 4.88 | -0.16 | 4.84 | cycles | schematic | met |
| cycles_ring_frequency | 5.97 to 6.03 GHz | 6 | 0.03 | 6 | 0.03 | 6.001 | 0.029 | cycles | schematic | met |
| model_step_agreement | ≤ 20 % | 10.7 | 9.3 | 7.5 | 12.5 | 10.1 | 9.9 | model | model | met |
| model_starts_in_lock | -1 to 1 ps | 0.05 | 0.95 | -0.06 | 0.94 | 0.05 | 0.95 | model | model | met |
| loop_bandwidth_mode0 | 3 to 10 MHz | 6.852 | 3.148 | 5.078 | 2.078 | 7.623 | 2.377 | model | model | met |
| loop_bandwidth_mode1 | 3 to 10 MHz | 6.734 | 3.266 | 6.477 | 3.477 | 7.692 | 2.308 | model | model | met |
| loop_peaking_mode0 | ≤ 2 dB | 0.862 | 1.138 | 0.836 | 1.164 | 1.129 | 0.871 | model | model | met |
| loop_peaking_mode1 | ≤ 2 dB | 0.868 | 1.132 | 0.708 | 1.292 | 1.12 | 0.88 | model | model | met |
| pfd_reset_min | ≥ 40 ps | 56.02 | 16.02 | 74.88 | 34.88 | 43.96 | 3.96 | pfd | schematic | met |
| pfd_reset_max | ≤ 80 ps | 57.43 | 22.57 | 77.34 | 2.66 | 45.02 | 34.98 | pfd | schematic | met |
| pwin_both_sides | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | pfd | schematic | met |
| pump_match | ≤ 5 % | 0.24 | 4.76 | 2.8 | 2.2 | 0.14 | 4.86 | cp | schematic | met |
| pump_enable_charge | ≤ 50 fC | 0 | 50 | 0.0091 | 49.9909 | 0.0002 | 49.9998 | cp | schematic | met |
| pump_disable_charge | ≤ 50 fC | 0.0004 | 49.9996 | 0.0042 | 49.9958 | 0.0006 | 49.9994 | cp | schematic | met |
| pump_enable_pulsed_charge | ≤ 5 fC | 0.0233 | 4.9767 | 0.0647 | 4.9353 | 0.0003 | 4.9997 | cp | schematic | met |
| divider_recovery | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | divn | schematic | met |
| divider_fmax | ≥ 4.6 GHz | 12 | 7.4 | 12 | 7.4 | 12 | 7.4 | divn | schematic | met |
| trim_range | ≥ 5 % | 6.552 | 1.552 | 7.205 | 2.205 | 6.229 | 1.229 | trim | schematic | met |
| trim_step | ≤ 0.35 % | 0.235 | 0.115 | 0.2609 | 0.0891 | 0.2163 | 0.1337 | trim | schematic | met |
| trim_monotonic | ≥ 1 | 1 | 0 | 1 | 0 | 1 | 0 | trim | schematic | met |
| trim_iq_delay | ≤ 0.46 ps | 0.2445 | 0.2155 | 0.3342 | 0.1258 | 0.2008 | 0.2592 | trim | schematic | met |
| d2c_top | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | d2c | schematic | met |
| div2iq_top | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | div2iq | schematic | met |
| d2c_ring_divide | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | d2c | schematic | met |
| div2iq_ring_divide | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | div2iq | schematic | met |
| div2iq_latch_spacing | -0.3 to 0.3 deg | -0.1151 | 0.1849 | -0.09538 | 0.20462 | -0.1059 | 0.1941 | div2iq | schematic | met |
| div2iq_output_spacing | -0.3 to 0.3 deg | -0.1105 | 0.1895 | -0.08384 | 0.21616 | -0.1213 | 0.1787 | div2iq | schematic | met |
| dutydet_decisions | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | dutydet | schematic | met |
| dutydet_offset_chop0 | -3 to 3 % | 1.344 | 1.656 | 1.406 | 1.594 | 1.281 | 1.719 | dutydet | schematic | met |
| dutydet_offset_chop1 | -3 to 3 % | -1.469 | 1.531 | -1.531 | 1.469 | -1.406 | 1.594 | dutydet | schematic | met |
| dutydet_offset_mean | -0.3 to 0.3 % | 0.09375 | 0.20625 | 0.0625 | 0.2375 | 0.0625 | 0.2375 | dutydet | schematic | met |
| d2c_offset | ≤ 5 mV | 3.455 | 1.545 | 4.565 | 0.435 | 3.154 | 1.846 | d2c | schematic | met |
| current_loop_bandwidth | ≥ 100 MHz | 521.4 | 421.4 | 173.9 | 73.9 | 3723 | 3623 | vi_step | schematic | met |
| current_loop_damping | ≥ 0.7 | 0.865 | 0.165 | 0.772 | 0.072 | 1 | 0.3 | vi_step | schematic | met |
| swing_loop_bandwidth | ≥ 100 MHz | 253.9 | 153.9 | 229 | 129 | 295.5 | 195.5 | vi_step | schematic | met |
| swing_loop_damping | ≥ 0.7 | 0.815 | 0.115 | 0.797 | 0.097 | 0.841 | 0.141 | vi_step | schematic | met |
| standby_current | ≤ 1200 uA | 510.8 | 689.2 | 408.5 | 791.5 | 630.1 | 569.9 | standby | schematic | met |
| startup_bias | ≤ 256 ns | 59.44 | 196.56 | 91.05 | 164.95 | 35.4 | 220.6 | startup | schematic | met |
| startup_filter | ≤ 256 ns | 33.48 | 222.52 | 46.54 | 209.46 | 15.7 | 240.3 | startup | schematic | met |
| startup_ring | ≤ 256 ns | 62.35 | 193.65 | 90.42 | 165.58 | 38.18 | 217.82 | startup | schematic | met |
| startup_clk_i | ≤ 256 ns | 31.97 | 224.03 | 63.93 | 192.07 | 22.76 | 233.24 | startup | schematic | met |
| startup_clk_q | ≤ 256 ns | 31.91 | 224.09 | 63.85 | 192.15 | 22.69 | 233.31 | startup | schematic | met |
| startup_clocks | ≥ 1 | 1 | 0 | 1 | 0 | 1 | 0 | startup | schematic | met |

lock_typical and lock_corners time a 250 ps phase step from the lock voltage, with C1 and C3 started there (settle bench, "The lock in two runs"). Closed from a preset tap, as in WAIT_LOCK, C1 starts at the tap and must move to the lock voltage through R2, so the edge error decays with R2·C1 (240 ns at tt, 346 ns at ss and 154 ns at ff, the filter's values scaled by the corner) and lock is claimed later. The cold start (row cold_start, model with the logic) includes that closure, and LOCK_TIMEOUT allows 4.096 µs for it. No run of the whole transistor core times it.

### Lock point and settling

The band, lock voltage and pump code at 6 GHz are found by every bench that needs them. In the clean-clone sign-off run at dc3e59a the settle bench found the figures below. The lock point, Kvco and power come from schematic ring points, the bias figures from the model's fit, and the edge errors from the settling run (both).

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 6 GHz | 6 | 6 | 3 |
| lock voltage | 0.3239 V | 0.3826 V | 0.3599 V |
| static Kvco at the lock voltage | 7.83 GHz/V | 5.81 GHz/V | 9.61 GHz/V |
| bias gain over the loop bandwidth, against the static Kvco | 2.29 | 1.91 | 2.39 |
| pump code (from the table) | 9 | 9 | 6 |
| bias lags, slow and fast, and the slow share | 1.44 ns, 82.5 ps, 0.17 | 2.99 ns, 98.5 ps, 0.43 | 0.70 ns, 69.1 ps, 0.13 |
| I-to-feedback delay (div2iq and divn) | 22.1 ps | 29.1 ps | 17.2 ps |
| ring and vi power at the lock voltage | 7.35 and 2.62 mW | 7.33 and 2.54 mW | 6.25 and 3.11 mW |
| edge error before the step | -11.5 ps | -11.6 ps | -10.7 ps |
| mean edge error over the last 40 cycles of the settling run | 0.93 ps | -2.59 ps | 1.15 ps |
| change from the 40 cycles before them | 1.88 ps | 2.84 ps | 0.27 ps |
| pwin high after settling | 0 | 0 | 0 |

The edge error before the step is the settling run's own start from the preset lock voltage, which with the 0.66 MHz zero of R2 and C1 has not died away by the step at 20 ns.

### Power by block

The cycles bench gives the power of every block of the whole transistor core over its ten cycles in lock, in mW (clean-clone sign-off run at dc3e59a, schematic).

| Block | tt | ss | ff |
|---|---|---|---|
| ring (three stages, replica, swing target) | 7.373 | 7.355 | 6.267 |
| vi (reference, current and swing loops, load-bias hold) | 2.628 | 2.544 | 3.116 |
| trim, I and Q | 0.208, 0.209 | 0.174, 0.174 | 0.271, 0.272 |
| cp | 0.137 | 0.114 | 0.142 |
| d2c | 0.120 | 0.091 | 0.175 |
| output buffers, I and Q | 0.027, 0.027 | 0.022, 0.022 | 0.035, 0.035 |
| div2iq | 0.018 | 0.015 | 0.022 |
| divn and its held copy | 0.007, 0.003 | 0.006, 0.002 | 0.009, 0.003 |
| pfd | 0.005 | 0.005 | 0.006 |
| duty detectors | below 0.001 | below 0.001 | below 0.001 |
| whole core | 10.762 | 10.526 | 10.353 |

### Noise budget

The noise budget of the model bench by source, as jitter at I from 1 to 100 MHz in ps (clean-clone sign-off run at dc3e59a, model estimate from schematic device noise and sensitivities).

| Source | tt | ss | ff |
|---|---|---|---|
| ring output nodes | 1.834 | 2.317 | 2.105 |
| ring bias (vbp, vbl, segment gates) | 1.535 | 1.758 | 1.732 |
| R2 | 1.000 | 0.941 | 1.049 |
| pump | 0.459 | 0.434 | 0.378 |
| reference (assumed) | 0.093 | 0.073 | 0.092 |
| total (rj_ps) | 2.634 | 3.088 | 2.947 |
| ring phase noise at 1 MHz, open loop, at I | -81.9 dBc/Hz | -83.2 dBc/Hz | -79.0 dBc/Hz |
| ring figure of merit | 142.8 dB | 144.1 dB | 140.6 dB |
| ring frequency sensitivity to vbp and to its load bias | -112.0 and -117.1 GHz/V | -53.0 and -60.0 GHz/V | -165.1 and -184.3 GHz/V |

Random jitter is an estimate from simulated sensitivities and device noise, shaped by the fitted loop, with a reference assumed at -150 dBc/Hz. The ring's output nodes contribute through their impulse sensitivity from 20 charge kicks, with `.noise` at 12 bias points of the cycle taken at each harmonic of the ring. vbp, vbl and the segment gates contribute through the ring's measured frequency sensitivity to each, summed with their phase in one `.noise` run of vi and the ring. The pump and R2 complete the budget. It is never the jitter of a noiseless run. `make noise-check` injects seeded white currents into a transient of vi and the ring at tt and compares the measured phase spectrum with the budget's prediction for the same currents (design note "Seeded-transient check of the ring noise estimate").

![Phase noise at I by source, tt](plots/phase_noise_tt.png)

### The lock in two runs

The whole transistor core costs about 12.6 CPU s per simulated ns, so the lock rows take the specification's two-run form. Every bench that needs the lock point finds it on the transistors at its own corner, each point a short run of vi, ring, d2c and the dividers as load (`fellowphase/tuning.py`). Short search points at vctrl 0.35 V choose the band that holds 6 GHz, the next band predicted from the ratio of about 1.15 between bands. Points settled for 2 ns then fix the lock voltage by secant steps until the ring is within 0.1 % of 6 GHz. Every bench takes the pump code of the chosen band from the one table in `rtl/fp_pkg.sv`, read by `fellowphase/registers.py`. No bench derives a code from a measured Kvco.

The settling run (`settle` bench) keeps the PFD, the pump and the loop filter as transistors. The ring with its V-I converter is a Verilog-A oscillator (`model/vco.va`, compiled by OpenVAF) with a quadratic fit of ring frequency against vctrl from the band's points. It is driven from vctrl through the bias path that the model fits, two lags and the load-bias hold (design note "Bias lags in the settling run"). The dividers are an XSPICE divider by 12 whose delay comes from a 10 ns run of div2iq and divn at 6 GHz with the core's loads. C1 and C3 start at the fitted lock voltage, the pump code comes from the table, the PFD's flip-flops start reset, and the reference, driven through 200 Ω with 20 ps edges, advances by 250 ps after 20 ns. The run lasts 1 µs after the step. `settled_ns` is the time from the step after which every reference-to-feedback edge error stays within 50 ps for at least 40 reference cycles to the end of the run.

The static offset (`static_error_ps`) is the magnitude of the mean edge error over the last 40 reference cycles of the same run, and the change from the 40 cycles before them is printed as its drift.

The transistor run (`cycles` bench) starts the whole core from the operating point of bias, ring, converter, pump and filter at the lock voltage while the reference copies fb, so the pump stays quiet. A `uic` start leaves the kit devices' internal nodes at 0 V, so every node of that operating point is held through 1 S for the first 0.3 ns and then released. At the first fb edge after 6.5 ns the run places the reference on a 4 ns grid advanced by 250 ps and runs ten reference cycles. It counts the I cycles between feedback edges, reads the net pump charge of each cycle from the filter's capacitor voltages, and averages the supply power. The fitted model is started from the core's vctrl, C1 voltage and fb phase, and its change of edge error since the step is compared with the transistors'.

![Lock transient at tt, settling run](plots/lock_transient_tt.png)

`make loop-full` is the whole transistor core closed for 1 µs at the corner (`benches/loop.py`). It starts in lock from the operating point of bias, ring, converter, pump and filter as the cycles run does, with the reference a copy of fb until a 250 ps step. It writes its waveform at every 100 ns after the step, and `benches/loop.py --record` reports from what a stopped run left. It was run at tt and ss on the circuits of commit 3a4791b (schematic, Gear, 2 ps step, one thread, about 12 CPU s per simulated ns), and both runs were stopped after their 400 ns checkpoint. At tt the edge error settled within 50 ps 60 ns after the step and the core drew 4.12 mW, and at ss 68 ns and 3.86 mW. Those circuits predate the load-bias hold, the wider ring, the quieter decoder and reference, and the present pump table, R2 and C1, so the records no longer describe the design. No run has been made on the present circuits, and no run has reached 1 µs.

### The fitted model

The model bench fits the behavioural loop at the corner (`fellowphase/loopmodel.py`, described in the block description "Behavioural loop model"). It fits the oscillator from the band search, the pump's UP and DN currents at the chosen code, the PFD's reset width, the filter, and the bias path from vctrl to the ring frequency. Bandwidth and peaking come from the linear transfer of that loop, which is checked against a behavioural run with a 250 ps step at mode 2 (row model_step_agreement). The loop_gain bench fits every mode at the corner the same way, each with its own lock point, band, table code, pump current and bias lags, and gives the bandwidth and peaking rows of modes 0 and 1.

The ring's loads take their bias from vbl, a copy of the swing loop's vbn that vi holds through 320 kΩ and 50 pF. The noise of the replica, the swing target and the swing amplifier therefore stays off the ring above about 10 kHz (design note "Ring bias noise through the swing loop"). Over the loop's bandwidth the ring follows vctrl through vbp alone, with 1.9 to 2.4 times its static Kvco. The model fits two lags to the ring frequency over 30 ns after a 10 mV vctrl step through vi, ring and d2c, takes their settled change against the static Kvco as the bias gain, and passes the rest of the static gain through the hold's 16 µs lag.

### The ring under mismatch

The `ring_mismatch` bench (`benches/ring_mismatch.py`) runs vi, ring, d2c, div2iq and divn with 10 mV one sigma of threshold offset on every device, on 20 fixed seeds (101 to 120) at every corner, and never joins parallel devices. For each seed it reads I and Q for band 7 at vctrl 0.50 V and band 0 at 0.20 V, each a few ns from the operating point with the ring kicked. It also reads the ring's supply current at the corner's mode 2 lock point with bias_fast high and released (two operating points). A ring that does not run, or an i or q that does not run at half the ring, fails its seed. The clean-clone sign-off run at dc3e59a (schematic) gave these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 7 at 0.50 V, I/Q, nominal die | 3.919 GHz | 3.559 GHz | 4.820 GHz |
| band 7 at 0.50 V, I/Q, lowest seed | 2.964 GHz | 2.988 GHz | 3.319 GHz |
| band 0 at 0.20 V, I/Q, nominal die | 1.395 GHz | 1.409 GHz | 1.684 GHz |
| band 0 at 0.20 V, I/Q, highest seed | 2.041 GHz | 1.463 GHz | 2.800 GHz |
| failed seeds | 2 | 8 | 3 |
| largest change of tail current on release | 0.407 % | 0.539 % | 0.595 % |

At ss band 0 stopped on eight seeds. The spread comes from the ring's tail current, which spreads over the seeds by -20 to +7 % at tt, -11 to +5 % at ss and -28 to +10 % at ff at the lock point. It also comes from the share of current between the loads' diode and vbn device (design note "Ring range and start under mismatch", record "Ring range under mismatch attempts"). Each seed draws other offsets whenever the count of devices changes. The sign-off run at cd11132, whose vi had seven devices fewer, gave 2.602, 2.799 and 2.732 GHz for the lowest band 7, 2.351, 1.482 and 2.910 GHz for the highest band 0, and 1, 8 and 3 failed seeds. The run at e8b6afc gave 2.948, 3.054 and 3.210 GHz, then 1.968, 1.480 and 2.577 GHz, and 0, 10 and 0 failed seeds. Twenty seeds therefore move these figures by several tenths of a GHz between designs. The release shift now carries the offset of the boosted swing amplifier. Every seed's figures are in the bench's log.

### I/Q spacing and duty under mismatch

The `iq` bench (`benches/iq.py`) drives the core's clock path from vi and the ring at the corner's mode 2 lock point of the nominal die. The trim cells sit at code 32, followed by the output buffers and each output's BUFx12f_ASAP7_75t_R input, 5 fF and duty detector, over 20 fixed seeds (101 to 120) of 10 mV one sigma per device, nothing joined. It prints the worst |spacing − 90°| of clk_q against clk_i, the mean and one-sigma spread, every seed's figure and each stage's share. In the clean-clone sign-off run at dc3e59a (schematic) the worst seed gave 17.7° at tt, 19.8° at ss and 30.4° at ff, one sigma 7.3, 7.7 and 11.2°, against 3°, and at ss seed 118 had no steady spacing. Q and I come from the two edges of ck, so their spacing is the duty of ck. The ring's op − on offset under mismatch gives 6.8 to 9.6° one sigma and d2c 2.0 to 3.0°, while div2iq, the trim cells and the buffers stay within their budgets (block description "Divide-by-2 quadrature divider"). Three attempts at tt, recorded in "Attempts on iq_spacing", brought the worst seed to 7.3 to 13.5° with more instances in the ring, AC coupling into d2c, and both. The rest is d2c's own offset, so a duty corrector on ck is needed, and the row stands in `signoff/pending`.

The `duty` bench (`benches/duty.py`) runs the output half of the core over 20 fixed seeds (401 to 420) of 10 mV one sigma per device, nothing joined. It contains div2iq clocked at 6 GHz through 200 Ω, the feedback divider and its copy, both trim cells, both output buffers with their loads and both duty detectors. For each seed it measures duty against code at five codes in one transient and each detector's trip point in each chop phase from static decisions. It then steps the counter on them exactly as `fp_duty` does (`fellowphase/dutyloop.py`) and confirms the final codes in a transient at clk_i and clk_q. In the clean-clone sign-off run at dc3e59a (schematic) the worst |duty − 50 %| after trim was 0.30 % at tt, 0.47 % at ss and 0.34 % at ff against 1.5 %, with untrimmed errors up to 1.75 %, single-phase trip points up to 3.1 % off and no seed in duty_fail. `make duty-loop` closes the same loop on transistors decision by decision. One seed at tt (401) took 90 CPU s and ended on the bench's codes (development run, schematic). The whole run over 20 seeds, about 30 to 40 CPU minutes a corner, has not been made.

## Wire loads

Every bench was run again at every corner with cwire doubled to 0.3 fF. Both runs in the table ran together with other work on one machine, so the duty and iq benches of both did not finish inside their time-outs of 30 and 40 minutes. Those two benches were run again alone at both loads with time-outs of 60 and 80 minutes (`signoff sim signoff/fellowphase.toml duty iq --corner tt,ss,ff`, and the same with `--at cwire=0.3e-15`) on the circuits of acb7573, and their figures and CPU times in the table come from those runs. The settle bench at 0.3 fF first stopped at tt and ss because its divider check counted a glitch of the supply ramp. The check now starts after 0.5 ns, which leaves the sign-off corners unchanged, and the settle figures at 0.3 fF in the table come from a rerun of that bench alone (`signoff sim signoff/fellowphase.toml settle --corner tt,ss,ff --at cwire=0.3e-15`) on the working tree that became this commit. Doubling the wire load costs the PFD its reset width at ss (design note "PFD reset width under doubled wire load"), and every other row keeps its status.

<!-- wires: begin -->
<!-- generated by doc/tables.py wires (make wires); rerun it rather than editing this part -->

The corner benches ran again with every local net of the schematics at 0.3 fF in place of the 0.15 fF of the sign-off corners, everything else unchanged. The margin is the distance of the figure from the nearer limit in the row's unit, and a negative margin is a miss. Stretch rows are marked and gate nothing. A figure that a run did not give is shown as not measured and is never counted as met. Every figure comes from the schematic netlists of the cells.

| Wire load | Commit | Command | CPU time |
|---|---|---|---|
| 0.15 fF | acb7573 | `signoff run signoff/fellowphase.toml --release -j 4` | 393 min over 59 bench runs (1 printed no CPU time and are not counted) |
| 0.3 fF | acb7573 | `signoff sim signoff/fellowphase.toml ring ring_mismatch duty iq band_drift settle cycles model pfd cp divn trim d2c div2iq dutydet vi_step supply standby startup --corner tt,ss,ff --at cwire=0.3e-15 -j 4 --out build/wires` | 392 min over 60 bench runs |

| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.3 fF | Margin | Status at 0.3 fF |
|---|---|---|---|---|---|---|---|---|
| iq_range_low | tt | at most 2 | GHz | 1.3948 | 0.6052 | 1.3947 | 0.6053 | met |
| iq_range_low | ss | at most 2 | GHz | 1.4123 | 0.5877 | 1.4121 | 0.5879 | met |
| iq_range_low | ff | at most 2 | GHz | 1.6843 | 0.3157 | 1.684 | 0.316 | met |
| iq_range_high | tt | at least 3 | GHz | 3.9153 | 0.9153 | 3.9148 | 0.9148 | met |
| iq_range_high | ss | at least 3 | GHz | 3.5558 | 0.5558 | 3.5553 | 0.5553 | met |
| iq_range_high | ff | at least 3 | GHz | 4.8197 | 1.8197 | 4.8192 | 1.8192 | met |
| band_overlap | tt | at least 10 | % | 31.25 | 21.25 | 31.25 | 21.25 | met |
| band_overlap | ss | at least 10 | % | 24.16 | 14.16 | 24.16 | 14.16 | met |
| band_overlap | ff | at least 10 | % | 39.26 | 29.26 | 39.26 | 29.26 | met |
| supply_pushing | tt | at most 0.3 | % | 0.162 | 0.138 | 0.1613 | 0.1387 | met |
| supply_pushing | ss | at most 0.3 | % | 0.1227 | 0.1773 | 0.123 | 0.177 | met |
| supply_pushing | ff | at most 0.3 | % | 0.1589 | 0.1411 | 0.1594 | 0.1406 | met |
| loop_bandwidth | tt | 3 to 10 | MHz | 8.85 | 1.15 | 8.849 | 1.151 | met |
| loop_bandwidth | ss | 3 to 10 | MHz | 5.716 | 2.716 | 5.714 | 2.714 | met |
| loop_bandwidth | ff | 3 to 10 | MHz | 8.065 | 1.935 | 8.066 | 1.934 | met |
| loop_peaking | tt | at most 2 | dB | 0.726 | 1.274 | 0.726 | 1.274 | met |
| loop_peaking | ss | at most 2 | dB | 0.759 | 1.241 | 0.759 | 1.241 | met |
| loop_peaking | ff | at most 2 | dB | 1.083 | 0.917 | 1.083 | 0.917 | met |
| random_jitter | tt | at most 4 | ps | 2.634 | 1.366 | 2.648 | 1.352 | met |
| random_jitter | ss | at most 4 | ps | 3.087 | 0.913 | 3.098 | 0.902 | met |
| random_jitter | ff | at most 4 | ps | 2.947 | 1.053 | 2.954 | 1.046 | met |
| static_phase_error | tt | at most 40 | ps | 0.92 | 39.08 | 1.1 | 38.9 | met |
| static_phase_error | ss | at most 40 | ps | 2.82 | 37.18 | 1.94 | 38.06 | met |
| static_phase_error | ff | at most 40 | ps | 1.14 | 38.86 | 1.56 | 38.44 | met |
| duty_after_trim | tt | at most 1.5 | % | 0.2958 | 1.2042 | 0.3422 | 1.1578 | met |
| duty_after_trim | ss | at most 1.5 | % | 0.472 | 1.028 | 0.4876 | 1.0124 | met |
| duty_after_trim | ff | at most 1.5 | % | 0.3356 | 1.1644 | 0.2838 | 1.2162 | met |
| iq_spacing | tt | at most 3 | deg | 17.678 | -14.678 | 17.624 | -14.624 | missed |
| iq_spacing | ss | at most 3 | deg | 19.833 | -16.833 | 19.657 | -16.657 | missed |
| iq_spacing | ff | at most 3 | deg | 30.386 | -27.386 | 30.901 | -27.901 | missed |
| lock_typical | tt | at most 700 | ns | 32 | 668 | 32 | 668 | met |
| lock_corners | tt | at most 700 | ns | 32 | 668 | 32 | 668 | met |
| lock_corners | ss | at most 700 | ns | 44 | 656 | 44 | 656 | met |
| lock_corners | ff | at most 700 | ns | 32 | 668 | 32 | 668 | met |
| lock_cycles_count | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| lock_cycles_count | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| lock_cycles_count | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| power | tt | at most 20 | mW | 10.762 | 9.238 | 10.785 | 9.215 | met |
| model_agreement | tt | at most 20 | % | 0.32 | 19.68 | 0.34 | 19.66 | met |
| model_agreement | ss | at most 20 | % | 0.7 | 19.3 | 0.32 | 19.68 | met |
| model_agreement | ff | at most 20 | % | 0.66 | 19.34 | 0.13 | 19.87 | met |
| reference_spur (stretch) | tt | at most -35 | dBc | -80 | 45 | -76.6 | 41.6 | met |
| reference_spur (stretch) | ss | at most -35 | dBc | -90.7 | 55.7 | -86.1 | 51.1 | met |
| reference_spur (stretch) | ff | at most -35 | dBc | -76.9 | 41.9 | -77.7 | 42.7 | met |
| cold_start (stretch) | tt | at most 5 | us | 4.006 | 0.994 | 4.262 | 0.738 | met |
| cold_start (stretch) | ss | at most 5 | us | 4.902 | 0.098 | 4.646 | 0.354 | met |
| cold_start (stretch) | ff | at most 5 | us | 4.39 | 0.61 | 4.262 | 0.738 | met |
| ring_divide | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| ring_divide | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| ring_divide | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| ring_divide_ff_rc_high | ff cscale=1.2 rscale=1.2 | at most 0 |  | 0 | 0 | 0 | 0 | met |
| iq_range_low_ff_rc_high | ff cscale=1.2 rscale=1.2 | at most 2 | GHz | 1.1605 | 0.8395 | 1.1603 | 0.8397 | met |
| iq_range_high_ff_rc_high | ff cscale=1.2 rscale=1.2 | at least 3 | GHz | 3.886 | 0.886 | 3.8859 | 0.8859 | met |
| band_overlap_ff_rc_high | ff cscale=1.2 rscale=1.2 | at least 10 | % | 53.33 | 43.33 | 53.33 | 43.33 | met |
| iq_range_high_mismatch | tt | at least 3 | GHz | 2.9636 | -0.0364 | 2.9634 | -0.0366 | missed |
| iq_range_high_mismatch | ss | at least 3 | GHz | 2.9882 | -0.0118 | 2.9878 | -0.0122 | missed |
| iq_range_high_mismatch | ff | at least 3 | GHz | 3.3187 | 0.3187 | 3.3186 | 0.3186 | met |
| iq_range_low_mismatch | tt | at most 2 | GHz | 2.041 | -0.041 | 2.0409 | -0.0409 | missed |
| iq_range_low_mismatch | ss | at most 2 | GHz | 1.4626 | 0.5374 | 1.4623 | 0.5377 | met |
| iq_range_low_mismatch | ff | at most 2 | GHz | 2.7995 | -0.7995 | 2.7995 | -0.7995 | missed |
| ring_mismatch_failed_seeds | tt | at most 0 |  | 2 | -2 | 2 | -2 | missed |
| ring_mismatch_failed_seeds | ss | at most 0 |  | 8 | -8 | 8 | -8 | missed |
| ring_mismatch_failed_seeds | ff | at most 0 |  | 3 | -3 | 3 | -3 | missed |
| bias_release_shift | tt | at most 2 | % | 0.407 | 1.593 | 0.408 | 1.592 | met |
| bias_release_shift | ss | at most 2 | % | 0.539 | 1.461 | 0.538 | 1.462 | met |
| bias_release_shift | ff | at most 2 | % | 0.595 | 1.405 | 0.594 | 1.406 | met |
| duty_failed_seeds | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| duty_failed_seeds | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| duty_failed_seeds | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| iq_failed_seeds | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| iq_failed_seeds | ss | at most 0 |  | 1 | -1 | 1 | -1 | missed |
| iq_failed_seeds | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| band_drift | tt | at least 50 | mV | 140.4 | 90.4 | 140.5 | 90.5 | met |
| band_drift | ss | at least 50 | mV | 109.5 | 59.5 | 109.6 | 59.6 | met |
| band_drift | ff | at least 50 | mV | 121.4 | 71.4 | 121.3 | 71.3 | met |
| cycles_start_in_lock | tt | -5 to 5 | ps | -0.13 | 4.87 | -0.16 | 4.84 | met |
| cycles_start_in_lock | ss | -5 to 5 | ps | -0.12 | 4.88 | -0.14 | 4.86 | met |
| cycles_start_in_lock | ff | -5 to 5 | ps | -0.16 | 4.84 | -0.19 | 4.81 | met |
| cycles_ring_frequency | tt | 5.97 to 6.03 | GHz | 5.9999 | 0.0299 | 5.9998 | 0.0298 | met |
| cycles_ring_frequency | ss | 5.97 to 6.03 | GHz | 6.0003 | 0.0297 | 6.0002 | 0.0298 | met |
| cycles_ring_frequency | ff | 5.97 to 6.03 | GHz | 6.0008 | 0.0292 | 6.0006 | 0.0294 | met |
| model_step_agreement | tt | at most 20 | % | 10.7 | 9.3 | 10.7 | 9.3 | met |
| model_step_agreement | ss | at most 20 | % | 7.5 | 12.5 | 7.5 | 12.5 | met |
| model_step_agreement | ff | at most 20 | % | 10.1 | 9.9 | 10.2 | 9.8 | met |
| model_starts_in_lock | tt | -1 to 1 | ps | 0.05 | 0.95 | 0.05 | 0.95 | met |
| model_starts_in_lock | ss | -1 to 1 | ps | -0.06 | 0.94 | -0.08 | 0.92 | met |
| model_starts_in_lock | ff | -1 to 1 | ps | 0.05 | 0.95 | 0.05 | 0.95 | met |
| loop_bandwidth_mode0 | tt | 3 to 10 | MHz | 6.852 | 3.148 | 6.852 | 3.148 | met |
| loop_bandwidth_mode0 | ss | 3 to 10 | MHz | 5.078 | 2.078 | 5.077 | 2.077 | met |
| loop_bandwidth_mode0 | ff | 3 to 10 | MHz | 7.623 | 2.377 | 7.625 | 2.375 | met |
| loop_bandwidth_mode1 | tt | 3 to 10 | MHz | 6.734 | 3.266 | 6.734 | 3.266 | met |
| loop_bandwidth_mode1 | ss | 3 to 10 | MHz | 6.477 | 3.477 | 6.476 | 3.476 | met |
| loop_bandwidth_mode1 | ff | 3 to 10 | MHz | 7.692 | 2.308 | 7.693 | 2.307 | met |
| loop_peaking_mode0 | tt | at most 2 | dB | 0.862 | 1.138 | 0.862 | 1.138 | met |
| loop_peaking_mode0 | ss | at most 2 | dB | 0.836 | 1.164 | 0.836 | 1.164 | met |
| loop_peaking_mode0 | ff | at most 2 | dB | 1.129 | 0.871 | 1.129 | 0.871 | met |
| loop_peaking_mode1 | tt | at most 2 | dB | 0.868 | 1.132 | 0.868 | 1.132 | met |
| loop_peaking_mode1 | ss | at most 2 | dB | 0.708 | 1.292 | 0.708 | 1.292 | met |
| loop_peaking_mode1 | ff | at most 2 | dB | 1.12 | 0.88 | 1.12 | 0.88 | met |
| pfd_reset_min | tt | at least 40 | ps | 56.02 | 16.02 | 74.86 | 34.86 | met |
| pfd_reset_min | ss | at least 40 | ps | 74.88 | 34.88 | 102.56 | 62.56 | met |
| pfd_reset_min | ff | at least 40 | ps | 43.96 | 3.96 | 56.86 | 16.86 | met |
| pfd_reset_max | tt | at most 80 | ps | 57.43 | 22.57 | 76.47 | 3.53 | met |
| pfd_reset_max | ss | at most 80 | ps | 77.34 | 2.66 | 105.38 | -25.38 | missed |
| pfd_reset_max | ff | at most 80 | ps | 45.02 | 34.98 | 58.02 | 21.98 | met |
| pwin_both_sides | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| pwin_both_sides | ss | at most 0 |  | 0 | 0 | 1 | -1 | missed |
| pwin_both_sides | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| pump_match | tt | at most 5 | % | 0.24 | 4.76 | 0.24 | 4.76 | met |
| pump_match | ss | at most 5 | % | 2.8 | 2.2 | 2.8 | 2.2 | met |
| pump_match | ff | at most 5 | % | 0.14 | 4.86 | 0.14 | 4.86 | met |
| pump_enable_charge | tt | at most 50 | fC | 0 | 50 | 0 | 50 | met |
| pump_enable_charge | ss | at most 50 | fC | 0.0091 | 49.9909 | 0.0091 | 49.9909 | met |
| pump_enable_charge | ff | at most 50 | fC | 0.0002 | 49.9998 | 0.0001 | 49.9999 | met |
| pump_disable_charge | tt | at most 50 | fC | 0.0004 | 49.9996 | 0.0002 | 49.9998 | met |
| pump_disable_charge | ss | at most 50 | fC | 0.0042 | 49.9958 | 0.0042 | 49.9958 | met |
| pump_disable_charge | ff | at most 50 | fC | 0.0006 | 49.9994 | 0.0006 | 49.9994 | met |
| pump_enable_pulsed_charge | tt | at most 5 | fC | 0.0233 | 4.9767 | 0.0223 | 4.9777 | met |
| pump_enable_pulsed_charge | ss | at most 5 | fC | 0.0647 | 4.9353 | 0.102 | 4.898 | met |
| pump_enable_pulsed_charge | ff | at most 5 | fC | 0.0003 | 4.9997 | 0.0198 | 4.9802 | met |
| divider_recovery | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| divider_recovery | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| divider_recovery | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| divider_fmax | tt | at least 4.6 | GHz | 12 | 7.4 | 12 | 7.4 | met |
| divider_fmax | ss | at least 4.6 | GHz | 12 | 7.4 | 12 | 7.4 | met |
| divider_fmax | ff | at least 4.6 | GHz | 12 | 7.4 | 12 | 7.4 | met |
| trim_range | tt | at least 5 | % | 6.5522 | 1.5522 | 6.1209 | 1.1209 | met |
| trim_range | ss | at least 5 | % | 7.2049 | 2.2049 | 6.5856 | 1.5856 | met |
| trim_range | ff | at least 5 | % | 6.2291 | 1.2291 | 5.9326 | 0.9326 | met |
| trim_step | tt | at most 0.35 | % | 0.235 | 0.115 | 0.245 | 0.105 | met |
| trim_step | ss | at most 0.35 | % | 0.2609 | 0.0891 | 0.2527 | 0.0973 | met |
| trim_step | ff | at most 0.35 | % | 0.2163 | 0.1337 | 0.2301 | 0.1199 | met |
| trim_monotonic | tt | at least 1 |  | 1 | 0 | 1 | 0 | met |
| trim_monotonic | ss | at least 1 |  | 1 | 0 | 1 | 0 | met |
| trim_monotonic | ff | at least 1 |  | 1 | 0 | 1 | 0 | met |
| trim_iq_delay | tt | at most 0.46 | ps | 0.2445 | 0.2155 | 0.2467 | 0.2133 | met |
| trim_iq_delay | ss | at most 0.46 | ps | 0.3342 | 0.1258 | 0.3443 | 0.1157 | met |
| trim_iq_delay | ff | at most 0.46 | ps | 0.2008 | 0.2592 | 0.1999 | 0.2601 | met |
| d2c_top | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| d2c_top | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| d2c_top | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_top | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_top | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_top | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| d2c_ring_divide | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| d2c_ring_divide | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| d2c_ring_divide | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_ring_divide | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_ring_divide | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_ring_divide | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| div2iq_latch_spacing | tt | -0.3 to 0.3 | deg | -0.1151 | 0.1849 | -0.1109 | 0.1891 | met |
| div2iq_latch_spacing | ss | -0.3 to 0.3 | deg | -0.09538 | 0.20462 | -0.1104 | 0.1896 | met |
| div2iq_latch_spacing | ff | -0.3 to 0.3 | deg | -0.1059 | 0.1941 | -0.1106 | 0.1894 | met |
| div2iq_output_spacing | tt | -0.3 to 0.3 | deg | -0.1105 | 0.1895 | -0.103 | 0.197 | met |
| div2iq_output_spacing | ss | -0.3 to 0.3 | deg | -0.08384 | 0.21616 | -0.1031 | 0.1969 | met |
| div2iq_output_spacing | ff | -0.3 to 0.3 | deg | -0.1213 | 0.1787 | -0.106 | 0.194 | met |
| dutydet_decisions | tt | at most 0 |  | 0 | 0 | 0 | 0 | met |
| dutydet_decisions | ss | at most 0 |  | 0 | 0 | 0 | 0 | met |
| dutydet_decisions | ff | at most 0 |  | 0 | 0 | 0 | 0 | met |
| dutydet_offset_chop0 | tt | -3 to 3 | % | 1.344 | 1.656 | 1.344 | 1.656 | met |
| dutydet_offset_chop0 | ss | -3 to 3 | % | 1.406 | 1.594 | 1.406 | 1.594 | met |
| dutydet_offset_chop0 | ff | -3 to 3 | % | 1.281 | 1.719 | 1.281 | 1.719 | met |
| dutydet_offset_chop1 | tt | -3 to 3 | % | -1.469 | 1.531 | -1.469 | 1.531 | met |
| dutydet_offset_chop1 | ss | -3 to 3 | % | -1.531 | 1.469 | -1.469 | 1.531 | met |
| dutydet_offset_chop1 | ff | -3 to 3 | % | -1.406 | 1.594 | -1.406 | 1.594 | met |
| dutydet_offset_mean | tt | -0.3 to 0.3 | % | 0.09375 | 0.20625 | 0.0625 | 0.2375 | met |
| dutydet_offset_mean | ss | -0.3 to 0.3 | % | 0.0625 | 0.2375 | 0.0625 | 0.2375 | met |
| dutydet_offset_mean | ff | -0.3 to 0.3 | % | 0.0625 | 0.2375 | 0.0625 | 0.2375 | met |
| d2c_offset | tt | at most 5 | mV | 3.455 | 1.545 | 3.455 | 1.545 | met |
| d2c_offset | ss | at most 5 | mV | 4.565 | 0.435 | 4.565 | 0.435 | met |
| d2c_offset | ff | at most 5 | mV | 3.154 | 1.846 | 3.154 | 1.846 | met |
| current_loop_bandwidth | tt | at least 100 | MHz | 521.4 | 421.4 | 521.4 | 421.4 | met |
| current_loop_bandwidth | ss | at least 100 | MHz | 173.9 | 73.9 | 173.9 | 73.9 | met |
| current_loop_bandwidth | ff | at least 100 | MHz | 3723.4 | 3623.4 | 3723.4 | 3623.4 | met |
| current_loop_damping | tt | at least 0.7 |  | 0.865 | 0.165 | 0.865 | 0.165 | met |
| current_loop_damping | ss | at least 0.7 |  | 0.772 | 0.072 | 0.772 | 0.072 | met |
| current_loop_damping | ff | at least 0.7 |  | 1 | 0.3 | 1 | 0.3 | met |
| swing_loop_bandwidth | tt | at least 100 | MHz | 253.9 | 153.9 | 253.9 | 153.9 | met |
| swing_loop_bandwidth | ss | at least 100 | MHz | 229 | 129 | 229 | 129 | met |
| swing_loop_bandwidth | ff | at least 100 | MHz | 295.5 | 195.5 | 295.6 | 195.6 | met |
| swing_loop_damping | tt | at least 0.7 |  | 0.815 | 0.115 | 0.815 | 0.115 | met |
| swing_loop_damping | ss | at least 0.7 |  | 0.797 | 0.097 | 0.797 | 0.097 | met |
| swing_loop_damping | ff | at least 0.7 |  | 0.841 | 0.141 | 0.841 | 0.141 | met |
| standby_current | tt | at most 1200 | uA | 510.821 | 689.179 | 446.43 | 753.57 | met |
| standby_current | ss | at most 1200 | uA | 408.457 | 791.543 | 407.141 | 792.859 | met |
| standby_current | ff | at most 1200 | uA | 630.094 | 569.906 | 622.56 | 577.44 | met |
| startup_bias | tt | at most 256 | ns | 59.44 | 196.56 | 59.44 | 196.56 | met |
| startup_bias | ss | at most 256 | ns | 91.05 | 164.95 | 91.05 | 164.95 | met |
| startup_bias | ff | at most 256 | ns | 35.4 | 220.6 | 35.4 | 220.6 | met |
| startup_filter | tt | at most 256 | ns | 33.48 | 222.52 | 33.5 | 222.5 | met |
| startup_filter | ss | at most 256 | ns | 46.54 | 209.46 | 46.55 | 209.45 | met |
| startup_filter | ff | at most 256 | ns | 15.7 | 240.3 | 15.7 | 240.3 | met |
| startup_ring | tt | at most 256 | ns | 62.35 | 193.65 | 62.35 | 193.65 | met |
| startup_ring | ss | at most 256 | ns | 90.42 | 165.58 | 90.57 | 165.43 | met |
| startup_ring | ff | at most 256 | ns | 38.18 | 217.82 | 38.23 | 217.77 | met |
| startup_clk_i | tt | at most 256 | ns | 31.97 | 224.03 | 31.85 | 224.15 | met |
| startup_clk_i | ss | at most 256 | ns | 63.93 | 192.07 | 63.77 | 192.23 | met |
| startup_clk_i | ff | at most 256 | ns | 22.76 | 233.24 | 22.67 | 233.33 | met |
| startup_clk_q | tt | at most 256 | ns | 31.91 | 224.09 | 32.04 | 223.96 | met |
| startup_clk_q | ss | at most 256 | ns | 63.85 | 192.15 | 63.7 | 192.3 | met |
| startup_clk_q | ff | at most 256 | ns | 22.69 | 233.31 | 22.6 | 233.4 | met |
| startup_clocks | tt | at least 1 |  | 1 | 0 | 1 | 0 | met |
| startup_clocks | ss | at least 1 |  | 1 | 0 | 1 | 0 | met |
| startup_clocks | ff | at least 1 |  | 1 | 0 | 1 | 0 | met |

Rows met at 0.15 fF and missed at 0.3 fF: pfd_reset_max at ss, pwin_both_sides at ss.
<!-- wires: end -->

## Crossed corners

The shortest bench of each block was run again at the crossings that the specification's ranges allow, slow and cold, fast and hot at low supply, and passives against transistors.

<!-- crossings: begin -->
<!-- generated by doc/tables.py crossings (make crossings); rerun it rather than editing this part -->

The sign-off corners pair slow devices with high temperature and low supply, and fast devices with low temperature and high supply. Each crossing below moves one corner to another end of the specification's ranges (0.7 V +-5 %, -40 to 125 C, R and C +-20 %), and the benches ran once there, outside CI. A row with a point of its own keeps that point under the crossing, except where the crossing sets the same parameter. Rows held at the typical corner alone are left out, and a dash marks a row whose corner or bench the crossing does not cover. Every figure comes from the schematic netlists of the cells.

| Crossing | Corner | Changed | Commit | Command | CPU time |
|---|---|---|---|---|---|
| ss_cold | ss | temp -40 | acb7573-dirty | `signoff sim signoff/fellowphase.toml pfd cp vi_step ring d2c div2iq divn trim dutydet cycles --corner ss --at temp=-40 -j 4 --out build/crossings/ss_cold` | 23 min over 11 bench runs |
| ff_hot_low | ff | temp 125, vdd 0.665 | acb7573-dirty | `signoff sim signoff/fellowphase.toml pfd cp vi_step ring d2c div2iq divn trim dutydet cycles --corner ff --at temp=125 --at vdd=0.665 -j 2 --out build/crossings/ff_hot_low` | 20 min over 11 bench runs (1 printed no CPU time and are not counted) |
| ss_rc_low | ss | rscale 0.8, cscale 0.8 | acb7573-dirty | `signoff sim signoff/fellowphase.toml pfd cp vi_step ring d2c div2iq divn trim dutydet --corner ss --at rscale=0.8 --at cscale=0.8 -j 2 --out build/crossings/ss_rc_low` | 9 min over 9 bench runs |
| ff_rc_high | ff | rscale 1.2, cscale 1.2 | acb7573-dirty | `signoff sim signoff/fellowphase.toml pfd cp vi_step ring d2c div2iq divn trim dutydet --corner ff --at rscale=1.2 --at cscale=1.2 -j 2 --out build/crossings/ff_rc_high` | 11 min over 9 bench runs |

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| iq_range_low | at most 2 | GHz | 1.331 met | 1.7867 met | 1.5828 met | 1.1605 met |
| iq_range_high | at least 3 | GHz | 3.6291 met | 4.4523 met | 4.2728 met | 3.886 met |
| band_overlap | at least 10 | % | 33.87 met | 23.23 met | 20.15 met | 53.33 met |
| lock_cycles_count | at most 0 |  | 0 met | 0 met | - | - |
| lock_cycles_sign | at most 0 |  | 0 met | 0 met | - | - |
| model_agreement | at most 20 | % | 0.23 met | 0.67 met | - | - |
| ring_divide | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| ring_divide_ff_rc_high | at most 0 |  | - | not measured | - | 0 met |
| iq_range_low_ff_rc_high | at most 2 | GHz | - | not measured | - | 1.1605 met |
| iq_range_high_ff_rc_high | at least 3 | GHz | - | not measured | - | 3.886 met |
| band_overlap_ff_rc_high | at least 10 | % | - | not measured | - | 53.33 met |
| cycles_start_in_lock | -5 to 5 | ps | -0.12 met | -0.15 met | - | - |
| cycles_ring_frequency | 5.97 to 6.03 | GHz | 6.0005 met | 6.001 met | - | - |
| pfd_reset_min | at least 40 | ps | 61.89 met | 56.18 met | 74.96 met | 43.38 met |
| pfd_reset_max | at most 80 | ps | 63.31 met | 57.97 met | 77.3 met | 45.13 met |
| pwin_both_sides | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| pump_match | at most 5 | % | 0.21 met | 2.86 met | 2.32 met | 0.16 met |
| pump_enable_charge | at most 50 | fC | 0 met | 0.0123 met | 0.011 met | 0.0002 met |
| pump_disable_charge | at most 50 | fC | 0.0002 met | 0.0055 met | 0.0034 met | 0.0005 met |
| pump_enable_pulsed_charge | at most 5 | fC | 0.0454 met | 0.0394 met | 0.0327 met | 0.0323 met |
| divider_recovery | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| divider_fmax | at least 4.6 | GHz | 12 met | 12 met | 12 met | 12 met |
| trim_range | at least 5 | % | 6.8783 met | 6.8796 met | 7.2049 met | 6.2291 met |
| trim_step | at most 0.35 | % | 0.2442 met | 0.2452 met | 0.2609 met | 0.2163 met |
| trim_monotonic | at least 1 |  | 1 met | 1 met | 1 met | 1 met |
| trim_iq_delay | at most 0.46 | ps | 0.3088 met | 0.2746 met | 0.3342 met | 0.2008 met |
| d2c_top | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| div2iq_top | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| d2c_ring_divide | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| div2iq_ring_divide | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| div2iq_latch_spacing | -0.3 to 0.3 | deg | -0.2004 met | -0.06027 met | -0.115 met | -0.09601 met |
| div2iq_output_spacing | -0.3 to 0.3 | deg | -0.1932 met | -0.05804 met | -0.09742 met | -0.09898 met |
| dutydet_decisions | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| dutydet_offset_chop0 | -3 to 3 | % | 1.469 met | 1.344 met | 1.406 met | 1.281 met |
| dutydet_offset_chop1 | -3 to 3 | % | -1.719 met | -1.469 met | -1.531 met | -1.406 met |
| dutydet_offset_mean | -0.3 to 0.3 | % | 0.125 met | 0.0625 met | 0.0625 met | 0.0625 met |
| d2c_offset | at most 5 | mV | 3.111 met | 4.278 met | 4.394 met | 3.393 met |
| current_loop_bandwidth | at least 100 | MHz | 3189.1 met | 198.1 met | 157.7 met | 3431.4 met |
| current_loop_damping | at least 0.7 |  | 0.873 met | 0.816 met | 0.768 met | 0.889 met |
| swing_loop_bandwidth | at least 100 | MHz | 259.1 met | 259.7 met | 221 met | 274.7 met |
| swing_loop_damping | at least 0.7 |  | 0.806 met | 0.833 met | 0.817 met | 0.809 met |
<!-- crossings: end -->

The first run of the crossings also stopped three testbenches without a figure. The pfd testbench found no operating point at ss and -40 °C, and the d2c and div2iq testbenches stopped on their top-frequency run at ff with R and C at +20 %. The testbenches now use a 10 GΩ shunt and a 1 ps step there, the circuits were not changed, and the sign-off corners keep their figures within 0.21 ps (design notes "PFD testbench operating point at ss and -40 °C" and "d2c top-frequency run at ff with R and C +20 %"). The table holds the runs made after that change for ss_cold and ff_rc_high. The ring at ff, 125 °C and 0.665 V with R and C at +20 % does not start in band 0, so the four ring rows that carry R and C at +20 % have no figure at ff_hot_low (design note "Ring start at ff and 125 °C with R and C +20 %"). The model bench at ss and -40 °C is described under "Running the model".

## Routed logic

The logic's top, `fp_ctrl`, goes through the stock OpenROAD flow scripts of the asap7 platform (`flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`, run by `make flow` or the `flow` bench). Synthesis maps to the slow library, and the flow repairs timing at the slow and fast corners together with a hold margin of 20 ps. The routed layout is then timed in two OpenSTA sessions, one corner each, with the SDC's 5 % derate and the parasitics that OpenRCX extracts from the routed layout. The reference `clk` has a period of 4000 ps, and `fb` is constrained as a clock of 1700 ps (4.6 GHz divided by 8). The rows take the worse of the two corners for setup and for hold, because the input paths meet hold tighter at the slow corner (design note "Hold of the logic's input paths at the slow corner"), and the route must end with no violation (rows flow_setup_slack, flow_hold_slack and flow_violations).

![Routed logic](plots/routed_logic.png)

<!-- flow: begin -->
| Figure | slow | fast | Row, limit |
|---|---|---|---|
| worst setup slack (ns) | 1.359 | 1.541 | flow_setup_slack, at least 0 |
| worst hold slack (ns) | 0.029 | 0.019 | flow_hold_slack, at least 0 |
| detailed-route violations | 0 | | flow_violations, at most 0 |
| slew, capacitance and fanout violations | 0 | 0 | flow_violations |

The worst setup path runs from `fbcount.second[3]` on the falling edge to `fbcount.delta[3]` on the rising edge, so it has half a period. The synthesised netlist has 2,389 cells (333 flip-flops, 323.6 µm²). After placement, repair and routing the block holds 2,824 cells without fill and taps, 359 µm² in a core of 917.7 µm² (39 %), on a die 34.4 µm square. The core is left at 35 % utilisation because at 50 % the detailed router needed six passes (design note "Detailed routing time of the logic"). A run takes about 7 minutes of wall time and 11 CPU minutes on two cores.

The figures come from the routed layout of a development run of the flow bench (`signoff sim signoff/fellowphase.toml flow -j 2`) on the logic of acb7573, timed again by the bench's present slack script. The kit's KLayout rule deck is not part of the bench. Run once on this layout through the flow's `make drc`, it reported 110 markers: 30 inside the kit's own cells and via masters, and 80 in the routing under rules that the router's technology LEF does not carry (design note "KLayout rule deck on the routed logic"). These stand in the pending list.
<!-- flow: end -->

## Faults

The sign-off configuration plants four faults in copies of the design, two in circuits, one in the logic and one in the routed logic, and each must fail its row.

<!-- faults: begin -->
| Fault | Slip | Row it must fail | Without the fault | With the fault |
|---|---|---|---|---|
| pump_bits_crossed | the select lines of pump DAC bits 2 and 3 are crossed at their switches in `cp` | loop_bandwidth_mode0, 3 to 10 MHz | 6.852, 5.078, 7.623 MHz | 11.473, 8.371, 13.377 MHz |
| trim_bit5_half | the bit 5 capacitor of the trim bank has the fins of bit 4 | trim_monotonic, at least 1 | 1, 1, 1 | 0, 0, 0 |
| band_raw_counts | the band search compares the raw counts of the two bands around the target instead of their distances from it | logic_bench, at most 0 | 0 failures | 2 failures (search_nearest_above, bias_fast_steps) |
| layout_router_passes | the detailed router stops after three passes, where this floorplan needs four | flow_violations, at most 0 | 0 | 27 |

Each fault is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. The figures are given at tt, ss and ff where the row has corners. The three faults in circuits and logic come from `signoff run --only faults` on a copy of the configuration that held only their entries and benches (model, trim and logic), the layout fault from a development run of the flow bench on a patched copy, all on the design of acb7573. The pump fault also moves the bandwidth of modes 1 and 2 and the trim fault also fails trim_range, but each entry names one row.
<!-- faults: end -->

## Status

Every analog block exists with its own bench, and every row of the results was run at tt, ss and ff in the sign-off run named there. The lock rows are met in their two runs. The settling run, whose oscillator carries the fitted bias path, settles a 250 ps step at every corner, and in ten cycles of the whole transistor core the feedback count and the sign of the pump charge are right in every cycle. Every bench takes its pump code from the one table of the register package, and the loop meets bandwidth and peaking in all three modes at every corner with it.

Random jitter is met at every corner on the corrected estimate, 2.63, 3.09 and 2.95 ps at tt, ss and ff against 4 ps. The corrected budget first showed 13.8 to 19.8 ps on the previous circuits, nearly all of it the swing loop's noise on the ring's loads. The seeded-transient check agreed with the budget within 0.9 dB in every band, with that noise leading up to 500 MHz. The loads now sit on a held copy of vbn. The ring at three times its fins, a quieter band decoder, a quieter reference and a new pump table, R2 and C1 did the rest (design notes "Ring bias noise through the swing loop" and "Pump table on the fast ring gain", record "Random jitter attempts"). The core draws 10.8 mW at tt, of which the ring takes 7.4 mW.

A review of the hold found two faults at the sequencer's events (design review RV13 and RV14, design note "Load-bias hold at release and on band changes"). When bias_fast fell, the hold kept the level that the boosted swing amplifier had set, so the ring drifted by a few percent on the nominal die and by up to 28 % on the worst seeds over the hold's 10 to 23 µs. A delay node in vi now keeps the hold bypassed for 205 to 458 ns after bias_fast falls, so the plain loop settles first and the ring moves by at most 0.33 % across the release on the nominal die (development transients, schematic). After release a band change still meets the old band's load bias, so the sequencer raises bias_fast for every band or tap change, relock and mode write. The model carries vbl as its own state (RV15), and its band-change case shows the error without the boost and none with it. The per-seed check of the release in the `ring_mismatch` bench stands in `signoff/pending`.

The logic calibrates the loop by itself. Around the fitted model it starts the core, finds the nearest band, locks and trims the duty in 4.0, 4.9 and 4.4 µs at tt, ss and ff (model, sign-off run at dc3e59a) (the stretch row asks under 5 µs), and keeps lock while the load-bias hold settles over the next 70 µs. Building it showed that the pump's preset could not bring C1 to the mid tap in less than 4 to 6.5 µs, so the band search would have counted on a control voltage still rising. The preset now charges C1 directly (design note "Pump preset taps and settling"). Every case of the logic's own bench, its reset test and its 18 closed-loop cases passes. The duty after trim is met over 20 seeds at every corner, and the band chosen at one temperature extreme keeps at least 109 mV to the ends of the pump's window at the other.

The range under mismatch is not met. Over the 20 seeds of the `ring_mismatch` bench the ring's tail current spreads by up to -28 % and the load share moves with the seed, so the worst seeds miss the top at 6 GHz and the bottom at 4 GHz, and band 0 stops on eight seeds at ss (record "Ring range under mismatch attempts"). The I/Q spacing under mismatch misses its row by six to ten times. It is set by the duty of ck, which carries the offset of the ring's outputs and of d2c (record "Attempts on iq_spacing"). The logic goes through the kit's stock OpenROAD flow with no routing violation and positive setup and hold slack at both corners (see "Routed logic"), and the kit's KLayout rule deck, which the flow bench does not run, still marks the routing. Four planted faults each fail their row (see "Faults"). Doubling every wire load costs the PFD its reset width at ss, and one crossed corner stops the ring's lowest band (see "Wire loads" and "Crossed corners"), and at ss and -40 °C the loop bandwidth of modes 1 and 2 rises just over 10 MHz in the model. The whole of CI exceeds its aim of 30 minutes.

## Open rows

The pending list (`signoff/pending`) holds every row that is not met and every part that is not done. The rows of the specification that are not met are these, with the figures of the sign-off run at acb7573 (schematic), which equal those at dc3e59a.

| Row | tt | ss | ff | Reason |
|---|---|---|---|---|
| iq_range_high_mismatch | 2.964 GHz | 2.988 GHz | 3.319 GHz | The ring's tail current at the lock point spreads by -20 to +7 % over the seeds at tt and -28 to +10 % at ff. Seven attempts are recorded in "Ring range under mismatch attempts". The run at e8b6afc, with other draws per seed, reached 3.054 GHz at ss. |
| iq_range_low_mismatch | 2.041 GHz | 1.463 GHz | 2.800 GHz | The tail current spread and the load share of the replica move band 0 by about a factor of two. The ss figure covers only the seeds that ran. The run at e8b6afc gave 1.968 GHz at tt. |
| ring_mismatch_failed_seeds | 2 | 8 | 3 | At ss band 0 does not oscillate on eight seeds, where the vbn device is nearly off and the diode loads alone have too little gain (design note "Ring range and start under mismatch"). |
| iq_spacing | 17.68° | 19.83° | 30.39° | Q and I come from the two edges of ck, so the spacing is the duty of ck. The ring's op − on offset carries 6.8 to 9.6° one sigma and d2c 2.0 to 3.0°. Three attempts at tt reached 7.34° at best, and a duty corrector on ck is the remaining direction. |
| iq_failed_seeds | 0 | 1 | 0 | At ss seed 118 runs its ring at 7.58 GHz with 40 mV of swing at op at the nominal die's lock point, and its spacing drifts from -24.7 to -22.3° over the measured edges. |

The first four rows have at least three recorded attempts each (records "Ring range under mismatch attempts" and "Attempts on iq_spacing" under `doc/notes/`), with the best figure of every attempt. These parts of the work are also open.

| Item | Reason |
|---|---|
| flow_drc | the kit's KLayout rule deck, run once outside CI, marks 110 places on the routed logic, 30 in the kit's own cells and via masters and 80 in the routing under rules that the router's technology LEF does not carry, and the flow bench does not run it |
| doubled_wire | at 0.3 fF pfd_reset_max reaches 105.38 ps at ss (at most 80) and pwin_both_sides 1 at ss, see "Wire loads" |
| crossings | at ff, 125 °C and 0.665 V with R and C at +20 % the ring's band 0 does not start, see "Crossed corners" |
| crossing_bandwidth_ss_cold | at ss and -40 °C the model gives 10.475 MHz in mode 2 and 10.067 MHz in mode 1, see "Running the model" |
| ci_time | the clean-clone run of `.ci/run` at c90958d took 4,010 s of wall time and about 432 CPU minutes on 8 cores (3,620 s and 395 at a7d7606 with the same benches), against 35 minutes and 220 CPU minutes (see "CPU time"). Three attempts are recorded (design note "Attempts on the CI budget"); the 2 ps step that nearly every run holds is set by a NaN in ngspice's Newton iterations at converter and divider edges (design note "Why steps above 2 ps stop the clock-path runs") |
| standby_clock_path | with en low the clock path rests at mid level (i at 0.43 V at tt), which draws part of the 400 to 600 µA of the standby bench, and the ring or d2c needs a defined level while disabled |
| loop_full | `make loop-full` was run only on the circuits of commit 3a4791b, stopped after 400 ns, and never on the present circuits |
| load_hold_release | the per-seed release check of the load-bias hold in the `ring_mismatch` bench (design review RV13) is not built |

## Running the model

The model needs the Python environment and the compiled oscillator (`make all`), ngspice 45 with OSDI and XSPICE, OpenVAF, Verilator with ngspice's `vlnggen` and a C++ compiler for the cold start, and the ASAP7 PDK under `$PDK_ROOT/asap7`. It runs from the project's root on one thread.

```
.venv/bin/python benches/model.py
SIGNOFF_CORNER=ss .venv/bin/python benches/model.py
SIGNOFF_CORNER=ss SIGNOFF_TEMP=-40 .venv/bin/python benches/model.py
```

Without variables the bench runs at tt, and `make bench NAME=model CORNER=ss` does the same as the second line. SIGNOFF_CORNER (tt, ss or ff) picks the process and the corner's supply, temperature and passives from the corner table in `fellowphase/spice.py`. SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RSCALE and SIGNOFF_CSCALE each override one of them, so the third line runs slow devices at 0.665 V with R and C at +20 %, but at -40 °C. The wire load stays at 0.15 fF. The run folder is `build/dev/model/<corner>`, named after SIGNOFF_CORNER alone, so a crossed run overwrites the plain corner's files. Under `signoff` the header, netlist and folder come from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR instead.

The bench finds the 6 GHz lock point on the transistors, fits the loop, runs the behavioural step, builds the noise budget and the spur, and runs the cold start with the logic. It prints one `name = value` line per figure on stdout, the figures that the rows read among them (bw_mhz, peaking_db, rj_ps, spur_dbc, coldstart_us, step_agreement_pct and model_error_before_step_ps). The loop_gain bench (`make bench NAME=loop_gain`) prints the bandwidth and peaking of all three modes from the same kind of fit. Progress, the bias noise by device and the closed loop's parameters go to stderr. The folder keeps `phase_noise.csv`, `isf.csv`, `ring_node_noise.csv`, `model_step.csv` and `coldstart.csv`. A failed simulation ends the bench with exit status 1 and a line that starts with "model bench failed".

The third command was run as a development run of the model on the circuits of commit acb7573, at the ss process with 0.665 V and R and C at +20 %, but at -40 °C. The first attempt stopped because the operating point of the bias noise run did not converge at that temperature. The bias noise run now retries with a 100 GΩ shunt on every node when its operating point fails, and says so on stderr (design note "Operating point of the bias noise run at ss and -40 °C"). The second attempt ran to the end in 484 CPU s on one thread. It printed the following figures among others.

| Figure | mode 0 | mode 1 | mode 2 | Limit |
|---|---|---|---|---|
| lock band, vctrl (V) | 2, 0.3318 | 4, 0.3644 | 7, 0.3265 | |
| pump code | 5 | 8 | 9 | |
| loop bandwidth (MHz) | 7.837 | 10.067 | 10.475 | 3 to 10 |
| peaking (dB) | 0.596 | 0.513 | 0.500 | at most 2 |

In mode 2 it also gave rj_ps 2.652, spur_dbc -79.8, step_agreement_pct 11.4 and coldstart_us 4.390. The bandwidth of modes 1 and 2 is over its limit at this crossing (design note "Loop bandwidth at ss and -40 °C"), which stands in the pending list.

`model/run.py` runs the behavioural loop from parameters given by hand, without any transistor run (`model/run.py --help`). The block description "Behavioural loop model" gives the calls that run the fitted model from another bench.

## CPU time

Each bench run uses one thread, with all 8 cores busy.

<!-- cpu: begin -->
<!-- generated by doc/tables.py cpu (make cpu); rerun it rather than editing this part -->

CPU seconds printed by each bench (`cpu_s`, this process and its simulator runs, user and system) in the sign-off run at commit c90958d, from `doc/tables.py cpu`. The benches of the spec check took 390 CPU minutes in all.

| Bench | tt | ss | ff | Other points |
|---|---|---|---|---|
| iq | 1,023 | 1,069 | 1,684 |  |
| ring_mismatch_low | 974 | 889 | 1,407 |  |
| duty | 988 | 961 | 1,006 |  |
| settle | 589 | 608 | 720 |  |
| startup | 633 | 617 | 634 |  |
| cycles | 578 | 544 | 732 |  |
| ring_mismatch | 476 | 453 | 606 |  |
| loop_gain | 292 | 293 | 318 |  |
| ring | 190 | 185 | 198 | 205 at ff_cscale_1.2_rscale_1.2 |
| model | 241 | 242 | 236 |  |
| supply | 196 | 156 | 213 |  |
| flow | 537 |  |  |  |
| logic | 465 |  |  |  |
| divn | 162 | 148 | 147 |  |
| ring_mismatch_release | 90 | 90 | 276 |  |
| band_drift | 90 | 159 | 108 |  |
| d2c | 58 | 73 | 70 |  |
| trim | 67 | 68 | 58 |  |
| pfd | 62 | 61 | 62 |  |
| div2iq | 64 | 61 | 55 |  |
| cp | 25 | 25 | 45 |  |
| dutydet | 28 | 25 | 27 |  |
| vi_step | 12 | 12 | 16 |  |
| standby | 7 | 8 | 8 |  |

Each planted fault reruns its row's bench at that bench's corners; they took 40 CPU minutes.

| Fault | Bench | tt | ss | ff | Other points |
|---|---|---|---|---|---|
| band_raw_counts | logic | 534 |  |  |  |
| layout_router_passes | flow | 625 |  |  |  |
| pump_bits_crossed | loop_gain | 340 | 347 | 349 |  |
| trim_bit5_half | trim | 57 | 55 | 71 |  |
<!-- cpu: end -->

The logic and flow benches run once, with no corner, and stand under tt; the ring's point ff_cscale_1.2_rscale_1.2 is ff with R and C at +20 %.

The whole of `.ci/run` at c90958d took 4,010 s of wall time and about 432 CPU minutes on 8 cores (the faults 699 s of wall time), over the budget of 35 minutes and 220 CPU minutes (listed in `signoff/pending`). The same benches took 3,620 s and about 395 CPU minutes at a7d7606. The benches that printed a CPU figure in both runs printed 20,472 and 22,218 CPU s (+8.5 %), and single small benches moved by -30 to +80 %, partly because most benches now also count the system time of their simulator runs; with no other work on the machine, a CPU figure of this machine holds to about 10 % from run to run. The startup bench runs 80, 105 and 60 ns at tt, ss and ff since the swing loop charges the load-bias hold while the bias settles, with steps up to 10 ps while the ring is still quiet (design note "Coarse steps in the quiet part of the power-up run").

## Simulation notes

The benches run ngspice with one thread and fixed seeds. Mismatch is `delvtrand` on every device, drawn from a Gaussian of `vtmm` (10 mV in the mismatch runs, 0 elsewhere). In runs without mismatch the benches join devices that share every terminal, model and length into one device with the summed fin count before they simulate. This is exact when `vtmm` is 0. A joined netlist carries a mark on its first line, and `spice.run` refuses any deck that holds one, itself or through an include, while it sets `vtmm` to anything but a plain zero.

The PFD does not converge on some latch flips at larger time steps (design note "Settling run stops on a PFD latch flip"), so the decks that hold it place a Verilog-A guard on the reference and feedback edges (`fellowphase/step_guard.va`). The settling run steps 3 ps (2 ps at ff) for about 400 ps after every edge and up to 40 ps in between. The standby run holds 3 ps for its first 2 ns and then allows 50 ps. Steps of 5 ps (3 ps at ff) with 100 ps between edges saved about a quarter of the settling run's iterations in development, but stopped the 1 µs run at tt on a time step too small at 57 ns in sign-off, so they were taken back (design note "Larger steps in the settling run"). The behavioural oscillator bounds the step at each upward crossing of its I output, so the feedback edges do not depend on the step. The band search, the power-up, cycles and supply runs use Gear integration, because the trapezoidal rule stops on a time step too small at ff once the core's dividers start. Ring points, the power-up run and the bias-loop steps hold 1.5 ps at ff, because the rebuilt ring's faster edges stopped them at 2 ps. Those stops, and those of every clock-path deck above 2 ps, are a NaN in the first Newton iterations at a converter or divider edge: ngspice evaluates OSDI devices at the last iterate, also when it retries a step, so every retry starts from the NaN (design note "Why steps above 2 ps stop the clock-path runs").

ngspice's wrdata is set to twelve digits, and a time point written twice is dropped when a table is read.

The ngspice header written by `fellowphase/spice.py` for runs outside the sign-off tool, and the one that tool writes, both set `.option seed`. ngspice keeps the first seed it reads, so a bench that loops over seeds puts its own seed line above the header's include.

The closed loop with the logic runs the RTL in ngspice through d_cosim, built by ngspice's own `vlnggen` script with Verilator. In ngspice 45 that script's shim reads the bits of a port wider than 32 through a 32-bit shift, so bits 31 and up of the logic's 55-bit output vector read wrong. The build copies the shim into its own run folder, with 64-bit shifts, where `vlnggen` finds it first (`fellowphase/logicloop.py`). It also names the library after the first `.v` file that it is given, so the build passes an empty one. Icarus 13 takes no array parameters, so the reset test compiles a copy of the package in which the pump table is one flat vector.

## Plots

The tuning-curve, lock-transient and phase-noise plots are generated files, written by `doc/plots/make_plots.py` from the ring, settle and model benches at tt in the clean-clone sign-off run at commit cd11132. Its circuits differ from the present ones only in the hold's release delay (schematic blocks, the settling run with the fitted oscillator and divider, and the phase noise an estimate of the fitted model). The cold-start plot comes from the model bench at tt in a development run on the circuits and logic of commit bad150e, and the routed-logic plot from the logic's OpenROAD flow.
