# d2c top-frequency run at ff with R and C +20 %

At the ff_rc_high crossing (ff devices, 0.735 V, -40 °C, R and C +20 %) the d2c testbench stopped in its top-frequency transient with "Timestep too small" on node `ip` at 139 ps, just after the supply ramp. The rows d2c_top, d2c_ring_divide and d2c_offset got no figure there.

The top transient runs at 1.1 times the ring frequency of band 7 at vctrl 0.50 V, measured at the corner, and its maximum step follows that frequency (50 points a cycle) up to 2 ps. At the ff corner the ring reaches 9.64 GHz, so the step is 1.9 ps. With R and C at +20 % the ring reaches only 7.77 GHz, the test runs at 8.55 GHz and the step sits at the 2 ps limit, which the converter's fast edges at -40 °C do not converge on. ss_cold runs at 2 ps too and solves, so it is the ff devices at -40 °C that need the finer step.

The circuit is not at fault. The same deck fails in the same way with rscale or cscale set back to 0.8, with gear integration and with a 10 GΩ shunt on every node, and it completes with a 1 ps maximum step. The d2c and div2iq testbenches were run at the crossing in a copy of the working tree at acb7573 with the top step limited to 1 ps in both (schematic):

| Row | Figure | Limit |
|---|---|---|
| d2c_top | 0 | at most 0 |
| d2c_ring_divide | 0 | at most 0 |
| d2c_offset | 3.393 mV | at most 5 mV |
| div2iq_top | 0 | at most 0 |
| div2iq_ring_divide | 0 | at most 0 |
| div2iq_latch_spacing | -0.096 deg | -0.3 to 0.3 deg |
| div2iq_output_spacing | -0.099 deg | -0.3 to 0.3 deg |

Both testbenches now limit the top step to 1 ps (`top_step`). The two testbenches then took 59 and 57 CPU s at the crossing. At tt and ss the top step also falls from 2 to 1 ps.
