# FELLOWPHASE

FELLOWPHASE is a quadrature core-clock generator for a many-core accelerator. An integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK at 0.7 V ±5 % (-40 to 125 °C) takes a 250 MHz reference and delivers I and Q clocks at 2.0, 2.5 or 3.0 GHz, with 50 % duty, to a two-phase datapath. The oscillator is a three-stage differential ring of PMOS source-coupled pairs with symmetric loads, biased by a replica so that its swing and current hold against supply steps and device mismatch. It runs at twice the output frequency, and a master-slave divider by two gives I and Q.

```
 ref ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────┐ vbp,vbn ┌─────────────┐ ck,ckb ┌─────┐ i,q ┌───────────┐
       │ PFD ├──────►│ pump+UGA ├──┬───►│ V-I + replica├────────►│ ring 3 x dif├──►D2C─►│ ÷2  ├────►│ trim+buf  ├──► clk_i, clk_q
 fb ──►└──┬──┘       └────▲─────┘  │    └──────▲───────┘         └─────────────┘        │ I/Q │     └─────┬─────┘
  ▲       │ pwin     icp  │      R2,C1,C3      │ band                                   └──┬──┘           │
  │       ▼               │                    │                                           │ i            ▼
  └──────────────────── ÷8/10/12 ◄──────────────────────────────────────────────────────────┘      RC average + chopped comparator
```

| Mode | Ring | I and Q | Feedback divider | Total ratio |
|---|---|---|---|---|
| 0 | 4.0 GHz | 2.0 GHz | 8 | 16 |
| 1 | 5.0 GHz | 2.5 GHz | 10 | 20 |
| 2 | 6.0 GHz | 3.0 GHz | 12 | 24 |

The design is pre-layout. Every figure below comes from the schematic (first-cut transistor netlists under `circuits/`, ideal R and C scaled by the corner, 0.15 fF on every local net, no mismatch unless stated) or from the behavioural model, as each row says. No analog block is drawn.

## Results

Corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, R and C +20 %) and ff (0.735 V, -40 °C, R and C -20 %).

