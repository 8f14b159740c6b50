duty of I and Q against the trim codes
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
* the dynamic latches have no operating point, so the path powers up from a supply ramp
vdd vdd 0 pwl(0 0 50p {vdd})

* duty detectors first, so that the decision deck draws the same offsets for them, comparator idle
xdeti clk_i clk_ib cmp_clk chop dcmp_i vdd 0 dutydet
xdetq clk_q clk_qb cmp_clk chop dcmp_q vdd 0 dutydet
rcmp_clk cmp_clk 0 1k
rchop chop 0 1k
cdcmp_i dcmp_i 0 1f
cdcmp_q dcmp_q 0 1f

* ring clock after the converters, through a driver resistance
vck cks 0 pulse(0 {vdd} $ck_delay $edge $edge $ck_high $ck_period)
vckb ckbs 0 pulse({vdd} 0 $ck_delay $edge $edge $ck_high $ck_period)
rck cks ck 200
rckb ckbs ckb 200

* dividers with the loads of the core, the copy on q held in reset
xdiv2 ck ckb i q vdd 0 div2iq
xdivn i en sel0 sel1 fb vdd 0 divn
xdivq q 0 0 0 fb_q vdd 0 divn
ren vdd en 1k
rsel0 sel0 0 1k
rsel1 vdd sel1 1k
cfb fb 0 1f

* trim codes
$codes
xtrimi i ci0 ci1 ci2 ci3 ci4 ci5 ti vdd 0 trim
xtrimq q cq0 cq1 cq2 cq3 cq4 cq5 tq vdd 0 trim

* output buffers, each output with the clock tree input and 5 fF
xbufi ti clk_i clk_ib vdd 0 outbuf
xbufq tq clk_q clk_qb vdd 0 outbuf
xtreei 0 vdd clk_i tree_i BUFx12f_ASAP7_75t_R
xtreeq 0 vdd clk_q tree_q BUFx12f_ASAP7_75t_R
cclk_i clk_i 0 {5f*cscale}
cclk_q clk_q 0 {5f*cscale}
ctree_i tree_i 0 {5f*cscale}
ctree_q tree_q 0 {5f*cscale}

* wire loads
cw_ck ck 0 {cwire}
cw_ckb ckb 0 {cwire}
cw_i i 0 {cwire}
cw_q q 0 {cwire}
cw_fb fb 0 {cwire}
cw_fb_q fb_q 0 {cwire}
cw_ti ti 0 {cwire}
cw_tq tq 0 {cwire}
cw_clk_i clk_i 0 {cwire}
cw_clk_q clk_q 0 {cwire}
cw_clk_ib clk_ib 0 {cwire}
cw_clk_qb clk_qb 0 {cwire}

* averages start settled, as after many cycles
.ic v(xdeti.a1p)=$average v(xdeti.a2p)=$average v(xdeti.a1n)=$average v(xdeti.a2n)=$average
+ v(xdetq.a1p)=$average v(xdetq.a2p)=$average v(xdetq.a1n)=$average v(xdetq.a2n)=$average
.option method=trap klu
.tran 0.5p $stop 0 $max_step uic
.save v(i) v(q) v(clk_i) v(clk_ib) v(clk_q) v(clk_qb)
.control
$run
$draws
wrdata $data v(i) v(q) v(clk_i) v(clk_ib) v(clk_q) v(clk_qb)
echo $done
.endc
.end
