fellowphase ring noise check, seeded currents into the stage outputs and the bias
.include $header
.include $netlist
.include $probe
.param vtmm=0
vdd vdd 0 {vdd}

* static inputs
vband0 bandsrc0 0 $band0
rband0 bandsrc0 band0 300
vband1 bandsrc1 0 $band1
rband1 bandsrc1 band1 300
vband2 bandsrc2 0 $band2
rband2 bandsrc2 band2 300
ven ensrc 0 {vdd}
ren ensrc en 300
vfast fastsrc 0 0
rfast fastsrc bias_fast 300
vctl ctlsrc 0 $vctrl
rctl ctlsrc vctrl 1k

* injected currents
$sources

* device under test with the converter as load
xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 x1n x1p x2n x2p g1 g2 g3 g4 g5 g6 g7 ring_probe
xd2c op on ck ckb vdd 0 d2c
nckp ckl ck vdd vdd pmos_lvt l=21n nfin=4
nckn ckl ck 0 0 nmos_lvt l=21n nfin=2
nbkp ckbl ckb vdd vdd pmos_lvt l=21n nfin=4
nbkn ckbl ckb 0 0 nmos_lvt l=21n nfin=2
cckl ckl 0 1f
cckbl ckbl 0 1f

* quasi-static frequency deviation in GHz
$deviation

* wire loads
cw_op op 0 {cwire}
cw_on on 0 {cwire}
cw_vrep vrep 0 {cwire}
cw_vtd vtd 0 {cwire}
cw_vtg vtg 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vbl vbl 0 {cwire}
cw_vref vref 0 {cwire}

$start
.option method=trap rshunt=1e10
.save v(op) v(on) v(fm)
.control
$analysis
wrdata $wave $vectors
echo $done
.endc
.end
