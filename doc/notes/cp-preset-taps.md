# Pump preset taps and settling

While `pre` is high the pump sources are off and `vctrl` is connected through two transmission gates to one tap of a resistor ladder from `vdd` to `vss`. The ladder draws current only in preset, through a 32-fin NMOS foot switch whose on-resistance (about 160 Ω) is taken out of the bottom resistor. The taps are fixed fractions of the supply, so they move with `vdd` and not with `rscale`.

| pre_sel | Tap | Fraction of vdd | tt (0.700 V) | ss (0.665 V) | ff (0.735 V) |
|---|---|---|---|---|---|
| 0 | tap0 | 0.286 | 0.1998 V | 0.1917 V | 0.2093 V |
| 1 | tap1 | 0.500 | 0.3498 V | 0.3338 V | 0.3670 V |
| 2, 3 | tap2 | 0.714 | 0.4999 V | 0.4759 V | 0.5247 V |

A 1 % supply change therefore moves tap0 by 2 mV, tap1 by 3.5 mV and tap2 by 5 mV. When `pre` is low, the node between the tap gates and the gate at `vctrl` is tied to the idle node, which the unity-gain amplifier holds at `vctrl`. This keeps the off gate at `vctrl` with no voltage across it, so its leakage at 125 °C does not charge the filter.

The first cut used a 14 kΩ ladder and 4-fin gates. C1 then took 6.4 µs at tt to come from 0 V to within 5 mV of tap1, because the gate and ladder resistance (about 6 kΩ) was twice R2. The ladder is now 7 kΩ (100 µA at tt while in preset) with 8-fin gates, and the same settling takes 4.2 µs at tt, 6.4 µs at ss and 2.6 µs at ff. R2·C1 alone sets a floor of about 2 µs at tt.
