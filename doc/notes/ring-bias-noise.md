# Ring bias noise through the swing loop

The corrected noise budget of the model bench put the random jitter of the rebuilt bias and ring (commit 6b0523e, schematic blocks, fitted model) at 16.83 ps at tt, 13.79 ps at ss and 19.76 ps at ff, against the specification's 4 ps. The first budget had given 7.70, 7.43 and 6.79 ps on the same circuits. The ring's output nodes gave only 3.7 to 4.5 ps of it. The rest came from the noise on vbp, vbn and the segment gates, which the first budget had referred to vctrl through the V-I converter and had left out for vbn.

| Figure (development runs of `benches/model.py` at 6b0523e) | tt | ss | ff |
|---|---|---|---|
| rj_ps | 16.831 | 13.785 | 19.763 |
| output nodes, bias, pump, R2 (ps) | 3.708, 16.390, 0.435, 0.836 | 4.517, 12.986, 0.479, 0.866 | 4.017, 19.329, 0.361, 0.818 |
| ring frequency sensitivity to vbp, to the load bias (GHz/V) | -111.9, -117.0 | -52.9, -59.8 | -165.2, -184.6 |
| share of the bias noise: replica and swing target, swing amplifier, band decoder (%) | 65.3, 28.7, 3.8 | 60.3, 31.7, 4.5 | 67.9, 28.2, 1.7 |

## Cause

The ring's frequency moves by 110 to 185 GHz/V with its load bias, fifteen to twenty times its gain from vctrl, because the vbn devices sit close to threshold. The swing loop holds the replica's swing within a few ns, so every noise of the replica, the swing target and the swing amplifier below its 240 MHz crossover appears on vbn, and through the loads on all six ring nodes at once. The largest single sources were the replica's diode and vbn loads (Nrd, Nrb), the target's diodes (Ntd) and the amplifier's pair and mirror. They are small quarter-scale devices by design, and scaling them up only divides their noise by the scale.

## Fix

The ring's loads now take their bias from vbl, a copy of vbn held by Rbl (320 kΩ) and Cbl (50 pF) in vi, with a corner near 10 kHz. The swing loop itself is unchanged and the replica still sees vbn, so the loop keeps its crossover and damping (vi_step at tt: 259.5 MHz and 0.816). Above the corner the loop's own noise is removed from the loads, and what is left of the hold is the thermal noise of Rbl, which falls as the square of the offset. A wide transmission gate shorts Rbl while bias_fast is high and for about 300 ns after it falls, so Cbl follows vbn during the bias settle and the hold takes over only once the swing loop has settled without its boost (design notes "Load-bias hold at start-up" and "Load-bias hold at release and on band changes").

With the hold, the ring's frequency change over the 30 ns of the bias step is 1.9 to 2.4 times the static Kvco, because vbl no longer follows the swing loop's correction. The model takes this as the bias gain, with the rest of the static gain behind the hold's 16 µs lag. The loop gain at crossover rose by the same factor, so the pump table, R2 and C1 were re-chosen (design note "Pump table on the fast ring gain"). The band decoder's pass devices, the reference current and the current loop amplifier were the next largest sources once the hold was in, and were made quieter in turn. The steps and their figures are in the record "Random jitter attempts".
