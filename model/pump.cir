fellowphase pump in lock, reference and feedback edges coincident
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 {vdd}

* reference and feedback through their driver resistance
vreference refs 0 pwl($clock)
rref refs ref 200
vfeedback fbs 0 pwl($clock)
rfb fbs fb 200

* pump controls, and vref as the vi block gives it at this corner
vicp0 s_icp0 0 $icp0
vicp1 s_icp1 0 $icp1
vicp2 s_icp2 0 $icp2
vicp3 s_icp3 0 $icp3
ricp0 s_icp0 icp0 1k
ricp1 s_icp1 icp1 1k
ricp2 s_icp2 icp2 1k
ricp3 s_icp3 icp3 1k
ven s_pump_en 0 {vdd}
ren s_pump_en pump_en 1k
vpre s_pre 0 0
rpre s_pre pre 1k
vsel0 s_sel0 0 0
rsel0 s_sel0 pre_sel0 1k
vsel1 s_sel1 0 0
rsel1 s_sel1 pre_sel1 1k
vvref s_vref 0 $vref
rvref s_vref vref 10k

* blocks on transistors, the filter current read through vsense
xpfd ref fb up upb dn dnb pwin vdd 0 pfd
xcp up upb dn dnb pump_out vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp
vsense pump_out vctrl 0
xlpf vctrl vc1 0 lpf
cpwin pwin 0 1f

* time-step guard on the clock edges
nguard ref fb pump_guard
.model pump_guard step_guard fine=$fine coarse=$coarse tau=$tau

* wire loads
cw_ref ref 0 {cwire}
cw_fb fb 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vref vref 0 {cwire}

.ic v(xpfd.qu)=0 v(xpfd.qub)=$vdd_level v(xpfd.qd)=0 v(xpfd.qdb)=$vdd_level
.ic v(vctrl)=$vstart v(vc1)=$vstart
.option method=trap rshunt=1e10
.tran 1p $stop 0 $coarse
.save v(up) v(dn) i(vsense) v(vctrl)
.control
pre_osdi $guard
run
wrdata pump_wave.txt v(up) v(dn) i(vsense) v(vctrl)
echo $done
.endc
.end
