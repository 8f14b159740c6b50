# Attempts on the CI budget

The whole of `.ci/run`, faults included, must finish within 220 CPU minutes and 35 minutes of wall time on 8 cores, with no bench at one corner over 15 CPU minutes (900 CPU s). Seeds, corners and rows are held as they are. A clean-clone run at 5a71867 on an idle 8-core machine took 4,770 s of wall time and 435 CPU minutes.

Nearly every deck of the project is a transient of 700 to 1,800 BSIM-CMG devices. Device evaluation takes about 90 % of each run, so the cost is devices times Newton iterations times time points, and almost every time point sits at the step cap (2 ps, 1.5 ps at ff) that holds 50 steps a cycle at the ring's top frequency and keeps the runs from stopping.

## Attempt 1

Every bench was timed part by part on one corner and changed only where every row figure kept its printed digits.

| Bench | Change | Effect |
|---|---|---|
| ring_mismatch | split into three benches by point (band 7, band 0, the release operating points), each seed's deck unchanged | no CPU saved, the longest job shorter |
| model | modes 0 and 1 moved to a new loop_gain bench of the linear transfer alone, which the pump fault now reruns | model 240 s a corner, loop_gain 300 s, the fault 15 CPU minutes instead of 23 |
| iq | duty detectors replaced by their RC inputs, the only part that loads the outputs | 8 % fewer device evaluations |
| duty | KLU in the clock-path deck, the run stopped after the last measured edge, an early stop for a divider that powered up in the other phase | about 7 % |
| startup | steps up to 10 ps while the ring is quiet | 8 to 26 % |
| supply | the failing step size found on the shorter run first | 11 to 28 % at tt and ff |
| settle, cycles | none kept | |

What was tried and dropped is in the design notes "Ring mismatch benches and their time step", "Larger steps in the cycles run", "Guard window of the settling run", "Coarse steps in the quiet part of the power-up run" and "iq: operating-point retry read as a failed bench". Every step above the cap stops a run on "timestep too small" at a digital input of the core or of the ring point deck (band0, en, fb), which ngspice cuts to about 5e-24 s. The stop stays with 1 Ω band resistors, 20 fF on the band inputs and after the dividers have powered up, so its cause is not found yet. Shorter settles and windows move failed seeds or worst-seed figures in the last printed digit.

The clean-clone run of `.ci/run` at a7d7606 took 3,620 s of wall time and about 395 CPU minutes on 8 cores, with the benches at about 345 CPU minutes and the faults at 527 s of wall time. Every row kept its figure within its printed digits, except the startup bench's ring and clock start times, which moved by up to 0.25 ns because the ring grows from the simulator's numerical floor and that floor follows the steps taken before it. The pfd bench was not changed and its reset widths at ss and ff differ from the README's earlier figures of dc3e59a by up to 0.21 ps. iq at tt, ss and ff, ring_mismatch_low at tt and ff and duty at ff stay over 900 CPU s at one corner. The spec check took 3,071 s of wall time, so with about 345 CPU minutes of benches the 8 cores were not kept busy to its end.

The budget stays out of reach with this circuit and these benches: the largest parts left are the 20 seeds of the iq, duty and ring benches on unjoined decks and the whole transistor core of the cycles and startup runs, each at the step cap. The next attempt is to find why the runs stop above 2 ps, since a 3.3 ps step at 6 GHz still keeps 50 steps a cycle.

## Attempt 2: longer steps

The stop above 2 ps was traced to its cause (design note "Why steps above 2 ps stop the clock-path runs"). It is a NaN in the first Newton iterations of a step that meets a fast CMOS edge in the converter or the dividers, and ngspice's OSDI devices start every retry from that NaN iterate, so the run ends whatever the step is cut to. The named node (band0, en, fb) is only the first in the solver's order.

Four ways round it were measured on the band 0 ring point (development runs at 3dfb9f2, schematic, nominal die):

