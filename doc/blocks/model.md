# Behavioural loop model

The model is the loop in mode 2 (6 GHz ring, 3.0 GHz I and Q, feedback divider 12 from I) as a behavioural ngspice deck (`model/loop.cir`). Its parameters are fitted at the corner from short transistor runs of the blocks, made through the corner header and the cell netlist, and kept in a `LoopFit` (`fellowphase/loopmodel.py`). The model bench (`benches/model.py`) fits it, reads the loop bandwidth and peaking from its linear transfer, checks that transfer against a behavioural step, and builds the random jitter budget and the reference spur on it. The cycles bench runs the same deck beside ten cycles of the whole transistor core. The bench also runs the cold start of the whole loop with the logic (`model/logic_loop.cir`, described under "Closed loop with the logic"). The loop_gain bench (`benches/loop_gain.py`) fits the loop of every mode at the corner for its linear transfer alone, without the noise budget, the behavioural step or the cold start.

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

The loop_gain bench finds the lock point of mode 2 first and then, with the same runner, the band and lock voltage for the 4.0 GHz ring of mode 0 and the 5.0 GHz ring of mode 1. Its band search reuses the window-middle points that the runner has already run. At each lock point `loopmodel.measure_transfer` fits the tuning curve as for mode 2, reads the UP and DN currents at the band's code from an operating point of cp, and fits the two bias lags from a 10 mV step. The currents are measured rather than scaled from one code, because the DAC runs up to 11 % above its ideal units at low codes (design note "Pump current DAC"). The lags and the bias gain are measured again because they follow the ring's tail current, which changes with band and lock voltage. The filter values are those of the corner. The PFD reset, the divider delay and the pump ripple are not measured there, so these fits cannot drive a behavioural run, and the noise budget and the spur stay in the model bench at mode 2.

The linear transfer of each mode gives `bw_mhz_mode0`, `peaking_db_mode0`, `bw_mhz_mode1` and `peaking_db_mode1`, and the same figures of mode 2, which equal the model bench's `bw_mhz` and `peaking_db`. The crossover, phase margin, band, lock voltage, Kvco, code, UP and DN currents and bias lags of each mode are printed with `_mode0`, `_mode1` or `_mode2` appended.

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

The figures come from the model bench in the clean-clone sign-off run at commit cd11132 (schematic blocks, fitted model, linear transfer). The datasheet gives the noise budget by source.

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

## Closed loop with the logic

The logic closes its loops around the fitted model in `model/logic_loop.cir`. The RTL under `rtl/` runs inside the deck as a `d_cosim` instance, from a shared library that Verilator builds through ngspice's `vlnggen` script. Because `vlnggen` reorders ports, the wrapper `fp_cosim` has one input vector of 28 bits and one output vector of 55, and the deck lists the bits of both most significant first. `fellowphase/logicloop.py` builds the library into the run folder, fills the deck from the mode 2 `LoopFit` and a few more block runs at the corner, runs a case, and reads back the logic's outputs, the reference and feedback edges and the analog waves. The model bench runs the cold start at every corner, and the logic bench runs the cases below at tt through `logicloop.run_cases`.

Every run starts at power-up, with vctrl and C1 discharged and reset low. Reset is released on a falling clock edge at 20 ns.

| Part | Model | Values from |
|---|---|---|
| reference | `d_source` of exact edges, which also clocks the logic | |
| reset and bus | `d_source` of the case, each access strobed for one cycle from a falling clock edge | the case |
| logic | `d_cosim`, 10 ps from an input change to its outputs | `rtl/` |
| ring | the Verilog-A phase integrator driven by a frequency node, held at rest while `en` is low | |
| band table | F_mid[band] · f_fit(v) / f_fit(0.35 V) | a search point of every band at 0.35 V, reusing those of the lock search, and the fitted mode 2 band as f_fit |
| load bias | `vbl` as its own state (below) | the vbn averages of the same search points, the ring's sensitivity to its load bias, Rbl and Cbl, and the release transients |
| bias lags | the two fitted lags from vctrl | the mode 2 fit |
| dividers | `d_fdiv` by 8, 10 and 12 on the I bridge, one passed by `div_sel` through two gates | the fitted I-to-feedback delay less the bridge and the gates |
| PFD | as in `model/loop.cir` | |
| pwin | UP sampled on the reference delayed by the window and one reset width, DN delayed by the window sampled on the reference, and the OR of the two | a window of 160, 200 and 130 ps at tt, ss and ff, the estimates of the design note "Lock window flag set at 100 ps" |
| pump | UP and DN at code + 2 units from the logic's `icp`, on while `pump_en` is high and `pre` low | the fitted currents over the fitted code + 2 |
| preset | while `pre` is high, the tap that `pre_sel` picks draws vctrl and C1's node through a 2 × 2 conductance | one operating point of cp with both nodes at each tap and 20 mV from it in turn |
| filter | R2, C1, C3 | the corner's lpf |
| duty | 50 % + untrimmed error + step · (code − 32) for I and Q | codes 0, 32 and 63 of the trim cell at 3 GHz with the output buffer as load, in one run of 7 ns (3.7 CPU s at tt) |
| duty detector | the two RC sections of dutydet scaled by rscale and cscale, and a comparator with an offset in each chop phase that latches its decision in its own sense on the rising edge of `cmp_clk`, so `dcmp` inverts with `chop` until the next decision | the dutydet bench's offsets (+1.344 % and −1.469 % at tt, +1.406 % and −1.531 % at ss, +1.281 % and −1.406 % at ff), or the case's |
| clamp | the ring held a fraction below the mode's target for a time, from a delay after the first lock | the case |

