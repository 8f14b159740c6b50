# div2iq top-frequency run at ff with R and C +20 %

At the ff_rc_high crossing (ff devices, 0.735 V, -40 °C, R and C +20 %) the div2iq testbench stopped in its top-frequency transient (`clock_top`) with "Timestep too small" on node `ip` at 139 ps. The rows div2iq_top, div2iq_ring_divide, div2iq_latch_spacing and div2iq_output_spacing got no figure there, although the 6 GHz transient had already run and its waveforms give a latch spacing error of -0.096 deg and an output spacing error of -0.099 deg.

The cause is the one of the design note "d2c top-frequency run at ff with R and C +20 %". The top run shares the converter and its sources with the d2c testbench, its step reaches the 2 ps limit at 8.55 GHz, and the ff devices at -40 °C do not converge on it. With the top step limited to 1 ps the run completes with no ratio error on i or q, and every div2iq row is met at the crossing (figures in that note). The testbench now has the same 1 ps limit.
