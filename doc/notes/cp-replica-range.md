# Pump UP current collapses at the top of the window

In the first cut the UP sources were 16 slvt fins behind 4-fin switches, and the replica amplifier's input pairs were slvt. At code 15 the UP current fell from 75 to 66 µA between 0.41 and 0.50 V at tt while DN kept rising, a mismatch of 15 %. Two limits met there. The PMOS switch dropped 86 mV at 56 µA, which left the source less than 80 mV at 0.665 V, and the replica amplifier could not follow, because an amplifier with two simple mirror-loaded pairs only drives its output below the upper pair's source (about 0.35 V at a 0.5 V input) and above the lower pair's source (about 0.40 V at a 0.2 V input). With slvt sources `vbp` had to reach 0.44 V at the bottom of the window, outside that range.

The sources are now 24 fins of pmos_lvt and 16 fins of nmos_slvt, with 12-fin PMOS and 8-fin NMOS switches, and both amplifiers use lvt input pairs, which widens their output range to about 0.27 to 0.45 V. UP and DN now match within 1.1 % at tt and 0.5 % at ff for every code. At ss they match within 2.4 % at code 5 and 4.3 % up to code 10 (49 µA). At codes 12 and 15 (56 and 64 µA at ss) the UP source still runs out of headroom above 0.44 V, giving 6.8 and 11.1 %. The amplifier was later given mirrored outputs that reach either rail, which closed this gap (note "Replica amplifier output range limits UP at ss").
