fellowphase settling run, transistor pfd, pump and filter with the fitted oscillator and dividers
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 {vdd}

* reference through its driver resistance
vreference refs 0 pwl($reference)
rref refs ref 200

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

* blocks on transistors
xpfd ref fb up upb dn dnb pwin vdd 0 pfd
xcp up upb dn dnb vctrl vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp
xlpf vctrl vc1 0 lpf
cpwin pwin 0 1f

* bias loop lags of the fitted oscillator, sensing vctrl without loading it
elag lag_in 0 vctrl 0 1
rslow lag_in slow $slow_r
cslow slow 0 $lag_c
rfast lag_in fast $fast_r
cfast fast 0 $lag_c
rhold lag_in hold $hold_r
chold hold 0 $lag_c
btune vtune 0 v = $gain * ($share * v(slow) + $rest * v(fast)) + $hold_share * v(hold)

* fitted oscillator from vtune, the v-i converter included
noscillator vtune outi outq phase fitted_vco
.model fitted_vco fellowphase_vco f0=$f0 v0=$v0 kvco=$kvco kvco2=$kvco2 vmid=0.35 amplitude=0.35
aclock [outi] [clock_i] clock_bridge
.model clock_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=$bridge_delay fall_delay=$bridge_delay)

* fitted dividers, the divide by two folded into the oscillator's I output
adivider clock_i fb_d feedback_divider
.model feedback_divider d_fdiv(div_factor=$divide high_cycles=$high_cycles i_count=$first_count
+ rise_delay=$divider_delay fall_delay=$divider_delay)
afb [fb_d] [fbs] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high=$vdd_level out_undef=0 t_rise=$edge t_fall=$edge)
rfb fbs fb 200

* time-step guard on the reference and feedback edges
nguard ref fb step_guard
.model step_guard step_guard fine=$fine middle=$fine coarse=$coarse tau=$tau threshold=$threshold

* wire loads
cw_ref ref 0 {cwire}
cw_fb fb 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vref vref 0 {cwire}

* the flip-flops start reset, as after the sequencer's preset, so the pump holds vctrl until the first edges
.ic v(xpfd.qu)=0 v(xpfd.qub)=$vdd_level v(xpfd.qd)=0 v(xpfd.qdb)=$vdd_level
.ic v(vctrl)=$vstart v(vc1)=$vstart v(phase)=$phase_start
.option method=trap rshunt=1e10
.tran $print_step $stop 0 $coarse
.save v(ref) v(fb) v(vctrl) v(vc1) v(pwin)
.control
run
wrdata settle_wave.txt v(ref) v(fb) v(vctrl) v(vc1) v(pwin)
rusage all
echo $done
.endc
.end
