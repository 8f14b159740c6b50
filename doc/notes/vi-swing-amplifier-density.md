# Swing amplifier mirror density

The swing amplifier's pairs and mirror loads were first split into 16 copies each for mismatch, and the mirror loads went from 4 copies of 4 fins to 16 copies of 2 fins, which halved their current density. The operating point of vi and ring at ss in band 0 with vctrl at 0.20 V then held vrep 5 mV below the swing target (0.268 V against 0.273 V) with vbn at 0.176 V. The ring ran at 3.40 GHz instead of 2.82 GHz with a swing too small for d2c, and i and q did not toggle. The ring testbench of the clean-clone sign-off run at commit 3a4791b found this at ss (two divider errors, no iq_min_ghz).

The loop's DC gain is low since the rebuild, so the amplifier's systematic offset reaches the swing almost in full. That offset comes from the difference between the drain voltages of the two mirror devices (the diode's gate voltage against vbn), and it moved with the mirror's density. Changing the amplifier's current alone (1, 2 and 4 times, same density) left the point at 3.40 GHz, while the first cut's density at four times the current (16 copies of 4 fins for 160 µA a side) brought it back to 2.82 GHz with i and q at 1.41 GHz. The loads keep that density now.
