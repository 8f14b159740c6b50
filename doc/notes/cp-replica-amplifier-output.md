# Replica amplifier output range limits UP at ss

At ss the pump testbench gave UP/DN mismatches of 11.08 % at code 15, 6.80 % at code 12 and 4.24 % at code 10, all at the top of the control window. At code 15 and `vctrl` = 0.50 V the UP current was 59.25 µA against 66.20 µA DN, and the replica's middle node `rx` sat at 0.470 V instead of 0.500 V. `vbp` had stopped at 0.256 V while the tail of the NMOS input pair was at 0.213 V.

A development run with the replica amplifier replaced by an ideal one settled `vbp` at 0.221 V, and UP then matched DN within 0.7 % over the whole window. The source and its switch can therefore still carry the current (95 mV across the source and 69 mV across the PMOS switch at that point). The limit was the amplifier, whose output was the drain of one of its own input devices and so could not fall much below the tail node. The same limit showed at the other end of the window. At code 0 and `vctrl` = 0.20 V, `vbp` stopped at 0.462 V, the top of the old output range, and `rx` at 0.247 V, which gave 3.75 %.

Each input pair now has a diode load on both sides. One side is mirrored straight to `vbp` and the other is turned around through a second mirror, so each pair has both a pull-up and a pull-down device at the output and `vbp` can reach either rail. This adds eight 2-fin devices and 6 µA of supply current at tt. A 10 mV step on `vctrl` (ff, code 0) settles with the same 27 % overshoot as before.

Worst mismatch over 0.20 to 0.50 V from the pump testbench (schematic):

| Code | ss before | tt | ss | ff |
|---|---|---|---|---|
| 0 | 3.75 % | 0.26 % | 2.61 % | 0.14 % |
| 5 | 2.36 % | 0.18 % | 0.88 % | 0.09 % |
| 8 | 2.25 % | 0.16 % | 0.51 % | 0.09 % |
| 10 | 4.24 % | 0.14 % | 0.38 % | 0.08 % |
| 12 | 6.80 % | 0.13 % | 0.59 % | 0.08 % |
| 15 | 11.08 % | 0.21 % | 1.35 % | 0.13 % |

The extra branches raise the pump power at code 5 from 92.7 to 96.8 µW at tt (78.5 to 81.8 µW at ss, 121.0 to 126.8 µW at ff). The UP current now follows the DN source's own slope to the top of the window instead of sagging, so the printed UP spread over the window grew (code 15 at tt from 11.1 to 12.3 %). The DN branch is unchanged. Over ten seeds the mismatch at code 5 is 17.0, 13.0 and 20.5 % one sigma at tt, ss and ff, against 17.3, 13.1 and 20.9 % before.
