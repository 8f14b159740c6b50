# Bias loop damping at the slow corner

The current loop (vbp) and the swing loop (vbn) are single-stage amplifiers whose dominant pole is the decoupling capacitor on their output (4 pF on vbp to vdd, 2 pF on vbn to vss). With the capacitors tied straight to the rails, a 10 mV step of vctrl and a 10 uA step injected into vrep gave 230 to 250 MHz and a damping of 0.84 to 0.88 at tt, but only 0.66 (current loop, 135 MHz) and 0.69 (swing loop, 140 MHz) at ss, and 0.69 for the current loop at ff. A second pole a little below twice the crossover was eating the phase margin.

Each decoupling capacitor now has a series resistor (300 ohm on vbp, 400 ohm on vbn, scaled with the corner), which puts a zero near the crossover. The vi_step testbench then gives the figures below, and the ring frequency at the tt lock point moved by 0.03 %.

| Corner | Current loop | Swing loop |
|---|---|---|
| tt | 225 MHz, damping 0.82 | 199 MHz, damping 0.82 |
| ss | 147 MHz, damping 0.73 | 143 MHz, damping 0.73 |
| ff | 707 MHz, damping 0.90 | 368 MHz, damping 0.90 |

## Swing loop after the mismatch rebuild

With the swing target taken from a diode copy of the replica (design note "Ring range and start under mismatch"), the vbn device carries only about 31 % of the replica current, so the gain from vbn to vrep fell to about a third and the loop slowed. The vi_step testbench gave a damping of 0.694 at tt and 0.673 at ss with the 400 ohm zero, and 0.720 and 0.717 with 900 ohm. The low DC gain of the loop also left a slow tail: after a 10 mV vctrl step the ring frequency first overshot and then crept back with a time constant of several ns at tt and more than 30 ns in band 0 at ss, so the model's two-lag fit gave lags at the ends of its grid and a phase margin of 41° in mode 0 at ss.

The amplifier now runs at four times its current (a 128-fin tail from the reference mirror, 320 µA, pairs of 16 copies of 16 fins and mirror loads of 16 copies of 4 fins), which moves its output pole four times faster at the same DC gain. The mirror loads keep the current density of the first cut, because at half that density the drain voltages of the mirror shifted the loop's offset enough to collapse the ring's swing in band 0 at 0.20 V at ss (design note "Swing amplifier mirror density"). The vi_step testbench (schematic, development runs of the final circuit) gives:

| Corner | Current loop | Swing loop |
|---|---|---|
| tt | 612 MHz, damping 0.86 | 262 MHz, damping 0.81 |
| ss | 177 MHz, damping 0.78 | 236 MHz, damping 0.80 |
| ff | 4106 MHz, damping 0.89 | 302 MHz, damping 0.84 |

The model's slow lag then fits at 1.0 to 5.5 ns over the three modes and corners.
