# Ring mismatch benches and their time step

The ring's range under mismatch and its release check are measured by three benches that run one script, `benches/ring_mismatch.py`, with the bench's argument. The `ring_mismatch` bench (argument `high`) runs band 7 at vctrl 0.50 V on each of the 20 seeds, and the `ring_mismatch_low` bench (argument `low`) runs band 0 at 0.20 V on the same seeds. Each of the two counts the seeds that fail at its own point. The `ring_mismatch_release` bench (argument `release`) searches the nominal die's mode 2 lock point and takes the release operating points of every seed there. The points keep the settle, window, step and reruns of the single bench they replace, so every seed's deck is unchanged and each figure repeats to the last printed digit.

| Row | Figure |
|---|---|
| iq_range_high_mismatch | ring_mismatch.iq_max_ghz_worst |
| ring_mismatch_high_failed_seeds | ring_mismatch.failed_seeds |
| bias_release_shift | ring_mismatch_release.release_shift_pct_worst |
| iq_range_low_mismatch | ring_mismatch_low.iq_min_ghz_worst |
| ring_mismatch_failed_seeds | ring_mismatch_low.failed_seeds |

## Cost

Band 0 sets the cost. Its ring runs near 2 to 5 GHz, which 50 steps a cycle would allow at 4 to 10 ps, but every step above 2 ps stops on "timestep too small" (see below), so each seed needs its 2.0 ns settle and seven periods at 2 ps, or 1.5 ps at ff. A seed whose ring is slower than planned or whose i and q miss half the ring is run a second time, which costs about 100 CPU s at ff. The table gives single-thread CPU seconds of `signoff sim` runs on the schematic while other benches shared the machine, against the single bench in CI. The ring_mismatch figures at tt and ff are the band 7 part of one run that still held the release points.

| Corner | Single bench in CI | ring_mismatch | ring_mismatch_low | ring_mismatch_release |
|---|---|---|---|---|
| tt | 1,346 | 510 | 811 | 97 |
| ss | 1,218 | 411 | 754 | 81 |
| ff | 1,960 | 612 | 1,326 | 244 |

The single bench took 2,204 CPU s at ff in the same conditions. Band 0 at ff stays above the 900 CPU s that one bench may take at one corner.

## Shorter runs that were tried

Longer steps stop the band 0 run. At tt seed 101 stopped at 3.37 ns with 3 ps and at 1.39 ns with 4 ps. At ff, 2 ps ran seed 101 but stopped seeds 102 and 103 late in their runs, and 2.5, 3 and 4 ps stopped every seed tried. ngspice names node band0 each time and cuts the step to about 5e-24 s, so Newton fails at every step size once the run gets there. The stop is not the band input's own time constant, because it repeats at the same time with the band resistors at 1 Ω and with 20 fF on each band input. A restart from the node voltages at 0.5 ns, with the dividers already powered, stopped 37 ps later at 4 ps, so the divider power-up is not the cause either.

A shorter settle or window moves the failed seeds. The band 0 waveforms of the ff run were measured again over shifted windows. With a 1.5 ns settle seed 104 keeps i and q within 1 % of half the ring and passes, although it fails with 2.0 ns and 3.5 ns, and the worst seed reads 2.7996 GHz against 2.7995. A window of six nominal periods leaves seeds 101, 114 and 115 with five crossings, so they would be run twice.

A shorter settle at band 7 moves the worst figure. With 0.4 ns instead of 0.8 ns, seed 116 at ff (the worst seed) reads 3.3191 GHz at I/Q against 3.3187, because the first divided cycles still move.

Two changes gave too little. A `.nodeset` of the nominal die's first operating point still leaves the seed's operating point in dynamic gmin stepping and saves 6 % of its iterations. KLU instead of the default solver saved 5 % on one band 0 point.
