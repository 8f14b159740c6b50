# Pump enable dumps charge onto vctrl

A 300 ns closed run of the whole transistor core at tt was made with the loop bench's deck and functions (band 3, pump code 4, C1 and C3 preset at 0.3946 V, which the open-loop run put within 0.23 mV of 6 GHz, and a 250 ps step applied as pump_en rises). It took 3,782 CPU seconds (12.6 s per ns). Within 1 ns of pump_en rising, vctrl fell from 0.3945 V to 0.387 V, and it reached 0.332 V after 25 ns before the loop pulled it back. The ring slowed by several percent, the phase error grew from 250 ps to 2 ns and slipped one reference cycle near 70 ns, and the loop then recovered: vctrl was back at 0.395 V by 200 ns, and the error decayed slowly on the R2·C1 tail from 291 ps at 200 ns to 220 ps at 331 ns. The direction of every correction was right, and the locked core drew 5.0 mW.

## Cause

In the first cut, pump_en low pulled `vbp` to vdd and `vbn` to ground, which stopped the replica loop and the DAC along with the sources. Development runs of the pump alone at tt (code 5, `vctrl` on the loop filter at 0.35 V, schematic) show what happens on the enable edge. `vbn` returns within 0.5 ns, but `vbp` has to slew from 0.66 V back to 0.384 V on Cvbp (1 pF) with the 4 µA amplifier tails, which takes close to 50 ns. For that time the DN source draws its full current from the idle node while UP gives almost nothing, and the 4 µA idle amplifier cannot hold the node. 3 ns after the edge the idle node, `sp` and `sn` had fallen to 35, 51 and 26 mV.

With no up or dn pulse this moves little charge into `vctrl` (-0.2 fC at tt and -2.2 fC at ss in 40 ns), because both sources are steered to the idle node. The first PFD pulses are what find the pump unready. With equal 60 ps up and dn pulses every 4 ns from 1 ns after the edge, the first-cut pump took 19.6 fC out of the filter in 60 ns at tt, against 0.04 fC for the same pump enabled beforehand. At ss it took 21.2 fC in 40 ns and was still drawing charge at the end. The pump testbench does not show a drop as large as the one in the core run. The rest is assumed to come from the loop itself, whose widening UP pulses found no UP current for about 50 ns, but this is not proven.

## Fix

Only the gates of the output sources now follow the enable. Transmission gates pass `vbp` and `vbn` to the UP and DN source gates (`vbpg`, `vbng`) while the pump runs, and small devices tie those gates to the rails while it is off. The DAC, both bias nodes, the replica and the amplifiers keep running whenever the supply is up, so the replica has settled by the time the pump is enabled. On the edge only the source gate charge is shared onto Cvbp and the DN diode. At tt `vbp` then moves by 1.5 mV and the idle node by 1.6 mV, and both recover within 4 ns. Keeping the bias up raises the supply current of the disabled pump from 42 to 105 µA (code 5, tt), because the DAC and the replica now run.

The transmission gates have 16 fins. With 4 fins the source gates were held less firmly through switching, and the PFD testbench at tt gave a pump current from charge of 33.29 µA and a charge offset of -2.01 ps, against 33.57 µA and -1.81 ps for the first cut. With 16 fins it gives 33.50 µA and -1.85 ps.

The pump testbench now checks one transient at every corner. pump_en rises at 2 ns, falls at 42 ns and rises again at 82 ns, with the 60 ps pulse pairs starting 1 ns after the last edge. The current into the filter is integrated for 40 ns after each edge, and the bench fails if the last 10 ns of a window still carry more than 0.5 fC. The first cut fails that test, and at tt and ff it also stopped with a time step error on the third edge.

| Figure (fC, into the filter in 40 ns) | tt | ss | ff |
|---|---|---|---|
| enable_charge_fc (no pulses) | -0.0001 | 0.0048 | -0.0004 |
| disable_charge_fc (no pulses) | -0.0005 | 0.0006 | -0.0007 |
| enable_pulsed_charge_fc (ten pulse pairs) | -0.023 | -0.040 | 0.000 |

The charge left by the pulse pairs is what their own UP and DN mismatch gives. The next whole-core run will show whether this removes the drop seen in the core.

## Whole-core run after the repair

The whole transistor core was run closed again at tt with the repaired pump (`make loop-full` deck at commit 136443f, trapezoidal integration, 2 ps step, stopped at 460 ns after 8,611 s of analysis time; the other blocks were those of the commit before the ring, clock-path and trim changes). The drop is still there. From the moment pump_en rises at 34.0 ns, vctrl falls steadily at about 7 mV per ns (0.3940 V at 34.0 ns, 0.3871 V at 35.0 ns, 0.3759 V at 37.0 ns) with pwin high, which is a steady current of roughly 28 µA out of the filter, and the 250 ps UP pulse at 35.0 ns barely interrupts it. vctrl reached 0.328 V, the error grew to 1.95 ns, one reference cycle slipped near 71 ns, and after recovery the error decayed on the R2·C1 tail from 313 ps at 195 ns to 186 ps at 435 ns, so the run had not settled within 50 ps by 460 ns. The core drew 5.0 mW over the last 200 ns.

## Cause of the drain in the whole core

A 44 ns development run of the whole core at tt with the current blocks (`core.deck` from a supply ramp, band 5, code 3, C1 and C3 preset at 0.338 V, reference from 27 ns, pump_en rising at 34 ns, schematic) recorded the pump's own nodes. `vbp` was still slewing down from the supply at about 6.5 mV per ns (0.525 V at 26 ns, 0.469 V at 34.5 ns, 0.411 V at 43.5 ns) against about 0.38 V settled, so the UP sources gave a fraction of their current when the pump was enabled. `vbn` had settled at 0.238 V by 26 ns. Once enabled, the idle node and `sp` and `sn` fell to 0.10 V, 0.21 V and 0.09 V within 6 ns, which is the same state that the first-cut pump showed after its enable edge. The drain of the earlier whole-core run is therefore the pump's replica loop still settling from power-up, not the enable edge.

Cvbp sits between `vbp` and vdd, so the supply ramp carries `vbp` up to the rail, and the 4 µA tails of the replica amplifier then slew it down over about 50 ns at tt. The earlier run enabled the pump 34 ns after the supply ramp, and the settling and cycles runs start from an operating point, so only the whole-core run from a ramp saw it.

## Fix

The circuit is unchanged. The start-up budget in FELLOWPHASE architecture (Budgets) holds the bias for 64 reference cycles (256 ns) before the band search, and the pump is enabled only after the band search, so the pump's bias has settled long before pump_en rises in normal operation. The logic must keep that order. `make loop-full` now starts the whole core from the operating point of bias, ring, converter, pump and filter at the lock voltage, as the cycles run does, instead of a supply ramp with the pump enabled 34 ns later.
