fellowphase core, bias operating point at the lock voltage
.include $header
.include $netlist
.param vtmm=0
* trap stops on "timestep too small" at ff with the dividers of the core, gear runs
.option method=gear rshunt=1e10
vdd vdd 0 {vdd}

* static inputs through their drivers
vband0 s_band0 0 $band0
rband0 s_band0 band0 1k
vband1 s_band1 0 $band1
rband1 s_band1 band1 1k
vband2 s_band2 0 $band2
rband2 s_band2 band2 1k
vicp0 s_icp0 0 $icp0
ricp0 s_icp0 icp0 1k
vicp1 s_icp1 0 $icp1
ricp1 s_icp1 icp1 1k
vicp2 s_icp2 0 $icp2
ricp2 s_icp2 icp2 1k
vicp3 s_icp3 0 $icp3
ricp3 s_icp3 icp3 1k
ven s_en 0 {vdd}
ren s_en en 1k
vpump s_pump_en 0 {vdd}
rpump s_pump_en pump_en 1k
vfast s_bias_fast 0 0
rfast s_bias_fast bias_fast 1k
vpre s_pre 0 0
rpre s_pre pre 1k
vsel0 s_pre_sel0 0 0
rsel0 s_pre_sel0 pre_sel0 1k
vsel1 s_pre_sel1 0 0
rsel1 s_pre_sel1 pre_sel1 1k

* pump switches idle, as with the pfd reset
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* bias, ring, converter, pump and filter, wired and named as in the core
xcp up upb dn dnb vctrl vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp
xlpf vctrl vc1 0 lpf
xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 ring
xd2c op on ck ckb vdd 0 d2c
cw_vctrl vctrl 0 {cwire}
cw_vref vref 0 {cwire}
cw_vrep vrep 0 {cwire}
cw_vtd vtd 0 {cwire}
cw_vtg vtg 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vbl vbl 0 {cwire}
cw_op op 0 {cwire}
cw_on on 0 {cwire}
cw_ck ck 0 {cwire}
cw_ckb ckb 0 {cwire}

* a plain operating point ignores .ic, so sources hold the lock voltage and the ring's kick
vhold vctrl 0 $vlock
vkick op 0 $kick
.control
op
print all
echo $done
.endc
.end
