# Ring mismatch bench points and cost

The ring_mismatch bench runs 20 fixed seeds (101 to 120) at 10 mV one sigma per device on the unjoined netlist of vi, ring, d2c, div2iq and divn. Joined devices would carry one draw for several, so `spice.run` refuses any deck that includes a joined netlist, directly or through another include, unless every setting of vtmm in it is a plain zero. `merge_parallel` marks its output for this with its first line. Each seed gives the I/Q frequency of band 7 at 0.50 V and of band 0 at 0.20 V from the ring point deck, and the ring's supply current at the corner's mode 2 lock point as two DC operating points of the same deck, with bias_fast high and after it falls.

Short points met four problems in development runs on the schematic netlists.

Band 0 at 0.20 V has the least excess gain of the ring, and its period grows for 1.5 to 3 ns after the kick. At ss it lengthened by 15 % between 0.6 and 1.7 ns, and seed 103 at tt needed about 3 ns. Band 0 points therefore settle for 2.0 ns and band 7 points for 0.8 ns, and a point whose period is not steady is run once more with a 3.5 ns settle.

Under mismatch, band 0 at ff ran about 30 % below the nominal die on seeds 103 and 104 (2.48 and 2.54 GHz against 3.69 GHz), which left only five ring crossings in a window of seven nominal periods. Windows are sized for a seed 25 % slower than the nominal die, and a ring with two to five crossings is run again over twice the window. A ring with fewer than two crossings has stopped and fails its seed at once, as does an i or q that never toggles, because a longer rerun of those points at tt recovered none of them.

Seed 103 at ff stopped on "timestep too small" at node band0 with a 2 ps step for every kick, and ran with 1.5 ps. After such a stop the bench runs the point again with 1.5 ps and then 1 ps.

The operating point with bias_fast low did not converge at ff on the nominal die (gmin and source stepping both failed). A shunt of 1e12 Ω on every node lets it converge and moves the I_fix filter node by under 1 µV through Rlp. The ring point deck's own 1e10 Ω shunt moved the released tail current by 0.06 %, so the operating points override it.

## Cost

The bench needs about 5 CPU s per simulated ns on the netlists of the last sign-off run (527 devices unjoined) and about 8 CPU s on the rebuilt bias and ring with repeated instances. A seed needs about 2 ns at band 7 and 5 to 6 ns at band 0, so 20 seeds cannot fit in the aim of about 5 CPU minutes a corner.

| Run (one thread, schematic) | Lock search | Nominal points | Band 7 points | Band 0 points | Operating points | cpu_s |
|---|---|---|---|---|---|---|
| tt, last sign-off netlists | 50 s | 45 s | 448 s | 1,138 s | 19 s | 1,701 |
| tt, rebuilt bias and ring | 43 s | 59 s | 392 s | 1,017 s | 125 s | 1,636 |
| ss, rebuilt bias and ring | 45 s | 47 s | 415 s | 858 s | 89 s | 1,454 |
