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

Every figure in this table comes from one `signoff run signoff/fellowphase.toml` made by `.ci/run` on a fresh clone at commit dc3e59a (schematic blocks, and the fitted model for the model rows), which ended SIGNOFF OPEN with every failed row on the pending list. Rows not met are listed in `signoff/pending`. The rows ending in _ff_rc_high run the ring bench at ff with R and C at +20 %.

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
| iq_spacing | ≤ 3 deg | 17.68 | 19.83 | 30.39 | iq | pending |
| lock_typical | ≤ 700 ns | 32 |  |  | settle | met |
| lock_corners | ≤ 700 ns | 32 | 44 | 32 | settle | met |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | cycles | met |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | cycles | met |
| power | ≤ 20 mW | 10.76 |  |  | cycles | met |
| model_agreement | ≤ 20 % | 0.32 | 0.7 | 0.66 | cycles | met |
| logic_bench | ≤ 0 | 0 |  |  | logic | met |
| logic_reset | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slack | ≥ 0 ns |  |  |  | flow | pending |
| flow_hold_slack | ≥ 0 ns |  |  |  | flow | pending |
| flow_violations | ≤ 0 |  |  |  | flow | pending |
| reference_spur | ≤ -35 dBc | -80 | -90.7 | -76.9 | model | stretch, met |
| cold_start | ≤ 5 us | 4.006 | 4.902 | 4.39 | model | stretch, met |
| ring_divide | ≤ 0 | 0 | 0 | 0 | ring | met |
| ring_divide_ff_rc_high | ≤ 0 |  |  | 0 | ring | met |
| iq_range_low_ff_rc_high | ≤ 2 GHz |  |  | 1.161 | ring | met |
| iq_range_high_ff_rc_high | ≥ 3 GHz |  |  | 3.886 | ring | met |
| band_overlap_ff_rc_high | ≥ 10 % |  |  | 53.33 | ring | met |
| iq_range_high_mismatch | ≥ 3 GHz | 2.964 | 2.988 | 3.319 | ring_mismatch | pending |
| iq_range_low_mismatch | ≤ 2 GHz | 2.041 | 1.463 | 2.8 | ring_mismatch | pending |
| ring_mismatch_failed_seeds | ≤ 0 | 2 | 8 | 3 | ring_mismatch | pending |
| bias_release_shift | ≤ 2 % | 0.407 | 0.539 | 0.595 | ring_mismatch | met |
| duty_failed_seeds | ≤ 0 | 0 | 0 | 0 | duty | met |
| iq_failed_seeds | ≤ 0 | 0 | 1 | 0 | iq | pending |
| band_drift | ≥ 50 mV | 140.4 | 109.5 | 121.4 | band_drift | met |
| cycles_start_in_lock | -5 to 5 ps | -0.13 | -0.12 | -0.16 | cycles | met |
| cycles_ring_frequency | 5.97 to 6.03 GHz | 6 | 6 | 6.001 | cycles | met |
| model_step_agreement | ≤ 20 % | 10.7 | 7.5 | 10.1 | model | met |
| model_starts_in_lock | -1 to 1 ps | 0.05 | -0.06 | 0.05 | model | met |
| loop_bandwidth_mode0 | 3 to 10 MHz | 6.852 | 5.078 | 7.623 | model | met |
| loop_bandwidth_mode1 | 3 to 10 MHz | 6.734 | 6.477 | 7.692 | model | met |
| loop_peaking_mode0 | ≤ 2 dB | 0.862 | 0.836 | 1.129 | model | met |
| loop_peaking_mode1 | ≤ 2 dB | 0.868 | 0.708 | 1.12 | model | met |
| pfd_reset_min | ≥ 40 ps | 56.02 | 74.88 | 43.96 | pfd | met |
| pfd_reset_max | ≤ 80 ps | 57.43 | 77.34 | 45.02 | pfd | met |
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
| startup_ring | ≤ 256 ns | 62.35 | 90.42 | 38.18 | startup | met |
| startup_clk_i | ≤ 256 ns | 31.97 | 63.93 | 22.76 | startup | met |
| startup_clk_q | ≤ 256 ns | 31.91 | 63.85 | 22.69 | startup | met |
| startup_clocks | ≥ 1 | 1 | 1 | 1 | startup | met |

