# Pump preset taps and settling

While `pre` is high the pump sources are off and C1's node `vc1` is connected through two transmission gates to one tap of a resistor ladder from `vdd` to `vss`. `vctrl` follows through R2. The ladder draws current only in preset, through a 128-fin NMOS foot switch whose on-resistance (about 40 Ω) is taken out of the bottom resistor. The taps are fixed fractions of the supply, so they move with `vdd` and not with `rscale`.

| pre_sel | Tap | Fraction of vdd | tt (0.700 V) | ss (0.665 V) | ff (0.735 V) |
|---|---|---|---|---|---|
| 0 | tap0 | 0.286 | 0.1998 V | 0.1917 V | 0.2093 V |
| 1 | tap1 | 0.500 | 0.3498 V | 0.3338 V | 0.3670 V |
| 2, 3 | tap2 | 0.714 | 0.4999 V | 0.4759 V | 0.5247 V |

A 1 % supply change therefore moves tap0 by 2 mV, tap1 by 3.5 mV and tap2 by 5 mV. When `pre` is low, the node between the tap gates and the gate at `vc1` is tied to the idle node, which the unity-gain amplifier holds at `vctrl`. This keeps the off gate at `vctrl` with no voltage across it, so its leakage at 125 °C does not charge the filter.

The first cut used a 14 kΩ ladder and 4-fin gates. C1 then took 6.4 µs at tt to come from 0 V to within 5 mV of tap1, because the gate and ladder resistance (about 6 kΩ) was twice R2. The ladder is now 7 kΩ (100 µA at tt while in preset) with 8-fin gates, and the same settling takes 4.2 µs at tt, 6.4 µs at ss and 2.6 µs at ff. R2·C1 alone sets a floor of about 2 µs at tt.

## Search counts on an unsettled preset

The band search counts the feedback clock with `vctrl` held at a tap, so every count assumes that the preset has settled. With the ladder above (7 kΩ, 8-fin gates) and the preset reaching C1 only through R2, C1 took 4.2 µs at tt and 6.5 µs at ss to come from 0 V to within 5 mV of the mid tap (`cp` bench, preset_settle_ns, development run at ss). The sequencer's first count came about 350 ns after reset release, so every count of a cold start would have read a ring running at a fraction of the mid-tap frequency, and the search would have chosen a band that is too high.

The preset now charges C1 directly. The lpf cell brings out C1's node as a port (`vc1`), the pump has a matching port, and a 32-fin lvt transmission gate connects it to the tap. The ladder is an eighth of its former resistance (875 Ω, 0.8 mA while `pre` is high, nothing otherwise) and its tap gates have 32 fins. The former gate on `vctrl` is gone, since `vctrl` follows C1 through R2 within a few ns. The gate on `vc1` is lvt rather than slvt, because its off leakage into the idle node showed up in the pump's matching sweep: with a 32-fin slvt gate beside the old 8-fin gate on `vctrl`, the worst UP/DN mismatch at ss rose from 3.11 to 6.98 % (code 0, at the end of the window where the idle amplifier no longer follows). A 16-fin slvt gate alone gave 4.12 %, and the 32-fin lvt gate alone gives 2.80 %.

| Figure (`cp` bench, development runs, schematic) | tt | ss | ff |
|---|---|---|---|
| C1 from 0 V to within 5 mV of the mid tap | 651 ns | 1053 ns | 384 ns |
| C1 from the 0.50 V tap to within 5 mV of the 0.20 V tap | 580 ns | 922 ns | not run |
| worst UP/DN mismatch over the window | 0.24 % | 2.80 % | 0.14 % |

The sequencer holds the bias phase for 288 reference cycles (1.15 µs), which covers the preset from 0 V at ss, and waits 224 cycles (0.90 µs) before the count at the edge of the window, which covers a move from the mid tap to an edge tap (about 0.77 µs at ss, from the figure above).
