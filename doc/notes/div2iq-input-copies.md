# Divide-by-2 data input copies

With the feedback divider buffered and its copy on q, I still lagged Q at every corner, by 0.16° (tt), 0.18° (ss) and 0.17° (ff) at the latch outputs and by 0.28°, 0.33° and 0.26° after the trim cells and output buffers (div2iq testbench at 6 GHz, schematic, no mismatch). The error followed the load on i and q: with no divider on either output it was -0.41° at the latches and -0.63° at the outputs at ss. The rising edge of i was also about 5 % slower than that of q.

The slave's data input on y_m and the master's on back are clocked latch stages, whose drains barely move while their gates switch. The dummies that balanced them on y_s and on dummy were plain inverters, whose drains swing from rail to rail, so y_s carried more Miller load than y_m, and the slave's output stage had a slower input edge than the master's.

Each dummy is now a copy of the stage it stands in for (precharge device, four clocked feet and four data feet), clocked by the opposite phase, so its drains move as the original's do. Then ck and ckb each carry four more fins of clocked feet. The spacing error became -0.014° (tt), -0.008° (ss) and -0.034° (ff) at the latches and 0.052°, 0.071° and 0.040° at the outputs (development runs of the same testbench).
