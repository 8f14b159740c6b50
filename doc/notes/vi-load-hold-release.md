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

## Fix, not yet in the design

The release takes two steps: the boost turns off while Rbl is still bypassed, and the bypass opens once the plain loop has settled vbn and Cbl, about 40 reference cycles at ss. A copy of vi with the two controls apart, run at ss, left vbl 0.05 mV from vbn when the bypass opened. This needs a bypass control apart from bias_fast, driven by the sequencer, which also keeps the bypass closed through the band search and its confirming count, and closes it again for every band change, mode write and relock. The model must carry vbl as its own state with the bypass as an input. Both belong with the logic, and stand in `signoff/pending` until then (design review RV13 to RV15).
