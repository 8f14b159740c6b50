# Behavioural loop model

The model is the loop in mode 2 (6 GHz ring, 3.0 GHz I and Q, feedback divider 12 from I) as a behavioural ngspice deck (`model/loop.cir`). Its parameters are fitted at the corner from short transistor runs of the blocks, made through the corner header and the cell netlist, and kept in a `LoopFit` (`fellowphase/loopmodel.py`). The model bench (`benches/model.py`) fits it, reads the loop bandwidth and peaking from its linear transfer, checks that transfer against a behavioural step, and builds the random jitter budget and the reference spur on it. The cycles bench runs the same deck beside ten cycles of the whole transistor core. The bench also fits the loops of modes 0 and 1 at the corner, for their linear transfer alone.

| Block | Model | Fitted from |
|---|---|---|
| reference | XSPICE `d_source` reading the edge times from a file, so edges are exact at any time step | the caller |
| oscillator | Verilog-A phase integrator (`model/vco.va`, OpenVAF), ring frequency quadratic in `vtune`, I output a sine | the ring runs of the band search and lock voltage, plus one run 20 mV from the lock voltage when the band has fewer than three points within 50 mV |
| I to feedback | `adc_bridge` (1 ps) and `d_fdiv` by 12 | divn alone, clocked at 3.0 GHz through 200 Ω with 20 ps edges for 10.5 ns, less the bridge's 1 ps |
| PFD | two `d_dff` and a `d_and`, 2 ps a gate | the AND delay makes the UP and DN pulses as wide as the reset pulse of the transistor PFD |
| pump | `dac_bridge` (1 ps edges) into two controlled current sources | UP and DN currents from an operating point of cp at the band's code with `vctrl` at the lock voltage |
| filter | R2, C1, C3 | instance values of the lpf cell at the corner (`@r.xlpf.r2[resistance]` and so on) |
| bias loop | two first-order lags in parallel from `vctrl` to `vtune` | a 10 mV `vctrl` step through vi, ring and d2c, with the ring frequency fitted period by period |

The pump code is the band's entry in the pump code table (below). The reset width and the pump's ripple come from one run of the transistor PFD, pump and filter with the reference and feedback driven by the same edges for two reference cycles.

The bias step is not a second-order response. `vbp` moves at once, but the swing loop moves `vbn` after it, and the ring frequency first dips and then follows with lags of about 1 to 5 ns (design note "Bias lags read from the ring frequency"). The fit keeps two lags and reads them from the ring frequency, taken period by period over 10 ns after the step. The dip appears as a negative fast part, so the slow share may reach 3. At tt, ss and ff the lags are 2.35 ns and 0.24 ns with a slow share of 1.18, 4.86 ns and 0.98 ns with 1.51, and 1.00 ns and 0.29 ns with 1.16 (development runs of the cycles bench, schematic).

## Linear transfer

The open loop at the PFD is

L(s) = (Icp / 2π) · Z(s) · H_bias(s) · (2π Kvco / s) / N · exp(-s T_ref / 2)

with N the total ratio of the mode (16, 20 or 24), Icp the mean of the UP and DN currents, Z the filter impedance, H_bias the two lags and Kvco the slope of the fitted curve at its own lock voltage. The exponential stands for the PFD's sampling. `bw_mhz` is the half-power frequency of L / (1 + L), the transfer from reference phase to output phase normalised to its low-frequency value, and `peaking_db` is its maximum. The crossover and phase margin are printed beside them.

A behavioural run from lock with a 250 ps reference advance is compared with the step response of 1 / (1 + L) at the reference edges over 75 cycles (300 ns). `step_agreement_pct` is the RMS difference over the RMS of the linear response. The two differ mainly in the first ten cycles, where the pump's charge arrives at the edge in the deck but is spread over half a period in the linear transfer.

## Modes 0 and 1

With the runner of the mode 2 fit, `tuning.lock_point` finds the band and lock voltage for the 4.0 GHz ring of mode 0 and the 5.0 GHz ring of mode 1. Its band search reuses the window-middle points that the runner has already run. At each lock point `loopmodel.measure_mode` fits the tuning curve as for mode 2, reads the UP and DN currents at the band's code from an operating point of cp, and fits the two bias lags from a 10 mV step. The currents are measured rather than scaled from one code, because the DAC runs up to 11 % above its ideal units at low codes (design note "Pump current DAC"). The lags are measured again because they follow the ring's tail current, which changes with band and lock voltage (at ss the slow lag is 4.9 ns in band 7 and 6.2 ns in band 4). The filter and the PFD reset are those of the corner. The divider delay and the pump ripple are not measured at these modes, so their fits cannot drive a behavioural run, and the noise budget and the spur stay at mode 2.

