# KLayout rule deck on the routed logic

The flow's own `make drc` target runs the platform's KLayout deck for ASAP7 on 6_final.gds. On the routed logic at 35 % utilisation it reported 110 markers and took 10.1 minutes on one core of a busy machine. The first run at 50 % utilisation reported 121 markers in 6.4 minutes. Either time is longer than the rest of the flow.

| Where the markers lie | Rules | Markers |
|---|---|---|
| kit cells DFFASRHQNx1, TIEHIx1, TIELOx1 and AO211x2, counted once per cell | GATE.ACTIVE.S.4, LIG.LISD.S.7, LIG.SDT.S.8, V0.S.1, V1.S.4 | 25 |
| via masters of the router and the power grid | V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 5 |
| routing of fp_ctrl | M1.S.2, M1.S.6, M4.S.5, V1.S.4 | 80 |

The markers inside the cells come from the cells as the kit draws them. The routing markers belong to rules that the technology LEF does not carry (M4.S.5, for example, is a minimum parallel run of 44 nm on adjacent M4 tracks). The detailed router works from the LEF, so it ended with no violation on the same layout.

The violations figure of the flow bench counts the detailed router's violations and the slew, capacitance and fanout violations at both corners. The bench does not run the deck.
