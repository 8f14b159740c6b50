# Pump UP and DN mismatch under threshold offsets

The first cut built the UP and DN sources from four cells each and the replica from two. With 10 mV of threshold offset per device the first draw at tt gave 21.5 µA UP against 31.3 µA DN (37 %). The sources sit in weak inversion, because 0.15 V of headroom at 0.665 V leaves no room for overdrive, so each cell's current moves by about 25 % for 10 mV. The replica loop only equalizes the replica's own two sources, and every offset between a source and its replica cells goes straight into UP minus DN.

The sources and the replica now have eight cells each, and the replica runs at full size, which cuts the spread of each source against its replica by a factor of 1.7. Over ten seeds at code 5 (pump testbench, `vctrl` at 0.35 V) UP minus DN is 17.3 % one sigma at tt, 13.1 % at ss and 20.9 % at ff, with a worst seed of 36, 26 and 44 %. At the reset pulse of each corner this is about 10 ps of static phase error for one sigma, twice the 5 ps that the budget gives to pump mismatch. More cells cost simulation time in proportion, so the remaining error must be carried in the static phase error budget.