The linear transfer of each mode gives `bw_mhz_mode0`, `peaking_db_mode0`, `bw_mhz_mode1` and `peaking_db_mode1`. The crossover, phase margin, band, lock voltage, Kvco, code, UP and DN currents and bias lags of each mode are printed under the mode 2 names with `_mode0` or `_mode1` appended.

## Pump code table

The pump code is set by band from a table of eight codes, `ICP_CODE` in `rtl/fp_pkg.sv`. It is the reset value of the ICP_LO register (bands 0 to 3) and the ICP_HI register (bands 4 to 7), and the register block imports it from that package. `fellowphase/registers.py` reads the same declaration for the benches. The settle, cycles and model benches and `make loop-full` take the code of their band from it at every corner and in every mode.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 2 | 2 | 2 | 2 | 3 | 3 | 4 | 7 |

The table now reads 3, 3, 3, 3, 3, 3, 4 and 4 for bands 0 to 7. It was chosen again after the bias and ring rebuild from model bench runs at the three corners with the table below (development runs, schematic blocks). With code 2 in bands 0 to 3, mode 0 at ss (band 0, Kvco 3.43 GHz/V) and mode 1 at ss (band 3, 4.92 GHz/V) gave only 3.9 and 3.7 MHz, so those bands take code 3. No corner locks in band 7 in mode 2 any more, and band 6 at ss (5.5 GHz/V) needs code 4, so band 7 takes 4 as well. In the clean-clone sign-off run at commit e8b6afc the nine lock points then gave 5.3 to 8.4 MHz and at most 0.78 dB of peaking. The paragraph and tables below record the first choice, made on the circuits before the rebuild.

The codes hold the loop gain near that of mode 2 with the codes that the sign-off run derived from the measured Kvco at each corner (3, 7 and 2 at tt, ss and ff), whose crossover is 3.69, 3.74 and 3.43 MHz. The data are one model bench run at each corner with all three modes (schematic blocks, trial table 2, 2, 2, 3, 4, 3, 6, 7), whose nine lock points fall in six bands (table below). For every lock point the linear transfer was evaluated at all 16 codes, with the measured pump current scaled by the current per code of the cp bench at that corner (`icp_ua_code0` to `icp_ua_code15`). Each band takes the code whose worst lock point has its crossover nearest 3.6 MHz on a log scale. Peaking then stays below 1.1 dB and the bandwidth within 5 to 7.6 MHz. Bands 1 and 3 had no lock point and take code 2, which holds the uses that a shift of one band could give them (mode 1 at ff in band 1, mode 0 or 1 at tt and mode 0 at ss in band 3). Code 2 is preferred to code 3 there because mode 0 at tt reaches 9.2 MHz at code 3 in band 2.

| Corner | Mode | Band | Kvco (GHz/V) | Trial code | Code |
|---|---|---|---|---|---|
| tt | 0 | 2 | 7.38 | 2 | 2 |
| tt | 1 | 4 | 7.84 | 4 | 3 |
| tt | 2 | 5 | 7.84 | 3 | 3 |
| ss | 0 | 4 | 4.80 | 4 | 3 |
| ss | 1 | 6 | 5.33 | 6 | 4 |
| ss | 2 | 7 | 4.49 | 7 | 7 |
| ff | 0 | 0 | 7.83 | 2 | 2 |
| ff | 1 | 0 | 8.56 | 2 | 2 |
| ff | 2 | 2 | 9.05 | 2 | 2 |

The bias and ring blocks move the Kvco of each band and the band that each corner picks, so the table must be chosen again whenever they change. The three model bench runs print everything that the choice needs, and the cp bench gives the current per code.

## Noise budget

`rj_ps` is the RMS jitter of the I output from 1 to 100 MHz offset. It is an estimate from simulated sensitivities and device noise, shaped by the fitted loop. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget never uses the jitter of a transient run.

