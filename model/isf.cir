fellowphase ring impulse sensitivity, charge kicks into op
.include $header
.include $netlist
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

* kicks
ikick 0 op pwl($kicks)

* device under test with the converter as load
xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 ring
xd2c op on ck ckb vdd 0 d2c
nckp ckl ck vdd vdd pmos_lvt l=21n nfin=4
nckn ckl ck 0 0 nmos_lvt l=21n nfin=2
nbkp ckbl ckb vdd vdd pmos_lvt l=21n nfin=4
nbkn ckbl ckb 0 0 nmos_lvt l=21n nfin=2
cckl ckl 0 1f
cckbl ckbl 0 1f

* wire loads
cw_op op 0 {cwire}
cw_on on 0 {cwire}
cw_vrep vrep 0 {cwire}
cw_vtd vtd 0 {cwire}
cw_vtg vtg 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vref vref 0 {cwire}

.ic v(op)=0.2
.option method=trap rshunt=1e10
.tran 1p $stop 0 $max_step
.save v(op) v(on) v(vbp) v(vbn) v(xring.x1n) v(xring.x1p) v(xring.x2n) v(xring.x2p)
+ v(xring.t1) v(xring.t2) v(xring.t3)
.control
run
wrdata $wave v(op) v(on) v(vbp) v(vbn) v(xring.x1n) v(xring.x1p) v(xring.x2n) v(xring.x2p) v(xring.t1) v(xring.t2) v(xring.t3)
echo $done
.endc
.end
