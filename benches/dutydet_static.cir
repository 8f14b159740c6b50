duty detector decision on settled averages
$seed
.include $header
.include $netlist
.param vtmm=$vtmm
vdd vdd 0 {vdd}

* comparator clock from the logic, chop phase held
vclk clksrc 0 pulse({vdd} 0 $clock_delay $edge $edge $clock_low $clock_period)
nckp cmp_clk clksrc vdd vdd pmos_lvt l=21n nfin=2
nckn cmp_clk clksrc 0 0 nmos_lvt l=21n nfin=2
vchop chopsrc 0 {$chop*vdd}
rchop chopsrc chop 300
cw_cmp_clk cmp_clk 0 {cwire}
cw_chop chop 0 {cwire}

* averages settled at the duty level
vp p 0 {vdd*$level_p}
vn n 0 {vdd*$level_n}

xdet p n cmp_clk chop dcmp vdd 0 dutydet
cw_dcmp dcmp 0 {cwire}
nlp dcmpb dcmp vdd vdd pmos_lvt l=21n nfin=2
nln dcmpb dcmp 0 0 nmos_lvt l=21n nfin=2

.option method=trap
.tran 1p $stop 0 $max_step
.control
run
wrdata $data v(cmp_clk) v(dcmp)
echo $done
.endc
.end
