trim duty against code
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 {vdd}
vddtrim vddtrim 0 {vdd}

* clock through a driving inverter pair
vclk src 0 pulse(0 {vdd} 0 20p 20p $high $period)
ndrvp inb src vdd vdd pmos_lvt l=21n nfin=8
ndrvn inb src 0 0 nmos_lvt l=21n nfin=8
nrep in inb vdd vdd pmos_lvt l=21n nfin=8
nren in inb 0 0 nmos_lvt l=21n nfin=8
cw_in in 0 {cwire}
cw_inb inb 0 {cwire}

* code inputs
$codes

xtrim in code0 code1 code2 code3 code4 code5 out vddtrim 0 trim
cw_out out 0 {cwire}

* output buffer, each output loaded by 5 fF and the kit buffer's input
xbuf out clk clkb vdd 0 outbuf
cclk clk 0 $load
cclkb clkb 0 $load

.option method=trap
.tran 0.5p $stop 0 1p
.control
run
wrdata trim_wave.txt v(in) v(out) i(vddtrim)
echo $done
.endc
.end
