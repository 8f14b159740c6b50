# Random jitter attempts

The random jitter row holds the model bench's estimate of integrated jitter at the I output from 1 to 100 MHz to at most 4 ps at every corner. The estimate comes from simulated sensitivities and device noise, shaped by the fitted loop, and is never the jitter of a noiseless run.

## Attempts on the corrected estimate

The corrected budget takes each harmonic of the output nodes' noise at that harmonic, and refers the noise of vbp, vbn and the segment gates through the ring's measured frequency sensitivity, added coherently by one `.noise` run of vi and ring. `make noise-check` compared it with a seeded transient at tt and found it within 0.9 dB in every offset band from 10 MHz to 1 GHz (design note "Seeded-transient check of the ring noise estimate"). On the circuits of commit 6b0523e it gave 16.83, 13.79 and 19.76 ps at tt, ss and ff, with the bias at 80 to 95 % of the variance (design note "Ring bias noise through the swing loop").

Every figure below comes from a development run of `benches/model.py` (schematic blocks, fitted model) on a working copy carrying the attempt's changes. Each attempt builds on the one before, except the first, which was set aside.

| Attempt | Change | rj_ps tt, ss, ff | Output nodes, bias, R2 at the worst corner (ps) |
|---|---|---|---|
| start | circuits of 6b0523e | 16.83, 13.79, 19.76 | 4.02, 19.33, 0.82 (ff) |
| 1 | replica, swing target and swing amplifier at four times their current, decoder pass devices 32-fin slvt | 9.18, not run, not run | 3.71, 8.35, not read (tt) |
| 2 | instead of 1, the ring's loads on vbl, a copy of vbn held by 320 kΩ and 50 pF with a bias_fast bypass | 7.28, not run, 6.33 | 3.07, 6.42, not read (tt) |
| 3 | ring stages at three times their fins, decoder pass devices 32-fin slvt, pump table divided by about 2.3 | 4.29, 4.34, 4.32 | 2.49, 3.15, 1.51 (ss) |
| 4 | reference current and current loop amplifier at four times, decoder pass devices 128-fin slvt, R2 1 kΩ, table raised by three | 2.77, 2.91, 3.06 | 2.27, 1.67, 1.12 (ff) |
| 5 | C1 240 pF, Rlp 32 MΩ with Clp 0.5 pF, 256-fin bypass gate, table 4, 5, 5, 6, 8, 8, 9, 9 | 2.63, 3.09, 2.95 | 2.32, 1.76, 0.94 (ss) |

Attempt 1 halved the variance at tt for 2 mW, and would have needed sixteen times the replica to meet the row, because scaling a replica only divides its noise by the scale. Attempt 2 removed the swing loop's noise from the loads, leaving the band decoder at 85 % of the bias noise. It also raised the ring's gain over the loop bandwidth by 2.3 times, which put the bandwidth at 15 to 21 MHz until the pump table came down in attempt 3. Attempt 3 left bandwidths of 10.3 to 13.1 MHz at ff, because code 1 still carries three units of pump current. In attempt 4 the bias noise came mostly from the reference current's own tail and resistors, and four times the reference brought it from 3.3 to 1.7 ps at ff. With R2 at 1 kΩ the peaking reached 1.83 dB at ff in mode 0, which C1 at 240 pF brought back to 1.13 dB in attempt 5 (design note "Pump table on the fast ring gain"). A Clp of 2 pF in attempt 4 slowed the I_fix precharge, so attempt 5 took Clp back to 0.5 pF with Rlp at 32 MΩ.

Attempt 5 is the design. The loop bandwidth in mode 2 is 8.85, 5.71 and 8.07 MHz and the peaking 0.73, 0.76 and 1.08 dB at tt, ss and ff. The ring draws 7.37 mW and vi 2.63 mW at tt, and the whole core 10.76 mW in the cycles bench. The sign-off figures are in the README.

## Attempts on the first estimate

The first budget fitted each ring node's white density below 100 MHz and referred the bias noise to vctrl. The sign-off run at commit 14f0eb2 gave 6.63 ps at tt, 9.58 ps at ss and 5.66 ps at ff on it. Three attempts were made, each on top of the one before. The third met the row at every corner on that estimate, but it was kept on a branch and never landed, and the budget it was judged by is the one corrected above. It first made the ring start too late in the startup bench at ss, which wider precharge switches on the swing target mended at ss.

Every figure below comes from a development run of `benches/model.py` (schematic blocks, fitted model) in a working copy of commit 64845ac carrying the attempt's changes. The calculations use the spectra that the bench writes (`phase_noise.csv`, `bias_noise.txt` and the pump noise) with the fitted loop rebuilt from its printed parameters, and they reproduce the bench's own rj_ps to the last digit before any change is applied.

