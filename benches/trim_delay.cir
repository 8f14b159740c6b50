trim first rising delay at code 32, two instances on one input
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
vdd vdd 0 {vdd}

* clock through a driving inverter pair
vclk src 0 pulse(0 {vdd} $first 20p 20p $high $period)
ndrvp inb src vdd vdd pmos_lvt l=21n nfin=8
ndrvn inb src 0 0 nmos_lvt l=21n nfin=8
nrep in inb vdd vdd pmos_lvt l=21n nfin=12
nren in inb 0 0 nmos_lvt l=21n nfin=12
cw_in in 0 {cwire}
cw_inb inb 0 {cwire}

* code 32
$codes

xtrimi in code0 code1 code2 code3 code4 code5 outi vdd 0 trim
xtrimq in code0 code1 code2 code3 code4 code5 outq vdd 0 trim
cw_outi outi 0 {cwire}
cw_outq outq 0 {cwire}

* output buffers, each output loaded by 5 fF and the kit buffer's input
xbufi outi clki clkib vdd 0 outbuf
xbufq outq clkq clkqb vdd 0 outbuf
cclki clki 0 $load
cclkib clkib 0 $load
cclkq clkq 0 $load
cclkqb clkqb 0 $load

.option method=trap
.tran 0.5p $stop 0 0.5p uic
.control
run
wrdata $wave v(in) v(outi) v(outq)
echo $done
.endc
.end
