# Band 0 too fast at ff

With I_fix set by 195 Ω and tail legs of 24, 27, 30, 34, 38, 42, 47 and 53, band 0 started at 4.81 GHz (ring) at ff with vctrl at 0.20 V, against at most 4.0 GHz. The top of band 7 at ss was 6.92 GHz, so the ss top over the ff bottom was 1.44, where covering 4 to 6 GHz at both corners needs 1.5.

Lowering band 0 alone does not work. In ring testbench runs with 20 legs in band 0 and band 1 left at 27 (segment 1 raised to 7 legs, everything else as before), band 0 reached 3.78 GHz at ff, but at ss it tuned only from 2.248 to 2.718 GHz over the window while band 1 started at 2.876 GHz. That is a gap of 5.5 % where at least 10 % of overlap is needed. At ss a band tunes over less than its current ratio (21 % for 31 % more ring current in band 0), so a large step between two bands cannot be bridged.

The fix lowers I_fix instead (Rfx from 195 to 250 Ω). I_vi is unchanged, so every band tunes over a wider current ratio and starts lower. The ring current at 0.50 V over that at 0.20 V is now 1.42 at tt, 1.38 at ss and 1.47 at ff, against 1.35 at tt before. Segment 5 gets one more leg (legs 24, 27, 30, 34, 38, 43, 48, 54) to hold the top of the range, and band 7 stays below 1.7 times the 32-leg reference tail. The ring testbench (vi, ring, d2c, div2iq and divn, schematic) then gives the range below, and `tuning.lock_point` on the same deck gives the 6 GHz point.

| Corner | Band 0 at 0.20 V | Band 7 at 0.50 V | Least overlap | 6 GHz band | Lock voltage | Kvco | Pump code | Ring power at 6 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 1.944 GHz | 8.556 GHz | 21.3 % | 5 | 0.337 V | 7.85 GHz/V | 3 | 3.51 mW |
| ss | 2.235 GHz | 6.322 GHz | 17.0 % | 7 | 0.408 V | 4.71 GHz/V | 6 | 3.87 mW |
| ff | 3.694 GHz | 11.393 GHz | 20.8 % | 2 | 0.320 V | 8.99 GHz/V | 2 | 2.83 mW |

Frequencies are ring frequencies. The ring power at the 6 GHz point rose by 3 to 5 % against the first cut (3.35, 3.76 and 2.73 mW), while the bias power fell by 8 to 14 % (0.96, 0.84 and 1.11 mW), so ring and bias together are unchanged. Note that ss now locks in band 7, whose top is 5 % above 6 GHz.

The corner spread of I_fix itself cannot be reduced in the fixed-current section. At the operating point of vi and ring in band 0 with vctrl at 0.20 V, Nfx with 280 fins instead of 560 lowered the ring current by 12.9 % at tt, 12.6 % at ss and 13.2 % at ff, and 1120 fins raised it by 8.7 % at ss and 10.9 % at ff. A density step on Nfx therefore scales I_fix at every corner alike. The spread comes from the reference current and the resistor.
