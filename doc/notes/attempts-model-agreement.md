# Attempts on model_agreement

The row compares the fitted model's change of edge error after the 250 ps phase step with that of the whole transistor core, over ten reference cycles, and allows 20 %. Every figure here is the cycles bench's agreement_pct. The transistor figures come from the schematic and the model figures from the fitted model.

## Starting point

The core started with `uic` from the operating point of its bias blocks at the lock voltage of the band search, which read each ring point 1.5 to 5 ns after a kick. The model's bias lags were fitted to vbp after a vctrl step. In the sign-off run at commit 14f0eb2 the agreement was 26.1 % at tt, 433 % at ss and 4.41 % at ff, with the ring at 5.972, 5.880 and 6.016 GHz at the step. Before this record, a longer warm-up and a start from the last time point of a separate 8 ns run of bias, ring and dividers were tried and settled the ring no faster. No agreement figure was kept from them.

## Attempt 1: settled lock voltage and a held start

The transistor ring was still settling during the ten cycles while the model held its frequency, so the model's edge error ran away from the transistors'. Two causes were found. The band search read the ring before its bias loops had settled (design note "Lock voltage read before the ring settled"), and the `uic` start left the kit devices' internal nodes at 0 V, which threw the bias point off and left µs filter nodes displaced (design note "Whole-core start for the cycles run"). The points that fix the lock voltage now settle longer, and the bench holds every node of the bias point for the first 0.3 ns of the core run.

In a development run at ss the ring ran at 5.9986 GHz at the step and the agreement became 49.7 %. tt and ff were not run in this state. The model's error now fell faster than the transistors', by 113 ps against 85 ps over the ten cycles, with the same pump charge in each cycle within 1.2 %.

## Attempt 2: bias lags fitted to the ring frequency

After a vctrl step the ring frequency first moves the wrong way and then follows with a lag of about 5 ns at ss, while vbp moves at once. The model's lags, fitted to vbp, let its oscillator respond too early (design note "Bias lags read from the ring frequency"). The lags are now fitted to the ring's frequency period by period, over 10 ns after the step.

Rerunning the model alone on the stored transistor runs gave 17.1 % at ss (the run of attempt 1) and 4.9 % at ff (the sign-off run at commit 14f0eb2). The whole bench with attempts 1 and 2 gave the figures below (`signoff sim signoff/fellowphase.toml cycles --corner C`).

| Corner | agreement | ring at the step | lock voltage | cpu_s |
|---|---|---|---|---|
| tt | 4.54 % | 5.9994 GHz | 0.3381 V | 896 |
| ss | 17.24 % | 5.9987 GHz | 0.4106 V | 983 |
| ff | 1.14 % | 6.0035 GHz | 0.3213 V | 1,152 |

The row is met at every corner. The CPU seconds depend on the load of the machine, since the core run alone took 767 s at tt and 967 s at ff for nearly the same number of Newton iterations.

## Remaining difference at ss

At ss the transistor ring runs about 2 MHz slower after the step than the fitted oscillator and its lags predict from the transistors' own vctrl waveform, from the first reference cycle to the end of the run. Before the step the two agree within 0.2 MHz. Moving the model's oscillator by -2 MHz alone brings the ss agreement to 1.6 % on the same run, so this offset is nearly all of what remains. It does not scale with the pump pulses, which shrink by a third over the ten cycles, and the pump's charge is already in the comparison. Its path from the pump or PFD activity to the ring has not been found, and the model is not changed for it.
