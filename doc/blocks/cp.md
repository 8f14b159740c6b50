# Charge pump

The pump steers a PMOS UP source and an NMOS DN source between `vctrl` and an idle node. A unity-gain amplifier holds the idle node at `vctrl`, so the sources see the same drain voltage in both positions. A full-size replica of the UP and DN branches is closed by a second amplifier that sets the UP gate (`vbp`) until the replica's middle node sits at `vctrl`, which makes UP equal DN over the control window. Both amplifiers have an NMOS and a PMOS input pair with mirror loads summed at one output, so they work from 0.2 to 0.5 V. The DN gate comes from a current DAC referenced to `vref` across a resistor (see the pump current DAC note). The sources are 42 nm devices built from eight cells each.

| Port | Direction | Function |
|---|---|---|
| up, upb, dn, dnb | in | steering from the PFD |
| vctrl | in/out | control voltage at the loop filter |
| icp0 to icp3 | in | pump current code, icp0 the least significant bit |
| pump_en | in | low turns both sources off |
| pre | in | high turns the pump off and connects `vctrl` to a ladder tap |
| pre_sel0, pre_sel1 | in | tap select (0: 0.20, 1: 0.35, 2 and 3: 0.50 V at 0.70 V) |
| vref | in | 0.25 V reference from the bias block, drives only a gate |
| vdd, vss | supply | |

## Results

From the pump testbench with `vctrl` held by a source. Mismatch is the largest of |UP - DN| over their mean across 0.20 to 0.50 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_code5 | 33.5 | 30.0 | 41.0 |
| icp_ua_code0, icp_ua_code15 | 10.0, 76.4 | 9.2, 64.4 | 12.1, 95.1 |
| updn_mismatch_pct (code 5) | 0.48 | 2.36 | 0.26 |
| updn_mismatch_pct, worst of codes 0, 5, 8, 10 | 1.07 | 4.24 | 0.50 |
| updn_mismatch_pct_worst (code 15) | 1.02 | 11.08 | 0.22 |
| updn_mismatch_sigma_pct (10 seeds, 10 mV) | 17.3 | 13.1 | 20.9 |
| off_current_na (pump_en low) | 6.8 | 82.5 | 0.6 |
| power_uw_code5 (both sources idle) | 92.7 | 78.5 | 121.0 |
| preset_settle_ns (0 V to tap1 within 5 mV) | 4195 | 6363 | 2629 |

At ss the 5 % window holds for codes 0 to 10 only, and the threshold offsets of the sources exceed the budget. Both are described in their own notes.
