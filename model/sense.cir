fellowphase ring frequency sensitivity, the ring alone with vbp and vbn held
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

* the bias held where the running loop put it, or a few mV either side, the load bias with vbn
vvbp vbp 0 $vbp
vvbn vbn 0 $vbn
vvbl vbl vbn 0

* device under test with the converter as load; the replica and swing target drive only their wire loads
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

.ic v(op)=0.2
.option method=trap rshunt=1e10
.tran 1p $stop 0 $max_step
.save v(op) v(on)
.control
run
wrdata $wave v(op) v(on)
echo $done
.endc
.end
