fellowphase feedback divider delay for the loop model
.include $header
.include $netlist
.param vtmm=0
* the dynamic latches have no operating point at ff, so the divider powers up from a supply ramp
vdd vdd 0 pwl(0 0 $ramp {vdd})

* I clock through a driver resistance, as div2iq gives it
vclk clks 0 pulse(0 {vdd} $clock_delay $edge $edge $clock_high $clock_period)
rclk clks i 200

* divider by 12
xdivn i en sel0 sel1 fb vdd 0 divn
ven ens 0 {vdd}
ren ens en 1k
vsel0 sel0s 0 0
rsel0 sel0s sel0 1k
vsel1 sel1s 0 {vdd}
rsel1 sel1s sel1 1k
cfb fb 0 1f

* wire loads
cw_i i 0 {cwire}
cw_fb fb 0 {cwire}

.option method=trap rshunt=1e10
.tran 1p $stop 0 $max_step uic
.save v(i) v(fb)
.control
run
wrdata divider_wave.txt v(i) v(fb)
echo $done
.endc
.end