### Starting point

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 6.631 | 9.579 | 5.661 |
| share of ring, bias and V-I, pump, R2, reference (%) | 69.1, 28.5, 0.4, 1.9, 0.0 | 84.4, 14.9, 0.2, 0.5, 0.0 | 75.7, 21.6, 0.4, 2.4, 0.0 |
| bw_mhz, peaking_db | 5.82, 0.64 | 6.44, 0.54 | 4.90, 0.96 |
| ring and bias power at the lock point (mW) | 3.51, 0.96 | 3.87, 0.84 | 2.83, 1.11 |
| ring figure of merit (dB) | 143.9 | 139.9 | 145.8 |

At ss the variance is 91.8 ps², of which the ring gives 77.4 ps² and the bias and V-I converter 13.7 ps². The limit is 16 ps², so the ring alone must fall by about a factor of six, and the bias must fall too.

### Attempt 1: loop bandwidth and C3

Change. The pump code table aims at 10 units at 5.5 GHz/V instead of 7 (`tuning.pump_code`), which gives codes 5, 10 and 4 at tt, ss and ff instead of 3, 7 and 2. C3 falls from 4 pF to 1 pF (`circuits/lpf.sp`), which moves the R2·C3 pole from 13.6 MHz to 53 MHz at tt.

Reasoning. The ring's noise reaches the output through 1 / (1 + L), so a higher crossover removes more of it, and so does a flatter error transfer near crossover. The loop's transfer was evaluated on the ss spectra over pump current scales of 1.0 to 1.8, C3 of 1 to 4 pF, R2 of 0.8 to 1.5 times and C1 of 0.5 to 1 times, keeping bandwidth at or below 9 MHz and peaking at or below 1 dB. The best case gave 7.1 ps at ss, so the loop alone cannot reach the limit. With the code table and C3 above the calculation gave 5.12, 7.39 and 4.35 ps at tt, ss and ff, with bandwidths of 7.20, 8.07 and 6.67 MHz. A lower C3 was preferred to a higher pump current alone, because raising the current with 4 pF brings peaking to 1.6 dB at ss before the bandwidth reaches 10 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 5.157 | 7.479 | 4.383 |
| share of ring, bias and V-I, pump, R2, reference (%) | 70.7, 26.1, 0.8, 2.4, 0.0 | 85.0, 14.0, 0.4, 0.6, 0.0 | 77.9, 18.5, 0.7, 2.8, 0.0 |
| bw_mhz, peaking_db | 7.07, 0.43 | 7.73, 0.32 | 6.58, 0.64 |
| phase margin (deg) | 75.6 | 71.5 | 76.7 |
| pump code, UP current (µA) | 5, 34.5 | 10, 49.9 | 4, 36.2 |
| spur_dbc | -82.0 | -87.5 | -76.2 |
| ring and bias power (mW) | 3.51, 0.96 | 3.87, 0.84 | 2.83, 1.11 |

The bandwidth stays 2.3 MHz or more below its 10 MHz limit and peaking below 0.7 dB at every corner. The reference spur rises by 14 to 20 dB against the larger ripple on the smaller C3, and stays more than 40 dB below its stretch limit.

### Attempt 2: bias and V-I noise

Change (in `circuits/vi.sp`, on top of attempt 1). The current-loop and swing-loop amplifiers run at four times their current (320 µA tails) with four times the fins in every device, and their output capacitors and zero resistors are scaled so that each loop keeps its crossover and zero (Cbp 16 pF with 75 Ω, Cbn 8 pF with 100 Ω). The swing target's filter capacitor Cvf grows from 0.5 pF to 4 pF, and its bias_fast switches from 2 to 8 fins.

Reasoning. A `.noise` run of the bias deck with device contributions, integrated through the loop at ss, split the 13.7 ps² as follows.

| Source | ps² at ss |
|---|---|
| Rvf, thermal noise of the 2 MΩ swing-target resistor | 3.4 |
| current-loop amplifier (Nc1 to Nc4) | 4.2 |
| swing-loop amplifier (Ns1 to Ns4) | 3.3 |
| reference tail (Nrt) | 1.1 |
| Rfx | 0.4 |
| everything else | 1.3 |

Both amplifiers matter more than their size suggests. An AC run at ss moved `vbp` by 0.397 V per volt at the current-loop amplifier's input and by 0.342 V per volt at the swing target, against 0.136 V per volt at `vctrl`. At the ss operating point `nref` sits only 38 mV above the source of Nfx and 0.11 V above the follower's source, so both current sinks are close to triode and their currents follow any error in `nref`. Four times the amplifier current and area cut their thermal and flicker noise power by four, and a pole eight times lower puts the noise of Rvf below 1 MHz. The calculation gave about 2.7 ps² for the bias at ss and 7.15 ps in total. It also showed that the ring, at 47 ps² after attempt 1, keeps ss above 6.8 ps even with no bias noise at all.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 4.690 | 7.094 | 4.203 |
| share of ring, bias and V-I, pump, R2, reference (%) | 85.7, 10.4, 1.0, 2.9, 0.0 | 93.8, 5.1, 0.4, 0.7, 0.0 | 85.4, 10.7, 0.8, 3.1, 0.0 |
| bw_mhz, peaking_db | 7.08, 0.43 | 7.74, 0.32 | 6.58, 0.64 |
| ring and bias power (mW) | 3.51, 1.32 | 3.87, 1.18 | 2.83, 1.49 |

