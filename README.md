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

The design is pre-layout. Every figure below comes from the schematic (first-cut transistor netlists under `circuits/`, ideal R and C scaled by the corner, 0.15 fF on every local net, no mismatch unless stated) or from the behavioural model, and the datasheet names the source of each row. No analog block is drawn.

The datasheet ([doc/datasheet.md](doc/datasheet.md)) is the integrator's reference, shipped with the model. It holds the ports, the logic, the registers, the start-up sequence and its timing, the results with their margins, the wire loads, the crossed corners, the routed logic, the faults and the open rows, and says how to run the model alone.

## Results

Corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, R and C +20 %) and ff (0.735 V, -40 °C, R and C -20 %).

Every figure in this table comes from one `signoff run signoff/fellowphase.toml` made by `.ci/run` on a fresh clone at commit a7d7606, and again at c90958d with the same figures (schematic blocks, the fitted model for the model and loop_gain rows, and the routed layout for the flow rows, the worse of its slow and fast corners), which ended SIGNOFF OPEN with every failed row on the pending list. Rows not met are listed in `signoff/pending`. The rows ending in _ff_rc_high run the ring bench at ff with R and C at +20 %.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| iq_range_low | ≤ 2 GHz | 1.395 | 1.412 | 1.684 | ring | met |
| iq_range_high | ≥ 3 GHz | 3.915 | 3.556 | 4.82 | ring | met |
| band_overlap | ≥ 10 % | 31.25 | 24.16 | 39.26 | ring | met |
| supply_pushing | ≤ 0.3 % | 0.162 | 0.1227 | 0.1589 | supply | met |
| loop_bandwidth | 3 to 10 MHz | 8.85 | 5.716 | 8.065 | model | met |
| loop_peaking | ≤ 2 dB | 0.726 | 0.759 | 1.083 | model | met |
| random_jitter | ≤ 4 ps | 2.634 | 3.087 | 2.947 | model | met |
| static_phase_error | ≤ 40 ps | 0.92 | 2.82 | 1.14 | settle | met |
| duty_after_trim | ≤ 1.5 % | 0.2958 | 0.472 | 0.3356 | duty | met |
| iq_spacing | ≤ 3 deg | 17.68 | 19.83 | 30.38 | iq | pending |
| lock_typical | ≤ 700 ns | 32 |  |  | settle | met |
| lock_corners | ≤ 700 ns | 32 | 44 | 32 | settle | met |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | cycles | met |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | cycles | met |
| power | ≤ 20 mW | 10.76 |  |  | cycles | met |
| model_agreement | ≤ 20 % | 0.32 | 0.7 | 0.66 | cycles | met |
| logic_bench | ≤ 0 | 0 |  |  | logic | met |
| logic_reset | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slack | ≥ 0 ns | 1.352 |  |  | flow | met |
| flow_hold_slack | ≥ 0 ns | 0.0193 |  |  | flow | met |
| flow_violations | ≤ 0 | 0 |  |  | flow | met |
| reference_spur | ≤ -35 dBc | -80 | -90.7 | -76.9 | model | stretch, met |
| cold_start | ≤ 5 us | 4.006 | 4.902 | 4.39 | model | stretch, met |
| ring_divide | ≤ 0 | 0 | 0 | 0 | ring | met |
| ring_divide_ff_rc_high | ≤ 0 |  |  | 0 | ring | met |
| iq_range_low_ff_rc_high | ≤ 2 GHz |  |  | 1.161 | ring | met |
| iq_range_high_ff_rc_high | ≥ 3 GHz |  |  | 3.886 | ring | met |
| band_overlap_ff_rc_high | ≥ 10 % |  |  | 53.33 | ring | met |
| iq_range_high_mismatch | ≥ 3 GHz | 2.964 | 2.988 | 3.319 | ring_mismatch | pending |
| iq_range_low_mismatch | ≤ 2 GHz | 2.041 | 1.463 | 2.8 | ring_mismatch_low | pending |
| ring_mismatch_failed_seeds | ≤ 0 | 2 | 8 | 3 | ring_mismatch_low | pending |
| ring_mismatch_high_failed_seeds | ≤ 0 | 0 | 0 | 0 | ring_mismatch | met |
| bias_release_shift | ≤ 2 % | 0.407 | 0.539 | 0.595 | ring_mismatch_release | met |
| duty_failed_seeds | ≤ 0 | 0 | 0 | 0 | duty | met |
| iq_failed_seeds | ≤ 0 | 0 | 1 | 0 | iq | pending |
| band_drift | ≥ 50 mV | 140.4 | 109.5 | 121.4 | band_drift | met |
| cycles_start_in_lock | -5 to 5 ps | -0.13 | -0.12 | -0.16 | cycles | met |
| cycles_ring_frequency | 5.97 to 6.03 GHz | 6 | 6 | 6.001 | cycles | met |
| model_step_agreement | ≤ 20 % | 10.7 | 7.5 | 10.1 | model | met |
| model_starts_in_lock | -1 to 1 ps | 0.05 | -0.06 | 0.05 | model | met |
| loop_bandwidth_mode0 | 3 to 10 MHz | 6.852 | 5.078 | 7.623 | loop_gain | met |
| loop_bandwidth_mode1 | 3 to 10 MHz | 6.734 | 6.477 | 7.692 | loop_gain | met |
| loop_peaking_mode0 | ≤ 2 dB | 0.862 | 0.836 | 1.129 | loop_gain | met |
| loop_peaking_mode1 | ≤ 2 dB | 0.868 | 0.708 | 1.12 | loop_gain | met |
| pfd_reset_min | ≥ 40 ps | 56.02 | 74.67 | 43.97 | pfd | met |
| pfd_reset_max | ≤ 80 ps | 57.43 | 77.36 | 45.01 | pfd | met |
| pwin_both_sides | ≤ 0 | 0 | 0 | 0 | pfd | met |
| pump_match | ≤ 5 % | 0.24 | 2.8 | 0.14 | cp | met |
| pump_enable_charge | ≤ 50 fC | 0 | 0.0091 | 0.0002 | cp | met |
| pump_disable_charge | ≤ 50 fC | 0.0004 | 0.0042 | 0.0006 | cp | met |
| pump_enable_pulsed_charge | ≤ 5 fC | 0.0233 | 0.0647 | 0.0003 | cp | met |
| divider_recovery | ≤ 0 | 0 | 0 | 0 | divn | met |
| divider_fmax | ≥ 4.6 GHz | 12 | 12 | 12 | divn | met |
| trim_range | ≥ 5 % | 6.552 | 7.205 | 6.229 | trim | met |
| trim_step | ≤ 0.35 % | 0.235 | 0.2609 | 0.2163 | trim | met |
| trim_monotonic | ≥ 1 | 1 | 1 | 1 | trim | met |
| trim_iq_delay | ≤ 0.46 ps | 0.2445 | 0.3342 | 0.2008 | trim | met |
| d2c_top | ≤ 0 | 0 | 0 | 0 | d2c | met |
| div2iq_top | ≤ 0 | 0 | 0 | 0 | div2iq | met |
| d2c_ring_divide | ≤ 0 | 0 | 0 | 0 | d2c | met |
| div2iq_ring_divide | ≤ 0 | 0 | 0 | 0 | div2iq | met |
| div2iq_latch_spacing | -0.3 to 0.3 deg | -0.1151 | -0.09538 | -0.1059 | div2iq | met |
| div2iq_output_spacing | -0.3 to 0.3 deg | -0.1105 | -0.08384 | -0.1213 | div2iq | met |
| dutydet_decisions | ≤ 0 | 0 | 0 | 0 | dutydet | met |
| dutydet_offset_chop0 | -3 to 3 % | 1.344 | 1.406 | 1.281 | dutydet | met |
| dutydet_offset_chop1 | -3 to 3 % | -1.469 | -1.531 | -1.406 | dutydet | met |
| dutydet_offset_mean | -0.3 to 0.3 % | 0.09375 | 0.0625 | 0.0625 | dutydet | met |
| d2c_offset | ≤ 5 mV | 3.455 | 4.565 | 3.154 | d2c | met |
| current_loop_bandwidth | ≥ 100 MHz | 521.4 | 173.9 | 3723 | vi_step | met |
| current_loop_damping | ≥ 0.7 | 0.865 | 0.772 | 1 | vi_step | met |
| swing_loop_bandwidth | ≥ 100 MHz | 253.9 | 229 | 295.5 | vi_step | met |
| swing_loop_damping | ≥ 0.7 | 0.815 | 0.797 | 0.841 | vi_step | met |
| standby_current | ≤ 1200 uA | 510.8 | 408.5 | 630.1 | standby | met |
| startup_bias | ≤ 256 ns | 59.44 | 91.05 | 35.4 | startup | met |
| startup_filter | ≤ 256 ns | 33.48 | 46.54 | 15.7 | startup | met |
| startup_ring | ≤ 256 ns | 62.3 | 90.51 | 38.19 | startup | met |
| startup_clk_i | ≤ 256 ns | 31.81 | 63.71 | 22.51 | startup | met |
| startup_clk_q | ≤ 256 ns | 31.75 | 63.64 | 22.7 | startup | met |
| startup_clocks | ≥ 1 | 1 | 1 | 1 | startup | met |

