# Bias loop damping at the slow corner

The current loop (vbp) and the swing loop (vbn) are single-stage amplifiers whose dominant pole is the decoupling capacitor on their output (4 pF on vbp to vdd, 2 pF on vbn to vss). With the capacitors tied straight to the rails, a 10 mV step of vctrl and a 10 uA step injected into vrep gave 230 to 250 MHz and a damping of 0.84 to 0.88 at tt, but only 0.66 (current loop, 135 MHz) and 0.69 (swing loop, 140 MHz) at ss, and 0.69 for the current loop at ff. A second pole a little below twice the crossover was eating the phase margin.

Each decoupling capacitor now has a series resistor (300 ohm on vbp, 400 ohm on vbn, scaled with the corner), which puts a zero near the crossover. The vi_step testbench then gives the figures below, and the ring frequency at the tt lock point moved by 0.03 %.

| Corner | Current loop | Swing loop |
|---|---|---|
| tt | 225 MHz, damping 0.82 | 199 MHz, damping 0.82 |
| ss | 147 MHz, damping 0.73 | 143 MHz, damping 0.73 |
| ff | 707 MHz, damping 0.90 | 368 MHz, damping 0.90 |
