# Whole-core start for the cycles run

The cycles bench first started the whole transistor core from its operating point, with vctrl and C1's node held at the lock voltage, the ring's op node kicked to 0.2 V and the PFD flip-flops reset by `.ic`. At tt that operating point failed after 11,460 iterations and 138 CPU seconds: dynamic and true gmin stepping, source stepping and the transient operating point all stopped on singular matrices at internal nodes of the PFD (the gate-load devices of its delay chains and its slave latches). The dividers have no operating point of their own either (design notes "Feedback divider operating point at ff" and "div2iq operating point").

The bench now takes the operating point of vi, ring, d2c, cp and lpf alone, wired and named as in the core, with vctrl and the ring's op node held by sources and the pump switches idle. That point converges in under 2 CPU seconds. The core starts from it with `uic`, and the dividers, trim cells and buffers start from 0 V. Two mistakes of the first versions are worth recording:

- A plain `op` ignores `.ic`, so the first bias point had vctrl at 0.113 V instead of 0.394 V. The bias deck now holds vctrl with a source.
- With `uic`, every node without a value starts at 0 V, the supply node included. The pump's Cvbp sits between vbp and vdd, so once vdd was applied vbp stood at 1.10 V and the up sources stayed off for the whole run. In that tt run (band 5, code 3, vctrl 0.3387 V) every one of the ten cycles after the step moved -1.9 fC onto the filter whatever its edge error, and all ten sign checks failed. vdd and the load supply now carry their own values in the initial conditions.

From that start the I period settles within about 8 ns (tt, 0.3383 V: 349 ps at 2.3 ns, 336 ps at 4.3 ns, 332.7 ps at 6.4 ns), so the warm-up lasts at least 8 ns. The settled ring then runs above 6 GHz at the lock voltage of the tuning runs (6.032 GHz at 0.3387 V and 6.023 GHz at 0.3383 V at the step), because the tuning runs read the ring within 5 ns of its start, before it has settled. The bench does not correct this, and it prints the ring frequency at the step.

A start from the last time point of an 8 ns run of vi, ring, d2c, both dividers, cp and lpf at a held vctrl was also tried, with vctrl moved by the remaining frequency error over Kvco. The core's ring did not keep that state: its I period was 360 ps at 2 ns and 337 ps at 6 ns, and the step came at 7 ns with the ring at 5.864 GHz. That start was dropped.
