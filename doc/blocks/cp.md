# Charge pump

The pump steers a PMOS UP source and an NMOS DN source between `vctrl` and an idle node. A unity-gain amplifier holds the idle node at `vctrl`, so the sources see the same drain voltage in both positions. A full-size replica of the UP and DN branches is closed by a second amplifier that sets the UP gate (`vbp`) until the replica's middle node sits at `vctrl`, which makes UP equal DN over the control window. Both amplifiers have an NMOS and a PMOS input pair, so they work from 0.2 to 0.5 V. In the replica amplifier each pair drives `vbp` through mirrors on both sides, which lets `vbp` reach either rail (see the note on the replica amplifier output range). The DN gate comes from a current DAC referenced to `vref` across a resistor (see the pump current DAC note). The sources are 42 nm devices built from eight cells each.

The enable acts on the source gates only. While the pump runs, 16-fin transmission gates connect `vbp` and `vbn` to the UP and DN source gates. While it is off (pump_en low or pre high), those gates are tied to the rails. The DAC, both bias nodes, the replica and the amplifiers run whenever the supply is up, so an enable edge moves no measurable charge into `vctrl` (see the note on the pump enable).

| Port | Direction | Function |
|---|---|---|
| up, upb, dn, dnb | in | steering from the PFD |
| vctrl | in/out | control voltage at the loop filter |
| vc1 | in/out | C1's node of the loop filter, charged directly by the preset |
| icp0 to icp3 | in | pump current code, icp0 the least significant bit |
| pump_en | in | low turns both sources off at their gates, the bias keeps running |
| pre | in | high turns the pump off and connects `vc1` and `vctrl` to a ladder tap |
| pre_sel0, pre_sel1 | in | tap select (0: 0.20, 1: 0.35, 2 and 3: 0.50 V at 0.70 V) |
| vref | in | 0.25 V reference from the bias block, drives only a gate |
| vdd, vss | supply | |

## Results

From the pump testbench (schematic). The currents are taken with `vctrl` held by a source, and mismatch is the largest of |UP - DN| over their mean across 0.20 to 0.50 V. The enable figures are taken with `vctrl` on the loop filter at 0.35 V and code 5, and give the charge into the filter in the 40 ns after each pump_en edge.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_code5 | 33.5 | 30.0 | 41.0 |
| icp_ua_code0, icp_ua_code15 | 10.0, 76.4 | 9.1, 64.4 | 12.1, 95.1 |
| updn_mismatch_pct (code 5) | 0.18 | 0.88 | 0.09 |
| updn_mismatch_pct_worst (codes 0, 5, 8, 10, 12, 15) | 0.26 | 2.61 | 0.14 |
| updn_mismatch_sigma_pct (10 seeds, 10 mV) | 17.0 | 13.0 | 20.5 |
| off_current_na (pump_en low) | 6.8 | 78.9 | 0.6 |
| power_uw_code5 (both sources idle) | 96.8 | 81.8 | 126.8 |
| preset_settle_ns (0 V to tap1 within 5 mV, direct preset of C1) | 651 | 1053 | 384 |
| enable_charge_fc (pump_en rising, no pulses) | -0.0001 | 0.0048 | -0.0004 |
| disable_charge_fc (pump_en falling, no pulses) | -0.0005 | 0.0006 | -0.0007 |
| enable_pulsed_charge_fc (rising, ten 60 ps pulse pairs) | -0.023 | -0.040 | 0.000 |

The preset figures come from development runs of the pump testbench after C1 got its own preset gate (design note "Pump preset taps and settling"), and the worst mismatch at ss with that gate is 2.80 %. The threshold offsets of the sources exceed the static phase error budget, as described in the note on source mismatch.
