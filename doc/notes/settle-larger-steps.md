# Larger steps in the settling run

The settling and static offset runs spend almost all their time in the closed run, and about 60 % of its time points fall in the 400 ps guard windows after the reference and feedback edges, where the step was held at 3 ps (2 ps at ff). Several ways to take fewer points were tried on the closed run alone, with the fitted loop of the settle bench at the corner and the schematic PFD, pump and filter. The runs were compared by Newton iterations, because CPU seconds moved by up to 40 % with the load on the machine, and by the largest change of any reference-to-feedback edge error against the first version.

| Fine step | Coarse step | Driver capacitance | Corner | Run | Iterations | Largest error change |
|---|---|---|---|---|---|---|
| 3 ps | 40 ps | none | tt | 100 ns | 38,848 | reference |
| 5 ps | 40 ps | none | tt | 100 ns | 30,413 | 1.15 ps |
| 5 ps | 40 ps | 2 fF | tt | 100 ns | 30,753 | 0.23 ps |
| 6 ps | 40 ps | 2 fF | tt | 100 ns | 28,356 | 0.40 ps |
| 5 ps | 100 ps | 2 fF | tt | 100 ns | 29,069 | 0.30 ps |
| 2 ps | 40 ps | none | ff | 60 ns | 30,629 | reference |
| 4 ps | 40 ps | none | ff | 60 ns | 20,948 | 1.51 ps |
| 4 ps | 40 ps | 2 fF | ff | 60 ns | 20,877 | 0.53 ps |
| 4 ps | 100 ps | 2 fF | ff | 60 ns | 20,126 | 0.55 ps |

The driver capacitance is 2 fF on ref and on fb, beside the 200 Ω drivers. Without it the inputs are sub-picosecond nodes, and the larger steps moved the edge errors by more than 1 ps. The largest change of every run comes while the error decays from the 250 ps step, at errors of 50 to 210 ps. Before the step the errors agree within 0.22 ps.

These variants stopped with "timestep too small" (development runs at tt unless stated):

| Variant | Stopped at | Node |
|---|---|---|
| coarse step 200 ps, no driver capacitance | 1.77 ns | not named |
| a second guard on the delayed reference and delayed dn (xpfd.refd, xpfd.dnd), 30 ps low-pass, fine step 5 ps | 41.1 ns | ref |
| the same pair of guards with a 40 ps low-pass, driver capacitance, coarse step 100 ps | 25.2 ns | not named |
| fine step only after rising edges, 10 ps after falling edges, driver capacitance | 31.1 ns | ref |
| feedback from the oscillator phase through a behavioural source instead of the XSPICE divider, coarse step 40 ps | 32.9 ns | ref |
| fine step 4 ps at ff, driver capacitance, coarse step 100 ps, whole 1 µs settle bench under signoff sim | in the closed run | not kept, the run folder was reused before the log was read |

The stop after a falling edge came about 280 ps after it, where the delayed reference falls and the late sampler opens its master latch, so the falling edges need the fine step as well. The pair of guards ran at ff with a 2 ps fine step but saved only 11 % of the iterations, because the activity after an edge and at the delayed reference join into one window of about 380 ps at ff. The behavioural feedback ran once the guard also watched copies of ref and fb 40 ps early, but with no fewer points (11,473 against 11,602 for 100 ns), because the guard windows and not the oscillator's landing points set the count.

The 4 ps run at ff passed over 60 ns but not over the whole microsecond, so ff keeps a 3 ps fine step. The settle bench now uses the driver capacitance, a 5 ps fine step (3 ps at ff) and a 100 ps coarse step. The divider fit runs at 3 ps instead of 2 ps, which moves the fitted I-to-feedback delay by +0.36 ps at tt and +0.39 ps at ff. That delay places both the reference and the fitted divider, so the edge errors do not depend on it.

Over the whole runs the settled figures moved more than the short runs suggested. With the same fit at tt, the old steps gave a static offset of 1.50 ps that was still drifting by 0.37 ps per 12 cycles at 200 ns, and the new steps 0.35 ps drifting by 0.06 ps. The mean error over the last 20 cycles of the settling run was -2.65 ps with the old steps and -4.30 ps with the new ones, and settled_ns stayed at 60 ns. These are development and signoff sim runs on the schematic with the working tree of the tuning code at the time. Which of the two is nearer the converged answer was not checked with a 1 ps run.

Two other benches were tried at a larger step and keep their old one. The startup run at 3 ps with 5 fF on every control input stopped at 2.99 ns on node en at ff, and the supply step run at 3 ps at ff with 5 fF on band0 to band2, en and bias_fast stopped at 0.18 ns on node band0.

## Taken back

The clean-clone sign-off run of commit b14b1df stopped the settling run at tt on a time step too small at 57.08 ns, with the 5 ps fine step, the 100 ps coarse step and the driver capacitance in place. ss and ff passed. The settle bench is back to a 3 ps fine step (2 ps at ff), a 40 ps coarse step and no driver capacitance, the settings of every earlier sign-off run. Only the 3 ps divider fit and the standby guard remain of these changes.
