.subckt trim in code0 code1 code2 code3 code4 code5 out vdd vss
* input inverter
Nin1 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin2 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin3 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin4 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin5 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin6 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin7 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Nin8 a in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, the fall of a starts the output rise
Npin1 a in vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 2 copies of 3 fins, 14 gate fins on in
Npin2 a in vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 2 copies of 3 fins, 14 gate fins on in

* buffer for the fixed stage
Npb1 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb2 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb3 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb4 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb5 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb6 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb7 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb8 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb9 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb10 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb11 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb12 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb13 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb14 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb15 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Npb16 b a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, the rise of b is on the output rise
Nb b a vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ off the output rise, one device

* fixed stage
Ndp1 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp2 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp3 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp4 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp5 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp6 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp7 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp8 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp9 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp10 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp11 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp12 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp13 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp14 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp15 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp16 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp17 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp18 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp19 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp20 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp21 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp22 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp23 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp24 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp25 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp26 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp27 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp28 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp29 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp30 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp31 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Ndp32 yp b dp vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, switch of the slow fall of yp
Nrp1 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp2 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp3 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp4 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp5 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp6 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp7 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp8 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp9 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp10 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp11 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp12 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp13 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp14 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp15 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp16 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp17 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp18 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp19 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp20 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp21 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp22 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp23 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp24 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp25 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp26 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp27 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp28 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp29 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp30 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp31 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Nrp32 dp vdd vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 32 copies, degeneration halves the current and averages the switch offsets
Npup yp b vdd vdd pmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ refills yp within half a cycle at ss
Ncp1 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp2 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp3 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp4 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp5 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp6 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp7 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp8 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp9 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp10 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp11 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp12 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp13 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp14 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp15 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp16 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp17 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp18 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp19 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp20 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp21 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp22 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp23 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp24 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp25 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp26 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp27 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp28 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp29 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp30 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp31 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp32 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp33 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp34 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp35 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp36 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Ncp37 pon yp pon vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 37 units, code 32 of the bank plus the pull of its 31 off units
Nsp pon vdd vss vss nmos_lvt l=21n nfin=148 delvtrand={vtmm*agauss(0,1,1)} $ switches of the 37 units joined, held on

* trimmed stage
Nds ys a ds vss nmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ the 32 copies of the fixed stage joined, mismatch here only moves the output fall
Nrs ds vdd vss vss nmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ the 32 copies of the fixed stage joined
Npus ys a vdd vdd pmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ refills ys and the full bank within half a cycle at ss
* bank, bit k is 2^k units of a 27-fin gate capacitor behind a 4-fin switch
Ncb0 s0 ys s0 vss nmos_lvt l=21n nfin=27 delvtrand={vtmm*agauss(0,1,1)} $ 1 unit merged
Nsw0 s0 code0 vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ 1 unit merged
Ncb1 s1 ys s1 vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ 2 units merged
Nsw1 s1 code1 vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ 2 units merged
Ncb2 s2 ys s2 vss nmos_lvt l=21n nfin=108 delvtrand={vtmm*agauss(0,1,1)} $ 4 units merged
Nsw2 s2 code2 vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 4 units merged
Ncb3 s3 ys s3 vss nmos_lvt l=21n nfin=216 delvtrand={vtmm*agauss(0,1,1)} $ 8 units merged
Nsw3 s3 code3 vss vss nmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ 8 units merged
Ncb4 s4 ys s4 vss nmos_lvt l=21n nfin=432 delvtrand={vtmm*agauss(0,1,1)} $ 16 units merged
Nsw4 s4 code4 vss vss nmos_lvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 units merged
Ncb5 s5 ys s5 vss nmos_lvt l=21n nfin=864 delvtrand={vtmm*agauss(0,1,1)} $ 32 units merged
Nsw5 s5 code5 vss vss nmos_lvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ 32 units merged

* slicers
Nyq1 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq2 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq3 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq4 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq5 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq6 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq7 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq8 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq9 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq10 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq11 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq12 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq13 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq14 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq15 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq16 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq17 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq18 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq19 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq20 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq21 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq22 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq23 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq24 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq25 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq26 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq27 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq28 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq29 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq30 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq31 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq32 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq33 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq34 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq35 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq36 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq37 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq38 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq39 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq40 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq41 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq42 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq43 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq44 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq45 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq46 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq47 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nyq48 yq yp vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq1 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq2 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq3 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq4 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq5 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq6 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq7 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq8 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq9 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq10 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq11 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq12 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq13 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq14 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq15 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq16 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq17 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq18 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq19 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq20 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq21 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq22 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq23 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq24 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq25 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq26 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq27 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq28 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq29 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq30 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq31 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq32 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq33 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq34 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq35 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq36 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq37 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq38 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq39 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq40 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq41 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq42 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq43 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq44 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq45 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq46 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq47 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Npyq48 yq yp vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 48 copies, averages the trip point on the slow fall
Nsb sb ys vss vss nmos_lvt l=21n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ as the yq slicer, one device
Npsb sb ys vdd vdd pmos_lvt l=21n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ as the yq slicer, one device
Ns s sb vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ drives one side of the select
Nps s sb vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ drives one side of the select

* output select, z = !(b.yq + a.s)
Nzq1 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq2 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq3 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq4 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq5 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq6 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq7 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzq8 z yq mq vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb1 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb2 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb3 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb4 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb5 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb6 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb7 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzb8 mq b vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nzs1 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs2 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs3 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs4 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs5 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs6 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs7 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nzs8 z s ms vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza1 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza2 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza3 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza4 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza5 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza6 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza7 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Nza8 ms a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, shares charge with z on the output rise
Npzb mp b vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ off the output rise
Npzq mp yq vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ off the output rise
Npza1 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza2 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza3 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza4 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza5 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza6 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza7 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npza8 z a mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs1 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs2 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs3 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs4 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs5 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs6 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs7 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises
Npzs8 z s mp vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, holds z until yq rises

* output inverter
Npout1 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout2 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout3 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout4 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout5 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout6 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout7 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Npout8 out z vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 copies, on the output rise
Nout1 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise
Nout2 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise
Nout3 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise
Nout4 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise
Nout5 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise
Nout6 out z vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 6 copies, releases out on the rise

* wire loads
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_yp yp vss {cwire}
Cw_dp dp vss {cwire}
Cw_ys ys vss {cwire}
Cw_ds ds vss {cwire}
Cw_yq yq vss {cwire}
Cw_sb sb vss {cwire}
Cw_s s vss {cwire}
Cw_mq mq vss {cwire}
Cw_ms ms vss {cwire}
Cw_mp mp vss {cwire}
Cw_z z vss {cwire}
Cw_pon pon vss {37*cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {2*cwire}
Cw_s2 s2 vss {4*cwire}
Cw_s3 s3 vss {8*cwire}
Cw_s4 s4 vss {16*cwire}
Cw_s5 s5 vss {32*cwire}
.ends
