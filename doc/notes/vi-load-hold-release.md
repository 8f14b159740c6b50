# Load-bias hold at release and on band changes

The ring's loads sit on vbl, a copy of vbn held by Rbl and Cbl for 16 µs, and bias_fast bypasses Rbl and runs the swing amplifier at sixteen times its current while the bias settles (design notes "Ring bias noise through the swing loop" and "Load-bias hold at start-up"). A review of that change found that the hold keeps the wrong level after two events that the sequencer makes. The figures come from operating points and transients of vi, ring and d2c at band 5 and vctrl 0.34 V (schematic, 20 seeds of 10 mV one sigma per device where stated, nothing joined in those).

| Case | tt | ss | ff |
|---|---|---|---|
| vbl just after release against settled, nominal die | +1.26 mV | +4.80 mV | +0.09 mV |
| the same over 20 seeds, mean and one sigma | +1.6, 5.1 mV | +5.2, 5.0 mV | +0.5, 5.0 mV |
| ring drift over the hold, nominal die | -2.8 % | -5.3 % | not run |
| ring drift over the hold, seed 115 | -24 % | -18.6 % | -28 % |

## Cause

The boosted amplifier has its own systematic offset and its own mismatch, so it sets vbn a few mV away from where the plain amplifier settles. When bias_fast falls, Cbl keeps the boosted level, and vbl only reaches the plain level over the hold's 10 to 23 µs. By then the band search and the lock are done on a frequency that the ring does not keep. A band change after release has the same effect without any offset: vbn moves from 209 mV in band 0 to 243 mV in band 7 at tt, and vbl keeps the old band's level, so a count taken within microseconds of the change reads band 7 30 % high and band 0 28 % low.

The bias_release_shift row compares DC tail currents with bias_fast high and low, where vbl equals vbn in both, so it cannot see either case.

## Fix

The bypass gate no longer follows bias_fast itself. A delay node in vi (Ntdp, Rtd 860 kΩ, Ctd 0.5 pF) is pulled to vdd while bias_fast is high and falls through Rtd once it is low, and an inverter pair on it drives the gate. The boost turns off with bias_fast, the plain swing loop settles vbn with Cbl still attached, and the bypass opens about 300 ns later. Transients of vi, ring and d2c at the mode 2 lock point (development runs, schematic, nominal die, release 20 ns after a start from the boosted operating point) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| bypass opens after bias_fast falls | 315 ns | 458 ns | 205 ns |
| vbn, boosted and then plain | 234.06, 235.60 mV | 225.64, 230.99 mV | 229.59, 229.57 mV |
| vbl against vbn just before the bypass opens | 0.000 mV | 0.001 mV | 0.000 mV |
| vbl against vbn after it opens (its own charge) | -0.062 mV | -0.042 mV | -0.106 mV |
| ring before and after it opens | 6.0521, 6.0597 GHz | 6.0178, 6.0206 GHz | 6.0435, 6.0635 GHz |

The ring now keeps its frequency within 0.35 % across the release at every corner, where it used to drift by 2.8 % at tt and 5.3 % at ss. The per-seed check of the release in the ring_mismatch bench is not built yet. Band changes after release still need the sequencer to raise bias_fast, which closes the bypass again for the count and the 200 to 460 ns after it, and the model must carry vbl as its own state. Both belong with the logic and stand in `signoff/pending` (design review RV14 and RV15).
