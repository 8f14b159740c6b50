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
