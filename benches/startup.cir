fellowphase power-up with vctrl held
.include $header
.include $netlist
.include $core
.param vtmm=0
* trap stops on "timestep too small" at ff with the dividers of the core, gear runs
.option method=gear rshunt=1e10

* reference held low
vref_src ref 0 0

$circuit

* vctrl held at the 6 GHz point of the corner
vhold vhold 0 $vctrl
rhold vhold vctrl 10
.ic v(vctrl)=$vctrl v(xcore.vc1)=$vctrl

* step guards
* ring_guard uses its hold the other way round: the coarse step until $quiet, the fine step after it,
* and the fine step as soon as the amplified ring differential moves
eguard guard_ring 0 xcore.op xcore.on $guard_gain
nguard_ring guard_ring guard_ring ring_guard
.model ring_guard step_guard fine=$step middle=$coarse coarse=$step threshold=1e9 fine_threshold=$threshold hold=$quiet
nguard_clock xcore.op clk_i clock_guard
.model clock_guard step_guard fine=$step middle=$step coarse=$coarse hold=$hold

.tran 1p $stop 0 $coarse uic
.save $vectors
.control
pre_osdi $guard
run
wrdata startup_wave.txt $vectors
echo $done
.endc
.end
