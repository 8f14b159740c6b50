duty detector decisions at $duty % duty
.include $header
.include $netlist
.param vtmm=0
vdd vdd 0 {vdd}

* complementary clocks through equal inverters
vpsrc psrc 0 pulse({vdd} 0 0 $edge $edge $high $period)
vnsrc nsrc 0 pulse(0 {vdd} 0 $edge $edge $high $period)
ndpp p psrc vdd vdd pmos_lvt l=21n nfin=4
ndpn p psrc 0 0 nmos_lvt l=21n nfin=4
ndnp n nsrc vdd vdd pmos_lvt l=21n nfin=4
ndnn n nsrc 0 0 nmos_lvt l=21n nfin=4
cw_p p 0 {cwire}
cw_n n 0 {cwire}

* comparator clock and chop phase from the logic
vclk clksrc 0 pulse({vdd} 0 $clock_delay $edge $edge $clock_low $clock_period)
nckp cmp_clk clksrc vdd vdd pmos_lvt l=21n nfin=2
nckn cmp_clk clksrc 0 0 nmos_lvt l=21n nfin=2
vchop chopsrc 0 pwl(0 0 $chop_time 0 $chop_end {vdd})
rchop chopsrc chop 300
cw_cmp_clk cmp_clk 0 {cwire}
cw_chop chop 0 {cwire}

xdet p n cmp_clk chop dcmp vdd 0 dutydet
cw_dcmp dcmp 0 {cwire}
nlp dcmpb dcmp vdd vdd pmos_lvt l=21n nfin=2
nln dcmpb dcmp 0 0 nmos_lvt l=21n nfin=2

* averages start at their settled levels
.ic v(xdet.a1p)=$level_p v(xdet.a2p)=$level_p v(xdet.a1n)=$level_n v(xdet.a2n)=$level_n
.option method=trap
.tran 1p $stop 0 1p
.control
run
wrdata $data v(p) v(n) v(cmp_clk) v(chop) v(dcmp)
echo $done
.endc
.end
