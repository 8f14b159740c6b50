# Random jitter estimate above the limit

The noise budget of the model bench gave 6.63 ps of random jitter at tt, 9.58 ps at ss and 5.66 ps at ff from 1 to 100 MHz at the I output in the sign-off run at commit 14f0eb2, against the specification's 4 ps. The figures are estimates from simulated sensitivities and device noise, and the development runs of `benches/model.py` (schematic blocks, fitted model) on the same tree repeat them to the last digit. The ring carried 69 to 84 % of the variance and the bias and V-I converter 15 to 29 %. The pump, R2 and the reference were below 3 % together.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 6.631 | 9.579 | 5.661 |
| ring alone, open loop, 1 to 100 MHz (ps) | 7.61 | 11.49 | 6.80 |
| ring phase noise at 1 MHz, at I (dBc/Hz) | -79.8 | -76.2 | -80.7 |
| ring power (mW) | 3.51 | 3.87 | 2.83 |
| ring figure of merit (dB) | 143.9 | 139.9 | 145.8 |
| flicker share of the ring at 1 MHz (%) | 3.3 | 1.3 | 3.4 |

## Cause

Three things set the estimate, each found from `.noise` runs with device contributions.

The band decoder was the largest source in the ring. Its NMOS pull-downs pass `vbp` to the tail segment gates with only vdd - vbp of gate drive (0.34 V at ss), and with 2 lvt fins their channel noise sat directly on the tail gates. At a held bias point at ss they gave about 67 % of the noise current into `op`. The rest is the load devices, the pair and the tails, and the ring's estimate is white-noise limited. Its stage outputs swing only between about 0.04 and 0.11 V at ss, so the charge swing is small against the noise charge.

The bias noise came mostly from the two replica amplifiers and from the thermal noise of Rvf, the 2 MΩ resistor of the swing target's filter. An error at `nref` moves `vbp` 2.9 times as much as the same voltage at `vctrl` at ss, because `nref` sits only 38 mV above the source of Nfx and 0.11 V above the follower's source, so both current sinks are close to triode. The amplifiers' input noise reaches the ring through that path.

The loop left the ring's noise above its crossover. With 4 pF on C3 the error transfer peaked near crossover, and the pump codes put the bandwidth at 4.9 to 6.4 MHz.

## Fix, not yet in the design

The decoder's pull-downs are 32-fin slvt devices, the three ring stages have three times their fins, the replica amplifiers run at four times their current with their capacitors scaled to keep each loop's crossover, Cvf is 4 pF, C3 is 1 pF and the pump code table aims at 10 units at 5.5 GHz/V. The three steps and their calculations are in the record "Random jitter attempts". Development runs of the model bench on the changed tree give the figures below, and the ring bench's range rows are unchanged. The changed tree first stopped the ring from starting within the startup bench at ss, which 64-fin precharge switches on the swing target mended at ss (design note "Ring starts late at ss after the noise changes"). The whole change has not been run through every bench at every corner, so it is not in the design yet and the row stays unmet. The change is kept on the branch low-jitter-ring.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 2.443 | 3.176 | 2.437 |
| share of ring, bias and V-I, pump, R2 (%) | 47.5, 38.2, 3.6, 10.6 | 69.7, 24.6, 2.3, 3.4 | 56.4, 32.1, 2.2, 9.2 |
| ring alone, open loop, 1 to 100 MHz (ps) | 2.96 | 4.41 | 3.22 |
| ring figure of merit (dB) | 147.4 | 143.6 | 147.7 |
| ring power (mW) | 9.99 | 11.05 | 8.04 |
| bw_mhz | 7.10 | 7.88 | 6.59 |

Note that a wider ring does not help while the decoder is noisy. Four times the stages with the original decoder improved the ring's phase noise at ss by only 1.8 dB for four times the power, because the tail's transconductance grew and the pass devices did not. The swing loop's own noise on `vbn` is still outside the budget, and the amplifiers' coupling through `nref` remains. Giving the current sinks more headroom would remove that coupling at its source, but it needs a higher tail drain voltage in the ring and moves the band plan.
