# Ring starts late at ss after the noise changes

With the changes that bring the random jitter estimate under 4 ps (decoder pull-downs of 32 slvt fins, stages three times as wide, replica amplifiers at four times their current, Cvf of 4 pF, C3 of 1 pF), the startup bench at ss ended with the ring still at its balanced point. The bench runs 46 ns from the supply ramp with `vctrl` held, and in the sign-off run at commit 14f0eb2 the ring was running at 33.3 ns. The runs below are development runs of `benches/startup.py` at ss and of copies of its deck (schematic).

| Run | `vref` at 5 ns | `vbp` at 20 ns and 45 ns | Largest \|op - on\| at 45 ns |
|---|---|---|---|
| commit 64845ac | 0.135 V | 0.353, 0.332 V | 0.069 V (running from about 25 ns) |
| Cvf on `vref` through the bias_fast switches | 0.061 V | 0.402, 0.393 V | 0 |
| Cvf charged from `nqr` | 0.253 V | 0.379, 0.332 V | 4.8e-8 V |
| Cvf charged from `nqr`, Nbkick of 64 fins | 0.253 V | 0.368, 0.332 V | 6.0e-9 V |
| Cvf charged from `nqr`, Nbkick of 64 fins, stages at their original size | 0.253 V | 0.368, 0.332 V | 2.9e-8 V |
| Cvf charged from `nqr`, amplifiers and Nbkick at their original size | 0.254 V | 0.369, 0.332 V | 9.1e-9 V |

The first run failed because the 4.8 pF of Cvf loaded `vref` through the bias_fast switches. Cvf now charges from `nqr`, the 32-times copy of the `vref` diode in the filter precharge, and the middle of its two switches is held at `vref` afterwards so that nothing leaks onto `nvf`. Nbkick grew from 16 to 64 fins to pull the 16 pF of Cbp down as fast as the old 4 pF. Both changes work as intended, but the ring still did not start. A charge of 0.1 fC put into `op` at 20 ns died away from 1.1e-4 V to 1.1e-8 V within 2 ns.

## Growth at the final bias

A copy of the startup deck on the attempt tree, with 0.1 fC put into `op` at 45 ns and the run extended to 60 ns, shows that the ring is not stuck. Without the kick, \|op - on\| grows from the simulator's floor of about 1e-12 V from 36 ns, at 1.3 per ns between 39 and 42 ns, with `vbp` at 0.333 V. The kick lifts it to 1.1e-4 V, and it then grows at 1.6 per ns (a factor of 4.8 each nanosecond) to 5.4e-2 V at 50.5 ns. The swing is still creeping up at 60 ns (6.0e-2 V) because the bias has not finished settling.

The same kick was not put into the original tree, because its ring is already running at 45 ns. Its own growth can be read from the sign-off run at ss. There \|op - on\| reaches 4.3e-2 V at 11 ns, while `vbp` is near 0.40 V and `vbn` near 0.22 V, decays slowly to 3.0e-3 V at 16 ns and grows again at about 1.1 per ns from 16 ns with `vbp` at 0.36 V. The ring's growth rate at the final bias is therefore about the same in both trees. The original ring starts early because it is excited strongly during the bias transient and never falls back to the simulator's floor.

## Decoder and V-I swaps

| Run (copy of the startup deck at ss) | Largest \|op - on\| at 45 ns | `nvf` at 21 ns and 45 ns | `vbp` at 21 ns | `vtd` at 21 ns and 45 ns |
|---|---|---|---|---|
| attempt tree, kick at 45 ns (value before the kick) | 2.7e-9 V | 0.212, 0.248 V | 0.364 V | 0.226, 0.261 V |
| original decoder, attempt V-I block | 7.7e-8 V | 0.212, 0.248 V | 0.364 V | 0.226, 0.261 V |
| attempt decoder, original V-I block | 6.6e-2 V (running from about 10 ns) | 0.244, 0.254 V | 0.346 V | 0.262, 0.266 V |

With the original decoder the run follows the attempt tree to within a few millivolts, and the ring is still below 1e-7 V at 45 ns. The decoder is therefore not the cause. With the attempt decoder and the original V-I block, where bias_fast shorts the 0.5 pF filter so that `nvf` follows `vref`, the ring reaches 6.5e-2 V by 10 ns and runs to the end, so the cause lies in the V-I block.

## Cause

The swing target `nvf` charges too slowly. Its two precharge switches (Nvfa, Nvfb) had 8 fins each, and through them the 4 pF of Cvf charged with a time constant of 12 ns at ss (fitted to `vref` - `nvf` from 10 to 40 ns). `vref` settles within 3 ns, but `nvf` was 0.100 V at 6 ns, 0.212 V at 21 ns and 0.248 V at 45 ns. The swing loop holds `vrep` on the low target, which keeps `vtd` low, and the current loop then holds `vbp` high (0.364 V at 21 ns against 0.329 V settled). The ring's tail current stays below its start threshold, which lies near `vbp` = 0.335 V at ss, until about 36 ns, and the ring then has to grow from about 1e-12 V. The whole bias creeps at the pace of `nvf`, so `vbp` is still 1 mV from its final value at 57 ns.

## Fix

Nvfa and Nvfb now have 64 fins each, so that `nvf` follows `vref` while the bias settles. The switches are off once bias_fast falls, and Nvfh still holds their middle at `vref`, so the swing target's filter and its noise are unchanged. The development run of the startup bench at ss gave the rows below. The ring starts at 25.8 ns against 33.3 ns in the sign-off run at 14f0eb2.

| Row | Figure |
|---|---|
| ring_start_ns | 25.84 |
| clk_i_start_ns, clk_q_start_ns | 15.08, 14.97 |
| bias_settle_ns (vbp, vbn) | 24.67 (20.75, 24.67) |
| ring_ghz | 5.9978 |
| ring_swing_v | 0.1320 |
| vbp_v, vbn_v, vref_v | 0.3285, 0.2843, 0.2542 |
| filter_settle_ns, filter_tau_ns | 12.72, 1.580 |
| cpu_s | 716.1 |

The ring now reaches 0.16 V of differential swing between 8 and 10 ns, with `vbp` at 0.37 V and `vbn` at 0.22 V, and its period is steady from 25.8 ns. The startup bench was not run at tt and ff with this change, and the model bench was not rerun.