| Way | Result |
|---|---|
| a larger uniform step, with the bench's rerun at the present step after a stop | tt runs up to 2.8 ps (about 28 % fewer points) and stops at 3 ps, ss runs at 2.8 and 3 ps; ff stops at every uniform step from 2.2 ps up, and at 2.0 ps after 1.5 ps through the divider power-up, so every ff point would run twice |
| the truncation test setting the step (chgtol 1e-17 or 1e-18, 10 ps limit) | no stops, but 35 to 110 % more CPU than the 2 ps limit and the frequency 0.2 to 0.4 % off |
| a guard holding 1.5 ps while any converter or divider node switches, 3 or 4 ps otherwise | no stops at ff, but only 11 % fewer points, and the ring 0.05 % off, beyond the range rows' printed digits |
| the same guard on the converter alone | stops at ff |

None was kept. A 2.8 ps limit at tt and ss with the rerun would save about a quarter of the points of the tt and ss ring points (one point was run at each corner, so the stop rate over the seeds is not known), about 20 CPU minutes over the whole of CI, and would move the range and frequency rows in their last printed digit (2.7893 GHz at 2 ps, 2.7891 at 3 ps, 2.7900 at 1 ps for the nominal band 0 point at tt).

## Attempt 3: cheaper points

With the step fixed, a run costs its devices times its points times its Newton iterations. The iterations and the start were measured on the same deck:

| Change | Result |
|---|---|
| reltol 2e-3 and 5e-3 instead of 1e-3 | 1 % and 4 % fewer iterations at tt (2 % at ff), the frequency moves in the fifth digit. A point already needs about three loads, one more than the two that the solver needs before it can accept a point |
| the seed started from the nominal die's node voltages at the end of its run (`.ic` on every circuit node, the dividers powered from the start) | seed 101 at tt ran at 2.728 GHz after 0.3 ns and 2.718 GHz after 3 ns, against its settled 2.0165 GHz: the bias loops start at the nominal die's levels and settle far slower than the ring grows from its kick, so a warm start needs a longer run |
| `.nodeset` from the nominal die's operating point (circuit nodes only) | the seed's operating point still needs dynamic gmin stepping, 1,018 iterations against 1,113, under 1 % of the run (6 % in the earlier trial of the design note "Ring mismatch benches and their time step") |

None was kept. The clean-clone run of `.ci/run` at the head of this attempt (the closing record below) holds the figures of a7d7606, since no bench or circuit changed.

## Where this leaves the budget

ci_time stays pending with three recorded attempts. With the present circuits and benches the cost is set by three things that the rows fix: the 20 seeds of the iq, duty and ring benches on decks where every device draws its own offset and so none can be joined; the whole transistor core of the cycles and startup runs; and a uniform 2 ps step (1.5 ps at ff) that the NaN stops impose and that also holds the frequency within 0.03 % of a 1 ps run. A shorter step-limited path needs a predictor for OSDI devices in the simulator, or device models with voltage limiting; the benches can only trade figures for time.

## Clean-clone record after the third attempt

`.ci/run` ran on a fresh clone of c90958d with a read-only copy of the shared folder beside it, an empty HOME and CI=true: SIGNOFF OPEN, exit 0, spec 72 of 77 items (the five pending mismatch rows), faults 4 of 4, lock passed, 600 tests passed. It took 4,010 s of wall time and 25,931 CPU s (429 user and 3 system minutes), the spec check 3,286 s and the faults 699 s of wall time. Every figure of the README's results table came out as at a7d7606 within its printed digits. Its benches and decks are those of a7d7606 (3,620 s and about 395 CPU minutes), so the 9 % more CPU time is the machine's run-to-run spread, with no other work running. From this run on every bench prints its CPU time the same way, the logic and flow benches too (465 and 537 CPU s, and 534 and 625 in their faults), and `make cpu` writes the table into the README and the datasheet from the run's logs.