lock_typical and lock_corners time a 250 ps phase step from the lock voltage (settle bench). Closed from a preset tap, as in the start-up state WAIT_LOCK, the edge error first decays with R2·C1, 240 ns at tt, so lock is claimed later; the cold_start row, from the model with the logic, includes it.

The datasheet gives each row's margin, the lock point, the power by block and the noise budget of the same run, with the details of the lock in two runs, the fitted model and the benches under mismatch.

## Status

Every analog block exists with its own bench, and the logic starts, calibrates, locks and trims the loop around the fitted model and goes through the kit's OpenROAD flow with positive slack at both corners and no routing violation. Every row of the table above is met except five rows under mismatch (the ring's range and failed seeds, the I/Q spacing and its failed seed), which are listed with their reasons in `signoff/pending` and in the datasheet's open rows. Four planted faults, two in circuits, one in the logic and one in the routed logic, each fail their row. The whole of CI exceeds its aim of 30 minutes. The clean-clone run at c90958d took 4,010 s of wall time and about 432 CPU minutes on 8 cores (429 user and 3 system; the faults 699 s of wall time and 40 CPU minutes), against 35 minutes and 220 CPU minutes, so the budget stays open in the pending list with three recorded attempts (record "Attempts on the CI budget"). Its benches and decks are those of the run at a7d7606, which took 3,620 s and about 395 CPU minutes and gave every figure of the table above again within its printed digits. The benches that printed a CPU figure in both runs printed 20,472 and 22,218 CPU s (+8.5 %), and single small benches moved by -30 to +80 %, partly because most benches now also count the system time of their simulator runs; with no other work on the machine, a CPU figure of this machine holds to about 10 % from run to run. Nearly every run holds a 2 ps step (1.5 ps at ff), because a longer one makes ngspice's Newton iterations NaN at converter and divider edges (design note "Why steps above 2 ps stop the clock-path runs"). The CPU table of the run at c90958d, by bench and corner:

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

