# FELLOWPHASE

FELLOWPHASE is a quadrature core-clock generator for a many-core accelerator. An integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK at 0.7 V ±5 % (-40 to 125 °C) takes a 250 MHz reference and delivers I and Q clocks at 2.0, 2.5 or 3.0 GHz, with 50 % duty, to a two-phase datapath. The oscillator is a three-stage differential ring of PMOS source-coupled pairs with symmetric loads, biased by a replica so that its swing and current hold against supply steps. It runs at twice the output frequency, and a master-slave divider by two gives I and Q.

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

Every figure in this table comes from one `signoff run signoff/fellowphase.toml` made by `.ci/run` on a fresh clone at commit 4fdb4cc. The block rows come from the schematic, and the lock rows from the settling run described below (transistor PFD, pump and filter with the oscillator and divider fitted at the corner). That run's verdict was SIGNOFF FAIL for one reason only: `signoff/pending` still listed lock_corners, which the run met, and the row was removed afterwards. Rows marked as not met are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| lowest I/Q frequency (iq_range_low) | ≤ 2.0 GHz | 1.418 | 1.286 | 2.406 | ring | not met at ff |
| highest I/Q frequency (iq_range_high) | ≥ 3.0 GHz | 4.648 | 3.460 | 6.032 | ring | met |
| least band overlap (band_overlap) | ≥ 10 % | 14.24 | 10.79 | 15.35 | ring | met |
| PFD reset pulse | 40 to 80 ps | 56.0 to 57.4 | 74.7 to 77.3 | 44.0 to 45.0 | pfd | met |
| wrong pwin decisions, feedback leading and lagging | 0 | 0 | 0 | 0 | pfd | met |
| pump UP/DN mismatch, worst code and vctrl | ≤ 5 % | 1.07 | 11.08 | 0.50 | cp | not met at ss |
| divider ratio errors from unused states | 0 | 0 | 0 | 0 | divn | met |
| divider maximum clock (lower bound) | ≥ 4.6 GHz | 12 | 12 | 12 | divn | met |
| trim range | ≥ 5 % | 6.32 | 7.35 | 5.82 | trim | met |
| trim largest step | ≤ 0.35 % | 0.207 | 0.270 | 0.206 | trim | met |
| d2c input offset, one sigma of 10 seeds | ≤ 5 mV | 3.46 | 4.57 | 3.15 | d2c | met |
| current loop bandwidth / damping | ≥ 100 MHz / ≥ 0.7 | 225 / 0.82 | 147 / 0.73 | 1096 / 0.91 | vi_step | met |
| swing loop bandwidth / damping | ≥ 100 MHz / ≥ 0.7 | 199 / 0.82 | 143 / 0.73 | 359 / 0.89 | vi_step | met |
| bias settled from a supply ramp | ≤ 256 ns | 14.4 | 25.1 | 9.8 | startup | met |
| ring running from a supply ramp | ≤ 256 ns | 15.3 | 24.3 | 10.7 | startup | met |
| loop settled after a 250 ps step (lock_typical, lock_corners) | ≤ 700 ns | 64.0 | 64.0 | 60.0 | settle | met |
| ten transistor reference cycles, count and sign (lock_cycles_count, lock_cycles_sign) | 0 errors | no value | no value | no value | cycles | not built yet |
| core power in lock (power, tt only) | ≤ 20 mW | no value | | | cycles | not built yet |

### The settling run

The lock rows take the specification's two-run form, because the whole transistor core costs about 12.6 CPU s per simulated ns. The settling run (`settle` bench) keeps the PFD, the pump and the loop filter as transistors and replaces the ring with its V-I converter and the dividers by behavioural models fitted at the same corner:

- The band that holds 6 GHz is found by bisection at vctrl 0.35 V on vi, ring and converter runs (5.5 ns each), and the lock voltage by secant steps until the ring is within 2 mV of it. Four or more points of that band give a quadratic fit of ring frequency against vctrl, which the Verilog-A oscillator (`model/vco.va`, compiled by OpenVAF) integrates into the I phase.
- A 10 ns run of div2iq and divn, clocked at 6 GHz with the core's loads, checks both ratios and gives the I-to-feedback delay for the XSPICE divider by 12.
- C1 and C3 start at the fitted curve's lock voltage, the pump code is set from the measured Kvco (Icp·Kvco held at its nominal value), the PFD's flip-flops start reset, and the reference, which is driven through 200 Ω with 20 ps edges, advances by 250 ps after 20 ns. The run lasts 1 µs after the step.

`settled_ns` is the time from the step after which every reference-to-feedback edge error at the PFD's inputs stays within 50 ps for at least 40 reference cycles to the end of the run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 6 GHz | 3 | 6 | 0 |
| lock voltage (ring runs) | 0.3940 V | 0.3889 V | 0.3689 V |
| lock voltage of the fitted curve | 0.3942 V | 0.3888 V | 0.3688 V |
| Kvco at the lock voltage | 6.14 GHz/V | 4.05 GHz/V | 7.50 GHz/V |
| pump code | 4 | 7 | 3 |
| I-to-feedback delay (divn) | 13.1 ps | 17.7 ps | 9.9 ps |
| ring power at the lock voltage | 3.35 mW | 3.76 mW | 2.73 mW |
| bias and replica power at the lock voltage | 1.11 mW | 0.91 mW | 1.29 mW |
| edge error before the step | 0.2 ps | 0.2 ps | 0.0 ps |
| settled | 64.0 ns | 64.0 ns | 60.0 ns |
| mean edge error over the last 20 cycles | -2.1 ps | -3.0 ps | -1.5 ps |
| pwin high after settling | 0 | 0 | 0 |
| CPU time of the bench | 1,477 s | 1,405 s | 1,496 s |