| Source | Spectrum | Path to the output |
|---|---|---|
| ring | impulse sensitivity of `op` from 20 triangular kicks of 0.5 fC, 2.05 ring cycles apart, against an unkicked run, and noise current into `op` from `.noise` at 12 bias points of the cycle with all six stage outputs held at their transient values and `vbp`, `vbn` ideal | open-loop ring phase noise, divided by 4 for I, times \|1 / (1 + L)\|² |
| bias and V-I | `.noise` of vi with the ring at the lock voltage, output `vbp`, referred to `vctrl` (this includes I_fix with its filter, the follower and R_vi, and the current loop) | H_bias · 2π Kvco / (2s), times \|1 / (1 + L)\|² |
| pump | `.noise` of cp with UP on and with DN on, `vctrl` held, each weighted by the reset width over the reference period | Z(s) and the same forward path |
| R2 | 4kT·R2 at the corner temperature, divided onto `vctrl` by C1 and C3 | as the bias source |
| reference | assumed -150 dBc/Hz from 1 to 100 MHz, the floor of a clean 250 MHz crystal oscillator | times 12², times \|L / (1 + L)\|² |

The ring's noise current at each bias point is split into a white part W and a flicker part F/f. White noise enters through the cycle mean of h²·W and flicker through the square of the cycle mean of h·√F, where h is the measured sensitivity in rad/C. The six stage outputs are taken to have the same functions shifted in time and to be independent, which ignores the correlation that a tail's noise has between the two outputs of its stage. Two things are not in the budget: the swing loop's own noise on `vbn`, and the noise of d2c, the dividers, the PFD and the output buffers.

The bench writes the spectra by source (`phase_noise.csv`), the impulse sensitivity (`isf.csv`) and the node noise at the bias points (`ring_node_noise.csv`) into its run folder.

![Phase noise at I by source, tt](../plots/phase_noise_tt.png)

The plot comes from the model bench at tt (development run, schematic blocks, fitted loop) and is written by `doc/plots/make_plots.py`.

## Reference spur

`spur_dbc` treats the ripple at the reference rate as narrow-band FM. The first harmonic of the pump current in the coincident-edge run, through |Z| and |H_bias| at 250 MHz, gives the ripple on `vtune`. Half the ring's Kvco times that ripple is the peak deviation of I, and the spur is 20·log10(β/2) with β the deviation over 250 MHz. The edges are coincident in that run, so the static offset that cancels the net charge of UP and DN mismatch in lock is not applied. This makes the figure an upper estimate for the mismatch part.

## Results

tt and ss come from one development run of the model bench at each corner (schematic blocks, fitted model), and ff from the run before it, made before the last change to the vi block. All three predate the lag fit on the ring frequency, which at ss moved the bandwidth to 6.96 MHz, the peaking to 1.02 dB and the jitter estimate to 10.24 ps in a development run. The README gives the figures of the sign-off run at commit 14f0eb2, where the band search deck uses Gear integration and the held ring noise deck a shunt conductance, both for convergence at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, pump code | 5, 3 | 7, 6 | 2, 2 |
| Kvco at the lock voltage (GHz/V) | 7.87 | 4.52 | 9.06 |
| UP, DN current (µA) | 25.02, 25.00 | 34.76, 34.53 | 24.42, 24.41 |
| reset width (ps) | 56.9 | 76.1 | 44.8 |
| bias lags: slow (ns), its share, fast (ps) | 1.63, 0.38, 41 | 3.81, 0.59, 58 | 0.89, 0.19, 29 |
| bw_mhz | 5.84 | 5.82 | 4.92 |
| peaking_db | 0.64 | 0.54 | 0.96 |
| crossover (MHz), phase margin (deg) | 3.71, 66.1 | 3.43, 60.9 | 3.44, 69.5 |
| step_agreement_pct | 6.9 | 6.3 | 6.5 |
| settling of the behavioural run (ns) | 60 | 64 | 60 |
| rj_ps | 6.64 | 9.85 | 5.62 |
| share of ring, bias and V-I, pump, R2, reference (%) | 69.1, 28.6, 0.4, 1.9, 0.0 | 83.9, 15.4, 0.2, 0.5, 0.0 | 76.9, 20.3, 0.4, 2.4, 0.0 |
| ring phase noise at 1 MHz, at I (dBc/Hz) | -79.8 | -76.2 | -80.7 |
| ring figure of merit (dB) | 143.8 | 139.9 | 145.7 |
| spur_dbc | -99.8 | -102.9 | -95.9 |
| CPU time of the bench (s) | 242 | 269 | 257 |