Three studies ran outside CI, and the datasheet holds their tables.

| Study | Run | Result |
|---|---|---|
| doubled wire load (`make wires`) | every corner bench at every corner with cwire 0.3 fF, on the circuits of acb7573 (schematic), against the sign-off run of the same commit | every row keeps its status except pfd_reset_max at ss (105.38 ps against at most 80, 77.34 ps at 0.15 fF) and pwin_both_sides at ss (one wrong decision), and the margins of pfd_reset_max at tt and of trim_range shrink most |
| crossed corners (`make crossings`) | each block's shortest bench at ss and -40 °C, at ff, 125 °C and 0.665 V, at ss with R and C at -20 % and at ff with R and C at +20 %, and the ten transistor cycles at the first two (schematic, acb7573 with the testbench changes of this commit) | every row met, except that the ring's band 0 does not start at ff, 125 °C and 0.665 V with R and C at +20 %, so the four ring rows that carry R and C at +20 % have no figure there |
| model at ss and -40 °C | `SIGNOFF_CORNER=ss SIGNOFF_TEMP=-40 .venv/bin/python benches/model.py`, development run of the model at acb7573 | loop bandwidth 10.475 MHz in mode 2 and 10.067 MHz in mode 1, against at most 10, and every other model figure inside its row |

The release check, `signoff run signoff/fellowphase.toml --release`, was run once on a fresh clone at acb7573, before the flow bench and the faults existed, while a second whole run shared the machine. It printed SIGNOFF FAIL with 66 of 76 items passed in the spec check. The failed items were the three flow rows (no flow bench yet), the three ring rows under mismatch that stand in the pending list, and duty_after_trim, duty_failed_seeds, iq_spacing and iq_failed_seeds, because the duty and iq benches did not finish inside their time-outs of 30 and 40 minutes on the loaded machine. Those time-outs are now 60 and 80 minutes. A release admits no open row, so the check cannot pass while the pending list holds the rows under mismatch.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the model, then runs the two runs of the lock rows side by side at the typical corner, the settling run (`benches/settle.py`) and the ten transistor cycles (`benches/cycles.py`), and prints a line at each phase (lock search, fits, every 100 ns of the settling transient) |
| `make test` | builds the Python environment and runs the measurement, tuning and model tests (pytest) |