![Lock transient at tt, settling run](doc/plots/lock_transient_tt.png)

Each bench run uses one thread. Its CPU time in that sign-off run was:

| Bench | tt | ss | ff |
|---|---|---|---|
| settle | 1,477 s | 1,405 s | 1,496 s |
| ring (24 points) | 874 s | 800 s | 943 s |
| startup | 471 s | 623 s | 541 s |
| vi_step | 111 s | 112 s | 118 s |
| trim | 104 s | 107 s | 117 s |
| cp | 53 s | 49 s | 61 s |

The pfd, divn and d2c benches print only their rate, about 9, 6 and 9 CPU seconds per simulated ns.

`.ci/run` on a fresh clone with an empty HOME (8 cores) at commit b831d89, which differs from 4fdb4cc only in `signoff/pending`, this README and the lock transient plot, gave the same figures and SIGNOFF OPEN in 1,959 s of wall time and about 205 CPU minutes. The three settling runs took 1,284, 1,280 and 1,346 CPU s of that, and the ring bench 731, 665 and 792 s.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the model, then runs the settling run of the lock rows at the typical corner (`benches/settle.py`, about 30 CPU minutes) |
| `make test` | builds the Python environment and runs the measurement and model tests (pytest) |

`make signoff` runs the whole sign-off. `make settle CORNER=ss` or `make ring CORNER=ss` runs one bench at one corner, and every bench under `benches/` runs the same way with `SIGNOFF_CORNER` set. `make loop-full` runs the whole transistor core closed for 1 µs at the typical corner (`benches/loop.py`), which takes about three CPU hours and is not part of sign-off.

The project needs these tools on the machine, which `.ci/run` checks for: ngspice 45 with OSDI and XSPICE, OpenVAF, the ASAP7 PDK under `$PDK_ROOT/asap7`, and `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `fellowphase_core.sp`, which wires them |
| `benches/` | block and loop benches (Python that writes and runs plain ngspice decks) |
| `fellowphase/` | deck assembly and ngspice runs (`spice.py`), waveform measurements (`measure.py`), ring tuning and the oscillator fit (`tuning.py`) |
| `model/` | behavioural loop: Verilog-A quadrature oscillator, XSPICE divider and PFD |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block descriptions, the design review, design-failure notes, plots |
| `tests/` | pytest cases for the measurement code and the model driver |

## Ports of the core

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference |
| en | in | enables bias and ring, and releases the feedback divider from reset |
| bias_fast | in | shorts the I_fix filter's resistor while the bias settles after en |
| band[2:0] | in | ring band (tail legs 24, 27, 30, 34, 38, 43, 48, 54) |
| icp[3:0] | in | pump current code, (code + 2) units of vref over the pump resistor |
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

Every analog block exists as a first cut with its own bench, and the block rows in the table above were run at tt, ss and ff. The whole core (`circuits/fellowphase_core.sp`) starts from a supply ramp with its ring running at all three corners (`startup` bench). In the settling run, with the transistor PFD, pump and filter, the loop settles a 250 ps phase step in 64 ns at tt and ss and in 60 ns at ff, against 700 ns. The second run of the lock rows, ten reference cycles of the whole transistor core started in lock, is not built yet, so the power row has no value in sign-off. A 300 ns closed run of the whole transistor core at tt (schematic, 12.6 CPU s per ns) frequency-locked and drew 5.0 mW, but the pump's enable edge pulled vctrl down by 60 mV and one cycle slipped (design note "Pump enable dumps charge onto vctrl"). The settling run enables the pump from the start and does not see that fault. At ss the open-loop run of the whole core also found clk_i silent after power-up, which is traced to the trim cell's start-up (design note "Trim cell silent after power-up at ss"). The model, the logic, its flow, the supply, pfd_cp, duty, iq and cycles benches, the doubled-wire study and the four faults are not built yet. `signoff/pending` lists each of them.

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

Both plots are generated files, written by `doc/plots/make_plots.py` (`make plots`) from finished runs. The tuning curves come from the ring bench's four-point sweep at tt in the sign-off run at commit bb76c7b (schematic), and the lock transient from the settle bench at tt in the sign-off run at commit 4fdb4cc (transistor PFD, pump and filter, fitted oscillator and divider).

## Simulation notes

The benches run ngspice with one thread and fixed seeds. Mismatch is `delvtrand` on every device, drawn from a Gaussian of `vtmm` (10 mV in the mismatch runs, 0 elsewhere). In runs without mismatch, the settle and loop benches join devices that share every terminal, model and length into one device with the summed fin count before it simulates. This is exact when `vtmm` is 0, and it cuts the core from about 1,080 to about 720 device evaluations a step.

The settling run holds its time step at 2 ps for about 400 ps after every reference and feedback edge and lets it grow to 20 ps in between (a Verilog-A guard in the deck), because the transistor PFD does not converge on some latch flips at larger steps (design note "Settling run stops on a PFD latch flip"). The behavioural oscillator bounds the step at each upward crossing of its I output, so the feedback edges do not depend on the step.

The ngspice header written by `fellowphase/spice.py` for runs outside the sign-off tool, and the one that tool writes, both set `.option seed`. ngspice keeps the first seed it reads, so a bench that loops over seeds puts its own seed line above the header's include.