Every figure in this table comes from one `signoff run signoff/fellowphase.toml` made by `.ci/run` on a fresh clone at commit 996eb91 (schematic blocks, and the fitted model for the model rows), which ended SIGNOFF OPEN. Rows not met are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| iq_range_low | ≤ 2.0 GHz | 0.9719 | 1.117 | 1.846 | ring | met |
| iq_range_high | ≥ 3.0 GHz | 4.268 | 3.157 | 5.679 | ring | met |
| band_overlap | ≥ 10 % | 21.25 | 16.91 | 20.73 | ring | met |
| supply_pushing | ≤ 0.3 % | 0.122 | 0.2233 | 0.0668 | supply | met |
| loop_bandwidth | 3 to 10 MHz | 6.193 | 6.965 | 5.054 | model | met |
| loop_peaking | ≤ 2 dB | 0.669 | 1.024 | 0.977 | model | met |
| random_jitter | ≤ 4 ps | 6.81 | 10.24 | 5.715 | model | not met at tt, ss, ff |
| static_phase_error | ≤ 40 ps | 1.47 | 1.46 | 0.24 | pfd_cp | met |
| duty_after_trim | ≤ 1.5 % | no value | no value | no value | duty | not met at tt, ss, ff |
| iq_spacing | ≤ 3 deg | no value | no value | no value | iq | not met at tt, ss, ff |
| lock_typical | ≤ 700 ns | 60 |  |  | settle | met |
| lock_corners | ≤ 700 ns | 60 | 60 | 60 | settle | met |
| lock_cycles_count | ≤ 0  | 0 | 0 | 0 | cycles | met |
| lock_cycles_sign | ≤ 0  | 0 | 0 | 0 | cycles | met |
| power | ≤ 20 mW | 5.229 |  |  | cycles | met |
| model_agreement | ≤ 20 % | 4.54 | 17.24 | 1.14 | cycles | met |
| reference_spur | ≤ -35 dBc | -108.5 | -112.5 | -100.7 | model | stretch, met |
| ring_divide | ≤ 0  | 0 | 0 | 0 | ring | met |
| cycles_start_in_lock | -5 to 5 ps | -0.14 | -0.12 | -0.17 | cycles | met |
| cycles_ring_frequency | 5.97 to 6.03 GHz | 5.999 | 5.999 | 6.003 | cycles | met |
| model_step_agreement | ≤ 20 % | 7.1 | 7.2 | 6.6 | model | met |
| model_starts_in_lock | -1 to 1 ps | 0.05 | 0.05 | 0.05 | model | met |
| pfd_reset_min | ≥ 40 ps | 56.02 | 74.72 | 43.96 | pfd | met |
| pfd_reset_max | ≤ 80 ps | 57.43 | 77.35 | 45.02 | pfd | met |
| pwin_both_sides | ≤ 0  | 0 | 0 | 0 | pfd | met |
| pump_match | ≤ 5 % | 0.26 | 2.61 | 0.14 | cp | met |
| pump_enable_charge | ≤ 50 fC | 0.0001 | 0.0048 | 0.0004 | cp | met |
| pump_disable_charge | ≤ 50 fC | 0.0005 | 0.0006 | 0.0007 | cp | met |
| pump_enable_pulsed_charge | ≤ 5 fC | 0.0226 | 0.0398 | 0.0002 | cp | met |
| divider_recovery | ≤ 0  | 0 | 0 | 0 | divn | met |
| divider_fmax | ≥ 4.6 GHz | 12 | 12 | 12 | divn | met |
| trim_range | ≥ 5 % | 6.552 | 7.205 | 6.229 | trim | met |
| trim_step | ≤ 0.35 % | 0.235 | 0.2609 | 0.2163 | trim | met |
| trim_monotonic | ≥ 1  | 1 | 1 | 1 | trim | met |
| trim_iq_delay | ≤ 0.46 ps | 0.2445 | 0.3342 | 0.2008 | trim | met |
| d2c_top | ≤ 0  | 0 | 0 | 0 | d2c | met |
| div2iq_top | ≤ 0  | 0 | 0 | 0 | div2iq | met |
| d2c_ring_divide | ≤ 0  | 0 | 0 | 0 | d2c | met |
| div2iq_ring_divide | ≤ 0  | 0 | 0 | 0 | div2iq | met |
| div2iq_latch_spacing | -0.3 to 0.3 deg | -0.1151 | -0.09538 | -0.1059 | div2iq | met |
| div2iq_output_spacing | -0.3 to 0.3 deg | -0.1105 | -0.08384 | -0.1213 | div2iq | met |
| dutydet_decisions | ≤ 0  | 0 | 0 | 0 | dutydet | met |
| dutydet_offset_chop0 | -3 to 3 % | 1.344 | 1.406 | 1.281 | dutydet | met |
| dutydet_offset_chop1 | -3 to 3 % | -1.469 | -1.531 | -1.406 | dutydet | met |
| dutydet_offset_mean | -0.3 to 0.3 % | 0.09375 | 0.0625 | 0.0625 | dutydet | met |
| d2c_offset | ≤ 5 mV | 3.455 | 4.565 | 3.154 | d2c | met |
| current_loop_bandwidth | ≥ 100 MHz | 213.7 | 148.2 | 812.1 | vi_step | met |
| current_loop_damping | ≥ 0.7  | 0.814 | 0.737 | 0.903 | vi_step | met |
| swing_loop_bandwidth | ≥ 100 MHz | 195.1 | 143 | 352.3 | vi_step | met |
| swing_loop_damping | ≥ 0.7  | 0.815 | 0.73 | 0.893 | vi_step | met |
| standby_current | ≤ 1200 uA | 507.1 | 383.2 | 636.3 | standby | met |
| startup_bias | ≤ 256 ns | 20.59 | 34.36 | 12.54 | startup | met |
| startup_filter | ≤ 256 ns | 19.72 | 24.09 | 12.84 | startup | met |
| startup_ring | ≤ 256 ns | 14.57 | 33.31 | 8.83 | startup | met |
| startup_clk_i | ≤ 256 ns | 11.27 | 20.41 | 8.3 | startup | met |
| startup_clk_q | ≤ 256 ns | 11.18 | 20.32 | 8.22 | startup | met |
| startup_clocks | ≥ 1  | 1 | 1 | 1 | startup | met |

