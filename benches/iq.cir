I/Q spacing from the ring: band $band, vctrl $vctrl
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
vdd vdd 0 {vdd}
* the divider latches have no DC operating point at ff, so the path after d2c powers up after time zero
vdiv vdd_div 0 pwl(0 0 $ramp {vdd})

* static inputs
vband0 bandsrc0 0 {$bit0*vdd}
rband0 bandsrc0 band0 300
vband1 bandsrc1 0 {$bit1*vdd}
rband1 bandsrc1 band1 300
vband2 bandsrc2 0 {$bit2*vdd}
rband2 bandsrc2 band2 300
ven ensrc 0 {vdd}
ren ensrc en 300
vfast fastsrc 0 0
rfast fastsrc bias_fast 300
vctl ctlsrc 0 $vctrl
rctl ctlsrc vctrl 1k
rsel0 sel0 0 1k
rsel1 vdd_div sel1 1k
rhigh vdd_div high 1k
rlow low 0 1k

* bias and ring
xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 ring

* clock path as the core wires it
xd2c op on ck ckb vdd 0 d2c
xdiv2 ck ckb i q vdd_div 0 div2iq
xdivn i en sel0 sel1 fb vdd_div 0 divn
xdivq q 0 0 0 fb_q vdd_div 0 divn
xfbload 0 vdd_div fb fb_load INVx1_ASAP7_75t_R
xtrimi i low low low low low high ti vdd_div 0 trim
xtrimq q low low low low low high tq vdd_div 0 trim
xbufi ti clk_i clk_ib vdd_div 0 outbuf
xbufq tq clk_q clk_qb vdd_div 0 outbuf

* clock tree inputs
xtreei 0 vdd_div clk_i tree_i BUFx12f_ASAP7_75t_R
xtreeq 0 vdd_div clk_q tree_q BUFx12f_ASAP7_75t_R
cclk_i clk_i 0 {5f*cscale}
cclk_q clk_q 0 {5f*cscale}
ctree_i tree_i 0 {5f*cscale}
ctree_q tree_q 0 {5f*cscale}

* duty detector averages
* the idle comparators sit behind the averages and set no clock edge, so they are left out. They held
* the last offsets drawn in the deck, which keeps every draw above unchanged.
rdet1_i clk_i pole1_i {18k*rscale}
cdet1_i pole1_i 0 {1p*cscale}
rdet2_i pole1_i pole2_i {180k*rscale}
cdet2_i pole2_i 0 {100f*cscale}
rdet1_ib clk_ib pole1_ib {18k*rscale}
cdet1_ib pole1_ib 0 {1p*cscale}
rdet2_ib pole1_ib pole2_ib {180k*rscale}
cdet2_ib pole2_ib 0 {100f*cscale}
rdet1_q clk_q pole1_q {18k*rscale}
cdet1_q pole1_q 0 {1p*cscale}
rdet2_q pole1_q pole2_q {180k*rscale}
cdet2_q pole2_q 0 {100f*cscale}
rdet1_qb clk_qb pole1_qb {18k*rscale}
cdet1_qb pole1_qb 0 {1p*cscale}
rdet2_qb pole1_qb pole2_qb {180k*rscale}
cdet2_qb pole2_qb 0 {100f*cscale}

* wire loads
cw_op op 0 {cwire}
cw_on on 0 {cwire}
cw_vrep vrep 0 {cwire}
cw_vtd vtd 0 {cwire}
cw_vtg vtg 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vbl vbl 0 {cwire}
cw_vref vref 0 {cwire}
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
cw_pole1_i pole1_i 0 {cwire}
cw_pole2_i pole2_i 0 {cwire}
cw_pole1_ib pole1_ib 0 {cwire}
cw_pole2_ib pole2_ib 0 {cwire}
cw_pole1_q pole1_q 0 {cwire}
cw_pole2_q pole2_q 0 {cwire}
cw_pole1_qb pole1_qb 0 {cwire}
cw_pole2_qb pole2_qb 0 {cwire}
cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_en en 0 {cwire}
cw_bias_fast bias_fast 0 {cwire}
cw_vctrl vctrl 0 {cwire}

* a short pull on op starts the ring from its own operating point
ikick op 0 pwl(0 0 2p $kick 12p $kick 14p 0)

.option method=gear rshunt=1e10 $dc_options
.save v(op) v(on) v(ck) v(ckb) v(i) v(q) v(ti) v(tq) v(clk_i) v(clk_q)
.control
tran 1p $stop 0 $max_step
wrdata $data v(op) v(on) v(ck) v(ckb) v(i) v(q) v(ti) v(tq) v(clk_i) v(clk_q)
echo $done
.endc
.end
