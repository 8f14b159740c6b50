# Whole-core start for the cycles run

The cycles bench first started the whole transistor core from its operating point, with vctrl and C1's node held at the lock voltage, the ring's op node kicked to 0.2 V and the PFD flip-flops reset by `.ic`. At tt that operating point failed after 11,460 iterations and 138 CPU seconds: dynamic and true gmin stepping, source stepping and the transient operating point all stopped on singular matrices at internal nodes of the PFD (the gate-load devices of its delay chains and its slave latches). The dividers have no operating point of their own either (design notes "Feedback divider operating point at ff" and "div2iq operating point").

The bench takes the operating point of vi, ring, d2c, cp and lpf alone, wired and named as in the core, with vctrl and the ring's op node held by sources and the pump switches idle. That point converges in under 2 CPU seconds. The core starts from it with `uic`, and the dividers, trim cells and buffers start from 0 V. Two mistakes of the first versions are worth recording:

- A plain `op` ignores `.ic`, so the first bias point had vctrl at 0.113 V instead of 0.394 V. The bias deck now holds vctrl with a source.
- With `uic`, every node without a value starts at 0 V, the supply node included. The pump's Cvbp sits between vbp and vdd, so once vdd was applied vbp stood at 1.10 V and the up sources stayed off for the whole run. In that tt run (band 5, code 3, vctrl 0.3387 V) every one of the ten cycles after the step moved -1.9 fC onto the filter whatever its edge error, and all ten sign checks failed. vdd and the load supply now carry their own values in the initial conditions.

## The uic start loses the bias point

Even with every node of the bias point given, the core did not start from it. The kit's devices have internal drain and thermal nodes (`#di` and `#t` in the operating point listing) that `.ic` cannot set ("IC on non-existent node"), so `uic` starts them at 0 V. At the first time point of a run of the bias blocks alone at ss, from their own operating point, vbp stood at 0.661 V instead of 0.329 V, vref at 0.488 V instead of 0.254 V and vrep at 0.03 V instead of 0.254 V. The bias loops recovered within a few ns, but on the way the I_fix filter node rose by 4 mV and the swing target filter node by 0.8 mV, and their 4.8 µs and 1.4 µs filters keep such offsets for the whole run. In the core the I edges then ran at 5.69 GHz 3.6 ns after the start and were still rising at 5.94 GHz after 10 ns (ss, band 7, 0.4077 V, development runs). This, and a lock voltage read before the ring had settled (design note "Lock voltage read before the ring settled"), left the ring at 5.880 GHz at the step in the sign-off run at commit 14f0eb2. It also explains why an earlier start from the last time point of an 8 ns run of the bias blocks and dividers did not keep that state (I period 360 ps at 2 ns, 337 ps at 6 ns, step at 5.864 GHz).

Holding only the two filter nodes through the start kept them, but the ring still ran at 5.69 GHz after 3.6 ns, because the replica and swing loop recover slowly from the same kick. The bench now holds every node of the bias point at its value through a 1 S transconductance from a source for the first 0.3 ns and then opens all of them from the control block. By then the device-internal nodes have settled, so the core leaves the hold exactly at the bias point. At ss the I edges ran at 5.987 GHz 1 ns after the release and stayed there, against 5.9845 GHz from the ring-point deck at the same voltage, and no filter node moved.

With the start fixed, the warm-up only needs to leave two copied fb edges before the step. The run stops at the first time past 6.5 ns with fb high. In the final runs fb first rose 0.60 to 0.65 ns after the start, so the step came about 8.4 ns into the run.

## Attempts on the model's agreement

Every attempt below compares the same figure, the agreement of the model's change of edge error with the transistors' over the ten cycles after the step (row model_agreement, limit 20 %).

| Attempt | tt | ss | ff | Run |
|---|---|---|---|---|
| start from the bias point, lock voltage from points read 1.5 to 5 ns after the kick, bias lags fitted to vbp | 26.1 % | 433 % | 4.41 % | sign-off run at commit 14f0eb2 |
| settled lock voltage and the held start | not run | 49.7 % | not run | development run at ss |
| bias lags fitted to the ring frequency, same transistor run | not run | 17.1 % | 4.9 % (sign-off transistor run of 14f0eb2) | model rerun alone on the stored runs |
| all three, whole bench | 4.54 % | 17.24 % | 1.14 % | `signoff sim` at each corner |

The first attempt is described above. The model starts at the ring frequency that the core ran at before the step, but the transistor ring kept settling after the step while the model held its frequency. In an earlier development run at ss the model's error grew to 760 ps while the transistors' stayed near 390 ps.

In the second attempt the ring ran at 5.9986 GHz at the step at ss and the model's vctrl offset was 0.10 mV. The pump charge of each cycle matched the model within 1.2 % (9.61 fC against 9.73 fC in the first cycle), but the model's error fell by 113 ps over the ten cycles and the transistors' by 85 ps, and the transistors' correction started about two cycles later. The model's bias lags were the cause (design note "Bias lags read from the ring frequency").

The third attempt fits the lags to the ring frequency. At ss the remaining difference is a steady one. Driving the fitted oscillator and its lags with the transistors' own vctrl waveform, the transistor ring ran about 2 MHz slower than predicted from the first reference cycle after the step to the end of the run, while it matched within 0.2 MHz before the step. The offset did not shrink as the pump pulses shrank by a third over the ten cycles. Shifting the model's oscillator by -2 MHz alone brings the ss agreement to 1.6 %, so the offset accounts for nearly all of the remaining 17 %. Its cause in the core is not found. The pump's own charge is in the comparison already, so it is a path from the pump or PFD activity to the ring that bypasses vctrl, for example kicks on vref, which the pump's current reference and the vi's amplifiers share.
