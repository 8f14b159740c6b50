ring point: band $band, vctrl $vctrl
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
vdd vdd 0 {vdd}
vring vdd vdd_ring 0
vbias vdd vdd_bias 0
* the divider latches have no DC operating point at ff, so they get their own supply and power up after time zero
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
vsel0 sel0src 0 0
rsel0 sel0src sel0 1k
vsel1 sel1src 0 {vdd}
rsel1 sel1src sel1 1k

* bias and ring
Xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd_bias 0 vi
Xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd_ring 0 ring

* clock path
Xd2c op on ck ckb vdd 0 d2c
Xdiv2 ck ckb i q vdd_div 0 div2iq
Xdivn i en sel0 sel1 fb vdd_div 0 divn
cfb fb 0 1f

* copy of the divider clock buffer on q, as the core's held divider copy loads it
Nqb1p qclkb q vdd_div vdd_div pmos_lvt l=21n nfin=2
Nqb1n qclkb q 0 0 nmos_lvt l=21n nfin=2
Nqb2p qclkd qclkb vdd_div vdd_div pmos_lvt l=21n nfin=6
Nqb2n qclkd qclkb 0 0 nmos_lvt l=21n nfin=4

* wire load
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vrep vrep 0 {cwire}
Cw_vtd vtd 0 {cwire}
Cw_vtg vtg 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_i i 0 {cwire}
Cw_q q 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_qclkb qclkb 0 {cwire}
Cw_qclkd qclkd 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_en en 0 {cwire}
Cw_bias_fast bias_fast 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_sel0 sel0 0 {cwire}
Cw_sel1 sel1 0 {cwire}

.ic v(op)=$kick
.option method=gear rshunt=1e10
.tran 1p $stop 0 $max_step
.save v(op) v(on) v(i) v(q) i(vring) i(vbias) v(vbn) v(vbp) v(vref)
.control
run
wrdata $data v(op) v(on) v(i) v(q)
meas tran iring avg i(vring) from=$settle to=$stop
meas tran ibias avg i(vbias) from=$settle to=$stop
meas tran vbnavg avg v(vbn) from=$settle to=$stop
meas tran vbpavg avg v(vbp) from=$settle to=$stop
meas tran vrefavg avg v(vref) from=$settle to=$stop
echo $done
.endc
.end