The band, lock voltage and pump code at 6 GHz are found by every bench that needs them. In the same sign-off run the settle bench found:

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 6 GHz | 6 | 6 | 3 |
| lock voltage | 0.3239 V | 0.3826 V | 0.3599 V |
| static Kvco at the lock voltage | 7.83 GHz/V | 5.81 GHz/V | 9.61 GHz/V |
| bias gain over the loop bandwidth, against the static Kvco | 2.29 | 1.91 | 2.39 |
| pump code (from the table) | 9 | 9 | 6 |
| bias lags, slow / fast / slow share | 1.44 ns / 82.5 ps / 0.17 | 2.99 ns / 98.5 ps / 0.43 | 0.70 ns / 69.1 ps / 0.13 |
| I-to-feedback delay (div2iq and divn) | 22.1 ps | 29.1 ps | 17.2 ps |
| ring and vi power at the lock voltage | 7.35 and 2.62 mW | 7.33 and 2.54 mW | 6.25 and 3.11 mW |
| edge error before the step | -11.5 ps | -11.6 ps | -10.7 ps |
| mean edge error over the last 40 cycles of the settling run | 0.93 ps | -2.59 ps | 1.15 ps |
| change from the 40 cycles before them | 1.88 ps | 2.84 ps | 0.27 ps |
| pwin high after settling | 0 | 0 | 0 |

The edge error before the step is the settling run's own start from the preset lock voltage, which with the 0.66 MHz zero of R2 and C1 has not died away by the step at 20 ns.

The cycles bench gives the power of every block of the whole transistor core over its ten cycles in lock (mW):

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

The noise budget of the model bench by source, as jitter at I from 1 to 100 MHz (ps):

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
| ring frequency sensitivity to vbp, to its load bias | -112.0, -117.1 GHz/V | -53.0, -60.0 GHz/V | -165.1, -184.3 GHz/V |

### The lock in two runs

The whole transistor core costs about 12.6 CPU s per simulated ns, so the lock rows take the specification's two-run form. Every bench that needs the lock point finds it on the transistors at its own corner, each point a short run of vi, ring, d2c and the dividers as load (`fellowphase/tuning.py`). Short search points at vctrl 0.35 V choose the band that holds 6 GHz, the next band predicted from the ratio of about 1.15 between bands. Points settled for 2 ns then fix the lock voltage by secant steps until the ring is within 0.1 % of 6 GHz. Every bench takes the pump code of the chosen band from one table, the reset value of the ICP registers in the logic's package (`rtl/fp_pkg.sv`, read by `fellowphase/registers.py`): codes 4, 5, 5, 6, 8, 8, 9 and 9 for bands 0 to 7, each giving two more units of pump current than its value. No bench derives a code from a measured Kvco.

The settling run (`settle` bench) keeps the PFD, the pump and the loop filter as transistors. The ring with its V-I converter is a Verilog-A oscillator (`model/vco.va`, compiled by OpenVAF) with a quadratic fit of ring frequency against vctrl from the band's points, driven from vctrl through the bias path that the model fits, two lags and the load-bias hold (design note "Bias lags in the settling run"). The dividers are an XSPICE divider by 12 whose delay comes from a 10 ns run of div2iq and divn at 6 GHz with the core's loads. C1 and C3 start at the fitted lock voltage, the pump code comes from the table, the PFD's flip-flops start reset, and the reference, driven through 200 Ω with 20 ps edges, advances by 250 ps after 20 ns. The run lasts 1 µs after the step. `settled_ns` is the time from the step after which every reference-to-feedback edge error stays within 50 ps for at least 40 reference cycles to the end of the run.

The static offset (`static_error_ps`) is the magnitude of the mean edge error over the last 40 reference cycles of the same run, and the change from the 40 cycles before them is printed as its drift.

