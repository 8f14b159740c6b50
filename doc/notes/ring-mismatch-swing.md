# Ring range and start under mismatch

With the specification's 10 mV one sigma per device, operating points and ring runs of vi, ring and the clock chain at tt moved the ring far from its nominal range. Four seeds at tt, run with mismatch on one group of devices at a time (band 7 at vctrl 0.50 V and band 0 at 0.20 V, 8.54 and 1.94 GHz on the nominal die), gave these ring frequencies. They are development runs (schematic, no devices joined).

| Group with mismatch | Band 7 at 0.50 V | Band 0 at 0.20 V |
|---|---|---|
| reference (Nrp1, Nrp2, Nrc2, Nrn1, Nrn2) | 8.01 to 8.83 GHz | 1.92 to 2.57 GHz |
| swing replica (tail, pair, loads) | 7.17 to 9.33 GHz | 1.75 to 2.73 GHz |
| reference tail | 8.45 to 9.31 GHz | 1.89 to 2.46 GHz |
| ring tails | 8.47 to 8.69 GHz | 2.05 to 2.44 GHz |
| ring loads | 8.57 to 8.82 GHz | 2.04 to 2.28 GHz |
| Nfx, Nvi, ring pairs | within 1.3 % | within 3 % |

## Cause

The swing loop held the replica's output at vref with the load's vbn device (slvt, weak inversion) carrying most of the replica current in saturation, and the lvt diode carrying little. A ring side at balance carries half the tail current, so whenever the vbn device could sink more than that, the balanced outputs sat in its triode region and the stage gain fell. The ring's swing then depended on the exponential ratio of the ring's load current to the replica's, so a few millivolts between the two changed it by a large factor. On the nominal die the top of band 7 at ss and band 0 at ff already ran in that state (64 mV and 96 mV of swing at a single output), which is where the range ends were met. A die whose vbn came out a few millivolts high collapsed its swing and ran fast, one whose vbn came out low lost its gain and stopped.

Repeated instances alone (reference 8 and 10 copies, Nfx 16, reference tail 16, amplifier pairs 8, replica loads 10, ring tails 8 and ring loads 4 copies) did not help enough: band 7 at ss still ran from 5.61 to 6.76 GHz with one stopped ring over eight seeds, and band 0 at ff from 2.35 to 4.63 GHz.

## Fix

The swing target is no longer vref. A copy of the replica tail (the same legs and segments, 16 copies of the always-on part) drives a diode of 26 copies of the replica diode's unit, against 18 in the replica, so at the target the replica diode carries 18/26 of the tail current in every band and corner and the vbn device the rest. The vbn device then sinks less than half of a side's current, so the balanced outputs stay where the stage has gain. The swing now grows with the tail current instead of being fixed, from about 0.21 V in band 0 to 0.26 V in band 7 at tt.

With a healthy swing the old ring topped out near 4.7 GHz at ss, because its range had come from the collapsed state. The pair and loads were halved (pairs 2 x 1750 fins a side, loads 8 copies of 18 fins), which brought the range back. The current that the swing target no longer needs from vref leaves vref for I_fix and the pump alone. Rfx went from 250 to 480 ohm, which lowers band 0 at ff and widens every band to about 60 % of tuning, and the band overlap rose to 24 % at ss. The reference, Nfx, the reference tail, both amplifiers' pairs and loads, the replica and the ring's tails and loads are all repeated instances. The I_fix filter is now precharged by shorting Rlp from nfix itself (see the note on the filter precharge), so a release leaves no offset.

Ring testbench on the rebuilt circuits (schematic, nominal die):

| Corner | Band 0 at 0.20 V | Band 7 at 0.50 V | Least overlap |
|---|---|---|---|
| tt | 2.80 GHz | 7.85 GHz | 30.8 % |
| ss | 2.82 GHz | 7.11 GHz | 24.2 % |
| ff | 3.39 GHz | 9.65 GHz | 38.7 % |

Band 7 at ss now holds 6.45 to 7.80 GHz over six seeds. Band 0 at ff still spreads from about 2.1 to 4.9 GHz over the seeds tried, with one stopped ring and some collapsed swings, so the ring mismatch row at ff is not met (its attempts are recorded in "Ring range under mismatch attempts"). The remaining spread at ff comes from the tail current (about 16 % over the seeds at band 0) and from the share of the replica diode against the ring's loads, which at -40 °C moves by about 40 % for 10 mV. A replica whose vbn device is self-biased from its own output, with no amplifier offset in the share, is the next step.

The time step of ring points at ff fell from 2 ps to 1.5 ps, because the faster edges of the rebuilt ring stopped ff runs on "timestep too small" at band0 with 2 ps.
