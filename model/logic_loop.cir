fellowphase closed loop with the logic, fitted at the corner

* reference edges from a file; the same clock runs the logic and the pfd
areference [ref] reference_source
.model reference_source d_source(input_file="$reference_file")

* reset and register bus of the case
abus [rst_n bus_en bus_we addr3 addr2 addr1 addr0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+ bus_source
.model bus_source d_source(input_file="$bus_file")

* logic through the verilator library, in_vec and out_vec most significant bit first
$logic

* controls to the analog side
acontrols [en bias_fast band0 band1 band2 icp0 icp1 icp2 icp3 pre pre_sel0 pre_sel1 run chop clamp
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5]
+ [en_a bias_fast_a band0_a band1_a band2_a icp0_a icp1_a icp2_a icp3_a pre_a pre_sel0_a pre_sel1_a run_a chop_a
+ clamp_a trim_i0_a trim_i1_a trim_i2_a trim_i3_a trim_i4_a trim_i5_a trim_q0_a trim_q1_a trim_q2_a trim_q3_a
+ trim_q4_a trim_q5_a] control_bridge
.model control_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=$control_edge t_fall=$control_edge)

* band table, shape of the fitted band over vctrl, and the load-bias target
bmiddle middle 0 v = $middle_table
bvbn vbn_middle 0 v = $vbn_table
bshape shape 0 v = max($shape_floor, $shape)
btarget target 0 v = v(vbn_middle) + $vbn_slope * ln(v(shape)) + $boost * v(bias_fast_a)

* load-bias hold: cbl follows the target through the bypass while bias_fast is high and for the
* release delay after, and through rbl after that
bhold_charge 0 ntm i = v(bias_fast_a) > 0.5 ? 1e-2 * (1 - v(ntm)) : 0
rhold_delay ntm 0 $delay_r
chold_delay ntm 0 1p
bbypass bypass 0 v = (v(bias_fast_a) > 0.5 || v(ntm) > 0.5) ? 1 : 0
bload 0 vbl i = 1p * (v(target) - v(vbl)) * (v(bypass) > 0.5 ? $bypass_rate : $hold_rate)
cload vbl 0 1p
* charge the bypass leaves on cbl as it opens, decaying with the hold
bkick 0 kick i = 1p * ($opening * v(bypass) - v(kick)) * (v(bypass) > 0.5 ? $bypass_rate : $hold_rate)
ckick kick 0 1p
bheld held 0 v = v(vbl) + v(kick) * (1 - v(bypass))

* ring frequency in GHz, the oscillator runs at 1 GHz per volt of ghz
bring ghz 0 v = v(en_a) * min($clamp_ghz * v(clamp_a) + 1e3 * (1 - v(clamp_a)),
+ v(middle) * v(shape) * max(0.05, 1 + $load_gain * (v(held) - v(target) + $boost * v(bias_fast_a))))
noscillator ghz outi outq phase quadrature_vco
.model quadrature_vco fellowphase_vco f0=1e9 v0=1 kvco=1e9 kvco2=0 fmin=$fmin vmid=0.35 amplitude=0.35
aclock_bridge [outi] [clock_i] clock_bridge
.model clock_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=$bridge_delay fall_delay=$bridge_delay)

* feedback dividers by 8, 10 and 12, selected by div_sel as the analog divider is
adivider8 clock_i fb8 divider8
.model divider8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=$divider_delay fall_delay=$divider_delay)
adivider10 clock_i fb10 divider10
.model divider10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=$divider_delay fall_delay=$divider_delay)
adivider12 clock_i fb12 divider12
.model divider12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=$divider_delay fall_delay=$divider_delay)
aselect8 [fb8 ~div_sel1 ~div_sel0] fbs8 gate_and
aselect10 [fb10 ~div_sel1 div_sel0] fbs10 gate_and
aselect12 [fb12 div_sel1 ~div_sel0] fbs12 gate_and
afeedback [fbs8 fbs10 fbs12] fb gate_or
.model gate_and d_and(rise_delay=$gate_delay fall_delay=$gate_delay)
.model gate_or d_or(rise_delay=$gate_delay fall_delay=$gate_delay)

* three-state pfd, the and delay sets the measured reset pulse
aone one logic_one
.model logic_one d_pullup(load=0)
aup_latch one ref NULL pfd_reset up up_b pfd_latch
adn_latch one fb NULL pfd_reset dn dn_b pfd_latch
.model pfd_latch d_dff(clk_delay=$latch_delay set_delay=$latch_delay reset_delay=$latch_delay
+ rise_delay=$latch_delay fall_delay=$latch_delay ic=0)
areset_gate [up dn] pfd_reset reset_gate
.model reset_gate d_and(rise_delay=$and_delay fall_delay=$latch_delay)

* lock window: up sampled on the reference delayed by the window and one reset width, because up
* ends one reset width after the feedback edge, and dn delayed by the window sampled on the reference
areference_late ref ref_late late_line
.model late_line d_buffer(rise_delay=$late_delay fall_delay=$late_delay)
adn_late dn dn_late early_line
.model early_line d_buffer(rise_delay=$window fall_delay=$window)
aup_sample up ref_late NULL NULL late_flag late_flag_b pfd_latch
adn_sample dn_late ref NULL NULL early_flag early_flag_b pfd_latch
apwin [late_flag early_flag] pwin gate_or