The transistor run (`cycles` bench) starts the whole core from the operating point of bias, ring, converter, pump and filter at the lock voltage while the reference copies fb, so the pump stays quiet. A `uic` start leaves the kit devices' internal nodes at 0 V, so every node of that operating point is held through 1 S for the first 0.3 ns and then released. At the first fb edge after 6.5 ns the run places the reference on a 4 ns grid advanced by 250 ps and runs ten reference cycles. It counts the I cycles between feedback edges, reads the net pump charge of each cycle from the filter's capacitor voltages, and averages the supply power. The fitted model is started from the core's vctrl, C1 voltage and fb phase, and its change of edge error since the step is compared with the transistors'.

![Lock transient at tt, settling run](doc/plots/lock_transient_tt.png)

`make loop-full` is the whole transistor core closed for 1 µs at the corner (`benches/loop.py`), started in lock from the operating point of bias, ring, converter, pump and filter as the cycles run is, with the reference a copy of fb until a 250 ps step. It writes its waveform at every 100 ns after the step, and `benches/loop.py --record` reports from what a stopped run left. It was run at tt and ss on the circuits of commit 3a4791b (schematic, Gear, 2 ps step, one thread, about 12 CPU s per simulated ns), and both runs were stopped after their 400 ns checkpoint. At tt the edge error settled within 50 ps 60 ns after the step and the core drew 4.12 mW, and at ss 68 ns and 3.86 mW. Those circuits predate the load-bias hold, the wider ring, the quieter decoder and reference, and the present pump table, R2 and C1, so the records no longer describe the design, and no run has been made on the present circuits. No run has reached 1 µs.

### The fitted model

The model bench fits the behavioural loop at the corner (`fellowphase/loopmodel.py`, described in `doc/blocks/model.md`): the oscillator from the band search, the pump's UP and DN currents at the chosen code, the PFD's reset width, the filter, and the bias path from vctrl to the ring frequency. Bandwidth and peaking come from the linear transfer of that loop, which is checked against a behavioural run with a 250 ps step at mode 2 (row model_step_agreement). Modes 0 and 1 are fitted at the corner the same way, each with its own lock point, band, table code, pump current and bias lags, and give their own bandwidth and peaking rows.

The ring's loads take their bias from vbl, a copy of the swing loop's vbn that vi holds through 320 kΩ and 50 pF, so the noise of the replica, the swing target and the swing amplifier stays off the ring above about 10 kHz (design note "Ring bias noise through the swing loop"). Over the loop's bandwidth the ring therefore follows vctrl through vbp alone, with 1.9 to 2.4 times its static Kvco. The model fits two lags to the ring frequency over 30 ns after a 10 mV vctrl step through vi, ring and d2c, takes their settled change against the static Kvco as the bias gain, and passes the rest of the static gain through the hold's 16 µs lag.

Random jitter is an estimate from simulated sensitivities and device noise, shaped by the fitted loop, with a reference assumed at -150 dBc/Hz. The ring's output nodes contribute through their impulse sensitivity from 20 charge kicks, with `.noise` at 12 bias points of the cycle taken at each harmonic of the ring. vbp, vbl and the segment gates contribute through the ring's measured frequency sensitivity to each, summed with their phase in one `.noise` run of vi and the ring. The pump and R2 complete the budget. It is never the jitter of a noiseless run. `make noise-check` injects seeded white currents into a transient of vi and the ring at tt and compares the measured phase spectrum with the budget's prediction for the same currents (design note "Seeded-transient check of the ring noise estimate").

![Phase noise at I by source, tt](doc/plots/phase_noise_tt.png)

### The ring under mismatch

The `ring_mismatch` bench (`benches/ring_mismatch.py`) runs vi, ring, d2c, div2iq and divn with 10 mV one sigma of threshold offset on every device, on 20 fixed seeds (101 to 120) at every corner, and never joins parallel devices. For each seed it reads I and Q for band 7 at vctrl 0.50 V and band 0 at 0.20 V, each a few ns from the operating point with the ring kicked, and the ring's supply current at the corner's mode 2 lock point with bias_fast high and released (two operating points). A ring that does not run, or an i or q that does not run at half the ring, fails its seed. In the sign-off run above:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 7 at 0.50 V, I/Q, nominal die | 3.919 GHz | 3.559 GHz | 4.820 GHz |
| band 7 at 0.50 V, I/Q, lowest seed | 2.964 GHz | 2.988 GHz | 3.319 GHz |
| band 0 at 0.20 V, I/Q, nominal die | 1.395 GHz | 1.409 GHz | 1.684 GHz |
| band 0 at 0.20 V, I/Q, highest seed | 2.041 GHz | 1.463 GHz | 2.800 GHz |
| failed seeds | 2 | 8 | 3 |
| largest change of tail current on release | 0.407 % | 0.539 % | 0.595 % |