The vi_step bench at ss gave 147.1 MHz with a damping of 0.735 for the current loop and 142.8 MHz with 0.732 for the swing loop, against 148.2 MHz, 0.737, 143.0 MHz and 0.730 before.

### Attempt 3: quiet band decoder and a ring three times as wide

Change (in `circuits/ring.sp`, on top of attempt 2). The NMOS pull-downs of the segment gate decoder, which pass `vbp` to the tail segments, are 32-fin slvt devices instead of 2-fin lvt ones. Every device of the three stages has three times its fins (tail legs of 24 fins, pair devices of 10,500 fins, load devices of 420 fins), so the ring carries three times the current at the same frequency and swing. The swing replica is unchanged and is now a twelfth of one side, and the reference tail in vi is unchanged, so each of its 32 legs is a third of a ring tail leg.

Reasoning. A first run scaled the stages by four with the old decoder. At ss it gave rj_ps = 5.911 with a ring power of 14.6 mW, and the ring's phase noise at 1 MHz improved by only 1.8 dB (-78.0 against -76.2 dBc/Hz) where 6 dB was expected. Device contributions at one held bias point showed why. The decoder's NMOS pass devices have only vdd - vbp (0.34 V at ss) of gate drive, so their channel noise sits on the tail segment gates and is multiplied by the tail transconductance. It gave about 67 % of the noise current into `op` at ss with the original ring, and 87 % with the stages scaled by four, because the tail's transconductance grew while the pass devices did not. The held-point `.noise` runs, weighted by the measured sensitivity over all twelve bias points at ss, gave the ring phase noise below against the original ring.

| Ring | Ring phase noise against the original |
|---|---|
| original stages, 32-fin slvt pull-downs | 0.41 |
| stages times 2, 32-fin slvt pull-downs | 0.22 |
| stages times 3, 32-fin slvt pull-downs | 0.155 |
| stages times 4, 32-fin slvt pull-downs | 0.12 |

With three times the stages the ring's 47.2 ps² at ss becomes 7.3 ps², and with 2.6 ps² of bias and 0.5 ps² of pump and R2 the total is 10.4 ps², or 3.2 ps. Two times the stages gives 3.7 ps, which leaves too little margin, and four costs another 3.5 mW for 0.2 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 2.443 | 3.176 | 2.437 |
| share of ring, bias and V-I, pump, R2, reference (%) | 47.5, 38.2, 3.6, 10.6, 0.1 | 69.7, 24.6, 2.3, 3.4, 0.1 | 56.4, 32.1, 2.2, 9.2, 0.1 |
| bw_mhz, peaking_db | 7.10, 0.43 | 7.88, 0.32 | 6.59, 0.64 |
| ring phase noise at 1 MHz, at I (dBc/Hz) | -87.9 | -84.5 | -87.2 |
| ring figure of merit (dB) | 147.4 | 143.6 | 147.7 |
| ring and bias power (mW) | 9.99, 1.32 | 11.05, 1.18 | 8.04, 1.49 |
| CPU time of the model bench (s) | 147 | 193 | 184 |

The ring bench keeps its range rows, and the other benches whose rows the changes can move were run at ss. Every run below is a development run on the attempt 3 tree. The vi_step, supply, cp, pfd, standby and pfd_cp runs were made before the swing-target precharge and the larger kick device described below, which act only while the bias settles.

| Row | Bench | Sign-off at 14f0eb2 | Attempt 3 |
|---|---|---|---|
| iq_range_low (GHz), tt, ss, ff | ring | 0.972, 1.117, 1.846 | 0.973, 1.119, 1.851 |
| iq_range_high (GHz), tt, ss, ff | ring | 4.268, 3.157, 5.679 | 4.272, 3.160, 5.690 |
| band_overlap (%), tt, ss, ff | ring | 21.25, 16.91, 20.73 | 21.33, 16.91, 20.76 |
| ring bench CPU time (s), tt, ss, ff | ring | 348, 359, 325 | 316, 279, 337 |
| current loop (MHz, damping), ss | vi_step | 148.2, 0.737 | 148.1, 0.737 |
| swing loop (MHz, damping), ss | vi_step | 143.0, 0.730 | 143.0, 0.731 |
| supply_pushing (%), ss | supply | 0.223 | 0.229 |
| pump_match (%), ss | cp | 2.61 | 2.61 |
| pump enable, disable, pulsed charge (fC), ss | cp | 0.0048, 0.0006, 0.0398 | 0.0048, 0.0006, 0.0390 |
| pfd reset width (ps), pwin fails, ss | pfd | 74.72 to 77.35, 0 | 74.72 to 77.35, 0 |
| standby_current (µA), ss | standby | 383.2 | 399.7 |
| static_phase_error (ps), ss | pfd_cp | 1.50 | 1.51 |
| startup rows, ss | startup | ring running at 33.3 ns | ring not running by the end of the 46 ns run with 8-fin precharge switches, running at 25.8 ns with 64-fin ones |

