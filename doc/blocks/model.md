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
| bias loop | two first-order lags in parallel from `vctrl` to `vtune`, scaled by the bias gain, and the load-bias hold's lag for the rest of the static gain | a 10 mV `vctrl` step through vi, ring and d2c, with the ring frequency fitted period by period, and Rbl·Cbl of vi at the corner |

The pump code is the band's entry in the pump code table (below). The reset width and the pump's ripple come from one run of the transistor PFD, pump and filter with the reference and feedback driven by the same edges for two reference cycles.

The bias step is not a second-order response. `vbp` moves at once and the current loop settles it within a few ns, while the ring's loads sit on `vbl`, the copy of `vbn` that vi holds through Rbl and Cbl for 16 µs (design note "Ring bias noise through the swing loop"). Over the 30 ns of the step run the ring therefore follows `vbp` alone, and reaches 1.9 to 2.4 times the change that the static Kvco gives, because the swing loop's correction no longer reaches the loads. The fit keeps two lags for the run, read from the ring frequency period by period, and their settled change over the static Kvco as the bias gain. The rest of the static gain, one minus the bias gain, comes through a third lag of Rbl·Cbl (16 µs at tt, scaled by the corner's rscale and cscale). The deck builds the three lags from `vctrl` with RC sections and sums them in `btune`.

## Linear transfer

The open loop at the PFD is

L(s) = (Icp / 2π) · Z(s) · H_bias(s) · (2π Kvco / s) / N · exp(-s T_ref / 2)

with N the total ratio of the mode (16, 20 or 24), Icp the mean of the UP and DN currents, Z the filter impedance, H_bias the two lags times the bias gain plus the hold's lag, and Kvco the slope of the fitted curve at its own lock voltage. The exponential stands for the PFD's sampling. `bw_mhz` is the half-power frequency of L / (1 + L), the transfer from reference phase to output phase normalised to its low-frequency value, and `peaking_db` is its maximum. The crossover and phase margin are printed beside them.

A behavioural run from lock with a 250 ps reference advance is compared with the step response of 1 / (1 + L) at the reference edges over 75 cycles (300 ns). `step_agreement_pct` is the RMS difference over the RMS of the linear response. The two differ mainly in the first ten cycles, where the pump's charge arrives at the edge in the deck but is spread over half a period in the linear transfer.

## Modes 0 and 1

With the runner of the mode 2 fit, `tuning.lock_point` finds the band and lock voltage for the 4.0 GHz ring of mode 0 and the 5.0 GHz ring of mode 1. Its band search reuses the window-middle points that the runner has already run. At each lock point `loopmodel.measure_mode` fits the tuning curve as for mode 2, reads the UP and DN currents at the band's code from an operating point of cp, and fits the two bias lags from a 10 mV step. The currents are measured rather than scaled from one code, because the DAC runs up to 11 % above its ideal units at low codes (design note "Pump current DAC"). The lags and the bias gain are measured again because they follow the ring's tail current, which changes with band and lock voltage. The filter and the PFD reset are those of the corner. The divider delay and the pump ripple are not measured at these modes, so their fits cannot drive a behavioural run, and the noise budget and the spur stay at mode 2.

The linear transfer of each mode gives `bw_mhz_mode0`, `peaking_db_mode0`, `bw_mhz_mode1` and `peaking_db_mode1`. The crossover, phase margin, band, lock voltage, Kvco, code, UP and DN currents and bias lags of each mode are printed under the mode 2 names with `_mode0` or `_mode1` appended.

## Pump code table

The pump code is set by band from a table of eight codes, `ICP_CODE` in `rtl/fp_pkg.sv`. It is the reset value of the ICP_LO register (bands 0 to 3) and the ICP_HI register (bands 4 to 7), and the register block imports it from that package. `fellowphase/registers.py` reads the same declaration for the benches. The settle, cycles and model benches and `make loop-full` take the code of their band from it at every corner and in every mode. The pump carries two fixed units besides the code, so code c gives c + 2 units.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 4 | 5 | 5 | 6 | 8 | 8 | 9 | 9 |

The codes were chosen from the bandwidth per pump unit that model bench runs at the three corners gave in each of the nine lock points (development runs, schematic blocks, R2 1 kΩ). Each band takes the largest unit count that keeps its fastest corner near 9 MHz at most, so the bandwidth in mode 2, which sets the jitter, stays as high as the table allows. Band 6 serves mode 2 at both tt and ss, and tt has 1.6 times the gain of ss there, so mode 2 at ss runs near 5.7 MHz. The bias and ring blocks move the gain of each band and the band that each corner picks, so the table must be chosen again whenever they change (design note "Pump table on the fast ring gain").

## Noise budget

`rj_ps` is the RMS jitter of the I output from 1 to 100 MHz offset. It is an estimate from simulated sensitivities and device noise, shaped by the fitted loop. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget never uses the jitter of a transient run.

| Source | Spectrum | Path to the output |
|---|---|---|
| ring | impulse sensitivity h of `op` from 20 triangular kicks of 0.5 fC, 2.05 ring cycles apart, against an unkicked run, and noise current into `op` from `.noise` from 1 MHz to 100 GHz at 12 bias points of the cycle, with the six stage outputs held at their transient values and `vbp`, `vbl` and the segment gates held by sources | open-loop ring phase noise, divided by 4 for I, times \|1 / (1 + L)\|² |
| bias | `.noise` of vi and the ring at its DC balance point, `vctrl` held, of one behavioural output that sums `vbp`, `vbl` and the segment gates, each weighted by its frequency sensitivity | frequency noise over f², divided by 4, times \|1 / (1 + L)\|² |
| pump | `.noise` of cp with UP on and with DN on, `vctrl` held, each weighted by the reset width over the reference period | Z(s), H_bias · 2π Kvco / (2s), times \|1 / (1 + L)\|² |
| R2 | 4kT·R2 at the corner temperature, divided onto `vctrl` by C1 and C3 | H_bias · 2π Kvco / (2s), times \|1 / (1 + L)\|² |
| reference | assumed -150 dBc/Hz from 1 to 100 MHz, the floor of a clean 250 MHz crystal oscillator | times 12², times \|L / (1 + L)\|² |

Each output node's noise current S(x, f) at cycle position x reaches the phase at the rate h(x)·i(t). With c_n the Fourier coefficients of h(x)·√S(x, f), the phase rate has the density |c_0(f)|² + 2·Σ|c_n(n·f0)|² at an offset f, each harmonic taken at its own frequency and the baseband term carrying the flicker noise. The 20 kicks resolve ten harmonics. The six stage outputs are taken to have the same functions shifted in time and to be independent.

The bias, the segment gates and the load bias move all three stages together. The ring alone, with `vbp` and `vbn` held by sources 4 mV either side of their running values, gives its frequency sensitivity to each (`kvbp_ghz_per_v`, `kvbn_ghz_per_v`). The sensitivity to `vbp` is split over the tail legs that are on by their fins, because they share type, length, source and drain, so each segment gate carries its own share. One `.noise` run of the weighted sum then adds every device of vi, the replica, the swing target and the decoder with its phase, through both bias loops and the load-bias hold. The bench prints the share of each device group (`bias_share_*_pct`) and the ten largest devices on stderr. The noise of d2c, the dividers, the PFD and the output buffers is not in the budget.

`make noise-check` tests both paths against a transient with seeded white currents injected into the six stage outputs, `vbp` and `vbl`, and compares the ring's measured phase spectrum with the one that the budget's own inputs predict for those currents (design note "Seeded-transient check of the ring noise estimate").

The bench writes the spectra by source (`phase_noise.csv`), the impulse sensitivity (`isf.csv`) and the node noise at the bias points (`ring_node_noise.csv`) into its run folder, and prints each source's jitter (`rj_ring_ps`, `rj_bias_ps` and so on), the ring's power and figure of merit and the bias power at the lock point.

![Phase noise at I by source, tt](../plots/phase_noise_tt.png)

The plot comes from the model bench at tt and is written by `doc/plots/make_plots.py`.

## Reference spur

`spur_dbc` treats the ripple at the reference rate as narrow-band FM. The first harmonic of the pump current in the coincident-edge run, through |Z| and |H_bias| at 250 MHz, gives the ripple on `vtune`. Half the ring's Kvco times that ripple is the peak deviation of I, and the spur is 20·log10(β/2) with β the deviation over 250 MHz. The edges are coincident in that run, so the static offset that cancels the net charge of UP and DN mismatch in lock is not applied. This makes the figure an upper estimate for the mismatch part.

## Results

The figures come from the model bench in the clean-clone sign-off run at commit cd11132 (schematic blocks, fitted model, linear transfer). The README gives the noise budget by source.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset width (ps) | 56.9 | 76.1 | 44.8 |
| bias lags: slow (ns), its share, fast (ps) | 1.44, 0.17, 82 | 2.99, 0.43, 98 | 0.70, 0.13, 69 |
| bias gain, load-bias hold (µs) | 2.28, 16.0 | 1.91, 23.0 | 2.39, 10.2 |
| step_agreement_pct | 10.7 | 7.5 | 10.1 |
| settling of the behavioural run (ns) | 36 | 52 | 36 |
| rj_ps | 2.634 | 3.088 | 2.947 |
| spur_dbc | -80.0 | -89.7 | -76.9 |
| CPU time of the bench (s) | 337 | 329 | 323 |

The ring's figure of merit is -L(1 MHz) + 20·log10(6 GHz / 1 MHz) - 10·log10(P / 1 mW) for the open-loop ring at its own frequency and supply power, with the bias noise included.

### Every mode

| Corner | Mode | Band | Lock voltage (V) | Kvco (GHz/V) | Code | UP, DN (µA) | Bandwidth (MHz) | Peaking (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1 | 0.3473 | 6.32 | 5 | 34.30, 34.28 | 6.85 | 0.86 | 4.86 | 71.1 |
| tt | 1 | 3 | 0.3742 | 6.85 | 6 | 39.20, 39.18 | 6.73 | 0.87 | 4.82 | 71.3 |
| tt | 2 | 6 | 0.3239 | 7.85 | 9 | 52.16, 52.15 | 8.85 | 0.73 | 6.05 | 70.2 |
| ss | 0 | 1 | 0.3788 | 4.93 | 5 | 30.50, 30.27 | 5.07 | 0.84 | 3.54 | 70.4 |
| ss | 1 | 4 | 0.3549 | 5.64 | 8 | 41.94, 41.73 | 6.47 | 0.71 | 4.37 | 69.6 |
| ss | 2 | 6 | 0.3826 | 5.81 | 9 | 45.94, 45.75 | 5.71 | 0.76 | 3.97 | 70.6 |
| ff | 0 | 0 | 0.2882 | 8.11 | 4 | 35.36, 35.35 | 7.62 | 1.13 | 5.47 | 70.1 |
| ff | 1 | 1 | 0.3550 | 8.72 | 5 | 41.87, 41.86 | 7.69 | 1.12 | 5.52 | 70.2 |
| ff | 2 | 3 | 0.3599 | 9.59 | 6 | 47.67, 47.65 | 8.07 | 1.08 | 5.77 | 70.2 |

Kvco is the static slope of the fitted curve. Over the loop bandwidth the ring moves by the bias gain times that. Mode 0 at ff locks in band 0 88 mV above the low end of the pump's window.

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
