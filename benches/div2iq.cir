clock path at $ghz GHz
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 pwl(0 0 50p {vdd})

* ring outputs behind the ring's source resistance
vip ip_src 0 sin($common $amplitude $frequency 0 0 0)
vin in_src 0 sin($common $amplitude $frequency 0 0 180)
rip ip_src ip $source_ohms
rin in_src in $source_ohms

* converter and divide-by-2
xd2c ip in ck ckb vdd 0 d2c
xdiv ck ckb i q vdd 0 div2iq

* feedback divider by 12 on i, its copy held in reset on q
xdivn i en low high fb vdd 0 divn
xdivq q 0 0 0 fb_q vdd 0 divn
xfbload 0 vdd fb fb_load INVx1_ASAP7_75t_R
ren vdd en 1k
rlow low 0 1k
rhigh vdd high 1k

* trim cells at mid code
xtrimi i low low low low low high ti vdd 0 trim
xtrimq q low low low low low high tq vdd 0 trim

* output buffers with the clock tree input and the duty detector averages
xbufi ti clk_i clk_ib vdd 0 outbuf
xbufq tq clk_q clk_qb vdd 0 outbuf
xtreei 0 vdd clk_i tree_i BUFx12f_ASAP7_75t_R
xtreeq 0 vdd clk_q tree_q BUFx12f_ASAP7_75t_R
cclk_i clk_i 0 {5f*cscale}
cclk_q clk_q 0 {5f*cscale}
ctree_i tree_i 0 {5f*cscale}
ctree_q tree_q 0 {5f*cscale}
raverage_i clk_i average_i {18k*rscale}
raverage_ib clk_ib average_ib {18k*rscale}
raverage_q clk_q average_q {18k*rscale}
raverage_qb clk_qb average_qb {18k*rscale}
caverage_i average_i 0 {1p*cscale}
caverage_ib average_ib 0 {1p*cscale}
caverage_q average_q 0 {1p*cscale}
caverage_qb average_qb 0 {1p*cscale}

* wire loads
cw_ip ip 0 {cwire}
cw_in in 0 {cwire}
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

.option method=trap
.tran 0.5p $stop 0 $max_step uic
.save v(ck) v(i) v(q) v(clk_i) v(clk_q) v(clk_ib)
.control
run
wrdata $data v(ck) v(i) v(q) v(clk_i) v(clk_q) v(clk_ib)
echo $done
.endc
.end