The band, lock voltage and pump code at 6 GHz are found by every bench that needs them. In the sign-off run the settle bench found:

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 6 GHz | 5 | 7 | 2 |
| lock voltage | 0.3381 V | 0.4106 V | 0.3213 V |
| Kvco at the lock voltage | 7.84 GHz/V | 4.49 GHz/V | 9.05 GHz/V |
| pump code | 3 | 7 | 2 |
| I-to-feedback delay (div2iq and divn) | 22.1 ps | 29.1 ps | 17.2 ps |
| ring and bias power at the lock voltage | 3.51 and 0.96 mW | 3.88 and 0.84 mW | 2.83 and 1.11 mW |
| edge error before the step | 0.09 ps | 0.21 ps | -0.07 ps |
| mean edge error over the last 20 cycles of the settling run | -2.56 ps | -2.40 ps | -2.82 ps |
| pwin high after settling | 0 | 0 | 0 |

### The lock in two runs

The whole transistor core costs about 12.6 CPU s per simulated ns, so the lock rows take the specification's two-run form. Every bench that needs the lock point finds it on the transistors at its own corner, each point a short run of vi, ring, d2c and the dividers as load (`fellowphase/tuning.py`). Short search points at vctrl 0.35 V choose the band that holds 6 GHz, the next band predicted from the ratio of about 1.15 between bands. Points settled for 2 ns then fix the lock voltage by secant steps until the ring is within 0.1 % of 6 GHz. Every bench takes the pump code of the chosen band from one table, the reset value of the ICP registers in the logic's package (`rtl/fp_pkg.sv`, read by `fellowphase/registers.py`): codes 3, 3, 3, 3, 3, 3, 4 and 4 for bands 0 to 7. No bench derives a code from a measured Kvco.

The settling run (`settle` bench) keeps the PFD, the pump and the loop filter as transistors. The ring with its V-I converter is a Verilog-A oscillator (`model/vco.va`, compiled by OpenVAF) with a quadratic fit of ring frequency against vctrl from the band's points, driven from vctrl through the two bias-loop lags that the model fits (design note "Bias lags in the settling run"). The dividers are an XSPICE divider by 12 whose delay comes from a 10 ns run of div2iq and divn at 6 GHz with the core's loads. C1 and C3 start at the fitted lock voltage, the pump code comes from the table, the PFD's flip-flops start reset, and the reference, driven through 200 Ω with 20 ps edges, advances by 250 ps after 20 ns. The run lasts 1 µs after the step. `settled_ns` is the time from the step after which every reference-to-feedback edge error stays within 50 ps for at least 40 reference cycles to the end of the run.

The static offset (`static_error_ps`) is the magnitude of the mean edge error over the last 40 reference cycles of the same run, and the change from the 40 cycles before them is printed as its drift.

The transistor run (`cycles` bench) starts the whole core from the operating point of bias, ring, converter, pump and filter at the lock voltage while the reference copies fb, so the pump stays quiet. A `uic` start leaves the kit devices' internal nodes at 0 V, so every node of that operating point is held through 1 S for the first 0.3 ns and then released. At the first fb edge after 6.5 ns the run places the reference on a 4 ns grid advanced by 250 ps and runs ten reference cycles. It counts the I cycles between feedback edges, reads the net pump charge of each cycle from the filter's capacitor voltages, and averages the supply power. The fitted model is started from the core's vctrl, C1 voltage and fb phase, and its change of edge error since the step is compared with the transistors'.