The ring frequency depends on vctrl through the lags only, so `en` starts and stops the ring at once. The logic holds BIAS for 1.15 µs, so the bias start-up (at most 91 ns at ss in the startup bench) is left out. Every XSPICE gate and bridge has a delay of 1 to 10 ps. The time step is at most 50 ps, because the oscillator and the pump's edges place their own points. A cold start with a 10 ps step locked and became ready at the same edges and ended 0.3 ps away in static phase error, for 3.6 times the CPU time.

| Fitted for the closed loop | tt | ss | ff |
|---|---|---|---|
| band 0 and band 7 at 0.35 V (GHz) | 3.632, 6.708 | 3.514, 6.249 | 4.511, 8.089 |
| vbn of band 0 and band 7 (mV) | 209.2, 242.9 | 193.6, 234.7 | 217.8, 245.1 |
| relative sensitivity to the load bias (1/V) | −19.5 | −10.0 | −30.7 |
| preset taps (V) | 0.1997, 0.3498, 0.4999 | 0.1930, 0.3346, 0.4762 | 0.2088, 0.3666, 0.5245 |
| resistance from the taps to C1 (Ω) | 565, 655, 716 | 751, 901, 1014 | 426, 465, 507 |
| trim step, duty at code 32 (%) | 0.214, −0.09 | 0.232, +0.63 | 0.204, −0.49 |

The present cp reaches vctrl only through R2 while `pre` is high, so the fitted conductance from vctrl is below 0.2 nS at every tap.

Note that `vlnggen` reads the bits of an output port through an int shift, so bit 31 and up of the 55-bit `out_vec` came out wrong (bit 31 followed the bits above it, and bits 32 to 54 read bits 0 to 22). The build therefore puts a copy of ngspice's shim with 64-bit shifts in its working folder, where `vlnggen` looks first. `vlnggen` also names the library after the first `.v` file it is given, so the build adds an empty one.

### Load-bias hold

The ring runs at f = F_band(v) · (1 + g · (vbl − vbn_t)), where v is vctrl through the fitted lags, g the ring's relative sensitivity to its load bias (kvbn over the ring frequency it was measured at), and vbn_t the level that the swing loop sets for the band at v. The target is vbn_t = vbn_mid[band] + k · ln(F_band(v) / F_mid[band]) with k = (1 − bias gain) / g. With vbl held, the ring then moves by the bias gain times its static gain, as the fitted lags require, and once vbl has settled it follows the static curve. At tt this gives vbn a slope of 0.086 V per volt of vctrl along band 6, where the ring runs measured 0.087 V/V between 0.323 and 0.344 V.

vbl follows vbn_t through the bypass while `bias_fast` is high and for the release delay after it falls, and through Rbl·Cbl (16 µs at tt) after that. The bypass is a 5 ns lag, the gate's 100 Ω with Cbl. The release delays are 315, 458 and 205 ns at tt, ss and ff, scaled by rscale·cscale from the corner they come from. While `bias_fast` is high the target carries the boosted amplifier's offset (−1.54, −5.35 and +0.02 mV), and as the bypass opens vbl takes a step of its own charge (−0.062, −0.042 and −0.106 mV), which decays with the hold. These are the release transients of the design note "Load-bias hold at release and on band changes".

The hold keeps vctrl moving long after ready. A loop that closes with vbl at the tap's level locks where the ring with vbl held meets the target, and vctrl then follows vbl to the band's settled lock voltage over several hold time constants. While it moves, the pump carries the current that charges C1, which holds an edge error in proportion to the distance left. At the end of the tt cold start, 2.4 mV from the settled voltage, that error is 0.8 ps.

A band change with vbl held (design review RV14) is checked on the model alone. A source in place of the logic holds vctrl at the mid tap and switches band 3 to 7, back to 3 with `bias_fast`, and then to 0. The feedback clock is counted over 64 cycles from 128 ns after each measured change, as fp_band counts it.

