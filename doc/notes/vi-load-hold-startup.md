# Load-bias hold at start-up

With the ring's loads on the held bias vbl (Rbl 320 kΩ, Cbl 50 pF), the startup bench at ss found the ring not oscillating at the end of its 60 ns run. The runs below are development runs of the startup deck at ss (schematic, whole core, vctrl held), 100 ns long, with vrep, vtg and vbl saved as well.

| Circuit | vbn at 59 ns (V) | vbl at 59 ns (V) | ring running from |
|---|---|---|---|
| 16-fin bypass gate | 0.151 | 0.115 | not within 60 ns |
| 256-fin bypass gate, swing amplifier tail four times while bias_fast is high | 0.181 | 0.178 | about 85 ns |
| 256-fin gate, tail sixteen times, mirror unchanged | 0.253 | 0.252 | about 35 ns |
| 256-fin gate, tail and mirror sixteen times | 0.211 | 0.209 | about 65 ns |

## Cause

While bias_fast is high the bypass gate puts Cbl (60 pF at ss) on vbn, thirty times the swing loop's own 2 pF. Through the first 16-fin gate vbl lagged vbn by a time constant of about 100 ns. With a wide gate the swing loop itself became slow, because its amplifier drives Cbl and the replica's vbn devices, near threshold at low vbn, give it little loop gain. A sixteen-times tail alone settled fast, but left vrep 32 mV under vtg, because the mirror load was driven out of balance, and that offset would have been held on vbl once bias_fast fell.

## Fix

The bypass gate has 256 fins each side. While bias_fast is high the swing amplifier's tail and both halves of its mirror load run at sixteen times their current (Nssb, Ns3b and Ns4b, each switched by bias_fast), so the loop stays balanced (vrep 0.349 V against vtg 0.348 V at the end of the run) and vbn settles within about 85 ns at ss. The startup bench now runs for 80, 105 and 60 ns at tt, ss and ff, and counts vbl among the bias nodes that must settle. The sequencer holds bias_fast for 256 ns, so the bias-settle rows keep their limit.