At ss band 0 stopped on eight seeds. The spread comes from the ring's tail current, which spreads over the seeds by -20 to +7 % at tt, -11 to +5 % at ss and -28 to +10 % at ff at the lock point, and from the share of current between the loads' diode and vbn device (design note "Ring range and start under mismatch", attempts under doc/attempts). Each seed draws other offsets whenever the count of devices changes. The run at cd11132, whose vi had seven devices fewer, gave 2.602, 2.799 and 2.732 GHz for the lowest band 7, 2.351, 1.482 and 2.910 GHz for the highest band 0 and 1, 8 and 3 failed seeds, and the run at e8b6afc gave 2.948, 3.054 and 3.210, 1.968, 1.480 and 2.577, and 0, 10 and 0, so twenty seeds move these figures by several tenths of a GHz between designs. The release shift now carries the offset of the boosted swing amplifier. Every seed's figures are in the bench's log.

### I/Q spacing and duty under mismatch

The `iq` bench (`benches/iq.py`) drives the core's clock path from vi and the ring at the corner's mode 2 lock point of the nominal die, with the trim cells at code 32, the output buffers and each output's BUFx12f_ASAP7_75t_R input, 5 fF and duty detector, over 20 fixed seeds (101 to 120) of 10 mV one sigma per device, nothing joined. It prints the worst |spacing − 90°| of clk_q against clk_i, the mean and one-sigma spread, every seed's figure and each stage's share. In the sign-off run above the worst seed gave 17.7° at tt, 19.8° at ss and 30.4° at ff, one sigma 7.3, 7.7 and 11.2°, against 3°, and at ss seed 118 had no steady spacing. Q and I come from the two edges of ck, so their spacing is the duty of ck. The ring's op − on offset under mismatch gives 6.8 to 9.6° one sigma and d2c 2.0 to 3.0°, while div2iq, the trim cells and the buffers stay within their budgets (doc/blocks/div2iq.md). Three attempts at tt, recorded in "Attempts on iq_spacing", brought the worst seed to 7.3 to 13.5°: more instances in the ring, AC coupling into d2c, and both. The rest is d2c's own offset, so a duty corrector on ck is needed, and the row stands in `signoff/pending`.

The `duty` bench (`benches/duty.py`) runs the output half of the core, div2iq clocked at 6 GHz through 200 Ω, the feedback divider and its copy, both trim cells, both output buffers with their loads and both duty detectors, over 20 fixed seeds (401 to 420) of 10 mV one sigma per device, nothing joined. For each seed it measures duty against code at five codes in one transient and each detector's trip point in each chop phase from static decisions, steps the counter on them exactly as `fp_duty` does (`fellowphase/dutyloop.py`), and confirms the final codes in a transient at clk_i and clk_q. In the sign-off run above the worst |duty − 50 %| after trim was 0.30 % at tt, 0.47 % at ss and 0.34 % at ff against 1.5 %, with untrimmed errors up to 1.75 %, single-phase trip points up to 3.1 % off and no seed in duty_fail. `make duty-loop` closes the same loop on transistors decision by decision. One seed at tt (401) took 90 CPU s and ended on the bench's codes; the whole run over 20 seeds, about 30 to 40 CPU minutes a corner, has not been made.

### CPU time

Each bench run uses one thread. CPU seconds per corner in the sign-off run at commit dc3e59a (tt, ss, ff), which shared the machine with one development run of the iq bench for most of its time:

| Bench | tt | ss | ff | ff, R and C +20 % |
|---|---|---|---|---|
| ring_mismatch | 1,068 s | 987 s | 1,562 s |  |
| iq | 780 s | 777 s | 1,245 s |  |
| duty | 744 s | 716 s | 804 s |  |
| startup | 479 s | 543 s | 476 s |  |
| settle | 452 s | 459 s | 552 s |  |
| cycles | 436 s | 416 s | 540 s |  |
| model | 300 s | 302 s | 332 s |  |
| ring | 127 s | 121 s | 147 s | 161 s |
| supply | 135 s | 107 s | 225 s |  |
| divn | 96 s | 96 s | 96 s |  |
| band_drift | 75 s | 121 s | 80 s |  |
| pfd | 49 s | 47 s | 47 s |  |
| div2iq | 44 s | 41 s | 39 s |  |
| d2c | 41 s | 36 s | 44 s |  |
| trim | 39 s | 42 s | 40 s |  |
| dutydet | 20 s | 19 s | 21 s |  |
| cp | 20 s | 19 s | 21 s |  |
| vi_step | 10 s | 10 s | 13 s |  |
| standby | 7 s | 7 s | 7 s |  |
| logic (once) | about 330 s |  |  |  |

The whole of `.ci/run` took 2,858 s of wall time and about 276 CPU minutes on 8 cores, over the aim of 30 minutes and about 200 CPU minutes (listed in `signoff/pending`). The three 20-seed mismatch benches take 41 % of it: ring_mismatch at ff, about 26 CPU minutes on one thread, is the longest single job, and iq and duty add about 38 and 38 CPU minutes. The logic bench prints no CPU figure, and its time comes from its run folder's file times. The startup bench runs 80, 105 and 60 ns at tt, ss and ff since the swing loop charges the load-bias hold while the bias settles.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the model, then runs the two runs of the lock rows side by side at the typical corner, the settling run (`benches/settle.py`) and the ten transistor cycles (`benches/cycles.py`), and prints a line at each phase (lock search, fits, every 100 ns of the settling transient) |
| `make test` | builds the Python environment and runs the measurement, tuning and model tests (pytest) |

`make signoff` runs the whole sign-off. `make noise-check` runs the seeded-transient check of the noise estimate at tt, which is recorded and not part of sign-off. `make settle`, `make cycles` and `make ring` run one bench, and `make bench NAME=supply` runs any bench under `benches/`, at the corner given by `CORNER=tt|ss|ff`. `make loop-full` runs the whole transistor core closed for 1 µs at the typical corner (`benches/loop.py`), which takes several CPU hours and is not part of sign-off. `make logic` runs the logic's Verilator bench, its Icarus reset test and its closed-loop cases on the model. `make coldstart-long CORNER=ss` runs the model's cold start with the logic for 70 µs (about four CPU minutes), and `make duty-loop` runs the closed trim loop on transistors; neither is part of sign-off.

