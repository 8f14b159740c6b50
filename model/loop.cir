fellowphase behavioural loop, fitted at the corner

* reference edges from a file, so they are exact whatever the time step
areference [ref_d] reference_source
.model reference_source d_source(input_file="$reference_file")

* oscillator from vtune, the v-i converter included
noscillator vtune outi outq phase quadrature_vco
.model quadrature_vco fellowphase_vco f0=$f0 v0=$v0 kvco=$kvco kvco2=$kvco2 vmid=0.35 amplitude=0.35
aclock_bridge [outi] [clock_i] clock_bridge
.model clock_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=$bridge_delay fall_delay=$bridge_delay)

* feedback divider from I, its delay less the bridge's
adivider clock_i fb_d feedback_divider
.model feedback_divider d_fdiv(div_factor=$divide high_cycles=$high_cycles i_count=$first_count
+ rise_delay=$divider_delay fall_delay=$divider_delay)

* three-state pfd, the and delay sets the measured reset pulse
aone one logic_one
.model logic_one d_pullup(load=0)
aup_latch one ref_d NULL pfd_reset up up_b pfd_latch
adn_latch one fb_d NULL pfd_reset dn dn_b pfd_latch
.model pfd_latch d_dff(clk_delay=$latch_delay set_delay=$latch_delay reset_delay=$latch_delay
+ rise_delay=$latch_delay fall_delay=$latch_delay ic=0)
areset_gate [up dn] pfd_reset reset_gate
.model reset_gate d_and(rise_delay=$and_delay fall_delay=$latch_delay)

* pump at its measured up and dn currents
apump_bridge [up dn] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=$pump_edge t_fall=$pump_edge)
gup 0 vctrl up_a 0 $icp_up
gdn vctrl 0 dn_a 0 $icp_dn

* loop filter
c3 vctrl 0 $c3
r2 vctrl vc1 $r2
c1 vc1 0 $c1

* bias loop, two lags fitted to the vi step and the load-bias hold
epole pole_in 0 vctrl 0 1
rslow pole_in slow $slow_r
cslow slow 0 $pole_c
rfast pole_in fast $fast_r
cfast fast 0 $pole_c
rhold pole_in hold $hold_r
chold hold 0 $pole_c
btune vtune 0 v = $gain * ($share * v(slow) + $rest * v(fast)) + $hold_share * v(hold)

* the phase integrator has no operating point, so the run starts from uic
.ic v(vctrl)=$vctrl_start v(vc1)=$vc1_start v(vtune)=$vctrl_start v(pole_in)=$vctrl_start
+ v(slow)=$vctrl_start v(fast)=$vctrl_start v(hold)=$vctrl_start v(phase)=$phase_start
.options interp
.save v(vctrl) v(vc1) v(vtune)

.control
pre_osdi $oscillator
tran $output_step $stop 0 $max_step uic
eprint ref_d fb_d > $edges_file
wrdata $wave_file v(vctrl) v(vc1) v(vtune)
echo $done
quit
.endc

.end