The startup bench fails at ss. In the first run the 4.8 pF of Cvf hung on `vref` through the bias_fast switches and held `vref` at 0.157 V after 45 ns. Cvf now charges from `nqr`, the 32-times copy of the `vref` diode in the filter precharge, through two switches whose middle is held at `vref` afterwards, and Nbkick has 64 fins so that it pulls the larger Cbp down as fast as before. `vref` then settles within 2 ns and `vbp` reaches 0.405 V within 5 ns, but the ring still sits at its balanced point until about 38 ns and has not reached its swing by 46 ns. A charge of 0.1 fC put into `op` at 20 ns in a copy of the deck died away within 2 ns, so the ring's loop gain stays below one until `vbp` is within about 1 % of its final value. The same happens with the amplifiers back at their original size and with the stages back at their original size, so neither of those is the cause. In the sign-off run the ring started at 33 ns at ss. The cause was the swing target, not the decoder (design note "Ring starts late at ss after the noise changes"). Through 8-fin switches the 4 pF of Cvf charges with a time constant of about 12 ns, so `nvf` was still 42 mV below `vref` at 21 ns and the current loop held `vbp` above the ring's start threshold until about 36 ns, from where the ring had to grow out of the simulator's floor. With Nvfa and Nvfb at 64 fins, which conduct only while bias_fast is high, the startup bench at ss passes with the ring running at 25.84 ns, the clocks at 15.1 ns and bias settled at 24.7 ns (716 CPU s). The startup bench at tt and ff and the model bench have not been rerun with the wider switches. The model bench at ss on the final tree, with the precharge and the 64-fin Nbkick, gave rj_ps = 3.178 in 229.6 CPU s, the same estimate as before them. The tt and ff figures above come from the tree before those two changes, which act only while the bias settles. No run of the cycles bench was completed, so the power row was not measured. From the ring and bias power at the lock point, the core's power at tt is about 12.1 mW against 5.27 mW in the sign-off run.

### Result

Attempt 3 is the best. Its estimate meets the random jitter row at every corner, with 3.18 ps at ss as the worst case, and the ring, vi_step, supply, cp, pfd, standby and pfd_cp rows at ss are no worse than in the sign-off run. With 8-fin precharge switches it broke the startup bench at ss. With 64-fin switches the startup bench at ss passes, but the startup bench at tt and ff, the model bench after that change, and the settling, cycles, supply, standby and ring benches at every corner have not been run on the whole change, so it is not in the design yet. The three attempts are kept together, with the wider switches, on the branch low-jitter-ring. Attempts 1 and 2 lower the estimate to 7.48 and 7.09 ps at ss but miss the row at every corner, because the ring's own noise dominates at ss until the decoder is quiet and the ring is wider. Attempt 1 changes only the pump code table and C3, and the cp, pfd and pfd_cp rows above were met with it in place.

### Sign-off run of the whole change, stopped

A clean-clone sign-off run of the three attempts with the wider precharge switches (commit 0cf7c3e on the branch low-jitter-ring) was stopped after about 23 minutes to free the machine. The benches it had finished gave the figures below (schematic, and the fitted model for the model bench). The settling, cycles, startup, standby and static-offset benches did not finish, except the static offset at ff (0.01 ps).

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 2.514 | 3.502 | 2.474 |
| bw_mhz, peaking_db | 7.79, 0.44 | 9.77, 0.35 | 6.83, 0.65 |
| phase margin (deg), step agreement (%) | 72.1, 10.1 | 62.4, 9.7 | 75.0, 9.7 |
| iq_range_low, iq_range_high (GHz) | 0.974, 4.272 | 1.118, 3.168 | 1.849, 5.689 |
| overlap (%) | 21.33 | 16.80 | 20.77 |
| supply_pushing (%) | 0.107 | 0.229 | 0.064 |

These runs carry the bias lags fitted to the ring frequency, which raise the bandwidth at ss from 7.88 MHz to 9.77 MHz. That leaves little margin to the 10 MHz limit, so the pump code at ss must come down before the change can land.