![Lock transient at tt, settling run](doc/plots/lock_transient_tt.png)

`make loop-full` is the whole transistor core closed for 1 µs at tt (`benches/loop.py`), started in lock from the operating point of bias, ring, converter, pump and filter as the cycles run is, with the reference a copy of fb until a 250 ps step. It writes its waveform at every 100 ns after the step, and `benches/loop.py --record` reports from what a stopped run left. It was run once at tt on the circuits of this commit, with the lock search of commit 64845ac and before the 0.3 ns bias hold was added to its start (schematic, Gear, 2 ps step, one thread, about 20 CPU s per simulated ns), and it was stopped at 535 ns after about 11,000 CPU s. Its record to 500 ns after the step was read with `--record`. The ring ran at 5.972 GHz at the step (band 5, code 3, 0.3381 V). The edge error rose from 268 ps to 290 ps at 12 ns while the loop took out that offset, then fell on the R2·C1 tail, and settled within 50 ps at 216 ns after the step (at least 40 cycles held), but it kept drifting through zero to -27.8 ps over the last 20 cycles of the record. vctrl never fell, so the drain of the earlier run is gone (design note "Pump enable dumps charge onto vctrl"). The core drew 5.25 mW over the last 200 ns of the record. The fitted model started from the same state does not agree over 400 ns: its error falls from 268 ps to 84 ps at 380 ns while the transistors' reaches -10 ps, an RMS difference of 68 ps, 33 % of the transistors' change. The run predates the bias hold of the cycles run, so its I_fix and swing-target filters started a few mV off after the `uic` start and relax over microseconds, which the model does not hold and which would also explain the drift. This is the likely cause but it is not proven, and a rerun with the hold (about six CPU hours) has not been made.

### The fitted model

The model bench fits the behavioural loop at the corner (`fellowphase/loopmodel.py`, described in `doc/blocks/model.md`): the oscillator from the band search, the pump's UP and DN currents at the chosen code, the PFD's reset width, the filter, and two lags for the bias loop fitted period by period to the ring frequency after a 10 mV vctrl step through vi, ring and d2c. Bandwidth and peaking come from the linear transfer of that loop, which is checked against a behavioural run with a 250 ps step at mode 2 (row model_step_agreement). Modes 0 and 1 are fitted at the corner the same way, each with its own lock point, band, table code, pump current and bias lags, and give their own bandwidth and peaking rows. The swing target follows the tail current at once while the swing loop follows it within a few ns, so the ring frequency overshoots a vctrl step and the slow lag's share is negative at most corners. Random jitter is an estimate from simulated sensitivities and device noise: the ring's impulse sensitivity from 20 charge kicks in one transient, `.noise` of the ring at 12 bias points of its cycle, of vi, of the pump and of R2, each shaped by the fitted loop, and a reference assumed at -150 dBc/Hz. It is never the jitter of a noiseless run.

![Phase noise at I by source, tt](doc/plots/phase_noise_tt.png)

### CPU time

Each bench run uses one thread. CPU seconds per corner in the sign-off run at commit 996eb91 (tt, ss, ff):

| Bench | tt | ss | ff |
|---|---|---|---|
| settle | 1,467 s | 1,378 s | 1,889 s |
| cycles | 1,307 s | 1,214 s | 1,390 s |
| pfd_cp | 458 s | 421 s | 552 s |
| startup | 653 s | 951 s | 494 s |
| supply | 611 s | 345 s | 518 s |
| ring | 456 s | 471 s | 444 s |
| model | 302 s | 269 s | 325 s |
| divn | 343 s | 333 s | 349 s |
| pfd | 170 s | 166 s | 166 s |
| trim | 142 s | 144 s | 139 s |
| div2iq | 151 s | 150 s | 140 s |
| d2c | 136 s | 124 s | 148 s |
| standby | 23 s | 23 s | 24 s |
| dutydet | 65 s | 63 s | 67 s |
| cp | 61 s | 60 s | 71 s |
| vi_step | 33 s | 31 s | 34 s |