* pump at code plus two units, on while pump_en is high and pre low
arun [pump_en ~pre] run gate_and
apump_bridge [up dn] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=$pump_edge t_fall=$pump_edge)
bunits units 0 v = 2 + v(icp0_a) + 2 * v(icp1_a) + 4 * v(icp2_a) + 8 * v(icp3_a)
bup 0 vctrl i = v(run_a) * v(up_a) * $unit_up * v(units)
bdn vctrl 0 i = v(run_a) * v(dn_a) * $unit_dn * v(units)

* preset: the tap that pre_sel picks draws vctrl and C1's node through the measured conductances
btap tap 0 v = $tap
bpreset vctrl 0 i = v(pre_a) * ($g_vv * (v(vctrl) - v(tap)) + $g_vc * (v(vc1) - v(tap)))
bpreset_c1 vc1 0 i = v(pre_a) * ($g_cv * (v(vctrl) - v(tap)) + $g_cc * (v(vc1) - v(tap)))

* loop filter
c3 vctrl 0 $c3
r2 vctrl vc1 $r2
c1 vc1 0 $c1

* bias loop lags from vctrl to the ring's tail bias
epole pole_in 0 vctrl 0 1
rslow pole_in slow $slow_r
cslow slow 0 $pole_c
rfast pole_in fast $fast_r
cfast fast 0 $pole_c
blag vlag 0 v = $share * v(slow) + $rest * v(fast)

* duty of i and q from the trim codes, in fractions of a period
bduty_i duty_i 0 v = 0.5 + $error_i + $trim_step * (v(trim_i0_a) + 2 * v(trim_i1_a) + 4 * v(trim_i2_a)
+ + 8 * v(trim_i3_a) + 16 * v(trim_i4_a) + 32 * v(trim_i5_a) - 32)
bduty_q duty_q 0 v = 0.5 + $error_q + $trim_step * (v(trim_q0_a) + 2 * v(trim_q1_a) + 4 * v(trim_q2_a)
+ + 8 * v(trim_q3_a) + 16 * v(trim_q4_a) + 32 * v(trim_q5_a) - 32)

* detector averages
r1i duty_i a1i $average_r1
c1i a1i 0 $average_c1
r2i a1i a2i $average_r2
c2i a2i 0 $average_c2
r1q duty_q a1q $average_r1
c1q a1q 0 $average_c1
r2q a1q a2q $average_r2
c2q a2q 0 $average_c2

* comparators with their offset in each chop phase; the latch holds the decision in the comparator's
* own sense, and the output select undoes the chop, so dcmp inverts with chop until the next decision
bover_i over_i 0 v = v(a2i) + (v(chop_a) > 0.5 ? $offset1_i : $offset0_i) - 0.5
bover_q over_q 0 v = v(a2q) + (v(chop_a) > 0.5 ? $offset1_q : $offset0_q) - 0.5
aover [over_i over_q] [above_i above_q] decision_bridge
.model decision_bridge adc_bridge(in_low=0 in_high=0 rise_delay=$gate_delay fall_delay=$gate_delay)
achop_in_i [above_i chop] raw_in_i gate_xor
achop_in_q [above_q chop] raw_in_q gate_xor
.model gate_xor d_xor(rise_delay=$gate_delay fall_delay=$gate_delay)
ahold_i raw_in_i cmp_clk NULL NULL raw_i raw_i_b pfd_latch
ahold_q raw_in_q cmp_clk NULL NULL raw_q raw_q_b pfd_latch
achop_out_i [raw_i chop] dcmp_i gate_xor
achop_out_q [raw_q chop] dcmp_q gate_xor

* disturbance of the case: the ring is clamped for a while, starting a set time after the first lock
aarm one locked NULL NULL armed armed_b pfd_latch
aclamp_start armed clamp_on clamp_start_line
.model clamp_start_line d_buffer(rise_delay=$clamp_delay fall_delay=$gate_delay)
aclamp_end armed clamp_over clamp_end_line
.model clamp_end_line d_buffer(rise_delay=$clamp_end fall_delay=$gate_delay)
aclamp [clamp_on ~clamp_over] clamp gate_and

* power-up with the filter discharged; the phase integrator has no operating point, so the run starts from uic
.ic v(vctrl)=0 v(vc1)=0 v(pole_in)=0 v(slow)=0 v(fast)=0 v(vbl)=$vbl_start v(kick)=0 v(ntm)=0 v(phase)=$phase_start
+ v(a1i)=0.5 v(a2i)=0.5 v(a1q)=0.5 v(a2q)=0.5
.options interp
.save v(vctrl) v(vc1) v(ghz) v(vbl) v(target) v(a2i) v(a2q)

.control
pre_osdi $oscillator
tran $output_step $stop 0 $max_step uic
eprint ref fb > $edges_file
eprint rst_n en bias_fast band2 band1 band0 pre pre_sel1 pre_sel0 pump_en div_sel1 div_sel0 state3 state2 state1 state0 locked lost cal_fail duty_fail ready bus_err chop pwin trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 icp3 icp2 icp1 icp0 clamp > $status_file
eprint cmp_clk dcmp_i dcmp_q > $duty_file
eprint bus_en bus_we rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 > $read_file
wrdata $wave_file v(vctrl) v(vc1) v(ghz) v(vbl) v(target) v(a2i) v(a2q)
echo $done
quit
.endc

.end
