# div2iq bench and the trim cell

With the trim cell as the real load between the divider and the output buffer, the clock bench measured I at 2.006 and 4.131 GHz instead of 2.000 and 4.150 GHz, and after a later revision of the trim cell it reported no toggling at any frequency although i and q divided cleanly. The trim cell's rate bias starts from zero under `uic`, its output does not toggle for 3 to 5 ns, and its edge delay drifts for about 2 ns more, which the measurement window still contained. Over five seeds the trim cell also added about 14° rms to the I/Q spacing at the buffer outputs, which swamped the share of the divider path.

The clock bench now uses a stand-in for the trim cell: its input inverter (8 and 6 fins) and its output inverter (4 and 4 fins) with 4 fF between them, without mismatch. The I/Q spacing is printed both at the divider outputs (i and q) and at the buffer outputs (clk_i and clk_q). The trim cell's own settling and delay spread are left to its bench.
