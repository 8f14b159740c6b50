# Lock voltage read before the ring settled

The band search read every ring point between 1.5 and 5 ns after the kick. A 40 ns run of the ring-point deck at ss (band 7, vctrl 0.4077 V, the lock voltage of that search) shows what that window misses. The ring averaged 6.034 GHz over its first 4 ns, 5.986 GHz over the next 4 ns and 5.9831 GHz after 20 ns. The fast part of the start is over within about 1.5 ns, and a tail of about 3 MHz follows with a time constant of 5 to 6 ns. The settled ring at the returned lock voltage was therefore 0.3 % slow at ss, and the whole-core run inherited the error (development runs, schematic).

Holding bias_fast high for the first 2 ns of the same run does not help. The deck starts from its operating point, where the I_fix filter (nfg) and the swing target filter (nvf) already sit at their DC values. With bias_fast high the filter precharge copy drives nfg instead, 1.3 mV above nfix at ss, and the settled ring ran at 5.973 GHz, 0.17 % below the run without it. The 2 MΩ filter resistors keep that offset for microseconds after bias_fast falls. The deck leaves bias_fast low.

`tuning.lock_point` now uses two kinds of point. Search points settle for 0.8 ns and are measured over at least eight periods. They only choose the band and give a first slope, and they are kept out of the runner's list of points, so no fit mixes them with settled ones. The points that fix the voltage settle for 2.0 ns, and the secant stops once the point nearest 6 GHz is within 0.1 % of it. At least two settled points are always run, so the points returned give a slope. The runner keeps the longer settle afterwards, so the points that the loop model and the settling run add to the band match the ones that fixed the voltage. The band search predicts the next band from the 1.15 ratio between bands, which finds band 7 at ss from two search points instead of four.

With a 2.5 ns settle the lock voltage at ss became 0.4106 V, and a 16 ns run of the ring-point deck at that voltage gave 5.9968 GHz over its last 4 ns (development run, schematic).
