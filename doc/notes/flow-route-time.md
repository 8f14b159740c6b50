# Detailed routing time of the logic

The flow bench places and routes `fp_ctrl` with the kit's stock flow on two cores. The first complete run used a core utilisation of 50 % and a placement density of 0.65. The detailed router needed a last pass over stubborn tiles before it reached no violation, and it took most of the run.

At 35 % and 0.5 the cells fill 39 % of the core. The first pass leaves about as many violations as before, most of them on M2, but the sparser rows let the router clear them in three more passes (66, 27 and 0 left). The whole run, the two timing sessions included, takes 10 to 11 CPU minutes.

| Utilisation, placement density | Die | Violations after the first pass | Passes | Detailed routing | Flow run, wall |
|---|---|---|---|---|---|
| 50 %, 0.65 | 29.4 µm square | 670 | 6 | 6.4 min | 9.5 min |
| 35 %, 0.5 | 34.4 µm square | 771 | 4 | 4.0 min | 7.2 min |
