supply pushing at the mode 2 point
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 $supply
* the divider latches have no DC operating point at ff, so they power up after time zero and then follow vdd
vdiv vdd_div 0 $divider_supply

* static inputs, logic high taken from the same supply
$bands
ren vdd en 300
rfast bias_fast 0 300
vctl ctlsrc 0 $vctrl
rctl ctlsrc vctrl 1k

* bias and ring
Xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
Xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 ring

* clock path as the ring's load
Xd2c op on ck ckb vdd 0 d2c
Xdiv2 ck ckb i q vdd_div 0 div2iq
* the feedback divider on i is replaced by its clock input, the same copy the core puts on q
Nidp idummy i vdd_div vdd_div pmos_lvt l=21n nfin=5
Nidn idummy i 0 0 nmos_lvt l=21n nfin=4
cidummy idummy 0 1f
Nqdp qdummy q vdd_div vdd_div pmos_lvt l=21n nfin=5
Nqdn qdummy q 0 0 nmos_lvt l=21n nfin=4
cqdummy qdummy 0 1f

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
Cw_idummy idummy 0 {cwire}
Cw_qdummy qdummy 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_en en 0 {cwire}
Cw_bias_fast bias_fast 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

.ic v(op)=$kick
* trap stops on "timestep too small" at ff with the dividers of the core, gear runs
.option method=gear rshunt=1e10
.tran 1p ${stop}n 0 ${max_step}p
.save v(op) v(on)
.control
run
wrdata $data v(op) v(on)
echo $done
.endc
.end