The project needs these tools on the machine, which `.ci/run` checks for: ngspice 45 with OSDI, XSPICE and its Verilator bridge (vlnggen), OpenVAF, Verilator, Icarus Verilog, a C++ compiler, the ASAP7 PDK under `$PDK_ROOT/asap7`, and `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `fellowphase_core.sp`, which wires them |
| `benches/` | block and loop benches (Python that writes and runs plain ngspice decks, with the longer decks as .cir files beside them) |
| `rtl/` | the logic (SystemVerilog): the package with the timing and the reset values of the registers (`fp_pkg.sv`), the blocks and the top `fp_ctrl`, and `fp_cosim`, its two-vector form for d_cosim |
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
| bias_fast | in | while the bias settles after en or a band changes: shorts the I_fix filter's resistor and the load-bias hold's resistor (the latter for about 300 ns more after it falls), and runs the swing amplifier at sixteen times its current |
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

## Logic

The logic under `rtl/` is synthesisable SystemVerilog. It runs on the reference clock, except a 4-bit Gray counter clocked by fb, which is sampled on the falling edge of the reference through a two-flop synchroniser. Its top, `fp_ctrl`, drives every control port of the core and reads fb, pwin, dcmp_i and dcmp_q. The core's controls leave it through one register stage, so no decode glitch reaches the analog blocks. Yosys synthesises it to about 1,850 generic cells with 329 flip-flops and no latches.

| Module | Function |
|---|---|
| `fp_ctrl` | top: reset synchroniser, the blocks below and the register stage on the core's controls |
| `fp_regs` | register block and bus, sticky lost and wr_err, restart on a write to CTRL |
| `fp_seq` | sequencer: bias, band search, wait for lock with a time-out, duty trim, ready, fail, relock |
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
| locked, lost, cal_fail, duty_fail, ready, state[3:0] | out | status, as in STATUS |

### Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | CTRL | [1:0] mode, [2] start, [3] band_ovr_en, [6:4] band_ovr, [7] trim_ovr_en, [8] relock_en | 0x0106 (mode 2, start, relock_en) |
| 0x1 | STATUS | [3:0] state, [4] locked, [5] lost (write 1 to clear), [6] cal_fail, [7] duty_fail, [10:8] band, [11] wr_err (write 1 to clear) | 0x0400 (band 4, every stored bit 0) |
| 0x2 | ICP_LO | pump code of band 0 in [3:0] to band 3 in [15:12] | 0x6554 |
| 0x3 | ICP_HI | pump code of band 4 in [3:0] to band 7 in [15:12] | 0x9988 |
| 0x4 | TRIM | [5:0] trim_i, [11:6] trim_q: start or override codes on write, live codes on read | 0x0820 (32, 32) |
| 0x5 | COUNT | [7:0] the last feedback count of the band search | 0 |

A write to an unknown address (0x6 to 0xF) or to CTRL with mode 3 changes nothing, raises bus_err and sets wr_err. Reads of unknown addresses return 0. A write to CTRL that is accepted restarts the sequence when start is 1 and stops the core when it is 0. Because start resets to 1, the sequence runs by itself after reset in mode 2. The reset values of ICP_LO and ICP_HI are the one pump table of the package (`rtl/fp_pkg.sv`), which every bench also reads.

### Start-up sequence

| State | Code | Outputs | Length |
|---|---|---|---|
| IDLE | 0 | en low, pump off, preset off | until start |
| BIAS | 1 | en, bias_fast, preset at the mid tap | 288 cycles (1.15 µs) |
| SEARCH | 2 | preset at the mid tap, one step a count: bias_fast for 16 cycles, 16 cycles without it, fb counted over 64 | 97 cycles a count, at most four counts |
| EDGE | 3 | band 0 at the 0.20 V tap or band 7 at the 0.50 V tap, counted once more after 224 cycles on the new tap | 305 cycles, only for band 0 or 7 |
| WAIT_LOCK | 4 | loop closed from the chosen tap, duty loops running | until locked, 1024 cycles at most |
| TRIM | 5 | locked, duty loops still running | until both loops are done |
| READY | 6 | locked and trimmed | |
| FAIL | 7 | cal_fail, preset at the mid tap, pump off | until a write to CTRL |

The bias phase lasts until the preset has charged C1 from 0 V to the mid tap (1.05 µs at ss) and covers the bias settling of the startup bench (at most 91 ns) three times over. The search is binary over bands 4, then 2 or 6, then the odd band between. The band whose count at the mid tap is nearest 64 wins, between the highest band counted at or below 64 and the one above it, and whichever of the two has no count yet gets one. The chosen band's count also picks the tap from which the loop closes. When the winner is band 0 or 7 and its count lies beyond the target, a count at the window edge decides whether the target is in reach, and cal_fail is set when it is not. Every band or tap change raises bias_fast, so the load-bias hold is bypassed whenever the ring's band moves.

Lock is claimed after 64 cycles in a row with pwin low and an exact count of 64 over the last 64 cycles. Any other count, or 8 pwin-high cycles in one window, clears locked and sets lost. With relock_en the sequence then starts again from BIAS. The two duty loops share cmp_clk and chop. Each takes a decision every 32 cycles, and its code moves by a step of 8 that halves at each reversal. Each loop converges once with chop low and once with chop high, and the trim code is the rounded mean of the two, which cancels the comparator's offset. A code that reaches 0 or 63 and is asked to go further, or more than 64 decisions in a phase, sets duty_fail.

The model's cold start in mode 2, from reset release with C1 at 0 V to a locked and trimmed clock:

| Figure | tt | ss | ff |
|---|---|---|---|
| ready after reset release (coldstart_us) | 4.006 µs | 4.902 µs | 4.390 µs |
| band chosen | 5 | 7 | 3 |
| vctrl at ready, after 70 µs, static lock voltage | 0.366, 0.382, 0.385 V | 0.308, 0.311, 0.312 V | 0.363, 0.360, 0.360 V |
| largest edge error after the first lock claim | 50 ps | 85 ps | 9 ps |
| loss of lock over 70 µs | none | none | none |

These come from `make coldstart-long` at each corner (development runs of the fitted model with the logic through d_cosim, on the circuits and logic of this commit), which runs the cold start on for 70 µs until the load-bias hold has settled. The vctrl at ready still carries the hold's lag, and the hold moves it by up to 16 mV afterwards without a loss of lock. The model bench runs the same cold start to 7 µs as the row cold_start, and printed the same times in the sign-off run at dc3e59a.

![Cold start at tt, logic around the fitted model](doc/plots/cold_start_tt.png)

### Drift of vctrl over temperature

The pump needs 50 mV inside its window (0.20 to 0.50 V), so lock must stay between 0.25 and 0.45 V. The search chooses the nearest band, which puts the lock voltage within about half a band step (6 %) of the mid tap, about ±60 mV. The temperature moves it by at most 19 mV in the runs below, so even the worst of both leaves about 20 mV to the 0.25 to 0.45 V range. After lock the die can cross the whole temperature range. The `band_drift` bench chooses the band at -40 °C and at 125 °C at each corner's process, supply and passives, and finds the lock voltage of that band at the other temperature.

| Figure (`band_drift` bench, sign-off run at dc3e59a, schematic) | tt | ss | ff |
|---|---|---|---|
| band chosen at -40 °C, lock voltage at -40 °C and at 125 °C | 5: 0.348, 0.340 V | 7: 0.327, 0.310 V | 3: 0.360, 0.379 V |
| band chosen at 125 °C, lock voltage at 125 °C and at -40 °C | 5: 0.340, 0.348 V | 6: 0.383, 0.384 V | 3: 0.379, 0.360 V |
| margin to the window's ends (margin_mv, row band_drift ≥ 50 mV) | 140.4 mV | 109.5 mV | 121.4 mV |

## Status

Every analog block exists with its own bench, and every row in the table above was run at tt, ss and ff in the sign-off run named there. The lock rows are met in their two runs: the settling run, whose oscillator carries the fitted bias path, settles a 250 ps step at every corner, and in ten cycles of the whole transistor core the feedback count and the sign of the pump charge are right in every cycle. Every bench takes its pump code from the one table of the register package, and the loop meets bandwidth and peaking in all three modes at every corner with it.

Random jitter is met at every corner on the corrected estimate, 2.63, 3.09 and 2.95 ps at tt, ss and ff against 4 ps. The corrected budget first showed 13.8 to 19.8 ps on the previous circuits, nearly all of it the swing loop's noise on the ring's loads, and the seeded-transient check agreed with the budget within 0.9 dB in every band, with that noise leading up to 500 MHz. The loads now sit on a held copy of vbn, and the ring at three times its fins, a quieter band decoder, a quieter reference and a new pump table, R2 and C1 did the rest (design notes "Ring bias noise through the swing loop" and "Pump table on the fast ring gain", record "Random jitter attempts"). The core draws 10.8 mW at tt, of which the ring takes 7.4 mW.

A review of the hold found two faults at the sequencer's events (design review RV13 and RV14, design note "Load-bias hold at release and on band changes"). When bias_fast fell, the hold kept the level that the boosted swing amplifier had set, so the ring drifted by a few percent on the nominal die and by up to 28 % on the worst seeds over the hold's 10 to 23 µs. A delay node in vi now keeps the hold bypassed for 205 to 458 ns after bias_fast falls, so the plain loop settles first and the ring moves by at most 0.33 % across the release on the nominal die. After release a band change still meets the old band's load bias, so the sequencer raises bias_fast for every band or tap change, relock and mode write, and the model carries vbl as its own state (RV15), whose band-change case shows the error without the boost and none with it. The per-seed check of the release in the `ring_mismatch` bench stands in `signoff/pending`.

The logic calibrates the loop by itself. Around the fitted model it starts the core, finds the nearest band, locks and trims the duty in 4.0, 4.9 and 4.4 µs at tt, ss and ff (the stretch row asks under 5 µs), and keeps lock while the load-bias hold settles over the next 70 µs. Building it showed that the pump's preset could not bring C1 to the mid tap in less than 4 to 6.5 µs, so the band search would have counted on a control voltage still rising. The preset now charges C1 directly (design note "Pump preset taps and settling"). Every case of the logic's own bench, its reset test and its 18 closed-loop cases passes. The duty after trim is met over 20 seeds at every corner, and the band chosen at one temperature extreme keeps at least 109 mV to the ends of the pump's window at the other.

The range under mismatch is not met: over the 20 seeds of the `ring_mismatch` bench the ring's tail current spreads by up to -28 % and the load share moves with the seed, so the worst seeds miss the top at 6 GHz and the bottom at 4 GHz, and band 0 stops on eight seeds at ss (attempts under doc/attempts). Twenty seeds move these figures by several tenths of a GHz between designs, because each seed draws other offsets whenever the device count changes. The I/Q spacing under mismatch misses its row by six to ten times, set by the duty of ck, which carries the offset of the ring's outputs and of d2c (record "Attempts on iq_spacing"). The logic's OpenROAD flow, the doubled-wire study, the crossed corners and the four faults are not built yet. The whole of CI exceeds its aim of 30 minutes.

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

The cold-start plot comes from the model bench at tt in a development run on the logic and circuits of this commit. The other three plots are generated files, written by `doc/plots/make_plots.py` from the ring, settle and model benches at tt in the sign-off run at commit cd11132, whose circuits differ from the present ones only in the hold's release delay (schematic blocks; the settling run with the fitted oscillator and divider; the phase noise an estimate of the fitted model). The tuning curves join the two ends of each band, at vctrl 0.20 and 0.50 V.

## Simulation notes

The benches run ngspice with one thread and fixed seeds. Mismatch is `delvtrand` on every device, drawn from a Gaussian of `vtmm` (10 mV in the mismatch runs, 0 elsewhere). In runs without mismatch the benches join devices that share every terminal, model and length into one device with the summed fin count before they simulate. This is exact when `vtmm` is 0. A joined netlist carries a mark on its first line, and `spice.run` refuses any deck that holds one, itself or through an include, while it sets `vtmm` to anything but a plain zero.

The PFD does not converge on some latch flips at larger time steps (design note "Settling run stops on a PFD latch flip"), so the decks that hold it place a Verilog-A guard on the reference and feedback edges (`fellowphase/step_guard.va`). The settling run steps 3 ps (2 ps at ff) for about 400 ps after every edge and up to 40 ps in between, and the standby run holds 3 ps for its first 2 ns and then allows 50 ps. Steps of 5 ps (3 ps at ff) with 100 ps between edges saved about a quarter of the settling run's iterations in development, but stopped the 1 µs run at tt on a time step too small at 57 ns in sign-off, so they were taken back (design note "Larger steps in the settling run"). The behavioural oscillator bounds the step at each upward crossing of its I output, so the feedback edges do not depend on the step. The band search, the power-up, cycles and supply runs use Gear integration, because the trapezoidal rule stops on a time step too small at ff once the core's dividers start. Ring points, the power-up run and the bias-loop steps hold 1.5 ps at ff, because the rebuilt ring's faster edges stopped them at 2 ps.

ngspice's wrdata is set to twelve digits, and a time point written twice is dropped when a table is read.

The ngspice header written by `fellowphase/spice.py` for runs outside the sign-off tool, and the one that tool writes, both set `.option seed`. ngspice keeps the first seed it reads, so a bench that loops over seeds puts its own seed line above the header's include.

The closed loop with the logic runs the RTL in ngspice through d_cosim, built by ngspice's own `vlnggen` script with Verilator. In ngspice 45 that script's shim reads the bits of a port wider than 32 through a 32-bit shift, so bits 31 and up of the logic's 55-bit output vector read wrong. The build copies the shim into its own run folder, with 64-bit shifts, where `vlnggen` finds it first (`fellowphase/logicloop.py`). It also names the library after the first `.v` file that it is given, so the build passes an empty one. Icarus 13 takes no array parameters, so the reset test compiles a copy of the package in which the pump table is one flat vector.
