# Ring mismatch bench points and cost

The ring_mismatch bench runs 20 fixed seeds (101 to 120) at 10 mV one sigma per device on the unjoined netlist of vi, ring, d2c, div2iq and divn. Joined devices would carry one draw for several, so `spice.run` refuses any deck that includes a joined netlist, directly or through another include, unless every setting of vtmm in it is a plain zero. `merge_parallel` marks its output for this with its first line. Each seed gives the I/Q frequency of band 7 at 0.50 V and of band 0 at 0.20 V from the ring point deck, and the ring's supply current at the corner's mode 2 lock point with bias_fast high and after it falls, both at DC. The lock point is searched once on the nominal die with the joined netlist.

Short points met five problems in development runs on the schematic netlists.

Band 0 at 0.20 V has the least excess gain of the ring, and its period grows for 1.5 to 3 ns after the kick. At ss it lengthened by 15 % between 0.6 and 1.7 ns, and seed 103 at tt needed about 3 ns. Band 0 points therefore settle for 2.0 ns and band 7 points for 0.8 ns, and a point whose period is not steady is run once more with a 3.5 ns settle.

Under mismatch, band 0 at ff ran about 30 % below the nominal die on some seeds (2.48 and 2.54 GHz against 3.69 GHz on the circuits before the bias rebuild), which left only five ring crossings in a window of seven nominal periods. Windows are sized for a seed 25 % slower than the nominal die, and a ring with two to five crossings is run again over twice the window. A ring with fewer than two crossings has stopped and fails its seed at once, as does an i or q that never toggles, because a longer rerun of those points at tt recovered none of them.

Seed 103 at ff stopped on "timestep too small" at node band0 with a 2 ps step for every kick, and ran with 1.5 ps. Ring points at ff now use 1.5 ps, and after such a stop at any corner the bench runs the point again with the next shorter step down to 1 ps.

The operating points failed in three ways at ff. With the dividers of the ring point deck in place, their unpowered latches made the DC matrix singular, so the operating points keep only the deck's sources, resistors and its vi and ring instances. The point with bias_fast low found no solution from scratch on the nominal die, and the point with bias_fast high found none on seeds 107 and 117 of the rebuilt circuits. The nominal die's node voltages with bias_fast high are therefore the nodeset of every seed, and bias_fast is swept from high to low in four steps. A shunt of 1e12 Ω on every node lets the released end converge and moves the I_fix filter node by under 1 µV. Some seeds still stop at the released end and pass with 1e11 Ω, and 1e10 Ω is the last resort. On seed 101 at ff these move the released tail current by about 0.02 % and 0.25 %. ngspice's default reltol of 1e-3 leaves a floor of about 0.05 % on the shift, and a reltol of 1e-4 finds no operating point at ff.

## Cost

The transient points need about 5 CPU s per simulated ns on the netlists of the last sign-off run (527 devices unjoined) and about 8 CPU s on the rebuilt bias and ring with repeated instances. A seed needs about 2 ns at band 7 and 5 to 6 ns at band 0, so 20 seeds cannot fit in the aim of about 5 CPU minutes a corner. The table gives the CPU seconds of single-thread runs on the schematic.

| Run | Lock search | Nominal points | Band 7 points | Band 0 points | Operating points | cpu_s |
|---|---|---|---|---|---|---|
| tt, circuits before the rebuild (stopped rings rerun) | 50 | 45 | 448 | 1,138 | 19 | 1,701 |
| tt, rebuilt circuits at 3a4791b | 70 | 45 | 393 | 977 | 15 | 1,499 |
| ff, rebuilt circuits at 3a4791b | 77 | 41 | 489 | 1,319 | 82 | 2,007 |
| tt, circuits of e8b6afc | 61 | 43 | 403 | 963 | 13 | 1,483 |
| ss, circuits of e8b6afc | 49 | 30 | 376 | 819 | 16 | 1,290 |

Band 0 points take about two thirds of every run, because a ring near 2 GHz needs its 2 ns settle and seven periods at a 2 ps step. Seeds that are run again cost about twice as much.

## Results

Worst of the 20 seeds for each run of the bench (`signoff sim signoff/fellowphase.toml ring_mismatch --corner C`, schematic, every device on transistors, nothing joined), with the seed that set it. The circuits of 3a4791b differ from those of e8b6afc only in the swing amplifier's mirror loads.

| Corner, circuits | iq_max_ghz_worst | iq_min_ghz_worst | failed_seeds | release_shift_pct_worst |
|---|---|---|---|---|
| tt, e8b6afc | 2.9476 (112) | 1.9684 (103) | 0 | 0.043 |
| ss, e8b6afc | 3.0542 (112) | 1.4803 (105) | 10 | 0.060 |
| tt, 3a4791b | 2.9949 (112) | 2.3064 (103) | 0 | 0.041 |
| ff, 3a4791b | 3.2446 (112) | 2.7267 (118) | 3 | 0.042 |

At ss eight seeds stop at band 0, i and q stand still on seed 108 with the ring at 2.65 GHz, and the band 0 period of seed 113 has not settled after 3.5 ns. At ff band 0 stops on seed 104 and i and q stand still on seeds 103 and 110, with the ring at 5.89 and 5.85 GHz.

On the circuits before the bias rebuild (9e2e6e8) the bench found at tt a worst band 7 of 2.5837 GHz (seed 107), a worst band 0 of 1.8869 GHz (seed 117) and six failed seeds, and at ss 16 failed seeds in the 18 that finished before the 30 minute limit. Releasing bias_fast moved the ring's tail current by up to 13.3 % at tt (seed 118), 3.9 % at ss (seed 118) and 20.3 % at ff (seed 103) over the same seeds.