| Band change at tt, mid tap | Ring against the settled band, model | Transistors (RV14) |
|---|---|---|
| 3 to 7, `bias_fast` low | +40.6 % | +30 % |
| 7 to 0, vbl still near band 3's level, `bias_fast` low | −25.4 % | −28 % (from band 3) |
| either, `bias_fast` high for 16 cycles | −0.02 % and 0.00 % | |

The model's linear sensitivity gives a larger error than the transistors for the step to band 7 and a similar one for band 0.

### Cold start

`coldstart_us` is the time from reset release to ready (locked and both duty loops done) in mode 2, with the comparator offsets of the dutydet bench. The run lasts 7 µs. The excursion is the largest distance of vctrl from the band's settled lock voltage once the loop has closed, and the edge error the largest from the first lock to the end of the run. The figures come from the model bench in the clean-clone sign-off run at acb7573 (`signoff run signoff/fellowphase.toml --release`).

| Figure (model bench) | tt | ss | ff |
|---|---|---|---|
| coldstart_us | 4.006 | 4.902 | 4.390 |
| lock after reset release (µs) | 3.038 | 3.298 | 2.846 |
| band, tap the loop closed from | 5, mid | 7, mid | 3, mid |
| vctrl at the end, settled lock voltage (V) | 0.3656, 0.3853 | 0.3078, 0.3116 | 0.3626, 0.3598 |
| vctrl excursion (mV) | 35.4 | 22.9 | 28.2 |
| vctrl lowest and highest after the loop closed (V) | 0.3499, 0.3824 | 0.2905, 0.3346 | 0.3316, 0.3665 |
| largest edge error after the first lock (ps) | 50.0 | 85.0 | 8.8 |
| CPU time of the cold start (s) | 32.6 | 46.0 | 50.4 |

BIAS takes 1.152 µs of it (288 reference cycles), in which the preset charges C1 from 0 V. No run of the model bench lasts until the hold has settled, which takes tens of microseconds, so the settled lock voltage in the table is where vctrl goes after ready. `make coldstart-long` runs the same cold start for 70 µs.

![Cold start at tt](../plots/cold_start_tt.png)

The plot is written by `doc/plots/make_plots.py` from the model bench's `coldstart.csv` at tt. The shading marks `bias_fast` and `locked`.

### Cases of the logic bench

`logicloop.run_cases(folder)` fits the loop at the corner as the model bench does (the lock search, `loopmodel.measure`, the load-bias sensitivity and the additions above), builds the logic and runs every case. A case fails on any of its conditions and reports them with its figures. Every lock claim in every case is checked against the edge errors of the 64 cycles before it, which must all lie inside the window, and against the feedback count of those cycles, which must be exactly 64. The target is moved against the bands by scaling the band table, never the logic.

| Case | Expected | tt | CPU s |
|---|---|---|---|
| cold_start_mode2 | ready, locked, count exact, vctrl inside 0.20 to 0.50 V, duty within ±1.5 % | pass: ready 3.750 µs after reset release in band 6, vctrl 0.322 V, codes 33 and 33, duty +0.13 % | 6.4 |
| cold_start_mode0 | the same in mode 0, from a CTRL write at 52 ns | pass: ready 3.614 µs after the write in band 1, vctrl 0.348 V | 5.8 |
| cold_start_mode1 | the same in mode 1 | pass: ready 3.614 µs after the write in band 3, vctrl 0.363 V | 6.5 |
| target_band0 | band 0 counts 3 % fast at the mid tap: band 0 after its edge count, lock | pass: closed from the 0.20 V tap, ready at 5.450 µs | 8.3 |
| target_band7 | band 7 counts 3 % slow at the mid tap: band 7 after its edge count, lock | pass: closed from the 0.50 V tap, ready at 4.842 µs | 6.4 |
| target_between_bands | target 35 % of the way from band 3 to band 4 in log frequency: band 3, no edge count | pass: band 3, ready at 3.622 µs | 6.7 |
| target_above_range | band 7 5 % slow at the 0.50 V tap: cal_fail, FAIL with the loop held open, no lock claimed | pass: cal_fail 3.550 µs after reset release | 5.6 |
| target_below_range | band 0 5 % fast at the 0.20 V tap: the same | pass: cal_fail at 3.938 µs | 9.1 |
| target_band0_reach | band 0 2 % slow at the 0.20 V tap, inside its reach: band 0 after its edge count, lock | pass: ready at 5.230 µs, vctrl 0.210 V | 7.6 |
| target_band7_reach | band 7 2 % fast at the 0.50 V tap: band 7, lock | pass: ready at 4.842 µs, vctrl 0.481 V | 6.2 |
| slip_0p5pct | relock_en low, ring clamped 0.5 % below the target from the first lock: lost set, no lock claimed again | pass: lost 80 ns after the clamp, 91 % of the later cycles outside the window | 5.6 |
| slip_1p0pct | the same at 1 % | pass: lost 56 ns after the clamp, 93 % outside | 5.6 |
| duty_large_offset | comparator offsets +3.0 % and −2.6 %, about 13 trim steps: both loops converge without duty_fail, duty within ±1.5 % | pass: codes 32 and 32, duty −0.09 %, 18 decisions to ready | 5.3 |
| trim_limit | untrimmed duty of I +8.86 %, beyond the trim range: duty_fail, trim_i at 0, ready | pass: trim_i 0 | 5.4 |
| mode_write_locked | CTRL write of mode 0, 200 ns after ready: restart at BIAS, lock and ready in mode 0 | pass: ready 3.616 µs after the write in band 1 | 9.4 |
| relock | relock_en set, ring clamped 3 % low for 400 ns from 200 ns after ready: lost, restart, lock and ready again | pass: lost 44 ns after the clamp, ready again 3.612 µs after the loss in band 5 | 10.6 |
| bad_writes_locked | write to address 0x7 and CTRL write with mode 3, 200 ns after ready: bus_err after each, state stays READY, lock kept, CTRL reads 0x0106, STATUS shows wr_err | pass: STATUS 0x0e16 | 5.5 |
| band_change_bias_fast | the model alone: the RV14 error with vbl held, none with bias_fast | pass: held +40.6 % and −25.4 %, with bias_fast −0.02 % and 0.00 % | 6.7 |

