# Frequency spread between ss and ff

Ring frequency is not proportional to tail current. With the vbn device near threshold in the low bands the falling edge slows, so frequency rises faster than current there (at tt, band 0 tunes 57 % for a 35 % rise in ring supply current) and slower than current in the top bands (band 7 tunes 24 % for the same 35 %). The same setting runs 1.9 times faster at ff than at ss: 1.42 from I_fix (the resistor spread and the cold PTAT reference) and 1.34 from the devices. The ring testbench gives the figures below, and band 0 at vctrl 0.20 V misses the 4.0 GHz ring frequency (2.0 GHz I/Q) at ff.

| Corner | iq_min_ghz | iq_max_ghz | overlap_pct | kvco_ghz_per_v | band6g | vlock6g_v |
|---|---|---|---|---|---|---|
| tt | 1.420 | 4.648 | 14.2 | 6.15 | 3 | 0.394 |
| ss | 1.284 | 3.460 | 10.8 | 4.04 | 6 | 0.390 |
| ff | 2.437 | 6.153 | 14.1 | 7.49 | 0 | 0.362 |

Covering 4 to 6 GHz at both ends needs the ss top over the ff bottom to reach 1.5, and it is 1.42 now. Shifting every current does not help, because the ss top (6.92 GHz) would fall below 6 GHz first. The span has to grow, either through a wider I_vi range (which also raises Kvco) or through a load that keeps vbn further above threshold in the low bands, and the corner spread of I_fix has to fall. This is open.
