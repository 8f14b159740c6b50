.subckt outbuf in out outb vdd vss
* first stage
Nap1 mid in vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nap2 mid in vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nap3 mid in vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nap4 mid in vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nan1 mid in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nan2 mid in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nan3 mid in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
Nan4 mid in vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, light load on the trim node
* output stage
Nbp1 out mid vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbp2 out mid vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbp3 out mid vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbp4 out mid vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbn1 out mid vss vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbn2 out mid vss vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbn3 out mid vss vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
Nbn4 out mid vss vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 3 fins for BUFx12f input and 5 fF
* complement for the duty detector
Ncp1 outb out vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncp2 outb out vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncp3 outb out vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncp4 outb out vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncn1 outb out vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncn2 outb out vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncn3 outb out vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
Ncn4 outb out vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies, rc average load only
* wire loads
Cw_mid mid vss {cwire}
.ends
