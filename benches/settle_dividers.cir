fellowphase divider delays for the settling run
.include $header
.include $netlist
.param vtmm=0
* the dynamic latches have no operating point at ff, so the dividers power up from a supply ramp
vdd vdd 0 pwl(0 0 $ramp {vdd})

* ring clock after the converters, through a driver resistance
vck cks 0 pulse(0 {vdd} $ck_delay $edge $edge $ck_high $ck_period)
vckb ckbs 0 pulse({vdd} 0 $ck_delay $edge $edge $ck_high $ck_period)
rck cks ck 200
rckb ckbs ckb 200

* dividers with the loads of the core, trim at mid code
xdiv2 ck ckb i q vdd 0 div2iq
xdivn i en sel0 sel1 fb vdd 0 divn
xdivq q 0 0 0 fb_q vdd 0 divn
xtrimi i low low low low low high ti vdd 0 trim
xtrimq q low low low low low high tq vdd 0 trim
ven ens 0 {vdd}
ren ens en 1k
vsel0 sel0s 0 0
rsel0 sel0s sel0 1k
vsel1 sel1s 0 {vdd}
rsel1 sel1s sel1 1k
vlow lows 0 0
rlow lows low 1k
vhigh highs 0 {vdd}
rhigh highs high 1k
cfb fb 0 1f
cti ti 0 1f
ctq tq 0 1f

* wire loads
cw_ck ck 0 {cwire}
cw_ckb ckb 0 {cwire}
cw_i i 0 {cwire}
cw_q q 0 {cwire}
cw_fb fb 0 {cwire}
cw_ti ti 0 {cwire}
cw_tq tq 0 {cwire}

.option method=trap rshunt=1e10
.tran 1p $stop 0 $max_step uic
.save v(ck) v(i) v(fb)
.control
run
wrdata dividers_wave.txt v(ck) v(i) v(fb)
echo $done
.endc
.end
