# Supply sensitivity of the reference mirror

The reference is a weak-inversion beta multiplier whose PMOS mirror feeds the fixed-current divider (nfix, about 0.48 V) from one side and is diode-connected on the other (about 0.39 V). A 1 % supply step changes the drain-source voltage of one mirror device only, so the mirror ratio and the PTAT current move with vdd. In a DC check with vctrl at 0.35 V the voltage across Rfx rose 0.48 % at tt and about 2 % at ff for a 1 % supply rise, and vref rose 0.16 % at tt.

The fixed-follower gate reaches I_fix only through the 40 kHz filter, so a step is held off for the 30 ns of the supply bench, and the loop removes the slow part. The vref share still counts against the 0.10 % budget line. The fix is a cascode (or a longer device) on both mirror sides so that their drains sit at the same voltage, and it has not been applied yet.
