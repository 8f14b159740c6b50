# Slope probe measured too few periods at 4 GHz

The first model bench run that also searched the 4.0 GHz ring of mode 0 stopped at tt with "ring not oscillating (5 rising crossings)". The failing point was the slope probe of `tuning.lock_point` in band 2 at 0.39 V, 40 mV above the search point at the window middle (3.87 GHz). The runner plans a point from the fastest point already run and raises that estimate by half when the control voltage is higher, so that the time step is fine enough. It also sized the measurement window from the same raised estimate. The window for eight periods was therefore planned at 5.8 GHz and came out at 1.37 ns, which holds only 5.7 periods of the 4.16 GHz ring (model bench at tt, schematic blocks, with the table of the first cut).

At 6 GHz the same rule was hidden by the 1 ns floor on the window, which keeps six periods.

The runner now sizes the window from the estimate without that raise, which is a lower bound for a point above a known one, and keeps the raised estimate for the time step. The probe at 4 GHz is then measured over 2.07 ns, and the searches of all three modes pass at tt, ss and ff. Of the 6 GHz searches only the probe at ss lies above its search point, and it is now measured over 1.40 ns instead of 1.0 ns.
