duty detector decisions on settled averages, both chop phases
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
vdd vdd 0 {vdd}

* the detectors come first, as in the clock path deck, so they draw the same offsets
xdeti pi ni cmp_clk chop dcmp_i vdd 0 dutydet
xdetq pq nq cmp_clk chop dcmp_q vdd 0 dutydet

* comparator clock from the logic, chop phase held through a run
vclk clksrc 0 pulse({vdd} 0 $clock_delay $edge $edge $clock_low $clock_period)
nckp cmp_clk clksrc vdd vdd pmos_lvt l=21n nfin=2
nckn cmp_clk clksrc 0 0 nmos_lvt l=21n nfin=2
vchop chopsrc 0 0
rchop chopsrc chop 300
cw_cmp_clk cmp_clk 0 {cwire}
cw_chop chop 0 {cwire}

* averages settled at the levels under test
vpi pi 0 0
vni ni 0 0
vpq pq 0 0
vnq nq 0 0

* each decision drives a logic input
nlip dcmp_ib dcmp_i vdd vdd pmos_lvt l=21n nfin=2
nlin dcmp_ib dcmp_i 0 0 nmos_lvt l=21n nfin=2
nlqp dcmp_qb dcmp_q vdd vdd pmos_lvt l=21n nfin=2
nlqn dcmp_qb dcmp_q 0 0 nmos_lvt l=21n nfin=2
cw_dcmp_i dcmp_i 0 {cwire}
cw_dcmp_q dcmp_q 0 {cwire}

.option method=trap
.control
$runs
$draws
echo $done
.endc
.end