`make signoff` runs the whole sign-off. `make noise-check` runs the seeded-transient check of the noise estimate at tt, which is recorded and not part of sign-off. `make settle`, `make cycles` and `make ring` run one bench, and `make bench NAME=supply` runs any bench under `benches/`, at the corner given by `CORNER=tt|ss|ff` (`ARGS=high`, `low` or `release` picks the part of `ring_mismatch.py`). `make loop-full` runs the whole transistor core closed for 1 µs at the typical corner (`benches/loop.py`), which takes several CPU hours and is not part of sign-off. `make logic` runs the logic's Verilator bench, its Icarus reset test and its closed-loop cases on the model. `make coldstart-long CORNER=ss` runs the model's cold start with the logic for 70 µs (about five CPU minutes), and `make duty-loop` runs the closed trim loop on transistors. Neither is part of sign-off. `make flow` runs the logic through the OpenROAD flow, as the `flow` bench of sign-off does. `make wires` reruns every bench at every corner with the wire load doubled (about six CPU hours) and compares it with the figures of a whole sign-off run (`make signoff`), and `make crossings` runs each block's shortest bench at the four crossed corners (about an hour of CPU time). Both write their tables into the datasheet. `make cpu` writes the CPU table of a whole sign-off run (by default the last `make signoff`, with `COMMIT=` naming its commit) into this page and the datasheet.

The project needs these tools on the machine, which `.ci/run` checks for: ngspice 45 with OSDI, XSPICE and its Verilator bridge (vlnggen), OpenVAF, Verilator, Icarus Verilog, a C++ compiler, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 PDK under `$PDK_ROOT/asap7`, and `signoff`. The plot of the routed logic also needs KLayout's Python module (`$PYTHON_EXE`). `signoff` is the project's sign-off tool. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `fellowphase_core.sp`, which wires them |
| `benches/` | block and loop benches (Python that writes and runs plain ngspice decks, with the longer decks as .cir files beside them) |
| `rtl/` | the logic (SystemVerilog): the package with the timing and the reset values of the registers (`fp_pkg.sv`), the blocks and the top `fp_ctrl`, and `fp_cosim`, its two-vector form for d_cosim |
| `fellowphase/` | deck assembly and ngspice runs (`spice.py`, which refuses a joined netlist in a mismatch run), waveform measurements (`measure.py`), the register reset values (`registers.py`), progress lines of long runs (`progress.py`), the band search, lock voltage and oscillator fit (`tuning.py`, `ring_point.cir`), the whole-core deck and its operating point (`core.py`, `core_bias.cir`), clock sources and edge counts for the clock-path benches (`clocks.py`), the fitted loop model (`loopmodel.py`), the noise budget (`noise.py`), and the step guard (`step_guard.va`) |
| `model/` | behavioural loop deck and its measurement decks: Verilog-A quadrature oscillator, XSPICE divider and PFD |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, block descriptions, the design review, design-failure notes, records of attempts, plots, and the generator of the datasheet's wire-load, crossing and CPU tables (`tables.py`) |
| `tests/` | pytest cases for the measurement code, the tuning and clock helpers, the model and the noise budget |
