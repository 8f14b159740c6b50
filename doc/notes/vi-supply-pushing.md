# Ring supply pushing through vref

The first runs of the supply testbench (ring, vi and converter at the 6 GHz point, 1 % supply step with a 20 ps edge) missed the 0.3 % limit at tt and ss. The ring slowed when the supply rose, settled within about 5 ns, and held that shift for the whole 30 ns window. The settled shift, with the I_fix filter at its operating point for each supply, was small because the slow I_fix path pushed the other way.

| Corner | Step up | Step down | Settled up | Settled down |
|---|---|---|---|---|
| tt | -0.306 % | +0.338 % | +0.027 % | -0.035 % |
| ss | -0.294 % | +0.318 % | -0.011 % | +0.000 % |

These come from the schematic, with the first version of the testbench (converter with inverter loads, 3 ps step) and with Rfx still at 195 Ω.

## Cause

Holding the swing amplifier's vref input at its nominal value moved the fast shift for a 1 % rise at tt from -0.33 % to +0.08 %, so nearly all of it came through vref. The swing loop sets the ring's swing to vref, and the ring frequency falls by about 2.5 % per percent of vref at tt. A DC check of vi alone (vctrl at the lock point, 1 % supply rise) gave these changes:

| Corner | Reference current | vref |
|---|---|---|
| tt | +0.77 % | +0.16 % |
| ss | +1.18 % | +0.31 % |
| ff | +0.50 % | +0.085 % |

The reference mirror is the source. Nrp2 was a diode, so its drain-source voltage was fixed by its current, while the drain of Nrp1 sits at nfix and its drain-source voltage follows vdd. With the mirror supplied from a fixed source in the same check, the reference current moved by 0.015 % at ss.

## Fix

Nrp2 now feeds nrb through a PMOS cascode (Nrc2, 24 fins, gate at vref), which holds the drain of Nrp2 near nfix so that both mirror drains move together with vdd. The reference current then changes by +0.20 % (tt), +0.90 % (ss) and -0.07 % (ff), and vref by +0.041 %, +0.243 % and -0.012 %. At ss the mirror has only about 0.16 V between vdd and nfix and runs close to triode, so the cascode helps little there. These changes did not help at ss: an NMOS cascode on Nrn2 (gate at nfix, at nrd2 or at a fixed 0.5 V), 84 nm mirror and cascode devices, 16 and 32 fin mirrors, cascodes of 8 to 48 fins, and lvt or rvt cascodes. Every change that lowered the ss figure moved tt and ff by a similar amount the other way.

The swing amplifier now takes vref through a 2 MΩ and 0.5 pF low-pass (1 µs at tt), and bias_fast shorts the filter while the bias settles. A supply step then reaches the swing target only at the settled rate, which the testbench measures separately. The DC offset across the filter is 11 µV at ss.

## Result

| Corner | Step up | Step down | Settled up | Settled down | shift_pct | CPU |
|---|---|---|---|---|---|---|
| tt | +0.095 % | -0.122 % | +0.008 % | -0.010 % | 0.122 % | 238 s |
| ss | +0.189 % | -0.225 % | -0.107 % | +0.103 % | 0.225 % | 279 s |
| ff | +0.068 % | -0.029 % | +0.014 % | -0.013 % | 0.068 % | 398 s |

The figures come from the schematic (supply testbench at each corner). At ff the band search of the shared tuning code stopped on a time-step error at band 2, 0.3203 V, so the ff row was made with the committed version of that search (converter with inverter loads), which put the 6 GHz point at band 2, 0.3202 V. The step runs at ff need a 2 ps step. The remaining ss figure is the fast share of the reference current and the ring's own response. A larger margin needs more headroom for the reference mirror, for example a lower nfix from a smaller Rrx with Rfx scaled with it, which changes the fixed-current section and the filter precharge copy together.