The whole of that CI run took 3,435 s of wall time and about 322 CPU minutes on 8 cores, part of it while a second sign-off run shared the machine for about 10 minutes, over the aim of about 200 CPU minutes (listed in `signoff/pending`). The settling, cycles and static offset runs take about half of it.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the model, then runs the two runs of the lock rows side by side at the typical corner, the settling run (`benches/settle.py`) and the ten transistor cycles (`benches/cycles.py`), and prints a line at each phase (lock search, fits, every 100 ns of the settling transient) |
| `make test` | builds the Python environment and runs the measurement, tuning and model tests (pytest) |

`make signoff` runs the whole sign-off. `make settle`, `make cycles` and `make ring` run one bench, and `make bench NAME=supply` runs any bench under `benches/`, at the corner given by `CORNER=tt|ss|ff`. `make loop-full` runs the whole transistor core closed for 1 µs at the typical corner (`benches/loop.py`), which takes several CPU hours and is not part of sign-off.

The project needs these tools on the machine, which `.ci/run` checks for: ngspice 45 with OSDI and XSPICE, OpenVAF, the ASAP7 PDK under `$PDK_ROOT/asap7`, and `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `fellowphase_core.sp`, which wires them |
| `benches/` | block and loop benches (Python that writes and runs plain ngspice decks, with the longer decks as .cir files beside them) |
| `rtl/` | the logic's package with the reset values of the registers (`fp_pkg.sv`) |
| `fellowphase/` | deck assembly and ngspice runs (`spice.py`, which refuses a joined netlist in a mismatch run), waveform measurements (`measure.py`), the register reset values (`registers.py`), progress lines of long runs (`progress.py`), the band search, lock voltage and oscillator fit (`tuning.py`, `ring_point.cir`), the whole-core deck and its operating point (`core.py`, `core_bias.cir`), clock sources and edge counts for the clock-path benches (`clocks.py`), the fitted loop model (`loopmodel.py`), the noise budget (`noise.py`), and the step guard (`step_guard.va`) |
| `model/` | behavioural loop deck and its measurement decks: Verilog-A quadrature oscillator, XSPICE divider and PFD |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block descriptions, the design review, design-failure notes, plots |
| `tests/` | pytest cases for the measurement code, the tuning and clock helpers, the model and the noise budget |

## Ports of the core

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference |
| en | in | enables bias and ring, and releases the feedback divider from reset |
| bias_fast | in | shorts the I_fix filter's resistor while the bias settles after en |
| band[2:0] | in | ring band (tail legs 24, 27, 30, 34, 38, 43, 48, 54) |
| icp[3:0] | in | pump current code, (code + 2) units of vref over the pump resistor, from the ICP register of the selected band |
| div_sel[1:0] | in | 0: ÷8, 1: ÷10, 2 or 3: ÷12 |
| pre, pre_sel[1:0] | in | pre holds vctrl at 0.20, 0.35 or 0.50 V (ratios of vdd) and turns the pump off |
| pump_en | in | pump enable |
| trim_i[5:0], trim_q[5:0] | in | duty trim codes, higher code gives higher duty |
| cmp_clk, chop | in | duty comparator clock and chopping phase |
| clk_i, clk_q | out | I and Q clocks, Q a quarter period ahead of I, each drives a BUFx12f_ASAP7_75t_R input plus 5 fF |
| fb | out | feedback clock |
| pwin | out | high when the last reference edge's phase error was outside about ±150 ps |
| dcmp_i, dcmp_q | out | duty comparator decisions (high when the output's duty is above 50 %) |
| vctrl | out | control voltage, for observation |

## Status

Every analog block exists with its own bench, and every row in the table above was run at tt, ss and ff in the sign-off run named there. The lock rows are met in their two runs: the settling run settles a 250 ps step at every corner, and in ten cycles of the whole transistor core the feedback count and the sign of the pump charge are right in every cycle. The ring's range now meets all three range rows, read at i and q. The pump's own enable edge moves no charge into vctrl in the pump testbench and UP matches DN over the whole window, and the whole-core loop run settles from lock without the drain that an unsettled pump bias gave it before (above); the trim cell's I/Q delay spread is within its share of the spacing budget, the clock chain divides correctly at the ring's own small swing, the I and Q loads are balanced, and the kick detector is gated by en.

One loop row of the specification is not met and stands in `signoff/pending`. The random jitter estimate is 5.7 to 10.2 ps against 4 ps. Three design attempts are recorded: a wider loop bandwidth with C3 of 1 pF, quieter replica amplifiers, and a quiet band decoder with a ring three times as wide. The third brings the estimate to 2.4 to 3.2 ps. It first made the ring start too late in the startup bench at ss, which a faster precharge of the swing target mended at ss, but the whole change has not been through every bench at every corner, so it is kept on the branch low-jitter-ring and is not in the design yet (design notes "Random jitter estimate above the limit" and "Ring starts late at ss after the noise changes"). The model now agrees with the ten transistor cycles at every corner, and the ring runs at 6 GHz at the step, after the lock voltage was read from settled ring points and the whole-core start was held at its operating point (design note "Whole-core start for the cycles run"). Over 400 ns of the whole-core loop run the model does not yet agree (above). The logic, its flow, the duty and iq mismatch benches, the doubled-wire study, the crossed corners and the four faults are not built yet. The whole of CI exceeds its aim of about 200 CPU minutes.

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

The three plots are generated files, written by `doc/plots/make_plots.py` from the ring, settle and model benches at tt in the sign-off run at commit 14f0eb2 (schematic blocks; the settling run with the fitted oscillator and divider; the phase noise an estimate of the fitted model). The tuning curves join the two ends of each band, at vctrl 0.20 and 0.50 V.

## Simulation notes

The benches run ngspice with one thread and fixed seeds. Mismatch is `delvtrand` on every device, drawn from a Gaussian of `vtmm` (10 mV in the mismatch runs, 0 elsewhere). In runs without mismatch the benches join devices that share every terminal, model and length into one device with the summed fin count before they simulate. This is exact when `vtmm` is 0. A joined netlist carries a mark on its first line, and `spice.run` refuses any deck that holds one, itself or through an include, while it sets `vtmm` to anything but a plain zero.

The PFD does not converge on some latch flips at larger time steps (design note "Settling run stops on a PFD latch flip"), so the decks that hold it place a Verilog-A guard on the reference and feedback edges (`fellowphase/step_guard.va`). The settling run steps 3 ps (2 ps at ff) for about 400 ps after every edge and up to 40 ps in between, and the standby run holds 3 ps for its first 2 ns and then allows 50 ps. Steps of 5 ps (3 ps at ff) with 100 ps between edges saved about a quarter of the settling run's iterations in development, but stopped the 1 µs run at tt on a time step too small at 57 ns in sign-off, so they were taken back (design note "Larger steps in the settling run"). The behavioural oscillator bounds the step at each upward crossing of its I output, so the feedback edges do not depend on the step. The band search, the power-up, cycles and supply runs use Gear integration, because the trapezoidal rule stops on a time step too small at ff once the core's dividers start. Ring points, the power-up run and the bias-loop steps hold 1.5 ps at ff, because the rebuilt ring's faster edges stopped them at 2 ps.

ngspice's wrdata is set to twelve digits, and a time point written twice is dropped when a table is read.

The ngspice header written by `fellowphase/spice.py` for runs outside the sign-off tool, and the one that tool writes, both set `.option seed`. ngspice keeps the first seed it reads, so a bench that loops over seeds puts its own seed line above the header's include.