The ring's figure of merit is -L(1 MHz) + 20·log10(6 GHz / 1 MHz) - 10·log10(P / 1 mW) for the open-loop ring at its own frequency and supply power. The loop rows are met at every corner. `rj_ps` misses the specification's 4 ps at every corner (design note "Random jitter estimate above the limit").

### Every mode

The loop in each mode with the pump code table comes from one model bench run at each corner (`signoff sim signoff/fellowphase.toml model --corner C`, schematic blocks, fitted model, linear transfer).

| Corner | Mode | Band | Lock voltage (V) | Kvco (GHz/V) | Code | UP, DN (µA) | Bandwidth (MHz) | Peaking (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2 | 0.3683 | 7.38 | 2 | 20.35, 20.33 | 7.31 | 0.62 | 4.19 | 60.9 |
| tt | 1 | 4 | 0.3092 | 7.84 | 3 | 24.82, 24.80 | 7.59 | 0.61 | 4.33 | 60.5 |
| tt | 2 | 5 | 0.3381 | 7.85 | 3 | 25.03, 25.01 | 6.19 | 0.67 | 3.69 | 63.4 |
| ss | 0 | 4 | 0.3336 | 4.80 | 3 | 22.07, 21.86 | 6.43 | 0.93 | 3.44 | 53.8 |
| ss | 1 | 6 | 0.3242 | 5.33 | 4 | 26.10, 25.89 | 6.73 | 0.99 | 3.61 | 53.3 |
| ss | 2 | 7 | 0.4106 | 4.47 | 7 | 38.71, 38.49 | 6.94 | 1.01 | 3.72 | 53.1 |
| ff | 0 | 0 | 0.2450 | 7.83 | 2 | 23.78, 23.77 | 6.71 | 0.83 | 4.29 | 66.5 |
| ff | 1 | 0 | 0.3616 | 8.60 | 2 | 24.71, 24.69 | 5.99 | 0.89 | 3.93 | 67.4 |
| ff | 2 | 2 | 0.3213 | 9.06 | 2 | 24.42, 24.41 | 5.05 | 0.98 | 3.43 | 68.4 |

Mode 2 keeps the codes of the sign-off run, and its figures at tt and ff are those of that run. At ss the bandwidth moved from 6.965 to 6.940 MHz because the slope probe of the band search is now measured over more periods (design note "Slope probe measured too few periods at 4 GHz"). Mode 0 at ff locks in band 0 only 45 mV above the low end of the pump's window. The bench took 226, 212 and 238 CPU s at tt, ss and ff, of which modes 0 and 1 took 116, 126 and 114 s.

## Running the model from another bench

`loopmodel.measure(runner, folder, header, netlist)` takes a `tuning.Runner` that has already found the 6 GHz lock point and returns the `LoopFit`, without repeating the ring runs. `loopmodel.measure_mode(runner, folder, header, netlist, fit, mode)` then returns the fit of mode 0 or 1 for the linear transfer. `loopmodel.run` then simulates the fitted loop from a given state.

| Argument of `run` | Meaning |
|---|---|
| `fit` | the `LoopFit` |
| `folder`, `name` | run folder and the stem of the deck, log and output files |
| `vctrl_start` | `vctrl` at time zero, also the settled input of the bias lags (V) |
| `vc1_start` | voltage of C1's node (`xlpf.mid`) at time zero (V) |
| `reference_edges` | rising reference edges at the PFD input, increasing, between time zero and `stop` (s) |
| `first_feedback_edge` | the first rising feedback edge after time zero, within one feedback period of it (s) |
| `stop` | end of the run (s) |
| `max_step` | largest time step, 10 ps by default, which bounds only the pump's charge |

Time zero is the moment the state describes. The PFD starts with both flip-flops reset. The result holds the reference and feedback edges as the model's PFD saw them and `vctrl`, C1 and `vtune` against time, all on the caller's time axis. `model/run.py` runs the same deck from parameters given by hand (`model/run.py --help`).
