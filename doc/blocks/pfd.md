# PFD

The PFD is a three-state detector of two resettable flip-flops with their D inputs tied high. Each flip-flop is a static master and slave of complex gates, 18 transistors a side. When both outputs are high, a NAND and a chain of five inverters clear both flip-flops, which gives UP and DN pulses of 44 to 77 ps at zero phase error over the corners and no dead zone. UP is taken from the flip-flop output through two inverters and UPB through a pass gate and one inverter (DN and DNB alike), with a small cross-coupled pair at the outputs, so the complementary edges line up within 2.3 ps.

A late feedback clock is detected by sampling the UP flip-flop on the reference clock delayed by about 245 ps (tt). An early feedback clock is detected by sampling DN, delayed by about 135 ps, on the reference clock itself. `pwin` is the OR of the two samplers and is high when the last reference edge saw more than about 150 ps of error on either side. All delays are loaded inverter chains, 170 transistors in all.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock |
| fb | in | feedback clock |
| up, upb | out | UP pulse and its complement, to the pump switches |
| dn, dnb | out | DN pulse and its complement, to the pump switches |
| pwin | out | phase error outside the lock window at the last reference edge |
| vdd, vss | supply | |

`pwin` changes between 22 ps (ff) and 358 ps (ss) after a rising edge of `ref`. Logic that reads it on the falling edge of `ref` has at least 1.6 ns of margin on either side, while logic on the rising edge has only the 22 ps as hold margin.

## Results

From the PFD testbench, with the pump (code 5) as load and `vctrl` held at 0.35 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_ps (UP and DN width at zero error) | 56.7 | 76.1 | 44.5 |
| pwin_fails (0, ±100, ±250, ±1000 ps) | 0 | 0 | 0 |
| updn_slope_near_zero (±5 ps) | 1.02 | 1.02 | 1.02 |
| charge_slope_ratio_near_zero | 1.005 | 0.994 | 1.009 |
| charge_offset_ps | -1.8 | -2.2 | -1.4 |
| upb_skew_ps, dnb_skew_ps | 1.6, 1.0 | 2.3, 1.5 | 1.5, 0.7 |
