# d2c tail mismatch

With a single six-fin tail device in each converter, the spacing of the ck and ckb rising edges had an error of 1.24° rms (in degrees of the 3 GHz I clock) over four seeds at 6 GHz, against 0.8° in the budget. The DC offset alone accounts for about 0.6°. Shifting device groups one at a time showed that 10 mV on the tail moved ck by 0.66 ps, because the tail current sets how fast the amplifier output slews through the inverter trip, and a single device carries its full 10 mV.

The tail is now eight single-fin copies (with the one-fin bias diode, a ratio of eight). The d2c share fell to 0.91° rms over six seeds (tt, 6 GHz), close to the budget, and the remaining terms are the input pair (about 0.24 ps a side for each converter) and the mirror.
