* fellowphase behavioural loop

.param icp=$icp r2=$r2 c1=$c1 c3=$c3
.param rpole=1k cpole={1/(2*3.14159265358979*rpole*$bias_pole)}

* reference
vref ref 0 pwl($reference)
areference_bridge [ref] [ref_d] reference_bridge
.model reference_bridge adc_bridge(in_low=$threshold in_high=$threshold rise_delay=1p fall_delay=1p)

* oscillator
noscillator vtune outi outq phase quadrature_vco
.model quadrature_vco fellowphase_vco f0=$f0 v0=$v0 kvco=$kvco vmid=0.35 amplitude=0.35
aclock_bridge [outi] [clock_i] clock_bridge
.model clock_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* feedback divider from I
adivider clock_i fb_d feedback_divider
.model feedback_divider d_fdiv(div_factor=$divide high_cycles=$high_cycles i_count=$first_count
+ rise_delay=$divider_delay fall_delay=$divider_delay)

* three-state pfd
aone one logic_one
.model logic_one d_pullup(load=0)
aup_latch one ref_d NULL pfd_reset up up_b pfd_latch
adn_latch one fb_d NULL pfd_reset dn dn_b pfd_latch
.model pfd_latch d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p ic=0)
areset_gate [up dn] pfd_reset reset_gate
.model reset_gate d_and(rise_delay=40p fall_delay=5p)

* pump
apump_bridge [up dn] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
gup 0 vctrl up_a 0 {icp}
gdn vctrl 0 dn_a 0 {icp}

* loop filter
c3 vctrl 0 {c3}
r2 vctrl vc1 {r2}
c1 vc1 0 {c1}

* bias-loop pole
epole pole_in 0 vctrl 0 1
rpole pole_in vtune {rpole}
cpole vtune 0 {cpole}

* the phase integrator has no operating point, so the run starts from uic
.ic v(vctrl)=$vctrl_start v(vc1)=$vc1_start v(vtune)=$vctrl_start v(phase)=-0.25
.options interp
.save v(vctrl) v(vc1) v(vtune)

.control
tran $output_step $run_time 0 $max_step uic
eprint ref_d fb_d > $edges_file
wrdata $wave_file v(vctrl) v(vc1) v(vtune)
echo bench_run_complete
quit
.endc

.end
