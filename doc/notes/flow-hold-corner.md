# Hold of the logic's input paths at the slow corner

The bus inputs and rst_n reach their first flops with an input delay of at least 100 ps after the ideal reference edge. The reference itself reaches those flops through the clock tree 121 to 161 ps after the edge at the slow corner, and 67 to 89 ps after it at the fast corner. The input delay does not scale with the corner, so the hold checks of the input paths are tighter at the slow corner than at the fast one. Between flops it is the other way round.

The flow repairs hold at both corners in one session with a margin of 20 ps. The routed logic then keeps 28.5 ps of hold slack at the slow corner and 19.4 ps at the fast corner, each judged with one corner loaded.

The runs below, made on a copy of the flow with a weaker hold repair, show how far the two corners part. They are development runs of the flow bench.

| Hold margin of the flow's repair | Worst hold slack, fast | Worst hold slack, slow |
|---|---|---|
| 20 ps | 19.4 ps | 28.5 ps |
| -20 ps | 1.0 ps (fbcount.second[3]) | -9.5 ps (regs.trim_start_q[3]) |
| none, repair skipped | -3.8 ps (removal of rst_n at reset_chain) | not measured |

A layout that misses hold on its input paths at the slow corner could therefore still meet a fast-corner check. The flow bench times setup and hold in both sessions, and its setup_slack_ns and hold_slack_ns are the worse of the two corners, so the flow_setup_slack and flow_hold_slack rows judge both. The figures of each corner are printed beside them (setup_slack_slow_ns, hold_slack_fast_ns and so on).
