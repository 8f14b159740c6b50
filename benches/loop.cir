fellowphase loop, whole transistor core from lock through a reference phase step for 1 us
.include $header
.include $netlist
.include $core_netlist
.param vtmm=0
.option method=gear rshunt=1e10

* reference: a copy of fb until the switch, then a grid placed from the last warm-up fb edge
vgrid grid 0 pulse(0 $vdd 1 $edge $edge $high $period)
ecopy refs grid fb 0 1
rref refs ref 200

$core

$initial
$holds
.ic v(xcore.xpfd.qu)=0 v(xcore.xpfd.qub)=$vdd v(xcore.xpfd.qd)=0 v(xcore.xpfd.qdb)=$vdd
.ic v(xcore.xdeti.a1p)=$half v(xcore.xdeti.a2p)=$half v(xcore.xdeti.a1n)=$half v(xcore.xdeti.a2n)=$half
.ic v(xcore.xdetq.a1p)=$half v(xcore.xdetq.a2p)=$half v(xcore.xdetq.a1n)=$half v(xcore.xdetq.a2n)=$half

.tran 1p $stop 0 $max_step uic
.save v(ref) v(fb) v(xcore.i) v(vctrl) v(xcore.vc1) v(pwin) i(vdd)
.control
stop when time > $hold
run
$releases
delete all
stop when time > $warmup when v(fb) > $level
resume
meas tran last_fb when v(fb)=$level rise=last
let switch_at = last_fb + $switch_delay
let grid_at = last_fb + $period - $step - $edge / 2
alter @vgrid[pulse] = [ 0 $vdd $$&grid_at $edge $edge $high $period ]
delete all
stop when time > $$&switch_at
resume
alter @ecopy[gain] = 0
echo last_fb = $$&last_fb
echo switch_at = $$&switch_at
echo grid_at = $$&grid_at
$checkpoints
rusage all
echo $done
.endc
.end
