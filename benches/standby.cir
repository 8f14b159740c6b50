fellowphase core disabled
.include $header
.include $netlist
.include $core
.param vtmm=0
vdd vdd 0 pwl(0 0 ${ramp}n {vdd})
vload vload 0 pwl(0 0 ${ramp}n {vdd})

* reference held low through its driver
rref ref 0 200
cref ref 0 5f

* controls through a driver resistance
$controls

xcore $ports fellowphase_core

* output loads on their own supply
xloadi 0 vload clk_i yi BUFx12f_ASAP7_75t_R
xloadq 0 vload clk_q yq BUFx12f_ASAP7_75t_R
cli clk_i 0 5f
clq clk_q 0 5f
cfb fb 0 1f
cpwin pwin 0 1f
cdi dcmp_i 0 1f
cdq dcmp_q 0 1f

* the core is quiet once the supply has settled, so the step may grow after the hold
nguard vdd xcore.op step_guard
.model step_guard step_guard fine=${max_step}n middle=${max_step}n coarse=${coarse}n hold=${hold}n

.option method=trap rshunt=1e10
.tran 1p ${stop}n 0 ${coarse}n uic
.control
pre_osdi $guard
run
meas tran standby_idd avg i(vdd) from=${early}n to=${middle}n
meas tran standby_idd_late avg i(vdd) from=${middle}n to=${stop}n
$probes
echo $done
.endc
.end
