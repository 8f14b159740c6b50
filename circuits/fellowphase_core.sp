.subckt fellowphase_core ref en band0 band1 band2 icp0 icp1 icp2 icp3 div_sel0 div_sel1
+ pre pre_sel0 pre_sel1 pump_en bias_fast
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cmp_clk chop clk_i clk_q fb pwin dcmp_i dcmp_q vctrl vdd vss

* phase detector and pump
xpfd ref fb up upb dn dnb pwin vdd vss pfd
xcp up upb dn dnb vctrl vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd vss cp
xlpf vctrl vc1 vss lpf

* bias and ring
xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd vss vi
xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd vss ring

* clock path
xd2c op on ck ckb vdd vss d2c
xdiv2 ck ckb i q vdd vss div2iq
xdivn i en div_sel0 div_sel1 fb vdd vss divn
* a copy of the feedback divider on q, held in reset, so i and q carry the same clock input load
xdivq q vss vss vss fb_q vdd vss divn
xtrimi i trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 ti vdd vss trim
xtrimq q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 tq vdd vss trim
xbufi ti clk_i clk_ib vdd vss outbuf
xbufq tq clk_q clk_qb vdd vss outbuf

* duty detectors
xdeti clk_i clk_ib cmp_clk chop dcmp_i vdd vss dutydet
xdetq clk_q clk_qb cmp_clk chop dcmp_q vdd vss dutydet

* wire loads
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vref vref vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_vtd vtd vss {cwire}
Cw_vtg vtg vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbl vbl vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_i i vss {cwire}
Cw_q q vss {cwire}
Cw_ti ti vss {cwire}
Cw_tq tq vss {cwire}
Cw_clk_i clk_i vss {cwire}
Cw_clk_q clk_q vss {cwire}
Cw_clk_ib clk_ib vss {cwire}
Cw_clk_qb clk_qb vss {cwire}
Cw_fb fb vss {cwire}
Cw_fb_q fb_q vss {cwire}
Cw_pwin pwin vss {cwire}
Cw_dcmp_i dcmp_i vss {cwire}
Cw_dcmp_q dcmp_q vss {cwire}
Cw_ref ref vss {cwire}
.ends
