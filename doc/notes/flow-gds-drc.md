# KLayout rule deck on the routed logic

The flow's own `make drc` target runs the platform's KLayout deck for ASAP7 on 6_final.gds. It is run outside the flow bench, because it takes 11 minutes on two cores, longer than the rest of the flow. The deck reports its markers by cell, so a marker inside a kit cell or a via master is counted once for each orientation of that cell.

With the flow's present settings the deck reports 76 markers, against 110 before the via and padding settings below.

| Where the markers lie | Rules | Markers |
|---|---|---|
| kit cells DFFASRHQNx1, TIEHIx1, TIELOx1 and AO211x2 | GATE.ACTIVE.S.4, LIG.LISD.S.7, LIG.SDT.S.8, V0.S.1, V1.S.4 | 25 |
| via masters of the router and the power grid | V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 5 |
| routing of fp_ctrl | M1.S.6, M4.S.3, M4.S.4, M4.S.5, V1.S.4 | 46 |

The markers inside the cells come from the cells as the kit draws them. The routing markers belong to rules that the technology LEF does not carry (M4.S.5, for example, is a minimum parallel run of 44 nm on adjacent M4 tracks). The detailed router works from the LEF, so it ends with no violation on the same layout.

## Flow settings

Every run below is the flow bench's own flow on two cores (NUM_CORES = 2) at 35 % utilisation and a placement density of 0.5, with the settings of its row added. The routing markers were counted with the deck's metal and via rules alone, which report the same routing and via markers as the whole deck in 4 minutes. The lowest routing layer is M2 in every run, because the platform already sets MIN_ROUTING_LAYER there.

| Setting | M1.S.2 | M1.S.6 | M4.S.3 / S.4 | M4.S.5 | V1.S.4 | Routing markers | Setup slack, slow / fast (ps) | Hold slack, slow / fast (ps) | Violations | Router passes | Flow run (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| none (before) | 39 | 11 | 0 | 22 | 8 | 80 | 1358.7 / 1541.1 | 28.5 / 19.4 | 0 | 4 | 6.3 |
| placement density 0.4 | 36 | 9 | 0 | 20 | 9 | 74 | 1348.0 / 1539.2 | 32.0 / 19.7 | 0 | 4 | 6.4 |
| one site of padding on each side of a cell | 34 | 8 | 2 | 14 | 10 | 68 | 1351.1 / 1538.5 | 26.2 / 19.1 | 0 | 4 | 6.0 |
| vias inside the M1 pins | 0 | 15 | 0 | 26 | 8 | 49 | 1357.7 / 1540.8 | 29.5 / 19.1 | 0 | 4 | 7.5 |
| vias inside the M1 pins, M4 adjustment 0.6 | 0 | 16 | 6 | 26 | 10 | 58 | 1357.7 / 1540.8 | 29.9 / 19.1 | 0 | 6 | 7.7 |
| vias inside the M1 pins and one site of padding (kept) | 0 | 11 | 2 | 24 | 9 | 46 | 1351.7 / 1538.1 | 27.0 / 19.3 | 0 | 4 | 6.4 |

Violations are the flow bench's figure (the detailed router's violations and the slew, capacitance and fanout violations at both corners). The run time is the wall time of flow/run.sh with both timing sessions, and it moves by about a minute with the load of the machine. The kept settings used 9.6 CPU minutes against 10.1 before.

Every M1.S.2 marker lay where the M1 landing of a router's V1 via stands out of its pin, in 38 of the 39 by 9 nm to the side of an 18 nm pin, which leaves less than 25 nm to the next pin. With the via-in-pin layers set to M1 (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER) the router keeps the V1 vias inside their pins, and M1.S.2 is gone. The padding (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT) moves neighbouring pins apart and takes M1.S.6 back to where it was. The M4 markers are wire ends on adjacent tracks, and no setting tried here removes them. Raising the global router's M4 adjustment from 0.25 to 0.6 added M4.S.3 markers and two router passes.

The lower density and the padding alone took a few markers off every M1 rule, while the M4 and V1 counts moved both ways. The flow has no variable for extra spacing on a metal layer, and the technology LEF was left as the kit ships it.

## Layout fault

With the kept settings the detailed router leaves 583, 44, 4 and 0 violations after its four passes. The layout_router_passes fault stops the router after the third pass, so it still leaves 4 violations in the final layout and fails flow_violations.
