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

.tran 1p $stop 0 $step uic
.save $vectors
.control
run
wrdata startup_wave.txt $vectors
echo $done
.endc
.end