The results come from one development run of `logicloop.run_cases` at tt made while the logic was written, before the pump preset gained its own gate on C1 and the sequencer its final timing, so the times are older than the cold start above. The logic bench of the clean-clone sign-off run at acb7573 passed all 18 cases, and it prints the count of failures only. The fit took 136 CPU s, the library build 6.5 s and the 18 cases 126 s, 269 CPU s in all. Ready times count from reset release, from the CTRL write or from the loss of lock, as the case says.

### Limits

The closed loop leaves out the following.

- Every band has the shape of the mode 2 lock band over vctrl, and every mode runs with mode 2's bias lags, unit pump current and divider delay. The pump DAC's departure from equal units (up to 11 % at low codes, design note "Pump current DAC") is left out.
- The load-bias sensitivity is linear, taken at the mode 2 lock point and applied in proportion to each band's frequency.
- The swing loop's own settling with Cbl attached is represented by the bypass lag alone.
- The lock window is the estimate from the delay chains, not a measurement.
- The duty is a static function of the code. The trim cell's own settling, the detector's ripple and the duty of the divider's outputs are left out, and the comparator's offset is a parameter.
- Noise, supply steps and mismatch are left out.
- No run lasts until the hold has settled (design review RV15 asks for one), because Rbl·Cbl of 10 to 23 µs needs about 60 µs of run. The cold start gives the settled lock voltage from the static curve instead.

## Running the model from another bench

`loopmodel.measure(runner, folder, header, netlist)` takes a `tuning.Runner` that has already found the 6 GHz lock point and returns the `LoopFit`, without repeating the ring runs. `loopmodel.measure_transfer(runner, folder, header, netlist, mode, lpf)` returns the fit of any mode for the linear transfer alone, with `lpf` from `loopmodel.filter_values`. `loopmodel.run` then simulates the fitted loop from a given state.

| Argument of `run` | Meaning |
|---|---|
| `fit` | the `LoopFit` |
| `folder`, `name` | run folder and the stem of the deck, log and output files |
| `vctrl_start` | `vctrl` at time zero, also the settled input of the bias lags (V) |
| `vc1_start` | voltage of C1's node (`vc1` of the lpf cell) at time zero (V) |
| `reference_edges` | rising reference edges at the PFD input, increasing, between time zero and `stop` (s) |
| `first_feedback_edge` | the first rising feedback edge after time zero, within one feedback period of it (s) |
| `stop` | end of the run (s) |
| `max_step` | largest time step, 10 ps by default, which bounds only the pump's charge |

Time zero is the moment the state describes. The PFD starts with both flip-flops reset. The result holds the reference and feedback edges as the model's PFD saw them and `vctrl`, C1 and `vtune` against time, all on the caller's time axis. `model/run.py` runs the same deck from parameters given by hand (`model/run.py --help`).

`logicloop.run_cases(folder)` runs the cases of the logic bench at the corner and returns (name, passed, detail) for each, fitting everything it needs in `folder/closed_loop`. A bench that holds a fit already builds the closed loop with `logicloop.measure_closed(runner, folder, header, netlist, fit, kvbn, ring_hz)`, where kvbn is the ring's sensitivity to its load bias and ring_hz the frequency it was measured at, and the library with `logicloop.build_logic(folder)`. `logicloop.cold_start` then runs the mode 2 cold start, and `logicloop.simulate` any `logicloop.Case`.
