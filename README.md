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

All figures in this table come from the schematic, from one `signoff run signoff/fellowphase.toml` on a fresh clone at commit bb76c7b (the run that `.ci/run` makes). Rows marked as not met are listed in `signoff/pending`.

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
| closed loop settled after a 250 ps step (lock_typical) | ≤ 700 ns | no value | no value | no value | loop | not met |

The same run gave these figures at the 6 GHz ring point (ring bench, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 6 GHz | 3 | 6 | 0 |
| lock voltage | 0.3946 V | 0.3894 V | 0.3689 V |
| Kvco at the ring | 6.15 GHz/V | 4.05 GHz/V | 7.50 GHz/V |
| ring power | 3.35 mW | 3.76 mW | 2.73 mW |
| bias and replica power | 1.11 mW | 0.91 mW | 1.29 mW |

CI (`.ci/run` on a fresh clone with an empty HOME, 8 cores) took 2,423 s of wall time and about 196 CPU minutes, of which the loop bench, stopped at its 40-minute bound at each corner, took 120. The rows of the model, the logic, its flow and the supply, pfd_cp, duty and iq benches are not built yet.

The closed transistor loop has not locked yet. See Status.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the model, then runs the closed transistor loop at the typical corner (`benches/loop.py`) |
| `make test` | builds the Python environment and runs the measurement and model tests (pytest) |

`make signoff` runs the whole sign-off. `make ring CORNER=ss` runs one bench at one corner, and every bench under `benches/` runs the same way with `SIGNOFF_CORNER` set.

The project needs these tools on the machine, which `.ci/run` checks for: ngspice 45 with OSDI and XSPICE, OpenVAF, the ASAP7 PDK under `$PDK_ROOT/asap7`, and `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `fellowphase_core.sp`, which wires them |
| `benches/` | block and loop benches (Python that writes and runs plain ngspice decks) |
| `fellowphase/` | deck assembly and ngspice runs (`spice.py`), waveform measurements (`measure.py`) |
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
| band[2:0] | in | ring band (tail legs 24, 27, 30, 34, 38, 42, 47, 53) |
| icp[3:0] | in | pump current code, (code + 2) units of vref over the pump resistor |
| div_sel[1:0] | in | 0: ÷8, 1: ÷10, 2 or 3: ÷12 |
| pre, pre_sel[1:0] | in | pre holds vctrl at 0.20, 0.35 or 0.50 V (ratios of vdd) and turns the pump off |
| pump_en | in | pump enable |
| trim_i[5:0], trim_q[5:0] | in | duty trim codes, higher code gives higher duty |
| cmp_clk, chop | in | duty comparator clock and chopping phase |
| clk_i, clk_q | out | I and Q clocks, each drives a BUFx12f_ASAP7_75t_R input plus 5 fF |
| fb | out | feedback clock |
| pwin | out | high when the last reference edge's phase error was outside about ±150 ps |
| dcmp_i, dcmp_q | out | duty comparator decisions (high when the output's duty is above 50 %) |
| vctrl | out | control voltage, for observation |

## Status

Every analog block exists as a first cut with its own bench, and the rows in the table above were run at tt, ss and ff. The whole core (`circuits/fellowphase_core.sp`) starts from a supply ramp with its ring running at all three corners (`startup` bench). The closed transistor loop is wired and its bench (`benches/loop.py`) finds the band and lock voltage, presets C1 and C3, and applies the 250 ps step, but the 1 µs run costs about three CPU hours, longer than the bench's bound, so the lock rows are not met yet. A 300 ns closed run at tt with the bench's deck (schematic, 12.6 CPU s per ns) corrected in the right direction and frequency-locked at 5.0 mW, but the pump's enable edge pulled vctrl down by 60 mV, one cycle slipped, and the error was still 220 ps at 331 ns (design note "Pump enable dumps charge onto vctrl"). At ss the open-loop run of that bench also found clk_i silent after power-up, which is traced to the trim cell's start-up (design note "Trim cell silent after power-up at ss"). The model, the logic, its flow, the supply, pfd_cp, duty and iq benches, the doubled-wire study and the four faults are not built yet. `signoff/pending` lists each of them.

The behavioural loop in `model/` (unfitted, mode 2, Kvco 5.5 GHz/V, Icp 33 µA) settles a 250 ps step to within 50 ps in 65 ns (`python3 model/run.py`, model), which the plot below shows.

![Lock transient, model](doc/plots/lock_transient_model.png)

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

Both plots are generated files, written by `doc/plots/make_plots.py` (`make plots`). The tuning curves come from the ring bench's sweep at tt in the run of the results table (schematic), and the lock transient from `model/run.py` with its default parameters (model).

## Simulation notes

The benches run ngspice with one thread and fixed seeds. Mismatch is `delvtrand` on every device, drawn from a Gaussian of `vtmm` (10 mV in the mismatch runs, 0 elsewhere). In runs without mismatch, `benches/loop.py` joins devices that share every terminal, model and length into one device with the summed fin count before it simulates. This is exact when `vtmm` is 0, and it cuts the core from about 1,080 to about 720 device evaluations a step.

The ngspice header written by `fellowphase/spice.py` for runs outside the sign-off tool, and the one that tool writes, both set `.option seed`. ngspice keeps the first seed it reads, so a bench that loops over seeds puts its own seed line above the header's include.
